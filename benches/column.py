#!/usr/bin/env python3
"""Column bench: bus capacitances from an AC run, then the trim and a moving scene on the whole column.

Usage: column.py [column|trim|power]. Runs under signoff's command bench, which sets SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, and prints figures as `name = number`.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdi_measure as measure  # noqa: E402
import tdi_scene as timeline  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = 17
LINES = 20
SOURCE_OHMS = 2000
SAVED = ["outp", "outn", "vcm", "xcol.inp", "xcol.inn", "done", "line_start", "read_valid"] + [f"code{bit}" for bit in range(6, -1, -1)]


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"column bench: {missing} is not set; run it through signoff")


BAD_LOG = re.compile(r"error|fatal|timestep too small|aborted|time reversal", re.I)


def run_ngspice(deck_path, log_path):
    """Run one deck; stop at the first error, since a run that reports one is lost anyway."""
    started = time.monotonic()
    bad = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        # ngspice writes its progress with carriage returns and no newline, so read in pieces
        tail = ""
        while chunk := process.stdout.read1(65536).decode(errors="replace"):
            log.write(chunk)
            tail = (tail + chunk)[-4096:]
            if found := BAD_LOG.search(tail):
                bad.append(tail[found.start():][:160].replace("\r", " ").strip())
                break
        if bad:
            process.kill()
        process.wait()
    if process.returncode or bad:
        sys.exit(f"ngspice failed on {deck_path.name} (exit {process.returncode}): {bad[:3]}")
    return time.monotonic() - started


def header(env):
    return f".include {env['header']}\n.include {env['netlist']}\n.include {ROOT}/spice/hold_array.spice\n"


# bus capacitances ---------------------------------------------------------------------------------

def idle_controls():
    return " ".join(["0 vdd 0 vdd 0 vdd"] * CELLS)


def ac_deck(env, vdd):
    vcm = 0.45 * vdd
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
vxa xarr.xc8.xa 0 {vcm}
vya xarr.xc8.ya 0 {vcm}
xcb0 vdd 0 binp binn boutp boutn bvcm {cb_off} 0 vdd 0 cb_bank
xcb1 vdd 0 finp finn foutp foutn fvcm {cb_on} 0 vdd 0 cb_bank
vbinn binn 0 {vcm}
vboutn boutn 0 {vcm} ac 1
vbinp binp 0 {vcm}
vboutp boutp 0 {vcm}
vbvcm bvcm 0 {vcm}
vfinn finn 0 {vcm}
vfoutn foutn 0 {vcm} ac 1
vfinp finp 0 {vcm}
vfoutp foutp 0 {vcm}
vfvcm fvcm 0 {vcm}
.control
alter voutp acmag = 1
ac lin 1 1meg 1meg
let i_inn_outp = imag(i(vinn))
let i_inp_outp = imag(i(vinp))
echo "i_inn_outp = $&i_inn_outp"
echo "i_inp_outp = $&i_inp_outp"
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 1meg 1meg
let i_inn_outn = imag(i(vinn))
let i_inp_outn = imag(i(vinp))
echo "i_inn_outn = $&i_inn_outn"
echo "i_inp_outn = $&i_inp_outn"
alter voutn acmag = 0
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
    values = {}
    for line in (folder / "bus_ac.log").read_text().split("\n"):
        if line.startswith("i_") and "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    wanted = ["i_inn_outp", "i_inp_outp", "i_inn_outn", "i_inp_outn", "i_plate_x", "i_plate_y", "i_cb0", "i_cb127"]
    missing = [name for name in wanted if name not in values]
    if missing:
        sys.exit(f"column bench: the AC run printed no {missing}")
    farads = {name: measure.capacitance(values[name], 1e6) for name in wanted}
    lsb = measure.cb_lsb(farads["i_cb127"], farads["i_cb0"])
    cp = measure.cptotal(farads["i_inn_outp"], farads["i_inn_outn"], farads["i_inp_outn"], farads["i_inp_outp"])
    cg = (farads["i_plate_x"] + farads["i_plate_y"]) / 2
    return {"cb_lsb_ff": lsb * 1e15, "cptotal_ff": cp * 1e15, "cptotal_lsb": cp / lsb, "cg_ff": cg * 1e15, "cg_lsb": cg / lsb}


# transient of the whole column --------------------------------------------------------------------

def phase(name, vdd, rise, fall, period=timeline.SLOT, edge=0.3e-9):
    """A periodic phase with tanh edges through 100 ohm: real edges that set no breakpoints."""
    step = lambda at: f"0.5*(1+tanh((time-{period}*floor(time/{period})-{at:.12g})/{edge}))"
    return (f"b{name} {name}_src 0 v={vdd}*({step(rise)}-{step(fall)}+{step(rise + period)})\n"
            f"r{name} {name}_src {name} 100\n")


POWER_START = 4


def guard_points():
    """Breakpoints 0.3 and 0.5 ns after every clock edge of the trial reads, where the comparator works.

    The sequencer sees each clock edge 0.5 ns late. Landing on it in one short step from a breakpoint
    keeps ngspice from taking that step back past a point that Icarus has already passed.
    """
    points = [(0.0, 0.0)]
    for bit in range(timeline.BITS - 1, -1, -1):
        read = timeline.trial_read_slot(bit)
        for edge in range(16 * 2):
            at = (read - 1) * timeline.SLOT + edge * timeline.CLOCK / 2
            points += [(at + 0.3e-9, 0.0), (at + 0.5e-9, 1e-3), (at + 0.7e-9, 0.0)]
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)


def column_deck(env, vdd, mode):
    """Trim then scene (column), the trim alone (trim), or test low and three lines of TDI (power)."""
    if mode == "power":
        levels = [timeline.TEST_STEP] * (POWER_START + 3 * timeline.LINE_SLOTS + 1)
        test = "vtest test_src 0 0"
    else:
        levels = timeline.pixel_levels(LINES, trim_only=mode == "trim")
        fall = timeline.TEST_FALL
        test = f"vtest test_src 0 pwl(0 {vdd} {fall:.12g} {vdd} {fall + 1e-9:.12g} 0)"
    stop = len(levels) * timeline.SLOT
    guard = "" if mode == "power" else f"vguard guard 0 pwl({guard_points()})\nrguard guard 0 1meg\n"
    average = ""
    if mode == "power":
        start = (POWER_START + timeline.LINE_SLOTS) * timeline.SLOT
        average = f"meas tran supply_avg avg i(vsup) from={start:.12g} to={start + 2 * timeline.LINE_SLOTS * timeline.SLOT:.12g}\n"
    clock = timeline.CLOCK
    bits = " ".join(["0"] * 7)
    return f"""* column bench: {mode}
{header(env)}.include {ROOT}/spice/tdi_column.spice
vsup vdd 0 {vdd}
ibias vdd ibias 10u
xcol vdd 0 vinp vinn ibias clk phi1 phi1e phi2 rst_n test load {bits} vcmtest
+ outp outn vcm code6 code5 code4 code3 code2 code1 code0 done line_start read_valid tdi_column

* pixel, clock and phases through their source impedance
vpixp pixp 0 pwl({timeline.pwl(levels, timeline.PIXEL_CM, +1)})
vpixn pixn 0 pwl({timeline.pwl(levels, timeline.PIXEL_CM, -1)})
rpixp pixp vinp {SOURCE_OHMS}
rpixn pixn vinn {SOURCE_OHMS}
{phase("phi1", vdd, 0.5e-9, 110e-9)}{phase("phi1e", vdd, 0.5e-9, 105e-9)}{phase("phi2", vdd, 115e-9, 245e-9)}
* the clock reaches only the sequencer, so it is given at logic level
vclk_rate clk_rate 0 1
aclk clk_rate clk clock32
.model clock32 d_osc(cntl_array=[0 1] freq_array=[{1 / clock:.6g} {1 / clock:.6g}] duty_cycle=0.5 init_phase=180 rise_delay=1p fall_delay=1p)
vrst rst_src 0 pwl(0 0 {timeline.RESET_RELEASE:.12g} 0 {timeline.RESET_RELEASE + 1e-9:.12g} {vdd})
rrst rst_src rst_n 100
{test}
rtest test_src test 100
vload load 0 0

{guard}
* comparison level follows the VCM sense pin, half an output step above 300 mV
evcm vcm_copy 0 vcm 0 1
vstep vcmtest_src vcm_copy 0.3034
rvcmtest vcmtest_src vcmtest 1k

.control
save {" ".join(f"v({name})" for name in SAVED)} i(vsup)
tran 5n {stop:.12g} uic
{average}linearize
wrdata column.txt {" ".join(f"v({name})" for name in SAVED)} i(vsup)
.endc
.end
"""


def run_column(env, mode, folder):
    vdd = float(env["vdd"])
    shutil.copy(ROOT / "build/rtl/tdi_ctrl.vvp", folder / "tdi_ctrl.vvp")
    deck = folder / f"{mode}.sp"
    deck.write_text(column_deck(env, vdd, mode))
    seconds = run_ngspice(deck, folder / f"{mode}.log")
    traces = measure.read_table(folder / "column.txt", SAVED + ["i(vsup)"])
    return vdd, traces, seconds


def differential(traces, time):
    return traces["outp"].at(time) - traces["outn"].at(time)


def trim_code(traces, vdd):
    if traces["done"].at(timeline.end_of_phi2(timeline.DONE_SLOT)) < 0.8 * vdd:
        sys.exit("column bench: done did not rise when the search should have ended")
    when = timeline.end_of_phi2(timeline.DONE_SLOT)
    return measure.code_from_levels([traces[f"code{bit}"].at(when) for bit in range(6, -1, -1)], vdd)


def output_cm_mv(traces):
    when = timeline.end_of_phi2(timeline.trial_read_slot(6))
    cm = (traces["outp"].at(when) + traces["outn"].at(when)) / 2
    return measure.worst_deviation_mv([cm], [traces["vcm"].at(when)])


def input_cm_mv(traces, last_slot):
    times = [timeline.end_of_phi2(slot) for slot in range(timeline.FIRST_TRIAL, last_slot)]
    cms = [(traces["xcol.inp"].at(t) + traces["xcol.inn"].at(t)) / 2 for t in times]
    return measure.worst_deviation_mv(cms, [traces["vcm"].at(t) for t in times])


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
    neff = measure.effective_stages(reads[2], reads[0], firsts[2], firsts[0])
    return {"neff": neff, "tdi_error_pct": measure.tdi_error_pct(reads, ideals, dark=0),
            **{f"read{line}_mv": 1000 * value for line, value in reads.items()}}


def supply_mw(log, vdd):
    """Average supply power over two lines of TDI, after one line for the start from zero."""
    found = re.findall(r"^supply_avg\s*=\s*(\S+)", log.read_text(), re.M)
    if len(found) != 1:
        sys.exit("column bench: the supply average was not measured")
    return -1000 * vdd * float(found[0])


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "column"
    if mode not in ("column", "trim", "power"):
        sys.exit(f"column bench: unknown mode {mode}")
    env = environment()
    folder = Path(env["dir"])
    figures = {}
    if mode != "power":
        figures |= bus_figures(env, float(env["vdd"]), folder)
    vdd, traces, seconds = run_column(env, mode, folder)
    figures["run_minutes"] = seconds / 60
    if mode == "power":
        figures["power_mw"] = supply_mw(folder / "power.log", vdd)
    else:
        code = trim_code(traces, vdd)
        figures |= {"trim_code": code, "trim_error_lsb": abs(code - figures["cptotal_lsb"]),
                    "output_cm_mv": output_cm_mv(traces)}
        if mode == "column":
            figures |= scene_figures(traces, vdd)
            figures["input_cm_mv"] = input_cm_mv(traces, timeline.read_slot(LINES - timeline.ROWS) + 1)
        else:
            figures["input_cm_mv"] = input_cm_mv(traces, timeline.DONE_SLOT)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
