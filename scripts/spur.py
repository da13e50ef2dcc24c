#!/usr/bin/env python3
"""Sub-sampling path figures from the spur bench's transient runs"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

TREF = 1 / 720e6
FOSC = 27 * 720e6
WINDOW = (4, 8)
CURRENT = "i(vmeter)"


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] on a non-uniform time grid."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise WaveformError(f"window {t0:.4g} to {t1:.4g} s is outside the run")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    values = np.interp(grid, t, v)
    return np.trapezoid(values, grid) / (t1 - t0)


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


def lock_crossing(phase_a, current_a, phase_b, current_b):
    """Lock phase (rad) and gain (A/rad) where the current into vctrl falls through zero."""
    if phase_a == phase_b:
        raise ValueError("the two phases are equal")
    if phase_a > phase_b:
        phase_a, current_a, phase_b, current_b = phase_b, current_b, phase_a, current_a
    if not current_a > 0 > current_b:
        raise ValueError("the current does not fall through zero between the two phases")
    gain = (current_a - current_b) / (phase_b - phase_a)
    return phase_a + current_a / gain, gain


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


def lock_delay(ref_falls, samp_falls, phase, fosc):
    """Delay from each ref_in fall to the tank's rising zero crossing nearest the sampling edge.

    The tank difference is sin(2 pi fosc t + phase), so its rising zero crossings sit at
    (k - phase / 2 pi) / fosc. The effective sampling instant lies within a few ps of the
    samp fall, far less than half a carrier period, which makes the nearest crossing the
    lock point.
    """
    delays = []
    for edge in samp_falls:
        earlier = ref_falls[ref_falls < edge]
        if not earlier.size:
            continue
        k = np.round(edge * fosc + phase / (2 * np.pi))
        crossing = (k - phase / (2 * np.pi)) / fosc
        delays.append(crossing - earlier[-1])
    if not delays:
        raise WaveformError("no sampling edge follows a reference edge")
    return float(np.mean(delays))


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
    needed = ("time", CURRENT, "v(vs_p)", "v(vs_n)", "v(samp)", "v(pulse)", "v(ref_in)", "v(vctrl)")
    missing = [name for name in needed if name not in data]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return data


def figures(coarse, fine, tref=TREF, fosc=FOSC):
    """All figures from (phase in degrees, path) pairs; returns (figures, errors)."""
    t0, t1 = WINDOW[0] * tref, WINDOW[1] * tref
    results, errors = {}, []

    def attempt(name, compute):
        try:
            results[name] = compute()
        except (WaveformError, ValueError) as error:
            errors.append(f"{name}: {error}")

    runs = {}
    for phase, path in list(coarse) + list(fine):
        try:
            runs[path] = load(path)
        except WaveformError as error:
            errors.append(str(error))
    if errors:
        return results, errors

    def mean_current(path):
        data = runs[path]
        return window_mean(data["time"], data[CURRENT], t0, t1)

    def amplitude():
        phases = [phase for phase, _ in coarse]
        held = [held_difference(runs[path], t0, t1) for _, path in coarse]
        _, a, b = sinusoid(phases, held)
        return math.hypot(a, b)

    (phase_m, path_m), (phase_p, path_p) = fine
    lock = {}

    def gain():
        phase, slope = lock_crossing(math.radians(phase_m), mean_current(path_m),
                                     math.radians(phase_p), mean_current(path_p))
        lock["phase"] = phase
        return slope * 1e6

    def delay():
        data = runs[path_m]
        vdd = np.max(data["v(samp)"])
        ref_falls = crossings(data["time"], data["v(ref_in)"], 0.5 * vdd, "fall")
        samp_falls = crossings(data["time"], data["v(samp)"], 0.5 * vdd, "fall")
        samp_falls = samp_falls[(samp_falls >= t0) & (samp_falls <= t1)]
        return lock_delay(ref_falls, samp_falls, lock["phase"], fosc) * 1e12

    def pulse_ratio():
        widths = []
        for path in (path_m, path_p):
            data = runs[path]
            level = 0.5 * np.max(data["v(samp)"])
            inside = data["time"] >= t0
            widths.extend(high_widths(data["time"][inside], data["v(pulse)"][inside], level))
        return float(np.mean(widths)) / tref

    def ripple():
        phasors = [tone(runs[path]["time"], runs[path]["v(vctrl)"], 1 / tref, t0, t1)
                   for path in (path_m, path_p)]
        share = (lock["phase"] - math.radians(phase_m)) / math.radians(phase_p - phase_m)
        return abs(phasors[0] + share * (phasors[1] - phasors[0])) * 1e3

    attempt("amp_v", amplitude)
    attempt("kss_ua_per_rad", gain)
    attempt("tp_ratio", pulse_ratio)
    if "phase" in lock:
        attempt("lock_delay_ps", delay)
        attempt("ripple_mv", ripple)
    return results, errors


def pairs(values):
    if len(values) % 2:
        raise ValueError("expected phase and file pairs")
    return [(float(values[k]), values[k + 1]) for k in range(0, len(values), 2)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--coarse", nargs="+", required=True, help="phase (deg) and file, three or more")
    parser.add_argument("--fine", nargs=4, required=True, help="two phases (deg) and files either side of lock")
    args = parser.parse_args(argv)
    print("spur: reading the sub-sampling runs", file=sys.stderr)
    try:
        coarse, fine = pairs(args.coarse), pairs(args.fine)
    except ValueError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    results, errors = figures(coarse, fine)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"spur: failed {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
