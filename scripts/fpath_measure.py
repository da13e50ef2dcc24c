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
RUN_FILES = {"late": "fpath_late.txt", "early": "fpath_early.txt"}
VECTORS = ("time", "v(ref_out)", "v(div_out)", "v(tank_p)", "v(tank_n)", "v(vctrl)", "v(up)",
           "v(dn)", "v(ff_hold)", "v(vdd)")

# The two runs share their release and end to a fraction of a time step
SAME_TIME_S = 5e-12

# oscillator frequency is read over this span before the release
FREQUENCY_SPAN_S = 4e-9


class MeasureError(ValueError):
    pass


def log(message):
    print(f"fpath_measure: {message}", file=sys.stderr, flush=True)


def load_run(path):
    """Read one run and drop the top-level instance prefix from its vector names."""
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


def run_figures(data, nratio):
    """Release, skews, vctrl, pump time, cycle counts and frequency of one run."""
    t = data["time"]
    level = float(np.max(data["v(vdd)"])) / 2
    period = 1 / FREF

    # Find the fpump release
    releases = crossings(t, data["v(ff_hold)"], level, "fall")
    if releases.size != 1:
        raise MeasureError(f"ff_hold falls {releases.size} times, not once")
    release, end = float(releases[0]), float(t[-1])

    # Pair each div_out edge after the release with the nearest reference edge
    ref = crossings(t, data["v(ref_out)"], level, "rise")
    div = crossings(t, data["v(div_out)"], level, "rise")
    div = div[div > release]
    if div.size < 3 or ref.size == 0:
        raise MeasureError(f"{div.size} div_out edges after the release, fewer than 3")
    nearest = ref[np.argmin(np.abs(ref[None, :] - div[:, None]), axis=1)]
    skews = div - nearest
    if np.any(np.abs(skews) >= period / 2):
        raise MeasureError("a div_out edge lies half a reference period from every ref edge")

    # Count oscillator cycles in each divided cycle
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    osc = crossings(t, tank, 0.0, "rise")
    counts = np.array([np.count_nonzero((osc >= a) & (osc < b)) for a, b in zip(div[:-1], div[1:])])

    # Read the free-running frequency before the release
    before = osc[(osc > release - FREQUENCY_SPAN_S) & (osc < release)]
    if before.size < 3:
        raise MeasureError("fewer than three oscillator edges before the release")
    frequency = (before.size - 1) / (before[-1] - before[0])

    # Net pump time per divided cycle, up positive
    vctrl = data["v(vctrl)"]
    pumped = (high_time(t, data["v(up)"], level, release, end)
              - high_time(t, data["v(dn)"], level, release, end))

    return {
        "release": release,
        "end": end,
        "skews": skews,
        "counts": counts,
        "ratio_error": int(np.max(np.abs(counts - nratio))),
        "frequency_error": frequency - nratio * FREF,
        "pump": pumped / div.size,
        "vctrl_start": mean_between(t, vctrl, release - period, release),
        "vctrl_end": mean_between(t, vctrl, end - period, end),
    }


def measure(late, early, nratio):
    """Every figure of the bench as (name, value), or (name, error) for one that failed."""
    runs = {"late": run_figures(late, nratio), "early": run_figures(early, nratio)}
    figures = []
    for side, run in runs.items():
        figures.append((f"skew_{side}_ps", float(np.mean(run["skews"])) * 1e12))
        figures.append((f"pump_{side}_ps", run["pump"] * 1e12))
        figures.append((f"vctrl_{side}_mv", (run["vctrl_end"] - run["vctrl_start"]) * 1e3))
    figures.append(("ratio_error", max(runs["late"]["ratio_error"], runs["early"]["ratio_error"])))
    errors = [runs["late"]["frequency_error"], runs["early"]["frequency_error"]]
    figures.append(("freq_error_mhz", max(errors, key=abs) / 1e6))

    # The split holds only for runs that match in time and keep div_out on their own side
    try:
        late_run, early_run = runs["late"], runs["early"]
        if abs(late_run["release"] - early_run["release"]) > SAME_TIME_S:
            raise MeasureError("the two runs release fpump at different times")
        if abs(late_run["end"] - early_run["end"]) > SAME_TIME_S:
            raise MeasureError("the two runs end at different times")
        if np.any(late_run["skews"] <= 0):
            raise MeasureError("div_out is not after ref in every cycle of the late run")
        if np.any(early_run["skews"] >= 0):
            raise MeasureError("div_out is not before ref in every cycle of the early run")
        figures.append(("vctrl_split_mv", (late_run["vctrl_end"] - early_run["vctrl_end"]) * 1e3))
    except MeasureError as error:
        figures.append(("vctrl_split_mv", error))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--nratio", type=int, default=27)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        runs = {}
        for side, name in RUN_FILES.items():
            log(f"reading {folder / name}")
            runs[side] = load_run(folder / name)
        log(f"measuring at N = {args.nratio}")
        figures = measure(runs["late"], runs["early"], args.nratio)
    except (WaveformError, MeasureError) as error:
        log(str(error))
        return 1

    return print_figures(figures, "fpath_measure", 3)


if __name__ == "__main__":
    sys.exit(main())
