#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import json
import sys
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


def close_time(data_path):
    """Moment the settling run closed its loop, in ns, from the record beside its data."""
    record = Path(data_path).with_name("settle.detect.json")
    try:
        return float(json.loads(record.read_text())["close"]) * 1e9
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WaveformError(f"cannot read the close time from {record}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the closed-loop run")
    parser.add_argument("png")
    parser.add_argument("--nratio", type=int, default=27)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--start", type=float,
                        help="first time to plot, in ns (default: the settling run's close)")
    parser.add_argument("--title",
                        default="settling run (schematic, behavioural oscillator), tt, N = 27")
    args = parser.parse_args(argv)

    print(f"reading {args.data}")
    if args.start is None:
        args.start = close_time(args.data) + 0.01
    data = {name.replace("xdut.", ""): vector for name, vector in read_wrdata(args.data).items()}
    edges, relative = lock_trace(data, args.nratio, args.vdd, args.start * 1e-9)
    time = data["time"]
    shown = time >= args.start * 1e-9

    # Draw phase error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.4), dpi=80)
    top.plot(edges * 1e9, relative * 1e12, lw=1)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    top.set_title(args.title, fontsize=8)
    step = max(1, np.count_nonzero(shown) // 3000)
    bottom.plot(time[shown][::step] * 1e9, data["v(vctrl)"][shown][::step] * 1e3, lw=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
