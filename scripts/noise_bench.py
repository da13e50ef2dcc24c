#!/usr/bin/env python3
"""Noise budget: jitter and phase noise by source at the lock codes"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blockfit, fit, jitter  # noqa: E402
from model.blockfit import BenchError, Corner, Lanes  # noqa: E402
from scripts.waveform import WaveformError  # noqa: E402

BLOCKS = ("lock", "subsampling", "pump", "filter", "vctrl_load")
NRATIO = 27
SPECTRA = "spectra.json"


def lock_loop(fitted, corner, nratio):
    """The linear loop at the channel's lock vctrl: Kss at the tank's amplitude there and
    the held trim, Kvco from the two points either side, C2 with the load on vctrl."""
    band = fitted["channel_bands"][nratio]
    vctrl = fitted["lock_vctrl"][nratio]
    points = sorted((point for point in fitted["points"]
                     if point["band"] == band and point["temp"] == corner.temp), key=lambda point: point["vctrl"])
    if len(points) != 2:
        raise BenchError(f"band {band} has {len(points)} points about its lock vctrl, not 2")
    low, high = points
    kvco = (high["ghz"] - low["ghz"]) / (high["vctrl"] - low["vctrl"]) * 1e9
    if not kvco > 0:
        raise BenchError("the oscillator does not tune up about its lock vctrl")
    amplitude = float(np.interp(vctrl, [low["vctrl"], high["vctrl"]], [low["amp"], high["amp"]]))
    terms = blockfit.pump_terms(fitted)
    return {"kss": fitted["kss"] * amplitude / fitted["kss_amplitude"], "kvco": kvco, "r1": fitted["r1"],
            "c1": fitted["c1"], "c2": blockfit.c2_effective(fitted), "n": float(nratio),
            "delay": terms["delay"], "slow_share": terms["slow_share"], "slow_ratio": terms["slow_ratio"]}, vctrl


def save_spectra(result, path, label):
    """The shaped spectra and the loop of a run, for scripts/plot_noise.py."""
    spectra = result["spectra"]
    Path(path).write_text(json.dumps({
        "label": label, "jitter_ps": result["jitter_ps"], "loop": result["loop"],
        "freq": list(spectra["freq"]), "free": list(spectra["free"]),
        "shaped": {name: list(values) for name, values in spectra["shaped"].items()},
    }))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--presets", default=str(blockfit.PRESETS))
    args = parser.parse_args(argv)
    started = time.time()
    lanes = None
    failures = []
    try:
        corner = Corner(os.environ)
        run_folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        folder = run_folder / "noise_runs"
        presets = blockfit.read_presets(args.presets)
        preset = blockfit.preset_for(presets, corner.name, NRATIO)
        count = blockfit.lane_count()
        print(f"noise: corner {corner.name}, {corner.temp:g} C, {count} lanes, N = {NRATIO}", flush=True)
        lanes = Lanes(count)
        fitted = blockfit.measure(corner, folder, lanes, BLOCKS, {NRATIO: preset}, (NRATIO,))
        failures += fitted["failures"]
        lanes.close()
        lanes = None
        blockfit.save_fit(fitted, folder / "fitted.json")
        loop, vctrl = lock_loop(fitted, corner, NRATIO)
        print(f"# N = {NRATIO}: band {preset['band']}, amplitude code {preset['amp']}, trim {preset['trim']}, "
              f"vctrl {vctrl:.4f} V, Kss {loop['kss'] * 1e6:.3f} uA/rad, Kvco {loop['kvco'] / 1e9:.3f} GHz/V, "
              f"C2 with the load {loop['c2'] * 1e12:.3f} pF, sspump slow part {loop['slow_share']:.3f} at "
              f"{loop['slow_ratio']:.3f} a cycle, delay {loop['delay'] * 1e12:.0f} ps", flush=True)

        # noise decks at the lock codes, shaped by the budget's loop
        result = jitter.estimate(loop, corner.header, corner.netlist, folder, band=int(preset["band"]),
                                 vctrl=vctrl, amp=int(preset["amp"]), trim=int(preset["trim"]),
                                 parallel=min(count, 2))
        for node, femtoseconds in result["stages"]:
            print(f"# edge {node}: {femtoseconds:.2f} fs rms white")
        for line in jitter.report_lines(result):
            print(line if "=" in line and not line.startswith("note") else f"# {line}", flush=True)
        label = f"noise bench, corner {corner.name}, run {run_folder.relative_to(ROOT) if run_folder.is_relative_to(ROOT) else run_folder}"
        save_spectra(result, folder / SPECTRA, label)
        print(f"# spectra in {folder / SPECTRA}; make plots draws them")
    except (BenchError, fit.FitError, jitter.JitterError, WaveformError, ValueError) as error:
        failures.append(str(error))
    finally:
        if lanes is not None:
            lanes.close(cancel=True)
        print(f"cpu_min = {blockfit.cpu_minutes():.2f}")
        print(f"runtime_min = {(time.time() - started) / 60:.2f}", flush=True)
    for failure in failures:
        print(f"noise: failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
