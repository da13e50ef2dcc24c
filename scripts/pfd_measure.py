#!/usr/bin/env python3
"""PFD dead zone from pump charge"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.figures import print_figures  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

SWEEP_FILES = ("pfd_coarse.txt", "pfd_fine_up.txt", "pfd_fine_dn.txt")
VECTORS = ("v(ref)", "v(div)", "i(vprobe)", "v(act)", "v(act_clr)", "v(vdd)")

# One 50 uA x 5 ps pulse carries 0.25 fC. A cycle counts as pumping above
# 0.05 fC, one picosecond of full pump current.
CHARGE_THRESHOLD_FC = 0.05

# The quiet and the pumping cycle at an edge must lie this close, or the
# fine pass missed the edge.
EDGE_RESOLUTION_PS = 4.0

# act must be set this far beyond an edge and stay low this far inside it
ACT_MARGIN_PS = 10.0

# cycles of each pass that settle after the operating point
SETTLING_CYCLES = 3

# The pump's output capacitance follows vctrl as the filter settles. The mean
# current in the first and last 150 ps of each cycle is taken as that
# baseline and removed.
BASELINE_S = 150e-12


class MeasureError(ValueError):
    pass


def cycle_table(data, settling=SETTLING_CYCLES):
    """Offset (ps), pump charge (fC) and act before and after its clear, one row a cycle."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasureError(f"sweep lacks {', '.join(missing)}")
    t = data["time"]
    level = float(np.mean(data["v(vdd)"])) / 2
    ref = crossings(t, data["v(ref)"], level, "rise")
    div = crossings(t, data["v(div)"], level, "rise")
    clear_on = crossings(t, data["v(act_clr)"], level, "rise")
    clear_off = crossings(t, data["v(act_clr)"], level, "fall")
    if ref.size < settling + 2 or div.size < 2:
        raise MeasureError("too few clock edges in the sweep")
    period = float(np.median(np.diff(ref)))

    # integrate the pump current the way the simulator does
    current = data["i(vprobe)"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))

    rows = []
    for edge in ref[settling:]:
        start, stop = edge - 0.3 * period, edge + 0.7 * period
        if start < t[0] or edge + period > t[-1]:
            continue
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no divided-clock edge near the reference edge at {edge:.4e} s")
        on = clear_on[(clear_on > edge) & (clear_on < edge + period)]
        off = clear_off[(clear_off > edge) & (clear_off < edge + period)]
        if on.size != 1 or off.size != 1:
            raise MeasureError(f"no single act_clr pulse after the reference edge at {edge:.4e} s")
        pumped = np.interp(stop, t, charge) - np.interp(start, t, charge)
        baseline = (
            np.interp(start + BASELINE_S, t, charge) - np.interp(start, t, charge)
            + np.interp(stop, t, charge) - np.interp(stop - BASELINE_S, t, charge)
        )
        pumped -= baseline * period / (2 * BASELINE_S)
        before = np.interp(on[0] - 30e-12, t, data["v(act)"]) > level
        after = np.interp(off[0] + 250e-12, t, data["v(act)"]) > level
        rows.append(((nearest - edge) * 1e12, pumped * 1e15, before, after))
    if not rows:
        raise MeasureError("no complete cycle in the sweep")
    return rows


def merge(tables):
    """One table sorted by offset, as arrays."""
    rows = sorted(row for table in tables for row in table)
    offset, pumped, before, after = (np.array(column) for column in zip(*rows))
    return offset, pumped, before.astype(bool), after.astype(bool)


def dead_zone(offset, pumped, side, threshold=CHARGE_THRESHOLD_FC):
    """Edge of the charge-free zone (ps, positive), reference leading (+1) or lagging (-1)."""
    if side not in (1, -1):
        raise MeasureError(f"side must be +1 or -1, not {side}")
    distance = side * offset
    keep = distance >= 0
    distance, size = distance[keep], np.abs(pumped[keep])
    order = np.argsort(distance)
    distance, size = distance[order], size[order]
    if distance.size == 0 or size[0] > threshold:
        raise MeasureError("pump charge at the smallest offset")
    over = np.nonzero(size > threshold)[0]
    if over.size == 0:
        raise MeasureError("no pump charge on this side of the sweep")
    quiet, pumping = over[0] - 1, over[0]
    if distance[pumping] - distance[quiet] > EDGE_RESOLUTION_PS:
        raise MeasureError(f"edge lies in a {distance[pumping] - distance[quiet]:.1f} ps gap")
    share = (threshold - size[quiet]) / (size[pumping] - size[quiet])
    return float(distance[quiet] + share * (distance[pumping] - distance[quiet]))


def charge_at(offset, pumped, target):
    """Pump charge (fC) at one offset, interpolated between the neighbouring cycles."""
    if offset.size < 2 or target < offset[0] or target > offset[-1]:
        raise MeasureError(f"offset {target} ps lies outside the sweep")
    index = min(max(int(np.searchsorted(offset, target)), 1), offset.size - 1)
    if offset[index] - offset[index - 1] > 15.0:
        raise MeasureError(f"sweep has a gap at {target} ps")
    return float(np.interp(target, offset, pumped))


def act_flag(offset, before, after, edge_up, edge_dn):
    """1 when act follows every event beyond the dead zone, none well inside, and every clear."""
    beyond = (offset >= edge_up + ACT_MARGIN_PS) | (offset <= -edge_dn - ACT_MARGIN_PS)
    inside = (offset <= edge_up - ACT_MARGIN_PS) & (offset >= -edge_dn + ACT_MARGIN_PS)
    if not beyond.any() or not inside.any():
        raise MeasureError("sweep does not reach both sides of the dead-zone edges")
    return int(bool(before[beyond].all() and not before[inside].any() and not after.any()))


def measure(paths):
    """Every figure of the bench as (name, value), or (name, error) for one that failed."""
    offset, pumped, before, after = merge(cycle_table(read_wrdata(path)) for path in paths)
    figures = []
    edges = {}
    for name, side in (("dead_zone_up_ps", 1), ("dead_zone_dn_ps", -1)):
        try:
            edges[name] = dead_zone(offset, pumped, side)
            figures.append((name, edges[name]))
        except MeasureError as error:
            figures.append((name, error))
    if len(edges) == 2:
        figures.append(("skew_ps", (edges["dead_zone_up_ps"] - edges["dead_zone_dn_ps"]) / 2))
    for name, target in (("charge_lead_fc", 200.0), ("charge_lag_fc", -200.0)):
        try:
            figures.append((name, charge_at(offset, pumped, target)))
        except MeasureError as error:
            figures.append((name, error))
    if len(edges) == 2:
        try:
            flag = act_flag(offset, before, after, edges["dead_zone_up_ps"], edges["dead_zone_dn_ps"])
            figures.append(("act_set", flag))
        except MeasureError as error:
            figures.append(("act_set", error))
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    paths = [folder / name for name in SWEEP_FILES]
    print(f"pfd_measure: reading {len(paths)} sweeps in {folder}", file=sys.stderr)
    try:
        figures = measure(paths)
    except (WaveformError, MeasureError) as error:
        print(f"pfd_measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "pfd_measure", 2)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
