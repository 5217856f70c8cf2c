"""Figures of the column benches, from ngspice's AC prints and wrdata tables."""

import math

from tdi_scene import ROWS, TEST_STEP

FULL_SCALE = 0.6
GAIN = 100.0 / 400.0
CS = 100e-15
CH = 400e-15

# The plate that leaves the output bus keeps its charge to ground and hands it to the next access,
# so the holding capacitance is the MIM plus that plate capacitance (about 19 fF on the drawn cell).
CH_MIM = 380.8e-15


class MeasureError(Exception):
    pass


def _finite(value, what):
    if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{what} is not a number: {value!r}")
    return float(value)


def capacitance(current_imag, freq):
    """Capacitance that draws this imaginary current at 1 V AC."""
    current_imag = _finite(current_imag, "AC current")
    freq = _finite(freq, "frequency")
    if freq <= 0:
        raise MeasureError(f"frequency must be positive, not {freq}")
    return current_imag / (2 * math.pi * freq)


def cptotal(inn_outp, inn_outn, inp_outn, inp_outp):
    """Net negative-feedback bus capacitance, averaged over both sides.

    The holding capacitor sits from inn to outp, so coupling from inn to outp (and inp to outn)
    steals charge, and coupling to the same-sign output gives it back.
    """
    values = [_finite(v, "bus capacitance") for v in (inn_outp, inn_outn, inp_outn, inp_outp)]
    return ((values[0] - values[1]) + (values[2] - values[3])) / 2


def cb_lsb(c_full, c_empty, full_code=127):
    lsb = (_finite(c_full, "Cb at full code") - _finite(c_empty, "Cb at code 0")) / full_code
    if lsb <= 0:
        raise MeasureError(f"Cb does not grow with its code ({c_empty} to {c_full})")
    return lsb


def read_table(path, names):
    """ngspice wrdata output: a time column before each vector. Returns {name: (times, values)}."""
    times, columns = [], [[] for _ in names]
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no table {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numbers: {line.strip()}") from None
        if any(math.isnan(v) or math.isinf(v) for v in row):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        if times and row[0] <= times[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        times.append(row[0])
        for index in range(len(names)):
            columns[index].append(row[2 * index + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return {name: Trace(times, column) for name, column in zip(names, columns)}


class Trace:
    def __init__(self, times, values):
        if len(times) != len(values) or len(times) < 2:
            raise MeasureError("a trace needs two or more points with a value each")
        self.times, self.values = list(times), list(values)

    def at(self, time):
        """Linear interpolation; a time outside the trace is an error."""
        times = self.times
        if not times[0] <= time <= times[-1]:
            raise MeasureError(f"time {time:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        span = times[high] - times[low]
        share = (time - times[low]) / span if span else 0.0
        return self.values[low] + share * (self.values[high] - self.values[low])


def check_first_step(step, tolerance=0.1):
    """N_eff is taken against the first integration, so an unsettled one would inflate it: the
    bright-minus-dark step must lie within 10 % of TEST_STEP x GAIN."""
    step = _finite(step, "first integration step")
    ideal = TEST_STEP * GAIN
    if abs(step - ideal) > tolerance * ideal:
        raise MeasureError(f"first integration moves {1000 * step:.2f} mV against {1000 * ideal:.2f} mV: not settled")
    return step


def effective_stages(read_bright, read_dark, first_bright, first_dark):
    step = first_bright - first_dark
    if abs(step) < 1e-6:
        raise MeasureError("the first integrations of the bright and dark lines do not differ")
    return (read_bright - read_dark) / step


def tdi_error_pct(reads, ideals, dark):
    """Largest error of a read, after the dark read is subtracted, in % of full scale."""
    if set(reads) != set(ideals) or dark not in reads:
        raise MeasureError("reads and ideal sums must cover the same lines, the dark one among them")
    worst = 0.0
    for line in reads:
        error = (reads[line] - reads[dark]) - (ideals[line] - ideals[dark])
        worst = max(worst, abs(error))
    return 100 * worst / FULL_SCALE


def worst_deviation_mv(values, reference):
    if not values or len(values) != len(reference):
        raise MeasureError("no common-mode samples")
    return 1000 * max(abs(value - level) for value, level in zip(values, reference))


def code_from_levels(levels, vdd):
    """Logic levels MSB first to an integer; a level between 20 % and 80 % of vdd is undecided."""
    code = 0
    for level in levels:
        level = _finite(level, "code bit")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"code bit at {level:.3f} V is neither 0 nor 1")
        code = 2 * code + (level >= 0.8 * vdd)
    return code


def trim_level(cg, lsb, ch=CH_MIM, rows=ROWS, step=TEST_STEP, cs=CS):
    """VCMTEST above vcm for a search that rounds to the loss-neutral code.

    The comparator compares the change of the differential output from the last integration of a
    trial to its read with 4 (VCMTEST - vcm). At the loss-neutral code both outputs sit at
    rows x step x CS / (CH + Cg), with opposite signs, and one LSB of Cb moves the change by
    rows^2 x step x CS x LSB / CH^2, so the level sits half of that above the neutral change.
    """
    cg, lsb, ch, cs = (_finite(value, name) for value, name in ((cg, "Cg"), (lsb, "Cb LSB"), (ch, "CH"), (cs, "CS")))
    if not (0 <= cg < ch and 0 < lsb < ch and 0 < cs < ch):
        raise MeasureError(f"Cg {cg:.3g} F, LSB {lsb:.3g} F and CS {cs:.3g} F do not fit CH {ch:.3g} F")
    neutral = 2 * rows * step * cs / (ch + cg)
    half_step = rows * rows * step * cs * lsb / ch / ch / 2
    return (neutral + half_step) / 4


def trial_memory_lsb(after_normal, after_over_range, next_code_up):
    """Shift of a fixed-code read after an over-range trial, in LSB of the local slope."""
    values = [_finite(value, "trial read") for value in (after_normal, after_over_range, next_code_up)]
    slope = values[2] - values[0]
    if slope <= 0:
        raise MeasureError(f"the read does not grow with the code ({values[0]:.4f} V to {values[2]:.4f} V)")
    return abs(values[1] - values[0]) / slope
