#!/usr/bin/env python3
"""Tuning curves from the oscillator bench"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts.osc_measure import MeasureError, band_grid, load_points, step_corrected  # noqa: E402

CHANNELS_GHZ = (19.44, 20.16)


def plot(points, output, title):
    volts, ghz = band_grid(points)
    figure, axes = plt.subplots(figsize=(6.0, 4.2), dpi=72)
    colours = plt.get_cmap("viridis")
    for code in range(volts.shape[0]):
        axes.plot(volts[code], ghz[code], marker="o", markersize=2.5, linewidth=1.0,
                  color=colours(code / (volts.shape[0] - 1)))
        axes.annotate(str(code), (volts[code, -1], ghz[code, -1]), fontsize=6,
                      xytext=(3, -2), textcoords="offset points")
    for channel in CHANNELS_GHZ:
        axes.axhline(channel, color="grey", linestyle="--", linewidth=0.8)
        axes.annotate(f"{channel} GHz", (volts[0, 0], channel), fontsize=7, color="grey",
                      xytext=(0, 2), textcoords="offset points")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", help="osc_points.txt written by the osc bench")
    parser.add_argument("--output", default="doc/plots/tuning_curves.png")
    parser.add_argument("--title", default="Bands 0 to 15, osc bench, tt, schematic")
    args = parser.parse_args(argv[1:])
    print(f"reading {args.points}")
    try:
        points = step_corrected(load_points(args.points))
        os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
        plot(points, args.output, args.title)
    except MeasureError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} ({os.path.getsize(args.output)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
