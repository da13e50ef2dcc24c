#!/usr/bin/env python3
"""Sub-sampling path figures from the spur bench's runs on the oscillator's tank"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import osc_cal  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
WINDOW = (2, 6)
BEAT_WINDOW = (1, 5)
SETTLING_RATIO = 0.9
PULSE_SLACK = 100e-12
FINE_STEP = 0.3
CURRENT = "i(vmeter)"
CALIBRATED_AMPLITUDE = 0.5
COLUMNS = ("time", CURRENT, "v(vs_p)", "v(vs_n)", "v(samp)", "v(pulse)", "v(ref_in)", "v(vctrl)",
           "v(tank_p)", "v(tank_n)")


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] on a non-uniform time grid."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise WaveformError(f"window {t0:.4g} to {t1:.4g} s is outside the run")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    values = np.interp(grid, t, v)
    return np.trapezoid(values, grid) / (t1 - t0)


def settled_mean(t, v, tref, first, last):
    """Mean of v once settled, from its means over cycles first to last - 1.

    The pump's mirrors approach their running current with one slow pole, so the cycle
    means approach it geometrically; the rest of the approach is added from the ratio of
    successive steps.
    """
    if last - first < 3:
        raise WaveformError("the settling fit needs three or more cycles")
    means = np.array([window_mean(t, v, cycle * tref, (cycle + 1) * tref)
                      for cycle in range(first, last)])
    steps = np.diff(means)
    power = float(np.dot(steps[:-1], steps[:-1]))
    ratio = float(np.dot(steps[1:], steps[:-1])) / power if power > 0 else 0.0
    ratio = min(max(ratio, 0.0), SETTLING_RATIO)
    return float(means[-1] + steps[-1] * ratio / (1 - ratio))


def tone(t, v, freq, t0, t1):
    """Peak phasor of v at freq over [t0, t1], fitted together with a straight-line drift."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise WaveformError("the tone window must hold whole periods")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 8 * round(periods):
        raise WaveformError("too few points in the tone window")
    grid = t[inside]
    angle = 2 * np.pi * freq * grid
    basis = np.column_stack((np.ones_like(grid), grid - grid[0], np.cos(angle), np.sin(angle)))
    weight = np.sqrt(np.gradient(grid))
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], v[inside] * weight, rcond=None)
    return coefficients[2] - 1j * coefficients[3]


def sinusoid(phases_deg, values):
    """Least-squares c, a, b of c + a cos(phase) + b sin(phase)."""
    phases = np.radians(np.asarray(phases_deg, dtype=float))
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.size != values.size:
        raise ValueError("a sinusoid needs three or more phases, one value each")
    basis = np.column_stack((np.ones_like(phases), np.cos(phases), np.sin(phases)))
    (c, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return c, a, b


def detector_line(held, currents):
    """Slope (A/V) and offset (A) of the mean pump current against the held difference."""
    held = np.asarray(held, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if held.size < 2 or held.size != currents.size or np.ptp(held) <= 0:
        raise ValueError("the line needs two or more runs with different held values")
    slope, offset = np.polyfit(held, currents, 1)
    if not slope < 0:
        raise ValueError("the current does not fall as the held difference rises")
    return float(slope), float(offset)


def rising_phase(c, a, b, level):
    """Phase (rad) where c + a cos + b sin rises through level."""
    amplitude = math.hypot(a, b)
    if amplitude == 0 or abs(level - c) >= amplitude:
        raise ValueError("the held difference never reaches the lock level")
    return wrap(math.atan2(b, a) - math.acos((level - c) / amplitude))


def high_widths(t, v, level):
    """Durations of every complete high interval of v."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise WaveformError("no complete high interval")
    return np.array(widths)


def wrap(angle):
    """Angle folded into [-pi, pi]."""
    return math.remainder(angle, 2 * math.pi)


def fall_phases(t, tank, samp, t0, t1):
    """Tank phase at each samp fall inside [t0, t1], those falls, and the carrier.

    The phase is counted from the tank's rising zero crossing before each fall, in radians
    of the local carrier period, in [0, 2 pi). The carrier is counted over the whole window,
    because each sampling edge stretches the period around it.
    """
    level = 0.5 * np.max(samp)
    falls = crossings(t, samp, level, "fall")
    falls = falls[(falls >= t0) & (falls <= t1)]
    zeros = crossings(t, tank, 0.0, "rise")
    angles, kept = [], []
    for fall in falls:
        before = zeros[zeros <= fall]
        after = zeros[zeros > fall]
        if not before.size or not after.size:
            continue
        period = after[0] - before[-1]
        kept.append(fall)
        angles.append(2 * np.pi * (fall - before[-1]) / period)
    if not angles:
        raise WaveformError("no sampling edge inside the window falls between two tank crossings")
    counted = zeros[(zeros >= t0) & (zeros <= t1)]
    if counted.size < 2:
        raise WaveformError("the tank crosses zero fewer than twice inside the window")
    return np.array(angles), np.array(kept), (counted.size - 1) / float(counted[-1] - counted[0])


def sampling_phase(t, tank, samp, t0, t1):
    """Tank phase at the samp falls inside [t0, t1], averaged on the circle and returned in
    (-pi, pi], with those falls and the carrier."""
    angles, falls, fosc = fall_phases(t, tank, samp, t0, t1)
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(mean), falls, fosc


def fall_delay(ref_falls, samp_falls):
    """Mean delay from each samp fall back to the ref_in fall before it."""
    delays = []
    for edge in samp_falls:
        earlier = ref_falls[ref_falls < edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if not delays:
        raise WaveformError("no sampling edge follows a reference edge")
    return float(np.mean(delays))


def held_after(data, falls):
    """vs_p - vs_n at the middle of the pump pulse that starts at each samp fall."""
    t = data["time"]
    level = 0.5 * np.max(data["v(pulse)"])
    rises = crossings(t, data["v(pulse)"], level, "rise")
    ends = crossings(t, data["v(pulse)"], level, "fall")
    difference = data["v(vs_p)"] - data["v(vs_n)"]
    values = []
    for fall in falls:
        if not rises.size:
            break
        rise = rises[np.argmin(np.abs(rises - fall))]
        later = ends[ends > rise]
        if abs(rise - fall) > PULSE_SLACK or not later.size:
            raise WaveformError("a sampling edge has no pump pulse beside it")
        values.append(float(np.interp(0.5 * (rise + later[0]), t, difference)))
    if len(values) != len(falls):
        raise WaveformError("no pump pulse in the run")
    return np.array(values)


def held_difference(data, t0, t1):
    """Mean of vs_p - vs_n at the middle of each pump pulse inside [t0, t1]."""
    t = data["time"]
    level = 0.5 * np.max(data["v(pulse)"])
    rises = crossings(t, data["v(pulse)"], level, "rise")
    falls = crossings(t, data["v(pulse)"], level, "fall")
    middles = []
    for rise in rises[(rises >= t0) & (rises < t1)]:
        later = falls[falls > rise]
        if later.size and later[0] <= t1:
            middles.append(0.5 * (rise + later[0]))
    if not middles:
        raise WaveformError("no pump pulse inside the window")
    difference = data["v(vs_p)"] - data["v(vs_n)"]
    return float(np.mean(np.interp(middles, t, difference)))


def load(path):
    data = read_wrdata(path)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return data


class Run:
    """One phase run: its sampling phase, mean pump current and held difference."""

    def __init__(self, path, tref, window=WINDOW):
        data = load(path)
        self.data = data
        t0, t1 = window[0] * tref, window[1] * tref
        self.window = (t0, t1)
        t = data["time"]
        tank = data["v(tank_p)"] - data["v(tank_n)"]
        self.phase, self.falls, self.fosc = sampling_phase(t, tank, data["v(samp)"], t0, t1)
        self.current = settled_mean(t, data[CURRENT], tref, *window)
        inside = (t >= t0) & (t <= t1)
        self.tank_amplitude = 0.5 * float(np.ptp(tank[inside]))
        vdd = np.max(data["v(samp)"])
        ref_falls = crossings(t, data["v(ref_in)"], 0.5 * vdd, "fall")
        self.delay = fall_delay(ref_falls, self.falls)


class Beat:
    """The beat run: a reference slightly off the carrier's 27th, so each cycle samples the
    tank at another phase; per cycle its phase and held difference."""

    def __init__(self, path, fref, window=BEAT_WINDOW):
        data = load(path)
        self.data = data
        tref = 1 / fref
        self.window = (window[0] * tref, window[1] * tref)
        t = data["time"]
        tank = data["v(tank_p)"] - data["v(tank_n)"]
        self.phases, self.falls, self.fosc = fall_phases(t, tank, data["v(samp)"], *self.window)
        if self.phases.size < 3:
            raise WaveformError("the beat run holds fewer than three sampling edges")
        self.held = held_after(data, self.falls)
        inside = (t >= self.window[0]) & (t <= self.window[1])
        self.tank_amplitude = 0.5 * float(np.ptp(tank[inside]))
        zeros = crossings(t, tank, 0.0, "rise")
        self.zero = float(zeros[zeros <= self.window[1]][-1])
        vdd = np.max(data["v(samp)"])
        ref_falls = crossings(t, data["v(ref_in)"], 0.5 * vdd, "fall")
        self.delay = fall_delay(ref_falls, self.falls)


def plan(beat, step=FINE_STEP):
    """Reference and delays of the two fine runs from the beat run.

    With the reference at exactly the carrier over 27, every samp fall sees the tank at one
    phase; it is placed at the held difference's rising zero, step either side.
    """
    c, a, b = sinusoid(np.degrees(beat.phases), beat.held)
    zero = rising_phase(c, a, b, 0.0)
    fref = beat.fosc / 27
    # the first samp fall of a fine run comes at delay + tref / 2 + the pulser's delay
    base = beat.fosc * (0.5 / fref + beat.delay - beat.zero)
    delays = []
    for target in (zero - step, zero + step):
        cycles = (target / (2 * np.pi) - base) % 1.0
        delays.append(cycles / beat.fosc)
    return {"fosc": beat.fosc, "fref": fref, "delay_m": delays[0], "delay_p": delays[1]}


def plan_script(result):
    """ngspice script that sets the fine runs' reference and delays."""
    return "\n".join([
        "*ng_script",
        f"set fosc_v = {result['fosc']:.10g}",
        f"set fref_v = {result['fref']:.10g}",
        f"set delay_m = {result['delay_m']:.6g}",
        f"set delay_p = {result['delay_p']:.6g}",
        "set planned = 1",
        ""])


def figures(coarse, fine, fref=FREF, kvco=None, r1=None, window=WINDOW):
    """All figures from phase runs alone, every one live at the carrier's 27th; returns
    (figures, errors)."""
    runs, errors = [], []
    for path in dict.fromkeys(list(coarse) + list(fine)):
        try:
            runs.append(Run(path, 1 / fref, window))
        except (WaveformError, ValueError) as error:
            errors.append(f"{path}: {error}")
    if errors:
        return {}, errors
    return measure(runs, None, fref, kvco, r1)


def beat_figures(beat, fine, fref, beat_fref, kvco=None, r1=None, window=WINDOW):
    """All figures from the beat run and the two fine runs; returns (figures, errors)."""
    runs, errors, swept = [], [], None
    try:
        swept = Beat(beat, beat_fref)
    except (WaveformError, ValueError) as error:
        errors.append(f"{beat}: {error}")
    for path in fine:
        try:
            runs.append(Run(path, 1 / fref, window))
        except (WaveformError, ValueError) as error:
            errors.append(f"{path}: {error}")
    if errors:
        return {}, errors
    return measure(runs, swept, fref, kvco, r1)


def measure(runs, swept, fref, kvco, r1):
    """Figures from the live runs at the carrier's 27th and, if given, the beat run's
    samples, which join the held sinusoid only."""
    tref = 1 / fref
    results, errors = {}, []

    def attempt(name, compute):
        try:
            results[name] = compute()
        except (WaveformError, ValueError, ZeroDivisionError) as error:
            errors.append(f"{name}: {error}")

    lock = {}

    def tank():
        amplitudes = [run.tank_amplitude for run in runs]
        if swept is not None:
            amplitudes.append(swept.tank_amplitude)
        return float(np.mean(amplitudes))

    def held():
        for run in runs:
            run.held = held_difference(run.data, *run.window)
        phases = [run.phase for run in runs]
        values = [run.held for run in runs]
        if swept is not None:
            phases += list(swept.phases)
            values += list(swept.held)
        lock["held"] = sinusoid(np.degrees(phases), values)
        return math.hypot(*lock["held"][1:])

    # The sampler pulls the free-running tank toward some phases, so a run's phase is
    # measured, not set. The lock lies where the current line crosses zero on the rising
    # side of the held sinusoid.
    def gain():
        slope, offset = detector_line([run.held for run in runs], [run.current for run in runs])
        c, a, b = lock["held"]
        level = -offset / slope
        phase = rising_phase(c, a, b, level)
        lock.update(phase=phase, level=level, zero=rising_phase(c, a, b, 0.0))
        rise = -a * math.sin(phase) + b * math.cos(phase)
        return -slope * rise * 1e6

    def carrier():
        return float(np.mean([run.fosc for run in runs]))

    def delay():
        mean = float(np.mean([run.delay for run in runs]))
        return (mean - wrap(lock["phase"]) / (2 * np.pi * carrier())) * 1e12

    def pulse_ratio():
        widths = []
        for run in runs:
            data = run.data
            level = 0.5 * np.max(data["v(samp)"])
            inside = data["time"] >= run.window[0]
            widths.extend(high_widths(data["time"][inside], data["v(pulse)"][inside], level))
        return float(np.mean(widths)) / tref

    def offset():
        return wrap(lock["phase"] - lock["zero"]) / (2 * np.pi * carrier()) * 1e12

    def ripple():
        nearest = sorted(runs, key=lambda run: abs(run.held - lock["level"]))[:2]
        first, second = nearest
        if first.held == second.held:
            raise ValueError("two runs with the same held difference")
        share = (lock["level"] - first.held) / (second.held - first.held)
        phasors = [tone(run.data["time"], run.data["v(vctrl)"], fref, *run.window)
                   for run in nearest]
        return abs(phasors[0] + share * (phasors[1] - phasors[0])) * 1e3

    attempt("tank_amp_v", tank)
    attempt("amp_v", held)
    if "held" in lock:
        attempt("kss_ua_per_rad", gain)
    attempt("tp_ratio", pulse_ratio)
    if "phase" in lock:
        attempt("lock_delay_ps", delay)
        attempt("ripple_mv", ripple)
        attempt("static_offset_ps", offset)
    if "amp_v" in results and "tank_amp_v" in results:
        results["held_share"] = results["amp_v"] / results["tank_amp_v"]
    if "kss_ua_per_rad" in results and "tank_amp_v" in results:
        results["kss_cal_ua_per_rad"] = (results["kss_ua_per_rad"] * CALIBRATED_AMPLITUDE
                                         / results["tank_amp_v"])
    if r1 is not None and all(name in results for name in ("kss_ua_per_rad", "amp_v", "tp_ratio")):
        results["gm_r1"] = (results["kss_ua_per_rad"] * 1e-6 * r1
                            / (results["amp_v"] * results["tp_ratio"]))
    if kvco is not None and "ripple_mv" in results:
        def spur():
            if kvco <= 0:
                raise ValueError("Kvco must be positive")
            return 20 * math.log10(kvco * results["ripple_mv"] * 1e-3 / (2 * fref))
        attempt("ref_spur_dbc", spur)
    return results, errors


def deck_header(text, netlist="cells.spice"):
    """Corner lines of a run deck: everything above its include of the cell netlist."""
    include = re.compile(r'^\.include\s+"?' + re.escape(netlist) + r'"?\s*$', re.IGNORECASE)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if include.match(line.strip()):
            header = [line for line in lines[:index] if line.strip()]
            if not any(line.lower().startswith(".lib") for line in header):
                raise ValueError("the deck's header holds no model library")
            return "\n".join(header) + "\n"
    raise ValueError(f"the deck does not include {netlist}")


def control_script(result):
    """ngspice script that sets the calibration as variables for the deck to source."""
    return "\n".join([
        "*ng_script",
        f"set amp_v = {int(result['code'])}",
        f"set cal_peak_v = {result['amp_v']:.6g}",
        f"set cal_freq_ghz = {result['freq_ghz']:.6g}",
        f"set cal_hi = {1 if result['amp_hi'] else 0}",
        ""])


def calibrate_main(argv):
    """Amplitude calibration of the spur bench's oscillator, as the controller runs it."""
    parser = argparse.ArgumentParser(prog="spur.py calibrate", description=calibrate_main.__doc__)
    parser.add_argument("--deck", required=True, help="the running deck, for its corner lines")
    parser.add_argument("--netlist", required=True, help="the cell netlist that the deck includes")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--script", required=True, help="ngspice script to write")
    args = parser.parse_args(argv)
    print(f"spur: calibrating the amplitude in band {args.band} at {args.vctrl:.4g} V",
          file=sys.stderr)
    script = Path(args.script)
    script.unlink(missing_ok=True)
    try:
        header = deck_header(Path(args.deck).read_text(), Path(args.netlist).name)
        folder = script.parent.resolve() / "spur_cal"
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.sp"
        header_path.write_text(header)
        result = osc_cal.calibrate(header_path, Path(args.netlist).resolve(), args.band,
                                   args.vctrl, workdir=folder)
    except (OSError, ValueError, osc_cal.CalibrationError) as error:
        print(f"spur: calibration failed: {error}", file=sys.stderr)
        return 1
    for step in result["steps"]:
        print(f"spur: code {step['code']}: {step['amp_v']:.4f} V, amp_hi {int(step['amp_hi'])}",
              file=sys.stderr)
    script.write_text(control_script(result))
    return 0


def plan_main(argv):
    """Reference and delays of the fine runs from the beat run."""
    parser = argparse.ArgumentParser(prog="spur.py plan", description=plan_main.__doc__)
    parser.add_argument("--beat", required=True, help="the beat run's wrdata file")
    parser.add_argument("--beat-fref", type=float, required=True, help="its reference in Hz")
    parser.add_argument("--script", required=True, help="ngspice script to write")
    args = parser.parse_args(argv)
    print("spur: placing the fine runs from the beat run", file=sys.stderr)
    script = Path(args.script)
    script.unlink(missing_ok=True)
    try:
        result = plan(Beat(args.beat, args.beat_fref))
    except (WaveformError, ValueError) as error:
        print(f"spur: no plan: {error}", file=sys.stderr)
        return 1
    print(f"spur: carrier {result['fosc']:.6g} Hz, delays {result['delay_m']:.4g} and "
          f"{result['delay_p']:.4g} s", file=sys.stderr)
    script.write_text(plan_script(result))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["calibrate"]:
        return calibrate_main(argv[1:])
    if argv[:1] == ["plan"]:
        return plan_main(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fref", type=float, default=FREF,
                        help="reference frequency of the fine runs in Hz")
    parser.add_argument("--beat-fref", type=float, required=True,
                        help="reference frequency of the beat run in Hz")
    parser.add_argument("--kvco", type=float, help="oscillator gain in Hz/V at the channel")
    parser.add_argument("--r1", type=float, help="R1 at the corner in ohm")
    parser.add_argument("--beat", required=True, help="the beat run")
    parser.add_argument("--fine", nargs=2, required=True, help="two runs either side of the lock")
    parser.add_argument("--window", nargs=2, type=int, default=WINDOW,
                        help="first and last reference cycle of the fine runs' window")
    args = parser.parse_args(argv)
    print("spur: reading the sub-sampling runs", file=sys.stderr)
    if len(set(args.fine)) < 2:
        print("spur: the fine runs must be two different files", file=sys.stderr)
        return 1
    if args.kvco is None:
        print("spur: no Kvco, so no reference spur", file=sys.stderr)
        return 1
    if not 0 <= args.window[0] < args.window[1]:
        print("spur: the window must run forward from cycle 0 or later", file=sys.stderr)
        return 1
    results, errors = beat_figures(args.beat, args.fine, args.fref, args.beat_fref, args.kvco,
                                   args.r1, tuple(args.window))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"spur: failed {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
