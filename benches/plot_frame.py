#!/usr/bin/env python3
"""Plot a TDI frame from the column bench's table: differential output, reads against their ideal sums.

Usage: plot_frame.py COLUMN_TXT PNG
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column  # noqa: E402
import tdi_measure as measure  # noqa: E402
import tdi_scene as timeline  # noqa: E402


def main():
    table, png = sys.argv[1], sys.argv[2]
    traces = measure.read_table(table, column.SAVED + ["i(vsup)"])
    start = timeline.tdi_slot(0, 0) * timeline.SLOT
    outp, outn = traces["outp"], traces["outn"]
    times = [t for t in outp.times if t >= start]
    diff = [1000 * (outp.at(t) - outn.at(t)) for t in times]

    lines = range(column.LINES - timeline.ROWS + 1)
    read_times = [timeline.end_of_phi2(timeline.read_slot(line)) for line in lines]
    dark = outp.at(read_times[0]) - outn.at(read_times[0])
    reads = [1000 * (outp.at(t) - outn.at(t) - dark) for t in read_times]
    ideals = [1000 * measure.GAIN * sum(timeline.scene_line_looks(line)) for line in lines]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), gridspec_kw={"height_ratios": [2, 1]})
    top.plot([(t - start) * 1e6 for t in times], diff, linewidth=0.4)
    top.plot([(t - start) * 1e6 for t in read_times], [r + 1000 * dark for r in reads], "o", color="C3", label="reads")
    top.set_xlabel("time from TDI line 0 (us)")
    top.set_ylabel("outp - outn (mV)")
    top.legend(loc="upper left")
    bottom.bar([line - 0.2 for line in lines], ideals, width=0.4, label="ideal sum")
    bottom.bar([line + 0.2 for line in lines], reads, width=0.4, label="read - dark")
    bottom.set_xlabel("scene line")
    bottom.set_ylabel("mV")
    bottom.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
