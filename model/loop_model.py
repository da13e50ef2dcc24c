#!/usr/bin/env python3
"""Behavioural loop deck"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
TEMPLATE = MODEL / "loop.sp"
BANDS = 16
TUNING_KEYS = ("c0", "c1", "c2", "c3", "d1", "d2")

INPUTS = ("band0", "band1", "band2", "band3", "amp0", "amp1", "amp2",
          "trim0", "trim1", "trim2", "trim3", "p0", "p1", "p2", "p3",
          "step", "step_dir", "osc_en", "div_en", "div_rst", "ss_hold", "ff_hold",
          "preset0", "preset1", "act_clr")
OUTPUTS = ("clk90", "act", "early", "div_out", "amp_hi")


class ModelError(RuntimeError):
    pass


def default_tuning():
    """Tuning table of the plan at typical: 200 MHz a band, 1.45 GHz/V, -0.6 % over the range."""
    return [{"c0": 18.39 + 0.2 * band, "c1": 1.45, "c2": 0.0, "c3": 0.0,
             "d1": -3.6e-5, "d2": 0.0} for band in range(BANDS)]


def tuning_card(tuning):
    """Model parameters of tuning.va for a table of 16 bands."""
    if len(tuning) != BANDS:
        raise ModelError(f"the tuning table needs {BANDS} bands, not {len(tuning)}")
    words = []
    for band, row in enumerate(tuning):
        for key in TUNING_KEYS:
            value = float(row[key])
            if not math.isfinite(value):
                raise ModelError(f"band {band} has a non-finite {key}")
            words.append(f"{key}_{band}={value:.9g}")
    lines = [" ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "\n+ ".join(lines)


def template_defaults():
    """Numeric .param defaults of the template."""
    values = {}
    for line in TEMPLATE.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                try:
                    values[name] = spice_number(value)
                except ValueError:
                    pass
    return values


def spice_number(text):
    """Float of a SPICE number with an engineering suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def clock_phase(rise, period, duty):
    """init_phase of a d_osc whose output rises at time rise (degrees)."""
    return ((1 - duty - rise / period) * 360) % 360


def gate_lines(values, pulsed):
    """sspump gate: a pulse of Tp a cycle, or its average for long runs."""
    if not pulsed:
        return "vgate gate 0 {tp_share}"
    period = 1 / values["fref"]
    rise = values["tref0"] + period / 2 + values["pulser_delay"]
    phase = clock_phase(rise, period, values["tp_share"])
    return ("vgaterate gaterate 0 1\n"
            "agate gaterate gated gateclock\n"
            f".model gateclock d_osc(cntl_array=[0 2] freq_array=[{{fref}} {{fref}}] duty_cycle={{tp_share}}\n"
            f"+ init_phase={phase:.6f} rise_delay=1e-12 fall_delay=1e-12)\n"
            "agatea [gated] [gate] tolevel1")


def compile_models(folder):
    """Compile osc.va and divphase.va into folder and return their paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in ("osc", "divphase", "tuning"):
        target = folder / f"{name}.osdi"
        result = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.exists():
            raise ModelError(f"openvaf failed on {name}.va: {result.stderr[-400:]}")
        paths[name] = target
    return paths


def set_params(text, params):
    """Replace the value of each named .param in the deck text."""
    for name, value in params.items():
        pattern = re.compile(rf"(^\.param\b[^\n]*?\s){re.escape(name)}=(\{{[^}}]*\}}|\S+)", re.M)
        formatted = f"{value:.9g}" if isinstance(value, (int, float)) else str(value)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={formatted}", text)
        if count != 1:
            raise ModelError(f"parameter {name} is defined {count} times in the template")
    return text


def static_controller(levels):
    """Sources that hold every controller input at a logic level (0 or 1), or follow a
    source given as text in volts (1 V is high)."""
    unknown = set(levels) - set(INPUTS)
    if unknown:
        raise ModelError(f"unknown controller inputs: {', '.join(sorted(unknown))}")
    lines = []
    for name in INPUTS:
        level = levels.get(name, 0)
        value = level if isinstance(level, str) else (1 if level else 0)
        lines.append(f"v{name} {name}_level 0 {value}")
    sources = " ".join(f"{name}_level" for name in INPUTS)
    lines.append(f"astatic [{sources}]\n+ [{' '.join(INPUTS)}] tobit")
    return "\n".join(lines)


def code_levels(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def locked_levels(band, amp, trim, nratio):
    """Controller inputs of the Locked mode: both pumps as in Locked, divider running."""
    levels = {"osc_en": 1, "div_en": 1, "div_rst": 0, "ss_hold": 0, "ff_hold": 1}
    levels.update(code_levels("band", band, 4))
    levels.update(code_levels("amp", amp, 3))
    levels.update(code_levels("trim", trim, 4))
    levels.update(code_levels("p", nratio - 16, 4))
    return levels


def plan_trim_gains():
    """sspump gain of each trim code against code 8: 4 % of the nominal gain a code."""
    return [(0.7 + 0.04 * code) / 1.02 for code in range(16)]


def trim_card(gains):
    if len(gains) != 16 or not all(gain > 0 for gain in gains):
        raise ModelError("the trim table needs 16 positive gains")
    points = ", ".join(f"{code}, {gain:.6g}" for code, gain in enumerate(gains))
    return f"pwl(v(trimcode), {points})"


def leak_card(table):
    """Leakage out of vctrl in nA against vctrl, from [vctrl, nA] rows, held at the ends."""
    rows = sorted((float(volts), float(value)) for volts, value in table)
    if len(rows) < 2 or len({volts for volts, _ in rows}) != len(rows):
        raise ModelError("the leakage table needs two or more distinct voltages")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise ModelError("the leakage table holds a value that is not finite")
    low, high = rows[0][0], rows[-1][0]
    points = ", ".join(f"{volts:.4f}, {value:.6g}" for volts, value in rows)
    return f"pwl(min(max(v(vctrl), {low:.4f}), {high:.4f}), {points})"


def render(params, tuning, controller, run, osdi, pulsed=False, trim_gains=None, leak_table=None):
    """Whole deck text from the template."""
    text = TEMPLATE.read_text()
    text = set_params(text, params)
    values = template_defaults()
    values.update(params)
    period = 1 / values["fref"]
    text = text.replace("@REF_PHASE@", f"{clock_phase(values['tref0'], period, 0.5):.6f}")
    text = text.replace("@GATE@", gate_lines(values, pulsed))
    text = text.replace("@TUNING@", tuning_card(tuning))
    text = text.replace("@TRIM_GAIN@", trim_card(trim_gains or plan_trim_gains()))
    text = text.replace("@LEAK@", "leak_na" if leak_table is None else leak_card(leak_table))
    marker = "* @CONTROLLER@"
    if text.count(marker) != 1:
        raise ModelError("the template lacks its controller marker")
    text = text.replace(marker, controller)
    for name in ("osc", "divphase", "tuning"):
        text = text.replace(f"@OSDI_{name.upper()}@", str(osdi[name]))
    text = text.replace("@RUN@", run)
    leftover = re.findall(r"@[A-Z_0-9]+@", text)
    if leftover:
        raise ModelError(f"unfilled template fields: {', '.join(leftover)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--stop", default="20u")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    osdi = compile_models(folder)
    vctrl = 0.6 + (19.44 - 18.39 - 0.2 * args.band) / 1.45
    params = {"vctrl_start": vctrl}
    controller = static_controller(locked_levels(args.band, 4, 8, 27))
    run = (f"tran 100p {args.stop} 0 1n uic\n"
           "rusage all\nwrdata loop.txt v(perr) v(vctrl) v(div_wave)")
    (folder / "loop.sp").write_text(render(params, default_tuning(), controller, run, osdi))
    print(f"wrote {folder / 'loop.sp'} at vctrl {vctrl:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
