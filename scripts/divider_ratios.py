"""Divider bench figures"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import waveform

# Residual above which a cycle is not a whole number of input periods; the coupled clock
# bias settles for tens of ns after start and after a clear, moving edges by up to a
# third of an input period from one cycle to the next
MAX_RESIDUAL = 0.4


class MeasureError(ValueError):
    pass


def log(message):
    print(f"divider_ratios: {message}", file=sys.stderr, flush=True)


def input_period(data):
    """Mean input period from the differential tank waveform."""
    t = data["time"]
    edges = waveform.crossings(t, data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three input cycles")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def half_supply(data):
    level = float(np.max(data["v(vdd)"])) / 2
    if level <= 0:
        raise MeasureError("no supply level in the data")
    return level


def cycle_counts(starts, period):
    """Input periods in each output cycle, checked to be whole numbers."""
    if starts.size < 2:
        raise MeasureError("fewer than two output edges")
    exact = np.diff(starts) / period
    counts = np.rint(exact).astype(int)
    worst = float(np.max(np.abs(exact - counts)))
    if worst > MAX_RESIDUAL:
        raise MeasureError(f"output cycle {worst:.2f} input periods off a whole number")
    return counts


def measure_run(data, expected, direction, step_time, release_time, end_time=np.inf):
    """Figures of one run: steady ratio, stepped ratio, errors and restart latency."""
    if direction not in ("up", "down"):
        raise MeasureError(f"unknown step direction {direction!r}")
    inside = (data["time"] >= release_time) & (data["time"] <= end_time)
    data = {name: values[inside] for name, values in data.items()}
    t = data["time"]
    level = half_supply(data)
    period = input_period(data)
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
    before = outputs[outputs < step_time]
    after = outputs[outputs >= step_time]
    if before.size < 3:
        raise MeasureError("fewer than two whole cycles before the step")
    if after.size < 3:
        raise MeasureError("fewer than two whole cycles after the step")
    steady = cycle_counts(before, period)
    following = cycle_counts(after, period)
    stepped = expected + (1 if direction == "up" else -1)
    wanted = np.full(following.size, expected)
    wanted[0] = stepped

    errors = np.concatenate([np.abs(steady - expected), np.abs(following - wanted)])
    return {
        "ratio": int(np.rint(np.mean(steady))),
        "step": int(following[0]),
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
    return -float(np.trapezoid(data["i(vvcc)"][inside], t[inside]) / span)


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
                        metavar=("FILE", "N", "DIRECTION", "RELEASE_NS", "STEP_NS", "END_NS"),
                        help="wrdata file, expected ratio, step direction, and the rst release, "
                             "step edge and end of the run in ns")
    args = parser.parse_args(argv)

    failed = False
    errors = []
    latency_printed = False
    for path, expected, direction, release_ns, step_ns, end_ns in args.run:
        log(f"measuring {path}")
        try:
            data = waveform.read_wrdata(path)
            for name in ("time", "v(tank_p)", "v(tank_n)", "v(div_out)", "v(ref)", "v(vdd)", "i(vvcc)"):
                if name not in data:
                    raise MeasureError(f"{path} lacks {name}")
            figures = measure_run(data, int(expected), direction, float(step_ns) * 1e-9,
                                  float(release_ns) * 1e-9, float(end_ns) * 1e-9)
        except (waveform.WaveformError, MeasureError, ValueError) as error:
            log(f"failed: {error}")
            failed = True
            continue
        print(f"ratio_{expected} = {figures['ratio']}")
        print(f"step_{direction}_ratio = {figures['step']}")
        errors.append(figures["error"])
        if not latency_printed:
            print(f"restart_latency_ps = {figures['latency'] * 1e12:.1f}")
            try:
                print(f"div_ma = {supply_current(data, figures['steady_window']) * 1e3:.3f}")
            except MeasureError as error:
                log(f"failed: {error}")
                failed = True
            latency_printed = True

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
