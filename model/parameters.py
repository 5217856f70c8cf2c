"""Model parameters of one corner, kept as `name = value` lines that the model bench writes."""

import math
from dataclasses import dataclass, fields
from pathlib import Path

from model.accumulator import Column

FEMTO = 1e-15


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    stages: int
    cs_ff: float
    ch_ff: float
    cg_top_ff: float
    cg_bottom_ff: float
    cptotal_ff: float
    cb_lsb_ff: float
    cb_bits: int
    cb_code: int
    cx_ff: float
    node_ff: float
    gain_db: float
    reset_uv: float
    transfer_uv: float
    flush_uv: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} is not a finite number: {value!r}")
            if field.type is int and value != int(value):
                raise ParameterError(f"{field.name} must be a whole number, not {value}")
        positive = ("stages", "cs_ff", "ch_ff", "cb_lsb_ff", "cb_bits", "node_ff", "gain_db")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("cg_top_ff", "cg_bottom_ff", "cx_ff", "reset_uv", "transfer_uv", "flush_uv"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, not {getattr(self, name)}")
        if not 0 <= self.cb_code < 2 ** int(self.cb_bits):
            raise ParameterError(f"cb_code {self.cb_code} lies outside the {int(self.cb_bits)}-bit bank")

    @property
    def cptotal_lsb(self):
        return self.cptotal_ff / self.cb_lsb_ff

    def column(self):
        return Column(
            cs=self.cs_ff * FEMTO, ch=self.ch_ff * FEMTO,
            cg_top=self.cg_top_ff * FEMTO, cg_bottom=self.cg_bottom_ff * FEMTO,
            cptotal=self.cptotal_ff * FEMTO, cb=self.cb_code * self.cb_lsb_ff * FEMTO,
            cx=self.cx_ff * FEMTO, node=self.node_ff * FEMTO, gain=10 ** (self.gain_db / 20))


NAMES = [field.name for field in fields(Parameters)]
WHOLE = {field.name for field in fields(Parameters) if field.type is int}


def read_parameters(path):
    """Every parameter exactly once, nothing else; '#' starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, word = (part.strip() for part in line.partition("="))
        if not equals or not name or not word or " " in word:
            raise ParameterError(f"{path}:{number}: expected 'name = value', got {line!r}")
        if name not in NAMES:
            raise ParameterError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            value = float(word)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {word!r}") from None
        values[name] = int(value) if name in WHOLE and value == int(value) else value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return Parameters(**values)


def write_parameters(path, parameters, heading=""):
    lines = [f"# {line}" for line in heading.splitlines()]
    for name in NAMES:
        value = getattr(parameters, name)
        lines.append(f"{name} = {value}" if name in WHOLE else f"{name} = {value:.8g}")
    Path(path).write_text("\n".join(lines) + "\n")
