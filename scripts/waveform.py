"""Waveform reading and edge timing"""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveformError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path} has rows of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds nan or inf")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"unknown edge {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise WaveformError("time and value vectors differ or are too short")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, skip=0.0):
    """Mean frequency from rising crossings after time skip."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= skip]
    if edges.size < 3:
        raise WaveformError("fewer than three rising edges to time")
    return (edges.size - 1) / (edges[-1] - edges[0])
