#!/usr/bin/env python3
"""Model bench: the block runs that the model of errors and noise needs at the run's corner, then the model."""

import re
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# This file shares its name with the model package, so the project's root goes ahead of its folder.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES] + [str(BENCHES)]
from model import ParameterError, Parameters, read_parameters, write_parameters  # noqa: E402
from model.figures import figures as model_figures  # noqa: E402
import column  # noqa: E402
import noise_island  # noqa: E402
import tdi_measure as measure  # noqa: E402

STAGES = 16
CB_BITS = 7
PARAMETER_FILE = "model_parameters.txt"
PROBE_CELL = 8


class BenchError(Exception):
    pass


# decks -------------------------------------------------------------------------------------------

def deck_body(source):
    """A deck without its title line, with one ngspice thread set at the top of its control section."""
    lines = Path(source).read_text().split("\n")
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{source} does not start with a title line")
    body = lines[1:]
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise BenchError(f"{source} needs exactly one .control section, not {len(starts)}")
    body.insert(starts[0] + 1, "set num_threads=1")
    return "\n".join(body)


def block_deck(env, source, title):
    """A bench deck on the run's header and netlist. Inner nodes of the array are renamed as the
    extraction flattens them, since ngspice would take an unknown node for a new, floating one."""
    body = re.sub(r"\bxarr\.xc(\d+)\.(\w+)", lambda found: column.plate(env, int(found[1]), found[2]), deck_body(source))
    return f"* model bench: {title}\n{column.header(env)}{body}"


def printed(log, name):
    """The one value that a run printed as `name = number`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the run printed {name} {len(found)} times, not once")
    try:
        return measure._finite(float(found[0]), name)
    except (ValueError, measure.MeasureError):
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    column.run_ngspice(deck, folder / f"{name}.log")
    return (folder / f"{name}.log").read_text(errors="replace")


# block runs --------------------------------------------------------------------------------------

def ota_gain_db(env, folder):
    log = run_deck(folder / "loop", "loop", block_deck(env, ROOT / "benches/loop.sp", "OTA loop gain"))
    return printed(log, "gain_db")


def noise_terms(env, folder):
    """The noise bench's terms, with the island that its post script computes."""
    where = folder / "noise"
    run_deck(where, "noise", block_deck(env, ROOT / "benches/noise.sp", "noise of one integration"))
    try:
        values = noise_island.read_inputs(where / noise_island.INPUT)
        terms = noise_island.figures(values)
    except noise_island.NoiseError as error:
        raise BenchError(f"noise bench: {error}") from None
    return {**terms, "transfer_uv": values["transfer_uv"], "flush_uv": values["flush_uv"]}


def selected_controls(cell):
    controls = ["0 vdd 0 vdd 0 vdd"] * column.CELLS
    controls[cell] = "vdd 0 0 vdd 0 vdd"
    return " ".join(controls)


def holding_deck(env, vdd):
    """AC run of the array with one cell accessed in normal polarity and the others idle."""
    vcm = vdd / 2
    return f"""* model bench: holding capacitance of an accessed cell
{column.header(env)}
vsup vdd 0 {vdd}
xarr vdd 0 inp inn outp outn {selected_controls(PROBE_CELL)} hold_array
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 {vcm}
voutn outn 0 {vcm}
.control
set num_threads=1
{column.bus_sweeps()}\
.endc
.end
"""


def holding_ff(log, idle_cptotal_ff):
    """The accessed cell's capacitance between the buses: its net bus capacitance less the idle array's."""
    farads = {name: measure.capacitance(printed(log, name), 1e6)
              for name in ("i_inn_outp", "i_inn_outn", "i_inp_outn", "i_inp_outp")}
    accessed = measure.cptotal(farads["i_inn_outp"], farads["i_inn_outn"], farads["i_inp_outn"], farads["i_inp_outp"])
    return accessed * 1e15 - idle_cptotal_ff


# The integrator's own run of two accesses and a read: the settle bench's deck, with the samples
# at half its swing, so that the outputs pass 150 and 300 mV as a mid-scale sum does.
RETENTION_STEP = 0.15
RETENTION_TIMES = {"first": 1240e-9, "second": 1490e-9, "read": 1895e-9}


def retention_deck(env):
    """benches/settle.sp at RETENTION_STEP a side, printing the output at the end of each access."""
    body = deck_body(ROOT / "benches/settle.sp")
    for sign in ("-", "+"):
        if body.count(f"0.5*vdd{sign}0.3") != 6:
            raise BenchError("benches/settle.sp no longer steps its samples by 0.3 V")
        body = body.replace(f"0.5*vdd{sign}0.3", f"0.5*vdd{sign}{RETENTION_STEP}")
    probes = "\n".join(f"meas tran v_{name} find vd at={time * 1e9:.0f}n" for name, time in RETENTION_TIMES.items())
    if body.count("\n.endc") != 1:
        raise BenchError("benches/settle.sp needs exactly one .endc")
    body = body.replace("\n.endc", "\n" + probes + "\n.endc")
    return f"* model bench: two accesses and a read of the integrator\n{column.header(env)}{body}"


def retention_capacitances(first, second, read, cs_ff, ch_ff, step=RETENTION_STEP):
    """Each plate's effective capacitance to ground, from what the integrator keeps at a swap.

    The first access puts 4 step CS / D on the output, D being the feedback capacitance. The second,
    swapped, keeps a_top = (|second| - first) / first of the first, with the top plate arriving at
    the input bus, and the read keeps a_bottom = read / |second|, with the bottom plate arriving.
    A plate that brings C_eff times its old output back gives a = (CH + C_eff) / D."""
    first, second, read = (measure._finite(value, name) for value, name in
                           ((first, "first access"), (second, "second access"), (read, "read")))
    if not (first > 0 and second < -first and read > 0):
        raise BenchError(f"accesses of the integrator out of order: {first:g}, {second:g}, {read:g} V")
    feedback_ff = 4 * step * cs_ff / first
    keep_top = (-second - first) / first
    keep_bottom = read / -second
    return {"feedback_ff": feedback_ff, "keep_top": keep_top, "keep_bottom": keep_bottom,
            "cg_top_ff": keep_top * feedback_ff - ch_ff, "cg_bottom_ff": keep_bottom * feedback_ff - ch_ff}


def block_figures(env, folder, bus):
    """Every block figure that the model takes, apart from the array's AC run, which the caller has."""
    vdd = float(env["vdd"])
    ch_ff = holding_ff(run_deck(folder / "holding", "holding", holding_deck(env, vdd)), bus["cptotal_ff"])
    noise = noise_terms(env, folder)
    log = run_deck(folder / "retention", "retention", retention_deck(env))
    kept = retention_capacitances(*(printed(log, f"v_{name}") for name in RETENTION_TIMES), noise["cs_ff"], ch_ff)
    return {**kept, "ch_ff": ch_ff, "gain_db": ota_gain_db(env, folder),
            "node_ff": noise["island_ff"], "cs_ff": noise["cs_ff"], "reset_uv": noise["reset_uv"],
            "transfer_uv": noise["transfer_uv"], "flush_uv": noise["flush_uv"]}


# model -------------------------------------------------------------------------------------------

def search_code(cptotal_lsb, bits=CB_BITS):
    """The code the trim search aims at: the one nearest Cptotal, within the bank."""
    cptotal_lsb = measure._finite(cptotal_lsb, "Cptotal")
    return min(max(int(round(cptotal_lsb)), 0), 2 ** bits - 1)


def parameters(bus, blocks, code, stages=STAGES):
    return Parameters(
        stages=stages, cs_ff=blocks["cs_ff"], ch_ff=blocks["ch_ff"], cg_top_ff=blocks["cg_top_ff"],
        cg_bottom_ff=blocks["cg_bottom_ff"], cptotal_ff=bus["cptotal_ff"], cb_lsb_ff=bus["cb_lsb_ff"], cb_bits=CB_BITS,
        cb_code=code, cx_ff=bus["cx_ff"], node_ff=blocks["node_ff"], gain_db=blocks["gain_db"],
        reset_uv=blocks["reset_uv"], transfer_uv=blocks["transfer_uv"], flush_uv=blocks["flush_uv"])


def neff_gap(neff, neff_model):
    return abs(measure._finite(neff, "N_eff") - measure._finite(neff_model, "model N_eff"))


def column_model(figures, blocks):
    """The model at the column's own trim code, against the column's N_eff."""
    model = model_figures(parameters(figures, blocks, int(figures["trim_code"])))
    return {"neff_model": model["neff"], "neff_gap": neff_gap(figures["neff"], model["neff"])}


def column_figures(figures, blocks):
    """For the column bench: the model at its trim code, from the block runs at its corner that it
    started beside its transient (a future of block_figures)."""
    try:
        return column_model(figures, blocks.result())
    except (BenchError, ParameterError, measure.MeasureError, ValueError) as error:
        sys.exit(f"column bench: model: {error}")


def main():
    started = time.monotonic()
    env = column.environment()
    folder = Path(env["dir"])
    bus = column.bus_figures(env, float(env["vdd"]), folder)
    blocks = block_figures(env, folder, bus)
    chosen = parameters(bus, blocks, search_code(bus["cptotal_lsb"]))
    write_parameters(folder / PARAMETER_FILE, chosen, f"model parameters at {env['corner']}, from the block runs beside this file")
    used = read_parameters(folder / PARAMETER_FILE)
    figures = {**vars(used), "cptotal_lsb": used.cptotal_lsb, **model_figures(used)}
    figures["bench_seconds"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ParameterError, measure.MeasureError, ValueError) as error:
        sys.exit(f"model bench: {error}")
