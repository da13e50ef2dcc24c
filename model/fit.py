#!/usr/bin/env python3
"""Model parameters from block measurements"""

import math

import numpy as np

BANDS = 16


class FitError(ValueError):
    pass


def tuning_poly(volts, ghz, vmid):
    """c0..c3 of f = c0 + c1 x + c2 x^2 + c3 x^3, x = vctrl - vmid, through 1 to 4 points."""
    volts = np.asarray(volts, dtype=float)
    ghz = np.asarray(ghz, dtype=float)
    if volts.size == 0 or volts.size != ghz.size or not np.all(np.isfinite(ghz)):
        raise FitError("tuning points missing or not finite")
    if np.unique(volts).size != volts.size:
        raise FitError("two tuning points share a control voltage")
    order = min(volts.size - 1, 3)
    coefficients = np.polyfit(volts - vmid, ghz, order)[::-1]
    return [float(value) for value in coefficients] + [0.0] * (3 - order)


def slope_at(coefficients, x):
    c0, c1, c2, c3 = coefficients
    return c1 + 2 * c2 * x + 3 * c3 * x * x


def value_at(coefficients, x):
    c0, c1, c2, c3 = coefficients
    return c0 + x * (c1 + x * (c2 + x * c3))


def drift(temps, ratios, tc):
    """d1, d2 of f(T)/f(tc) = 1 + d1 (T - tc) + d2 (T - tc)^2 from ratios at two or three temperatures."""
    temps = np.asarray(temps, dtype=float) - tc
    ratios = np.asarray(ratios, dtype=float)
    if temps.size != ratios.size or temps.size < 2 or not np.all(np.isfinite(ratios)):
        raise FitError("drift needs a ratio at two or more temperatures")
    if temps.size == 2 or np.unique(temps).size < 3:
        d1 = float(np.polyfit(temps, ratios - 1, 1)[0])
        return d1, 0.0
    basis = np.column_stack((temps, temps * temps))
    (d1, d2), *_ = np.linalg.lstsq(basis, ratios - 1, rcond=None)
    return float(d1), float(d2)


def bank_table(rows):
    """Tuning rows for all 16 bands from the measured ones ({band: row}).

    A band that was not measured takes c1 to c3 and the drift from its nearest
    measured band, and c0 from 1/f^2 interpolated linearly in the code between the
    measured bands on either side, which is how a binary capacitor bank behaves.
    """
    if len(rows) < 2:
        raise FitError("the bank needs two or more measured bands")
    measured = sorted(rows)
    if measured[0] < 0 or measured[-1] >= BANDS:
        raise FitError("band code out of range")
    codes = np.array(measured, dtype=float)
    inverse = np.array([1 / rows[band]["c0"] ** 2 for band in measured])
    table = []
    for band in range(BANDS):
        if band in rows:
            table.append(dict(rows[band]))
            continue
        nearest = measured[int(np.argmin(np.abs(codes - band)))]
        row = dict(rows[nearest])
        if band < codes[0]:
            pair = (0, 1)
        elif band > codes[-1]:
            pair = (len(codes) - 2, len(codes) - 1)
        else:
            upper = int(np.searchsorted(codes, band))
            pair = (upper - 1, upper)
        low, high = pair
        share = (band - codes[low]) / (codes[high] - codes[low])
        value = inverse[low] + share * (inverse[high] - inverse[low])
        if value <= 0:
            raise FitError(f"band {band} extrapolates to no frequency")
        row["c0"] = float(1 / math.sqrt(value))
        table.append(row)
    return table


def pump_line(offsets_ps, charges_fc, side, threshold_fc=0.05, settle_ps=20.0):
    """Pump current (uA), dead zone (ps) and minimum pulse (ps) from per-cycle charge.

    side is +1 for the reference leading (charge positive) and -1 for it lagging.
    The dead zone is the midpoint between the last quiet and the first pumping
    offset. Past it a cycle carries I (|offset| - dead zone + minimum pulse): the
    pump delivers a finite charge as soon as a pulse gets through, so the straight
    line is fitted from settle_ps beyond the edge outward.
    """
    offsets = np.asarray(offsets_ps, dtype=float)
    charges = np.asarray(charges_fc, dtype=float)
    if side not in (1, -1):
        raise FitError("side must be +1 or -1")
    if offsets.size != charges.size or offsets.size == 0:
        raise FitError("offsets and charges missing or of different length")
    distance = side * offsets
    size = side * charges
    keep = distance >= 0
    distance, size = distance[keep], size[keep]
    order = np.argsort(distance)
    distance, size = distance[order], size[order]
    pumping = np.nonzero(size > threshold_fc)[0]
    if pumping.size == 0 or pumping[0] == 0:
        raise FitError("no quiet offset before the pump acts on this side")
    edge = 0.5 * (distance[pumping[0] - 1] + distance[pumping[0]])
    line = pumping[distance[pumping] >= edge + settle_ps]
    if line.size < 3:
        raise FitError("fewer than three pumping cycles past the dead-zone edge")
    slope, intercept = np.polyfit(distance[line], size[line], 1)
    if slope <= 0:
        raise FitError("pump charge does not grow with the offset")
    at_edge = slope * edge + intercept
    return float(slope * 1e3), float(edge), float(max(at_edge, 0.0) / slope)


def clip_level(slope, peak):
    """Clip current of I = iclip tanh(slope sin(phase) / iclip) whose largest value is peak.

    slope is the gain at lock (A/rad) and peak the largest mean current (A). Returns
    infinity for a pump that does not clip (peak at or above slope).
    """
    if slope <= 0 or peak <= 0:
        raise FitError("slope and peak must be positive")
    if peak >= slope * 0.999:
        return math.inf
    low, high = peak, peak * 1e3
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * math.tanh(slope / middle) > peak:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def linear_tc(temps, values):
    """Slope of a straight line through values against temperature."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.size < 2 or temps.size != values.size or np.ptp(temps) == 0:
        raise FitError("a temperature slope needs two temperatures")
    if not np.all(np.isfinite(values)):
        raise FitError("values not finite")
    return float(np.polyfit(temps, values, 1)[0])


def unwrap_delay(delays, period):
    """Delays taken modulo period, unwrapped about the first one."""
    delays = np.asarray(delays, dtype=float)
    reference = delays[0]
    return reference + (delays - reference + period / 2) % period - period / 2


def chord_count(kvco_hz_per_v, span_v=0.3, window=4 * 2048, count_hz=9.5e6 / 4):
    """Count difference between the two chord trials at mid +- span/2 over 4W.

    One count of a W trial is 9.5 MHz, so one count of a 4W trial is 9.5/4 MHz.
    """
    del window
    return kvco_hz_per_v * span_v / count_hz


def trim_for(kvco_hz_per_v, kvco_target, trim_cal, trim_step, span_v=0.3, codes=16):
    """Trim code that brings Kss Kvco to its value at kvco_target, from the chord count.

    The count is rounded as the controller's counter rounds it, then the code is the
    nearest one to trim_cal + (target/kvco - 1)/trim_step, clamped to the code range.
    """
    if kvco_hz_per_v <= 0 or kvco_target <= 0 or trim_step <= 0:
        raise FitError("Kvco and the trim step must be positive")
    counts = round(chord_count(kvco_hz_per_v, span_v))
    if counts <= 0:
        raise FitError("chord count of zero")
    measured = counts * 9.5e6 / 4 / span_v
    code = round(trim_cal + (kvco_target / measured - 1) / trim_step)
    return int(min(max(code, 0), codes - 1))


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop] on a non-uniform time grid."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or start < t[0] or stop > t[-1] or stop <= start:
        raise FitError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def sinusoid(phases_deg, values):
    """Least-squares c, a, b of c + a cos(phase) + b sin(phase)."""
    phases = np.radians(np.asarray(phases_deg, dtype=float))
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.size != values.size:
        raise FitError("a sinusoid needs three or more phases, one value each")
    basis = np.column_stack((np.ones_like(phases), np.cos(phases), np.sin(phases)))
    (c, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(c), float(a), float(b)


def lock_estimate(phases_deg, currents):
    """Phase (deg) where the fitted sinusoid of mean current falls through zero, and its swing."""
    c, a, b = sinusoid(phases_deg, currents)
    swing = math.hypot(a, b)
    if swing == 0 or abs(c / swing) >= 0.95:
        raise FitError("mean current beyond the sinusoid's swing: no lock point")
    phase = math.atan2(b, a) + math.pi / 2 - math.asin(-c / swing)
    return math.degrees(phase) % 360, swing


def lock_crossing(phase_a, current_a, phase_b, current_b):
    """Lock phase (rad) and gain (A/rad) where the current falls through zero between two phases."""
    if phase_a == phase_b:
        raise FitError("the two phases are equal")
    if phase_a > phase_b:
        phase_a, current_a, phase_b, current_b = phase_b, current_b, phase_a, current_a
    if not current_a > 0 > current_b:
        raise FitError("the current does not fall through zero between the two phases")
    gain = (current_a - current_b) / (phase_b - phase_a)
    return phase_a + current_a / gain, gain
