"""Draws a TDI frame (differential output, reads against their ideal sums) from a run's column.txt at one corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sheet_figures as figures  # noqa: E402
import tdi_scene as timeline  # noqa: E402
from tdi_measure import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/tdi_column")
    parser.add_argument("png")
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()

    vdd = figures.supply(args.corner)
    traces = figures.column_traces(args.run, args.corner)
    reads = figures.frame_reads(traces, vdd)

    start = timeline.tdi_slot(0, 0) * timeline.SLOT
    outp, outn = traces["outp"], traces["outn"]
    times = [t for t in outp.times if t >= start]
    diff = [1000 * (outp.at(t) - outn.at(t)) for t in times]
    read_times = [(time - start) * 1e6 for _, time, _, _ in reads]
    read_levels = [1000 * figures.differential(traces, time) for _, time, _, _ in reads]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), gridspec_kw={"height_ratios": [2, 1]})
    top.plot([(t - start) * 1e6 for t in times], diff, linewidth=0.4)
    top.plot(read_times, read_levels, "o", color="C3", label="reads of scene lines 0 to 2")
    top.set_xlabel("time from TDI line 0 (us)")
    top.set_ylabel("outp - outn (mV)")
    top.set_title(f"TDI frame at {args.corner}", fontsize=10)
    top.legend(loc="upper left", fontsize=8)

    # bars side by side, with the read error written over each line
    lines = [line for line, _, _, _ in reads]
    ideal_mv = [1000 * ideal for _, _, _, ideal in reads]
    read_mv = [1000 * read for _, _, read, _ in reads]
    bottom.bar([line - 0.2 for line in lines], ideal_mv, width=0.4, label="ideal sum")
    bottom.bar([line + 0.2 for line in lines], read_mv, width=0.4, label="read - dark read")
    for line, ideal, read in zip(lines, ideal_mv, read_mv):
        # round first so that a dark read does not print as -0.0
        read, error = round(read, 1) + 0.0, round(read - ideal, 1) + 0.0
        bottom.annotate(f"{read:.1f} mV ({error:+.1f})", (line, max(ideal, read, 0)), xytext=(0, 3),
                        textcoords="offset points", ha="center", fontsize=8)
    bottom.set_xticks(lines)
    bottom.set_xlabel("scene line")
    bottom.set_ylabel("mV")
    bottom.set_ylim(top=1.25 * max(ideal_mv + read_mv + [1]))
    bottom.legend(loc="upper left", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_frame: {error}")
