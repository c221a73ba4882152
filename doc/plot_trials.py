"""Plots the sizing study's trials: python3 doc/plot_trials.py doc/sizing_trials.csv doc/sizing_trials.png

The CSV comes from python3 -m sizing report --csv. Each completed trial is a point at its worst
signed crossing error at 3 sigma (the sensitivity estimate) and its lowest bandwidth over the
corners, both with the estimated wiring.
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv
    with open(source, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["state"] == "COMPLETE" and row["crossing_mv"] and row["bandwidth_mhz"]]
    if not rows:
        print(f"plot_trials: no completed trial in {source}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=110)
    for study in sorted({row["study"] for row in rows}):
        mine = [row for row in rows if row["study"] == study]
        met = [row for row in mine if float(row["others"] or -1) >= 0]
        missed = [row for row in mine if float(row["others"] or -1) < 0]
        points = axes.scatter([float(r["crossing_mv"]) for r in met], [float(r["bandwidth_mhz"]) for r in met], s=18, label=study)
        axes.scatter([float(r["crossing_mv"]) for r in missed], [float(r["bandwidth_mhz"]) for r in missed], s=18,
                     facecolors="none", edgecolors=points.get_facecolor())
    best = max(rows, key=lambda row: float(row["score"]))
    axes.scatter([float(best["crossing_mv"])], [float(best["bandwidth_mhz"])], s=120, marker="*", color="black",
                 label=f"best: {best['study']} trial {best['trial']}")
    axes.axvline(4.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(600, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(3.6, color="red", linestyle=":", linewidth=0.8)
    axes.axhline(660, color="red", linestyle=":", linewidth=0.8)
    axes.set_xlim(0, min(20, max(float(row["crossing_mv"]) for row in rows) * 1.05))
    axes.set_xlabel("worst signed crossing error at 3 sigma, estimated (mV)")
    axes.set_ylabel("lowest bandwidth over the corners (MHz)")
    axes.set_title("Sizing trials (hollow: another row misses; dashed: limit; dotted: 10 % gate)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
