#!/usr/bin/env python3
"""Loop budget: bandwidth and phase margin from the block gains at the corner"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blockfit, fit, loop_budget  # noqa: E402
from model.blockfit import (CHANNELS, COLD, FREF, HOT, SURVEY_CODE, BenchError, Corner, Lanes,  # noqa: E402
                            osc_cal)
from scripts.waveform import WaveformError  # noqa: E402

BLOCKS = ("ends", "chord", "subsampling", "pump", "trim", "filter", "vctrl_load")


# ---------------------------------------------------------------- preset checks

# No band step of the bank is under 150 MHz at any corner, so a preset band within 60 MHz
# of the channel is the nearest whatever its neighbours read, and they are run only
# when it lies further off.
BAND_CLEAR_GHZ = 0.06


def band_check(folder, corner, nratio, preset, failures):
    """The preset band at mid-window and the search's code, and its neighbours where it
    is not clearly the nearest: the controller's pick must be the preset band."""
    band = int(preset["band"])
    target = nratio * FREF / 1e9
    first = blockfit.run_osc(folder, corner, f"check_band{nratio}", [(band, corner.vmid, corner.temp, SURVEY_CODE)],
                             failures)
    if not first:
        return f"N = {nratio}: band {band} did not oscillate at mid-window"
    if abs(first[0]["ghz"] - target) <= BAND_CLEAR_GHZ:
        return None
    near = [min(max(band + step, 0), 15) for step in (-1, 0, 1)]
    others = [code for code in dict.fromkeys(near) if code != band]
    points = [(code, corner.vmid, corner.temp, SURVEY_CODE) for code in others]
    results = first + blockfit.run_osc(folder, corner, f"check_band{nratio}_neighbours", points, failures)
    ghz = {point["band"]: point["ghz"] for point in results}
    if set(ghz) != set(near):
        return f"N = {nratio}: band {band} or a neighbour did not oscillate at mid-window"
    picked = blockfit.nearest_band(near, ghz, target, failures, nratio)
    if picked != band:
        return (f"N = {nratio}: the preset band {band} no longer holds, the search now picks band {picked} "
                f"({ghz[band]:.4f} GHz against {ghz[picked]:.4f} GHz for {target:.2f} GHz); "
                f"run make presets CORNER={corner.name}")
    return None


AMPLITUDE_LINE = re.compile(r"^ampcheck (\d+) (\S+) (\S+)\s*$")


def amplitude_deck(corner, band, codes):
    """The controller's amplitude step at band and mid-window for the given codes, read
    as scripts/osc_cal.py reads it."""
    lines = ["Amplitude code check", f".include {corner.header}", f".include {corner.netlist}",
             osc_cal.circuit_text(), ".control", "set num_threads=1"]
    for bit, level in enumerate(blockfit.bits(band, 4)):
        lines.append(f"alter vb{bit} dc = {level * corner.vdd:g}")
    lines.append(f"alter vvc dc = {corner.vmid:.5f}")
    for code in codes:
        for bit, level in enumerate(blockfit.bits(code, 3)):
            lines.append(f"alter va{bit} dc = {level * corner.vdd:g}")
        lines += [
            f"tran 0.1p {osc_cal.STOP_NS}n 0 1p",
            "let vd = v(tank_p) - v(tank_n)",
            "let peak = -1",
            f"meas tran peak max vd from={osc_cal.FROM_NS}n to={osc_cal.STOP_NS}n",
            "let flag = -1",
            "let vsense = v(xampdet.peak) - v(xampdet.ref)",
            f"meas tran flag avg vsense from={osc_cal.FROM_NS}n to={osc_cal.STOP_NS}n",
            f"echo ampcheck {code} $&peak $&flag",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def amplitude_levels(output, codes):
    """amp_hi at each code, from the held peak against the trip level."""
    found = {}
    for line in output.splitlines():
        match = AMPLITUDE_LINE.match(line.strip())
        if match:
            try:
                code, peak, flag = int(match[1]), float(match[2]), float(match[3])
            except ValueError as error:
                raise BenchError(f"garbled amplitude line: {line.strip()}") from error
            if not peak > 0:
                raise BenchError(f"amplitude code {code} gave no oscillation")
            found[code] = flag > 0
    if sorted(found) != sorted(codes):
        raise BenchError(f"the amplitude check reported codes {sorted(found)}, not {sorted(codes)}")
    return found


def amplitude_check(folder, corner, nratio, preset):
    """One run of the preset code and the one below it at the preset band: the step from
    code 0 stops at the preset code when amp_hi is low below it and high at it."""
    band, code = int(preset["band"]), int(preset["amp"])
    codes = [code - 1, code] if code > 0 else [code]
    output = blockfit.run_deck(folder, f"check_amp{nratio}", amplitude_deck(corner, band, codes), tolerate=True)
    levels = amplitude_levels(output, codes)
    if not levels[code] or (code > 0 and levels[code - 1]):
        state = ", ".join(f"code {key} {'high' if value else 'low'}" for key, value in sorted(levels.items()))
        return (f"N = {nratio}: the preset amplitude code {code} no longer holds (amp_hi {state}); "
                f"run make presets CORNER={corner.name}")
    return None


def trim_check(fitted, corner, nratio, preset):
    """The preset trim against the controller's rule on the chord counted at the corner."""
    band = fitted["channel_bands"][nratio]
    counts = chord_counts(fitted, band, corner.temp, nratio, corner)
    trim = blockfit.rtl_trim(*counts, nratio)
    if trim != int(preset["trim"]):
        return (f"N = {nratio}: the preset trim {preset['trim']} no longer holds, the chord counts "
                f"{counts[0]} and {counts[1]} give trim {trim}; run make presets CORNER={corner.name}")
    return None


# ---------------------------------------------------------------- gains

def point_at(fitted, band, temp, volts):
    for point in fitted["points"]:
        if point["band"] == band and point["temp"] == temp and abs(point["vctrl"] - volts) < 1e-6:
            return point
    raise BenchError(f"band {band} was not measured at {volts:.3f} V and {temp:g} C")


def chord_counts(fitted, band, temp, nratio, corner):
    return [blockfit.chord_count(point_at(fitted, band, temp, volts)["ghz"], nratio)
            for volts in blockfit.chord_points(corner)]


def kvco_at(fitted, band, temp, volts, corner):
    """Hz/V at volts from the band's tuning curve at temp."""
    try:
        coefficients = fitted["curves"][band][temp]
    except KeyError as error:
        raise BenchError(f"band {band} has no tuning curve at {temp:g} C") from error
    kvco = fit.slope_at(coefficients, volts - corner.vmid) * 1e9
    if not kvco > 0:
        raise BenchError(f"band {band} does not tune up at {volts:.2f} V and {temp:g} C")
    return kvco


def cases(fitted, corner, channels=CHANNELS):
    """Every case of the loop: channel, the temperature at which the controller set trim,
    the temperature and the window end. Each is (label, Kss, Kvco, C2 with the load)."""
    rows = []
    starts = sorted({corner.temp, COLD, HOT})
    for nratio in channels:
        band = fitted["channel_bands"][nratio]
        for start in starts:
            trim = blockfit.rtl_trim(*chord_counts(fitted, band, start, nratio, corner), nratio)
            for temp in (COLD, HOT):
                for volts in corner.window:
                    amplitude = point_at(fitted, band, temp, volts)["amp"]
                    kss = blockfit.kss_at(fitted, band, temp, trim, amplitude)
                    kvco = kvco_at(fitted, band, temp, volts, corner)
                    c2 = fitted["c2"] + blockfit.load_at(fitted, band, temp, volts)
                    label = (f"N {nratio}, band {band}, trim {trim} set at {start:g} C, at {temp:g} C, "
                             f"vctrl {volts:.2f} V, amplitude {amplitude:.3f} V")
                    rows.append((label, kss, kvco, c2))
    return rows


def figures(fitted, rows):
    """(label, bandwidth in MHz, phase margin in degrees, Kss, Kvco, C2) of each case."""
    terms = blockfit.pump_terms(fitted)
    results = []
    for label, kss, kvco, c2 in rows:
        fc, margin = loop_budget.crossover(kss, kvco, fitted["r1"], fitted["c1"], c2, **terms)
        results.append((label, fc / 1e6, margin, kss, kvco, c2))
    return results


def spread(results):
    """Lowest and highest loop gain Kss Kvco among the cases."""
    ordered = sorted(results, key=lambda row: row[3] * row[4])
    return ordered[0], ordered[-1]


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--presets", default=str(blockfit.PRESETS))
    args = parser.parse_args(argv)
    started = time.time()
    lanes = None
    failures = []
    try:
        corner = Corner(os.environ)
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "budget_runs"
        presets = blockfit.read_presets(args.presets)
        entries = {n: blockfit.preset_for(presets, corner.name, n) for n in CHANNELS}
        count = blockfit.lane_count()
        print(f"budget: corner {corner.name}, {corner.temp:g} C, {count} lanes, presets from {args.presets}",
              flush=True)
        lanes = Lanes(count)
        folder.mkdir(parents=True, exist_ok=True)
        blockfit.copy_spiceinit(folder)

        # preset checks beside the gains, one run each
        checks = []
        for nratio, preset in entries.items():
            checks.append(lanes.submit(0, band_check, folder, corner, nratio, preset, failures))
            checks.append(lanes.submit(2, amplitude_check, folder, corner, nratio, preset))
        fitted = blockfit.measure(corner, folder, lanes, BLOCKS, entries)
        failures += fitted["failures"]
        failures += [message for job in checks if (message := job.result())]
        failures += [message for nratio, preset in entries.items()
                     if (message := trim_check(fitted, corner, nratio, preset))]
        blockfit.save_fit(fitted, folder / "fitted.json")
        report(fitted)

        # the linear loop in every case
        results = figures(fitted, cases(fitted, corner))
        for label, bandwidth, margin, kss, kvco, c2 in results:
            print(f"# {label}: Kss {kss * 1e6:.3f} uA/rad, Kvco {kvco / 1e9:.3f} GHz/V, "
                  f"C2 with the load {c2 * 1e12:.3f} pF", flush=True)
            print(f"bandwidth_mhz = {bandwidth:.3f}")
            print(f"phase_margin_deg = {margin:.2f}", flush=True)
        low, high = spread(results)
        print(f"# gain spread {high[3] * high[4] / (low[3] * low[4]):.3f}: lowest {low[0]} "
              f"({low[1]:.3f} MHz, {low[2]:.2f} deg), highest {high[0]} ({high[1]:.3f} MHz, {high[2]:.2f} deg)")
        print("# model figures: the linear loop on gains measured on the schematic at this corner")
    except (BenchError, fit.FitError, WaveformError, ValueError) as error:
        failures.append(str(error))
    finally:
        if lanes is not None:
            lanes.close(cancel=True)
        print(f"cpu_min = {blockfit.cpu_minutes():.2f}")
        print(f"runtime_min = {(time.time() - started) / 60:.2f}", flush=True)
    for failure in failures:
        print(f"budget: failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


def report(fitted):
    print(f"# channel bands {fitted['channel_bands']}, amplitude codes {fitted['amp_codes']}, "
          f"trims {fitted['trims']}", flush=True)
    print(f"# Kss {fitted['kss'] * 1e6:.4f} uA/rad at {fitted['kss_amplitude']:.3f} V and trim "
          f"{fitted['kss_trim']}, Tp/Tref {fitted['tp_share']:.4f}")
    pole = FREF * math.log(1 / max(fitted["pump_ratio"], 1e-9)) / (2 * math.pi)
    print(f"# sspump step: settled {fitted['pump_gain'] * 1e6:.3f} uA/V, slow part {fitted['pump_slow']:.3f} "
          f"at {fitted['pump_ratio']:.3f} a cycle (pole {pole / 1e6:.1f} MHz), delay "
          f"{fitted['pump_delay'] * 1e12:.1f} ps after the sample")
    print(f"# filter R1 {fitted['r1'] / 1e3:.3f} kohm, C1 {fitted['c1'] * 1e12:.2f} pF, C2 "
          f"{fitted['c2'] * 1e12:.3f} pF; load on vctrl "
          + ", ".join(f"{load * 1e15:.0f} fF (band {band}, {temp:g} C, {volts:.2f} V)"
                      for band, temp, volts, load in fitted["vctrl_loads"]))
    print("# trim gains " + " ".join(f"{gain:.3f}" for gain in fitted["trim_gains"]), flush=True)


if __name__ == "__main__":
    sys.exit(main())
