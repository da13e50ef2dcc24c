#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import loop_measure  # noqa: E402
from scripts.waveform import crossings, read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the closed-loop run")
    parser.add_argument("png")
    parser.add_argument("--nratio", type=int, default=27)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="closed loop on transistors, tt, N = 27")
    args = parser.parse_args(argv)

    print(f"reading {args.data}")
    data = {name.replace("xdut.", ""): vector for name, vector in read_wrdata(args.data).items()}
    time = data["time"]
    ref = crossings(time, data["v(ref_in)"], args.vdd / 2, "rise")
    osc = crossings(time, data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    cycles = ref.size - 4
    errors = loop_measure.phase_errors(ref, osc, args.nratio, cycles)
    edges = ref[-(cycles + 1):]
    period = (edges[-1] - edges[0]) / (cycles * args.nratio)
    relative = (errors - errors[-1] + period / 2) % period - period / 2

    # Draw phase error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(edges * 1e9, relative * 1e12, lw=1)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    top.set_title(args.title, fontsize=9)
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e9, data["v(vctrl)"][::step], lw=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
