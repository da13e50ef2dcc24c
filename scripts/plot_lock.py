#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import json
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import loop_measure  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402


def lock_trace(data, nratio, vdd, start):
    """Reference edges from start on, and the phase error at each against the last."""
    for name in ("time", "v(ref_in)", "v(tank_p)", "v(tank_n)", "v(vctrl)"):
        if name not in data:
            raise WaveformError(f"the run holds no vector {name}")
    time = data["time"]
    ref = crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    osc = crossings(time, data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    ref = ref[(ref >= start) & (ref < osc[-1] - 1e-10)] if osc.size else ref[:0]
    if ref.size < 3:
        raise WaveformError(f"{ref.size} reference edges after {start * 1e9:.1f} ns")
    cycles = ref.size - 1
    errors = loop_measure.phase_errors(ref, osc, nratio, cycles)
    period = (ref[-1] - ref[0]) / (cycles * nratio)
    return ref, (errors - errors[-1] + period / 2) % period - period / 2


def run_record(data_path):
    """Close time and first settled window of the run, in ns, from the records beside its data."""
    folder = Path(data_path).parent
    run = Path(data_path).name
    try:
        close = float(json.loads((folder / f"{run}.close.json").read_text())["close"]) * 1e9
        checks = json.loads((folder / f"{run}.check.json").read_text())
        settled = [entry for entry in checks if entry.get("settled_edge") is not None]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WaveformError(f"cannot read the close and checks of {data_path}: {error}") from error
    return close, settled[0]["settled_edge"] if settled else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the closed-loop run")
    parser.add_argument("png")
    parser.add_argument("--nratio", type=int, default=27)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", required=True, help="the run's name, printed above the plot")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the run and its records
    print(f"reading {args.data}")
    close, settled = run_record(args.data)
    data = {name.replace("xdut.", ""): vector for name, vector in read_wrdata(args.data).items()}
    nz = next((name for name in data if name.endswith(".nz)")), None)
    if nz is None:
        raise WaveformError("the run holds no C1 node")
    edges, relative = lock_trace(data, args.nratio, args.vdd, 0.0)
    after = edges[edges >= close * 1e-9]
    time = data["time"]

    # Draw phase error, vctrl and C1 over the whole run
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(edges * 1e9, relative * 1e12, lw=1)
    top.set_ylabel("phase error (ps)")
    top.set_ylim(-12, 12)
    top.grid(alpha=0.3)
    top.set_title(textwrap.fill(args.title, 80), fontsize=8)
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e9, data["v(vctrl)"][::step] * 1e3, lw=0.6, label="vctrl")
    bottom.plot(time[::step] * 1e9, data[nz][::step] * 1e3, lw=1, label="C1")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(alpha=0.3)
    centre = float(np.median(data[nz][time >= close * 1e-9]))
    bottom.set_ylim(centre * 1e3 - 3, centre * 1e3 + 3)
    for axis in (top, bottom):
        axis.axvline(close, color="k", lw=0.6, ls="--")
        if settled is not None and settled < after.size:
            axis.axvspan(after[settled - 20] * 1e9, after[settled] * 1e9, color="g", alpha=0.2)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
