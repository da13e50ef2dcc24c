#!/usr/bin/env python3
"""Loop presets at one corner"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blockfit  # noqa: E402
from model.blockfit import FREF, BenchError, Corner, Lanes  # noqa: E402

GENERATOR = "scripts/presets.py, through make presets CORNER=..., from transistor runs at the corner"
BLOCKS = ("search", "calibration", "chord")

# The loop runs at a 2 ps step, which moves the oscillator by about 0.5 % against 1 ps,
# so the lock voltage is found at that step; the controller's picks use 1 ps.
LOOP_STEP = 2e-12
LOCK_SPREAD = 0.03


def chord(points, corner, band, code):
    """The two chord points of band at the corner's temperature, low first."""
    chosen = {}
    for point in points:
        if point["band"] == band and point["code"] == code and point["temp"] == corner.temp:
            chosen[round(point["vctrl"], 4)] = point["ghz"]
    volts = [round(value, 4) for value in blockfit.chord_points(corner)]
    if not all(value in chosen for value in volts):
        raise BenchError(f"band {band} lacks its chord points")
    return volts, [chosen[value] for value in volts]


def lock_estimate(volts, ghz, target):
    slope = (ghz[1] - ghz[0]) / (volts[1] - volts[0])
    if not slope > 0:
        raise BenchError("the chord does not rise with vctrl")
    return volts[0] + (target - ghz[0]) / slope, slope


def lock_at_step(folder, corner, band, code, guess, nratio, failures):
    """vctrl where the band reaches the channel in runs at the loop's step."""
    points = [(band, round(guess + side * LOCK_SPREAD, 4), corner.temp, code) for side in (-1, 1)]
    results = blockfit.run_osc(folder, corner, f"lock{nratio}", points, failures, step=LOOP_STEP)
    if len(results) != 2:
        raise BenchError(f"the lock runs of N = {nratio} did not both oscillate")
    volts = [result["vctrl"] for result in results]
    ghz = [result["ghz"] for result in results]
    found, _ = lock_estimate(volts, ghz, nratio * FREF / 1e9)
    if not corner.window[0] <= found <= corner.window[1]:
        raise BenchError(f"N = {nratio} locks at {found:.4f} V, outside the window")
    return found


def entries(fitted, corner, locks):
    presets = {}
    for nratio, band in fitted["channel_bands"].items():
        code = fitted["amp_codes"][nratio]
        volts, ghz = chord(fitted["points"], corner, band, code)
        counts = [blockfit.chord_count(value, nratio) for value in ghz]
        calibration = fitted["calibration"][band]
        presets[f"{corner.name} {nratio}"] = {
            "band": band, "amp": code, "trim": blockfit.rtl_trim(*counts, nratio),
            "vctrl": round(locks[nratio], 4), "vctrl_step_ps": LOOP_STEP * 1e12,
            "amplitude": round(calibration["amp_v"], 4),
            "kvco_ghz_v": round((ghz[1] - ghz[0]) / (volts[1] - volts[0]), 4),
            "chord_counts": counts, "temp": corner.temp,
        }
    return presets


def write(path, presets):
    """Merge the corner's entries into the file, other corners kept."""
    path = Path(path)
    table = json.loads(path.read_text()) if path.is_file() else {}
    table.update(presets)
    table["generator"] = GENERATOR
    ordered = {"generator": table.pop("generator")}
    ordered.update(sorted(table.items()))
    path.write_text(json.dumps(ordered, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(blockfit.PRESETS))
    args = parser.parse_args(argv)
    started = time.time()
    lanes = None
    try:
        corner = Corner(os.environ)
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "presets_runs"
        count = blockfit.lane_count()
        print(f"presets: corner {corner.name}, {corner.temp:g} C, {count} lanes", flush=True)
        lanes = Lanes(count)
        fitted = blockfit.measure(corner, folder, lanes, BLOCKS)
        if fitted["failures"]:
            raise BenchError("; ".join(fitted["failures"]))

        # lock voltage of each channel at the loop's step
        jobs = {}
        for nratio, band in fitted["channel_bands"].items():
            code = fitted["amp_codes"][nratio]
            volts, ghz = chord(fitted["points"], corner, band, code)
            guess, _ = lock_estimate(volts, ghz, nratio * FREF / 1e9)
            print(f"presets: N = {nratio} near {guess:.4f} V at 1 ps, refining at the loop's step", flush=True)
            jobs[nratio] = lanes.submit(0, lock_at_step, folder, corner, band, code, guess, nratio,
                                        fitted["failures"])
        locks = {nratio: job.result() for nratio, job in jobs.items()}
        presets = entries(fitted, corner, locks)
        write(args.out, presets)
        for key, entry in presets.items():
            print(f"presets: {key}: band {entry['band']}, amplitude code {entry['amp']}, trim {entry['trim']}, "
                  f"vctrl {entry['vctrl']:.4f} V", flush=True)
        print(f"presets: wrote {args.out}")
    except (BenchError, ValueError) as error:
        print(f"presets: failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if lanes is not None:
            lanes.close(cancel=True)
        print(f"cpu_min = {blockfit.cpu_minutes():.2f}")
        print(f"runtime_min = {(time.time() - started) / 60:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
