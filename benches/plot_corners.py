"""Draws N_eff and the trim error against corner, with their limits, from a run's spec/values.csv."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sheet_figures as figures  # noqa: E402
from tdi_measure import MeasureError  # noqa: E402

PANELS = [("neff", "effective stages after trim", "stages"), ("trim_error", "trim code against Cptotal", "LSB")]


def draw(axis, row, title, unit, values, names, samples=None):
    low, high = figures.limits(row)
    missed = figures.misses(values, low, high)
    positions = {name: index for index, name in enumerate(names)}
    for where, value in values.items():
        if where not in positions:
            raise MeasureError(f"row {row} has a value at {where!r}, which is no locked corner")
        color = "C3" if where in missed else "C0"
        axis.plot(positions[where], value, "o", color=color)
        axis.annotate(f"{value:.2f}", (positions[where], value), xytext=(7, -3), textcoords="offset points",
                      fontsize=8, color=color)
    if samples:
        axis.plot([positions["typ"] - 0.15] * len(samples), samples, ".", color="0.5",
                  label=f"{len(samples)} mismatch samples at typ")
        axis.legend(loc="lower center", fontsize=8)

    # limit lines, with the failing side shaded
    levels = list(values.values()) + (samples or []) + [bound for bound in (low, high) if bound is not None]
    margin = 0.15 * (max(levels) - min(levels))
    bottom, top = min(levels) - margin, max(levels) + margin
    for bound, side in ((low, -1), (high, +1)):
        if bound is None:
            continue
        axis.axhline(bound, color="C3", linestyle="--", linewidth=1)
        axis.annotate(f"limit {bound:g}", (len(names) - 0.5, bound), xytext=(-2, 3 if side < 0 else -10),
                      textcoords="offset points", ha="right", fontsize=8, color="C3")
        axis.axhspan(bound, top if side > 0 else bottom, color="C3", alpha=0.07)
    axis.set_ylim(bottom, top)
    axis.set_xlim(-0.5, len(names) - 0.5)
    axis.set_xticks(range(len(names)), names)
    axis.set_ylabel(unit)
    axis.set_title(title, fontsize=10)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/tdi_column")
    parser.add_argument("png")
    args = parser.parse_args()

    table = Path(args.run) / "spec" / "values.csv"
    names = list(figures.corners())
    samples = list(figures.row_values(table, "trim_mismatch").values())

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for axis, (row, title, unit) in zip(axes, PANELS):
        draw(axis, row, title, unit, figures.row_values(table, row), names,
             samples if row == "trim_error" else None)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_corners: {error}")
