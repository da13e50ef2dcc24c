#!/usr/bin/env python3
"""Oscillator bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts.waveform import WaveformError, read_wrdata  # noqa: E402

BANDS = 16
WINDOW_POINTS = 4
GRID_ROWS = BANDS * WINDOW_POINTS
COLUMNS = ("band", "vc", "temp", "freq", "amp", "ivco", "ibuf", "oxide")
DRIFT_BANDS = (0, BANDS - 1)
DRIFT_TEMPS = (-40.0, 125.0)


class MeasureError(ValueError):
    pass


def load_points(path):
    """Read the bench's point table and check that every run measured."""
    try:
        data = read_wrdata(path)
    except WaveformError as error:
        raise MeasureError(str(error)) from error
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks columns {', '.join(missing)}")
    rows = data["band"].size
    if rows < GRID_ROWS + len(DRIFT_BANDS) * len(DRIFT_TEMPS):
        raise MeasureError(f"{path} holds {rows} runs, fewer than the bench makes")
    failed = np.nonzero(~(data["freq"] > 0))[0]
    if failed.size:
        raise MeasureError(f"runs {failed.tolist()} measured no frequency")
    return data


def band_grid(data):
    """Frequencies (GHz) and control voltages of the first 64 runs, one row a band."""
    band = np.rint(data["band"][:GRID_ROWS]).astype(int)
    vctrl = data["vc"][:GRID_ROWS]
    freq = data["freq"][:GRID_ROWS]
    volts = np.zeros((BANDS, WINDOW_POINTS))
    ghz = np.zeros((BANDS, WINDOW_POINTS))
    for code in range(BANDS):
        rows = np.nonzero(band == code)[0]
        if rows.size != WINDOW_POINTS:
            raise MeasureError(f"band {code} has {rows.size} window points")
        order = rows[np.argsort(vctrl[rows])]
        volts[code] = vctrl[order]
        ghz[code] = freq[order]
    if np.any(np.diff(volts, axis=1) <= 0) or np.ptp(volts, axis=0).max() > 1e-6:
        raise MeasureError("bands were not run at the same four control voltages")
    return volts, ghz


def figures(data):
    """Every figure the bench prints, as name -> list of values."""
    volts, ghz = band_grid(data)

    # reach at the window ends
    result = {"fmin_ghz": [ghz[0, 0]], "fmax_ghz": [ghz[-1, -1]]}

    # band steps and overlap
    steps = np.mean(ghz[1:] - ghz[:-1], axis=1)
    if np.any(steps <= 0):
        low = int(np.argmin(steps))
        raise MeasureError(f"band {low + 1} is not above band {low}")
    overlap = ghz[:-1, -1] - ghz[1:, 0]
    result["overlap_pct"] = [float(np.min(100 * overlap / steps))]
    result["step_mhz_min"] = [float(np.min(steps)) * 1e3]
    result["step_mhz_max"] = [float(np.max(steps)) * 1e3]

    # gain at window centre and its spread over the window
    slopes = np.diff(ghz, axis=1) / np.diff(volts, axis=1)
    result["kvco_ghz_per_v"] = [float(k) for k in slopes[:, 1]]
    spread = (slopes.max(axis=1) - slopes.min(axis=1)) / (slopes.max(axis=1) + slopes.min(axis=1))
    result["kvco_spread_pct"] = [float(np.max(spread)) * 100]

    # drift at centre vctrl between the temperature ends
    drift = []
    extra = slice(GRID_ROWS, None)
    band = np.rint(data["band"][extra]).astype(int)
    temp = data["temp"][extra]
    freq = data["freq"][extra]
    for code in DRIFT_BANDS:
        ends = []
        for celsius in DRIFT_TEMPS:
            rows = np.nonzero((band == code) & (np.abs(temp - celsius) < 0.5))[0]
            if rows.size != 1:
                raise MeasureError(f"band {code} has {rows.size} runs at {celsius:g} C")
            ends.append(freq[rows[0]])
        drift.append(100 * abs(ends[0] - ends[1]) / np.mean(ends))
    result["drift_pct"] = drift

    # oxide stress and supply currents
    result["thin_ox_vmax"] = [float(np.max(data["oxide"]))]
    result["vco_ma"] = [float(np.max(data["ivco"][:GRID_ROWS]))]
    result["oscbuf_ma"] = [float(np.max(data["ibuf"][:GRID_ROWS]))]
    return result


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "osc_points.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        result = figures(load_points(path))
    except MeasureError as error:
        print(f"osc_measure: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
