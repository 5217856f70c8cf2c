import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sheet_figures as figures  # noqa: E402
import tdi_scene as timeline  # noqa: E402
from tdi_measure import MeasureError, Trace  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sheet"
VDD = 1.2
VCM = 0.6


def slot_trace(levels, slots, late=None):
    """A level held over each slot; a slot in late takes its second level from 230 ns on."""
    late = late or {}
    times, values = [], []
    for slot in range(slots):
        start = slot * timeline.SLOT
        early = levels.get(slot, 0.0)
        second = late.get(slot, early)
        times += [start + 1e-9, start + 229e-9, start + 231e-9, start + 249e-9]
        values += [early, early, second, second]
    return Trace(times, values)


def column_traces(differential, slots, late=None, code=16, done_slot=timeline.DONE_SLOT, valid=()):
    late = late or {}
    traces = {
        "outp": slot_trace({s: VCM + v / 2 for s, v in differential.items()}, slots,
                           {s: VCM + v / 2 for s, v in late.items()}),
        "outn": slot_trace({s: VCM - v / 2 for s, v in differential.items()}, slots,
                           {s: VCM - v / 2 for s, v in late.items()}),
        "done": slot_trace({s: VDD for s in range(done_slot, slots)}, slots),
        "read_valid": slot_trace({s: VDD for s in valid}, slots),
    }
    for bit in range(7):
        traces[f"code{bit}"] = slot_trace({s: VDD * (code >> bit & 1) for s in range(done_slot, slots)}, slots)
    return traces


# A search against a hidden Cptotal, where each LSB moves the change by 25 mV. The stored level of
# the last integration is -0.6 V until 230 ns into its slot and -0.65 V after.
THRESHOLD = 1.217


def change_of(code, cptotal):
    return THRESHOLD + 0.025 * (code - cptotal)


def search(cptotal, shift=0, swap=False):
    code, work, levels, late = 0, 0, {}, {}
    for bit in range(6, -1, -1):
        trial = work | 1 << bit
        change = change_of(trial, cptotal)
        read_slot = timeline.trial_read_slot(bit) + shift
        stored, read = -0.6, change - 0.6
        if swap:
            stored, read = read, stored
        levels[read_slot - 1], late[read_slot - 1] = stored, stored - 0.05
        levels[read_slot] = read
        levels[read_slot - 2] = 0.55
        if change < THRESHOLD:
            work = trial
    code = work
    return code, levels, late


def test_trial_reads_of_a_known_search():
    code, levels, late = search(16.4)
    assert code == 16
    traces = column_traces(levels, timeline.DONE_SLOT + 2, late, code=code)
    found, trials = figures.trial_reads(traces, THRESHOLD, VDD)
    assert found == 16
    assert [trial.code for trial in trials] == [64, 32, 16, 24, 20, 18, 17]
    assert [trial.bit for trial in trials] == [6, 5, 4, 3, 2, 1, 0]
    assert [trial.kept for trial in trials] == [False, False, True, False, False, False, False]
    assert all(trial.agrees for trial in trials)
    # the stored level is the one at the track release, before the late step
    assert all(trial.stored == pytest.approx(-0.6) for trial in trials)
    assert trials[3].change == pytest.approx(change_of(24, 16.4))
    assert trials[6].read == pytest.approx(change_of(17, 16.4) - 0.6)


def test_trial_reads_of_another_search():
    code, levels, late = search(18.4)
    assert code == 18
    traces = column_traces(levels, timeline.DONE_SLOT + 2, late, code=code)
    found, trials = figures.trial_reads(traces, THRESHOLD, VDD)
    assert [trial.code for trial in trials] == [64, 32, 16, 24, 20, 18, 19]
    assert [trial.kept for trial in trials] == [False, False, True, False, False, True, False]


def test_a_decision_that_disagrees_is_marked():
    code, levels, late = search(16.4)
    # the code lines say 17: the last trial kept its bit against a change above the threshold
    traces = column_traces(levels, timeline.DONE_SLOT + 2, late, code=17)
    _, trials = figures.trial_reads(traces, THRESHOLD, VDD)
    assert [trial.agrees for trial in trials] == [True] * 6 + [False]


def test_trials_one_slot_off_or_swapped_fail():
    for shift, swap in ((1, False), (-1, False), (0, True)):
        code, levels, late = search(16.4, shift, swap)
        traces = column_traces(levels, timeline.DONE_SLOT + 2, late, code=code)
        with pytest.raises(MeasureError):
            figures.trial_reads(traces, THRESHOLD, VDD)


def test_done_where_the_search_does_not_end_fails():
    code, levels, late = search(16.4)
    for done_slot in (timeline.DONE_SLOT - 1, timeline.DONE_SLOT + 1):
        traces = column_traces(levels, timeline.DONE_SLOT + 3, late, code=code, done_slot=done_slot)
        with pytest.raises(MeasureError):
            figures.trial_reads(traces, THRESHOLD, VDD)


def test_undecided_code_line_fails():
    code, levels, late = search(16.4)
    traces = column_traces(levels, timeline.DONE_SLOT + 2, late, code=code)
    traces["code3"] = slot_trace({s: VDD / 2 for s in range(timeline.DONE_SLOT + 2)}, timeline.DONE_SLOT + 2)
    with pytest.raises(MeasureError):
        figures.trial_reads(traces, THRESHOLD, VDD)


@pytest.mark.parametrize("threshold", [0.0, -1.2, float("nan"), "1.2"])
def test_bad_threshold_fails(threshold):
    code, levels, late = search(16.4)
    traces = column_traces(levels, timeline.DONE_SLOT + 2, late, code=code)
    with pytest.raises(MeasureError):
        figures.trial_reads(traces, threshold, VDD)


def test_threshold_is_four_times_vcmtest():
    assert figures.trim_threshold({"vcmtest_mv": 304.282}) == pytest.approx(1.217128)
    with pytest.raises(MeasureError):
        figures.trim_threshold({"cptotal_lsb": 16.4})


def frame(valid_slots=None):
    reads = [timeline.read_slot(line) for line in range(3)]
    levels = {reads[0]: 0.010, reads[1]: 0.012, reads[2]: 0.605}
    # the slots around each read hold other levels, so an off-by-one pick shows
    for slot in reads:
        levels[slot - 1], levels[slot + 1] = -0.3, 0.2
    valid = reads if valid_slots is None else valid_slots
    return column_traces(levels, reads[2] + 3, code=16, valid=valid)


def test_frame_reads_known_answer():
    reads = figures.frame_reads(frame(), VDD)
    assert [line for line, _, _, _ in reads] == [0, 1, 2]
    assert [time for _, time, _, _ in reads] == [timeline.end_of_phi2(timeline.read_slot(line)) for line in range(3)]
    assert [read for _, _, read, _ in reads] == pytest.approx([0.0, 0.002, 0.595])
    assert [ideal for _, _, _, ideal in reads] == pytest.approx([0.0, 0.0, 0.6])


def test_frame_read_without_read_valid_fails():
    with pytest.raises(MeasureError):
        figures.frame_reads(frame([timeline.read_slot(0), timeline.read_slot(2)]), VDD)


def test_row_values_in_file_order():
    assert figures.row_values(CASES / "values.csv", "neff") == {"typ": 16.2, "slow_cold": 15.1, "fast_hot": 16.4}
    assert list(figures.row_values(CASES / "values.csv", "trim_error")) == ["typ", "slow_hot", "slow_cold"]


@pytest.mark.parametrize("name", ["values_text.csv", "values_no_value.csv", "values_repeat.csv", "none.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(MeasureError):
        figures.row_values(CASES / name, "neff")


def test_missing_row_fails():
    with pytest.raises(MeasureError):
        figures.row_values(CASES / "values.csv", "power")


def test_misses_in_either_order():
    assert figures.misses({"slow_hot": 2.01, "slow_cold": 1.99}, None, 2) == ["slow_hot"]
    assert figures.misses({"slow_cold": 1.99, "slow_hot": 2.01}, None, 2) == ["slow_hot"]
    assert figures.misses({"typ": 16.2, "slow_cold": 15.1}, 15.2, None) == ["slow_cold"]
    assert figures.misses({"slow_cold": 15.1, "typ": 16.2}, 15.2, None) == ["slow_cold"]
    assert figures.misses({"a": 0.4, "b": 2.0}, 0, 2) == []


def test_locked_limits_and_corners():
    assert figures.limits("neff") == (15.2, None)
    assert figures.limits("trim_error") == (None, 2)
    assert figures.corners() == {"typ": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_hot": 1.32}
    assert figures.supply("fast_hot") == 1.32
    with pytest.raises(MeasureError):
        figures.limits("no_such_row")
    with pytest.raises(MeasureError):
        figures.supply("fast_cold")


def test_garbled_limits_fail():
    with pytest.raises(MeasureError):
        figures.limits("neff", CASES / "limits_garbled.toml")
    with pytest.raises(MeasureError):
        figures.corners(CASES / "none.toml")


def test_bench_figures():
    assert figures.bench_figures(CASES / "command.log") == {
        "cb_lsb_ff": 1.06552, "cptotal_lsb": 16.3973, "vcmtest_mv": 304.282, "trim_code": 16}
    for name in ("command_garbled.log", "none.log"):
        with pytest.raises(MeasureError):
            figures.bench_figures(CASES / name)


def test_garbled_or_missing_column_table_fails():
    with pytest.raises(MeasureError):
        figures.column_traces(CASES / "run_garbled", "typ")
    with pytest.raises(MeasureError):
        figures.column_traces(CASES / "run_garbled", "slow_hot")
