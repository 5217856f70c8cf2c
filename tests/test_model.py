import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import (NORMAL, SWAPPED, Column, ParameterError, Parameters, accumulate,  # noqa: E402
                   effective_stages, polarities, read_parameters, write_parameters)
from model.snr import Scene, ideal_gain_db, integration_noise, snr_gain_db  # noqa: E402


def load_bench():
    """benches/model.py under another name, since the package is called model too."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()
CASES = Path(__file__).resolve().parent / "cases" / "model"
FF = 1e-15


def column(**changes):
    """An ideal column: CS = 100 fF, CH = 400 fF, no parasitics, an ideal OTA."""
    values = dict(cs=100 * FF, ch=400 * FF, cg_top=0.0, cg_bottom=0.0, cptotal=0.0, cb=0.0, cx=0.0, node=0.0,
                  gain=math.inf)
    values.update(changes)
    return Column(**values)


def powers(factor, stages=16):
    return sum(factor ** power for power in range(1, stages + 1))


# charge recursion --------------------------------------------------------------------------------

def test_polarity_alternates_at_every_access():
    assert polarities(16) == [NORMAL, SWAPPED] * 8 + [NORMAL]
    # an odd count ends on a normal row, so the read follows without a swap
    assert polarities(3) == [NORMAL, SWAPPED, NORMAL, NORMAL]


@pytest.mark.parametrize("stages", [1, 5, 16, 64])
def test_no_loss_gives_exactly_n(stages):
    assert effective_stages(column(), stages) == pytest.approx(stages, rel=1e-12)


def test_first_integration_adds_cs_over_ch():
    outputs = accumulate(column(), [0.150] * 16 + [0.0])
    assert outputs[0] == pytest.approx(0.0375, rel=1e-12)
    # the output alternates with the polarity and the read is positive
    assert outputs[1] == pytest.approx(-0.075, rel=1e-12)
    assert outputs[-1] == pytest.approx(0.6, rel=1e-12)


def test_uniform_loss_gives_sum_of_powers():
    # Cptotal = CH e / (1 - e) leaves a = 1 - e of the held charge at each access
    loss = 0.004
    lossy = column(cptotal=400 * FF * loss / (1 - loss))
    assert effective_stages(lossy, 16) == pytest.approx(powers(1 - loss), rel=1e-12)
    assert effective_stages(lossy, 16) == pytest.approx(15.46673, rel=1e-6)


def test_cb_equal_to_cptotal_cancels_the_hold_loss():
    assert effective_stages(column(cptotal=17.5 * FF), 16) == pytest.approx(11.33646, rel=1e-6)
    assert effective_stages(column(cptotal=17.5 * FF, cb=17.5 * FF), 16) == pytest.approx(16, rel=1e-12)


def test_plate_charge_is_a_gain_that_cx_cancels():
    # each swap brings the former output plate's charge to ground onto the input node
    gained = column(cg_top=18.2 * FF, cg_bottom=18.2 * FF)
    assert effective_stages(gained, 16) == pytest.approx(powers(418.2 / 400), rel=1e-12)
    assert effective_stages(gained, 16) == pytest.approx(23.84908, rel=1e-6)
    cancelled = column(cg_top=18.2 * FF, cg_bottom=18.2 * FF, cx=18.2 * FF)
    assert effective_stages(cancelled, 16) == pytest.approx(16, rel=1e-12)


def test_every_parasitic_cancelled_gives_exactly_n():
    trimmed = column(cg_top=16 * FF, cg_bottom=16 * FF, cx=16 * FF, cptotal=17.5 * FF, cb=17.5 * FF, node=290 * FF)
    assert effective_stages(trimmed, 16) == pytest.approx(16, rel=1e-12)


@pytest.mark.parametrize("top, bottom, expected", [(20, 10, 2.10125), (10, 20, 2.12625)])
def test_each_swap_moves_the_plate_that_left_the_output(top, bottom, expected):
    # two rows: the swapped access brings the top plate, the read the bottom one
    plates = column(cg_top=top * FF, cg_bottom=bottom * FF)
    assert effective_stages(plates, 2) == pytest.approx(expected, rel=1e-12)


def test_finite_gain_loses_the_node_charge():
    # a = (CH + CH/A) / (CH + (CH + Cnode)/A) with A = 1000 and Cnode = 300 fF
    finite = column(gain=1000.0, node=300 * FF)
    assert effective_stages(finite, 16) == pytest.approx(powers(400.4 / 400.7), rel=1e-12)
    assert effective_stages(finite, 16) == pytest.approx(15.89856, rel=1e-6)


def test_polarity_alternation_cancels_a_sampling_phase_coupling_pairwise():
    coupled = column(coupling=4 * FF)
    # without alternation every access loses 1 % (the paper's section 3.1)
    steady = [NORMAL] * 17
    assert effective_stages(coupled, 16, sequence=steady) == pytest.approx(powers(0.99), rel=1e-12)
    # alternating, the errors cancel pairwise; what remains is about 8 x 1 % of one stage
    assert effective_stages(coupled, 16) == pytest.approx(16.08, abs=0.01)


def test_uncompensated_128_stages_of_the_paper():
    # "A 128-stage analog-domain TDI accumulator with charge compensation for CMOS image sensors",
    # section 2: CS = CH = 850 fF, Cptotal = 70 fF and a coupling of 0.542 fF, no swaps and no Cb,
    # reach only 12.03 stages; Cb = Cptotal with alternating polarity gives all 128 back
    paper = dict(cs=850 * FF, ch=850 * FF, cptotal=70 * FF, coupling=0.542 * FF)
    assert effective_stages(column(**paper), 128, sequence=[NORMAL] * 129) == pytest.approx(12.03, abs=0.02)
    assert effective_stages(column(**paper, cb=70 * FF), 128) == pytest.approx(128, abs=0.1)


def test_without_swaps_cx_is_a_plain_loss():
    plates = column(cg_top=18.2 * FF, cg_bottom=18.2 * FF, cx=18.2 * FF)
    assert effective_stages(plates, 16, sequence=[NORMAL] * 17) == pytest.approx(powers(400 / 418.2), rel=1e-12)


def test_sequence_must_fit_the_accesses():
    with pytest.raises(ValueError):
        accumulate(column(), [0.15] * 17, sequence=[NORMAL] * 16)
    with pytest.raises(ValueError):
        accumulate(column(), [0.15, 0.0], sequence=[NORMAL, 0])


def test_column_rejects_a_missing_value():
    with pytest.raises(ValueError):
        column(cx=float("nan"))


# parameter file ----------------------------------------------------------------------------------

def test_parameter_file_reads_the_typical_corner():
    parameters = read_parameters(CASES / "parameters_typ.txt")
    assert parameters.cb_code == 16 and isinstance(parameters.cb_code, int)
    assert parameters.cptotal_lsb == pytest.approx(16.3973, rel=1e-5)
    assert parameters.column().cb == pytest.approx(16 * 1.0655235e-15, rel=1e-9)
    assert parameters.column().gain == pytest.approx(4503.4, rel=1e-4)


def test_parameter_file_round_trip(tmp_path):
    parameters = read_parameters(CASES / "parameters_typ.txt")
    write_parameters(tmp_path / "again.txt", parameters, "typ")
    assert read_parameters(tmp_path / "again.txt") == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        read_parameters(tmp_path / "absent.txt")


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError, match="gain_db is not a number"):
        read_parameters(CASES / "parameters_garbled.txt")


def test_parameter_file_without_cx_fails():
    with pytest.raises(ParameterError, match="missing cx_ff"):
        read_parameters(CASES / "parameters_missing_cx.txt")


@pytest.mark.parametrize("change, message", [
    ("stages = 16\nstages = 16", "given twice"),
    ("cs = 100", "unknown parameter"),
    ("cb_code = 128", "outside the 7-bit bank"),
    ("stages = 15.5", "whole number"),
    ("ch_ff = inf", "not a finite number"),
    ("cb_code 16", "expected 'name = value'"),
])
def test_bad_parameter_lines_fail(tmp_path, change, message):
    text = (CASES / "parameters_typ.txt").read_text()
    name = change.split()[0]
    lines = [line for line in text.splitlines() if not line.startswith(f"{name} ")]
    (tmp_path / "bad.txt").write_text("\n".join(lines + change.splitlines()) + "\n")
    with pytest.raises(ParameterError, match=message):
        read_parameters(tmp_path / "bad.txt")


# noise and SNR -----------------------------------------------------------------------------------

def test_integration_noise_adds_the_terms_in_power():
    # sqrt(488.6^2 + 483.4^2 + 171.0^2) = 708.27 uV
    assert integration_noise(488.6e-6, 483.4e-6, 171.0e-6) == pytest.approx(708.27e-6, rel=1e-5)


def test_photon_noise_alone_gains_sqrt_n():
    assert ideal_gain_db(16) == pytest.approx(12.0412, rel=1e-5)
    assert snr_gain_db(column(), 16, noise=0.0) == pytest.approx(12.04, abs=0.05)


def test_read_noise_costs_its_share():
    # 0.75 mV of photon and 0.708 mV of circuit noise a look, and the read's circuit noise once:
    # 20 log10(16 s / sqrt(16 s^2 + 0.708^2)) with s^2 = 0.75^2 + 0.708^2 gives 11.915 dB
    scene = Scene(electrons=2500, volts_per_electron=15e-6)
    assert snr_gain_db(column(), 16, noise=0.708e-3, scene=scene) == pytest.approx(11.915, abs=0.05)


def test_snr_needs_enough_frames():
    with pytest.raises(ValueError, match="too few"):
        snr_gain_db(column(), 16, noise=0.0, frames=1000)


# bench -------------------------------------------------------------------------------------------

def test_deck_body_drops_the_title_and_sets_one_thread(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("** a loop deck\nvdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n")
    assert bench.deck_body(deck) == "vdd vdd 0 {vdd}\n.control\nset num_threads=1\nop\n.endc\n.end\n"


@pytest.mark.parametrize("text", ["vdd vdd 0 1.2\n.control\nop\n.endc\n", "* title\nvdd vdd 0 1.2\nop\n",
                                  "* title\n.control\nop\n.endc\n.control\nop\n.endc\n"])
def test_deck_without_title_or_one_control_section_fails(tmp_path, text):
    deck = tmp_path / "bad.sp"
    deck.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.deck_body(deck)


def test_printed_value_is_read_once():
    log = "gain_db = 73.0709\npm_deg = 88.9543\ngain_fs_db = 72.4669\n"
    assert bench.printed(log, "gain_db") == pytest.approx(73.0709)
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.printed(log, "cm_pm_deg")
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.printed(log + "gain_db = 70.1\n", "gain_db")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.printed("gain_db = nan\n", "gain_db")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.printed("gain_db = 7e1x\n", "gain_db")


def ac_line(name, farads):
    return f"{name} = {2 * math.pi * 1e6 * farads:.6E}\n"


def test_holding_capacitance_of_an_accessed_cell():
    # 405 fF from each input bus to its opposite output, 0.1 fF to the same-sign one, less 17.5 fF idle
    log = (ac_line("i_inn_outp", 405e-15) + ac_line("i_inp_outp", 0.1e-15)
           + ac_line("i_inn_outn", 0.1e-15) + ac_line("i_inp_outn", 405e-15))
    assert bench.holding_ff(log, 17.5) == pytest.approx(387.4, rel=1e-5)
    # the same-sign and opposite-sign currents swapped give a negative capacitance
    swapped = (ac_line("i_inn_outp", 0.1e-15) + ac_line("i_inp_outp", 405e-15)
               + ac_line("i_inn_outn", 405e-15) + ac_line("i_inp_outn", 0.1e-15))
    assert bench.holding_ff(swapped, 17.5) == pytest.approx(-422.4, rel=1e-5)
    with pytest.raises(bench.BenchError):
        bench.holding_ff(log.replace("i_inp_outn", "i_inp_outx"), 17.5)


@pytest.mark.parametrize("cptotal, code", [(16.4, 16), (16.6, 17), (15.01, 15), (-3, 0), (200, 127)])
def test_search_code_is_nearest_cptotal_within_the_bank(cptotal, code):
    assert bench.search_code(cptotal) == code


def test_search_code_of_nothing_fails():
    with pytest.raises(bench.measure.MeasureError):
        bench.search_code(float("nan"))


@pytest.mark.parametrize("neff, model", [(16.23, 15.10), (15.10, 16.23)])
def test_neff_gap_either_way(neff, model):
    assert bench.neff_gap(neff, model) == pytest.approx(1.13, rel=1e-9)


# the plates as the bus run of bus_ac_typ.log gives them, switches off
TYP_BLOCKS = {"ch_ff": 389.12628, "gain_db": 73.0709, "node_ff": 287.7593, "cs_ff": 99.951692,
              "reset_uv": 488.5965, "transfer_uv": 483.421, "flush_uv": 171.046,
              "cg_top_ff": 14.404987, "cg_bottom_ff": 17.253987}


def test_column_model_on_the_typical_bus_run():
    figures = bench.column.bus_values(CASES / "bus_ac_typ.log")
    assert figures["cptotal_lsb"] == pytest.approx(16.3973, rel=1e-5)
    assert figures["cg_top_ff"] == pytest.approx(14.405, rel=1e-4)
    assert figures["cg_bottom_ff"] == pytest.approx(17.254, rel=1e-4)
    figures |= {"trim_code": 16, "neff": 16.2276}
    result = bench.column_model(figures, TYP_BLOCKS)
    # a = (CH + Cg) / (CH + Cptotal + Cx - Cb) with the mean plate: 404.96 / 407.75 per access
    assert result["neff_model"] == pytest.approx(powers(404.9556 / 407.7453), abs=0.01)
    assert result["neff_gap"] == pytest.approx(16.2276 - result["neff_model"], rel=1e-9)


def test_column_figures_take_the_block_runs_from_their_future_and_fail_with_them():
    from concurrent.futures import Future
    figures = bench.column.bus_values(CASES / "bus_ac_typ.log") | {"trim_code": 16, "neff": 16.2276}
    done = Future()
    done.set_result(TYP_BLOCKS)
    assert bench.column_figures(figures, done) == bench.column_model(figures, TYP_BLOCKS)
    failed = Future()
    failed.set_exception(SystemExit("ngspice failed on retention.sp (exit 1): []"))
    with pytest.raises(SystemExit, match="retention.sp"):
        bench.column_figures(figures, failed)
    garbled = Future()
    garbled.set_exception(bench.BenchError("the run printed v_read 0 times, not once"))
    with pytest.raises(SystemExit, match="column bench: model: the run printed v_read"):
        bench.column_figures(figures, garbled)


def test_bus_run_without_the_bank_fails():
    with pytest.raises(SystemExit, match="i_cb127"):
        bench.column.bus_values(CASES / "bus_ac_no_bank.log")


def test_parameters_take_every_capacitance_from_the_block_runs():
    figures = bench.column.bus_values(CASES / "bus_ac_typ.log")
    chosen = vars(bench.parameters(figures, TYP_BLOCKS, bench.search_code(figures["cptotal_lsb"])))
    written = vars(read_parameters(CASES / "parameters_typ.txt"))
    assert chosen == pytest.approx(written, rel=1e-7)


# integrator run ----------------------------------------------------------------------------------

def test_retention_gives_each_plate_its_effective_capacitance():
    # D = 408 fF: the first access of 0.15 V a side is 4 x 0.15 x 100 / 408 = 147.06 mV; the top
    # plate keeps all of it and the bottom plate 1.002 of the swapped output
    first = 0.6 * 100 / 408
    kept = bench.retention_capacitances(first, -2 * first, 1.002 * 2 * first, 100.0, 389.0)
    assert kept["feedback_ff"] == pytest.approx(408.0)
    assert kept["cg_top_ff"] == pytest.approx(19.0, abs=1e-6)
    assert kept["cg_bottom_ff"] == pytest.approx(1.002 * 408 - 389, abs=1e-6)


def test_retention_tells_the_plates_apart():
    first = 0.6 * 100 / 408
    kept = bench.retention_capacitances(first, -1.99 * first, 2.0 * first, 100.0, 389.0)
    assert kept["cg_top_ff"] < 19.0 - 3.0 < kept["cg_bottom_ff"]


@pytest.mark.parametrize("first, second, read", [
    (0.147, 0.294, 0.294),            # no swap of the sign
    (-0.147, 0.294, -0.294),          # every sign turned
    (0.294, -0.147, 0.147),           # first and second exchanged
    (0.147, float("nan"), 0.294),     # a failed measure
])
def test_retention_refuses_accesses_out_of_order(first, second, read):
    with pytest.raises((bench.BenchError, bench.measure.MeasureError)):
        bench.retention_capacitances(first, second, read, 100.0, 389.0)


def test_retention_deck_halves_the_settle_bench_samples():
    deck = bench.retention_deck({"header": "header.spice", "netlist": "cells.spice"})
    assert deck.count("0.5*vdd-0.15") == 6 and deck.count("0.5*vdd+0.15") == 6
    assert "0.5*vdd-0.3" not in deck
    assert deck.index("v_read") < deck.index(".endc")
