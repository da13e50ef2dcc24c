#!/usr/bin/env python3
"""Oscillator bench: runs and figures"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import osc_cal  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

BANDS = 16
COLUMNS = ("kind", "band", "code", "vc", "temp", "freq", "amp", "hi", "ivco", "ibuf", "oxide")
PROBE, WINDOW, DRIFT, REFERENCE = 0, 1, 2, 3
DRIFT_BANDS = (0, BANDS - 1)
DRIFT_TEMPS = (-40.0, 125.0)
TARGET_V = 0.5
CODES = 8

# Control window at every corner and supply: its ends, the fpump presets mid - 0.15 V
# and mid + 0.15 V, and its middle. The gain at each end is the chord between the end
# and the preset beside it; the controller sets trim from the chord between the two
# presets, so flatness is every quarter chord against that one.
WINDOW_VOLTS = (0.25, 0.42, 0.57, 0.72, 0.89)
CENTRE = 2
WINDOW_EDGES = (0, len(WINDOW_VOLTS) - 1)
TRIM_CHORD = (1, 3)

# Window rule, each side: half-window x Kvco >= (step/2 + 2 counts + drift) x 1.2
COUNT_GHZ = 0.0095
RULE_COUNTS = 2
RULE_FACTOR = 1.2

# Each process runs half of the bank; the first also runs band 0's drift and the
# start-up from the supply ramp, the second band 15's drift. A share's first band
# starts its code search at START_CODES, near the code it needs at typical; each later
# band starts at the code the band below it found.
SHARES = ((0, 1, 2, 3, 4, 5, 6, 7), (8, 9, 10, 11, 12, 13, 14, 15))
START_CODES = (4, 3)

# Segment lengths of the calibration run (ns). The controller waits 64 clk90 cycles
# for each code, and the comparator takes up to 3 ns to decide near its trip level.
# The bench therefore reads the comparator's inputs, the held peak against the trip
# level, which settle with the tank in about 1 ns. The first segment also gives the
# found code's amplitude when the search ends where it started: the kick leaves it
# 1.9 percent high after 2 ns and 0.8 percent after 3 ns, about what a step down leaves
# after 1.3 ns. A step up, above all from code 3 to 4, dips the amplitude while the
# tail's base line recovers, so it gets the longer segment.
FIRST_NS = 3.0
DOWN_NS = 1.3
UP_NS = 2.0
READ_NS = 0.35
PROBE_SPAN_NS = 0.58
PROBE_PERIODS = 8

# The window's ends and centre and the drift points each run from their own operating
# point, because a step of vctrl takes several ns to leave the varactor gates. The
# frequency settles within 0.1 percent 0.6 ns after the kick.
WINDOW_NS = 0.95
WINDOW_SPAN_NS = 0.32
WINDOW_PERIODS = 4

# Start-up: supplies from zero with en low, en and the kick once the bias has settled.
# The tail takes about 3 ns after en to reach its current, so the kick's ring decays
# first and the swing grows again from its remainder. At slow and -40 C the swing at
# band 0 is 0.06 V 1 ns after the kick and 0.23 V 3 ns after it, so the swing is read
# 2.8 to 3.3 ns after the kick.
STARTUP_EN_NS = 40.0
STARTUP_KICK_NS = 40.2
STARTUP_STOP_NS = 43.5
STARTUP_READ_NS = 0.5
STARTUP_BAND = 0
STARTUP_MIN_UA = 150.0

# Time step. Every run steps at 2 ps, as the loop does, in 60 % of the time 1 ps takes.
# The trapezoidal rule runs an LC tank slow by a known amount, f_h = atan(pi f h) / (pi h),
# 0.43 % at 18 GHz and 2 ps: 2 ps runs of band 0 at tt read 0.305 % at 17.66 GHz and
# 0.332 % at 18.51 GHz below 1 ps runs, as the rule gives, and amplitudes within 0.25 %.
# Every frequency is therefore taken back to a zero step, f = tan(pi f_h h) / (pi h), and
# each share runs its first band at mid-window once more at 1 ps: taken back the same
# way, it must agree with its 2 ps twin within WARP_TOLERANCE, a third of the
# correction. In CI the pairs agreed within 0.006 % at tt and 0.010 % at fast; at slow
# the 2 ps runs read only 0.25 and 0.29 % below the 1 ps runs, and the pairs agreed
# within 0.035 % (band 0) and 0.055 % (band 8), about 10 MHz.
STEP_PS = 2.0
REFERENCE_STEP_PS = 1.0
WARP_TOLERANCE = 1e-3

# Thin-oxide stress: pairs of nodes whose difference is watched in every run
OXIDE = [("v(vdd)", None)]
OXIDE += [(f"v(xvco.{gate}{k})", "v(vctrl)") for k in range(1, 5) for gate in ("gp", "gn")]
for k in range(4):
    OXIDE += [(f"v(xvco.kd{k})", f"v(xvco.sw{k})"), (f"v(xvco.ks{k})", f"v(xvco.sw{k})"),
              (f"v(xvco.kd{k})", f"v(xvco.ks{k})"), (f"v(xvco.kd{k})", None),
              (f"v(xvco.ks{k})", None)]
OXIDE += [("v(en)", "v(xoscbuf.esp)"), ("v(en)", "v(xoscbuf.esn)"),
          ("v(vccbias)", "v(ibias_vco)"), ("v(vccbias)", "v(ibias_buf)"),
          ("v(vccbias)", "v(ibias_div)"), ("v(vccbias)", "v(ibias_amp)"),
          ("v(vccamp)", "v(xampdet.ref)"), ("v(xampdet.peak)", "v(xampdet.ct)"),
          ("v(xampdet.peak)", "v(xampdet.f2)")]


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- decks

def _bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def _set_bits(prefix, vector, width):
    """Control lines that set the sources prefix0.. to the bits of a vector's value."""
    lines = [f"let rest = {vector}"]
    for index in reversed(range(width)):
        weight = 1 << index
        lines += [f"let bit = rest ge {weight}", f"let rest = rest - {weight} * bit",
                  "let level = bit * $vddv", f"alter {prefix}{index} dc = $&level"]
    return lines


def _oxide_lines():
    lines = ["let worst = 0"]
    for high, low in OXIDE:
        term = f"abs({high} - {low})" if low else f"abs({high})"
        lines.append(f"let worst = max(worst, vecmax({term}))")
    return lines


def _advance(length_ns):
    """Continue the stopped transient by length_ns (control vectors live in $results)."""
    return [
        f"let tnow = tnow + {length_ns * 1e-9:.4e}",
        'set tendv = "$&tnow"',
        "setplot $run",
        "delete all",
        "stop when time > $tendv",
        "resume",
        "setplot $results",
    ]


def _measure(span_ns=PROBE_SPAN_NS, periods=PROBE_PERIODS, read_ns=READ_NS):
    """Measure the last part of the run up to tnow, in the run's plot: the mean period
    over the given count of periods in the last span_ns, the rest over read_ns."""
    return [
        f"let tmeas = tnow - {span_ns * 1e-9:.4e}",
        "let tread = tnow - 2e-12",
        f"let tfrom = tnow - {read_ns * 1e-9:.4e}",
        'set measv = "$&tmeas"', 'set readv = "$&tread"', 'set fromv = "$&tfrom"',
        "setplot $run",
        "let vd = v(tank_p) - v(tank_n)",
        "let period = -1",
        "meas tran period trig vd val=0 td=$measv rise=1 targ vd val=0 td=$measv "
        f"rise={periods + 1} > /dev/null",
        f"let period = period / {periods}",
        "let vdpeak = -1",
        "meas tran vdpeak max vd from=$fromv to=$readv > /dev/null",
        "let vsense = v(xampdet.peak) - v(xampdet.ref)",
        "let margin = -1",
        "meas tran margin avg vsense from=$fromv to=$readv > /dev/null",
        "let icore = 1",
        "meas tran icore avg i(vvcc) from=$fromv to=$readv > /dev/null",
        "let ifollow = 1",
        "meas tran ifollow avg i(vvccbuf) from=$fromv to=$readv > /dev/null",
        "let celsius = -1000",
        "meas tran celsius avg v(tsense) from=$fromv to=$readv > /dev/null",
        "setplot $results",
    ]


MEASURED = ("celsius", "period", "vdpeak", "margin", "icore", "ifollow")


def wave_name(band):
    return f"wave_b{band}.txt"


def _wave(band):
    """Write the run's tank and output differences, for the output's fundamental."""
    return ["setplot $run", "let vtank = v(tank_p) - v(tank_n)",
            "let vout = v(out_p) - v(out_n)", f"wrdata {wave_name(band)} vtank vout",
            "setplot $results"]


def _keep():
    """Copy the last measurement into the results plot, to be stored later."""
    return [f"let keep_{name} = {{$run}}.{name}" for name in MEASURED]


def _store(kind, vcnow, source="{$run}."):
    """Copy the last measurement, or the kept one with source "keep_", into the
    result vectors."""
    return [
        f"let kind[n] = {kind}",
        "let band[n] = bandnow",
        "let code[n] = codenow",
        f"let vc[n] = {vcnow}",
        f"let temp[n] = {source}celsius",
        f"let freq[n] = 1 / {source}period / 1e9",
        f"let amp[n] = {source}vdpeak",
        f"let hi[n] = {source}margin gt 0",
        f"let ivco[n] = -{source}icore * 1e3",
        f"let ibuf[n] = -{source}ifollow * 1e3",
        "let oxide[n] = -1",
        "let rowband[n] = bandnow",
        "let hit = hi[n]",
        "let anow = amp[n]",
        f"echo row {kind} band $&bandnow code $&codenow amp $&anow hi $&hit",
        "let n = n + 1",
    ]


def _oxide_store():
    """Largest thin-oxide stress of the run, given to each of its rows."""
    lines = ["setplot $run"] + _oxide_lines() + ["setplot $results"]
    return lines + ["let oxide = oxide + (rowband eq bandnow) * (oxide lt 0) * ({$run}.worst + 1)"]


def _band_lines(band):
    """One band: a continuous run at the window centre from the kick that steps the code
    from the previous band's, down while the detector reads high and up while it reads
    low, then a run from its own operating point at each window end with the code it
    found. The run's start doubles as the centre point when the search ends at the
    code it started with; otherwise the centre gets its own run, because a code step
    leaves the tail's base line recovering for several ns, which moved the frequency
    enough to tilt the gain of the two halves by 3 percent."""
    stop_ns = FIRST_NS + UP_NS * (CODES + 1) + 1.0
    lines = [f"* band {band}", "setplot $results", f"let bandnow = {band}",
             "let codenow = startcode"]
    lines += _set_bits("vb", "bandnow", 4)
    lines += ["alter vvc dc = $wcentre", "option temp = $tcorner"]
    lines += _set_bits("va", "codenow", 3) + [
        "delete all", f"stop when time > {WINDOW_NS}n", f"tran 0.1p {stop_ns:.2f}n 0 {STEP_PS:g}p",
        "set run = $curplot", "setplot $results", f"let tnow = {WINDOW_NS * 1e-9:.4e}"]
    lines += _measure(WINDOW_SPAN_NS, WINDOW_PERIODS) + _keep() + _wave(band)
    lines += _advance(FIRST_NS - WINDOW_NS) + _measure() + _store(PROBE, "$wcentre")
    down = _set_bits("va", "codenow", 3) + _advance(DOWN_NS) + _measure() + \
        _store(PROBE, "$wcentre")
    up = _set_bits("va", "codenow", 3) + _advance(UP_NS) + _measure() + \
        _store(PROBE, "$wcentre")

    # down while high, at most to code 0; the lowest code that reads high wins
    lines += ["let found = codenow",
              "if hit gt 0.5",
              " let going = 1",
              " while going gt 0",
              "  if codenow le 0",
              "   let going = 0",
              "   let found = 0",
              "  else",
              "   let codenow = codenow - 1"]
    lines += ["   " + line for line in down]
    lines += ["   if hit lt 0.5",
              "    let going = 0",
              "    let found = codenow + 1",
              "   end",
              "  end",
              " end",

              # up while low, at most to code 7
              "else",
              " let going = 1",
              " while going gt 0",
              "  if codenow ge 7",
              "   let going = 0",
              "   let found = 7",
              "  else",
              "   let codenow = codenow + 1"]
    lines += ["   " + line for line in up]
    lines += ["   let found = codenow",
              "   if hit gt 0.5",
              "    let going = 0",
              "   end",
              "  end",
              " end",
              "end",
              f"let calcode[{band}] = found",
              "let codenow = found",
              "let reuse = abs(found - startcode) lt 0.5",
              "if reuse gt 0.5"]
    lines += [" " + line for line in _store(WINDOW, "$wcentre", "keep_")]
    lines += ["end"]
    lines += _oxide_store() + ["destroy $run"]
    lines += _set_bits("va", "codenow", 3)

    def window_run(volts):
        lines = [f"alter vvc dc = {volts:g}"] + _single_run(WINDOW_NS) + \
            _measure(WINDOW_SPAN_NS, WINDOW_PERIODS) + _store(WINDOW, f"{volts:g}")
        if volts == WINDOW_VOLTS[CENTRE]:
            lines += _wave(band)
        return lines + _oxide_store() + ["destroy $run"]

    for index, volts in enumerate(WINDOW_VOLTS):
        if index == CENTRE:
            lines += ["if reuse lt 0.5"] + [" " + line for line in window_run(volts)] + ["end"]
        else:
            lines += window_run(volts)
    lines += ["let startcode = found", f"echo band {band} done, code $&found",
              "alter vvc dc = $wcentre"]
    return lines


def _single_run(length_ns, step_ps=STEP_PS):
    """A run of length_ns from the operating point, left as $run with tnow at its end.
    The 0.1 ps print step only shortens the first time step: with 1 ps the first step
    failed to converge at the window bottom at tt in low codes."""
    return ["delete all", f"tran 0.1p {length_ns}n 0 {step_ps:g}p", "set run = $curplot",
            "setplot $results", f"let tnow = {length_ns * 1e-9:.4e}"]


def _reference_lines(band):
    """The band at its calibrated code and mid-window once more, at the reference step."""
    lines = [f"* step reference of band {band}", "setplot $results", f"let bandnow = {band}",
             f"let codenow = calcode[{band}]"]
    lines += _set_bits("vb", "bandnow", 4) + _set_bits("va", "codenow", 3)
    lines += ["alter vvc dc = $wcentre"] + _single_run(WINDOW_NS, REFERENCE_STEP_PS)
    lines += _measure(WINDOW_SPAN_NS, WINDOW_PERIODS) + _store(REFERENCE, "$wcentre")
    lines += _oxide_store() + ["destroy $run"]
    return lines


def _drift_lines(band):
    """Band at its calibrated code and window centre at both ends of the temperature
    range, each from its own operating point."""
    lines = [f"* drift of band {band}", "setplot $results", f"let bandnow = {band}",
             f"let codenow = calcode[{band}]"]
    lines += _set_bits("vb", "bandnow", 4)
    lines += _set_bits("va", "codenow", 3)
    lines += ["alter vvc dc = $wcentre"]
    for celsius in DRIFT_TEMPS:
        lines += [f"option temp = {celsius:g}"] + _single_run(WINDOW_NS)
        lines += _measure(WINDOW_SPAN_NS, WINDOW_PERIODS) + _store(DRIFT, "$wcentre")
        lines += ["setplot $run"] + _oxide_lines() + ["setplot $results", "let last = n - 1",
                                                     "let oxide[last] = {$run}.worst",
                                                     "destroy $run"]
    lines += ["option temp = $tcorner"]
    return lines


def _startup_lines():
    """Every supply from zero with en low, band 0 at code 0; en rises once the bias has
    settled, and the kick follows because a transient has no device noise. The bias
    reaches 90 percent within about 20 ns at every corner, so en waits 40 ns. The step
    is limited to 5 ps: with 20 ps the run stopped on a time step too small at the
    reference HBT as en switched the low-band tail segments on at fast, 125 C and low
    supplies (10 ps got through there). Band 0 at code 0 starts slowest: at slow and
    -40 C it swings 0.06 V 1 ns after the kick, band 15 0.17 V."""
    lines = [
        "* start-up from the supply ramp",
        "setplot $results",
        "option temp = $tcorner",
        "alterparam rampfrom = 0",
        f"alterparam enat = {STARTUP_EN_NS}n",
        f"alterparam kickat = {STARTUP_KICK_NS}n",
        "reset",
    ]

    # set the codes after reset, which puts every source back to its netlist value
    lines += ["let startband = " + str(STARTUP_BAND)] + _set_bits("vb", "startband", 4)

    # raise vctrl over the wait for en, ahead of the varactor well's ring, which its
    # 40 ns filter brings up from vdd; the filter caps hold vctrl lower still on silicon
    lines += [f"alter @vvc[pwl] = [ 0 0 {STARTUP_EN_NS:g}n {WINDOW_VOLTS[CENTRE]:g} ]"]
    lines += ["let startamp = 0"] + _set_bits("va", "startamp", 3)
    return lines + [
        "delete all",
        f"tran 5p {STARTUP_STOP_NS}n 0 5p",
        "let iend = -1",
        f"meas tran iend find i(vmvco) at={STARTUP_EN_NS}n > /dev/null",
        "let itarget = 0.9 * iend",
        "let tbias = -1",
        "meas tran tbias when i(vmvco) = $&itarget cross=1 > /dev/null",
        "let vd = v(tank_p) - v(tank_n)",
        "let swing = -1",
        f"meas tran swing max vd from={STARTUP_STOP_NS - STARTUP_READ_NS}n "
        f"to={STARTUP_STOP_NS}n > /dev/null",
        "echo startup $&tbias $&swing $&iend",
    ]


LOAD_HZ = 10e6


def _load_lines():
    """Small-signal capacitance from vctrl at mid-window, at the operating point."""
    return [f"alter vvc dc = {WINDOW_VOLTS[CENTRE]:g}", f"ac lin 1 {LOAD_HZ / 1e6:g}meg {LOAD_HZ / 1e6:g}meg",
            f"let cload = abs(imag(i(vvc))) / (2 * pi * {LOAD_HZ:g})",
            "echo vctrl_load $&cload", "destroy all"]


def control_text(bands, drift=(), startup=False, start_code=START_CODES[0], load=False):
    """ngspice control section for one process: the load on vctrl if asked, its bands
    in order, then the drift of the listed bands, then the start-up run."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7",
             "op", "let vddop = v(vdd)", "let tnow = v(tsense)", 'set vddv = "$&vddop"',
             'set tcorner = "$&tnow"', f"set wcentre = {WINDOW_VOLTS[CENTRE]:g}", "destroy all"]
    if load:
        lines += _load_lines()
    lines += ["setplot new", "set results = $curplot", "let size = 200"]
    for name, fill in (("kind", -1), ("band", -1), ("code", -1), ("vc", -1), ("temp", -1000),
                       ("freq", -1), ("amp", -1), ("hi", -1), ("ivco", -1), ("ibuf", -1),
                       ("oxide", -1), ("rowband", -1)):
        lines.append(f"let {name} = vector(size) * 0 + {fill}")
    lines += [f"let calcode = vector({BANDS}) * 0 - 1", "let n = 0",
              f"let startcode = {int(start_code)}"]
    for band in bands:
        lines += _band_lines(band)
    lines += _reference_lines(bands[0])
    for band in drift:
        lines += _drift_lines(band)

    # write the runs made, with point as the table's first column
    lines += [
        "setplot $results", "let last = n - 1", "let count = n", 'set lastv = "$&last"',
        'set countv = "$&count"', "setplot new", "let point = vector($countv)",
    ]
    for name in COLUMNS:
        lines.append(f"let {name} = {{$results}}.{name}[0,$lastv]")
    lines.append("wrdata osc_points.txt point " + " ".join(COLUMNS))
    if startup:
        lines += _startup_lines()
    lines += ["echo bench done", ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(path, header, netlist, bands, drift=(), startup=False,
               start_code=START_CODES[0], load=False):
    text = "\n".join(["Oscillator bench share", f".include {header}", f".include {netlist}",
                      osc_cal.circuit_text(),
                      control_text(bands, drift, startup, start_code, load)])
    Path(path).write_text(text)


# ---------------------------------------------------------------- runs

def run_share(folder, header, netlist, index, bands, drift, startup, load):
    """Run one process's share in its own folder; returns its points path and output."""
    share = Path(folder) / f"share{index}"
    share.mkdir(parents=True, exist_ok=True)
    osc_cal.prepare_init(share)
    write_deck(share / "osc.sp", Path(header).resolve(), Path(netlist).resolve(), bands,
               drift, startup, START_CODES[index], load)
    started = time.time()
    try:
        run = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=share, capture_output=True,
                             text=True, env=osc_cal.spice_environment())
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not installed") from error
    (share / "osc.log").write_text(run.stdout + run.stderr)
    print(f"share {index}: bands {bands[0]} to {bands[-1]} in {time.time() - started:.0f} s",
          file=sys.stderr, flush=True)
    if run.returncode != 0:
        raise MeasureError(f"share {index}: ngspice exited with {run.returncode}")
    if "bench done" not in run.stdout:
        raise MeasureError(f"share {index} stopped early (see {share / 'osc.log'})")
    return share / "osc_points.txt", run.stdout


def merge_points(paths, output):
    """Join the shares' tables into one with a running point number."""
    tables = []
    for path in paths:
        try:
            tables.append(read_wrdata(path))
        except WaveformError as error:
            raise MeasureError(str(error)) from error
    rows = []
    for data in tables:
        for index in range(data["kind"].size):
            rows.append([data[name][index] for name in COLUMNS])
    with open(output, "w") as handle:
        handle.write(" point " + " ".join(COLUMNS) + "\n")
        for index, row in enumerate(rows):
            handle.write(f" {index:d} " + " ".join(f"{value:.7e}" for value in row) + "\n")


def startup_figure(text):
    """bias_start_ns from the start-up run's echo line, with its checks."""
    lines = [line.split() for line in text.splitlines() if line.startswith("startup ")]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise MeasureError("the start-up run reported no result")
    try:
        tbias, swing, iend = (float(value) for value in lines[0][1:])
    except ValueError as error:
        raise MeasureError(f"unparsed start-up line: {' '.join(lines[0])}") from error
    if iend * 1e6 < STARTUP_MIN_UA:
        raise MeasureError(f"start-up: the oscillator's reference ends at {iend * 1e6:.1f} uA")
    if tbias <= 0:
        raise MeasureError("start-up: the oscillator's reference never reaches 90 percent")
    if swing < 0.1:
        raise MeasureError(f"start-up: the tank swings {swing:.3f} V "
                           f"{STARTUP_STOP_NS - STARTUP_KICK_NS:.1f} ns after the kick")
    return tbias * 1e9 - 1


def load_figure(text):
    """vctrl_load_ff from the load run's echo line."""
    lines = [line.split() for line in text.splitlines() if line.startswith("vctrl_load ")]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise MeasureError("the load run reported no result")
    try:
        farads = float(lines[0][1])
    except ValueError as error:
        raise MeasureError(f"unparsed load line: {' '.join(lines[0])}") from error
    if not 0 < farads < 1e-10:
        raise MeasureError(f"the load on vctrl reads {farads:g} F")
    return farads * 1e15


def fundamental(time, reference, signal, periods=WINDOW_PERIODS):
    """Peak amplitude of signal's fundamental over the last whole periods of reference,
    which sets the frequency and the span (rising zero crossings, interpolated)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform's time does not rise or its columns differ")
    try:
        edges = crossings(time, reference, 0.0, "rise")
    except WaveformError as error:
        raise MeasureError(str(error)) from error
    if edges.size < periods + 1:
        raise MeasureError(f"a waveform holds {max(edges.size - 1, 0)} whole periods, "
                           f"not {periods}")
    start, stop = edges[-periods - 1], edges[-1]
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    phase = 2 * np.pi * periods * (span - start) / (stop - start)
    cosine = np.trapezoid(values * np.cos(phase), span)
    sine = np.trapezoid(values * np.sin(phase), span)
    return 2 * np.hypot(cosine, sine) / (stop - start)


def swing_table(folders, output):
    """Fundamentals of the tank and output differences of each band's centre run."""
    rows = []
    for band in range(BANDS):
        paths = [Path(folder) / wave_name(band) for folder in folders
                 if (Path(folder) / wave_name(band)).is_file()]
        if len(paths) != 1:
            raise MeasureError(f"band {band} has {len(paths)} output waveforms, not 1")
        try:
            wave = read_wrdata(paths[0])
        except WaveformError as error:
            raise MeasureError(str(error)) from error
        if not {"time", "vtank", "vout"} <= set(wave):
            raise MeasureError(f"{paths[0]} lacks time, vtank or vout")
        rows.append((band, fundamental(wave["time"], wave["vtank"], wave["vtank"]),
                     fundamental(wave["time"], wave["vtank"], wave["vout"])))
    with open(output, "w") as handle:
        handle.write(" band tank_v out_v\n")
        for band, tank, out in rows:
            handle.write(f" {band:d} {tank:.7e} {out:.7e}\n")
    return output


def load_swings(path):
    """The swing table, checked: one row a band with positive fundamentals."""
    try:
        data = read_wrdata(path)
    except WaveformError as error:
        raise MeasureError(str(error)) from error
    if not {"band", "tank_v", "out_v"} <= set(data):
        raise MeasureError(f"{path} lacks band, tank_v or out_v")
    if sorted(np.rint(data["band"]).astype(int).tolist()) != list(range(BANDS)):
        raise MeasureError(f"{path} does not hold every band once")
    if np.any(data["tank_v"] <= 0) or np.any(data["out_v"] <= 0):
        raise MeasureError(f"{path} holds a band with no swing")
    order = np.argsort(data["band"])
    return {name: data[name][order] for name in ("tank_v", "out_v")}


def run_bench(folder, header, netlist, parallel=2):
    """Run the shares at once; returns the merged table's path, the swing table's path,
    bias_start_ns and vctrl_load_ff."""
    jobs = []
    for index, bands in enumerate(SHARES):
        drift = tuple(band for band in DRIFT_BANDS if band in bands)
        jobs.append((index, bands, drift, index == 0, index == 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(run_share, folder, header, netlist, *job) for job in jobs]
        results = [future.result() for future in futures]
    output = Path(folder) / "osc_points.txt"
    merge_points([path for path, _ in results], output)
    swings = swing_table([path.parent for path, _ in results], Path(folder) / "osc_swing.txt")
    text = "\n".join(text for _, text in results)
    return output, swings, startup_figure(text), load_figure(text)


# ---------------------------------------------------------------- figures

def load_points(path):
    """Read the bench's run table and check that every run measured."""
    try:
        data = read_wrdata(path)
    except WaveformError as error:
        raise MeasureError(str(error)) from error
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks columns {', '.join(missing)}")
    if data["kind"].size == 0:
        raise MeasureError(f"{path} holds no runs")
    failed = np.nonzero(~(data["freq"] > 0) | ~(data["amp"] > 0))[0]
    if failed.size:
        raise MeasureError(f"runs {failed.tolist()} measured no oscillation")
    kinds = set(np.rint(data["kind"]).astype(int).tolist())
    known = {PROBE, WINDOW, DRIFT, REFERENCE}
    if not kinds <= known:
        raise MeasureError(f"unknown run kinds {sorted(kinds - known)}")
    return data


def unstepped(ghz, step_ps):
    """Frequency at a zero step of a tank that the trapezoidal rule ran at ghz."""
    h = step_ps * 1e-12
    phase = np.pi * np.asarray(ghz, dtype=float) * 1e9 * h
    if np.any(phase <= 0) or np.any(phase >= np.pi / 2):
        raise MeasureError(f"no zero-step frequency for {ghz} GHz at {step_ps:g} ps")
    return np.tan(phase) / (np.pi * h) / 1e9


def stepped(ghz, step_ps):
    """Frequency that the trapezoidal rule gives at step_ps for a tank at ghz."""
    h = step_ps * 1e-12
    return np.arctan(np.pi * np.asarray(ghz, dtype=float) * 1e9 * h) / (np.pi * h) / 1e9


def step_corrected(data):
    """The table with every frequency at a zero step, after checking each 1 ps reference
    run against the 2 ps window run of its band, code and control voltage."""
    kinds = np.rint(data["kind"]).astype(int)
    reference = np.nonzero(kinds == REFERENCE)[0]
    if reference.size == 0:
        raise MeasureError("the table holds no reference run to check the step against")
    step = np.where(kinds == REFERENCE, REFERENCE_STEP_PS, STEP_PS)
    ghz = unstepped(data["freq"], step)
    for row in reference:
        twins = _rows(data, WINDOW, int(round(data["band"][row])))
        twins = twins[(np.rint(data["code"][twins]) == np.rint(data["code"][row]))
                      & (np.abs(data["vc"][twins] - data["vc"][row]) < 1e-6)]
        if twins.size != 1:
            raise MeasureError(f"reference run {row} has {twins.size} window runs to compare with")
        gap = ghz[twins[0]] / ghz[row] - 1
        if abs(gap) > WARP_TOLERANCE:
            raise MeasureError(f"band {data['band'][row]:g}: the {STEP_PS:g} ps run, taken to a zero "
                               f"step, is {gap * 100:+.3f} % off the {REFERENCE_STEP_PS:g} ps run")
    return {**data, "freq": ghz}


def _rows(data, kind, band=None):
    kinds = np.rint(data["kind"]).astype(int)
    select = kinds == kind
    if band is not None:
        select &= np.rint(data["band"]).astype(int) == band
    return np.nonzero(select)[0]


def calibration(data):
    """Calibrated code, its centre-window run and whether amp_hi was set, per band."""
    table = []
    for band in range(BANDS):
        window = _rows(data, WINDOW, band)
        if window.size != len(WINDOW_VOLTS):
            raise MeasureError(f"band {band} has {window.size} window runs, "
                               f"not {len(WINDOW_VOLTS)}")
        codes = np.rint(data["code"][window]).astype(int)
        if codes[0] != codes[1]:
            raise MeasureError(f"band {band} ran its window at codes {codes.tolist()}")
        code = int(codes[0])
        probes = _rows(data, PROBE, band)
        probe_codes = np.rint(data["code"][probes]).astype(int)
        at_code = probes[probe_codes == code]
        if at_code.size == 0:
            raise MeasureError(f"band {band} has no probe at its code {code}")
        centre = int(at_code[-1])
        is_set = data["hi"][centre] > 0.5
        # the code must be the lowest that sets amp_hi: the probe below stays low
        below = probes[probe_codes == code - 1]
        if is_set and code > 0:
            if below.size == 0:
                raise MeasureError(f"band {band} has no probe below its code {code}")
            if np.any(data["hi"][below] > 0.5):
                raise MeasureError(f"band {band}: amp_hi is set below code {code}")
        if not is_set and code != 7:
            raise MeasureError(f"band {band}: amp_hi is low at code {code}")
        table.append({"code": code, "centre": centre, "set": bool(is_set),
                      "window": window[np.argsort(data["vc"][window])]})
    return table


def band_grid(data, table=None):
    """Control voltages and frequencies (GHz) of each band at the window points."""
    table = calibration(data) if table is None else table
    volts = np.zeros((BANDS, len(WINDOW_VOLTS)))
    ghz = np.zeros((BANDS, len(WINDOW_VOLTS)))
    for band, entry in enumerate(table):
        rows = list(entry["window"])
        volts[band] = data["vc"][rows]
        ghz[band] = data["freq"][rows]
    if np.any(np.abs(volts - np.array(WINDOW_VOLTS)) > 1e-6):
        raise MeasureError("bands were not run at the window points")
    return volts, ghz


def figures(data, swings):
    """Every figure the bench prints, as name -> list of values."""
    table = calibration(data)
    volts, ghz = band_grid(data, table)
    bottom, top = WINDOW_EDGES

    # reach at the window ends and the bank at mid-window
    result = {"fmin_ghz": [ghz[0, bottom]], "fmax_ghz": [ghz[-1, top]],
              "mid_fmin_ghz": [ghz[0, CENTRE]], "mid_fmax_ghz": [ghz[-1, CENTRE]]}

    # band steps and overlap
    steps = np.mean(ghz[1:] - ghz[:-1], axis=1)
    if np.any(steps <= 0):
        low = int(np.argmin(steps))
        raise MeasureError(f"band {low + 1} is not above band {low}")
    overlap = ghz[:-1, top] - ghz[1:, bottom]
    result["overlap_pct"] = [float(np.min(100 * overlap / steps))]
    result["step_mhz_min"] = [float(np.min(steps)) * 1e3]
    result["step_mhz_max"] = [float(np.max(steps)) * 1e3]

    # gain at each end, the trim chord and flatness against it
    chords = np.diff(ghz, axis=1) / np.diff(volts, axis=1)
    low, high = TRIM_CHORD
    trim = (ghz[:, high] - ghz[:, low]) / (volts[:, high] - volts[:, low])
    if np.any(trim <= 0):
        raise MeasureError(f"band {int(np.argmin(trim))} does not tune up with vctrl")
    result["kvco_bottom_ghz_per_v"] = [float(k) for k in chords[:, 0]]
    result["kvco_top_ghz_per_v"] = [float(k) for k in chords[:, -1]]
    result["kvco_trim_ghz_per_v"] = [float(k) for k in trim]
    deviation = 100 * (chords / trim[:, None] - 1)
    worst = np.unravel_index(np.argmax(np.abs(deviation)), deviation.shape)
    result["kvco_flatness_pct"] = [float(deviation[worst])]

    # calibrated amplitude
    amplitude = np.array([data["amp"][entry["centre"]] for entry in table])
    result["amp_code"] = [entry["code"] for entry in table]
    result["amp_v"] = [float(a) for a in amplitude]
    error = 100 * (amplitude / TARGET_V - 1)
    result["amp_error_pct"] = [float(error[np.argmax(np.abs(error))])]
    result["amp_unset_bands"] = [sum(1 for entry in table if not entry["set"])]

    # drift at centre vctrl and the calibrated code between the temperature ends
    drift = []
    for code in DRIFT_BANDS:
        ends = []
        for celsius in DRIFT_TEMPS:
            rows = _rows(data, DRIFT, code)
            rows = rows[np.abs(data["temp"][rows] - celsius) < 0.5]
            if rows.size != 1:
                raise MeasureError(f"band {code} has {rows.size} drift runs at {celsius:g} C")
            ends.append(data["freq"][rows[0]])
        drift.append(100 * abs(ends[0] - ends[1]) / np.mean(ends))
    result["drift_pct"] = drift

    # window rule per side, each band's step taken as the larger to its neighbours
    gaps = ghz[1:, CENTRE] - ghz[:-1, CENTRE]
    step = np.maximum(np.concatenate((gaps[:1], gaps)), np.concatenate((gaps, gaps[-1:])))
    need = RULE_FACTOR * (step / 2 + RULE_COUNTS * COUNT_GHZ
                          + max(drift) / 100 * ghz[:, CENTRE])
    result["window_margin_bottom_mhz"] = [float(np.min(ghz[:, CENTRE] - ghz[:, bottom] - need)) * 1e3]
    result["window_margin_top_mhz"] = [float(np.min(ghz[:, top] - ghz[:, CENTRE] - need)) * 1e3]

    # output drive into the tripler at the calibrated amplitude
    weakest = int(np.argmin(swings["out_v"]))
    result["out_swing_v"] = [float(swings["out_v"][weakest])]
    result["out_tank_ratio"] = [float(swings["out_v"][weakest] / swings["tank_v"][weakest])]

    # oxide stress and supply currents at the calibrated codes
    window = _rows(data, WINDOW)
    if np.any(data["oxide"] <= 0):
        raise MeasureError("a run has no oxide stress reading")
    result["thin_ox_vmax"] = [float(np.max(data["oxide"]))]
    result["vco_ma"] = [float(np.max(data["ivco"][window]))]
    result["oscbuf_ma"] = [float(np.max(data["ibuf"][window]))]
    return result


def print_figures(result, start_ns=None, load_ff=None):
    if start_ns is not None:
        print(f"bias_start_ns = {start_ns:.6g}")
    if load_ff is not None:
        print(f"vctrl_load_ff = {load_ff:.6g}")
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="?",
                        help="measure an existing osc_points.txt, with the osc_swing.txt "
                        "beside it, instead of running the bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args(argv[1:])
    try:
        if args.points:
            print(f"reading {args.points}", file=sys.stderr)
            swings = load_swings(Path(args.points).parent / "osc_swing.txt")
            print_figures(figures(step_corrected(load_points(args.points)), swings))
            return 0
        if not args.header or not args.netlist:
            print("osc_measure: give --header and --netlist, or set SIGNOFF_HEADER and "
                  "SIGNOFF_NETLIST", file=sys.stderr)
            return 2
        print(f"running the oscillator bench in {args.workdir}", file=sys.stderr, flush=True)
        path, swing_path, start_ns, load_ff = run_bench(
            args.workdir, args.header, args.netlist, max(1, min(args.parallel, len(SHARES))))
        print("measuring the runs", file=sys.stderr, flush=True)
        print_figures(figures(step_corrected(load_points(path)), load_swings(swing_path)),
                      start_ns, load_ff)
    except MeasureError as error:
        print(f"osc_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
