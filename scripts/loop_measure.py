"""Closed-loop lock measurements"""

import numpy as np

from scripts.waveform import WaveformError


def window_edges(ref_edges, cycles):
    """The last cycles + 1 reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise WaveformError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    return ref_edges[-(cycles + 1):]


def _phase_offset(ref_edge, osc_edges, period):
    """Delay from a reference edge to the next oscillator edge."""
    later = osc_edges[osc_edges >= ref_edge]
    if later.size == 0:
        raise WaveformError("no oscillator edge after the window start")
    return (later[0] - ref_edge) % period


def count_error(ref_edges, osc_edges, nratio, cycles=20):
    """Oscillator cycles in the last reference cycles, less cycles times N.

    The window is slid by the oscillator's own phase so that its ends fall
    half a period from any oscillator edge; a locked loop then counts exactly.
    """
    edges = window_edges(ref_edges, cycles)
    osc_edges = np.asarray(osc_edges, dtype=float)
    period = (edges[-1] - edges[0]) / (cycles * nratio)
    shift = _phase_offset(edges[0], osc_edges, period) - period / 2
    start, stop = edges[0] + shift, edges[-1] + shift
    if osc_edges.size == 0 or osc_edges[-1] < stop:
        raise WaveformError("oscillator edges end before the count window")
    counted = np.count_nonzero((osc_edges >= start) & (osc_edges < stop))
    return int(counted - cycles * nratio)


def phase_errors(ref_edges, osc_edges, nratio, cycles=20):
    """Oscillator edge time less reference edge time, each reference cycle, in s."""
    edges = window_edges(ref_edges, cycles)
    osc_edges = np.asarray(osc_edges, dtype=float)
    period = (edges[-1] - edges[0]) / (cycles * nratio)
    target = edges + _phase_offset(edges[0], osc_edges, period)
    index = np.clip(np.searchsorted(osc_edges, target), 1, osc_edges.size - 1)
    nearer = np.where(np.abs(osc_edges[index - 1] - target) < np.abs(osc_edges[index] - target),
                      index - 1, index)
    return osc_edges[nearer] - edges


def wander(ref_edges, osc_edges, nratio, cycles=20):
    """Peak-to-peak phase error over the last reference cycles, in s."""
    errors = phase_errors(ref_edges, osc_edges, nratio, cycles)
    return float(errors.max() - errors.min())


def mean_power(time, currents, volts, start, stop):
    """Mean power drawn from the supplies between start and stop.

    currents are ngspice source currents, negative when the source delivers.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError("power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    power = sum(-volt * np.interp(grid, time, np.asarray(current, dtype=float))
                for current, volt in zip(currents, volts))
    return float(np.trapezoid(power, grid) / (stop - start))


def window_frequency(osc_edges, start, stop):
    """Mean frequency from the oscillator edges between start and stop."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    inside = osc_edges[(osc_edges >= start) & (osc_edges <= stop)]
    if inside.size < 3:
        raise WaveformError(f"{inside.size} oscillator edges between "
                            f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def cycle_means(time, values, edges):
    """Time average of values over each interval between successive edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveformError("fewer than two edges to average between")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError("an averaging edge lies outside the run")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    integral = np.interp(edges, time, running)
    return np.diff(integral) / np.diff(edges)


def detector_fit(phases, currents):
    """Stable lock phase (rad) and gain (A/rad) of a sinusoidal phase detector.

    currents flow into vctrl and raise the frequency, so the stable point is where
    the fitted current c + r cos(phase - psi) falls through zero.
    """
    phases = np.asarray(phases, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if phases.size < 3 or phases.size != currents.size:
        raise WaveformError("the detector fit needs three or more phases, one current each")
    basis = np.column_stack((np.ones_like(phases), np.cos(phases), np.sin(phases)))
    (offset, a, b), *_ = np.linalg.lstsq(basis, currents, rcond=None)
    swing = float(np.hypot(a, b))
    if swing == 0 or abs(offset) >= 0.95 * swing:
        raise WaveformError(f"the detector offset {offset * 1e6:.3f} uA leaves no lock point "
                            f"within its swing of {swing * 1e6:.3f} uA")
    psi = float(np.arctan2(b, a))
    lock = (psi + np.arccos(-offset / swing)) % (2 * np.pi)
    return float(lock), swing * float(np.sqrt(1 - (offset / swing) ** 2))


def fit_tuning(vctrl, frequency, target):
    """vctrl for the target frequency and the slope there (Hz/V), from a quadratic
    through the measured points."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 3 or vctrl.size != frequency.size:
        raise WaveformError("the tuning fit needs three or more points")
    centre = float(np.mean(vctrl))
    k2, k1, k0 = np.polyfit(vctrl - centre, frequency, 2)
    if np.any(np.diff(frequency[np.argsort(vctrl)]) <= 0):
        raise WaveformError("the frequency does not rise with vctrl")
    low, high = vctrl.min() - centre, vctrl.max() - centre
    span = high - low
    roots = np.roots([k2, k1, k0 - target]) if k2 != 0 else np.array([(target - k0) / k1])
    roots = [float(r.real) for r in np.atleast_1d(roots)
             if abs(r.imag) < 1e-12 and low - span <= r.real <= high + span]
    if not roots:
        raise WaveformError(f"{target / 1e9:.4f} GHz lies outside the tuning points "
                            f"({frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz)")
    root = min(roots, key=abs)
    return {"vctrl": centre + root, "kvco": float(k1 + 2 * k2 * root),
            "centre": centre, "k0": float(k0), "k1": float(k1), "k2": float(k2)}


def fit_filter(frequency, admittance):
    """R1, C1 and C2 of a series R1-C1 branch beside C2, from its admittance."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 4 or frequency.size != admittance.size:
        raise WaveformError("the filter fit needs four or more frequencies")
    omega = 2 * np.pi * frequency
    high = np.argmax(omega)
    c2 = admittance[high].imag / omega[high]
    best = None
    # Search R1 and C1 on a log grid around the first guesses, then refine once.
    c1_guess = admittance[np.argmin(omega)].imag / omega.min() - c2
    r1_guess = 1 / max(admittance[high].real, 1e-12)
    if c1_guess <= 0 or c2 <= 0:
        raise WaveformError("the filter admittance is not capacitive")
    for span in (4.0, 1.1, 1.01):
        for r1 in r1_guess * np.geomspace(1 / span, span, 41):
            for c1 in c1_guess * np.geomspace(1 / span, span, 41):
                model = 1j * omega * c2 + 1 / (r1 + 1 / (1j * omega * c1))
                error = float(np.sum(np.abs(model / admittance - 1) ** 2))
                if best is None or error < best[0]:
                    best = (error, r1, c1)
        r1_guess, c1_guess = best[1], best[2]
    if best[0] > 1e-3 * frequency.size:
        raise WaveformError("the filter admittance does not fit R1, C1 and C2")
    return {"r1": float(best[1]), "c1": float(best[2]), "c2": float(c2)}


def crossing_after(edges, moment):
    """First edge at or after moment."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges >= moment]
    if later.size == 0:
        raise WaveformError(f"no edge after {moment * 1e9:.3f} ns")
    return float(later[0])


def reference_shift(ref_edges, osc_edges, moment, target, fit_window=4e-9):
    """Shift of every later reference edge that puts the oscillator's next rising
    crossing target seconds after the first reference edge past moment.

    The oscillator is extrapolated from its mean frequency over the last fit_window
    of osc_edges; the shift is wrapped into one oscillator period about zero.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    osc_edges = np.asarray(osc_edges, dtype=float)
    if ref_edges.size < 3:
        raise WaveformError("fewer than three reference edges before the alignment")
    stop = osc_edges[-1] if osc_edges.size else 0.0
    frequency = window_frequency(osc_edges, stop - fit_window, stop)
    period = 1 / frequency
    ref_period = float(np.median(np.diff(ref_edges)))
    edge = ref_edges[-1] + ref_period * np.ceil((moment - ref_edges[-1]) / ref_period)
    cycles = np.ceil((edge - stop) / period)
    osc_next = stop + cycles * period
    shift = (osc_next - edge - target) % period
    if shift > period / 2:
        shift -= period
    return float(shift), float(frequency)


def divider_error(ref_edges, div_edges, osc_edges, nratio, start, stop):
    """Largest deviation from N of the oscillator cycles in one divider cycle, and of
    the divider's edge count from one per reference cycle, between start and stop.

    The divider's window is the reference window moved to half a reference period
    before the first divider edge, so a delay or a slow slide between the two does
    not change the count.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    osc_edges = np.asarray(osc_edges, dtype=float)
    refs = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    later = div_edges[div_edges >= start]
    if refs.size < 3 or later.size == 0:
        raise WaveformError("fewer than three reference edges or no divider edge in the window")
    delay = later[0] - start - float(np.median(np.diff(refs))) / 2
    divided = div_edges[(div_edges >= start + delay) & (div_edges < stop + delay)]
    if divided.size < 2:
        raise WaveformError("fewer than two divider edges in the window")
    counts = [np.count_nonzero((osc_edges >= a) & (osc_edges < b))
              for a, b in zip(divided[:-1], divided[1:])]
    worst = max(abs(count - nratio) for count in counts)
    return int(max(worst, abs(divided.size - refs.size)))


def lag_per_cycle(ref_edges, osc_edges, lock_delay, period, start, cycles):
    """Oscillator lag behind its lock point at each reference edge from start, in s.

    Each lag is wrapped into one oscillator period about zero.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    osc_edges = np.asarray(osc_edges, dtype=float)
    edges = ref_edges[ref_edges >= start][:cycles + 1]
    if edges.size < cycles + 1:
        raise WaveformError(f"{edges.size} reference edges after {start * 1e9:.3f} ns, "
                            f"{cycles + 1} needed")
    index = np.searchsorted(osc_edges, edges)
    if index[-1] >= osc_edges.size:
        raise WaveformError("oscillator edges end before the last reference edge")
    lags = osc_edges[index] - edges - lock_delay
    return (lags + period / 2) % period - period / 2


def drift_hz(times, lags, fosc):
    """Frequency error from the slope of the lag: positive when the oscillator runs fast."""
    times = np.asarray(times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if lags.size < 3 or lags.size != times.size:
        raise WaveformError("fewer than three lags to fit a drift, or a time missing")
    slope = np.polyfit(times - times[0], lags, 1)[0]
    return float(-slope * fosc)


def response_error_pct(measured, model):
    """Largest difference of two step responses in percent of the largest correction
    that the measured one shows, its largest move from its first value."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.size != model.size or measured.size < 2:
        raise WaveformError("the responses differ in length or are too short")
    correction = float(np.max(np.abs(measured - measured[0])))
    if correction == 0 or not np.isfinite(correction):
        raise WaveformError("the measured response shows no correction")
    return float(np.max(np.abs(measured - model)) / correction * 100)


def settled_window(lags, c1, cycles=20, phase_limit=0.1e-12, c1_limit=20e-6):
    """Index of the last edge of the first settled window, or None.

    lags and c1 hold the phase error (s) and C1's voltage at successive reference
    edges. A window of cycles ends at edge k; it has settled when its mean phase
    differs from the window before by less than phase_limit and C1 moves by less
    than c1_limit between its first and last edge.
    """
    lags = np.asarray(lags, dtype=float)
    c1 = np.asarray(c1, dtype=float)
    if lags.size != c1.size:
        raise WaveformError("the phase and C1 series differ in length")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(c1))):
        raise WaveformError("the phase or C1 series holds a value that is not a number")
    for end in range(2 * cycles, lags.size):
        now = lags[end - cycles + 1:end + 1].mean()
        before = lags[end - 2 * cycles + 1:end - cycles + 1].mean()
        if abs(now - before) < phase_limit and abs(c1[end] - c1[end - cycles]) < c1_limit:
            return end
    return None


def settled_currents(windows, ratios=np.linspace(0.0, 0.95, 96)):
    """Settled current of each window and the pump's memory r shared by all, from a
    least-squares fit of I(n) = I_settled + A r^n to each window's cycle currents."""
    windows = [np.asarray(currents, dtype=float) for currents in windows]
    if not windows or any(currents.size < 4 for currents in windows):
        raise WaveformError("the settling fit needs windows of four or more cycles")
    best = None
    for ratio in ratios:
        residual, settled = 0.0, []
        for currents in windows:
            basis = np.column_stack((np.ones(currents.size), ratio ** np.arange(currents.size)))
            solution, *_ = np.linalg.lstsq(basis, currents, rcond=None)
            residual += float(np.sum((basis @ solution - currents) ** 2))
            settled.append(float(solution[0]))
        if best is None or residual < best[0]:
            best = (residual, settled, float(ratio))
    return np.array(best[1]), best[2]


def level_at_end(time, values, vdd, window=0.5e-9):
    """Logic level of a signal over the last window of a run: True above vdd / 2."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or time[-1] - time[0] < window:
        raise WaveformError("the run is shorter than the logic window")
    inside = time >= time[-1] - window
    mean = float(np.mean(values[inside]))
    if not np.isfinite(mean):
        raise WaveformError("the logic level is not a number")
    return mean > vdd / 2
