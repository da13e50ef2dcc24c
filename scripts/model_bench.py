#!/usr/bin/env python3
"""Behavioural loop: temperature ramps and relock"""

import argparse
import os
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, loop_model  # noqa: E402
from model.blockfit import (CHANNELS, COLD, FREF, HOT, BenchError, Corner, Lanes, band_row,  # noqa: E402
                            copy_spiceinit, echoed, lane_count, lock_vctrl, measure, model_ghz,
                            model_kvco, model_params, preset_for, read_presets, run_deck, save_fit,
                            trim_at, with_corner)
from scripts import logic_bench, pfd_measure  # noqa: E402

# Kept under their old names for scripts/loop_bench.py until it reads model/blockfit.py
from model.blockfit import CHORD_WINDOW, phase_step_response, rtl_trim  # noqa: E402,F401
from scripts.waveform import WaveformError  # noqa: E402

LIMITS = ROOT / "signoff" / "jersamp.limits.toml"
RELOCK_TEMP = 125.0
BLOCKS = ("window", "drift", "subsampling", "pump", "trim", "pfd", "leakage", "pulser", "divider",
          "filter", "vctrl_load")
# The relock run measures one channel, so the bands either side give the bank its shape
RELOCK_BLOCKS = tuple(block for block in BLOCKS if block != "drift") + ("neighbours",)


def own_temperature(name, limits=LIMITS):
    """Temperature of the named corner in the specification's limits file."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"corners not readable from {limits}: {error}") from error
    for corner in corners:
        if corner.get("name") == name:
            try:
                return float(corner["temp"])
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"corner {name} has no temperature in {limits}") from error
    raise BenchError(f"corner {name} is not in {limits}")


def relock_rerun(corner, folder, limits=LIMITS):
    """True for the run at 125 C that the relock rows ask of every corner. At the slow
    corner, whose own temperature is 125 C, signoff still runs it apart, in a folder
    named for the condition."""
    if corner.temp != RELOCK_TEMP:
        return False
    return own_temperature(corner.name, limits) != RELOCK_TEMP or \
        re.search(rf"_temp_{RELOCK_TEMP:g}(\.0+)?$", Path(folder).name) is not None


# The controller locks 23 us after the resume, at the end of its first count window, so
# the ramp starts 3 us after that.
RAMP_SETTLE = 26e-6
RAMP_TIME = 200e-6
COSIM = ROOT / "model" / "ctrl_cosim.sp"


def residual_start(fitted, corner, nratio, start, end):
    """Start vctrl at the band search's worst residual, on the side the drift uses up,
    and the band shift that puts the channel there."""
    band = fitted["channel_bands"][nratio]
    row = band_row(fitted, band)
    target = nratio * FREF / 1e9
    neighbours = [fitted["tuning"][min(max(band + step, 0), 15)] for step in (-1, 1)]
    steps = [abs(model_ghz(other, corner.vmid, start, corner) - model_ghz(row, corner.vmid, start, corner))
             for other in neighbours if other is not row]
    residual = max(steps) / 2 + 2 * nratio * FREF / 2048 / 1e9
    kvco = model_kvco(row, corner.vmid, start, corner) / 1e9
    drift = model_ghz(row, corner.vmid, end, corner) - model_ghz(row, corner.vmid, start, corner)
    side = 1 if drift < 0 else -1
    volts = corner.vmid + side * residual / kvco
    shift = target - model_ghz(row, volts, start, corner)
    return band, volts, shift * 1e3, residual * 1e3


def ramp_deck(fitted, corner, nratio, start, end, osdi):
    band, volts, shift_mhz, _ = residual_start(fitted, corner, nratio, start, end)
    params = model_params(fitted, corner, nratio)
    params.update(vctrl_start=volts, fshift_mhz=shift_mhz, temp_start=start, temp_end=end,
                  ramp_start=RAMP_SETTLE, ramp_time=RAMP_TIME)
    stop = RAMP_SETTLE + RAMP_TIME + 1e-6
    run = "\n".join([
        f"tran 100p {stop:.4e} 0 {logic_bench.TMAX} uic",
        f"meas tran perr_max max v(perr) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        f"meas tran perr_min min v(perr) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        f"meas tran vctrl_low min v(vctrl) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        f"meas tran vctrl_high max v(vctrl) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        "echo ramp $&perr_max $&perr_min $&vctrl_low $&vctrl_high",
    ])
    text = loop_model.render(params, fitted["tuning"], f'.include "{COSIM}"', run, osdi,
                             trim_gains=fitted["trim_gains"], leak_table=fitted.get("leak_table"))
    return with_corner(text, corner), band


def trace_entries(path, shapes):
    """(kind, time in s, integer values) of each trace line whose kind is in shapes, which
    maps a kind to its count of values; any other line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the controller's trace: {error}") from error
    entries = []
    for line in lines:
        words = line.split()
        if not words or words[0] not in shapes:
            continue
        try:
            when = float(words[1]) * 1e-9
            values = [int(word) for word in words[2:]]
        except (IndexError, ValueError) as error:
            raise BenchError(f"garbled trace line: {line}") from error
        if len(values) != shapes[words[0]]:
            raise BenchError(f"garbled trace line: {line}")
        entries.append((words[0], when, values))
    return entries


def ramp_trace(path, ramp_start):
    """Band switches after ramp_start, locked at ramp_start, and losses of lock after it."""
    entries = trace_entries(path, {"codes": 4, "flags": 4})
    bands = [(when, values[0]) for kind, when, values in entries if kind == "codes"]
    flags = [(when, values[0]) for kind, when, values in entries if kind == "flags"]
    before = [band for when, band in bands if when <= ramp_start]
    if not before:
        raise BenchError("no band was set before the ramp")
    switches, current = 0, before[-1]
    for when, band in bands:
        if when > ramp_start and band != current:
            switches += 1
            current = band
    state = [locked for when, locked in flags if when <= ramp_start]
    locked_at_start = bool(state) and state[-1] == 1
    losses, previous = 0, int(locked_at_start)
    for when, locked in flags:
        if when > ramp_start:
            losses += int(previous == 1 and locked == 0)
            previous = locked
    return switches, locked_at_start, losses


def run_ramp(fitted, corner, folder, nratio, start, end):
    name = f"ramp{nratio}_{'up' if end > start else 'down'}"
    sub = Path(folder).resolve() / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    osdi = loop_model.compile_models(sub)
    text, band = ramp_deck(fitted, corner, nratio, start, end, osdi)
    trim = trim_at(fitted, nratio, start, corner)
    code = fitted["amp_codes"][nratio]
    try:
        logic_bench.build_cosim(sub, [["channel", nratio - 16], ["codes", band, code, trim], ["resume"]])
    except logic_bench.BenchError as error:
        raise BenchError(f"{name}: {error}") from error
    try:
        output = run_deck(sub, name, text, tolerate=True, cosim=True)
        checked, _ = logic_bench.benign_reversals((sub / f"{name}.log").read_text())
        fatal = re.search(r"^(Error|ERROR)\b.*$", checked, re.M)
        if fatal:
            raise BenchError(fatal.group(0))
        perr_max, perr_min, vctrl_low, vctrl_high = echoed(output, "ramp", 1)[0]
        switches, locked, unlocked = ramp_trace(sub / "ctrl_trace.txt", RAMP_SETTLE)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from error
    return {"name": name, "switches": switches, "peak_ps": max(abs(perr_max), abs(perr_min)),
            "vctrl": (vctrl_low, vctrl_high), "unlocked": unlocked, "trim": trim, "band": band,
            "code": code, "locked": locked}


# Resume, lock, 100 us of standby with the codes and vctrl held, then wake. The lock
# after resume comes at the end of the first count window (23 us), so standby starts at
# 36 us, and a run that has not locked by then fails.
RELOCK_STANDBY = 36e-6
RELOCK_HELD = 100e-6
RELOCK_AFTER = 3e-6


def relock_trace(path, wake_from):
    """(locked before standby, relock time after the wake write in s, or None)."""
    entries = trace_entries(path, {"write": 2, "flags": 4})
    writes = [(when, *values) for kind, when, values in entries if kind == "write"]
    flags = [(when, values[0]) for kind, when, values in entries if kind == "flags"]
    wakes = [when for when, address, value in writes
             if address == logic_bench.REGISTER_CONTROL and value == 0 and when >= wake_from]
    if not wakes:
        raise BenchError("the wake was never written")
    # The harness logs a write half a clk90 cycle after the edge that takes it.
    wake = wakes[0] - logic_bench.TCLK90_NS * 1e-9 / 2
    standby = [when for when, address, value in writes
               if address == logic_bench.REGISTER_CONTROL and value == logic_bench.STANDBY]
    if not standby:
        raise BenchError("standby was never written")
    before = [locked for when, locked in flags if when <= standby[0]]
    rises = [when for when, locked in flags if locked == 1 and when > wake]
    return bool(before) and before[-1] == 1, (rises[0] - wake if rises else None)


def run_relock(fitted, corner, folder, nratio):
    """Relock time of the model with the RTL after standby at the corner's temperature."""
    name = f"relock{nratio}"
    sub = Path(folder).resolve() / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    osdi = loop_model.compile_models(sub)
    band = fitted["channel_bands"][nratio]
    # The held codes are the presets', set by a cold start at the corner's own temperature
    trim = fitted["trims"][nratio]
    code = fitted["amp_codes"][nratio]
    wake = RELOCK_STANDBY + RELOCK_HELD
    stop = wake + RELOCK_AFTER
    params = model_params(fitted, corner, nratio)
    params["vctrl_start"] = lock_vctrl(band_row(fitted, band), nratio * FREF / 1e9, corner.temp, corner)
    run = f"tran 100p {stop:.4e} 0 {logic_bench.TMAX} uic"
    text = loop_model.render(params, fitted["tuning"], f'.include "{COSIM}"', run, osdi,
                             trim_gains=fitted["trim_gains"], leak_table=fitted.get("leak_table"))
    program = [["channel", nratio - 16], ["codes", band, code, trim], ["resume"],
               ["standby", RELOCK_STANDBY * 1e6], ["wake", wake * 1e6]]
    try:
        logic_bench.build_cosim(sub, program)
        run_deck(sub, name, with_corner(text, corner), tolerate=True, cosim=True)
        checked, _ = logic_bench.benign_reversals((sub / f"{name}.log").read_text())
        fatal = re.search(r"^(Error|ERROR)\b.*$", checked, re.M)
        if fatal:
            raise BenchError(fatal.group(0))
        locked, relock = relock_trace(sub / "ctrl_trace.txt", wake)
    except (BenchError, logic_bench.BenchError) as error:
        raise BenchError(f"{name}: {error}") from error
    return {"name": name, "band": band, "code": code, "trim": trim, "locked": locked, "relock": relock,
            "limit": RELOCK_AFTER}



# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--presets", default=str(ROOT / "benches" / "presets.json"))
    args = parser.parse_args(argv)
    started = time.time()
    failures = []
    lanes = None
    try:
        corner = Corner(os.environ)
        run_folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        folder = run_folder / "model_runs"
        rerun = relock_rerun(corner, run_folder)
        channels = CHANNELS[:1] if rerun else CHANNELS
        presets = read_presets(args.presets)
        entries = {n: preset_for(presets, corner.name, n) for n in channels}
        count = lane_count()
        print(f"model: corner {corner.name}, {corner.temp:g} C, vdd {corner.vdd} V, vcc {corner.vcc} V, "
              f"{count} lanes{', relock only' if rerun else ''}", flush=True)
        lanes = Lanes(count)
        fitted = measure(corner, folder, lanes, RELOCK_BLOCKS if rerun else BLOCKS, entries, channels)
        failures = fitted["failures"]
        report_fit(fitted, corner)
        save_fit(fitted, folder / "fitted.json")
        if rerun:
            failures += relock_figures(fitted, corner, folder)
        else:
            failures += ramp_figures(fitted, corner, folder, lanes)
    except (BenchError, fit.FitError, WaveformError, pfd_measure.MeasureError, loop_model.ModelError,
            ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        failures = failures + ["stopped"]
    return finish(started, failures, lanes)


def finish(started, failures, lanes):
    """Close the lanes, print the run time and every failure; the exit status."""
    if lanes is not None:
        lanes.close(cancel=True)
    times = os.times()
    print(f"cpu_min = {(times.children_user + times.children_system) / 60:.2f}")
    print(f"runtime_min = {(time.time() - started) / 60:.2f}", flush=True)
    for failure in failures:
        if failure != "stopped":
            print(f"model: failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


def relock_figures(fitted, corner, folder):
    """relock_us of channel 27; returns the failures."""
    result = run_relock(fitted, corner, folder, 27)
    print(f"# {result['name']}: band {result['band']}, amplitude code {result['code']}, trim {result['trim']}, "
          f"standby {RELOCK_HELD * 1e6:g} us at {corner.temp:g} C", flush=True)
    failures = []
    if not result["locked"]:
        failures.append(f"{result['name']}: the loop was not locked when standby began")
    if result["relock"] is None:
        # The run ends 3 us after the wake, so the lock, if any, comes later than that.
        failures.append(f"{result['name']}: not locked {result['limit'] * 1e6:g} us after the wake")
        print(f"relock_us = {result['limit'] * 1e6:.3f}", flush=True)
    else:
        print(f"relock_us = {result['relock'] * 1e6:.3f}", flush=True)
    return failures



def ramp_figures(fitted, corner, folder, lanes):
    """Both channels, both directions; returns the failures."""
    if not COSIM.is_file():
        raise BenchError("model/ctrl_cosim.sp is missing, so the ramps cannot run")
    failures = []
    jobs = [lanes.submit(1, run_ramp, fitted, corner, folder, nratio, start, end)
            for nratio in CHANNELS for start, end in ((COLD, HOT), (HOT, COLD))]
    for result in finished(jobs, failures):
        print(f"# {result['name']}: band {result['band']}, amplitude code {result['code']}, trim "
              f"{result['trim']}, vctrl {result['vctrl'][0]:.4f} to {result['vctrl'][1]:.4f} V, locked "
              f"lost {result['unlocked']} times", flush=True)
        if not result["locked"]:
            failures.append(f"{result['name']}: the controller was not in Locked when the ramp began")
        low, high = result["vctrl"]
        if low < corner.window[0] or high > corner.window[1]:
            print(f"# {result['name']}: vctrl leaves the control window ({corner.window[0]:g} to "
                  f"{corner.window[1]:g} V), where the pumps lose their compliance, which the model "
                  f"does not limit", flush=True)
        print(f"ramp_band_switches = {result['switches']}")
        print(f"ramp_phase_error_ps = {result['peak_ps']:.4f}", flush=True)
    return failures


def finished(jobs, failures):
    """Results of the jobs in order; a job that failed adds its error to failures."""
    for job in jobs:
        try:
            yield job.result()
        except BenchError as error:
            failures.append(str(error))


def report_fit(fitted, corner):
    """Fitted parameters as comment lines."""
    print(f"# channel bands {fitted['channel_bands']}, amplitude codes {fitted['amp_codes']}, "
          f"trims {fitted['trims']}", flush=True)
    for band in sorted(fitted["amplitude"]):
        row = fitted["tuning"][band]
        print(f"# band {band}: {row['c0']:.4f} GHz at mid, {row['c1']:.3f} GHz/V, drift "
              f"{row['d1'] * 1e6:.2f} ppm/C, amplitude "
              + ", ".join(f"{value:.3f} V at {temp:g} C" for temp, value in sorted(fitted["amplitude"][band].items())))
    print(f"# Kss {fitted['kss'] * 1e6:.4f} uA/rad at {fitted['kss_amplitude']:.3f} V and trim "
          f"{fitted['kss_trim']}, clip {fitted['iclip'] * 1e6:.3f} uA, Tp/Tref {fitted['tp_share']:.4f}")
    print(f"# sspump step: slow part {fitted['pump_slow']:.3f} at {fitted['pump_ratio']:.3f} a cycle, "
          f"delay {fitted['pump_delay'] * 1e12:.1f} ps after the sample")
    print(f"# fpump up {fitted['iup'] * 1e6:.2f} uA, dn {fitted['idn'] * 1e6:.2f} uA, dead zone "
          f"{fitted['dz_up'] * 1e12:.1f} / {fitted['dz_dn'] * 1e12:.1f} ps, minimum pulse "
          f"{fitted['min_up'] * 1e12:.1f} / {fitted['min_dn'] * 1e12:.1f} ps")
    print(f"# held leakage at 125 C {fitted['leak_na']:.4f} nA out of vctrl at {fitted['leak_vctrl']:.2f} V, "
          f"of which the pumps {fitted['leak_pumps_na']:.4f} nA (oscillator in standby, both pumps held)")
    print(f"# filter R1 {fitted['r1'] / 1e3:.3f} kohm, C1 {fitted['c1'] * 1e12:.2f} pF, "
          f"C2 {fitted['c2'] * 1e12:.3f} pF, load on vctrl {fitted['vctrl_load'] * 1e15:.0f} fF")
    print("# pulser delay " + ", ".join(f"{value * 1e12:.2f} ps at {temp:g} C"
                                        for temp, value in fitted["pulser_delays"].items()))
    print("# divider delay modulo the period " + ", ".join(f"{value * 1e12:.2f} ps at {temp:g} C"
                                                         for temp, value in fitted["divider_delays"].items()))
    print("# trim gains " + " ".join(f"{gain:.3f}" for gain in fitted["trim_gains"]), flush=True)


if __name__ == "__main__":
    sys.exit(main())
