import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdi_measure as measure  # noqa: E402
import tdi_scene as timeline  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_capacitance_of_a_known_current():
    # 20 fF at 1 MHz and 1 V draws 2 pi 1e6 20e-15 = 125.66 nA
    assert measure.capacitance(125.66e-9, 1e6) == pytest.approx(20e-15, rel=1e-4)


@pytest.mark.parametrize("bad", [float("nan"), "1e-9", None])
def test_capacitance_refuses_garbage(bad):
    with pytest.raises(measure.MeasureError):
        measure.capacitance(bad, 1e6)


def test_cptotal_takes_opposite_less_same_sign():
    # inn couples 30 fF to outp and 4 fF to outn, inp 28 fF to outn and 6 fF to outp
    assert measure.cptotal(30, 4, 28, 6) == pytest.approx(24)
    # a swap of the output buses flips the sign, so a crossed wire shows
    assert measure.cptotal(4, 30, 6, 28) == pytest.approx(-24)


def test_cb_lsb_and_empty_bank():
    assert measure.cb_lsb(127 * 1.07 + 3, 3) == pytest.approx(1.07)
    with pytest.raises(measure.MeasureError):
        measure.cb_lsb(3, 3)


def test_trace_interpolates_and_refuses_outside():
    trace = measure.Trace([0, 1e-9, 3e-9], [0.0, 1.0, 0.0])
    assert trace.at(0.5e-9) == pytest.approx(0.5)
    assert trace.at(2e-9) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        trace.at(4e-9)


def test_read_table(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    traces = measure.read_table(table, ["a", "b"])
    assert traces["b"].at(0.5e-9) == pytest.approx(2.25)


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_text.txt", "table_backwards.txt"])
def test_read_table_refuses_garbled(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ["a", "b"])


def test_read_table_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["a"])


def test_effective_stages_known_answer():
    # 16 accesses with 0.5 % loss each: sum of 0.995^i for i = 0..15
    stages = sum(0.995 ** i for i in range(16))
    assert measure.effective_stages(0.0375 * stages + 0.002, 0.002, 0.0375 + 0.001, 0.001) == pytest.approx(stages)
    # reads of bright and dark swapped give a negative count
    assert measure.effective_stages(0.002, 0.0375 * stages + 0.002, 0.0375 + 0.001, 0.001) == pytest.approx(-stages)
    with pytest.raises(measure.MeasureError):
        measure.effective_stages(0.6, 0.0, 0.001, 0.001)


def test_tdi_error_picks_the_worst_in_either_order():
    ideals = {0: 0.0, 1: 0.6, 2: 0.3}
    reads = {0: 0.010, 1: 0.598 + 0.010, 2: 0.312 + 0.010}
    assert measure.tdi_error_pct(reads, ideals, dark=0) == pytest.approx(2.0)
    reads = {0: 0.010, 1: 0.588 + 0.010, 2: 0.302 + 0.010}
    assert measure.tdi_error_pct(reads, ideals, dark=0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.tdi_error_pct(reads, {0: 0.0}, dark=0)


def test_worst_deviation_both_orders():
    assert measure.worst_deviation_mv([0.55, 0.52], [0.54, 0.54]) == pytest.approx(20)
    assert measure.worst_deviation_mv([0.52, 0.55], [0.54, 0.54]) == pytest.approx(20)
    with pytest.raises(measure.MeasureError):
        measure.worst_deviation_mv([], [])


def test_code_from_levels():
    assert measure.code_from_levels([1.2, 0, 1.2, 0, 0, 1.2, 1.2], 1.2) == 0b1010011
    assert measure.code_from_levels([0, 1.2, 1.2, 0, 0, 0, 0], 1.2) == 48
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([0.6, 0, 0, 0, 0, 0, 0], 1.2)


def test_timeline_of_the_search():
    assert timeline.DONE_SLOT == 147
    assert timeline.trial_read_slot(6) == 38
    assert timeline.trial_read_slot(0) == 146
    assert timeline.TDI_START == 150


def test_scene_lines_see_one_place():
    # every look at a scene line lies within 0.06 row of its first look
    for line in range(5):
        looks = [timeline.look(line + row, row) for row in range(16)]
        assert max(looks) - min(looks) < 0.06
    # one row pitch every 17/16 line time, not every line time
    assert timeline.SPEED * 17 * 17 / 16 == pytest.approx(1)
    assert timeline.scene_line_looks(0) == [0.0] * 16
    assert timeline.scene_line_looks(2) == [0.15] * 16


def test_read_slot_and_pixel_levels():
    assert timeline.read_slot(0) == 150 + 15 * 17 + 16
    levels = timeline.pixel_levels(20)
    assert len(levels) == 150 + 20 * 17
    assert levels[149] == pytest.approx(0.15)
    assert levels[150] == 0.0
    assert levels[timeline.tdi_slot(2, 0)] == pytest.approx(0.15)


def test_pwl_steps_at_slot_starts():
    text = timeline.pwl([0.0, 0.1, 0.1], 0.6, -1).split()
    values = [float(word) for word in text]
    assert values[:2] == [0.0, 0.6]
    assert values[2:4] == [250e-9, 0.6]
    assert values[4] == pytest.approx(251e-9) and values[5] == pytest.approx(0.55)
    assert not math.isnan(sum(values))


def test_supply_power_from_the_log(tmp_path):
    import column

    log = tmp_path / "power.log"
    log.write_text("supply_avg          =  -2.500000e-04 from=  1.0e-06 to=  9.5e-06\n")
    assert column.supply_mw(log, 1.2) == pytest.approx(0.3)
    log.write_text("nothing measured\n")
    with pytest.raises(SystemExit):
        column.supply_mw(log, 1.2)


def test_a_deck_that_reports_an_error_fails(tmp_path):
    import column

    good = tmp_path / "good.sp"
    good.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert column.run_ngspice(good, tmp_path / "good.log") >= 0
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.include nothere.spice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        column.run_ngspice(bad, tmp_path / "bad.log")


def test_trim_level_known_answers():
    # a 400 fF MIM with no plate load: a 1.2 V neutral change plus half of 256 x 37.5 mV x 1.06/400, over 4
    assert measure.trim_level(0.0, 1.06e-15, ch=400e-15) == pytest.approx((1.2 + 0.5 * 256 * 0.0375 * 1.06 / 400) / 4, rel=1e-9)
    assert measure.trim_level(0.0, 1.06e-15, ch=400e-15) == pytest.approx(0.30318, abs=1e-5)
    # 6 fF of plate load lowers the neutral change by 400/406
    assert measure.trim_level(6e-15, 1.06e-15, ch=400e-15) == pytest.approx(0.29875, abs=1e-5)
    # the drawn 380.8 fF MIM with 19.2 fF of plate holds 400 fF: neutral 1.2 V, the LSB step over 380.8 fF squared
    half = 0.5 * 256 * 0.15 * 100 * 1.0 / 380.8 / 380.8
    assert measure.trim_level(19.2e-15, 1e-15) == pytest.approx((1.2 + half) / 4, rel=1e-9)
    # a larger LSB raises the level, a larger Cg lowers it
    assert measure.trim_level(6e-15, 2e-15) > measure.trim_level(6e-15, 1e-15)
    assert measure.trim_level(8e-15, 1e-15) < measure.trim_level(4e-15, 1e-15)


@pytest.mark.parametrize("cg, lsb", [(float("nan"), 1e-15), (6e-15, 0.0), (-1e-15, 1e-15), (6e-15, "1f"), (500e-15, 1e-15)])
def test_trim_level_refuses_garbage(cg, lsb):
    with pytest.raises(measure.MeasureError):
        measure.trim_level(cg, lsb)


def test_trial_memory_in_lsb():
    # 25 mV a code; the read after the over-range trial is 5 mV high, then 5 mV low
    assert measure.trial_memory_lsb(1.180, 1.185, 1.205) == pytest.approx(0.2)
    assert measure.trial_memory_lsb(1.180, 1.175, 1.205) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        measure.trial_memory_lsb(1.205, 1.185, 1.180)
    with pytest.raises(measure.MeasureError):
        measure.trial_memory_lsb(1.180, float("nan"), 1.205)


def test_first_step_must_be_settled():
    assert measure.check_first_step(0.0369) == pytest.approx(0.0369)
    assert measure.check_first_step(0.0375 * 1.09) == pytest.approx(0.0375 * 1.09)
    # the unsettled first access of the slow_cold run (4.1 mV), half the step, and a swapped sign
    for step in (0.0041, 0.0375 / 2, -0.0369, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.check_first_step(step)
