#!/usr/bin/env python3
"""Oscillator amplitude calibration at one band and control voltage"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "osc.sp"
CODES = 8

# Each step runs 2.2 ns from the operating point. The controller gives the comparator
# 64 clk90 cycles a code, so each step reads the comparator's inputs, the held peak
# against the trip level, over the last 0.6 ns, as the osc bench's probes do.
STOP_NS = 2.2
FROM_NS = 1.6
STEP_LINE = re.compile(r"^step code (\d+) (\S+) (\S+) (\S+)\s*$")


class CalibrationError(RuntimeError):
    pass


def circuit_text():
    """The osc bench's circuit, without its title, control section and .end."""
    try:
        text = BENCH.read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read {BENCH}: {error}") from error
    lines = text.split("\n")[1:]
    ends = [index for index, line in enumerate(lines)
            if line.strip().lower() in (".end", ".control")]
    if not ends:
        raise CalibrationError(f"{BENCH} has no .end line")
    return "\n".join(lines[:ends[0]]).replace("$ROOT", str(ROOT))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def write_deck(path, header, netlist, band, vctrl, temp=None):
    lines = ["Oscillator amplitude calibration", f".include {header}", f".include {netlist}",
             circuit_text(), ".control", "set num_threads=1", "op",
             "let vddop = v(vdd)", "set vddv = \"$&vddop\"", "destroy all"]
    if temp is not None:
        lines.append(f"option temp = {temp}")
    for index, level in enumerate(bits(band, 4)):
        lines.append(f"let level = {level} * $vddv")
        lines.append(f"alter vb{index} dc = $&level")
    lines.append(f"alter vvc dc = {vctrl}")

    # step the code up from 0 and stop at the first that sets amp_hi
    lines.append("set finished = 0")
    for code in range(CODES):
        lines.append("if $finished eq 0")
        for index, level in enumerate(bits(code, 3)):
            lines.append(f" let level = {level} * $vddv")
            lines.append(f" alter va{index} dc = $&level")
        lines += [
            f" tran 0.1p {STOP_NS}n 0 1p",
            " let vd = v(tank_p) - v(tank_n)",
            " let period = -1",
            f" meas tran period trig vd val=0 td={FROM_NS}n rise=1 targ vd val=0"
            f" td={FROM_NS}n rise=9",
            " let peak = -1",
            f" meas tran peak max vd from={FROM_NS}n to={STOP_NS}n",
            " let flag = -1",
            " let vsense = v(xampdet.peak) - v(xampdet.ref)",
            f" meas tran flag avg vsense from={FROM_NS}n to={STOP_NS}n",
            " let ghz = 8 / period / 1e9",
            " let level = flag gt 0",
            f" echo step code {code} $&peak $&ghz $&level",
            " if level > 0.5",
            "  set finished = 1",
            " end",
            " destroy all",
            "end",
        ]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def parse(text):
    """Steps from the deck's output, checked; returns code, amplitude, GHz and set."""
    steps = []
    for line in text.splitlines():
        match = STEP_LINE.match(line.strip())
        if not match:
            continue
        try:
            code, peak, ghz, level = int(match[1]), float(match[2]), float(match[3]), \
                float(match[4])
        except ValueError as error:
            raise CalibrationError(f"unparsed step line: {line.strip()}") from error
        if peak <= 0 or ghz <= 0:
            raise CalibrationError(f"code {code} measured no oscillation")
        steps.append((code, peak, ghz, level > 0.5))
    if not steps:
        raise CalibrationError("the deck reported no step")
    if [step[0] for step in steps] != list(range(len(steps))):
        raise CalibrationError("the steps did not run up from code 0")
    if any(step[3] for step in steps[:-1]):
        raise CalibrationError("the steps ran past a code that set amp_hi")
    if not steps[-1][3] and steps[-1][0] != CODES - 1:
        raise CalibrationError(f"the steps stopped at code {steps[-1][0]} with amp_hi low")
    code, peak, ghz, is_set = steps[-1]
    return {"code": code, "amp_v": peak, "freq_ghz": ghz, "amp_hi": is_set,
            "steps": [{"code": c, "amp_v": a, "freq_ghz": f, "amp_hi": s}
                      for c, a, f, s in steps]}


def prepare_init(folder):
    """Outside signoff, put the kit's ngspice init (its OSDI models) beside the deck."""
    if os.environ.get("SPICE_USERINIT_DIR") or (folder / ".spiceinit").is_file():
        return
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / \
        "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise CalibrationError(f"no ngspice init: set SPICE_USERINIT_DIR or provide {kit}")
    (folder / ".spiceinit").write_text(kit.read_text())


def spice_environment():
    """The environment for ngspice; the kit's init needs PDK to find its models."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def calibrate(header, netlist, band, vctrl, temp=None, workdir=None):
    """Run the osc bench's circuit at one band and vctrl, stepping the code as the
    controller does. Returns code, amp_v (differential peak), freq_ghz, amp_hi (False
    when even code 7 leaves it low) and the steps. Raises CalibrationError."""
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise CalibrationError(f"{name} {path} is missing")
    if not 0 <= int(band) <= 15:
        raise CalibrationError(f"band {band} is outside 0 to 15")
    folder = Path(workdir or tempfile.mkdtemp(prefix="osc_cal_"))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"osc_cal_b{int(band)}.sp"
    prepare_init(folder)
    write_deck(deck, Path(header).resolve(), Path(netlist).resolve(), int(band), vctrl, temp)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, env=spice_environment())
    except FileNotFoundError as error:
        raise CalibrationError("ngspice is not installed") from error
    (folder / f"osc_cal_b{int(band)}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CalibrationError(f"ngspice exited with {run.returncode}")
    return parse(run.stdout)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cell netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workdir")
    args = parser.parse_args(argv[1:])
    if not args.header or not args.netlist:
        print("osc_cal: give --header and --netlist", file=sys.stderr)
        return 2
    print(f"calibrating band {args.band} at vctrl {args.vctrl} V", file=sys.stderr)
    try:
        result = calibrate(args.header, args.netlist, args.band, args.vctrl, args.temp,
                           args.workdir)
    except CalibrationError as error:
        print(f"osc_cal: {error}", file=sys.stderr)
        return 1
    for step in result["steps"]:
        print(f"step code {step['code']}: {step['amp_v']:.4f} V, {step['freq_ghz']:.4f} GHz, "
              f"amp_hi {int(step['amp_hi'])}", file=sys.stderr)
    print(f"code = {result['code']}")
    print(f"amp_v = {result['amp_v']:.6g}")
    print(f"freq_ghz = {result['freq_ghz']:.6g}")
    print(f"amp_hi = {int(result['amp_hi'])}")
    return 0 if result["amp_hi"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
