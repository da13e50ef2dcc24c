"""Closed-loop lock measurements"""

import numpy as np

from scripts.waveform import WaveformError, crossings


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


def lock_figures(data, nratio, vdd, vcc, cycles=20):
    """count_error, wander_ps and power_mw from a loop run's vectors."""
    for name in ("time", "v(ref_in)", "v(tank_p)", "v(tank_n)", "i(vvdd)", "i(vvcc)"):
        if name not in data:
            raise WaveformError(f"the run holds no vector {name}")
    time = data["time"]
    ref_edges = crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    osc_edges = crossings(time, data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    edges = window_edges(ref_edges, cycles)
    return {
        "count_error": count_error(ref_edges, osc_edges, nratio, cycles),
        "wander_ps": wander(ref_edges, osc_edges, nratio, cycles) * 1e12,
        "power_mw": mean_power(time, [data["i(vvdd)"], data["i(vvcc)"]], [vdd, vcc],
                               edges[0], edges[-1]) * 1e3,
    }


def window_frequency(osc_edges, start, stop):
    """Mean frequency from the oscillator edges between start and stop."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    inside = osc_edges[(osc_edges >= start) & (osc_edges <= stop)]
    if inside.size < 3:
        raise WaveformError(f"{inside.size} oscillator edges between "
                            f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def edge_delay(ref_edges, osc_edges, period, start, stop):
    """Median delay from each reference edge between start and stop to the next
    oscillator edge, modulo the oscillator period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    osc_edges = np.asarray(osc_edges, dtype=float)
    delays = [(osc_edges[osc_edges >= edge][0] - edge) % period
              for edge in ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
              if np.any(osc_edges >= edge)]
    if not delays:
        raise WaveformError(f"no reference edge with a later oscillator edge between "
                            f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.median(delays))
