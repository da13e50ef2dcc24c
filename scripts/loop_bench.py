#!/usr/bin/env python3
"""Closed loop on transistors"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import loop_measure  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
KVCO_GUESS = 1.45e9
OPEN_STOP = 40e-9
CAL_STOP = 70e-9
BAND_STEP = 200e6
WINDOW = 0.3

PRESETS = ROOT / "benches" / "loop_presets.json"

# Delay from a ref_in fall to the tank's rising zero crossing at lock, from the spur bench
# The loop starts with the oscillator early of this point, because a run at tt showed the
# pump current reversing only about 20 ps late of it.
LOCK_DELAY = {"tt": 436.13e-12, "slow": 607.0e-12, "fast": 318.75e-12}

# Band, trim and first vctrl guess for each channel at each corner
GUESSES = {
    ("tt", 27): {"band": 6, "trim": 2, "vctrl": 0.6267},
    ("tt", 28): {"band": 10, "trim": 2, "vctrl": 0.579},
    ("slow", 27): {"band": 12, "trim": 2, "vctrl": 0.424},
    ("slow", 28): {"band": 15, "trim": 2, "vctrl": 0.57},
    ("fast", 27): {"band": 1, "trim": 2, "vctrl": 0.524},
    ("fast", 28): {"band": 5, "trim": 2, "vctrl": 0.63},
}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def write_deck(path, run, settings, vdd):
    text = (ROOT / "benches" / "loop.sp").read_text()
    fields = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT),
        "REF_DELAY": f"{settings['ref_delay']:.4e}",
        "VCTRL": f"{settings['vctrl']:.5f}",
        "RELEASE": f"{settings['release']:.4e}",
        "RELEASE_END": f"{settings['release'] + 50e-12:.4e}",
        "TSTOP": f"{settings['stop']:.4e}",
        "STEP": f"{settings['step']:.4e}",
        "DATA": f"{run}.txt",
    }
    for name, level in zip(("BAND0", "BAND1", "BAND2", "BAND3"), bits(settings["band"], 4)):
        fields[name] = f"{level * vdd}"
    for name, level in zip(("P0", "P1", "P2", "P3"), bits(settings["nratio"] - 16, 4)):
        fields[name] = f"{level * vdd}"
    for name, level in zip(("TRIM0", "TRIM1", "TRIM2", "TRIM3"), bits(settings["trim"], 4)):
        fields[name] = f"{level * vdd}"
    for name, level in zip(("AMP0", "AMP1", "AMP2"), bits(settings.get("amp", 4), 3)):
        fields[name] = f"{level * vdd}"
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if "@" in text:
        raise RuntimeError("the loop deck template has an unfilled field")
    path.write_text(text)


def simulate(workdir, run, settings, vdd):
    deck = workdir / f"{run}.sp"
    write_deck(deck, run, settings, vdd)
    print(f"running {run}: vctrl {settings['vctrl']:.4f} V, "
          f"{settings['stop'] * 1e9:.0f} ns", flush=True)
    started = time.time()
    with open(workdir / f"{run}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.time() - started
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {run}; see {workdir / (run + '.log')}")
    data = read_wrdata(workdir / f"{run}.txt")
    if data["time"][-1] < 0.999 * settings["stop"]:
        raise RuntimeError(f"{run} stopped at {data['time'][-1] * 1e9:.3f} ns")
    renamed = {name.replace("xdut.", ""): vector for name, vector in data.items()}
    return renamed, seconds


def open_loop_figures(data, vdd, nratio, lock_delay, start_error):
    """Settled frequency, and the reference delay that puts the oscillator start_error
    ahead of its lock point at the release."""
    time_axis = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    swing = np.ptp(tank[time_axis > OPEN_STOP - 4e-9])
    if swing < 0.2:
        raise WaveformError(f"the oscillator did not start ({swing * 1e3:.1f} mV peak to peak)")
    osc = crossings(time_axis, tank, 0.0, "rise")
    frequency = loop_measure.window_frequency(osc, CAL_STOP - 8e-9, CAL_STOP)
    period = 1 / (nratio * FREF)
    ref_falls = crossings(time_axis, data["v(ref_in)"], vdd / 2, "fall")
    delay = loop_measure.edge_delay(ref_falls, osc, period, OPEN_STOP - 4e-9, OPEN_STOP)
    return frequency, (delay - lock_delay + start_error) % period


def calibrate(workdir, corner, nratio, step, start_error, vdd):
    """Find vctrl for the channel with the loop open, and place the reference."""
    guess = GUESSES[(corner, nratio)]
    if corner not in LOCK_DELAY:
        raise RuntimeError(f"no lock delay from the spur bench for {corner}")
    settings = {"band": guess["band"], "trim": guess["trim"], "nratio": nratio,
                "vctrl": guess["vctrl"], "ref_delay": 0.0, "release": CAL_STOP + 1e-9,
                "stop": CAL_STOP, "step": step}
    target = nratio * FREF
    for attempt in range(5):
        data, _ = simulate(workdir, f"open{attempt}", settings, vdd)
        frequency, ref_delay = open_loop_figures(data, vdd, nratio, LOCK_DELAY[corner],
                                                 start_error)
        print(f"  free-running {frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency - target) < 1e6:
            break
        settings["vctrl"] += (target - frequency) / KVCO_GUESS

        # step the band when the channel lies outside the control window
        if not WINDOW < settings["vctrl"] < vdd - WINDOW:
            bands = round((target - frequency) / BAND_STEP)
            settings["band"] = min(max(settings["band"] + bands, 0), 15)
            settings["vctrl"] = guess["vctrl"] + (target - frequency - bands * BAND_STEP) / KVCO_GUESS
            print(f"  band {settings['band']}", flush=True)
    else:
        raise RuntimeError("the free-running frequency did not converge on the channel")
    settings["ref_delay"] = float(ref_delay)
    return {key: settings[key] for key in ("band", "trim", "vctrl", "ref_delay")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nratio", type=int, default=27)
    parser.add_argument("--stop", type=float, default=250e-9, help="closed-loop run length in s")
    parser.add_argument("--step", type=float, default=2e-12, help="largest time step in s")
    parser.add_argument("--start-error", type=float, default=21.5e-12,
                        help="oscillator lead on the lock point at the release, in s")
    parser.add_argument("--calibrate", action="store_true",
                        help="find vctrl and the reference delay with the loop open and "
                             "write them to benches/loop_presets.json")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    key = f"{corner} {args.nratio}"
    presets = json.loads(PRESETS.read_text()) if PRESETS.exists() else {}

    # Calibrate presets with the loop open
    if args.calibrate:
        found = calibrate(workdir, corner, args.nratio, args.step, args.start_error, vdd)
        # read again: another corner or channel may have written meanwhile
        presets = json.loads(PRESETS.read_text()) if PRESETS.exists() else {}
        presets[key] = found
        presets["generated_by"] = "scripts/loop_bench.py --calibrate, one run per corner and channel"
        PRESETS.write_text(json.dumps(presets, indent=2, sort_keys=True) + "\n")
        print(f"wrote {key} to {PRESETS}")
        return 0
    if key not in presets:
        raise RuntimeError(f"{PRESETS.name} holds no presets for {key}; run --calibrate")

    # Close the loop from the presets
    settings = dict(presets[key], nratio=args.nratio, release=OPEN_STOP, stop=args.stop,
                    step=args.step)
    started = time.time()
    data, _ = simulate(workdir, "closed", settings, vdd)
    figures = loop_measure.lock_figures(data, args.nratio, vdd, vcc)
    ref_edges = crossings(data["time"], data["v(ref_in)"], vdd / 2, "rise")
    osc_edges = crossings(data["time"], data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    period = 1 / (args.nratio * FREF)
    first = np.searchsorted(ref_edges, OPEN_STOP)
    errors = loop_measure.phase_errors(ref_edges, osc_edges, args.nratio,
                                       cycles=ref_edges.size - 1 - first)
    start_error = (errors[0] - errors[-1] + period / 2) % period - period / 2

    print(f"count_error = {abs(figures['count_error'])}")
    print(f"wander_ps = {figures['wander_ps']:.4f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"start_error_ps = {abs(start_error) * 1e12:.2f}")
    print(f"runtime_min = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
