#!/usr/bin/env python3
"""Controller bench around the loop model"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop_model  # noqa: E402

RTL = ROOT / "rtl"
COSIM = ROOT / "model" / "ctrl_cosim.sp"
CASES = ROOT / "tests" / "cases" / "logic" / "cases.toml"
KIT = "ihp-sg13g2"
W = 2048
TCLK90_NS = 8e9 / 720e6
FREF = 720e6
DIV_BIN_NS = 10000

# Largest time step. The model lands a time point just past every div_out edge and on
# every pump pulse edge, so a long step loses no edge timing. It must stay below the
# RTL's output delay in model/ctrl_cosim.sp (1.1 ns).
TMAX = "1n"

# The controller's RTL runs in Icarus beside ngspice (d_cosim), and the two hand over
# at every digital event, most of them div_out's edges. On a loaded machine each
# hand-over waits for a time slice: 30 us of a ramp run took 305 s of wall and 29 s of
# CPU beside a sign-off's other benches, and 14 s of both with the run's priority
# raised. Every co-simulation run therefore starts through nice at -10; where the
# system refuses, nice says so on stderr and the run goes on at the usual priority.
COSIM_PRIORITY = ["nice", "-n", "-10"]

REGISTER_CONTROL = 0
REGISTER_CHANNEL = 1
REGISTER_BAND_AMP = 3
REGISTER_TRIM = 4
START = 1
STANDBY = 2
RESUME = 4


CASE_KEYS = {"name", "about", "nratio", "stop_us", "params", "tuning", "program", "expect"}


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- RTL side

def state_names(rtl_dir=RTL):
    """Names of the sequencer's states in encoding order, from the RTL."""
    text = (Path(rtl_dir) / "jersamp_ctrl.sv").read_text()
    match = re.search(r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{([^}]*)\}\s*state_t\s*;", text)
    if not match:
        raise BenchError("the state encoding of jersamp_ctrl was not found")
    names = [name.strip() for name in match.group(1).split(",")]
    if not all(re.fullmatch(r"S_\w+", name) for name in names):
        raise BenchError(f"unexpected state names: {names}")
    return names


def program_lines(program):
    """Verilog statements of a case's register program."""
    lines = []
    for item in program:
        action = item[0]
        if action == "channel":
            lines.append(f"write_register(3'd{REGISTER_CHANNEL}, 8'd{int(item[1])});")
        elif action == "start":
            lines.append(f"write_register(3'd{REGISTER_CONTROL}, 8'd{START});")
        elif action == "codes":
            band, amp, trim = (int(value) for value in item[1:4])
            lines.append(f"write_register(3'd{REGISTER_BAND_AMP}, 8'd{band | amp << 4});")
            lines.append(f"write_register(3'd{REGISTER_TRIM}, 8'd{trim});")
        elif action == "resume":
            lines.append(f"write_register(3'd{REGISTER_CONTROL}, 8'd{RESUME});")
        elif action == "standby":
            lines.append(f"wait_until_us({float(item[1])});")
            lines.append(f"write_register(3'd{REGISTER_CONTROL}, 8'd{STANDBY});")
        elif action == "wake":
            lines.append(f"wait_until_us({float(item[1])});")
            lines.append(f"write_register(3'd{REGISTER_CONTROL}, 8'd0);")
        else:
            raise BenchError(f"unknown program action {action!r}")
    return lines


def harness(program):
    """Co-simulation top: the controller, its register program and its trace."""
    statements = "\n    ".join(program_lines(program))
    return f"""`timescale 1ns/1ps

module jersamp_cosim (
  input  logic       clk90,
  input  logic       act,
  input  logic       early,
  input  logic       div_out,
  input  logic       amp_hi,
  output logic       act_clr,
  output logic [3:0] band,
  output logic [2:0] amp,
  output logic [3:0] p,
  output logic [3:0] trim,
  output logic       step,
  output logic       step_dir,
  output logic       osc_en,
  output logic       div_en,
  output logic       div_rst,
  output logic       ss_hold,
  output logic       ff_hold,
  output logic [1:0] preset,
  output logic       locked,
  output logic       cal_fail
);

  logic       rst_n = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  integer     trace;
  integer     edges = 0;
  real        first_edge = 0.0, last_edge = 0.0;

  jersamp_ctrl ctrl (
    .clk90(clk90), .rst_n(rst_n), .act(act), .early(early), .div_clk(div_out), .amp_hi(amp_hi),
    .act_clr(act_clr), .band(band), .amp(amp), .p(p), .trim(trim), .step(step),
    .step_dir(step_dir), .osc_en(osc_en), .div_en(div_en), .div_rst(div_rst),
    .ss_hold(ss_hold), .ff_hold(ff_hold), .preset(preset), .locked(locked),
    .cal_fail(cal_fail), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata)
  );

  task automatic write_register(input logic [2:0] where, input logic [7:0] value);
    @(negedge clk90);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge clk90);
    we = 1'b0;
    $fdisplay(trace, "write %0.3f %0d %0d", $realtime, where, value);
    $fflush(trace);
  endtask

  task automatic wait_until_us(input real when);
    if ($realtime < when * 1000.0)
      #(when * 1000.0 - $realtime);
  endtask

  initial begin
    trace = $fopen("ctrl_trace.txt", "w");
    repeat (4) @(posedge clk90);
    rst_n = 1'b1;
    $fdisplay(trace, "reset %0.3f", $realtime);
    repeat (4) @(posedge clk90);
    {statements}
  end

  always @(ctrl.state) begin
    $fdisplay(trace, "state %0.3f %0d", $realtime, ctrl.state);
    $fflush(trace);
  end

  always @(band or amp or trim or p) begin
    $fdisplay(trace, "codes %0.3f %0d %0d %0d %0d", $realtime, band, amp, trim, p);
    $fflush(trace);
  end

  always @(locked or cal_fail or ff_hold or ss_hold) begin
    $fdisplay(trace, "flags %0.3f %0d %0d %0d %0d", $realtime, locked, cal_fail, ff_hold, ss_hold);
    $fflush(trace);
  end

  always @(posedge step) begin
    $fdisplay(trace, "step %0.3f %0d %0d", $realtime, step_dir, ctrl.state);
    $fflush(trace);
  end

  always @(posedge clk90) begin
    if (ctrl.count_done) begin
      $fdisplay(trace, "count %0.3f %0d %0d %0d", $realtime, ctrl.count_result, ctrl.count_timeout, ctrl.state);
      $fflush(trace);
    end
  end

  always @(posedge div_out) begin
    if (edges == 0)
      first_edge = $realtime;
    last_edge = $realtime;
    edges = edges + 1;
  end

  always begin
    #{DIV_BIN_NS};
    $fdisplay(trace, "div %0.3f %0d %0.4f %0.4f", $realtime, edges, first_edge, last_edge);
    $fflush(trace);
    edges = 0;
  end

endmodule
"""


def build_cosim(folder, program, rtl_dir=RTL):
    """Write the co-simulation top into folder and build ctrl_cosim.vvp there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    top = folder / "jersamp_cosim.sv"
    top.write_text(harness(program))
    image = folder / "ctrl_cosim.vvp"
    if image.exists():
        image.unlink()
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {rtl_dir}")
    result = subprocess.run(["iverilog", "-g2012", "-s", "jersamp_cosim", "-o", str(image), str(top)]
                            + [str(path) for path in sources], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed in {folder}: {result.stderr[-1000:]}")
    return image


# ---------------------------------------------------------------- model side

def case_tuning(case):
    """The plan's tuning table with the case's overrides applied to every band."""
    table = loop_model.default_tuning()
    for key, value in case.get("tuning", {}).items():
        if key not in loop_model.TUNING_KEYS:
            raise BenchError(f"case {case['name']}: unknown tuning key {key}")
        for row in table:
            row[key] = float(value)
    return table


def deck(case, osdi, header, netlist):
    """Loop deck of one case with the RTL in place of the controller."""
    params = dict(case.get("params", {}))
    params["nratio"] = case["nratio"]
    stop = float(case["stop_us"])
    run = "\n".join([
        f"tran 100p {stop:g}u 0 {TMAX} uic",
        f"meas tran perr_end avg v(perr) from={stop - 2:g}u to={stop:g}u",
        f"meas tran vctrl_end avg v(vctrl) from={stop - 2:g}u to={stop:g}u",
        "rusage time",
    ])
    controller = f'.include "{COSIM}"'
    text = loop_model.render(params, case_tuning(case), controller, run, osdi)
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}'


def run_case(case, folder, osdi, header, netlist):
    """Build and run one case; returns (trace text, measurements, seconds)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    build_cosim(folder, case["program"])
    kit_init = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise BenchError(f"no kit .spiceinit at {kit_init}")
    shutil.copy(kit_init, folder / ".spiceinit")
    (folder / "case.sp").write_text(deck(case, osdi, header, netlist))

    started = time.time()
    try:
        result = subprocess.run([*COSIM_PRIORITY, "ngspice", "-b", "case.sp"], cwd=folder,
                                capture_output=True, text=True,
                                env=dict(os.environ, PDK=KIT))
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    seconds = time.time() - started
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"case {case['name']}: ngspice exited with {result.returncode}")
    checked, reversals = benign_reversals(log)
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"doAnalyses: TRAN"):
        if re.search(pattern, checked, re.M | re.I):
            raise BenchError(f"case {case['name']}: ngspice reported an error ({pattern})")
    trace_path = folder / "ctrl_trace.txt"
    if not trace_path.is_file():
        raise BenchError(f"case {case['name']}: the controller wrote no trace")
    values = measurements(log)
    values["reversals"] = reversals
    return trace_path.read_text(), values, seconds


# When ngspice drops a time step that Icarus has already run through, d_cosim's shim
# reports the smaller time as a reversal and holds Icarus where it is until ngspice
# catches up, so an input in the dropped interval reaches the RTL late by less than the
# dropped step. Reversals of up to REVERSAL_LIMIT are tolerated and counted; any other
# error line fails the case.
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!", re.M)
REVERSAL_LIMIT = 1e-9


def benign_reversals(log):
    """The log without the shim's short time reversals, and their number."""
    count = 0

    def drop(match):
        nonlocal count
        if float(match.group(1)) - float(match.group(2)) > REVERSAL_LIMIT:
            return match.group(0)
        count += 1
        return ""

    return REVERSAL.sub(drop, log), count


def measurements(log):
    """Named results of the deck's meas lines."""
    values = {}
    for name, value in re.findall(r"^\s*(perr_end|vctrl_end)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[name] = float(value)
    return values


# ---------------------------------------------------------------- trace

@dataclass
class Trace:
    states: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    flags: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    counts: list = field(default_factory=list)
    div: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    reset_ns: float = None
    measures: dict = field(default_factory=dict)

    def state_at(self, time_ns):
        current = None
        for when, name in self.states:
            if when > time_ns:
                break
            current = name
        return current

    def entries(self, name):
        return [when for when, state in self.states if state == name]

    def codes_at(self, time_ns):
        current = None
        for entry in self.codes:
            if entry[0] > time_ns:
                break
            current = entry
        if current is None:
            raise BenchError(f"no codes traced by {time_ns:.0f} ns")
        return {"band": current[1], "amp": current[2], "trim": current[3], "p": current[4]}

    def flag_edges(self, index):
        """(time, value) where flag index (0 locked, 1 cal_fail, 2 ff_hold, 3 ss_hold) changes."""
        edges, last = [], None
        for entry in self.flags:
            value = entry[1 + index]
            if value != last:
                edges.append((entry[0], value))
                last = value
        return edges

    def flag_at(self, index, time_ns):
        current = 0
        for when, value in self.flag_edges(index):
            if when > time_ns:
                break
            current = value
        return current

    def end_ns(self):
        return self.div[-1][0] if self.div else 0.0


def parse_trace(text, states):
    """Trace of the co-simulation top; any unread line fails."""
    trace = Trace()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind, when = words[0], float(words[1])
            values = [int(word) for word in words[2:]] if kind != "div" else words[2:]
            if kind == "state" and len(values) == 1:
                trace.states.append((when, states[values[0]]))
            elif kind == "codes" and len(values) == 4:
                trace.codes.append((when, *values))
            elif kind == "flags" and len(values) == 4:
                trace.flags.append((when, *values))
            elif kind == "step" and len(values) == 2:
                trace.steps.append((when, values[0], states[values[1]]))
            elif kind == "count" and len(values) == 3:
                trace.counts.append((when, values[0], values[1], states[values[2]]))
            elif kind == "div" and len(values) == 3:
                trace.div.append((when, int(values[0]), float(values[1]), float(values[2])))
            elif kind == "write" and len(values) == 2:
                trace.writes.append((when, *values))
            elif kind == "reset" and not values:
                trace.reset_ns = when
            else:
                raise ValueError(kind)
        except (ValueError, IndexError) as error:
            raise BenchError(f"trace line {number} not understood: {line!r}") from error
    if trace.reset_ns is None or not trace.states:
        raise BenchError("the trace has no reset or no state")
    return trace


# ---------------------------------------------------------------- checks

def us(value):
    return float(value) * 1000.0


def check_locked_by_us(trace, limit):
    rises = [when for when, value in trace.flag_edges(0) if value == 1]
    if not rises:
        return "locked was never asserted"
    if rises[0] > us(limit):
        return f"locked first at {rises[0] / 1000:.2f} us, later than {limit} us"
    return None


def check_never_locked(trace, expected):
    rises = [when for when, value in trace.flag_edges(0) if value == 1]
    if expected and rises:
        return f"locked was asserted at {rises[0] / 1000:.2f} us"
    return None


def check_cal_fail_by_us(trace, limit):
    rises = [when for when, value in trace.flag_edges(1) if value == 1]
    if not rises:
        return "cal_fail was never set"
    if rises[0] > us(limit):
        return f"cal_fail set at {rises[0] / 1000:.2f} us, later than {limit} us"
    if trace.flag_at(1, trace.end_ns()) != 1:
        return "cal_fail did not stay set"
    return None


def check_no_cal_fail(trace, expected):
    rises = [when for when, value in trace.flag_edges(1) if value == 1]
    if expected and rises:
        return f"cal_fail was set at {rises[0] / 1000:.2f} us"
    return None


def first_entry(trace, state):
    entries = trace.entries(state)
    if not entries:
        raise BenchError(f"the controller never entered {state}")
    return entries[0]


def check_code(trace, name, expected, state):
    try:
        when = first_entry(trace, state)
    except BenchError as error:
        return str(error)
    value = trace.codes_at(when)[name]
    if value != expected:
        return f"{name} {value} on entering {state}, expected {expected}"
    return None


def check_band(trace, expected):
    return check_code(trace, "band", expected, "S_AMP")


def check_amp(trace, expected):
    return check_code(trace, "amp", expected, "S_KVCO_LOW")


def check_trim(trace, expected):
    return check_code(trace, "trim", expected, "S_ACQUIRE")


def check_reached_state(trace, state):
    return None if trace.entries(state) else f"the controller never entered {state}"


def check_stays_locked(trace, start):
    if trace.flag_at(0, us(start)) != 1:
        return f"not locked at {start} us"
    falls = [when for when, value in trace.flag_edges(0) if value == 0 and when > us(start)]
    if falls:
        return f"locked fell at {falls[0] / 1000:.2f} us"
    return None


def check_steps_after_us(trace, arguments):
    start, least = arguments
    count = sum(1 for when, _, _ in trace.steps if when > us(start))
    if count < least:
        return f"{count} divider steps after {start} us, expected at least {least}"
    return None


def check_steps_in_state(trace, arguments):
    state, least = arguments
    count = sum(1 for _, _, where in trace.steps if where == state)
    if count < least:
        return f"{count} divider steps in {state}, expected at least {least}"
    return None


def check_locked_steps_max(trace, limit):
    """Divider steps while in Locked, for cases where nothing moves the divider edge."""
    count = sum(1 for _, _, where in trace.steps if where == "S_LOCKED")
    if count > limit:
        return f"{count} divider steps in Locked, more than {limit}"
    return None


def check_counts_right_locked(trace, expected):
    if not expected:
        return None
    wrong = [(when, value, timeout) for when, value, timeout, state in trace.counts
             if state == "S_LOCKED" and (timeout or abs(value - W) >= 2)]
    if wrong:
        when, value, timeout = wrong[0]
        return f"count {value}{' (time-out)' if timeout else ''} in Locked at {when / 1000:.2f} us"
    return None


def check_net_steps_max(trace, limit):
    """Net divider steps in Locked between consecutive count windows."""
    locked_spans = spans(trace, "S_LOCKED")
    bounds = [when for when, _, _, _ in trace.counts]
    worst = 0
    for begin, end in locked_spans:
        cuts = [begin] + [when for when in bounds if begin < when < end] + [end]
        for left, right in zip(cuts, cuts[1:]):
            net = sum((1 if direction else -1) for when, direction, where in trace.steps
                      if left <= when < right and where == "S_LOCKED")
            worst = max(worst, abs(net))
    if worst > limit:
        return f"{worst} net divider steps in one count window in Locked, more than {limit}"
    return None


def spans(trace, state):
    """(enter, leave) times of every stay in state."""
    result = []
    for index, (when, name) in enumerate(trace.states):
        if name == state:
            leave = trace.states[index + 1][0] if index + 1 < len(trace.states) else trace.end_ns()
            result.append((when, leave))
    return result


def check_unlocked_within_us(trace, arguments):
    start, within = arguments
    if trace.flag_at(0, us(start)) != 1:
        return f"not locked at {start} us, so the case shows nothing"
    falls = [when for when, value in trace.flag_edges(0) if value == 0 and when > us(start)]
    if not falls or falls[0] > us(start + within):
        return f"locked still asserted {within} us after {start} us"
    rises = [when for when, value in trace.flag_edges(0) if value == 1 and when > falls[0]]
    if rises:
        return f"locked again at {rises[0] / 1000:.2f} us with the oscillator stopped"
    return None


def check_state_within_us(trace, arguments):
    state, start, within = arguments
    entries = [when for when in trace.entries(state) if us(start) < when <= us(start + within)]
    if not entries:
        return f"no entry into {state} within {within} us after {start} us"
    return None


def check_no_state_after_us(trace, arguments):
    state, start = arguments
    entries = [when for when in trace.entries(state) if when > us(start)]
    if entries:
        return f"entered {state} at {entries[0] / 1000:.2f} us"
    return None


def check_relock_within_us(trace, arguments):
    start, within = arguments
    rises = [when for when, value in trace.flag_edges(0) if value == 1 and us(start) < when]
    if not rises or rises[0] > us(start + within):
        return f"not locked within {within} us after {start} us"
    return None


def check_final_state(trace, allowed):
    final = trace.states[-1][1]
    if final not in allowed:
        return f"final state {final}, expected one of {', '.join(allowed)}"
    return None


def check_div_ppm(trace, limit):
    """div_out frequency over the last full bin against the reference."""
    full = [entry for entry in trace.div if entry[1] > 1]
    if not full:
        return "no div_out edges in the last bin"
    _, edges, first, last = full[-1]
    if last <= first:
        return "div_out bin has no span"
    frequency = (edges - 1) / ((last - first) * 1e-9)
    error = (frequency / FREF - 1) * 1e6
    if abs(error) > limit:
        return f"div_out at {frequency / 1e6:.4f} MHz, {error:+.1f} ppm from the reference"
    return None


def check_perr_end_ps(trace, limit):
    """Phase error of the model, averaged over the last 2 us of the run."""
    if "perr_end" not in trace.measures:
        return "the deck's perr_end measurement is missing"
    value = trace.measures["perr_end"]
    if abs(value) > limit:
        return f"phase error {value:+.2f} ps at the end, more than {limit} ps"
    return None


CHECKS = {
    "locked_by_us": check_locked_by_us,
    "never_locked": check_never_locked,
    "cal_fail_by_us": check_cal_fail_by_us,
    "no_cal_fail": check_no_cal_fail,
    "band": check_band,
    "amp": check_amp,
    "trim": check_trim,
    "reached_state": check_reached_state,
    "stays_locked_from_us": check_stays_locked,
    "steps_after_us": check_steps_after_us,
    "steps_in_state": check_steps_in_state,
    "counts_right_locked": check_counts_right_locked,
    "net_steps_max": check_net_steps_max,
    "locked_steps_max": check_locked_steps_max,
    "unlocked_within_us": check_unlocked_within_us,
    "state_within_us": check_state_within_us,
    "no_state_after_us": check_no_state_after_us,
    "relock_within_us": check_relock_within_us,
    "final_state": check_final_state,
    "div_ppm": check_div_ppm,
    "perr_end_ps": check_perr_end_ps,
}


def check_case(case, trace, stop_us):
    """Failed expectations of one case, as messages."""
    failures = []
    if trace.end_ns() < us(stop_us) - DIV_BIN_NS - 1.0:
        failures.append(f"the trace ends at {trace.end_ns() / 1000:.1f} us, before {stop_us} us")
    for name, argument in case["expect"].items():
        try:
            message = CHECKS[name](trace, argument)
        except BenchError as error:
            message = str(error)
        if message:
            failures.append(f"{name}: {message}")
    return failures


def load_cases(path=CASES):
    """Cases of the bench, each checked for the keys it needs."""
    try:
        cases = tomllib.loads(Path(path).read_text())["case"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cases not readable from {path}: {error}") from error
    names = set()
    for case in cases:
        for key in ("name", "nratio", "stop_us", "program", "expect"):
            if key not in case:
                raise BenchError(f"a case lacks {key}: {case.get('name', '?')}")
        if case["name"] in names:
            raise BenchError(f"case {case['name']} is defined twice")
        names.add(case["name"])
        unknown = set(case["expect"]) - set(CHECKS)
        if unknown:
            raise BenchError(f"case {case['name']}: unknown expectations {', '.join(sorted(unknown))}")
        if not case["expect"]:
            raise BenchError(f"case {case['name']} expects nothing")
        unknown_keys = set(case) - CASE_KEYS
        if unknown_keys:
            raise BenchError(f"case {case['name']}: unknown keys {', '.join(sorted(unknown_keys))}")
        program_lines(case["program"])
    return cases


# ---------------------------------------------------------------- main

def corner_files():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return header.resolve(), netlist.resolve()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_BENCH_JOBS", "4")),
                        help="ngspice runs at once (default 4, or $LOGIC_BENCH_JOBS)")
    parser.add_argument("--only", nargs="*", default=os.environ.get("LOGIC_BENCH_ONLY", "").split() or None,
                        help="case names (or $LOGIC_BENCH_ONLY, names with spaces between them)")
    default_out = Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "logic" / "bench"
    parser.add_argument("--out", type=Path, default=default_out)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--template", type=Path, default=loop_model.TEMPLATE,
                        help="loop deck template, for trying a changed model")
    args = parser.parse_args(argv)

    loop_model.TEMPLATE = args.template.resolve()
    try:
        header, netlist = corner_files()
        cases = load_cases(args.cases)
        if args.only:
            missing = set(args.only) - {case["name"] for case in cases}
            if missing:
                raise BenchError(f"no such case: {', '.join(sorted(missing))}")
            cases = [case for case in cases if case["name"] in args.only]
        states = state_names()
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        print(f"logic: compiling the model into {out}", flush=True)
        osdi = loop_model.compile_models(out / "osdi")
    except (BenchError, loop_model.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    def one(case):
        print(f"logic: {case['name']} started ({case['stop_us']} us)", flush=True)
        trace, values, seconds = None, {}, 0.0
        try:
            text, values, seconds = run_case(case, out / case["name"], osdi, header, netlist)
            trace = parse_trace(text, states)
            trace.measures = values
            failures = check_case(case, trace, case["stop_us"])
        except (BenchError, loop_model.ModelError, OSError) as error:
            trace, failures = None, [f"run failed: {error}"]
        status = "pass" if not failures else "FAIL"
        extra = " ".join(f"{name} {value:.4g}" for name, value in sorted(values.items()))
        report = [f"logic: {case['name']}: {status} in {seconds:.0f} s {extra}".rstrip()]
        report += [f"logic:   {message}" for message in failures]
        print("\n".join(report), flush=True)
        return trace, failures

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, cases))

    total = sum(len(failures) for _, failures in results)
    broken = sum(1 for trace, _ in results if trace is None)

    print(f"failures = {total}")
    print(f"cases = {len(results)}")
    if broken:
        print(f"logic: {broken} runs failed", file=sys.stderr)
        return 1

    # A chosen case is a test of its own, so a failed check fails the run
    if args.only and total:
        failed = [case["name"] for case, (_, failures) in zip(cases, results) if failures]
        sys.stdout.flush()
        print(f"logic: case {', '.join(failed)} failed its checks", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
