#!/usr/bin/env python3
"""Reference spur and sub-sampling gain on the oscillator's own tank"""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import osc_cal  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
NRATIO = 27
WINDOW = (2, 6)
BEAT_WINDOW = (1, 5)
SETTLING_RATIO = 0.9
PULSE_SLACK = 100e-12
FINE_STEP = 0.3
CURRENT = "i(vmeter)"
CALIBRATED_AMPLITUDE = 0.5
COLUMNS = ("time", CURRENT, "v(vs_p)", "v(vs_n)", "v(samp)", "v(pulse)", "v(ref_in)", "v(vctrl)",
           "v(tank_p)", "v(tank_n)")
EXTRA_COLUMNS = ("i(vr1)", "v(vdd)")

PRESETS = ROOT / "benches" / "presets.json"
CONTROL_WINDOW = (0.25, 0.89)

# Every run steps at 2 ps, as the loop bench does, so Kvco, the lock point and Kss hold
# at the loop's own step.
STEP = 2e-12

# Kvco comes from a chord 50 mV either side of the preset's vctrl. Each tuning run is
# read over its second reference cycle, because the kick leaves the tank's swing about
# 10 % high and its frequency about 12 MHz high, which falls to about 2 MHz by then. A
# whole cycle lets the fit take out the sampler's pull at the reference rate.
CHORD = 0.05
TUNE_FROM = 1 / FREF
TUNE_STOP = 2 / FREF + 20e-12

# The beat run's reference sits a quarter cycle a period off the channel's 27th.
BEAT_RATIO = 27.25
BEAT_CYCLES = 5.5

# The fine runs hold six reference cycles; the pump's mirrors settle over the first two.
FINE_CYCLES = 6
HARMONICS = (1, 2)


class BenchError(RuntimeError):
    pass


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


def figures(coarse, fine, fref=FREF, r1=None, window=WINDOW):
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
    return measure(runs, None, fref, r1)


def beat_figures(beat, fine, fref, beat_fref, r1=None, window=WINDOW):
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
    return measure(runs, swept, fref, r1)


def measure(runs, swept, fref, r1):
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

    attempt("tank_amp_v", tank)
    attempt("amp_v", held)
    if "held" in lock:
        attempt("kss_ua_per_rad", gain)
    attempt("tp_ratio", pulse_ratio)
    if "phase" in lock:
        attempt("lock_delay_ps", delay)
        attempt("static_offset_ps", offset)
    if "amp_v" in results and "tank_amp_v" in results:
        results["held_share"] = results["amp_v"] / results["tank_amp_v"]
    if "kss_ua_per_rad" in results and "tank_amp_v" in results:
        results["kss_cal_ua_per_rad"] = (results["kss_ua_per_rad"] * CALIBRATED_AMPLITUDE
                                         / results["tank_amp_v"])
    if r1 is not None and all(name in results for name in ("kss_ua_per_rad", "amp_v", "tp_ratio")):
        results["gm_r1"] = (results["kss_ua_per_rad"] * 1e-6 * r1
                            / (results["amp_v"] * results["tp_ratio"]))
    return results, errors


def zero_crossings(t, v, t0, t1):
    """Rising and falling zero crossings of v inside [t0, t1] in time order, and a flag
    that marks the falling ones."""
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    times = np.concatenate((rises, falls))
    falling = np.concatenate((np.zeros(rises.size, dtype=bool), np.ones(falls.size, dtype=bool)))
    order = np.argsort(times, kind="stable")
    times, falling = times[order], falling[order]
    inside = (times >= t0) & (times <= t1)
    times, falling = times[inside], falling[inside]
    if times.size < 16:
        raise WaveformError("fewer than 16 zero crossings inside the window")
    if np.any(falling[1:] == falling[:-1]):
        raise WaveformError("the zero crossings do not alternate between rising and falling")
    return times, falling


def phase_tones(times, falling, fref, t0, t1, harmonics=HARMONICS):
    """Carrier and excess-phase tones of a train of zero crossings.

    The crossing times are fitted to a line in their half-cycle count, a step for the
    falling ones, and a cosine and a sine at each harmonic of fref. A crossing that comes
    late is a lagging phase, so each tone is the peak phasor P of the excess phase,
    phi(t) = Re(P exp(j 2 pi h fref t)) in radians.
    """
    periods = (t1 - t0) * fref
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise WaveformError("the crossing window must hold whole reference periods")
    times = np.asarray(times, dtype=float)
    falling = np.asarray(falling, dtype=bool)
    if times.shape != falling.shape:
        raise WaveformError("one edge flag is needed for every crossing")
    count = np.arange(times.size, dtype=float)
    columns = [np.ones_like(times), count, falling.astype(float)]
    for harmonic in harmonics:
        angle = 2 * np.pi * harmonic * fref * times
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if times.size < 4 * basis.shape[1]:
        raise WaveformError("too few crossings for the phase fit")
    origin = times[0]
    coefficients, *_ = np.linalg.lstsq(basis, times - origin, rcond=None)
    if not coefficients[1] > 0:
        raise WaveformError("the crossings do not advance in time")
    fosc = 0.5 / coefficients[1]
    tones = {}
    for index, harmonic in enumerate(harmonics):
        cosine, sine = coefficients[3 + 2 * index], coefficients[4 + 2 * index]
        tones[harmonic] = complex(-2 * np.pi * fosc * (cosine - 1j * sine))
    residual = times - origin - basis @ coefficients
    return {"fosc": float(fosc), "tones": tones,
            "residual_s": float(np.sqrt(np.mean(residual ** 2)))}


def tank_tones(data, fref, t0, t1):
    """Phase tones of the differential tank, both edges, over [t0, t1]."""
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    times, falling = zero_crossings(data["time"], tank, t0, t1)
    return phase_tones(times, falling, fref, t0, t1)


def sideband_dbc(beta):
    """Narrow-band PM: each sideband of a peak phase deviation beta is beta / 2."""
    if not beta > 0:
        raise ValueError("no phase modulation to express in dBc")
    return 20 * math.log10(beta / 2)


def spur_figures(runs, fref, kvco):
    """Both spur paths from the live fine runs, each share the larger of the runs.

    The direct share is the tank's own phase tone at fref. The ripple share is the filter
    node's fundamental times Kvco, a peak phase of Kvco V / fref. The two are summed as
    magnitudes, a bound on their sum at any relative phase.
    """
    if not kvco > 0:
        raise ValueError("Kvco must be positive")
    if len(runs) < 1:
        raise ValueError("no fine run to read the spur from")
    direct, second, ripple = [], [], []
    for run in runs:
        fit = tank_tones(run.data, fref, *run.window)
        direct.append(abs(fit["tones"][1]))
        second.append(abs(fit["tones"][2]))
        ripple.append(abs(tone(run.data["time"], run.data["v(vctrl)"], fref, *run.window)))
    beta_direct = max(direct)
    beta_ripple = kvco * max(ripple) / fref
    return {"spur_direct_dbc": sideband_dbc(beta_direct),
            "spur_direct_2fref_dbc": sideband_dbc(max(second)),
            "ripple_mv": max(ripple) * 1e3,
            "spur_ripple_dbc": sideband_dbc(beta_ripple),
            "ref_spur_dbc": sideband_dbc(beta_direct + beta_ripple)}


def all_figures(beat, fine, fref, beat_fref, kvco, r1=None, window=WINDOW):
    """Sub-sampling figures and both spur shares from the beat and fine runs; returns
    (figures, errors)."""
    results, errors = beat_figures(beat, fine, fref, beat_fref, r1, window)
    if errors:
        return results, errors
    try:
        runs = [Run(path, 1 / fref, window) for path in fine]
        results.update(spur_figures(runs, fref, kvco))
    except (WaveformError, ValueError) as error:
        errors.append(f"spur: {error}")
    return results, errors


def read_presets(path, corner, nratio=NRATIO):
    """Band, amplitude code, trim code and lock vctrl of one corner and channel."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the presets in {path}: {error}") from error
    key = f"{corner} {nratio}"
    entry = table.get(key) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise BenchError(f"{Path(path).name} holds no presets for {key!r}")
    preset = {"band": entry.get("band"), "amp": entry.get("amp"),
              "trim": entry.get("trim"), "vctrl": entry.get("vctrl")}
    for name, top in (("band", 15), ("amp", 7), ("trim", 15)):
        value = preset[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise BenchError(f"preset {key!r}: {name} {value!r} is not a code from 0 to {top}")
    value = preset["vctrl"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"preset {key!r}: vctrl {value!r} is not a voltage")
    low, high = CONTROL_WINDOW
    if not low <= value <= high:
        raise BenchError(f"preset {key!r}: vctrl {value} V lies outside the control window "
                         f"{low} to {high} V")
    preset["vctrl"] = float(value)
    return preset


def tuning_frequency(data, fref=FREF, start=TUNE_FROM):
    """Carrier of a held run over one reference cycle from start."""
    stop = start + 1 / fref
    if data["time"][-1] < stop:
        raise WaveformError(f"the run ends at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return tank_tones(data, fref, start, stop)["fosc"]


def lock_point(levels, frequencies, fchannel=NRATIO * FREF, window=CONTROL_WINDOW):
    """Kvco (Hz/V) of a chord and the vctrl where it reaches the channel, which must lie
    inside the control window."""
    if len(levels) != 2 or len(frequencies) != 2:
        raise BenchError("the chord needs exactly two tuning runs")
    (low, f_low), (high, f_high) = sorted(zip(levels, frequencies))
    if not high > low:
        raise BenchError("the tuning runs sit at one vctrl")
    kvco = (f_high - f_low) / (high - low)
    if not kvco > 1e8:
        raise BenchError(f"the oscillator does not tune: {kvco / 1e9:.3g} GHz/V between "
                         f"{low} and {high} V")
    vlock = low + (fchannel - f_low) / kvco
    if not window[0] <= vlock <= window[1]:
        raise BenchError(f"the channel lies at vctrl {vlock:.3f} V, outside the control window "
                         f"{window[0]} to {window[1]} V, so the preset no longer holds")
    return kvco, vlock


class Bench:
    """The bench's runs at one corner, at the corner's preset codes."""

    def __init__(self, folder, header, netlist, corner, presets=PRESETS):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for name, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise BenchError(f"the {name} {path} is missing")
        self.corner = corner
        self.preset = read_presets(presets, corner)
        self.template = (ROOT / "benches" / "spur.sp").read_text()
        self.cpu_seconds = 0.0

    def deck_text(self, runs):
        """One deck for the runs in order; the first sets the deck's parameters and each
        later one alters them and resets."""
        first = runs[0]["params"]
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT,
                  "BAND": self.preset["band"], "AMP": self.preset["amp"],
                  "TRIM": self.preset["trim"], "FREF": f"{first['fref']:.10g}",
                  "DELAY": f"{first['delay']:.6g}", "HELD": first["held"],
                  "VTUNE": f"{first['vtune']:.6g}"}
        lines = []
        for index, run in enumerate(runs):
            if index:
                for name, value in run["params"].items():
                    lines.append(f"alterparam {name} = {value:.10g}")
                lines.append("reset")
            lines += [f"tran {STEP:.3g} {run['stop']:.6g} 0 {STEP:.3g}",
                      f"wrdata {run['name']}.txt " + " ".join(COLUMNS[1:] + EXTRA_COLUMNS),
                      "destroy all"]
        text = self.template
        for name, value in {**fields, "RUNS": "\n".join(lines)}.items():
            text = text.replace(f"@{name}@", str(value))
        return text

    def simulate(self, name, runs):
        """Run one deck and return each run's data, checked to its stop time."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck_text(runs))
        for run in runs:
            (self.folder / f"{run['name']}.txt").unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    capture_output=True, text=True,
                                    env=osc_cal.spice_environment())
        except FileNotFoundError as error:
            raise BenchError("ngspice is not installed") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += seconds
        output = result.stdout + result.stderr
        log = self.folder / f"{name}.log"
        log.write_text(output)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} in {name} (see {log})")
        if "spur runs done" not in result.stdout:
            raise BenchError(f"{name} stopped before its end (see {log})")
        for line in output.splitlines():
            lowered = line.strip().lower()
            if lowered.startswith("error") or "timestep too small" in lowered \
                    or "aborted" in lowered:
                raise BenchError(f"{name}: {line.strip()}")
        loaded = []
        for run in runs:
            data = load(self.folder / f"{run['name']}.txt")
            missing = [column for column in EXTRA_COLUMNS if column not in data]
            if missing:
                raise BenchError(f"{run['name']} lacks {', '.join(missing)}")
            if data["time"][-1] < run["stop"] - STEP:
                raise BenchError(f"{run['name']} ended at {data['time'][-1]:.4g} s, "
                                 f"short of {run['stop']:.4g} s")
            loaded.append(data)
        print(f"spur: {name} took {seconds / 60:.2f} CPU minutes", file=sys.stderr, flush=True)
        return loaded

    def run(self):
        preset = self.preset
        print(f"spur: {self.corner} at band {preset['band']}, amplitude code {preset['amp']}, "
              f"trim {preset['trim']}, preset vctrl {preset['vctrl']:.4f} V",
              file=sys.stderr, flush=True)

        # Kvco and lock point from two held runs either side of the preset
        levels = [round(preset["vctrl"] - CHORD, 4), round(preset["vctrl"] + CHORD, 4)]
        tuning = [{"name": f"spur_tune_{index}", "stop": TUNE_STOP,
                   "params": {"vtune": level, "held": 1, "fref": FREF, "delay": 0.0}}
                  for index, level in enumerate(levels)]
        data = self.simulate("spur_tune", tuning)
        try:
            frequencies = [tuning_frequency(run) for run in data]
        except WaveformError as error:
            raise BenchError(f"tuning runs: {error}") from error
        print("spur: " + ", ".join(f"{f / 1e9:.5f} GHz at {v:.4f} V"
                                   for f, v in zip(frequencies, levels)),
              file=sys.stderr, flush=True)
        kvco, vlock = lock_point(levels, frequencies)
        r1 = 1 / abs(float(np.mean(data[0]["i(vr1)"])))
        print(f"spur: channel at vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.4f} GHz/V",
              file=sys.stderr, flush=True)

        # beat run at the lock point, then the fine runs it places
        beat_fref = NRATIO * FREF / BEAT_RATIO
        beat = {"name": "spur_beat", "stop": BEAT_CYCLES / beat_fref,
                "params": {"vtune": vlock, "held": 0, "fref": beat_fref, "delay": 0.0}}
        self.simulate("spur_beat", [beat])
        try:
            placed = plan(Beat(self.folder / "spur_beat.txt", beat_fref))
        except (WaveformError, ValueError) as error:
            raise BenchError(f"the beat run placed no fine run: {error}") from error
        print(f"spur: carrier {placed['fosc'] / 1e9:.5f} GHz at the lock point, reference "
              f"{placed['fref'] / 1e6:.4f} MHz", file=sys.stderr, flush=True)
        fine = [{"name": f"spur_fine_{side}", "stop": FINE_CYCLES / placed["fref"] + STEP,
                 "params": {"vtune": vlock, "held": 0, "fref": placed["fref"],
                            "delay": placed[f"delay_{side}"]}}
                for side in ("m", "p")]
        self.simulate("spur_fine", fine)

        # figures
        results, errors = all_figures(self.folder / "spur_beat.txt",
                                      [self.folder / f"{run['name']}.txt" for run in fine],
                                      placed["fref"], beat_fref, kvco, r1)
        figures = {"band": preset["band"], "amp_code": preset["amp"], "trim_code": preset["trim"],
                   "preset_vctrl_v": preset["vctrl"], "lock_vctrl_v": vlock,
                   "kvco_lock_ghz_per_v": kvco / 1e9, "carrier_ghz": placed["fosc"] / 1e9,
                   **results, "ngspice_cpu_min": self.cpu_seconds / 60}
        return figures, errors


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def bench_main(argv):
    """Run the spur bench at one corner, at its preset codes."""
    parser = argparse.ArgumentParser(prog="spur.py bench", description=bench_main.__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--presets", default=str(PRESETS), help="the loop presets file")
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.corner):
        print("spur: give --header, --netlist and --corner, or run under signoff",
              file=sys.stderr)
        return 2
    try:
        folder = Path(args.workdir)
        folder.mkdir(parents=True, exist_ok=True)
        osc_cal.prepare_init(folder.resolve())
        results, errors = Bench(folder, args.header, args.netlist, args.corner,
                                args.presets).run()
    except (BenchError, osc_cal.CalibrationError, OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    for error in errors:
        print(f"spur: failed {error}", file=sys.stderr)
    return 1 if errors else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["bench"]:
        return bench_main(argv[1:])
    parser = argparse.ArgumentParser(description="Figures from the spur bench's run files")
    parser.add_argument("--fref", type=float, default=FREF,
                        help="reference frequency of the fine runs in Hz")
    parser.add_argument("--beat-fref", type=float, required=True,
                        help="reference frequency of the beat run in Hz")
    parser.add_argument("--kvco", type=float, help="oscillator gain in Hz/V at the lock point")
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
        print("spur: no Kvco, so no ripple share", file=sys.stderr)
        return 1
    if not 0 <= args.window[0] < args.window[1]:
        print("spur: the window must run forward from cycle 0 or later", file=sys.stderr)
        return 1
    results, errors = all_figures(args.beat, args.fine, args.fref, args.beat_fref, args.kvco,
                                  args.r1, tuple(args.window))
    print_figures(results)
    for error in errors:
        print(f"spur: failed {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
