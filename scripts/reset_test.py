#!/usr/bin/env python3
"""Controller reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "jersamp_ctrl"
CLOCK = "clk90"
RESET = "rst_n"
FREE_CLOCKS = ("div_clk",)
RESET_CYCLES = 24
CHECK_CYCLES = 64


class ResetTestError(Exception):
    pass


def module_ports(text, module=TOP):
    """Ports of a module as (direction, name, width), in declaration order."""
    match = re.search(r"\bmodule\s+" + module + r"\b(.*?)\);", text, re.S)
    if not match:
        raise ResetTestError(f"module {module} not found")
    header = re.sub(r"//[^\n]*", "", match.group(1))
    if "#(" in header:
        header = header[header.index(")") + 1:]
    ports = []
    for item in header.split(","):
        found = re.search(r"\b(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[(\d+):(\d+)\])?\s*(\w+)\s*$",
                          item.strip())
        if not found:
            raise ResetTestError(f"unparsed port declaration: {item.strip()!r}")
        direction, _, msb, lsb, name = found.groups()
        width = abs(int(msb) - int(lsb)) + 1 if msb is not None else 1
        ports.append((direction, name, width))
    if not any(direction == "output" for direction, _, _ in ports):
        raise ResetTestError(f"module {module} has no outputs")
    return ports


def testbench(ports):
    """Testbench that holds reset with unknown and toggling inputs, then samples every output bit."""
    inputs = [(name, width) for direction, name, width in ports if direction == "input"]
    outputs = [(name, width) for direction, name, width in ports if direction == "output"]
    driven = [(name, width) for name, width in inputs if name not in (CLOCK, RESET) + FREE_CLOCKS]

    lines = ["`timescale 1ns/1ps", "module reset_tb;"]
    for name, width in inputs + outputs:
        lines.append(f"  logic [{width - 1}:0] {name};")
    lines.append(f"  {TOP} dut (" + ", ".join(f".{name}({name})" for name, _ in inputs + outputs) + ");")
    lines.append("  integer cycle;")
    lines.append("  integer seed = 7;")

    lines.append(f"  initial {CLOCK} = 1'b0;")
    lines.append(f"  always #5.555 {CLOCK} = ~{CLOCK};")
    for name in FREE_CLOCKS:
        if any(port == name for port, _ in inputs):
            lines.append(f"  initial {name} = 1'bx;")
            lines.append(f"  initial begin #3.1 {name} = 1'b0; forever #0.694 {name} = ~{name}; end")

    lines.append("  initial begin")
    lines.append(f"    {RESET} = 1'b0;")
    for name, width in driven:
        lines.append(f"    {name} = {width}'bx;")
    lines.append(f"    repeat ({RESET_CYCLES // 2}) @(negedge {CLOCK});")
    lines.append(f"    repeat ({RESET_CYCLES // 2}) begin")
    for name, width in driven:
        lines.append(f"      {name} = $random(seed);")
    lines.append(f"      @(negedge {CLOCK});")
    lines.append("    end")

    # Idle bus after the release, loop flags still toggling
    for name, width in driven:
        idle = "0" if name in ("we", "wdata") else "$random(seed)"
        lines.append(f"    {name} = {idle};")
    lines.append(f"    {RESET} = 1'b1;")
    lines.append(f"    for (cycle = 0; cycle < {CHECK_CYCLES}; cycle = cycle + 1) begin")
    lines.append(f"      @(negedge {CLOCK});")
    for name, width in outputs:
        lines.append(f"      for (int bit_index = 0; bit_index < {width}; bit_index++)")
        lines.append(f"        if ({name}[bit_index] !== 1'b0 && {name}[bit_index] !== 1'b1)")
        lines.append(f"          $display(\"UNKNOWN {name} %0d %0d\", bit_index, cycle);")
    for name, width in driven:
        if name == "addr":
            lines.append(f"      {name} = cycle;")
        elif name not in ("we", "wdata"):
            lines.append(f"      {name} = $random(seed);")
    lines.append("    end")
    lines.append(f"    $display(\"SAMPLED {CHECK_CYCLES} {sum(width for _, width in outputs)}\");")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def count_unknown(log):
    """Distinct output bits seen unknown, from the testbench's log."""
    sampled = re.findall(r"^SAMPLED (\d+) (\d+)$", log, re.M)
    if len(sampled) != 1 or int(sampled[0][0]) == 0:
        raise ResetTestError("the testbench did not finish its samples")
    unknown = set(re.findall(r"^UNKNOWN (\w+) (\d+) \d+$", log, re.M))
    return len(unknown), sorted(unknown)


def run(rtl_dir, work_dir):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ResetTestError("iverilog or vvp is not on PATH")
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog in {rtl_dir}")
    top_text = "\n".join(path.read_text() for path in sources)
    ports = module_ports(top_text)

    work_dir.mkdir(parents=True, exist_ok=True)
    bench = work_dir / "reset_tb.sv"
    bench.write_text(testbench(ports))
    image = work_dir / "reset_tb.vvp"
    if image.exists():
        image.unlink()

    print(f"reset: compiling {len(sources)} files from {rtl_dir}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(bench)]
                              + [str(path) for path in sources],
                              capture_output=True, text=True)
    (work_dir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise ResetTestError("iverilog failed:\n" + compiled.stderr[-2000:])

    print("reset: simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=work_dir)
    (work_dir / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError("vvp failed:\n" + simulated.stderr[-2000:])
    return count_unknown(simulated.stdout)


def corner_record():
    """First line of each corner file that signoff hands to a command bench.

    The reset test has no SPICE deck, but signoff takes a command's figures only from a
    run that read its netlist, so both files are read and named in the log.
    """
    record = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            continue
        path = Path(os.environ[name])
        if not path.is_file():
            raise ResetTestError(f"{name} names {path}, which does not exist")
        lines = path.read_text().splitlines()
        record.append(f"{name.lower()} {path}: {lines[0] if lines else '(empty)'}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "reset" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "logic" / "reset"
    parser.add_argument("--work", type=Path, default=default_work)
    args = parser.parse_args(argv)
    try:
        for line in corner_record():
            print(f"reset: {line}")
        count, bits = run(args.rtl, args.work)
    except (ResetTestError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name, index in bits:
        print(f"reset: unknown after reset: {name}[{index}]")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
