#!/usr/bin/env python3
"""Frequency path sign through the top level"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.figures import print_figures  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
CYCLES = 4
RUN_FILE = "fpath.txt"
SIDES = ("early", "late")
VECTORS = ("time", "v(ref_out)", "v(div_out)", "v(tank_p)", "v(tank_n)", "v(vctrl)",
           "v(xfilter.nz)", "v(up)", "v(dn)", "v(ff_hold)", "v(vdd)")

# each window lasts four reference cycles to a fraction of a time step
SAME_TIME_S = 5e-12

# oscillator frequency is read over this span before each release
FREQUENCY_SPAN_S = 4e-9


class MeasureError(ValueError):
    pass


def log(message):
    print(f"fpath_measure: {message}", file=sys.stderr, flush=True)


def load_run(path):
    """Read the run and drop the top-level instance prefix from its vector names."""
    data = {name.replace("xdut.", ""): values for name, values in read_wrdata(path).items()}
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return data


def mean_between(t, v, start, stop):
    """Time-weighted mean of v from start to stop."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def high_time(t, v, level, start, stop):
    """Total time that v spends above level between start and stop."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = np.concatenate((rises, falls, [start, stop]))
    edges = np.unique(edges[(edges >= start) & (edges <= stop)])
    middles = (edges[:-1] + edges[1:]) / 2
    return float(np.sum(np.diff(edges)[np.interp(middles, t, v) > level]))


def windows(data):
    """Release and end of each pump window, from the falls and rises of ff_hold."""
    t = data["time"]
    level = float(np.max(data["v(vdd)"])) / 2
    falls = crossings(t, data["v(ff_hold)"], level, "fall")
    rises = crossings(t, data["v(ff_hold)"], level, "rise")
    if falls.size != len(SIDES):
        raise MeasureError(f"ff_hold falls {falls.size} times, not {len(SIDES)}")
    spans = []
    for release in falls:
        later = rises[rises > release]
        if later.size == 0:
            raise MeasureError(f"ff_hold does not rise again after {release:.4e} s")
        spans.append((float(release), float(later[0])))
    return spans


def window_figures(data, release, end, nratio):
    """Skews, vctrl, pump time, cycle counts and frequency of one pump window."""
    t = data["time"]
    level = float(np.max(data["v(vdd)"])) / 2
    period = 1 / FREF

    # Pair each div_out edge in the window with the nearest reference edge
    ref = crossings(t, data["v(ref_out)"], level, "rise")
    div = crossings(t, data["v(div_out)"], level, "rise")
    div = div[(div > release) & (div < end)]
    if div.size < 3 or ref.size == 0:
        raise MeasureError(f"{div.size} div_out edges in the window at {release:.4e} s, fewer than 3")
    nearest = ref[np.argmin(np.abs(ref[None, :] - div[:, None]), axis=1)]
    skews = div - nearest
    if np.any(np.abs(skews) >= period / 2):
        raise MeasureError("a div_out edge lies half a reference period from every ref edge")

    # Count oscillator cycles in each divided cycle
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    osc = crossings(t, tank, 0.0, "rise")
    counts = np.array([np.count_nonzero((osc >= a) & (osc < b)) for a, b in zip(div[:-1], div[1:])])

    # Read the frequency just before the release
    before = osc[(osc > release - FREQUENCY_SPAN_S) & (osc < release)]
    if before.size < 3:
        raise MeasureError("fewer than three oscillator edges before the release")
    frequency = (before.size - 1) / (before[-1] - before[0])

    # Net pump time per divided cycle, up positive
    vctrl = data["v(vctrl)"]
    pumped = (high_time(t, data["v(up)"], level, release, end)
              - high_time(t, data["v(dn)"], level, release, end))
    vctrl_start = mean_between(t, vctrl, release - period, release)
    unsettled = vctrl_start - mean_between(t, data["v(xfilter.nz)"], release - period, release)

    return {
        "duration": end - release,
        "skews": skews,
        "ratio_error": int(np.max(np.abs(counts - nratio))),
        "frequency_error": frequency - nratio * FREF,
        "pump": pumped / div.size,
        "step": mean_between(t, vctrl, end - period, end) - vctrl_start,
        "unsettled": unsettled,
    }


def measure(data, nratio):
    """Every figure of the bench as (name, value), or (name, error) for one that failed."""
    runs = {side: window_figures(data, release, end, nratio)
            for side, (release, end) in zip(SIDES, windows(data))}
    figures = []
    for side, run in runs.items():
        figures.append((f"skew_{side}_ps", float(np.mean(run["skews"])) * 1e12))
        figures.append((f"pump_{side}_ps", run["pump"] * 1e12))
        figures.append((f"vctrl_{side}_mv", run["step"] * 1e3))
    early, late = runs["early"], runs["late"]
    for side, run in runs.items():
        figures.append((f"unsettled_{side}_mv", run["unsettled"] * 1e3))
    figures.append(("ratio_error", max(early["ratio_error"], late["ratio_error"])))
    errors = [early["frequency_error"], late["frequency_error"]]
    figures.append(("freq_error_mhz", max(errors, key=abs) / 1e6))

    # The split holds only for whole windows that keep div_out on their own side
    # Each window starts with charge still spreading between vctrl and the zero
    # capacitor, from the ramp and then from the early window, and a window of its own
    # would start from the first state alone. That spreading can move vctrl by at most
    # the difference between the two nodes, so both differences are taken off the split.
    try:
        for side, run in runs.items():
            if abs(run["duration"] - CYCLES / FREF) > SAME_TIME_S:
                raise MeasureError(f"the {side} window lasts {run['duration']:.4e} s, not {CYCLES} reference cycles")
        if np.any(late["skews"] <= 0):
            raise MeasureError("div_out is not after ref in every cycle of the late window")
        if np.any(early["skews"] >= 0):
            raise MeasureError("div_out is not before ref in every cycle of the early window")
        split = late["step"] - early["step"] - abs(late["unsettled"]) - abs(early["unsettled"])
        figures.append(("vctrl_split_mv", split * 1e3))
    except MeasureError as error:
        figures.append(("vctrl_split_mv", error))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--nratio", type=int, default=27)
    args = parser.parse_args(argv)

    path = Path(args.folder) / RUN_FILE
    try:
        log(f"reading {path}")
        data = load_run(path)
        log(f"measuring at N = {args.nratio}")
        figures = measure(data, args.nratio)
    except (WaveformError, MeasureError) as error:
        log(str(error))
        return 1

    return print_figures(figures, "fpath_measure", 3)


if __name__ == "__main__":
    sys.exit(main())
