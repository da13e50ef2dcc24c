#!/usr/bin/env python3
"""Closed loop: settling run and transistor runs"""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blockfit, loop_model  # noqa: E402
from scripts import loop_measure  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
TREF = 1 / FREF
# The reference starts halfway up its first edge, as in the settling run.
REF_DELAY = -25e-12
STEP = 2e-12
PRESETS = ROOT / "benches" / "presets.json"

# Control window, and the controller's counts at mid-window +- 0.15 V
WINDOW = blockfit.WINDOW
MIDDLE = blockfit.MIDDLE
FIT_LEVELS = tuple(round(MIDDLE + side * blockfit.PRESET_STEP, 4) for side in (-1, 0, 1))

# Oscillator fit
OSC_STOP = 10e-9
OSC_WINDOW = (7e-9, 10e-9)
PRESET_TOLERANCE = 0.01
# The presets are picked on the oscillator bench at 1 ps and checked here on the loop's
# own deck at 2 ps, where the chord reads about 0.5 % apart and the detector trips on a
# slightly different swing. The check therefore allows the trim one code either way and
# asks only that the preset amplitude code sets amp_hi; the code below it is logged.
TRIM_SPREAD = 1
# The neighbouring bands are not run, so a band holds while the channel lies within
# 0.6 of a nominal step of it at mid-window (steps run 170 to 200 MHz).
BAND_STEP_HZ = 190e6
BAND_HOLD = 0.6

# Settling run: a timed slice, sspump released once the tank amplitude is matched,
# then the detector read at three held phases a third of a turn apart, each for six
# cycles. The pump takes several cycles to follow a phase step, so each window's
# settled current comes from a fit of its approach.
MARK = 0.2e-9
SLICE = MARK + 5e-9
SETTLE_RELEASE = SLICE + 0.5e-9
DETECT_START = SLICE + TREF
WINDOWS = 3
WINDOW_CYCLES = 6
AVERAGE_CYCLES = 3
ADVANCE = 100e-12
# cycle currents are cut this share of a cycle after each reference edge, between pulses
CUT_SHARE = 0.55
START_ERROR = 5e-12
PRESET_GAP = 0.1e-9
PRESET_PULSE = 0.2e-9
# Settled rule: a window of SETTLED_CYCLES whose mean phase moves less than PHASE_LIMIT
# from the window before, and over which C1 moves less than C1_LIMIT.
SETTLED_CYCLES = 20
PHASE_LIMIT = 0.1e-12
C1_LIMIT = 20e-6
CHECK_CYCLES = 10
# Cycles after the close that the settling run and the whole run may take
SETTLE_LIMIT = 320
WHOLE_LIMIT = 400
RS = 150.0

# Transistor runs: one warm-up from the operating point, saved at the fork, and two runs
# from that state (+e and -e), read by their half-difference. The warm-up trims vctrl
# from its own frequency at each check, with the pumps held, then moves the reference
# once to put the oscillator on the settling run's lock point.
DIV_ENABLE = 0.1e-9
MARK_WARM = 1e-9
DIV_RELEASE = 3e-9
TRIM_CHECKS = (7e-9, 11e-9, 15e-9)
TRIM_WINDOW = 2.8e-9
TRIM_TOLERANCE = 1e6
TRIM_PROBE = 0.015
TRIM_DELAY = 0.1e-9
TRIM_PULSE = 1e-9
ALIGN = 16.5e-9
# The fork and the release fall this share of a cycle after a reference edge: the last
# pulse sampled in hold is over, the reference is steady for the phase step, and the
# next sample is still ahead.
FORK_SHARE = 0.4
RUN_CYCLES = 10
# A forked run ends this share of a cycle after its last counted reference edge, which
# falls 1 - FORK_SHARE after the fork: room for the oscillator edge and div_out's edge
# that follow it.
RUN_TAIL = 0.2
PHASE_STEP = 5e-12
DRIFT_LIMIT = 3e6
AMPLITUDE_AGREEMENT = 0.03

# Block fit for the model's step response: what sets its gain, tuning, pump response
# and delays at the corner
MODEL_BLOCKS = ("window", "subsampling", "pump", "trim", "pulser", "filter", "vctrl_load")

LOCK_POLLS = 150
POLL_SECONDS = 10

# Blocks the settling run replaces, and those the oscillator fit leaves out
REPLACED = ("vco", "coil", "divider", "clkdiv8")
OSC_REMOVED = ("refbuf", "pulser", "sspump", "pfd", "fpump", "filter", "divider", "clkdiv8")
PIN_BLOCKS = ("vco", "coil", "divider", "clkdiv8", "sspump", "fpump", "pulser")
TOP_OUTPUTS = ("act", "early", "amp_hi", "clk90", "div_out")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def level_fields(settings, vdd, nratio):
    """Deck fields of the controller levels; the trim is left out until it is set."""
    fields = {}
    groups = [("BAND", settings["band"], 4), ("P", nratio - 16, 4), ("AMP", settings["amp"], 3)]
    if "trim" in settings:
        groups.append(("TRIM", settings["trim"], 4))
    for prefix, value, width in groups:
        for index, level in enumerate(bits(value, width)):
            fields[f"{prefix}{index}"] = f"{level * vdd:g}"
    return fields


# Each ngspice run goes through a shell that records its CPU time with the times builtin.
RUNNER = 'ngspice -b "$1"; code=$?; times > "$2"; exit $code'


def child_seconds(text):
    """User plus system seconds of the children, the second line of the shell's times."""
    lines = text.strip().splitlines()
    if len(lines) != 2:
        raise RuntimeError(f"cannot read the run's times: {text.strip()!r}")
    found = re.findall(r"(\d+)m([\d.]+)s", lines[1])
    if len(found) != 2:
        raise RuntimeError(f"cannot read the run's times: {lines[1]!r}")
    return sum(60 * int(minutes) + float(seconds) for minutes, seconds in found)


def fill(template, fields):
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise RuntimeError(f"unfilled deck fields: {', '.join(left)}")
    return text


# ---------------------------------------------------------------- netlists

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split(";")[0].rstrip()
        if not stripped or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise RuntimeError("a continuation line opens the netlist")
            lines[-1] += " " + stripped.lstrip()[1:].strip()
        else:
            lines.append(stripped.strip())
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            return [token for token in tokens[2:] if "=" not in token]
    raise RuntimeError(f"no subcircuit {name}")


def split_instance(line):
    """Name, nets and subcircuit of an x instance line."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[0], tokens[1:-1], tokens[-1]


def top_body(top_text, block_texts, removed, meter=False):
    """The top level's body flattened onto the deck, less the removed blocks.

    Returns the netlist text and, for every instance of a block in block_texts,
    its pin-to-net map (the filter gives its instance name). With meter, sspump's
    output is renamed to vctrl_pump for a current meter.
    """
    body, inside, pins = [], False, {}
    for line in logical_lines(top_text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1].lower() == "jersamp":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            name, nets, cell = split_instance(line)
            if cell == "filter":
                pins["filter"] = {"name": name}
            elif cell in block_texts:
                ports = subckt_ports(block_texts[cell], cell)
                if len(ports) != len(nets):
                    raise RuntimeError(f"{name} has {len(nets)} nets, {cell} {len(ports)} ports")
                pins[cell] = dict(zip(ports, nets))
                if meter and cell == "sspump":
                    index = ports.index("vctrl") + 1
                    if tokens[index] != pins[cell]["vctrl"]:
                        raise RuntimeError("sspump's output net is not where its port list puts it")
                    tokens[index] = "vctrl_pump"
                    line = " ".join(tokens)
            if cell in removed:
                continue
        elif not (keyword.startswith("c") or keyword.startswith("r")):
            raise RuntimeError(f"unexpected line in the top level: {line}")
        body.append(" ".join("0" if token == "vss" else token for token in line.split()))
    for cell in (*block_texts, "filter"):
        if cell not in pins:
            raise RuntimeError(f"the top level holds no {cell}")
    return "\n".join(body) + "\n", pins


def block_texts():
    return {cell: (ROOT / "blocks" / f"{cell}.sp").read_text() for cell in PIN_BLOCKS}


def freeze_levels(directory):
    """Copy the top and the divider into the run folder, so that every run of the
    bench reads the same levels above the leaf cells."""
    for name in ("jersamp", "divider"):
        shutil.copyfile(ROOT / "blocks" / f"{name}.sp", directory / f"{name}.sp")


def top_ports(top_text):
    return subckt_ports(top_text, "jersamp")


def output_loads(ports):
    """One inverter on each controller input the top drives."""
    return "\n".join(f"xload_{port} {port}_load {port} vdd 0 sg13g2_inv_1"
                     for port in ports if port in TOP_OUTPUTS) + "\n"


def vctrl_wire_cap(top_text, net):
    """Plain capacitance from the net to vss in the top level."""
    total = 0.0
    for line in logical_lines(top_text):
        tokens = line.split()
        if tokens[0].lower().startswith("c") and net in tokens[1:3] and "vss" in tokens[1:3]:
            total += spice_number(tokens[3])
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text.lower())
    if not match:
        raise RuntimeError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def trim_checks(run, root, state):
    """Control lines of the preset trim: at each check the trim hook reads the
    frequency and sets the charge of that check's pulse, and both trim sources are
    rewritten with every pulse so far."""
    points = {"c1": ["0 0"], "vc": ["0 0"]}
    for index, moment in enumerate(TRIM_CHECKS, 1):
        begin = moment + TRIM_DELAY
        for source, prefix in (("c1", "qz"), ("vc", "qv")):
            points[source].append(f"{begin:.4e} 0 {begin + 20e-12:.4e} ${prefix}{index}_value "
                                  f"{begin + TRIM_PULSE:.4e} ${prefix}{index}_value "
                                  f"{begin + TRIM_PULSE + 20e-12:.4e} 0")
    lines = []
    for index, moment in enumerate(TRIM_CHECKS, 1):
        lines += [f"* trim vctrl from the frequency, check {index}", "delete all",
                  f"stop when time > {moment:.4e}", "resume",
                  f"wrdata {run}_part v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl)",
                  f'shell python3 "{root}/scripts/loop_bench.py" --hook trim --state {state}',
                  f"load {run}_trim.raw"]
        for number in range(1, len(TRIM_CHECKS) + 1):
            for prefix in ("qz", "qv"):
                lines += [f"let {prefix}{number}_now = {prefix}{number}",
                          f'set {prefix}{number}_value = "$&{prefix}{number}_now"']
        lines += ["setplot $tranplot",
                  f"alter @itrim_c1[pwl] = [ {' '.join(points['c1'])} ]",
                  f"alter @itrim_vc[pwl] = [ {' '.join(points['vc'])} ]", ""]
    return "\n".join(lines)


SAVED = "v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(div_out) i(vvdd) i(vvcc)"


def finish_lines(run, finish, vdd, state="", checks=0):
    """End of the warm-up deck: save the state at the fork, or close the loop there and
    run until a window has settled."""
    if finish == "fork":
        return "\n".join(["* save the state at the fork", "delete all", "stop when time > $fork_value",
                          "resume", f"wrdata {run} {SAVED}", f"snsave {run}.snap"])
    if finish == "close":
        return "\n".join([
            "* release sspump at the fork and run until a window has settled",
            f"alter @vss_hold[pwl] = [ 0 {vdd} $fork_value {vdd} $release_value 0 ]",
            f"repeat {checks}", " delete all", " stop when time > $next_value", " resume",
            f" wrdata {run}_part v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xfilter.nz)",
            f' shell python3 "{ROOT}/scripts/loop_bench.py" --hook check --state {state}',
            f" load {run}_check.raw", " let done_now = done", " let next_now = next",
            ' set done_value = "$&done_now"', ' set next_value = "$&next_now"', " setplot $tranplot",
            " if $done_value > 0.5", "  break", " end", "end", f"wrdata {run} {SAVED}"])
    raise RuntimeError(f"no finish {finish}")


def preset_changes(preset, found):
    """What no longer holds of the presets: the band, the amplitude code (which must set
    amp_hi), the trim by more than TRIM_SPREAD codes, or the lock vctrl by more than
    PRESET_TOLERANCE."""
    changes = [f"band {preset['band']} to {found['band']}"] if found["band"] != preset["band"] else []
    if not found["amp_hi"]:
        changes.append(f"amplitude code {preset['amp']} does not set amp_hi")
    if abs(found["trim"] - preset["trim"]) > TRIM_SPREAD:
        changes.append(f"trim {preset['trim']} to {found['trim']}")
    if abs(found["vctrl"] - preset["vctrl"]) > PRESET_TOLERANCE:
        changes.append(f"vctrl {preset['vctrl']:.4f} to {found['vctrl']:.4f} V")
    return changes


def correction_sign(correction, charge):
    """1 when the forked runs pull the phase back and charge C1 the way that does it,
    -1 when either goes the wrong way."""
    if correction == 0 or charge == 0 or not (np.isfinite(correction) and np.isfinite(charge)):
        raise WaveformError("the forked runs show no correction to take a sign from")
    return 1 if correction > 0 and charge > 0 else -1


def zero_step(frequency, step):
    """Frequency of a tank that the trapezoidal rule runs at frequency with a fixed step."""
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))


def chord_count(frequency, nratio):
    """The controller's count of div_out / 8 over 4 W for an oscillator at frequency."""
    return int(np.floor(blockfit.CHORD_WINDOW * frequency / (nratio * FREF)))


# ---------------------------------------------------------------- hooks

def write_raw(path, values):
    """A one-point ASCII rawfile that ngspice's load command reads."""
    names = list(values)
    lines = ["Title: loop hook", "Date: -", "Plotname: hook", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Values:")
    for index, name in enumerate(names):
        prefix = " 0" if index == 0 else ""
        lines.append(f"{prefix}\t{float(values[name]):.15e}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_json(path, data):
    temporary = Path(str(path) + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def record(state, name, data):
    write_json(Path(state["dir"]) / f"{state['run']}.{name}.json", data)


def hook_data(state, name):
    data = read_wrdata(Path(state["dir"]) / name)
    return {key.replace("xdut.", ""): vector for key, vector in data.items()}


def tank_edges(data, state):
    return crossings(data["time"], data[f"v({state['tank_p']})"] - data[f"v({state['tank_n']})"],
                     0.0, "rise")


def hook_mark(state):
    record(state, "mark", {"wall": time.time()})


def hook_slice(state):
    mark = json.loads((Path(state["dir"]) / f"{state['run']}.mark.json").read_text())
    seconds = time.time() - mark["wall"]
    data = hook_data(state, "settle_part")
    t = data["time"]
    window = (t >= SLICE - 2e-9) & (t <= SLICE)
    swing = data[f"v({state['tank_p']})"] - data[f"v({state['tank_n']})"]
    amplitude = float(np.ptp(swing[window]) / 2)
    if amplitude < 0.05:
        raise WaveformError(f"the tank amplitude is {amplitude * 1e3:.1f} mV")
    ampl = state["ampl"] * state["amplitude"] / amplitude
    record(state, "slice", {"seconds": seconds, "cpu_min_per_ns": seconds / 60 / (SLICE - MARK) / 1e9,
                            "amplitude": amplitude, "ampl": ampl})
    write_raw(Path(state["dir"]) / "settle_slice.raw", {"ampl": ampl})


def window_ends():
    """End of each detector window; each phase step follows its window's end."""
    span = WINDOW_CYCLES * TREF
    return [DETECT_START + span + index * (span + ADVANCE + 1e-12) for index in range(WINDOWS)]


def phase_steps(f0):
    """fset points in GHz: f0 throughout, with a step of a turn over WINDOWS after
    each window but the last."""
    high = (f0 + 1 / WINDOWS / ADVANCE) * 1e-9
    points = [(0.0, f0 * 1e-9)]
    for end in window_ends()[:-1]:
        points += [(end, f0 * 1e-9), (end + 1e-12, high), (end + ADVANCE, high),
                   (end + ADVANCE + 1e-12, f0 * 1e-9)]
    return " ".join(f"{moment:.6e} {value:.9f}" for moment, value in points)


def detector_windows(data, state):
    """Per detector window: its excess phase, mean pump current, the tank delays
    after its reference edges, and the sample and pulse timing."""
    t = data["time"]
    vdd = state["vdd"]
    ref = crossings(t, data["v(ref_in)"], vdd / 2, "rise")
    samp = crossings(t, data["v(samp)"], vdd / 2, "fall")
    pulse_up = crossings(t, data["v(pulse)"], vdd / 2, "rise")
    pulse_down = crossings(t, data["v(pulse)"], vdd / 2, "fall")
    osc = tank_edges(data, state)
    rows = []
    for end in window_ends():
        start = end - AVERAGE_CYCLES * TREF
        inside = (t >= start) & (t <= end)
        theta = data["v(theta)"][inside]
        if np.ptp(theta) > 1e-3:
            raise WaveformError(f"the excess phase moves by {np.ptp(theta):.4f} rad in a window")
        current = loop_measure.cycle_means(t, data["i(vmeter)"], [start, end])[0]
        edges = ref[(ref >= start) & (ref < end - 0.1e-9)]
        if edges.size < AVERAGE_CYCLES - 1:
            raise WaveformError(f"{edges.size} reference edges in a detector window")
        delays = [loop_measure.crossing_after(osc, edge) - edge for edge in edges]
        # a pulse can end after the window, so the timing is read one cycle earlier
        timing = {}
        for name, found in (("sample", samp), ("pulse_start", pulse_up), ("pulse_stop", pulse_down)):
            later = [loop_measure.crossing_after(found, edge) - edge for edge in edges - TREF]
            timing[name] = float(np.median(later))
        # cycle currents over the whole window, cut between the pulses
        cuts = ref + CUT_SHARE * TREF
        cuts = cuts[(cuts >= end - WINDOW_CYCLES * TREF) & (cuts <= end)]
        cycles = loop_measure.cycle_means(t, data["i(vmeter)"], cuts)
        rows.append({"theta": float(np.mean(theta)), "current": float(current),
                     "delays": delays, "cycles": cycles.tolist(), **timing})
    return rows


def hook_detect(state):
    data = hook_data(state, "settle_part")
    now = float(data["time"][-1])
    f0 = state["f0"]
    period = 1 / f0
    rows = detector_windows(data, state)
    phases = np.array([row["theta"] for row in rows])
    # The pump takes several cycles to follow a phase step, so each window's current
    # is taken from a fit of its approach rather than from its last cycles.
    currents, memory = loop_measure.settled_currents([row["cycles"] for row in rows])
    lock, kss = loop_measure.detector_fit(phases, currents)

    # Tank delay after the reference edge at the lock phase
    offsets = np.array([delay + row["theta"] / (2 * np.pi * f0)
                        for row in rows for delay in row["delays"]]) % period
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets / period)))
    centre = angle * period / (2 * np.pi)
    spread = np.abs((offsets - centre + period / 2) % period - period / 2)
    if spread.max() > 1e-12:
        raise WaveformError(f"the tank delay scatters by {spread.max() * 1e12:.2f} ps")
    lock_delay = (centre - lock / (2 * np.pi * f0)) % period
    timing = {name: float(np.median([row[name] for row in rows]))
              for name in ("sample", "pulse_start", "pulse_stop")}
    if timing["pulse_stop"] < timing["pulse_start"]:
        timing["pulse_stop"] += TREF
    found = {"lock_theta": float(lock), "kss": float(kss), "lock_delay": float(lock_delay),
             "offset_ua": float(np.mean(currents) * 1e6), "memory": memory, **timing}
    write_json(Path(state["dir"]) / "lock_point.json", found)

    # Preset C1 and vctrl to the lock voltage, step the phase a start error off the
    # lock point, then close
    period_ref = float(np.median(np.diff(crossings(data["time"], data["v(ref_in)"], state["vdd"] / 2, "rise"))))
    inside = data["time"] >= now - period_ref
    vctrl_now = float(np.mean(data[state["vctrl_net"]][inside]))
    nz_now = float(data[state["nz"]][-1])
    c1, c2 = state["filter"]["c1"], state["filter"]["c2"]
    preset = now + PRESET_GAP
    charges = {"current_c1": c1 * (state["vlock"] - nz_now) / PRESET_PULSE,
               "current_vc": c2 * (state["vlock"] - vctrl_now) / PRESET_PULSE}
    theta_now = float(data["v(theta)"][-1])
    target = lock + 2 * np.pi * f0 * START_ERROR
    turn = (target - theta_now) % (2 * np.pi)
    start = preset + PRESET_PULSE + 2 * PRESET_GAP
    steps = {"start": start, "rise": start + 1e-12, "fall": start + ADVANCE,
             "high": (f0 + turn / (2 * np.pi * ADVANCE)) * 1e-9, "close": start + ADVANCE + 1e-12,
             "preset": preset, "preset_rise": preset + 10e-12, "preset_fall": preset + PRESET_PULSE,
             "preset_end": preset + PRESET_PULSE + 10e-12, **charges}
    if state["detect_only"]:
        steps.update(close=1.0, current_c1=0.0, current_vc=0.0)
        following = now + 1e-12
    else:
        following = steps["close"] + (2 * SETTLED_CYCLES + 1) * TREF
        write_json(Path(state["dir"]) / "settle.close.json",
                   {"close": steps["close"], "lock_delay": float(lock_delay)})
    record(state, "detect", {**found, "close": steps["close"], "first_check": following,
                             "vctrl_before_preset": vctrl_now, "nz_before_preset": nz_now,
                             "phases": phases.tolist(), "currents": currents.tolist(),
                             "last_cycles": [row["current"] for row in rows],
                             "cycles": [row["cycles"] for row in rows]})
    write_raw(Path(state["dir"]) / "settle_detect.raw", {"close": steps["close"], "next": following,
                                                         **{k: v for k, v in steps.items() if k != "close"}})


def settle_series(data, state, close, lock_delay):
    """Reference edges from the close on that have an oscillator edge after them, the
    phase error at each against the lock point, and C1's voltage there."""
    ref = crossings(data["time"], data["v(ref_in)"], state["vdd"] / 2, "rise")
    osc = tank_edges(data, state)
    if osc.size == 0:
        raise WaveformError("the tank does not oscillate")
    ref = ref[(ref >= close) & (ref < osc[-1] - 2 / state["f0"])]
    if ref.size < 2:
        return ref, osc, np.zeros(0), np.zeros(0)
    lags = loop_measure.lag_per_cycle(ref, osc, lock_delay, 1 / state["f0"], ref[0], ref.size - 1)
    c1 = np.interp(ref, data["time"], data[state["nz"]])
    return ref, osc, lags, c1


def hook_check(state):
    directory = Path(state["dir"])
    if state.get("detect_only"):
        write_raw(directory / f"{state['run']}_check.raw", {"done": 1.0, "next": 1.0})
        return
    history_file = directory / f"{state['run']}.check.json"
    history = json.loads(history_file.read_text()) if history_file.exists() else []
    data = hook_data(state, state["part"])
    now = float(data["time"][-1])
    close = json.loads((directory / f"{state['run']}.close.json").read_text())
    ref, _, lags, c1 = settle_series(data, state, close["close"], close["lock_delay"])
    end = loop_measure.settled_window(lags, c1, SETTLED_CYCLES, PHASE_LIMIT, C1_LIMIT)
    cycles = max(ref.size - 1, 0)
    done = 1.0 if end is not None or cycles >= state["limit"] else 0.0
    entry = {"time": now, "cycles": cycles, "settled_edge": end, "wall": time.time()}
    if lags.size > 2 * SETTLED_CYCLES:
        w = SETTLED_CYCLES
        entry["mean_move_ps"] = float((lags[-w:].mean() - lags[-2 * w:-w].mean()) * 1e12)
        entry["c1_move_uv"] = float((c1[-1] - c1[-1 - w]) * 1e6)
        entry["lag_ps"] = float(lags[-1] * 1e12)
    history.append(entry)
    write_json(history_file, history)
    write_raw(directory / f"{state['run']}_check.raw", {"done": done, "next": now + CHECK_CYCLES * TREF})


def settled_figures(data, state, close, lock_delay, limit):
    """Count and wander on the first settled window after the close; a run that
    reaches none fails."""
    ref, osc, lags, c1 = settle_series(data, state, close, lock_delay)
    end = loop_measure.settled_window(lags, c1, SETTLED_CYCLES, PHASE_LIMIT, C1_LIMIT)
    if end is None:
        raise WaveformError(f"no {SETTLED_CYCLES}-cycle window settled in the {max(ref.size - 1, 0)} "
                            f"cycles after the close (limit {limit})")
    edges = ref[:end + 1]
    w = SETTLED_CYCLES
    return {"count": loop_measure.count_error(edges, osc, state["nratio"], w),
            "wander": loop_measure.wander(edges, osc, state["nratio"], w) * 1e12,
            "settled_cycles": int(end), "settled_ns": float(edges[-1] - close) * 1e9,
            "start_ps": float(lags[0] - lags[end - w + 1:end + 1].mean()) * 1e12,
            "mean_move_ps": float(lags[end - w + 1:end + 1].mean() - lags[end - 2 * w + 1:end - w + 1].mean())
            * 1e12, "c1_move_uv": float(c1[end] - c1[end - w]) * 1e6,
            "window": (float(edges[-w - 1]), float(edges[-1])), "cycles": int(ref.size - 1)}


def wait_for(path, failed):
    """Poll for a file another run writes; fails when that run has failed."""
    for _ in range(LOCK_POLLS):
        if path.exists() or failed.exists():
            break
        time.sleep(POLL_SECONDS)
    if not path.exists():
        raise RuntimeError(f"no {path.name}")
    return json.loads(path.read_text())


def trim_currents(history):
    """Currents of the two preset-trim sources at each check, from the trims so far."""
    values = {}
    for index in range(len(TRIM_CHECKS)):
        entry = history[index] if index < len(history) else {"c1_charge": 0.0, "vctrl_charge": 0.0}
        values[f"qz{index + 1}"] = entry["c1_charge"] / TRIM_PULSE
        values[f"qv{index + 1}"] = entry["vctrl_charge"] / TRIM_PULSE
    return values


def trim_step(error_hz, kvco, c1, c_vctrl, probe=0.0, tolerance=TRIM_TOLERANCE):
    """Charges into C1 and onto the vctrl node that move both by the vctrl step which
    cancels the frequency error, plus a probe step; none within the tolerance and
    without a probe."""
    volts = probe - error_hz / kvco if abs(error_hz) > tolerance else probe
    return volts, c1 * volts, c_vctrl * volts


def chord_kvco(history, vctrl, frequency, fallback):
    """Tuning slope of the whole deck between the first check and this one, or the
    fallback while their vctrl differ by less than half the probe."""
    if not history or abs(vctrl - history[0]["vctrl"]) < TRIM_PROBE / 2:
        return fallback
    slope = (frequency - history[0]["frequency"]) / (vctrl - history[0]["vctrl"])
    if slope <= 0:
        raise RuntimeError(f"the oscillator's frequency falls with vctrl ({slope / 1e9:.3f} GHz/V)")
    return slope


def hook_trim(state):
    directory = Path(state["dir"])
    data = hook_data(state, f"{state['run']}_part")
    now = float(data["time"][-1])
    frequency = loop_measure.window_frequency(tank_edges(data, state), now - TRIM_WINDOW, now)
    fit = wait_for(directory / "osc.json", directory / "fit.failed")
    history_file = directory / f"{state['run']}.trim.json"
    history = json.loads(history_file.read_text()) if history_file.exists() else []
    if len(history) >= len(TRIM_CHECKS):
        raise RuntimeError("more trim checks than trim pulses")
    vctrl = state["vctrl"] + sum(entry["step_v"] for entry in history)
    error = frequency - state["f0"]
    kvco = chord_kvco(history, vctrl, frequency, fit["kvco"])
    # the first check adds a probe step toward mid-window for the chord
    probe = 0.0 if history else (TRIM_PROBE if vctrl < MIDDLE else -TRIM_PROBE)
    # The last check trims any error, so that C1 starts at its lock voltage.
    tolerance = 0.0 if len(history) == len(TRIM_CHECKS) - 1 else TRIM_TOLERANCE
    volts, c1_charge, vctrl_charge = trim_step(error, kvco, fit["c1"], fit["c_vctrl"], probe, tolerance)
    history.append({"time": now, "vctrl": vctrl, "frequency": frequency, "error_hz": error,
                    "kvco": kvco, "step_v": volts, "c1_charge": c1_charge,
                    "vctrl_charge": vctrl_charge})
    write_json(history_file, history)
    write_raw(directory / f"{state['run']}_trim.raw", trim_currents(history))


def fork_time(edge, shift, lock, period):
    """Fork and release a share of a cycle after the reference edge, checked against the
    end of the last pulse and the next sample."""
    offset = FORK_SHARE * period
    if lock["pulse_stop"] - period > offset - 30e-12 or lock["sample"] < offset + 100e-12:
        raise RuntimeError(f"no quiet gap for the fork {offset * 1e12:.0f} ps after the edge: the "
                           f"pulse ends at {(lock['pulse_stop'] - period) * 1e12:.0f} ps and the "
                           f"sample falls at {lock['sample'] * 1e12:.0f} ps")
    return edge + shift + offset


def hook_align(state):
    directory = Path(state["dir"])
    data = hook_data(state, f"{state['run']}_part")
    lock = wait_for(directory / "lock_point.json", directory / "settle.failed")
    ref = crossings(data["time"], data["v(ref_in)"], state["vdd"] / 2, "rise")
    osc = tank_edges(data, state)
    now = float(data["time"][-1])
    period = float(np.median(np.diff(ref)))
    moment = now + 1.5 * period
    shift, frequency = loop_measure.reference_shift(ref, osc, moment, lock["lock_delay"] + state["lag"])
    edge = ref[-1] + period * np.ceil((moment - ref[-1]) / period)
    fork = fork_time(edge, shift, lock, period)
    mark = json.loads((directory / f"{state['run']}.mark.json").read_text())
    record(state, "align", {"shift": shift, "frequency": frequency, "lock": lock, "edge": edge + shift,
                            "fork": fork, "cpu_min_per_ns": (time.time() - mark["wall"]) / 60
                            / ((now - MARK_WARM) * 1e9)})
    write_json(directory / f"{state['run']}.close.json", {"close": fork, "lock_delay": lock["lock_delay"]})
    write_raw(directory / f"{state['run']}_align.raw",
              {"delay": shift + REF_DELAY, "fork": fork, "release_end": fork + 50e-12,
               "next": fork + (2 * SETTLED_CYCLES + 1) * TREF})


HOOKS = {"mark": hook_mark, "slice": hook_slice, "detect": hook_detect, "check": hook_check,
         "trim": hook_trim, "align": hook_align}


def run_hook(name, state_file):
    """Run a hook from inside ngspice. A failed hook records its error and hands
    ngspice values that end the run early."""
    state = json.loads(Path(state_file).read_text())
    try:
        HOOKS[name](state)
    except Exception as error:  # noqa: BLE001
        directory = Path(state["dir"])
        (directory / f"{state['run']}.failed").write_text(f"{name}: {type(error).__name__}: {error}\n")
        stop = {"ampl": 0.0, "close": 1.0, "next": 0.0, "done": 1.0, "delay": 0.0,
                "start": 1.0, "rise": 1.0, "fall": 1.0, "high": 0.0, "fork": 0.0,
                "release_end": 1e-12, "preset": 1.0, "preset_rise": 1.0, "preset_fall": 1.0,
                "preset_end": 1.0, "current_c1": 0.0, "current_vc": 0.0, **trim_currents([])}
        for raw in ("settle_slice", "settle_detect", f"{state['run']}_check", f"{state['run']}_align",
                    f"{state['run']}_trim"):
            write_raw(directory / f"{raw}.raw", stop)
        print(f"hook {name} failed: {error}", file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------- runs

class Bench:
    def __init__(self, args):
        self.args = args
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        self.nratio = args.nratio
        self.f0 = self.nratio * FREF
        self.entry = blockfit.preset_for(blockfit.read_presets(PRESETS), self.corner, self.nratio)
        self.preset = {name: self.entry[name] for name in ("band", "amp", "trim", "vctrl")}
        self.started = time.time()
        self.jobs = []
        self.settle_limit = args.settle_cycles
        freeze_levels(self.dir)
        self.top = self.dir / "jersamp.sp"

    def log(self, text):
        print(f"[{(time.time() - self.started) / 60:5.1f} min] {text}", flush=True)

    def launch(self, name, text):
        """Queue a run; it starts as soon as fewer than --jobs runs are alive."""
        (self.dir / f"{name}.sp").write_text(text)
        job = {"name": name, "process": None}
        self.jobs.append(job)
        self.fill()
        return job

    def fill(self):
        for job in self.jobs:
            if job["process"] is not None and job["process"].poll() is not None:
                job.setdefault("ended", time.time())
        for job in self.jobs:
            alive = sum(1 for other in self.jobs
                        if other["process"] is not None and other["process"].poll() is None)
            if job["process"] is None and alive < self.args.jobs:
                name = job["name"]
                write_json(self.dir / f"{name}.start.json", {"wall": time.time()})
                log = open(self.dir / f"{name}.log", "w")
                job["process"] = subprocess.Popen(["sh", "-c", RUNNER, "sh", f"{name}.sp", f"{name}.times"],
                                                  cwd=self.dir, stdout=log, stderr=subprocess.STDOUT,
                                                  start_new_session=True)

    def stop_all(self):
        """End the runs this bench started that are still going."""
        for job in self.jobs:
            if job["process"] is not None and job["process"].poll() is None:
                os.killpg(job["process"].pid, signal.SIGTERM)
                job["process"].wait()

    def finish(self, job):
        name = job["name"]
        for _ in range(len(self.jobs)):
            if job["process"] is not None:
                break
            running = [other for other in self.jobs
                       if other["process"] is not None and other["process"].poll() is None]
            if running:
                running[0]["process"].wait()
            self.fill()
        if job["process"] is None:
            raise RuntimeError(f"{name} never found a free slot")
        code = job["process"].wait()
        job.setdefault("ended", time.time())
        self.fill()
        failed = self.dir / f"{name}.failed"
        if failed.exists():
            raise RuntimeError(f"{name}: {failed.read_text().strip()}")
        if code != 0:
            raise RuntimeError(f"ngspice failed in {name}; see {self.dir / (name + '.log')}")
        text = (self.dir / f"{name}.log").read_text(errors="replace")
        for line in text.splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
                raise RuntimeError(f"{name}: {line.strip()}")

    # oscillator and filter fit

    def fit_oscillator(self):
        """Lock vctrl, Kvco, amplitude and the controller's trim on the oscillator with
        its real loads, from runs at the controller's three points in the preset band."""
        band = self.preset["band"]
        template = (ROOT / "benches" / "loop_osc.sp").read_text()
        top_text = self.top.read_text()
        body, pins = top_body(top_text, block_texts(), OSC_REMOVED)
        nets = {"TOP": body, "SAMP": pins["pulser"]["samp"], "SAMP_B": pins["pulser"]["samp_b"],
                "TANK_P": pins["vco"]["tank_p"], "TANK_N": pins["vco"]["tank_n"],
                "VCTRL_NET": pins["vco"]["vctrl"], "SS_IBIAS": pins["sspump"]["ibias"],
                "FF_IBIAS": pins["fpump"]["ibias"], "DIV_IBIAS": pins["divider"]["ibias"],
                "DIV_EN": pins["divider"]["en"], "OUTPUT_LOADS": output_loads(top_ports(top_text))}
        self.osc_fields = (template, nets)
        levels = list(FIT_LEVELS)
        self.log(f"oscillator at band {band}, vctrl {levels} V")
        jobs = [self.launch_osc_run(self.preset, level, f"osc_{index}") for index, level in enumerate(levels)]
        frequencies, amplitudes, flags, loads = [], [], [], []
        for index, (job, level) in enumerate(zip(jobs, levels)):
            self.finish(job)
            data = read_wrdata(self.dir / f"osc_{index}_{level}")
            swing = data[f"v({nets['TANK_P']})"] - data[f"v({nets['TANK_N']})"]
            edges = crossings(data["time"], swing, 0.0, "rise")
            frequencies.append(loop_measure.window_frequency(edges, *OSC_WINDOW))
            inside = (data["time"] >= OSC_WINDOW[0]) & (data["time"] <= OSC_WINDOW[1])
            amplitudes.append(float(np.ptp(swing[inside]) / 2))
            flags.append(loop_measure.level_at_end(data["time"], data["v(amp_hi)"], self.vdd))
            ac = read_wrdata(self.dir / f"osc_{index}_ac.txt")
            loads.append(float(ac["yvc_im"][0] / (2 * np.pi * ac["frequency"][0])))
        self.log("  " + ", ".join(f"{f / 1e9:.5f} GHz at {a:.3f} V" for f, a in zip(frequencies, amplitudes)))
        # The controller picks on the real oscillator, so its band and chord are judged on
        # the frequencies taken to a zero step; the lock vctrl stays at the loop's step.
        picked = [zero_step(frequency, STEP) for frequency in frequencies]
        offset = picked[1] - self.f0
        if abs(offset) > BAND_HOLD * BAND_STEP_HZ:
            raise RuntimeError(f"band {band} no longer holds: the channel lies {offset / 1e6:+.0f} MHz "
                               f"from it at mid-window, more than {BAND_HOLD:g} of a band step; "
                               f"run make presets CORNER={self.corner}")
        tuning = loop_measure.fit_tuning(levels, frequencies, self.f0)
        if not WINDOW[0] <= tuning["vctrl"] <= WINDOW[1]:
            raise RuntimeError(f"the oscillator reaches the channel at {tuning['vctrl']:.3f} V, "
                               f"outside the control window {WINDOW[0]} to {WINDOW[1]} V")
        counts = [chord_count(frequency, self.nratio) for frequency in (picked[0], picked[2])]
        trim = blockfit.rtl_trim(*counts, self.nratio)
        amplitude = float(np.interp(tuning["vctrl"], levels, amplitudes))
        cvar = float(np.interp(tuning["vctrl"], levels, loads))
        ac = read_wrdata(self.dir / "osc_0_ac.txt")
        filter_values = loop_measure.fit_filter(ac["frequency"], ac["yf_re"] + 1j * ac["yf_im"])
        self.found = {"band": band, "vctrl": round(tuning["vctrl"], 4), "trim": trim}
        self.osc = {"tuning": tuning, "amplitude": amplitude, "cvar": cvar, "counts": counts,
                    "filter": filter_values, "band": band, "amp_hi": flags[1], "mid_offset": offset}
        write_json(self.dir / "osc.json", {"kvco": tuning["kvco"], "vctrl": tuning["vctrl"],
                                           "c1": filter_values["c1"],
                                           "c_vctrl": filter_values["c2"] + cvar, "fit": self.osc})
        self.log(f"channel at vctrl {tuning['vctrl']:.4f} V, Kvco {tuning['kvco'] / 1e9:.3f} GHz/V, "
                 f"amplitude {amplitude:.3f} V, vctrl load {cvar * 1e15:.0f} fF, chord counts "
                 f"{counts[0]} and {counts[1]} (trim {trim}), R1 {filter_values['r1']:.0f} ohm, "
                 f"C1 {filter_values['c1'] * 1e12:.2f} pF, C2 {filter_values['c2'] * 1e12:.3f} pF (schematic)")

    def launch_osc_run(self, settings, level, name):
        template, nets = self.osc_fields
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, "DIR": self.dir,
                  "VCTRL": level, "NAME": name, "LEVELS": level, "STEP": f"{STEP:.3e}",
                  "TSTOP": f"{OSC_STOP:.3e}", **nets, **level_fields(settings, self.vdd, self.nratio)}
        return self.launch(name, fill(template, fields))

    def amp_flag(self, code):
        """amp_hi at mid-window and an amplitude code, as the controller's step reads it."""
        name = f"amp{code}"
        job = self.launch_osc_run({**self.preset, "band": self.osc["band"], "amp": code}, MIDDLE, name)
        self.finish(job)
        data = read_wrdata(self.dir / f"{name}_{MIDDLE}")
        return loop_measure.level_at_end(data["time"], data["v(amp_hi)"], self.vdd)

    # settling run

    def settle_deck(self, detect_only):
        top_text = self.top.read_text()
        body, pins = top_body(top_text, block_texts(), REPLACED, meter=True)
        vco, divider, clock = pins["vco"], pins["divider"], pins["clkdiv8"]
        self.osc_nets = (vco["tank_p"], vco["tank_n"])
        tuning = self.osc["tuning"]
        # the fit's vctrl load already holds the top's wire on vctrl
        self.vctrl_load = self.osc["cvar"]
        cvar = self.vctrl_load - vctrl_wire_cap(top_text, pins["sspump"]["vctrl"])
        run_stop = window_ends()[-1] + 2e-12
        state = {"dir": str(self.dir), "run": "settle", "vdd": self.vdd, "nratio": self.nratio,
                 "f0": self.f0, "tank_p": vco["tank_p"], "tank_n": vco["tank_n"],
                 "ampl": self.osc["amplitude"], "amplitude": self.osc["amplitude"],
                 "detect_only": detect_only, "part": "settle_part", "limit": self.settle_limit,
                 "kvco": tuning["kvco"], "vlock": tuning["vctrl"],
                 "vctrl_net": f"v({vco['vctrl']})", "nz": f"v({pins['filter']['name']}.nz)",
                 "filter": {**self.osc["filter"],
                            "c2": self.osc["filter"]["c2"] + self.vctrl_load}}
        write_json(self.dir / "settle.json", state)
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, "DIR": self.dir,
                  "VCTRL": f"{tuning['vctrl']:.5f}", "RELEASE": f"{SETTLE_RELEASE:.4e}",
                  "RELEASE_END": f"{SETTLE_RELEASE + 50e-12:.4e}", "TOP": body,
                  "PUMP_OUT": "vctrl_pump", "VCTRL_NET": vco["vctrl"],
                  "TANK_P": vco["tank_p"], "TANK_N": vco["tank_n"], "F0": f"{self.f0:.6e}",
                  "RS": RS, "K0": f"{tuning['k0']:.8e}", "K1": f"{tuning['k1']:.8e}",
                  "K2": f"{tuning['k2']:.8e}", "CENTRE": f"{tuning['centre']:.6f}",
                  "FSET": phase_steps(self.f0), "F0G": f"{self.f0 * 1e-9:.9f}",
                  "AMPL": f"{self.osc['amplitude']:.5f}", "CVAR": f"{cvar:.4e}",
                  "VCO_IBIAS": vco["ibias"], "DIV_IBIAS": divider["ibias"],
                  "DIV_EN": divider["en"], "DIV_OUT": divider["div_out"], "NRATIO": self.nratio,
                  "HIGH": self.nratio // 2, "REF_OUT": clock["clk"], "CLK_OUT": clock["clk90"],
                  "VLOW": f"{0.4 * self.vdd:.4f}", "VHIGH": f"{0.6 * self.vdd:.4f}",
                  "VDD": self.vdd, "FILTER_NZ": f"{pins['filter']['name']}.nz",
                  "OUTPUT_LOADS": output_loads(top_ports(top_text)),
                  "OSDI": self.dir / "osc.osdi", "STATE": self.dir / "settle.json",
                  "STEP": f"{STEP:.3e}", "TMAX": f"{run_stop + (self.settle_limit + 20) * TREF:.4e}",
                  "MARK": f"{MARK:.4e}", "SLICE": f"{SLICE:.4e}",
                  "DETECT": f"{run_stop:.4e}", "CHECKS": self.settle_limit // CHECK_CYCLES + 2,
                  **level_fields(self.preset, self.vdd, self.nratio)}
        if divider["tank_p"] != vco["tank_p"] or divider["tank_n"] != vco["tank_n"]:
            raise RuntimeError("the divider and the oscillator sit on different tank nets")
        return fill((ROOT / "benches" / "loop_settle.sp").read_text(), fields)

    def compile_model(self):
        target = self.dir / "osc.osdi"
        source = ROOT / "model" / "osc.va"
        if not source.exists():
            raise RuntimeError("model/osc.va is missing")
        result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.exists():
            raise RuntimeError(f"openvaf failed on osc.va: {result.stderr.strip()}")

    # transistor runs

    def warm_deck(self, run, vctrl, lag, finish, stop, limit=0):
        """The warm-up deck: operating point, preset trim, alignment, then finish."""
        state = {"dir": str(self.dir), "run": run, "vdd": self.vdd, "f0": self.f0, "lag": lag,
                 "vctrl": vctrl, "tank_p": "tank_p", "tank_n": "tank_n", "nratio": self.nratio,
                 "part": f"{run}_part", "nz": "v(xfilter.nz)", "limit": limit}
        write_json(self.dir / f"{run}.json", state)
        ports = top_ports(self.top.read_text())
        dut = " ".join("0" if port == "vss" else port for port in ports)
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, "DIR": self.dir,
                  "DUT": f"xdut {dut} jersamp", "OUTPUT_LOADS": output_loads(ports),
                  "VCTRL": f"{vctrl:.5f}", "REF_DELAY": f"{REF_DELAY:.4e}",
                  "DIV_ENABLE": f"{DIV_ENABLE:.4e}", "DIV_ENABLE_END": f"{DIV_ENABLE + 50e-12:.4e}",
                  "DIV_RELEASE": f"{DIV_RELEASE:.4e}", "DIV_RELEASE_END": f"{DIV_RELEASE + 50e-12:.4e}",
                  "RELEASE": f"{stop + 1e-9:.4e}", "RELEASE_END": f"{stop + 1.05e-9:.4e}",
                  "TMAX": f"{stop:.4e}", "STEP": f"{STEP:.3e}", "RUN": run,
                  "MARK": f"{MARK_WARM:.4e}", "ALIGN": f"{ALIGN:.4e}",
                  "STATE": self.dir / f"{run}.json", "VDD": self.vdd,
                  "HALF": f"{TREF / 2 - 50e-12:.6e}", "TREF": f"{TREF:.6e}",
                  "TRIM_CHECKS": trim_checks(run, ROOT, self.dir / f"{run}.json"),
                  "FINISH": finish_lines(run, finish, self.vdd, self.dir / f"{run}.json",
                                         limit // CHECK_CYCLES + 2),
                  **level_fields(self.preset, self.vdd, self.nratio)}
        text = fill((ROOT / "benches" / "loop.sp").read_text(), fields)
        head = text[:text.index(".control")]
        (self.dir / f"{run}_circuit.sp").write_text(head + ".end\n")
        return text

    def fork_deck(self, run, align, step):
        """A run from the warm-up's saved state, the reference moved by -step (the
        oscillator then lags by step) and sspump released."""
        delay = align["shift"] + REF_DELAY - step
        released = align["fork"]
        fields = {"CIRCUIT": self.dir / "warm_circuit.sp", "SNAPSHOT": self.dir / "warm.snap",
                  "VDD": self.vdd, "REF_DELAY": f"{delay:.6e}", "HALF": f"{TREF / 2 - 50e-12:.6e}",
                  "TREF": f"{TREF:.6e}", "RELEASE": f"{released:.6e}",
                  "RELEASE_END": f"{released + 50e-12:.6e}",
                  "TSTOP": f"{align['fork'] + (RUN_CYCLES + 1 - FORK_SHARE + RUN_TAIL) * TREF:.6e}",
                  "RUN": run}
        return fill((ROOT / "benches" / "loop_run.sp").read_text(), fields)

    def read_run(self, run):
        data = read_wrdata(self.dir / run)
        return {key.replace("xdut.", ""): vector for key, vector in data.items()}

    def cycles(self, name, lock_delay):
        """Reference edges, oscillator lags, cycle means of vctrl and C1's voltage at each
        edge, over the RUN_CYCLES + 1 edges after the fork."""
        data = self.read_run(name)
        ref = crossings(data["time"], data["v(ref_in)"], self.vdd / 2, "rise")
        osc = crossings(data["time"], data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
        edges = ref[:RUN_CYCLES + 1]
        lags = loop_measure.lag_per_cycle(ref, osc, lock_delay, 1 / self.f0, ref[0], RUN_CYCLES)
        means = loop_measure.cycle_means(data["time"], data["v(vctrl)"], edges)
        return {"data": data, "ref": ref, "osc": osc, "edges": edges, "lags": lags, "vctrl": means,
                "vctrl_edges": np.interp(edges, data["time"], data["v(vctrl)"]),
                "nz": np.interp(edges, data["time"], data["v(xfilter.nz)"])}

    def check_presets(self):
        """Band, lock vctrl, trim and amplitude code of the presets against runs on the
        loop's deck; one that no longer holds fails the bench."""
        try:
            self.fit_oscillator()
            found = {**self.found, "amp_hi": self.osc["amp_hi"]}
            if self.osc["amp_hi"] and self.preset["amp"] > 0 and self.amp_flag(self.preset["amp"] - 1):
                self.log(f"note: amplitude code {self.preset['amp'] - 1} also sets amp_hi on this deck")
            changes = preset_changes(self.preset, found)
            if changes:
                raise RuntimeError(f"the presets for {self.corner} {self.nratio} no longer hold "
                                   f"({', '.join(changes)}): run make presets CORNER={self.corner}")
            self.log(f"presets hold: band {self.preset['band']}, amplitude code {self.preset['amp']}, "
                     f"trim {self.preset['trim']} (the loop's deck reads {self.found['trim']}), lock vctrl "
                     f"{self.preset['vctrl']:.4f} V (the loop's deck reads {self.found['vctrl']:.4f} V)")
        except Exception:
            (self.dir / "fit.failed").touch()
            raise

    def run(self):
        self.compile_model()
        self.check_presets()

        # warm-up and settling run at once, then the forked runs and the block fit beside
        # the settling run
        vctrl = self.preset["vctrl"]
        stop = ALIGN + 4 * TREF + (RUN_CYCLES + 3) * TREF
        warm = self.launch("warm", self.warm_deck("warm", vctrl, 0.0, "fork", stop))
        self.log(f"warm-up started at band {self.preset['band']}, vctrl {vctrl:.4f} V, "
                 f"trim {self.preset['trim']}")
        settle = self.launch("settle", self.settle_deck(detect_only=False))
        self.log(f"settling run started, at most {self.settle_limit} cycles after the close")
        try:
            self.finish(warm)
        except Exception:
            (self.dir / "settle.failed").touch()
            raise
        align = json.loads((self.dir / "warm.align.json").read_text())
        trims = json.loads((self.dir / "warm.trim.json").read_text())
        self.log("warm-up done: " + ", ".join(f"{entry['error_hz'] / 1e6:+.2f} MHz at "
                                              f"{entry['time'] * 1e9:.1f} ns" for entry in trims)
                 + f"; fork at {align['fork'] * 1e9:.3f} ns")
        self.whole = {"vctrl": vctrl + sum(entry["step_v"] for entry in trims), "kvco": trims[-1]["kvco"]}
        self.log(f"whole deck: channel near vctrl {self.whole['vctrl']:.4f} V, Kvco "
                 f"{self.whole['kvco'] / 1e9:.3f} GHz/V from its own chord")
        forks = [self.launch(role, self.fork_deck(role, align, step))
                 for role, step in (("plus", PHASE_STEP), ("minus", -PHASE_STEP))]
        self.log(f"forked runs started, {RUN_CYCLES} cycles each")
        for job in forks:
            self.finish(job)
        self.log("forked runs done")
        lock = wait_for(self.dir / "lock_point.json", self.dir / "settle.failed")
        runs = self.transistor_figures(lock, align)

        # A failed block fit or settling run still lets the other figures print.
        failures = []
        try:
            runs.update(self.model_figures(self.block_fit(), runs))
        except Exception as error:  # noqa: BLE001
            failures.append(f"model: {error}")
        settle_figures = None
        try:
            self.finish(settle)
            self.log("settling run done")
            settle_figures = self.settle_figures()
        except Exception as error:  # noqa: BLE001
            failures.append(f"settling run: {error}")
        self.report(settle_figures, runs)
        for failure in failures:
            print(f"loop: failed: {failure}", file=sys.stderr, flush=True)
        return 1 if failures else 0

    def block_fit(self):
        """The model's block measurements at the corner, on the lanes the settling run
        leaves free."""
        corner = blockfit.Corner(os.environ)
        lanes = blockfit.Lanes(max(1, self.args.jobs - 1))
        try:
            # The bank fit needs two bands measured across the window, so both channels go in,
            # this one first.
            presets = blockfit.read_presets(PRESETS)
            channels = (self.nratio, *(n for n in blockfit.CHANNELS if n != self.nratio))
            fitted = blockfit.measure(corner, self.dir / "blockfit", lanes, MODEL_BLOCKS,
                                      presets={n: blockfit.preset_for(presets, self.corner, n) for n in channels},
                                      channels=channels, log=lambda text, **_: self.log(text))
        finally:
            lanes.close()
        if fitted["failures"]:
            raise RuntimeError("block fit: " + "; ".join(fitted["failures"]))
        # fpump is held and the divider's edge reaches nothing in the step response, so
        # the frequency path keeps the model's defaults
        defaults = loop_model.template_defaults()
        for name in ("iup", "idn", "dz_up", "dz_dn", "min_up", "min_dn", "div_delay"):
            fitted.setdefault(name, defaults[name])
        blockfit.save_fit(fitted, self.dir / "blockfit" / "fitted.json")
        return fitted

    def settle_figures(self):
        data = self.read_run("settle")
        state = json.loads((self.dir / "settle.json").read_text())
        close = json.loads((self.dir / "settle.close.json").read_text())
        detect = json.loads((self.dir / "settle.detect.json").read_text())
        slice_record = json.loads((self.dir / "settle.slice.json").read_text())
        figures = settled_figures(data, state, close["close"], close["lock_delay"], self.settle_limit)
        tank = data[f"v({state['tank_p']})"] - data[f"v({state['tank_n']})"]
        figures.update(kss=detect["kss"], lock_delay=detect["lock_delay"],
                       cpu_min_per_ns=slice_record["cpu_min_per_ns"],
                       amplitude=float(np.ptp(tank[data["time"] >= data["time"][-1] - 2e-9]) / 2),
                       c1_preset_mv=(state["vlock"] - detect["nz_before_preset"]) * 1e3)
        self.log(f"settling run: closed at {close['close'] * 1e9:.2f} ns, {figures['start_ps']:+.2f} ps "
                 f"off its settled phase, C1 preset by {figures['c1_preset_mv']:+.3f} mV; settled "
                 f"after {figures['settled_cycles']} cycles ({figures['settled_ns']:.1f} ns after the "
                 f"close), count {figures['count']}, wander {figures['wander']:.3f} ps")
        return figures

    def model_response(self, fitted, first, amplitude):
        """The fitted model's phase lag at each reference edge after a step, at the
        amplitude that the whole deck shows, scaled so that it starts from the
        transistor runs' own first value."""
        corner = blockfit.Corner(os.environ)
        moments, lead = blockfit.phase_step_response(
            fitted, corner, self.dir / "model", nratio=self.nratio, error_ps=first * 1e12,
            stop=(RUN_CYCLES + 2) * TREF, step=STEP, amplitude=amplitude)
        edges = loop_model.template_defaults()["tref0"] + TREF * np.arange(1, RUN_CYCLES + 2)
        response = np.interp(edges, moments, lead) * 1e-12
        if response[0] == 0 or not np.all(np.isfinite(response)):
            raise WaveformError("the model's step response is empty")
        return response * first / response[0]

    def transistor_figures(self, lock, align):
        runs = {role: self.cycles(role, lock["lock_delay"]) for role in ("plus", "minus")}
        for role in runs:
            if runs[role]["edges"][0] - align["fork"] > TREF:
                raise WaveformError(f"the {role} run misses its first reference edge")

        # count, divider, power and amplitude over the forked cycles
        counts, dividers, powers, amplitudes = [], [], [], []
        for run in runs.values():
            data, ref, osc, edges = run["data"], run["ref"], run["osc"], run["edges"]
            counts.append(loop_measure.count_error(edges, osc, self.nratio, RUN_CYCLES))
            divided = crossings(data["time"], data["v(div_out)"], self.vdd / 2, "rise")
            dividers.append(loop_measure.divider_error(ref, divided, osc, self.nratio, edges[0], edges[-1]))
            powers.append(loop_measure.mean_power(
                data["time"], [data["i(vvdd)"], data["i(vvcc)"]], [self.vdd, self.vcc], edges[0], edges[-1]))
            inside = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
            amplitudes.append(float(np.ptp((data["v(tank_p)"] - data["v(tank_n)"])[inside]) / 2))

        # odd parts are the response to the step, even parts the preset's own drift
        response = (runs["plus"]["lags"] - runs["minus"]["lags"]) / 2
        common = (runs["plus"]["lags"] + runs["minus"]["lags"]) / 2
        lift = (runs["plus"]["vctrl"] - runs["minus"]["vctrl"]) / 2
        charge = (runs["plus"]["nz"] - runs["minus"]["nz"]) / 2
        if abs(response[0] - PHASE_STEP) > 0.2e-12:
            raise WaveformError(f"the forked runs start {response[0] * 1e12:.3f} ps apart from "
                                f"their common phase, not {PHASE_STEP * 1e12:.1f} ps")
        drift = loop_measure.drift_hz(runs["plus"]["edges"], common, self.f0)
        self.log(f"the preset drifts {drift / 1e6:+.2f} MHz (even part of the forked runs)")
        if abs(drift) > DRIFT_LIMIT:
            raise RuntimeError(f"the preset drifts {drift / 1e6:.2f} MHz, over "
                               f"{DRIFT_LIMIT / 1e6:.0f} MHz: the preset trim failed")

        largest = float(np.max(np.abs(response - response[0])))
        sign = correction_sign((response[0] - response[-1]) / response[0], charge[-1])
        self.log("step response in ps (transistors), vctrl and C1 in mV, even part in ps:")
        for index in range(RUN_CYCLES + 1):
            volts = f"{lift[index] * 1e3:7.3f}" if index < lift.size else "       "
            self.log(f"  {index + 1:2d} {runs['plus']['edges'][index] * 1e9:7.3f} ns: "
                     f"{response[index] * 1e12:6.3f}  {volts} {charge[index] * 1e3:7.3f}  "
                     f"{common[index] * 1e12:+6.3f}")
        return {"count": max(counts, key=abs), "divider": max(dividers), "drift": drift, "sign": sign,
                "correction_pct": (response[0] - response[-1]) / response[0] * 100,
                "largest_ps": largest * 1e12, "first_ps": response[0] * 1e12, "response": response,
                "power": float(np.mean(powers)) * 1e3, "amplitude": float(np.mean(amplitudes)),
                "charge_mv": charge[-1] * 1e3, "cpu_min_per_ns": align["cpu_min_per_ns"]}

    def model_figures(self, fitted, runs):
        """The fitted model on the transistor runs' step, at the whole deck's amplitude."""
        response, amplitude = runs["response"], runs["amplitude"]
        band = fitted["channel_bands"][self.nratio]
        block_amplitude = blockfit.amplitude_at(fitted, band, self.temp)
        share = block_amplitude / amplitude - 1
        self.log(f"tank amplitude {amplitude:.4f} V in the whole deck, {block_amplitude:.4f} V on the "
                 f"block bench ({share * 100:+.1f} %)")
        if abs(share) > AMPLITUDE_AGREEMENT:
            own = self.osc["amplitude"] / amplitude - 1
            self.log(f"note: the block bench's amplitude is {share * 100:+.1f} % from the whole deck's, over "
                     f"{AMPLITUDE_AGREEMENT * 100:.0f} %, while this bench's own {OSC_STOP * 1e9:.0f} ns "
                     f"oscillator runs at {STEP * 1e12:.0f} ps read {self.osc['amplitude']:.4f} V "
                     f"({own * 100:+.1f} %); the block bench's oscillator points differ in step and run "
                     "length, so the model takes the whole deck's amplitude")
        model = self.model_response(fitted, response[0], amplitude)
        self.log("step response in ps (transistors, model): " + ", ".join(
            f"{measured * 1e12:.3f}/{modelled * 1e12:.3f}" for measured, modelled in zip(response, model)))
        trim = blockfit.trim_at(fitted, self.nratio, self.temp, blockfit.Corner(os.environ))
        return {"model_error": loop_measure.response_error_pct(response, model),
                "model_correction_pct": (model[0] - model[-1]) / model[0] * 100,
                "block_amplitude": block_amplitude, "model_trim": trim,
                "kss": blockfit.kss_at(fitted, band, self.temp, trim, amplitude)}

    def run_times(self):
        """CPU and wall minutes of each ngspice run of this bench."""
        times = {}
        for job in self.jobs:
            name = job["name"]
            started = json.loads((self.dir / f"{name}.start.json").read_text())["wall"]
            cpu = child_seconds((self.dir / f"{name}.times").read_text()) / 60
            times[name] = (cpu, (job.get("ended", time.time()) - started) / 60)
        return times

    def report(self, settle, runs):
        minutes = (time.time() - self.started) / 60
        times = self.run_times()
        self.log("ngspice runs, CPU and wall minutes: " + ", ".join(
            f"{name} {cpu:.1f}/{wall:.1f}" for name, (cpu, wall) in times.items()))
        if settle is not None:
            print("# settling run (schematic, behavioural oscillator and dividers), first settled window")
            print(f"count_error = {abs(settle['count'])}")
            print(f"wander_ps = {settle['wander']:.4f}")
            print(f"settle_cycles = {settle['settled_cycles']}")
            print(f"settle_start_ps = {settle['start_ps']:.3f}")
            print(f"settle_mean_move_ps = {settle['mean_move_ps']:.4f}")
            print(f"settle_c1_move_uv = {settle['c1_move_uv']:.3f}")
            print(f"settle_kss_ua_rad = {settle['kss'] * 1e6:.4f}")
            print(f"slice_cpu_min = {settle['cpu_min_per_ns'] * 5:.3f}")
        print("# transistor runs (schematic, whole deck, +e and -e from one preset)")
        print(f"correction_sign = {runs['sign']}")
        print(f"divider_error = {runs['divider']}")
        print(f"power_mw = {runs['power']:.3f}")
        print(f"runs_count_error = {abs(runs['count'])}")
        print(f"runs_first_ps = {runs['first_ps']:.4f}")
        print(f"runs_correction_pct = {runs['correction_pct']:.2f}")
        print(f"runs_largest_correction_ps = {runs['largest_ps']:.4f}")
        print(f"runs_drift_mhz = {runs['drift'] / 1e6:.3f}")
        print(f"runs_amplitude_v = {runs['amplitude']:.4f}")
        print(f"whole_cpu_min_per_ns = {runs['cpu_min_per_ns']:.3f}")
        if "model_error" in runs:
            print("# model fitted from the block benches, on the transistor runs' step")
            print(f"model_error_pct = {runs['model_error']:.2f}")
            print(f"model_correction_pct = {runs['model_correction_pct']:.2f}")
            print(f"model_kss_ua_rad = {runs['kss'] * 1e6:.4f}")
            print(f"model_trim = {runs['model_trim']}")
            print(f"model_block_amplitude_v = {runs['block_amplitude']:.4f}")
        print("# run time")
        if "settle" in times:
            print(f"settle_cpu_min = {times['settle'][0]:.2f}")
        print(f"cpu_min = {blockfit.cpu_minutes():.2f}")
        print(f"runtime_min = {minutes:.2f}")

    def run_whole(self):
        self.compile_model()
        self.check_presets()
        vctrl = self.preset["vctrl"]
        limit = self.args.whole_cycles
        stop = ALIGN + 4 * TREF + (limit + 2 * SETTLED_CYCLES + 4) * TREF
        whole = self.launch("whole", self.warm_deck("whole", vctrl, -START_ERROR, "close", stop, limit))
        self.log(f"whole transistor run: vctrl {vctrl:.4f} V, trim {self.preset['trim']}, at most "
                 f"{limit} cycles after the close")
        settle = self.launch("settle", self.settle_deck(detect_only=True))
        try:
            self.finish(settle)
        except Exception:
            (self.dir / "settle.failed").touch()
            raise
        self.finish(whole)
        return self.whole_figures(self.read_run("whole"), limit)

    def whole_figures(self, data, limit):
        state = json.loads((self.dir / "whole.json").read_text())
        close = json.loads((self.dir / "whole.close.json").read_text())
        ref, _, lags, c1 = settle_series(data, state, close["close"], close["lock_delay"])
        self.log("phase against the settling run's lock point (ps) and C1 (mV), every 10 cycles: "
                 + " ".join(f"{ref[index] * 1e9:.0f}:{lags[index] * 1e12:+.2f}/{c1[index] * 1e3:.3f}"
                            for index in range(0, lags.size, 10)))
        figures = settled_figures(data, state, close["close"], close["lock_delay"], limit)
        power = loop_measure.mean_power(data["time"], [data["i(vvdd)"], data["i(vvcc)"]],
                                        [self.vdd, self.vcc], *figures["window"])
        self.log(f"whole run settled after {figures['settled_cycles']} cycles "
                 f"({figures['settled_ns']:.1f} ns after the close): mean phase moved "
                 f"{figures['mean_move_ps']:+.3f} ps, C1 {figures['c1_move_uv']:+.2f} uV")
        print("# whole transistor run, first settled window")
        print(f"count_error = {abs(figures['count'])}")
        print(f"wander_ps = {figures['wander']:.4f}")
        print(f"power_mw = {power * 1e3:.3f}")
        print(f"whole_start_error_ps = {figures['start_ps']:.2f}")
        print(f"whole_settled_cycles = {figures['settled_cycles']}")
        print(f"whole_mean_move_ps = {figures['mean_move_ps']:.4f}")
        print(f"whole_c1_move_uv = {figures['c1_move_uv']:.3f}")
        print(f"runtime_min = {(time.time() - self.started) / 60:.2f}")
        return 0


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nratio", type=int, default=27)
    parser.add_argument("--whole", action="store_true",
                        help="close the whole transistor deck from the start error until it settles")
    parser.add_argument("--whole-cycles", type=int, default=WHOLE_LIMIT,
                        help="reference cycles after the close that the whole run may take")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_LIMIT,
                        help="reference cycles after the close that the settling run may take")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOOP_BENCH_JOBS", "2")),
                        help="ngspice runs at once (default LOOP_BENCH_JOBS or 2)")
    parser.add_argument("--hook", choices=sorted(HOOKS), help=argparse.SUPPRESS)
    parser.add_argument("--state", help=argparse.SUPPRESS)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    if args.hook:
        return run_hook(args.hook, args.state)
    bench = Bench(args)
    try:
        return bench.run_whole() if args.whole else bench.run()
    finally:
        bench.stop_all()


if __name__ == "__main__":
    sys.exit(main())
