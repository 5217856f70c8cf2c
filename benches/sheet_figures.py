"""Figures of the datasheet's plots, picked from a sign-off run folder."""

import csv
import math
import tomllib
from collections import namedtuple
from pathlib import Path

import column
import tdi_measure as measure
import tdi_scene as timeline
from tdi_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tdi_column.limits.toml"

# The comparator lets go of the output on the clock edge 26 ns before phi2 ends in the trial's last
# integration, plus about 3 ns of the sequencer's delays, and the runs show its kick on the outputs
# just after 220 ns. So the stored level is read at 219 ns and not at the end of phi2.
STORE_IN_SLOT = 219e-9

Trial = namedtuple("Trial", "bit code stored read change kept agrees")


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: not a number: {text!r}") from None
    if math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{where}: not finite: {text!r}")
    return value


# run folder

def column_folder(run, corner):
    return Path(run) / "spec" / "column" / corner


def column_traces(run, corner):
    return measure.read_table(column_folder(run, corner) / "column.txt", column.SAVED + ["i(vsup)"])


def bench_figures(path):
    """The `name = number` lines that a command bench printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no bench output {path}: {error}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip():
            raise MeasureError(f"{path}:{number}: not a figure: {line.strip()}")
        figures[name.strip()] = _number(value.strip(), f"{path}:{number}")
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def row_values(path, row):
    """{where: value} of one row of a run's values.csv, in file order."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"no values {path}: {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise MeasureError(f"{path}: no row, where and value columns")
    values = {}
    for number, record in enumerate(records, 2):
        if record["row"] != row:
            continue
        where = record["where"]
        if not where or where in values:
            raise MeasureError(f"{path}:{number}: row {row} has no place or repeats {where!r}")
        values[where] = _number(record["value"], f"{path}:{number}")
    if not values:
        raise MeasureError(f"{path}: no row {row}")
    return values


# locked limits

def _limits_file(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read limits {path}: {error}") from None


def limits(row, path=LIMITS):
    """(min, max) of a row of the specification, None where it sets no bound."""
    for spec in _limits_file(path).get("spec", []):
        if spec.get("name") == row:
            low, high = spec.get("min"), spec.get("max")
            if low is None and high is None:
                raise MeasureError(f"{path}: row {row} sets no limit")
            return low, high
    raise MeasureError(f"{path}: no row {row}")


def corners(path=LIMITS):
    """{name: supply} of the locked corners, in their order."""
    found = {corner.get("name"): corner.get("vdd") for corner in _limits_file(path).get("corner", [])}
    if not found or any(not name or not isinstance(vdd, (int, float)) for name, vdd in found.items()):
        raise MeasureError(f"{path}: corners without a name or supply")
    return found


def supply(corner, path=LIMITS):
    found = corners(path)
    if corner not in found:
        raise MeasureError(f"{path}: no corner {corner!r} (corners: {', '.join(found)})")
    return found[corner]


def misses(values, low, high):
    """Places whose value lies outside [low, high], in the order given."""
    return [where for where, value in values.items()
            if (low is not None and value < low) or (high is not None and value > high)]


# column traces

def differential(traces, time):
    return traces["outp"].at(time) - traces["outn"].at(time)


def frame_reads(traces, vdd):
    """(scene line, read time, read less the dark line's read, ideal sum) of each scored line, in volts."""
    lines = range(column.LINES - timeline.ROWS + 1)
    times = [timeline.end_of_phi2(timeline.read_slot(line)) for line in lines]
    for line, time in zip(lines, times):
        if traces["read_valid"].at(time) < 0.8 * vdd:
            raise MeasureError(f"read_valid is low at the read of scene line {line} ({time * 1e6:.3f} us)")
    reads = [differential(traces, time) for time in times]
    ideals = [measure.GAIN * sum(timeline.scene_line_looks(line)) for line in lines]
    return [(line, time, read - reads[0], ideal) for line, time, read, ideal in zip(lines, times, reads, ideals)]


def search_code(traces, vdd):
    """Cb code on the code lines when done rises, after checking that it rises where the trim ends."""
    before = timeline.end_of_phi2(timeline.DONE_SLOT - 1)
    after = timeline.end_of_phi2(timeline.DONE_SLOT)
    if traces["done"].at(before) > 0.2 * vdd or traces["done"].at(after) < 0.8 * vdd:
        raise MeasureError(f"done does not rise at slot {timeline.DONE_SLOT}, where the search ends")
    return measure.code_from_levels([traces[f"code{bit}"].at(after) for bit in range(timeline.BITS - 1, -1, -1)], vdd)


def trial_reads(traces, threshold, vdd):
    """The search's code and its seven trials, MSB first.

    Each trial's code is rebuilt from the bits that the code lines show once done rises. The
    comparator sees the read less the level stored from the last integration, which carries the sum
    with the opposite sign, and a bit stays set when that change is below the threshold.
    """
    if not isinstance(threshold, (int, float)) or not 0 < threshold < math.inf:
        raise MeasureError(f"trim threshold {threshold!r} is not a positive number of volts")
    code = search_code(traces, vdd)
    trials = []
    for bit in range(timeline.BITS - 1, -1, -1):
        read_slot = timeline.trial_read_slot(bit)
        stored = differential(traces, (read_slot - 1) * timeline.SLOT + STORE_IN_SLOT)
        read = differential(traces, timeline.end_of_phi2(read_slot))
        if not stored < 0 < read:
            raise MeasureError(f"trial of bit {bit}: stored {1000 * stored:.1f} mV and read {1000 * read:.1f} mV "
                               "do not have the signs of a last integration and a read")
        kept = bool(code >> bit & 1)
        change = read - stored
        trial_code = (code >> (bit + 1) << (bit + 1)) | (1 << bit)
        trials.append(Trial(bit, trial_code, stored, read, change, kept, (change < threshold) == kept))
    return code, trials


def trim_threshold(figures):
    """Comparison level of the read change: four times VCMTEST above vcm, in volts."""
    if "vcmtest_mv" not in figures:
        raise MeasureError("the bench printed no vcmtest_mv")
    return 4 * figures["vcmtest_mv"] / 1000
