#!/usr/bin/env python3
"""Sampler tank load in track and hold"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.spur import tone  # noqa: E402
from scripts.waveform import WaveformError, read_wrdata  # noqa: E402

SETTLE = 0.5e-9
SIDES = ("p", "n")


def side_capacitance(data, side, fosc):
    """Capacitance (F) that the sampler hangs on one tank side at the carrier.

    The source current i(vtp) flows from the source's plus node through it, so the
    current into the tank node is its negative.
    """
    t = data["time"]
    periods = math.floor((t[-1] - SETTLE) * fosc)
    if periods < 4:
        raise WaveformError("fewer than four carrier periods after the settling time")
    t1 = t[-1]
    t0 = t1 - periods / fosc
    current = tone(t, -data[f"i(vt{side})"], fosc, t0, t1)
    voltage = tone(t, data[f"v(tank_{side})"], fosc, t0, t1)
    if abs(voltage) < 1e-3:
        raise WaveformError(f"no carrier on tank_{side}")
    return (current / voltage).imag / (2 * math.pi * fosc)


def check_state(data, track):
    """The run must hold samp high and samp_b low in track, and the reverse in hold."""
    samp, samp_b = data["v(samp)"], data["v(samp_b)"]
    vdd = max(np.max(samp), np.max(samp_b))
    high, low = (samp, samp_b) if track else (samp_b, samp)
    if np.min(high) < 0.9 * vdd or np.max(low) > 0.1 * vdd:
        state = "track" if track else "hold"
        raise WaveformError(f"the {state} run does not hold samp in {state}")


def load(path, track):
    data = read_wrdata(path)
    needed = ["time", "v(samp)", "v(samp_b)"]
    needed += [f"i(vt{side})" for side in SIDES] + [f"v(tank_{side})" for side in SIDES]
    missing = [name for name in needed if name not in data]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    check_state(data, track)
    return data


def figures(track, hold, fosc):
    """Load step (largest of the two sides) and the track load, both in fF."""
    steps, loads = [], []
    for side in SIDES:
        in_track = side_capacitance(track, side, fosc)
        in_hold = side_capacitance(hold, side, fosc)
        steps.append(abs(in_track - in_hold))
        loads.append(in_track)
    return {"load_step_ff": max(steps) * 1e15, "c_track_ff": float(np.mean(loads)) * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fosc", type=float, required=True, help="carrier frequency in Hz")
    parser.add_argument("track", help="run with samp held in track")
    parser.add_argument("hold", help="run with samp held in hold")
    args = parser.parse_args(argv)
    print("sampler: reading the track and hold runs", file=sys.stderr)
    try:
        results = figures(load(args.track, True), load(args.hold, False), args.fosc)
    except (WaveformError, ValueError) as error:
        print(f"sampler: failed {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
