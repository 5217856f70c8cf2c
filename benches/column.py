#!/usr/bin/env python3
"""Column bench: bus capacitances from an AC run, then the trim and a moving scene on the whole column.

Usage: column.py [column|trim|memory|power ...], the runs one after another. Runs under signoff's
command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, and prints
figures as `name = number`.
"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdi_measure as measure  # noqa: E402
import tdi_scene as timeline  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = 17
LINES = 18
SOURCE_OHMS = 2000
SAVED = ["outp", "outn", "vcm", "xcol.inp", "xcol.inn", "done", "line_start", "read_valid"] + [f"code{bit}" for bit in range(6, -1, -1)]


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"column bench: {missing} is not set; run it through signoff")


BAD_LOG = re.compile(r"error|fatal|timestep too small|aborted|time reversal", re.I)


def run_ngspice(deck_path, log_path):
    """Run one deck to its end and keep all it printed; any error line loses the run."""
    started = time.monotonic()
    with open(log_path, "wb") as log:
        process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                 stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace").replace("\r", "\n")
    bad = [line.strip()[:160] for line in text.split("\n") if BAD_LOG.search(line)]
    if process.returncode or bad:
        sys.exit(f"ngspice failed on {deck_path.name} (exit {process.returncode}): {bad[:3]}")
    return time.monotonic() - started


def header(env):
    return f".include {env['header']}\n.include {env['netlist']}\n"


def plate(env, cell, name):
    """An inner plate node of the array: hierarchical in the schematic, flattened as x1_n when extracted."""
    extracted = f"xc{cell}_{name}" in Path(env["netlist"]).read_text()
    return f"xarr.xc{cell}_{name}" if extracted else f"xarr.xc{cell}.{name}"


# bus capacitances ---------------------------------------------------------------------------------

def idle_controls():
    return " ".join(["0 vdd 0 vdd 0 vdd"] * CELLS)


def bank(name, vcm, bits, cx, driven):
    """A Cb bank with its pins held at vcm; driven names the pins that also carry AC."""
    lines = [f"x{name} vdd 0 {name}inp {name}inn {name}outp {name}outn {name}vcm {bits} {cx} 0 cb_bank"]
    for pin in ("inn", "outn", "inp", "outp", "vcm"):
        lines.append(f"v{name}{pin} {name}{pin} 0 {vcm}" + (" ac 1" if pin in driven else ""))
    return "\n".join(lines) + "\n"


# Cx's bank is read in the same sweep as the first bus currents
CX_CURRENTS = """let i_cx_on = imag(i(vxinn))
let i_cx_off = imag(i(vyinn))
echo "i_cx_on = $&i_cx_on"
echo "i_cx_off = $&i_cx_off"
"""


def bus_sweeps(extra_outp=""):
    """Control lines of two AC sweeps, one output bus driven in each, that print the input-bus currents."""
    lines = []
    for output in ("outp", "outn"):
        lines += [f"alter v{output} acmag = 1", "ac lin 1 1meg 1meg"]
        lines += [f"let i_{bus}_{output} = imag(i(v{bus}))" for bus in ("inn", "inp")]
        if output == "outp" and extra_outp:
            lines.append(extra_outp.rstrip("\n"))
        lines += [f'echo "i_{bus}_{output} = $&i_{bus}_{output}"' for bus in ("inn", "inp")]
        lines.append(f"alter v{output} acmag = 0")
    return "\n".join(lines) + "\n"


def ac_deck(env, vdd):
    vcm = vdd / 2
    cb_off = " ".join(["0 vdd"] * 7)
    cb_on = " ".join(["vdd 0"] * 7)
    return f"""* column bench: bus and plate capacitances
{header(env)}
vsup vdd 0 {vdd}
xarr vdd 0 inp inn outp outn {idle_controls()} hold_array
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vxa {plate(env, 8, "xa")} 0 {vcm}
vya {plate(env, 8, "ya")} 0 {vcm}
{bank("b", vcm, cb_off, "0 vdd", ["outn"])}{bank("f", vcm, cb_on, "0 vdd", ["outn"])}\
{bank("x", vcm, cb_off, "vdd 0", ["outp"])}{bank("y", vcm, cb_off, "0 vdd", ["outp"])}\
.control
set num_threads=1
{bus_sweeps(extra_outp=CX_CURRENTS)}\
alter vxa acmag = 1
alter vya acmag = 1
ac lin 1 1meg 1meg
let i_plate_x = -imag(i(vxa))
let i_plate_y = -imag(i(vya))
let i_cb0 = imag(i(vbinn))
let i_cb127 = imag(i(vfinn))
echo "i_plate_x = $&i_plate_x"
echo "i_plate_y = $&i_plate_y"
echo "i_cb0 = $&i_cb0"
echo "i_cb127 = $&i_cb127"
.endc
.end
"""


def bus_figures(env, vdd, folder):
    deck = folder / "bus_ac.sp"
    deck.write_text(ac_deck(env, vdd))
    run_ngspice(deck, folder / "bus_ac.log")
    return bus_values(folder / "bus_ac.log")


def bus_values(log):
    """Figures of the AC run from its log; xa is the bottom plate of the MIM and ya the top."""
    values = {}
    for line in Path(log).read_text().split("\n"):
        if line.startswith("i_") and "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    wanted = ["i_inn_outp", "i_inp_outp", "i_inn_outn", "i_inp_outn", "i_plate_x", "i_plate_y", "i_cb0", "i_cb127",
              "i_cx_on", "i_cx_off"]
    missing = [name for name in wanted if name not in values]
    if missing:
        sys.exit(f"column bench: the AC run printed no {missing}")
    farads = {name: measure.capacitance(values[name], 1e6) for name in wanted}
    lsb = measure.cb_lsb(farads["i_cb127"], farads["i_cb0"])
    cp = measure.cptotal(farads["i_inn_outp"], farads["i_inn_outn"], farads["i_inp_outn"], farads["i_inp_outp"])
    # The plates are measured with their switches off. A plate that opens its output switch also
    # keeps the switch's channel charge, which grows with the plate voltage, so what a swap moves is
    # larger; Cx is sized to that effective capacitance, and the trim level takes Cx in its place.
    cg_off = (farads["i_plate_x"] + farads["i_plate_y"]) / 2
    cx = farads["i_cx_on"] - farads["i_cx_off"]
    return {"cb_lsb_ff": lsb * 1e15, "cptotal_ff": cp * 1e15, "cptotal_lsb": cp / lsb, "cg_off_ff": cg_off * 1e15,
            "cg_top_ff": farads["i_plate_y"] * 1e15, "cg_bottom_ff": farads["i_plate_x"] * 1e15,
            "cx_ff": cx * 1e15, "neutral_code": cp / lsb, "vcmtest_mv": 1000 * measure.trim_level(cx, lsb)}


# transient of the whole column --------------------------------------------------------------------

PHASES = {"phi1": (0.5e-9, 110e-9), "phi1e": (0.5e-9, 105e-9), "phi2": (115e-9, 245e-9)}


def phase(name, vdd, slots, edge=0.5e-9):
    """A phase as a PWL source through 100 ohm. Its corners are breakpoints, so no analog step
    straddles an edge."""
    rise, fall = PHASES[name]
    points = []
    for slot in range(slots):
        start = slot * timeline.SLOT
        points += [(start + rise, 0), (start + rise + edge, vdd), (start + fall, vdd), (start + fall + edge, 0)]
    rows = [" ".join(f"{time:.12g} {level:g}" for time, level in points[index:index + 8])
            for index in range(0, len(points), 8)]
    return f"v{name} {name}_src 0 pwl(0 0\n+ " + "\n+ ".join(rows) + ")\n" + f"r{name} {name}_src {name} 100\n"


POWER_START = 4


def guard_points():
    """Breakpoints 0.3 and 0.5 ns after every clock edge where the analog side is busy: from the start
    to the first trial, in each trial's clear slot, its last integration and its read (where the
    comparator works), and from the end of the search to the first line of the scene.

    The sequencer sees each clock edge 0.5 ns late. Landing on it in one short step from a breakpoint
    keeps ngspice from taking that step back past a point that Icarus has already passed. Runs met
    such reversals at the reset release, in the read slots, and in the clear slot after an
    over-range trial, where the outputs come back from the rails.
    """
    per_slot = round(2 * timeline.SLOT / timeline.CLOCK)
    slots = set(range(timeline.FIRST_TRIAL + 1)) | set(range(timeline.DONE_SLOT, timeline.TDI_START + 1))
    for bit in range(timeline.BITS - 1, -1, -1):
        read = timeline.trial_read_slot(bit)
        slots |= {read - timeline.TRIAL_SLOTS + 1, read - 1, read, read + 1}
    edges = sorted({slot * per_slot + edge for slot in slots for edge in range(per_slot)})
    # The source steps between two levels at each edge, so that every corner of its PWL is one of
    # the two breakpoints; each breakpoint costs about a dozen time points.
    points, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        at = edge * timeline.CLOCK / 2
        points += [(at + 0.3e-9, level), (at + 0.5e-9, 1e-3 - level)]
        level = 1e-3 - level
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)


CM_NODES = ["xcol.xota.cmfb", "xcol.xota.cmfb_bias", "xcol.xota.mid_p", "xcol.xota.mid_n", "xcol.xota.tail"]


def saved(mode):
    return SAVED + (CM_NODES if mode == "memory" else [])


def code_sources(codes, vdd):
    """code_in pins for fixed-code trials: each trial's code is set in the middle of its clear slot."""
    lines = []
    for bit in range(timeline.BITS - 1, -1, -1):
        level = lambda code: vdd if code >> bit & 1 else 0
        points = [(0.0, level(codes[0]))]
        for trial in range(1, len(codes)):
            at = (timeline.FIRST_TRIAL + trial * timeline.TRIAL_SLOTS) * timeline.SLOT + timeline.SLOT / 2
            points += [(at, level(codes[trial - 1])), (at + 1e-9, level(codes[trial]))]
        text = " ".join(f"{time:.12g} {value:g}" for time, value in points)
        lines.append(f"vcode{bit} code_src{bit} 0 pwl({text})\nrcode{bit} code_src{bit} code_in{bit} 100")
    return "\n".join(lines) + "\n"


def column_deck(env, vdd, mode, level, codes=None):
    """Trim then scene (column), the trim alone (trim), fixed-code trials (memory), or test low
    and three lines of TDI (power). level is VCMTEST above vcm."""
    pins = " ".join(f"code_in{bit}" for bit in range(timeline.BITS - 1, -1, -1))
    if mode == "power":
        levels = [timeline.TEST_STEP] * (POWER_START + 3 * timeline.LINE_SLOTS + 1)
        test = "vtest test_src 0 0"
    elif mode == "memory":
        levels = [timeline.TEST_STEP] * (timeline.trial_read_slot(timeline.BITS - len(codes)) + 2)
        test = f"vtest test_src 0 {vdd}"
    else:
        levels = timeline.pixel_levels(LINES, trim_only=mode == "trim")
        fall = timeline.TEST_FALL
        test = f"vtest test_src 0 pwl(0 {vdd} {fall:.12g} {vdd} {fall + 1e-9:.12g} 0)"
    if mode == "memory":
        controls = f"vload load 0 {vdd}\n" + code_sources(codes, vdd)
    else:
        controls = "vload load 0 0\n" + "".join(f"vcode{bit} code_in{bit} 0 0\n" for bit in range(timeline.BITS))
    stop = len(levels) * timeline.SLOT
    guard = "" if mode == "power" else f"vguard guard 0 pwl({guard_points()})\nrguard guard 0 1meg\n"
    average = ""
    if mode == "power":
        start = (POWER_START + timeline.LINE_SLOTS) * timeline.SLOT
        average = f"meas tran supply_avg avg i(vsup) from={start:.12g} to={start + 2 * timeline.LINE_SLOTS * timeline.SLOT:.12g}\n"
    clock = timeline.CLOCK
    names = " ".join(f"v({name})" for name in saved(mode))
    return f"""* column bench: {mode}
{header(env)}.include {ROOT}/spice/tdi_column.spice
vsup vdd 0 {vdd}
ibias vdd ibias 10u
xcol vdd 0 vinp vinn ibias clk phi1 phi1e phi2 rst_n test load {pins} vcmtest
+ outp outn vcm code6 code5 code4 code3 code2 code1 code0 done line_start read_valid tdi_column

* pixel, clock and phases through their source impedance
vpixp pixp 0 pwl({timeline.pwl(levels, timeline.PIXEL_CM, +1)})
vpixn pixn 0 pwl({timeline.pwl(levels, timeline.PIXEL_CM, -1)})
rpixp pixp vinp {SOURCE_OHMS}
rpixn pixn vinn {SOURCE_OHMS}
{phase("phi1", vdd, len(levels))}{phase("phi1e", vdd, len(levels))}{phase("phi2", vdd, len(levels))}
* the clock reaches only the sequencer, so it is given at logic level
vclk_rate clk_rate 0 1
aclk clk_rate clk clock32
.model clock32 d_osc(cntl_array=[0 1] freq_array=[{1 / clock:.6g} {1 / clock:.6g}] duty_cycle=0.5 init_phase=180 rise_delay=1p fall_delay=1p)
vrst rst_src 0 pwl(0 0 {timeline.RESET_RELEASE:.12g} 0 {timeline.RESET_RELEASE + 1e-9:.12g} {vdd})
rrst rst_src rst_n 100
{test}
rtest test_src test 100
{controls}
{guard}
* comparison level follows the VCM sense pin
evcm vcm_copy 0 vcm 0 1
vstep vcmtest_src vcm_copy {level:.6f}
rvcmtest vcmtest_src vcmtest 1k

* KLU gives the same outputs as the default solver, faster; it is used for transients only
.options klu
.control
save {names} i(vsup)
tran 5n {stop:.12g} 0 20n uic
{average}linearize
wrdata {mode}.txt {names} i(vsup)
.endc
.end
"""


def run_column(env, mode, folder, level, codes=None):
    vdd = float(env["vdd"])
    shutil.copy(ROOT / "build/rtl/tdi_ctrl.vvp", folder / "tdi_ctrl.vvp")
    deck = folder / f"{mode}.sp"
    deck.write_text(column_deck(env, vdd, mode, level, codes))
    seconds = run_ngspice(deck, folder / f"{mode}.log")
    traces = measure.read_table(folder / f"{mode}.txt", saved(mode) + ["i(vsup)"])
    return vdd, traces, seconds


def differential(traces, time):
    return traces["outp"].at(time) - traces["outn"].at(time)


def trim_code(traces, vdd):
    if traces["done"].at(timeline.end_of_phi2(timeline.DONE_SLOT)) < 0.8 * vdd:
        sys.exit("column bench: done did not rise when the search should have ended")
    when = timeline.end_of_phi2(timeline.DONE_SLOT)
    return measure.code_from_levels([traces[f"code{bit}"].at(when) for bit in range(6, -1, -1)], vdd)


# Over-range trials drive the outputs to the rails by design, so the common-mode figures count only
# accesses whose differential output stays within full scale plus the 20 % over-compensation margin.
IN_RANGE = 1.2 * measure.FULL_SCALE


def worst_cm_mv(traces, slots, plus, minus):
    """Worst common mode of two nodes against vcm at the phi2 ends of the in-range accesses."""
    times = [timeline.end_of_phi2(slot) for slot in slots]
    times = [t for t in times if abs(differential(traces, t)) <= IN_RANGE]
    cms = [(traces[plus].at(t) + traces[minus].at(t)) / 2 for t in times]
    return measure.worst_deviation_mv(cms, [traces["vcm"].at(t) for t in times])


def trial_reads(trials=timeline.BITS):
    return [timeline.trial_read_slot(timeline.BITS - 1 - trial) for trial in range(trials)]


def output_cm_mv(traces, trials=timeline.BITS):
    return worst_cm_mv(traces, trial_reads(trials), "outp", "outn")


def input_cm_mv(traces, slots):
    return worst_cm_mv(traces, slots, "xcol.inp", "xcol.inn")


def scene_figures(traces, vdd):
    start = timeline.tdi_slot(0, 0) * timeline.SLOT + 100e-9
    if traces["line_start"].at(start) < 0.8 * vdd or traces["line_start"].at(start - timeline.SLOT) > 0.2 * vdd:
        sys.exit("column bench: line_start did not mark the first TDI line where the bench placed it")
    reads, ideals = {}, {}
    for scene_line in range(LINES - timeline.ROWS + 1):
        when = timeline.end_of_phi2(timeline.read_slot(scene_line))
        if traces["read_valid"].at(when) < 0.8 * vdd:
            sys.exit(f"column bench: read_valid is low at the read of scene line {scene_line}")
        reads[scene_line] = differential(traces, when)
        ideals[scene_line] = measure.GAIN * sum(timeline.scene_line_looks(scene_line))
    firsts = {line: differential(traces, timeline.end_of_phi2(timeline.tdi_slot(line, 0))) for line in (0, 2)}
    measure.check_first_step(firsts[2] - firsts[0])
    neff = measure.effective_stages(reads[2], reads[0], firsts[2], firsts[0])
    return {"neff": neff, "tdi_error_pct": measure.tdi_error_pct(reads, ideals, dark=0),
            **{f"read{line}_mv": 1000 * value for line, value in reads.items()}}


def supply_mw(log, vdd):
    """Average supply power over two lines of TDI, after one line for the start from zero."""
    found = re.findall(r"^supply_avg\s*=\s*(\S+)", log.read_text(), re.M)
    if len(found) != 1:
        sys.exit("column bench: the supply average was not measured")
    return -1000 * vdd * float(found[0])


def memory_figures(traces, codes):
    """Fixed-code reads: the code after a normal trial against the same code after an over-range one."""
    reads = [differential(traces, timeline.end_of_phi2(slot)) for slot in trial_reads(len(codes))]
    figures = {f"read{trial}_mv": 1000 * read for trial, read in enumerate(reads)}
    figures["memory_lsb"] = measure.trial_memory_lsb(reads[1], reads[3], reads[0])
    figures["output_cm_mv"] = output_cm_mv(traces, len(codes))
    return figures


def model_bench():
    """benches/model.py, loaded under another name, since the model package is called model too."""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def run_mode(env, folder, mode):
    """One transient of the column and its figures, printed as they come."""
    figures = {} if mode == "power" else bus_figures(env, float(env["vdd"]), folder)
    level = figures.get("vcmtest_mv", 0) / 1000
    codes = None
    if mode == "memory":
        code = min(max(round(figures["neutral_code"]), 0), 125)
        codes = [code + 1, code, 127, code]
    if mode == "column":
        # The model's block runs need the AC figures, not the trim code, so they go beside the
        # transient, one ngspice run at a time on a second core; the column takes them at its end.
        model = model_bench()
        blocks = ThreadPoolExecutor(max_workers=1).submit(model.block_figures, env, folder / "model", dict(figures))
    vdd, traces, seconds = run_column(env, mode, folder, level, codes)
    figures[f"{mode}_run_minutes"] = seconds / 60
    if mode == "power":
        figures["power_mw"] = supply_mw(folder / "power.log", vdd)
    elif mode == "memory":
        figures |= memory_figures(traces, codes)
    else:
        code = trim_code(traces, vdd)
        figures |= {"trim_code": code, "trim_error_lsb": abs(code - figures["cptotal_lsb"]),
                    "output_cm_mv": output_cm_mv(traces)}
        if mode == "column":
            figures |= scene_figures(traces, vdd)
            figures["input_cm_mv"] = input_cm_mv(traces, range(timeline.FIRST_TRIAL, timeline.read_slot(LINES - timeline.ROWS) + 1))
        else:
            figures["input_cm_mv"] = input_cm_mv(traces, range(timeline.FIRST_TRIAL, timeline.DONE_SLOT))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    # the model last, so that a failed block run still leaves the column's figures in the log
    if mode == "column":
        for name, value in model.column_figures(figures, blocks).items():
            print(f"{name} = {value:.6g}")


def main():
    modes = sys.argv[1:] or ["column"]
    unknown = [mode for mode in modes if mode not in ("column", "trim", "memory", "power")]
    if unknown or len(set(modes)) != len(modes):
        sys.exit(f"column bench: modes must be distinct ones of column, trim, memory and power, not {' '.join(modes)}")
    env = environment()
    for mode in modes:
        run_mode(env, Path(env["dir"]), mode)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"column bench: {error}")
