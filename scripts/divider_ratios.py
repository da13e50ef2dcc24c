"""Divider bench figures"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import waveform

DIRECTIONS = ("up", "down", "none")

# Residual above which a cycle is not a whole number of tank periods. The output delay
# settles by a few ps a cycle after a release, well inside this.
MAX_RESIDUAL = 0.3
VECTORS = ("time", "v(tank_p)", "v(tank_n)", "v(div_out)", "v(ref)", "v(vdd)", "i(vvccdiv)")


class MeasureError(ValueError):
    pass


def log(message):
    print(f"divider_ratios: {message}", file=sys.stderr, flush=True)


def half_supply(data):
    level = float(np.max(data["v(vdd)"])) / 2
    if level <= 0:
        raise MeasureError("no supply level in the data")
    return level


def cycle_counts(starts, tank_edges):
    """Tank periods in each output cycle, each cycle timed against its own tank edges.

    Rounding the cycle's length in local tank periods keeps a few ps of settling delay
    from moving a count by one when an output edge falls next to a tank edge.
    """
    if starts.size < 2:
        raise MeasureError("fewer than two output edges")
    counts = []
    for a, b in zip(starts[:-1], starts[1:]):
        inside = tank_edges[(tank_edges >= a) & (tank_edges < b)]
        if inside.size < 3 or tank_edges[0] > a or tank_edges[-1] < b:
            raise MeasureError(f"the tank does not run through the output cycle at {a:.4e} s")
        exact = (b - a) * (inside.size - 1) / (inside[-1] - inside[0])
        count = int(np.rint(exact))
        if abs(exact - count) > MAX_RESIDUAL:
            raise MeasureError(f"output cycle at {a:.4e} s is {exact:.2f} tank periods long")
        counts.append(count)
    return np.array(counts)


def measure_run(data, expected, direction, step_time, release_time, end_time=np.inf):
    """Figures of one run: steady ratio, stepped ratio, errors and restart latency.

    Every output cycle from the first one after the releasing reference edge counts,
    so a wrong first cycle is an error. With direction "none" the run has no step.
    """
    if direction not in DIRECTIONS:
        raise MeasureError(f"unknown step direction {direction!r}")
    inside = (data["time"] >= release_time) & (data["time"] <= end_time)
    data = {name: values[inside] for name, values in data.items()}
    t = data["time"]
    if t.size < 2:
        raise MeasureError("no samples in the run's window")
    level = half_supply(data)
    tank = waveform.crossings(t, data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    outputs = waveform.crossings(t, data["v(div_out)"], level, "rise")

    # Find the releasing reference edge
    refs = waveform.crossings(t, data["v(ref)"], level, "rise")
    refs = refs[refs > release_time]
    if refs.size == 0:
        raise MeasureError("no reference edge after the release")
    outputs = outputs[outputs > refs[0]]
    if outputs.size == 0:
        raise MeasureError("no output edge after the release")
    latency = outputs[0] - refs[0]

    # Split the cycles at the step edge
    if direction == "none":
        before, after = outputs, np.array([])
    else:
        before, after = outputs[outputs < step_time], outputs[outputs >= step_time]
        if after.size < 3:
            raise MeasureError("fewer than two whole cycles after the step")
    if before.size < 3:
        raise MeasureError("fewer than two whole cycles before the step")
    steady = cycle_counts(before, tank)
    errors = np.abs(steady - expected)
    stepped = None
    if direction != "none":
        following = cycle_counts(after, tank)
        wanted = np.full(following.size, expected)
        wanted[0] = expected + (1 if direction == "up" else -1)
        errors = np.concatenate([errors, np.abs(following - wanted)])
        stepped = int(following[0])

    return {
        "ratio": int(np.rint(np.mean(steady))),
        "step": stepped,
        "error": int(np.max(errors)),
        "latency": latency,
        "steady_window": (before[0], before[-1]),
    }


def supply_current(data, window):
    t = data["time"]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the current window")
    span = t[inside][-1] - t[inside][0]
    # ngspice gives the current into the positive node of the supply, so the load draws its negative
    return -float(np.trapezoid(data["i(vvccdiv)"][inside], t[inside]) / span)


def ngspice_cpu_seconds():
    """CPU time so far of the ngspice process that started this script."""
    pid = os.getppid()
    ticks = os.sysconf("SC_CLK_TCK")
    for _ in range(8):
        try:
            with open(f"/proc/{pid}/stat") as handle:
                stat = handle.read()
        except OSError:
            return None
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
        if pid <= 1:
            return None
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=6, action="append", required=True,
                        metavar=("FILE", "N", "DIRECTION", "RELEASE_S", "STEP_S", "END_S"),
                        help="wrdata file, expected ratio, step direction (up, down or none), "
                             "and the release, step edge and end of the run in seconds")
    args = parser.parse_args(argv)

    failed = False
    errors = []
    current_printed = False
    for index, (path, expected, direction, release, step, end) in enumerate(args.run, 1):
        log(f"measuring run {index} in {path}, N = {expected}, step {direction}")
        try:
            data = waveform.read_wrdata(path)
            for name in VECTORS:
                if name not in data:
                    raise MeasureError(f"{path} lacks {name}")
            figures = measure_run(data, int(expected), direction, float(step), float(release),
                                  float(end))
        except (waveform.WaveformError, MeasureError, ValueError) as error:
            log(f"failed: {error}")
            failed = True
            continue
        print(f"ratio_{expected}_run{index} = {figures['ratio']}")
        if figures["step"] is not None:
            print(f"step_{direction}_ratio = {figures['step']}")
        print(f"restart_latency_run{index}_ps = {figures['latency'] * 1e12:.1f}")
        errors.append(figures["error"])
        if not current_printed:
            try:
                print(f"div_ma = {supply_current(data, figures['steady_window']) * 1e3:.3f}")
            except MeasureError as error:
                log(f"failed: {error}")
                failed = True
            current_printed = True

    if errors and not failed:
        print(f"ratio_error = {max(errors)}")
    seconds = ngspice_cpu_seconds()
    if seconds is None:
        log("no ngspice process to time")
    else:
        print(f"cpu_s = {seconds:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
