"""Reset term of the noise bench from the island that freezes when phi1e opens.

Runs after benches/noise.sp and reads noise_island.txt from its run folder. The input-referred
term is sqrt(2 kT C_island) / CS, and no bottom-plate sampler on CS gets below sqrt(2 kT / CS),
so a term under that floor means a broken measurement and fails the bench.
"""

import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
INPUT = "noise_island.txt"
KEYS = (
    "temp_k", "cs_design_ff", "freq_lo_hz", "freq_hi_hz",
    "island_g_lo", "island_b_lo", "island_g_hi", "island_b_hi",
    "cs_b_lo", "cs_b_hi", "transfer_uv", "flush_uv",
)
# the two frequencies sit on the plateau of the island's capacitance
PLATEAU = 0.02
# the island must be floating: its conductance well below its susceptance
FLOATING = 0.5
# the measured CS against its design value
CS_TOLERANCE = 0.10


class NoiseError(Exception):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise NoiseError(f"{what} must be positive, not {value}")
    return value


def read_inputs(path):
    """The deck's values as a dict of floats; every key once, nothing else."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise NoiseError(f"cannot read {path}: {err}") from err
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, word = fields
        if name not in KEYS:
            raise NoiseError(f"{path}:{number}: unknown name {name!r}")
        if name in values:
            raise NoiseError(f"{path}:{number}: {name} given twice")
        try:
            value = float(word)
        except ValueError as err:
            raise NoiseError(f"{path}:{number}: {name} is not a number: {word!r}") from err
        values[name] = _finite(value, name)
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return values


def capacitance(susceptance, freq):
    """Capacitance from the imaginary part of an admittance at freq."""
    return _positive(susceptance, "susceptance") / (2 * math.pi * _positive(freq, "frequency"))


def island_capacitance(g_lo, b_lo, f_lo, g_hi, b_hi, f_hi):
    """C_island from the bus admittance at two frequencies, checked to be a floating capacitance."""
    for g, b, f in ((g_lo, b_lo, f_lo), (g_hi, b_hi, f_hi)):
        g = _finite(g, "island conductance")
        b = _positive(b, "island susceptance")
        if abs(g) > FLOATING * b:
            raise NoiseError(
                f"island not floating at {f:g} Hz: conductance {g:g} S against susceptance {b:g} S")
    c_lo = capacitance(b_lo, f_lo)
    c_hi = capacitance(b_hi, f_hi)
    if abs(c_lo - c_hi) > PLATEAU * c_lo:
        raise NoiseError(
            f"island capacitance depends on frequency: {c_lo * 1e15:.2f} fF at {f_lo:g} Hz, "
            f"{c_hi * 1e15:.2f} fF at {f_hi:g} Hz")
    return c_lo


def reset_noise(c_island, cs, temp_k):
    """Input-referred differential rms of the island's frozen charge, in volts."""
    c_island = _positive(c_island, "island capacitance")
    cs = _positive(cs, "CS")
    temp_k = _positive(temp_k, "temperature")
    return math.sqrt(2 * BOLTZMANN * temp_k * c_island) / cs


def reset_floor(cs, temp_k):
    """sqrt(2 kT / CS): the least reset noise of a differential bottom-plate sampler on CS."""
    cs = _positive(cs, "CS")
    temp_k = _positive(temp_k, "temperature")
    return math.sqrt(2 * BOLTZMANN * temp_k / cs)


def check_floor(reset, floor):
    if not _finite(reset, "reset term") >= _positive(floor, "floor"):
        raise NoiseError(
            f"reset term {reset * 1e6:.1f} uV is below the floor sqrt(2kT/CS) = {floor * 1e6:.1f} uV: "
            "the island misses part of CS")


def figures(values):
    """The printed figures, from the deck's values; raises NoiseError on anything unphysical."""
    temp_k = _positive(values["temp_k"], "temperature")
    cs_design = _positive(values["cs_design_ff"], "design CS") * 1e-15
    c_island = island_capacitance(
        values["island_g_lo"], values["island_b_lo"], values["freq_lo_hz"],
        values["island_g_hi"], values["island_b_hi"], values["freq_hi_hz"])
    cs = capacitance(values["cs_b_lo"], values["freq_lo_hz"])
    cs_hi = capacitance(values["cs_b_hi"], values["freq_hi_hz"])
    if abs(cs - cs_hi) > PLATEAU * cs:
        raise NoiseError(f"CS depends on frequency: {cs * 1e15:.2f} fF and {cs_hi * 1e15:.2f} fF")
    if abs(cs - cs_design) > CS_TOLERANCE * cs_design:
        raise NoiseError(f"CS reads {cs * 1e15:.2f} fF against its design value {cs_design * 1e15:g} fF")
    reset = reset_noise(c_island, cs, temp_k)
    # the stricter floor of the measured and the design CS
    floor = reset_floor(min(cs, cs_design), temp_k)
    check_floor(reset, floor)
    transfer = _positive(values["transfer_uv"], "transfer term") * 1e-6
    flush = _positive(values["flush_uv"], "flush term") * 1e-6
    total = math.sqrt(reset ** 2 + transfer ** 2 + flush ** 2)
    return {
        "island_ff": c_island * 1e15,
        "cs_ff": cs * 1e15,
        "reset_uv": reset * 1e6,
        "reset_floor_uv": floor * 1e6,
        "noise_uv": total * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_island: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures(read_inputs(Path(folder) / INPUT))
    except NoiseError as err:
        print(f"noise_island: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
