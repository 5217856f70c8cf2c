"""Draws the trim's seven reads against the comparison threshold, with the decided bits, from a run's column.txt at one corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.transforms  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sheet_figures as figures  # noqa: E402
import tdi_scene as timeline  # noqa: E402
from tdi_measure import MeasureError  # noqa: E402

# half height of the lower panel about the threshold, beyond which a trial is drawn at the edge
SPAN_MV = 80


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/tdi_column")
    parser.add_argument("png")
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()

    vdd = figures.supply(args.corner)
    bench = figures.bench_figures(figures.column_folder(args.run, args.corner) / "command.log")
    threshold = figures.trim_threshold(bench)
    traces = figures.column_traces(args.run, args.corner)
    code, trials = figures.trial_reads(traces, threshold, vdd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), gridspec_kw={"height_ratios": [1, 1.3]})

    # the search in time
    start = timeline.FIRST_TRIAL * timeline.SLOT
    stop = (timeline.DONE_SLOT + 1) * timeline.SLOT
    outp, outn = traces["outp"], traces["outn"]
    times = [t for t in outp.times if start <= t <= stop]
    top.plot([(t - start) * 1e6 for t in times], [1000 * (outp.at(t) - outn.at(t)) for t in times], linewidth=0.4)
    for trial in trials:
        read_slot = timeline.trial_read_slot(trial.bit)
        stored_at = (read_slot - 1) * timeline.SLOT + figures.STORE_IN_SLOT - start
        read_at = timeline.end_of_phi2(read_slot) - start
        top.plot(stored_at * 1e6, 1000 * trial.stored, "x", color="C1")
        top.plot(read_at * 1e6, 1000 * trial.read, "o", color="C3", markersize=4)
    top.plot([], [], "x", color="C1", label="stored, last integration")
    top.plot([], [], "o", color="C3", markersize=4, label="read")
    top.set_xlabel("time from the first trial (us)")
    top.set_ylabel("outp - outn (mV)")
    top.legend(loc="lower right", fontsize=8, ncol=2)
    cptotal = f", Cptotal {bench['cptotal_lsb']:.2f} LSB" if "cptotal_lsb" in bench else ""
    top.set_title(f"trim at {args.corner}: code {code}{cptotal}", fontsize=10)

    # change of each read against the threshold, values along the foot of the panel
    threshold_mv = 1000 * threshold
    foot = matplotlib.transforms.blended_transform_factory(bottom.transData, bottom.transAxes)
    for index, trial in enumerate(trials):
        change = 1000 * trial.change
        shown = min(max(change, threshold_mv - SPAN_MV), threshold_mv + SPAN_MV)
        color = "C2" if trial.kept else "C3"
        marker = "o" if shown == change else ("^" if change > shown else "v")
        bottom.plot([index, index], [threshold_mv, shown], color=color, linewidth=1)
        bottom.plot(index, shown, marker, color=color, markerfacecolor=color if trial.agrees else "white")
        bottom.text(index, 0.04, f"{change:.1f} mV\nbit {trial.bit} = {int(trial.kept)}", transform=foot,
                    ha="center", fontsize=7.5)
    bottom.axhline(threshold_mv, color="k", linestyle="--", linewidth=1)
    bottom.set_title(f"read - stored against 4 (VCMTEST - vcm) = {threshold_mv:.1f} mV, kept bits green",
                     fontsize=10)
    bottom.set_ylim(threshold_mv - 1.6 * SPAN_MV, threshold_mv + 1.15 * SPAN_MV)
    bottom.set_xlim(-0.6, len(trials) - 0.4)
    bottom.set_xticks(range(len(trials)), [str(trial.code) for trial in trials])
    bottom.set_xlabel("trial code (bit under test set)")
    bottom.set_ylabel("read - stored (mV)")
    if not all(trial.agrees for trial in trials):
        bottom.plot([], [], "o", color="0.3", markerfacecolor="white", label="decision against the picked levels")
        bottom.legend(loc="lower left", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_trim: {error}")
