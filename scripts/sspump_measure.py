#!/usr/bin/env python3
"""Sub-sampling pump step response"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.figures import print_figures  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

STEP_FILE = "sspump_step.txt"
VECTORS = ("v(pulse)", "i(vctrl)", "v(vs_p)", "v(vs_n)", "v(phase)")

# The first cycles follow the operating point, not a step.
START_CYCLES = 2

# A window needs this many cycles for the settling fit.
FIT_CYCLES = 5

RATIOS = np.linspace(0.0, 0.98, 491)


class MeasureError(ValueError):
    pass


def cycle_table(data):
    """Tank phase, held difference (V) and mean output current (A) of each pulse,
    one row per cycle from one pulse rise to the next, and the reference period."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasureError(f"step run lacks {', '.join(missing)}")
    t = data["time"]
    pulse = data["v(pulse)"]
    level = (float(np.max(pulse)) + float(np.min(pulse))) / 2
    rises = crossings(t, pulse, level, "rise")
    falls = crossings(t, pulse, level, "fall")
    if rises.size < START_CYCLES + 2 * FIT_CYCLES + 1:
        raise MeasureError(f"{rises.size} pulses in the step run")
    period = float(np.median(np.diff(rises)))
    if np.any(np.abs(np.diff(rises) - period) > 0.02 * period):
        raise MeasureError("the pulses are not evenly spaced")

    # integrate as the simulator does
    current = data["i(vctrl)"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    difference = data["v(vs_p)"] - data["v(vs_n)"]

    rows = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError(f"no single pulse fall after {start:.4e} s")
        inside = (t >= start) & (t <= fall[0])
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"too few points in the pulse at {start:.4e} s")
        held = float(np.mean(difference[inside]))
        mean = (np.interp(stop, t, charge) - np.interp(start, t, charge)) / (stop - start)
        phase = float(np.interp(start, t, data["v(phase)"]))
        rows.append((phase, held, float(mean)))
    return np.array(rows), period


def windows(rows, start=START_CYCLES):
    """Runs of cycles at one tank phase, as lists of row indices, after the start."""
    groups = []
    for index in range(start, len(rows)):
        if groups and abs(rows[index][0] - rows[groups[-1][-1]][0]) < 1e-6:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def settling_fit(series, ratios=RATIOS):
    """Settled value of each series and the ratio r shared by all, from a least-squares
    fit of I(n) = I_settled + A r^n."""
    series = [np.asarray(values, dtype=float) for values in series]
    if not series or any(values.size < FIT_CYCLES for values in series):
        raise MeasureError(f"the settling fit needs windows of {FIT_CYCLES} or more cycles")
    best = None
    for ratio in ratios:
        residual, settled = 0.0, []
        for values in series:
            basis = np.column_stack((np.ones(values.size), ratio ** np.arange(values.size)))
            solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
            residual += float(np.sum((basis @ solution - values) ** 2))
            settled.append(float(solution[0]))
        if best is None or residual < best[0]:
            best = (residual, settled, float(ratio))
    return np.array(best[1]), best[2]


def pole_mhz(ratio, period):
    """Pole of a response that keeps ratio of its error each period. A ratio of zero
    (settled within the cycle) is read as 1 % a cycle."""
    return -math.log(max(ratio, 0.01)) / (2 * math.pi * period) / 1e6


def measure(data):
    """Every figure of the step run as (name, value), or (name, error)."""
    rows, period = cycle_table(data)
    groups = windows(rows)
    if len(groups) < 3:
        raise MeasureError(f"{len(groups)} phase windows in the step run, 3 needed")
    first, steps = groups[0], groups[1:3]
    if len(first) < 3:
        raise MeasureError("the first window is too short to settle")
    settled, ratio = settling_fit([rows[group, 2] for group in steps])

    # settled levels at each phase: the steps for the chord, the first window's tail for
    # the held difference
    low_phase, high_phase = rows[steps[1][0], 0], rows[steps[0][0], 0]
    if not high_phase > low_phase:
        raise MeasureError("the step does not raise the tank phase")
    low_current, high_current = settled[1], settled[0]
    low_held = float(np.mean(rows[steps[1][-3:], 1]))
    high_held = float(np.mean(rows[steps[0][-3:], 1]))
    if not high_held > low_held:
        raise MeasureError("the held difference does not rise with the tank phase")

    gain = (high_current - low_current) / (high_held - low_held)
    if not gain < 0:
        raise MeasureError(f"the pump current does not fall with the held difference ({gain:.3g} A/V)")
    kss = (low_current - high_current) / (high_phase - low_phase)
    offset = low_current - gain * low_held
    figures = [("pump_pole_mhz", pole_mhz(ratio, period)),
               ("pump_memory", ratio),
               ("pump_gain_ua_per_v", -gain * 1e6),
               ("kss_ua_per_rad", kss * 1e6),
               ("offset_ua", offset * 1e6),
               ("offset_ratio", abs(offset) / kss)]
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / STEP_FILE
    print(f"sspump_measure: reading {path}", file=sys.stderr)
    try:
        figures = measure(read_wrdata(path))
    except (WaveformError, MeasureError) as error:
        print(f"sspump_measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "sspump_measure", 4)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
