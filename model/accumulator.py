"""Charge recursion of one holding capacitor over its accesses, and its effective stages."""

import math
from dataclasses import dataclass

import numpy as np

# bottom plate to the input bus and top plate to the output bus, or the other way round
NORMAL = 1
SWAPPED = -1


@dataclass(frozen=True)
class Column:
    """Capacitances in farads per side of the differential column, and the OTA gain in V/V.

    cg_top and cg_bottom are each plate's capacitance to everything but its partner plate. node is
    what the input node holds in phi2 apart from the accessed plate, Cb and Cx: CS, the buses, the
    OTA input and the switch junctions. gain may be math.inf for an ideal OTA.
    """

    cs: float
    ch: float
    cg_top: float
    cg_bottom: float
    cptotal: float
    cb: float
    cx: float
    node: float
    gain: float
    # The output-bus step that the paper's section 3.1 couples into CH when phi1 returns the bus to
    # VCM. Our plates float between accesses and keep their charge, so the column's model leaves
    # it at zero; it is kept for designs that hold one plate.
    coupling: float = 0.0

    def __post_init__(self):
        for name in ("cs", "ch", "cg_top", "cg_bottom", "cptotal", "cb", "cx", "node", "gain", "coupling"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or (math.isinf(value) and name != "gain"):
                raise ValueError(f"{name} is not a finite number: {value!r}")
        if self.cs <= 0 or self.ch <= 0 or self.gain <= 0:
            raise ValueError("CS, CH and the OTA gain must be positive")

    def plate_ground(self, plate):
        return self.cg_top if plate == "top" else self.cg_bottom


def polarities(stages):
    """Polarity of every access of one capacitor: the parity of its row, then the read, which is normal."""
    sequence = []
    polarity = NORMAL
    for _ in range(stages):
        sequence.append(polarity)
        polarity = -polarity
    return sequence + [NORMAL]


def accumulate(column, levels, sequence=None):
    """Differential output at the end of each access of one capacitor, cleared before the first.

    levels holds the differential pixel level (V) of every access, the read last (normally zero).
    A 2-D array runs one frame a row. The sampler crosses its inputs on swapped accesses, so the
    charge that CS delivers follows the polarity.
    """
    levels = np.asarray(levels, dtype=float)
    accesses = levels.shape[-1]
    if sequence is None:
        sequence = polarities(accesses - 1)
    if len(sequence) != accesses or any(polarity not in (NORMAL, SWAPPED) for polarity in sequence):
        raise ValueError(f"{len(sequence)} polarities of +1 or -1 are needed for {accesses} accesses")

    zero = np.zeros(levels.shape[:-1])
    charge = {"top": zero, "bottom": zero}
    outputs = []
    for index, polarity in enumerate(sequence):
        inner, outer = ("bottom", "top") if polarity == NORMAL else ("top", "bottom")

        # charge balance of the input node, left at VCM by phi1e
        feedback = column.ch + column.cptotal + column.cx - column.cb
        held = column.ch + column.plate_ground(inner) + column.node + column.cb + column.cx
        sampled = column.cs * polarity * levels[..., index]
        output = (sampled - charge[inner]) / (feedback + held / column.gain)
        input_node = -output / column.gain

        # the plates float with these charges when phi2 ends
        charge[inner] = column.ch * (input_node - output) + column.plate_ground(inner) * input_node
        charge[outer] = column.ch * (output - input_node) + column.plate_ground(outer) * output

        # sampling phase
        charge["top"] = charge["top"] - column.coupling * output
        charge["bottom"] = charge["bottom"] + column.coupling * output
        outputs.append(output)
    return np.stack(outputs, axis=-1)


def effective_stages(column, stages, level=0.150, sequence=None):
    """N_eff as the column measures it: (V_read,bright - V_read,dark) / (V_1,bright - V_1,dark)."""
    bright = accumulate(column, [level] * stages + [0.0], sequence)
    dark = accumulate(column, [0.0] * (stages + 1), sequence)
    return float((bright[-1] - dark[-1]) / (bright[0] - dark[0]))
