#!/usr/bin/env python3
"""Block measurements and their fit"""

import concurrent.futures
import itertools
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, loop_model  # noqa: E402
from scripts import osc_cal, pfd_measure, spur  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
TREF = 1 / FREF
CHANNELS = (27, 28)
COLD, HOT = -40.0, 125.0
KIT = "ihp-sg13g2"
PRESETS = ROOT / "benches" / "presets.json"

# Control window and the fpump presets, the same at every corner and supply
WINDOW = (0.25, 0.89)
MIDDLE = 0.57
PRESET_STEP = 0.15

# The controller's search runs at amplitude code 4 and its trim rule counts the chord
# over 4 W and scales it by N; 5120 is nominal.
SURVEY_CODE = 4
TRIM_START = 8
CHORD_WINDOW = 4 * 2048
CHORD_NOMINAL = 5120

# ngspice runs at once; CI may give a bench more
LANES_VARIABLE = "JERSAMP_LANES"
DEFAULT_LANES = 2

BLOCKS = ("search", "calibration", "window", "neighbours", "drift", "ends", "chord", "lock", "subsampling",
          "pump", "trim", "pfd", "leakage", "pulser", "divider", "filter", "vctrl_load")


class BenchError(RuntimeError):
    pass


def lane_count(environ=os.environ):
    text = environ.get(LANES_VARIABLE, str(DEFAULT_LANES))
    try:
        count = int(text)
    except ValueError as error:
        raise BenchError(f"{LANES_VARIABLE}={text!r} is not a whole number") from error
    if count < 1:
        raise BenchError(f"{LANES_VARIABLE} must be 1 or more")
    return count


# ---------------------------------------------------------------- corner

class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vcc = float(environ["SIGNOFF_VCC"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.lcoil = float(environ["SIGNOFF_LCOIL"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from error
        except ValueError as error:
            raise BenchError(f"corner value not a number: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.header, self.netlist = self.header.resolve(), self.netlist.resolve()
        self.vmid = MIDDLE
        self.window = WINDOW
        self.preset_step = PRESET_STEP


# ---------------------------------------------------------------- presets

def read_presets(path=PRESETS):
    """Every corner's presets, keyed "CORNER N"; a missing or garbled file fails."""
    try:
        presets = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the presets {path}: {error}") from error
    if not isinstance(presets, dict) or "generator" not in presets:
        raise BenchError(f"{path} does not name its generator")
    entries = {}
    for key, entry in presets.items():
        if key == "generator":
            continue
        if not re.fullmatch(r"\w+ \d+", key) or not isinstance(entry, dict):
            raise BenchError(f"{path}: garbled entry {key!r}")
        for field in ("band", "amp", "trim", "vctrl"):
            if field not in entry:
                raise BenchError(f"{path}: {key} has no {field}")
        entries[key] = entry
    return entries


def preset_for(presets, corner_name, nratio):
    key = f"{corner_name} {nratio}"
    if key not in presets:
        raise BenchError(f"the presets hold nothing for {key}: run make presets CORNER={corner_name}")
    return presets[key]


# ---------------------------------------------------------------- runs

# The osc bench's guess for the flat bias cell. Whether the operating point needs it,
# or fails with it, has changed with the cell and the temperature, so a deck whose
# operating point fails runs once more with the guess taken out or put in.
BIAS_GUESS = ".nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vcc-0.65}"
NO_GUESS = "* no operating-point guess"

# The cell's loop node falls about 1.18 mV/K from 0.705 V at 27 C. At 125 C with the
# flat copy that feeds fpump, neither the 27 C guess nor none converges, while a guess
# at the deck's own temperature does.
VA_27C = 0.705
VA_SLOPE = -1.18e-3


def bias_guess(celsius):
    """The flat bias cell's guess at one temperature."""
    va = VA_27C + VA_SLOPE * (celsius - 27.0)
    return f".nodeset v(xbias.va)={va:.3f} v(xbias.vb)={va:.3f} v(xbias.pg)={{vcc-0.65}}"


def deck_temperature(text):
    """The temperature a deck sets with .temp, or None."""
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.M)
    return float(match.group(1)) if match else None
OP_FAILED = "The operating point could not be simulated"
COSIM_PRIORITY = ["nice", "-n", "-10"]


def deck_head(corner, title):
    return (f"{title}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
            f".include \"{ROOT / 'blocks' / 'divider.sp'}\"\n")


def with_corner(text, corner):
    """The corner's header and netlist after the title line, as every bench deck must have."""
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "{corner.header}"\n.include "{corner.netlist}"\n{rest}'


def run_deck(folder, name, text, tolerate=False, cosim=False):
    """Run one ngspice deck in folder; returns its stdout. Fails on any error unless
    tolerate is set, for decks whose every result line shows its own failure. A deck
    with the controller's RTL (cosim) runs at a raised priority."""
    if cosim:
        return run_once(folder, name, text, tolerate, COSIM_PRIORITY)
    try:
        return run_once(folder, name, text, tolerate)
    except BenchError as error:
        if OP_FAILED not in str(error) or (BIAS_GUESS not in text and NO_GUESS not in text):
            raise
    present, other = (BIAS_GUESS, NO_GUESS) if BIAS_GUESS in text else (NO_GUESS, BIAS_GUESS)
    print(f"  {name}: operating point failed, running with the guess changed", flush=True)
    try:
        return run_once(folder, name, text.replace(present, other), tolerate)
    except BenchError as error:
        celsius = deck_temperature(text)
        if OP_FAILED not in str(error) or celsius is None:
            raise
    print(f"  {name}: operating point failed again, running with the guess at {celsius:g} C", flush=True)
    return run_once(folder, name, text.replace(present, bias_guess(celsius)), tolerate)


def run_once(folder, name, text, tolerate, prefix=()):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    try:
        result = subprocess.run([*prefix, "ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, env=dict(os.environ, PDK=KIT))
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if OP_FAILED in output:
        raise BenchError(f"{name}: {OP_FAILED}; see {Path(folder) / (name + '.log')}")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {name}; see {Path(folder) / (name + '.log')}")
    fatal = re.search(r"^(Error|ERROR)\b.*$", output, re.M)
    if fatal and not tolerate:
        raise BenchError(f"{name}: {fatal.group(0)}")
    print(f"  {name} done in {time.time() - started:.0f} s", flush=True)
    return result.stdout


def cpu_minutes():
    """CPU minutes of the ngspice runs that have ended, from this process's children."""
    times = os.times()
    return (times.children_user + times.children_system) / 60


class Lanes:
    """ngspice runs at once, the most urgent first (lowest priority number)."""

    def __init__(self, count):
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.futures = []
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(max(1, count))]
        for thread in self.threads:
            thread.start()

    def submit(self, priority, function, *args, **keywords):
        future = concurrent.futures.Future()
        self.futures.append(future)
        self.queue.put((priority, next(self.order), future, function, args, keywords))
        return future

    def work(self):
        while True:
            _, _, future, function, args, keywords = self.queue.get()
            if future is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*args, **keywords))
            except BaseException as error:  # noqa: BLE001
                future.set_exception(error)

    def close(self, cancel=False):
        """Stop the lanes once their runs are done; cancel drops the queued ones."""
        if cancel:
            for future in self.futures:
                future.cancel()
        for _ in self.threads:
            self.queue.put((math.inf, next(self.order), None, None, (), {}))
        for thread in self.threads:
            thread.join()


def echoed(output, tag, count=None):
    """Rows of numbers that a deck echoed after tag; count, when given, must match."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise BenchError(f"garbled {tag} line: {line}") from error
    if count is not None and len(rows) != count:
        raise BenchError(f"expected {count} {tag} lines, found {len(rows)}")
    if not rows:
        raise BenchError(f"no {tag} lines")
    return rows


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def copy_spiceinit(folder):
    source = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"no kit .spiceinit at {source}")
    shutil.copy(source, Path(folder) / ".spiceinit")


# ---------------------------------------------------------------- oscillator

# Each point takes its own transient from the operating point. A step of vctrl within
# a run would show too little tuning for about 2 ns, because the varactor gates follow
# it through their bias resistors, and a band step settles through the bank's 20 kohm.
# The first 0.3 ns settle from the 100 fC kick, then 5 cycles are timed: against 0.8 ns
# and 8 cycles this moved Kvco by 0.7 % and the amplitude by 1 % at typical, in 63 % of
# the time. The first step is 0.1 ps, because a 1 ps first step from the operating point
# can abort at the bottom of the window.
OSC_FROM_NS = 0.3
OSC_STOP_NS = 0.67
OSC_CYCLES = 5
OSC_STEP = 1e-12
LOCK_SPREAD = 0.03

# The model is fitted at the loop's own step, so its tuning matches the transistor loop
# it is compared with (a 2 ps step lowers the oscillator by about 0.5 %). The controller's
# picks and the budget's gains use 1 ps.
LOOP_STEP = 2e-12
MODEL_BLOCKS = ("window", "neighbours", "drift")


def osc_deck(corner, points, step=OSC_STEP):
    """Frequency and amplitude at each (band, vctrl, temp, code) point on the osc bench's
    circuit, as 'point' lines."""
    lines = ["Oscillator points for the model", f".include {corner.header}", f".include {corner.netlist}",
             osc_cal.circuit_text(), ".control", "set num_threads=1"]
    for index, (band, vctrl, temp, code) in enumerate(points):
        lines.append(f"option temp = {temp:g}")
        for prefix, value, width in (("vb", band, 4), ("va", code, 3)):
            for bit, level in enumerate(bits(value, width)):
                lines.append(f"alter {prefix}{bit} dc = {level * corner.vdd:g}")
        lines += [
            f"alter vvc dc = {vctrl:.5f}",
            f"tran 0.1p {OSC_STOP_NS}n 0 {step * 1e12:g}p",
            "let vd = v(tank_p) - v(tank_n)",
            "let period = -1",
            "let vdpeak = -1",
            f"meas tran period trig vd val=0 td={OSC_FROM_NS}n rise=1 targ vd val=0 td={OSC_FROM_NS}n "
            f"rise={OSC_CYCLES + 1}",
            f"meas tran vdpeak max vd from={OSC_FROM_NS}n to={OSC_STOP_NS}n",
            f"echo point {index} $&period $&vdpeak",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def run_osc(folder, corner, name, points, failures, step=OSC_STEP):
    """Measured points; a point that did not oscillate is left out and added to failures."""
    rows = echoed(run_deck(folder, name, osc_deck(corner, points, step), tolerate=True), "point",
                  len(points))
    results = []
    for (band, vctrl, temp, code), (index, period, peak) in zip(points, rows):
        if not (period > 0 and peak > 0.05):
            failures.append(f"oscillator band {band} at {vctrl:.3f} V and {temp:g} C gave no frequency"
                            f" (see {name}.log)")
            continue
        results.append({"band": band, "vctrl": vctrl, "temp": temp, "code": code,
                        "ghz": OSC_CYCLES / period / 1e9, "amp": peak, "step_ps": round(step * 1e12, 3)})
    return results


def run_calibration(folder, corner, band):
    """Amplitude code the controller's step from code 0 sets at band, mid-window and the
    corner's temperature (scripts/osc_cal.py)."""
    started = time.time()
    try:
        result = osc_cal.calibrate(corner.header, corner.netlist, band, corner.vmid,
                                   workdir=Path(folder) / f"cal_b{band}")
    except osc_cal.CalibrationError as error:
        raise BenchError(f"amplitude calibration of band {band}: {error}") from error
    print(f"  cal_b{band} done in {time.time() - started:.0f} s", flush=True)
    return result


def vctrl_load_deck(corner, points):
    """Capacitance on vctrl at the operating point of each (band, code, vctrl, temp): the
    varactors and their well, as 'vctrlload' lines."""
    lines = ["Load on vctrl", f".include {corner.header}", f".include {corner.netlist}",
             osc_cal.circuit_text(), ".control", "set num_threads=1", "alter vvc ac = 1"]
    for index, (band, code, vctrl, temp) in enumerate(points):
        lines.append(f"option temp = {temp:g}")
        for prefix, value, width in (("vb", band, 4), ("va", code, 3)):
            for bit, level in enumerate(bits(value, width)):
                lines.append(f"alter {prefix}{bit} dc = {level * corner.vdd:g}")
        lines += [f"alter vvc dc = {vctrl:.5f}",
                  "ac lin 1 1meg 1meg",
                  "let load = imag(-i(vvc)) / (2 * pi * 1e6)",
                  f"echo vctrlload {index} $&load",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def vctrl_loads(output, points):
    """[band, temp, vctrl, farads] of each point."""
    rows = echoed(output, "vctrlload", len(points))
    loads = []
    for (band, _, vctrl, temp), (_, load) in zip(points, rows):
        if not 0 < load < 5e-12:
            raise BenchError(f"the load on vctrl reads {load * 1e15:.1f} fF in band {band} at {vctrl:.3f} V")
        loads.append([band, temp, vctrl, load])
    return loads


def load_at(fitted, band, temp, vctrl):
    """Load on vctrl measured nearest to (temp, vctrl) in band."""
    rows = [row for row in fitted["vctrl_loads"] if row[0] == band]
    if not rows:
        raise BenchError(f"no load on vctrl was measured in band {band}")
    return min(rows, key=lambda row: (abs(row[1] - temp), abs(row[2] - vctrl)))[3]


# ---------------------------------------------------------------- sub-sampling path

# The held difference settles within three cycles, but sspump's output takes several
# cycles more to reach its settled gain. Six cycles are run and read over cycles 3 to
# 6 for the held sinusoid and the lock point, and the gain comes from the pump's own
# step run. A 2 ps step gives the same gain, amplitude and lock point as 1 ps within
# 0.2 % in half the time.
SPUR_CYCLES = 6
SPUR_WINDOW = (3, 6)
SPUR_STEP = "2p"
SPUR_PHASES = 3
TANK_SOURCE = 150

BIAS_LINES = f"""vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
{BIAS_GUESS}
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
"""

REFERENCE_LINES = f"""* reference through 50 ohm, as in the spur bench, with its clock loads
vref refsrc 0 pwl(0 {{vdd/2}} {{edge/2}} {{vdd}} {{{TREF / 2:.6e}-edge/2}} {{vdd}} {{{TREF / 2:.6e}+edge/2}} 0 {{{TREF:.6e}-edge/2}} 0 {{{TREF:.6e}+edge/2}} {{vdd}}) r={{edge/2}} td={{delay}}
rref refsrc ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf
xck1 ck1 ref_out vdd 0 sg13g2_inv_1
xck2 ck2 ref_out vdd 0 sg13g2_inv_1
xck3 ck3 ref_out vdd 0 sg13g2_inv_1
xckl1 ckl1 ck1 vdd 0 sg13g2_inv_1
xckl2 ckl2 ck2 vdd 0 sg13g2_inv_1
xckl3 ckl3 ck3 vdd 0 sg13g2_inv_1
xnd1 nd1 ref_out vdd vdd 0 sg13g2_nand2_1
xnd2 nd2 ref_out vdd vdd 0 sg13g2_nand2_1
cw_ref_out ref_out 0 50f
xpulser ref_out samp samp_b pulse vdd vdd 0 pulser
cw_samp samp 0 5f
cw_samp_b samp_b 0 5f
cw_pulse pulse 0 5f
"""


def trim_sources(trim, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {level * vdd}" for bit, level in enumerate(bits(trim, 4)))


def spur_phase_deck(corner, amplitude, trim, delay, name):
    """One run of the sampler, pulser and sspump on a tank driven at the oscillator's
    measured amplitude (differential peak) and exactly N = 27, the reference delayed by
    delay. The pump is live into the filter."""
    fosc = 27 * FREF
    stop = SPUR_CYCLES * TREF + 2e-12
    columns = " ".join(spur.COLUMNS[1:])
    return deck_head(corner, "Sub-sampling gain on a driven tank") + f"""
.options method=trap rshunt=1e12 itl1=1000
.param edge=50p delay={delay:.6e}
{BIAS_LINES}
{REFERENCE_LINES}
* The tank is driven at the oscillator's amplitude through about half its parallel
* resistance a side, so the sampler's kick-back sees the tank's own impedance.
btp tank_ps 0 v = v(vcc) + {amplitude / 2:.5f}*sin(6.283185307*{fosc:.6e}*time)
btn tank_ns 0 v = v(vcc) - {amplitude / 2:.5f}*sin(6.283185307*{fosc:.6e}*time)
rtp tank_ps tank_p {TANK_SOURCE}
rtn tank_ns tank_n {TANK_SOURCE}
cw_tank_p tank_p 0 8f
cw_tank_n tank_n 0 8f

* sampler, pump live at the trim code, filter
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f
vhold hold 0 0
{trim_sources(trim, corner.vdd)}
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vpump ibias_ss vdd 0 sspump
vmeter vpump vctrl 0
xfilter vctrl 0 filter
.ic v(vctrl)={corner.vmid:.4f} v(vs_p)={{vdd/6}} v(vs_n)={{vdd/6}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {SPUR_STEP} {stop:.5e} 0 {SPUR_STEP}
wrdata {name}.txt {columns}
.endc
.end
"""


def run_spur_phase(folder, corner, amplitude, trim, delay, name):
    sub = Path(folder) / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    run_deck(sub, name, spur_phase_deck(corner, amplitude, trim, delay, name))
    return sub / f"{name}.txt"


def subsampling_gain(paths, settled_gain, fref=FREF):
    """Kss (A/rad) with sspump at its settled gain (mean A per V of held difference), its
    tank amplitude, Tp/Tref and the clip level, from phase runs read as scripts/spur.py
    reads them."""
    results, errors = spur.figures(paths, [], fref, window=SPUR_WINDOW)
    if errors:
        raise BenchError("sub-sampling runs: " + "; ".join(errors))
    for key in ("kss_ua_per_rad", "tank_amp_v", "tp_ratio"):
        if key not in results:
            raise BenchError(f"sub-sampling runs gave no {key}")
    runs = [spur.Run(path, 1 / fref, SPUR_WINDOW) for path in paths]
    for run in runs:
        run.held = spur.held_difference(run.data, *run.window)
    slope, _ = spur.detector_line([run.held for run in runs], [run.current for run in runs])
    if not (slope < 0 and settled_gain > 0):
        raise BenchError(f"the pump current does not fall with the held difference ({slope:.3g} A/V)")
    kss = results["kss_ua_per_rad"] * 1e-6 * settled_gain / -slope
    if not kss > 0:
        raise BenchError(f"the sub-sampling gain is not positive ({kss:.3g} A/rad)")
    _, a, b = spur.sinusoid(np.degrees([run.phase for run in runs]), [run.current for run in runs])
    return {"kss": kss, "kss_amplitude": results["tank_amp_v"], "tp_share": results["tp_ratio"],
            "iclip": fit.clip_level(kss, math.hypot(a, b) * settled_gain / -slope),
            "kss_run": results["kss_ua_per_rad"] * 1e-6,
            "lock_delay_ps": results.get("lock_delay_ps"), "static_offset_ps": results.get("static_offset_ps")}


# Pump step: the sampler's inputs are AC coupled, so the tank carries a square wave at
# the reference rate whose high half spans the sampling edge (0.55 to 1.05 of a cycle
# after the reference rise, the edge lying near 0.8), and its amplitude steps while the
# sampler tracks. The held sample then steps at the next sampling edge exactly as in the
# loop, and the run needs no carrier-rate time step. Two runs step it up and down from
# zero, and their half-difference cancels the pump's own settling from the operating point.
PUMP_STEP_V = 0.04
PUMP_SETTLE_CYCLES = 2
PUMP_CYCLES = 8
PUMP_COLUMNS = ("i(vmeter)", "v(vs_p)", "v(vs_n)", "v(samp)", "v(pulse)", "v(ref_in)")


def pump_step_deck(corner, trim, vctrl, step_v, name):
    """Sampler and sspump on a tank square wave whose amplitude steps by step_v, vctrl held."""
    when = (PUMP_SETTLE_CYCLES + 0.3) * TREF
    stop = (PUMP_SETTLE_CYCLES + PUMP_CYCLES + 0.9) * TREF
    edge = 50e-12
    return deck_head(corner, "Pump response to a step of the held sample") + f"""
.options method=trap rshunt=1e12 itl1=1000
.param edge=50p delay=0
{BIAS_LINES}
{REFERENCE_LINES}
* tank at its DC level with a square wave across it, its amplitude stepped in 20 ps
vsquare square 0 pulse(-1 1 {0.55 * TREF - edge / 2:.6e} {edge:.1e} {edge:.1e} {TREF / 2 - edge:.6e} {TREF:.6e})
vgain gain 0 pwl(0 0 {when:.6e} 0 {when + 20e-12:.6e} 1)
btp tank_ps 0 v = v(vcc) + {step_v / 2:.5f}*v(gain)*v(square)
btn tank_ns 0 v = v(vcc) - {step_v / 2:.5f}*v(gain)*v(square)
rtp tank_ps tank_p {TANK_SOURCE}
rtn tank_ns tank_n {TANK_SOURCE}
cw_tank_p tank_p 0 8f
cw_tank_n tank_n 0 8f
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f
vhold hold 0 0
{trim_sources(trim, corner.vdd)}
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vpump ibias_ss vdd 0 sspump
vmeter vpump vctrl 0
vctrl vctrl 0 {vctrl:.4f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.5e} 0 10p
wrdata {name}.txt {' '.join(PUMP_COLUMNS)}
.endc
.end
"""


def run_pump_step(folder, corner, trim, vctrl, sign):
    name = f"pump_{'up' if sign > 0 else 'down'}"
    sub = Path(folder) / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    run_deck(sub, name, pump_step_deck(corner, trim, vctrl, sign * PUMP_STEP_V, name))
    return sub / f"{name}.txt"


def cycle_charges(time_axis, current, edges):
    """Charge of current between successive edges."""
    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.concatenate(([start], time_axis[(time_axis > start) & (time_axis < stop)], [stop]))
        charges.append(float(np.trapezoid(np.interp(grid, time_axis, current), grid)))
    return np.array(charges)


# The fit describes the pump exactly as model/loop.sp delivers it, so the model's
# charge in each cycle after a step matches the transistors'. The detector current flows
# in a gate of `gate` cycles from each sample, passes a first-order lag (pump_delay), and
# a share of it then passes one pole of `ratio` a cycle.
GATE_POINTS = 100


def gated_parts(cycles, ratios, lags, gate):
    """Charge in each cycle after a unit step of the held sample, of the lagged gate
    current (fast) and of the same through the pole (slow), for every ratio and lag.
    Returns two arrays of shape (ratios, lags, cycles)."""
    ratios = np.asarray(ratios, dtype=float)[:, None]
    lags = np.asarray(lags, dtype=float)[None, :]
    if not 0 < gate < 1:
        raise BenchError(f"the pump's gate spans {gate:.3f} of a cycle")
    dt = 1.0 / GATE_POINTS
    lag_keep = np.where(lags > 0, np.exp(-dt / np.maximum(lags, 1e-12)), 0.0)
    pole = np.log(1 / np.clip(ratios, 1e-9, 1 - 1e-9))
    pole_keep = np.exp(-pole * dt)
    shape = np.broadcast(ratios, lags).shape
    lagged = np.zeros(shape)
    slow = np.zeros(shape)
    fast_charge = np.zeros(shape + (cycles,))
    slow_charge = np.zeros(shape + (cycles,))
    # each cycle's gate carries a charge of exactly one
    open_points = sum(1 for within in range(GATE_POINTS) if (within + 0.5) * dt < gate)
    for k in range(cycles * GATE_POINTS):
        cycle, within = divmod(k, GATE_POINTS)
        drive = 1 / (open_points * dt) if within < open_points else 0.0
        before = lagged
        lagged = drive + (lagged - drive) * lag_keep
        middle = 0.5 * (before + lagged)
        slow = middle + (slow - middle) * pole_keep
        fast_charge[..., cycle] += middle * dt
        slow_charge[..., cycle] += slow * dt
    return fast_charge, slow_charge


def step_shares(cycles, ratio, lag, gate=0.45):
    """Charge in each cycle of the fast and the slow part, for one ratio and lag."""
    fast, slow = gated_parts(cycles, [ratio], [lag], gate)
    return fast[0, 0], slow[0, 0]


def step_fit(charges, gate=0.45, ratios=np.linspace(0.02, 0.98, 49), lags=np.linspace(0.0, 1.5, 76)):
    """Settled charge q, slow share s, its ratio r a cycle and the lag d in cycles that
    make the model's charge in each cycle after a step match charges, by least squares."""
    charges = np.asarray(charges, dtype=float)
    if charges.size < 6 or not np.all(np.isfinite(charges)):
        raise BenchError("the pump step needs six or more finite cycles")
    fast_parts, slow_parts = gated_parts(charges.size, ratios, lags, gate)
    best = None
    for i, ratio in enumerate(ratios):
        for j, lag in enumerate(lags):
            basis = np.column_stack((fast_parts[i, j], slow_parts[i, j]))
            solution, *_ = np.linalg.lstsq(basis, charges, rcond=None)

            # Keep both parts of one sign: a fast part against the slow one fits the same
            # cycle charges with another delay, and describes no pump.
            if solution[0] * solution[1] < 0:
                column = 1 if abs(solution[1]) > abs(solution[0]) else 0
                single, *_ = np.linalg.lstsq(basis[:, [column]], charges, rcond=None)
                solution = np.zeros(2)
                solution[column] = single[0]
            residual = float(np.sum((basis @ solution - charges) ** 2))
            if best is None or residual < best[0]:
                best = (residual, solution, float(ratio), float(lag))
    _, (fast, slow), ratio, lag = best
    settled = fast + slow
    if settled == 0:
        raise BenchError("the pump step settles to no charge")
    return float(settled), float(slow / settled), ratio, lag


def gate_share(time_axis, pulse, vdd, falls, tref):
    """Mean share of a cycle that pulse is high, over the cycles from the first to the
    last sampling edge."""
    rises = crossings(time_axis, pulse, vdd / 2, "rise")
    ends = crossings(time_axis, pulse, vdd / 2, "fall")
    widths = []
    for rise in rises[(rises >= falls[0] - 0.1 * tref) & (rises < falls[-1])]:
        later = ends[ends > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise BenchError("the pump step has no pump pulse after the step")
    return float(np.mean(widths)) / tref


def pump_response(path_up, path_down, vdd, fref=FREF):
    """Settled gain (mean A per V of held difference), the slow part's share and its
    ratio a cycle, and the delay from the sampling edge to the current's start."""
    tref = 1 / fref
    runs = []
    for path in (path_up, path_down):
        data = read_wrdata(path)
        missing = [column for column in ("time",) + PUMP_COLUMNS if column not in data]
        if missing:
            raise BenchError(f"{path} lacks {', '.join(missing)}")
        runs.append(data)
    up, down = runs
    falls = crossings(up["time"], up["v(samp)"], vdd / 2, "fall")
    step_at = (PUMP_SETTLE_CYCLES + 0.3) * tref
    falls = falls[falls > step_at]
    share = (falls % tref) / tref
    if np.any((share < 0.6) | (share > 0.99)):
        raise BenchError(f"the sampling edge falls {np.max(share):.2f} of a cycle after the reference rise, "
                         f"outside the tank's high half")
    if falls.size < 8:
        raise BenchError(f"the pump step has {falls.size} sampling edges after the step")
    grid = up["time"]
    current = (up["i(vmeter)"] - np.interp(grid, down["time"], down["i(vmeter)"])) / 2
    held = (up["v(vs_p)"] - up["v(vs_n)"] - np.interp(grid, down["time"], down["v(vs_p)"] - down["v(vs_n)"])) / 2
    charges = cycle_charges(grid, current, falls)
    gate = gate_share(up["time"], up["v(pulse)"], vdd, falls, tref)

    # The current leaves vctrl for a rising held difference, so the charge is negative
    settled, slow_share, ratio, lag = step_fit(-charges, gate)
    samples = np.interp(falls + 0.3 * tref, grid, held)
    step = float(np.median(samples[-4:]))
    if not step > 0:
        raise BenchError(f"the held difference does not follow the step ({step * 1e3:.2f} mV)")
    gain = settled / tref / step
    if not gain > 0:
        raise BenchError("the pump's settled current does not fall with the held difference")
    return {"pump_gain": gain, "pump_slow": min(max(slow_share, 0.0), 1.0), "pump_ratio": ratio,
            "pump_delay": lag * tref, "pump_gate": gate, "pump_held_step": step,
            "pump_charges": [float(-value) for value in charges]}


def gm_deck(corner):
    """Static gain of sspump against its trim code, input held differential."""
    text = deck_head(corner, "sspump gain against trim") + """
.options method=trap rshunt=1e12
@BIAS@
vdiff vd 0 0
bvp vs_p 0 v=0.35 + v(vd)/2
bvn vs_n 0 v=0.35 - v(vd)/2
vpulse pulse 0 {vdd}
vhold hold 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd 0 sspump
vctrl vctrl 0 @VMID@
.control
set num_threads=1
"""
    for code in range(16):
        for bit, level in enumerate(bits(code, 4)):
            text += f"alter vtrim{bit} dc={level * corner.vdd}\n"
        text += ("dc vdiff -0.01 0.01 0.02\n"
                 "let gain = (i(vctrl)[0] - i(vctrl)[1]) / 0.02\n"
                 f"echo trimgain {code} $&gain\n"
                 "destroy all\n")
    return (text + ".endc\n.end\n").replace("@BIAS@", BIAS_LINES).replace("@VMID@", f"{corner.vmid:.4f}")


# ---------------------------------------------------------------- frequency path

def pfd_deck(corner):
    """PFD and fpump with div slipping 10 ps a cycle across the dead zone."""
    return deck_head(corner, "PFD dead zone and pump current") + """
.options method=trap
.param tref = {1/720e6}
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias vdd vdd vdd vdd vdd vdd ibias vcc vdd 0 bias
@BIAS_GUESS@
vref refsource 0 pulse(0 {vdd} {1n-25p} 50p 50p {tref/2-50p} {tref})
rref refsource ref 50
vdiv divsource 0 pulse(0 {vdd} {1n-25p-250p} 50p 50p {tref/2-50p} {tref+10p})
rdiv divsource div 50
vclear clearsource 0 pulse(0 {vdd} {1n+0.75*tref-25p} 50p 50p 100p {tref})
rclear clearsource act_clr 50
vpreset presetsource 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpreset presetsource preset0 50
xrefload refload ref vdd 0 sg13g2_inv_2
cref ref 0 20f
xpfd ref div up dn early act act_clr vdd vdd 0 pfd
xpump up dn 0 preset0 0 pumpout ibias vdd 0 fpump
vprobe pumpout vctrl 0
xfilter vctrl 0 filter
xearlyload earlyload early vdd 0 sg13g2_inv_1
xactload actload act vdd 0 sg13g2_inv_1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 68.2n 0 20p
wrdata pfd.txt v(ref) v(div) i(vprobe) v(act) v(act_clr) v(vdd)
.endc
.end
""".replace("@BIAS_GUESS@", BIAS_GUESS)


# The relock model integrates what leaves vctrl in standby, so the oscillator sits in
# its standby bias on vctrl (en low, the bias cell on), beside both pumps held: the
# varactors' gates and their well count with the pumps' switches.
LEAK_STEP = 0.04


def leak_deck(corner):
    """Everything on vctrl at 125 C in standby, across the window."""
    return deck_head(corner, "Held leakage into vctrl in standby") + f"""
.options method=trap rshunt=1e12 itl1=400
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
{BIAS_GUESS}
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0

* oscillator in standby, codes kept
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 osc_en ibias_vco vcc vdd 0 vco
vosc_en osc_en 0 0
vband0 band0 0 0
vband1 band1 0 {{vdd}}
vband2 band2 0 {{vdd}}
vband3 band3 0 0
vamp0 amp0 0 0
vamp1 amp1 0 0
vamp2 amp2 0 {{vdd}}

* both pumps held
vvs vs 0 0.35
vpulse pulse 0 0
vhold hold 0 {{vdd}}
xsspump vs vs pulse hold 0 0 0 vdd vpins ibias_ss vdd 0 sspump
xfpump 0 0 hold 0 0 vpinf ibias_ff vdd 0 fpump
vms vpins vctrl 0
vmf vpinf vctrl 0
vctrl vctrl 0 {corner.vmid:.4f}
.control
set num_threads=1
option temp={HOT}
dc vctrl {corner.window[0]:.4f} {corner.window[1] + 1e-4:.4f} {LEAK_STEP}
let leak = -i(vctrl)
let pumps = i(vms) + i(vmf)
let points = length(leak)
let k = 0
while k < points
  let value = leak[k]
  let share = pumps[k]
  let level = v(vctrl)[k]
  echo leak $&level $&value $&share
  let k = k + 1
end
.endc
.end
"""


def leak_values(rows, window=WINDOW):
    """Worst current out of vctrl (A, signed) over the window and the pumps' share there."""
    levels = [row[0] for row in rows]
    if min(levels) > window[0] + 1e-3 or max(levels) < window[1] - 1e-3:
        raise BenchError("the leakage sweep does not cover the window")
    worst = max(rows, key=lambda row: abs(row[1]))
    return worst[1], worst[2], worst[0]


def filter_deck(corner):
    """Admittance of the loop filter at 1 kHz and 100 MHz, as 'filter' lines."""
    return deck_head(corner, "Loop filter values") + """
* 1 Tohm on every node gives vctrl a DC path
.options method=trap rshunt=1e12
iin 0 vctrl dc 0 ac 1
xfilter vctrl 0 filter
.control
set num_threads=1
ac lin 1 1e3 1e3
let y = 1 / v(vctrl)
let yr = real(y)
let yi = imag(y)
echo filter 1e3 $&yr $&yi
destroy all
ac lin 1 1e8 1e8
let y = 1 / v(vctrl)
let yr = real(y)
let yi = imag(y)
echo filter 1e8 $&yr $&yi
.endc
.end
"""


def filter_values(rows):
    """R1, C1 and C2 from the admittance at 1 kHz (C1 + C2) and at 100 MHz (1/R1 and C2),
    where R1 C1 is two orders of magnitude off the period either way."""
    table = {round(row[0]): (row[1], row[2]) for row in rows}
    if set(table) != {1000, 100000000}:
        raise BenchError("the filter deck did not report 1 kHz and 100 MHz")
    _, low_imag = table[1000]
    high_real, high_imag = table[100000000]
    if not (low_imag > 0 and high_real > 0 and high_imag > 0):
        raise BenchError("the filter's admittance is not that of R1 C1 with C2")
    total = low_imag / (2 * math.pi * 1e3)
    c2 = high_imag / (2 * math.pi * 1e8)
    if not total > c2:
        raise BenchError("the filter's C1 is not positive")
    return 1 / high_real, total - c2, c2


# ---------------------------------------------------------------- delays

def pulser_deck(corner, temps):
    """ref_in fall to samp fall, at each temperature."""
    text = deck_head(corner, "Pulser delay against temperature") + """
.options method=trap rshunt=1e12 itl1=400
.param tref={1/720e6} edge=50p
vvdd vdd 0 {vdd}
* The reference starts at vdd/2, which keeps refbuf's coupling capacitor at its
* running charge.
vref refsrc 0 pwl(0 {vdd/2} {edge/2} {vdd} {tref/2-edge/2} {vdd} {tref/2+edge/2} 0 {tref-edge/2} 0 {tref+edge/2} {vdd}) r={edge/2}
rref refsrc ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf
xck1 ck1 ref_out vdd 0 sg13g2_inv_1
xck2 ck2 ref_out vdd 0 sg13g2_inv_1
xck3 ck3 ref_out vdd 0 sg13g2_inv_1
xckl1 ckl1 ck1 vdd 0 sg13g2_inv_1
xckl2 ckl2 ck2 vdd 0 sg13g2_inv_1
xckl3 ckl3 ck3 vdd 0 sg13g2_inv_1
cw_ref_out ref_out 0 50f
xpulser ref_out samp samp_b pulse vdd vdd 0 pulser
cw_samp samp 0 5f
cw_samp_b samp_b 0 5f
cw_pulse pulse 0 5f
* sampler gate load, tank held at its bias
xsampler tank tank samp samp_b vs_p vs_n vdd 0 sampler
rtank vcc tank 100
vvcc vcc 0 {vcc}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    for index, temp in enumerate(temps):
        text += f"""option temp={temp}
tran 1p {4 * TREF:.5e} 0 2p
wrdata pulser{index}.txt v(ref_in) v(samp)
destroy all
"""
    return text + ".endc\n.end\n"


def pulser_delay(path, vdd):
    """Mean delay from a ref_in fall to the next samp fall over the last two cycles (s)."""
    data = read_wrdata(path)
    ref = crossings(data["time"], data["v(ref_in)"], vdd / 2, "fall")
    samp = crossings(data["time"], data["v(samp)"], vdd / 2, "fall")
    delays = []
    for edge in ref[-3:]:
        later = samp[samp > edge]
        if later.size and later[0] - edge < TREF / 2:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise BenchError(f"{path}: samp does not follow ref_in")
    return float(np.mean(delays[-2:]))


DIVIDER_STOP_NS = 14
# A 4 ps step puts the edge within 0.1 ps of a 2 ps run in a third of the time.
DIVIDER_STEP = "4p"


def divider_deck(corner, amplitude, nratio, temp):
    """Divider on a driven tank: div_out rise against the tank's rising crossings."""
    fosc = nratio * FREF
    p_sources = "\n".join(f"vp{bit} p{bit} 0 {level * corner.vdd}"
                          for bit, level in enumerate(bits(nratio - 16, 4)))
    return deck_head(corner, "Divider delay against temperature") + f"""
.options method=trap rshunt=1e12 itl1=1000
.temp {temp}
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
btp tank_ps 0 v = v(vcc) + {amplitude / 2:.5f}*sin(6.283185307*{fosc:.6e}*time)
btn tank_ns 0 v = v(vcc) - {amplitude / 2:.5f}*sin(6.283185307*{fosc:.6e}*time)
rtp tank_ps tank_p 100
rtn tank_ns tank_n 100
vref ref_s 0 pulse({{vdd}} 0 0.3013n 50p 50p 644.4p 1.388889n)
rref ref_s ref_a 50
xiref ref ref_a vdd 0 sg13g2_inv_2
xbias en ibias_vco ibias_buf ibias ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
{NO_GUESS}
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xmss ibias_ss ibias_ss 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vrst rst_s 0 pwl(0 {{vdd}} 0.5013n {{vdd}} 0.5513n 0)
rrst rst_s rst 50
ven en 0 {{vdd}}
vstep step 0 0
vdir step_dir 0 0
{p_sources}
xdut tank_p tank_n ref p0 p1 p2 p3 step step_dir en rst div_out ibias vcc vdd 0 divider
xload q q_b div_out div_out vdd vdd 0 sg13g2_dfrbp_1
cw_div_out div_out 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {DIVIDER_STEP} {DIVIDER_STOP_NS}n 0 {DIVIDER_STEP}
wrdata divider.txt v(tank_p) v(tank_n) v(div_out)
.endc
.end
"""


def settled(values):
    """Limit of a sequence that settles geometrically, from its last four values; the last
    value when it does not settle that way."""
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        return float(values[-1])
    steps = np.diff(values[-4:])
    if np.any(steps == 0) or np.any(np.sign(steps) != np.sign(steps[0])):
        return float(values[-1])
    ratios = steps[1:] / steps[:-1]
    ratio = float(np.mean(ratios))
    if not 0 < ratio < 0.9 or abs(ratios[1] - ratios[0]) > 0.2:
        return float(values[-1])
    return float(values[-1] + steps[-1] * ratio / (1 - ratio))


def divider_delay(path, vdd, nratio):
    """div_out rise less the tank's rising crossing before it, modulo the oscillator
    period, as it settles (s).

    The divider's CMOS output settles with a time constant of about 5 ns after the
    restart, moving the edge by 6 ps in the first cycle and still about 2 ps a cycle
    after 14 ns, so the delay is extrapolated from the last four edges, which lands
    within 2 ps of a 20 ns run. Only the last two intervals are checked against N.
    """
    data = read_wrdata(path)
    period = 1 / (nratio * FREF)
    div = crossings(data["time"], data["v(div_out)"], vdd / 2, "rise")
    div = div[div > 6e-9]
    if div.size < 3:
        raise BenchError(f"{path}: the divider gave fewer than three edges after 6 ns")
    intervals = np.diff(div[-3:]) * FREF
    if np.any(np.abs(intervals - 1) > 0.005):
        raise BenchError(f"{path}: div_out does not divide by {nratio} "
                         f"({', '.join(f'{value * nratio:.2f}' for value in intervals)} cycles)")
    delays = np.unwrap(2 * np.pi * (div % period) / period) * period / (2 * np.pi)
    return float(settled(delays) % period)


def run_divider(folder, corner, amplitude, temp):
    sub = Path(folder) / f"divider_{temp:g}"
    sub.mkdir(exist_ok=True)
    copy_spiceinit(sub)
    run_deck(sub, "divider", divider_deck(corner, amplitude, 27, temp))
    return divider_delay(sub / "divider.txt", corner.vdd, 27)


# ---------------------------------------------------------------- tuning

def window_points(corner):
    low, high = corner.window
    return (low, corner.vmid - corner.preset_step, corner.vmid, corner.vmid + corner.preset_step, high)


def end_points(corner):
    low, high = corner.window
    return (low, corner.vmid - corner.preset_step, corner.vmid + corner.preset_step, high)


def chord_points(corner):
    return (corner.vmid - corner.preset_step, corner.vmid + corner.preset_step)


def distinct_temps(corner):
    return sorted({COLD, corner.temp, HOT})


def curves(points, vmid=MIDDLE):
    """Tuning polynomial of every (band, temperature) measured at two or more voltages,
    from the points of the finest step where both steps were run."""
    groups = {}
    for point in points:
        key = (point["band"], point["temp"], point.get("step_ps", OSC_STEP * 1e12))
        groups.setdefault(key, {})[round(point["vctrl"], 6)] = point["ghz"]
    table = {}
    for (band, temp, _), group in sorted(groups.items(), key=lambda item: -item[0][2]):
        if len(group) >= 2:
            table.setdefault(band, {})[temp] = fit.tuning_poly(list(group), list(group.values()), vmid)
    return table


def fit_tuning(corner, points):
    """Tuning table for all bands, the amplitude of the bands measured across the window
    at each temperature, and those bands."""
    by_band = {}
    for point in points:
        by_band.setdefault(point["band"], []).append(point)
    rows, amplitude, full = {}, {}, []
    for band, group in sorted(by_band.items()):
        here = [p for p in group if p["temp"] == corner.temp]
        if len({p["vctrl"] for p in here}) >= 4:
            coefficients = fit.tuning_poly([p["vctrl"] for p in here], [p["ghz"] for p in here], corner.vmid)
            ratios = {}
            for temp in distinct_temps(corner):
                other = [p for p in group if p["temp"] == temp and temp != corner.temp]
                if other:
                    ratios[temp] = float(np.mean([p["ghz"] / fit.value_at(coefficients, p["vctrl"] - corner.vmid)
                                                  for p in other]))
            d1, d2 = fit.drift([corner.temp] + list(ratios), [1.0] + list(ratios.values()), corner.temp) \
                if ratios else (0.0, 0.0)
            rows[band] = dict(zip(("c0", "c1", "c2", "c3"), coefficients), d1=d1, d2=d2)
            mid = {p["temp"]: p["amp"] for p in group if abs(p["vctrl"] - corner.vmid) < 1e-6}
            amplitude[band] = mid or {corner.temp: float(np.mean([p["amp"] for p in here]))}
            full.append(band)
    if not full:
        raise BenchError("no band was measured across the window")
    for band, group in by_band.items():
        if band in rows:
            continue
        mid = [p for p in group if p["temp"] == corner.temp and abs(p["vctrl"] - corner.vmid) < 1e-6]
        if mid:
            nearest = min(full, key=lambda other: abs(other - band))
            rows[band] = dict(rows[nearest], c0=mid[0]["ghz"])
    return fit.bank_table(rows), amplitude, full


def band_search(corner, folder, lanes, channels, failures):
    """Bands the controller's search picks: a binary search from code 8 at mid-window and
    amplitude code 4, clearing a bit whose band runs above the channel, then the
    nearest of the result and its neighbours. Returns every point and the bands."""
    measured = {}

    def frequency(bands):
        todo = sorted(set(bands) - set(measured))
        jobs = [lanes.submit(0, run_osc, folder, corner, f"osc_band{band}_search",
                             [(band, corner.vmid, corner.temp, SURVEY_CODE)], failures) for band in todo]
        for band, job in zip(todo, jobs):
            points = job.result()
            if not points:
                raise BenchError(f"band {band} did not oscillate at mid-window")
            measured[band] = points[0]
        return {band: measured[band]["ghz"] for band in bands}

    codes = {n: 0 for n in channels}
    for bit in (3, 2, 1, 0):
        trial = {n: code | 1 << bit for n, code in codes.items()}
        ghz = frequency(trial.values())
        codes = {n: code if ghz[code] <= n * FREF / 1e9 else code & ~(1 << bit) for n, code in trial.items()}
    bands = {}
    for n, code in codes.items():
        target = n * FREF / 1e9
        near = [min(max(code + step, 0), 15) for step in (-1, 0, 1)]
        ghz = frequency(near)
        bands[n] = nearest_band(near, ghz, target, failures, n)
    return list(measured.values()), bands


def nearest_band(near, ghz, target, failures, nratio):
    """The controller's pick of the nearest band among the final code and its neighbours;
    a channel further from it than the larger step to a neighbour is beyond the bank."""
    best = min(near, key=lambda band: abs(ghz[band] - target))
    step = max(abs(ghz[band] - ghz[best]) for band in near)
    if abs(ghz[best] - target) > step:
        failures.append(f"channel {nratio} lies beyond the bank: band {best} runs at {ghz[best]:.4f} GHz "
                        f"at mid-window, a band step is {step * 1e3:.0f} MHz, so the controller sets cal_fail")
    return best


# ---------------------------------------------------------------- measurement

def measure(corner, folder, lanes, blocks, presets=None, channels=CHANNELS, log=print):
    """Measure the named blocks on transistors at the corner and fit them; returns the
    fitted dict. Without "search" and "calibration" the bands, amplitude codes, trims
    and lock voltages come from presets ({N: entry} of benches/presets.json)."""
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise BenchError(f"unknown blocks: {', '.join(sorted(unknown))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(folder)
    fitted = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "failures": [],
              "blocks": sorted(blocks), "points": []}
    started = time.time()
    try:
        measure_blocks(corner, folder, fitted, lanes, set(blocks), presets or {}, tuple(channels), log)
    except BaseException:
        for future in lanes.futures:
            future.cancel()
        raise
    log(f"blockfit: block measurements took {(time.time() - started) / 60:.2f} min", flush=True)
    return fitted


def measure_blocks(corner, folder, fitted, lanes, blocks, presets, channels, log):
    failures = fitted["failures"]
    temps = distinct_temps(corner)
    first = channels[0]
    missing = [n for n in channels if n not in presets]
    if missing and not {"search", "calibration"} <= blocks:
        raise BenchError(f"no presets for N = {', '.join(map(str, missing))}")
    trims = {n: int(presets[n]["trim"]) if n in presets else TRIM_START for n in channels}
    lock = {n: float(presets[n]["vctrl"]) if n in presets else corner.vmid for n in channels}
    trim = trims[first]

    # runs that need nothing from the oscillator
    log(f"blockfit: {', '.join(sorted(blocks))}", flush=True)
    decks = {"pfd": pfd_deck, "leakage": leak_deck, "filter": filter_deck, "trim": gm_deck}
    jobs = {name: lanes.submit(3, run_deck, folder, name, make(corner))
            for name, make in decks.items() if name in blocks}
    pulser_temps = temps if "drift" in blocks else [corner.temp]
    if "pulser" in blocks:
        jobs["pulser"] = lanes.submit(3, run_deck, folder, "pulser", pulser_deck(corner, pulser_temps))
    if "pump" in blocks:
        jobs["pump"] = [lanes.submit(1, run_pump_step, folder, corner, trim, lock[first], sign)
                        for sign in (1, -1)]

    # bands: the controller's search, or the presets
    if "search" in blocks:
        survey, bands = band_search(corner, folder, lanes, channels, failures)
        fitted["points"] += survey
        beyond = [failure for failure in failures if "beyond the bank" in failure]
        if beyond:
            raise BenchError("; ".join(beyond))
    else:
        bands = {n: int(presets[n]["band"]) for n in channels}
    fitted["channel_bands"] = bands
    log(f"blockfit: channel bands {bands}", flush=True)

    # amplitude codes: the controller's step, or the presets
    calibration = {}
    if "calibration" in blocks:
        cal_jobs = {band: lanes.submit(0, run_calibration, folder, corner, band)
                    for band in sorted(set(bands.values()))}
        for band, job in cal_jobs.items():
            result = calibration[band] = job.result()
            log(f"blockfit: band {band} calibrated to amplitude code {result['code']}, "
                f"{result['amp_v']:.3f} V, {result['freq_ghz']:.4f} GHz", flush=True)
            if not result["amp_hi"]:
                failures.append(f"amplitude code 7 does not set amp_hi in band {band}")
        codes = {n: calibration[bands[n]]["code"] for n in channels}
        amplitudes = {n: calibration[bands[n]]["amp_v"] for n in channels}
    else:
        codes = {n: int(presets[n]["amp"]) for n in channels}
        amplitudes = {n: presets[n].get("amplitude") for n in channels}
    fitted.update(amp_codes=codes, calibration=calibration, kss_trim=trim, trims=trims, lock_vctrl=lock)

    # A bank fitted from one band needs the bands either side of it
    if "window" in blocks and "neighbours" not in blocks and len(set(bands.values())) < 2:
        blocks = blocks | {"neighbours"}
        log("blockfit: one band across the window, so its neighbours are measured too", flush=True)

    # oscillator points, the first channel first
    osc_jobs = []
    for n in channels:
        band, code = bands[n], codes[n]
        groups = []
        if "window" in blocks:
            groups.append(("window", f"osc_band{band}", [(band, volts, corner.temp, code) for volts in window_points(corner)]))
        if "neighbours" in blocks:
            near = sorted({min(max(band + step, 0), 15) for step in (-1, 1)} - {band})
            groups.append(("neighbours", f"osc_band{band}_neighbours", [(other, corner.vmid, corner.temp, code) for other in near]))
        if "ends" in blocks:
            for temp in (COLD, HOT):
                groups.append(("ends", f"osc_band{band}_{temp:g}C", [(band, volts, temp, code) for volts in end_points(corner)]))
        if "chord" in blocks and not ("ends" in blocks and corner.temp in (COLD, HOT)):
            groups.append(("chord", f"osc_band{band}_chord", [(band, volts, corner.temp, code) for volts in chord_points(corner)]))
        if "lock" in blocks:
            groups.append(("lock", f"osc_band{band}_lock", [(band, round(lock[n] + side * LOCK_SPREAD, 4), corner.temp, code)
                                                    for side in (-1, 1)]))
        if "drift" in blocks:
            groups.append(("drift", f"osc_band{band}_drift", [(band, corner.vmid, temp, code) for temp in temps
                                                     if temp != corner.temp]))
        osc_jobs += [lanes.submit(0 if n == first else 2, run_osc, folder, corner, name, points, failures,
                                  LOOP_STEP if kind in MODEL_BLOCKS else OSC_STEP)
                     for kind, name, points in groups if points]
    load_points = []
    if "vctrl_load" in blocks:
        for n in channels:
            load_points.append((bands[n], codes[n], lock[n], corner.temp))
            if "ends" in blocks:
                load_points += [(bands[n], codes[n], volts, temp) for temp in (COLD, HOT) for volts in corner.window]
        jobs["vctrl_load"] = lanes.submit(2, run_deck, folder, "vctrl_load", vctrl_load_deck(corner, load_points))

    # sub-sampling phases at N = 27, a third of a carrier period apart, on a tank driven
    # at the amplitude of the channel's band at mid-window
    ss_jobs = []
    if "subsampling" in blocks or "divider" in blocks:
        amplitude = amplitudes.get(first)
        if amplitude is None:
            if "window" not in blocks:
                raise BenchError("the sub-sampling runs need the band's amplitude: from the presets or the window")
            points = osc_jobs[0].result()
            mid = [p for p in points if abs(p["vctrl"] - corner.vmid) < 1e-6]
            if not mid:
                raise BenchError(f"band {bands[first]} has no amplitude at mid-window")
            amplitude = mid[0]["amp"]
        fitted["ss_band"] = bands[first]
        fitted["ss_drive"] = amplitude
        if "subsampling" in blocks:
            log(f"blockfit: sub-sampling runs at {amplitude:.3f} V, as band {bands[first]}", flush=True)
            fosc = first * FREF
            ss_jobs = [lanes.submit(1, run_spur_phase, folder, corner, amplitude, trim,
                                    index / (fosc * SPUR_PHASES), f"ss_{index}") for index in range(SPUR_PHASES)]
    divider_jobs = {}
    if "divider" in blocks:
        divider_temps = [COLD, HOT] if "drift" in blocks else [corner.temp]
        divider_jobs = {temp: lanes.submit(2, run_divider, folder, corner, fitted["ss_drive"], temp)
                        for temp in divider_temps}

    # pump step and trim law
    if "pump" in blocks:
        response = pump_response(*(job.result() for job in jobs["pump"]), corner.vdd)
        fitted.update(response)
        log(f"blockfit: pump {response['pump_gain'] * 1e6:.3f} uA/V settled, slow part "
            f"{response['pump_slow']:.3f} at r = {response['pump_ratio']:.3f} a cycle, delay "
            f"{response['pump_delay'] * 1e12:.0f} ps after the sample", flush=True)
    if "trim" in blocks:
        gains = dict(echoed(jobs["trim"].result(), "trimgain", 16))
        if not all(gains[code] > 0 for code in range(16)):
            raise BenchError("sspump gives no gain at some trim code")
        fitted["trim_gains"] = [gains[code] / gains[trim] for code in range(16)]
        fitted["static_gain"] = gains[trim]
    if ss_jobs:
        if "pump" not in blocks:
            raise BenchError("the sub-sampling gain needs the pump's step run")
        fitted.update(subsampling_gain([job.result() for job in ss_jobs], fitted["pump_gain"], FREF))

    # frequency path
    if "pfd" in blocks:
        jobs["pfd"].result()
        table = pfd_measure.cycle_table(read_wrdata(folder / "pfd.txt"))
        offsets, charges, _, _ = pfd_measure.merge([table])
        iup, dz_up, min_up = fit.pump_line(offsets, charges, 1)
        idn, dz_dn, min_dn = fit.pump_line(offsets, charges, -1)
        fitted.update(iup=iup * 1e-6, idn=idn * 1e-6, dz_up=dz_up * 1e-12, dz_dn=dz_dn * 1e-12,
                      min_up=max(min_up, 1.0) * 1e-12, min_dn=max(min_dn, 1.0) * 1e-12)

    # filter, leakage, load on vctrl
    if "filter" in blocks:
        r1, c1, c2 = filter_values(echoed(jobs["filter"].result(), "filter", 2))
        fitted.update(r1=r1, c1=c1, c2=c2)
    if "leakage" in blocks:
        rows = echoed(jobs["leakage"].result(), "leak")
        worst, pumps, level = leak_values(rows)
        fitted.update(leak_na=worst * 1e9, leak_pumps_na=pumps * 1e9, leak_vctrl=level,
                      leak_table=[[row[0], row[1] * 1e9] for row in rows])
    if "vctrl_load" in blocks:
        fitted["vctrl_loads"] = vctrl_loads(jobs["vctrl_load"].result(), load_points)
        fitted["vctrl_load"] = fitted["vctrl_loads"][0][3]

    # delays against temperature
    if "pulser" in blocks:
        jobs["pulser"].result()
        pulser = [pulser_delay(folder / f"pulser{index}.txt", corner.vdd) for index in range(len(pulser_temps))]
        fitted["pulser_delay"] = float(np.interp(corner.temp, pulser_temps, pulser))
        fitted["pulser_tc"] = fit.linear_tc(pulser_temps, pulser) if len(pulser_temps) > 1 else 0.0
        fitted["pulser_delays"] = dict(zip(pulser_temps, pulser))
    if divider_jobs:
        period = 1 / (27 * FREF)
        divided = []
        for temp, job in divider_jobs.items():
            try:
                divided.append((temp, job.result()))
            except (BenchError, WaveformError) as error:
                failures.append(f"divider at {temp:g} C: {error}")
        if not divided:
            failures.append("the divider divided at no temperature; the model keeps its default delay")
            divided = [(corner.temp, loop_model.template_defaults()["div_delay"])]
        delay_temps = [temp for temp, _ in divided]
        delays = fit.unwrap_delay([delay for _, delay in divided], period)

        # A divider that fails at one end leaves its drift unknown; the run is
        # failed already, and the model goes on with none so the other figures show.
        fitted["div_tc"] = fit.linear_tc(delay_temps, delays) if len(divided) > 1 else 0.0
        fitted["div_delay"] = float(delays[0] + fitted["div_tc"] * (corner.temp - delay_temps[0]))
        fitted["divider_delays"] = dict(zip(delay_temps, [float(value) for value in delays]))

    # tuning and amplitude
    for job in osc_jobs:
        fitted["points"] += job.result()
    settle_amplitudes(fitted, corner, bands, codes, amplitudes, log)
    fitted["curves"] = curves(fitted["points"], corner.vmid)
    if "window" in blocks:
        model = [point for point in fitted["points"] if point.get("step_ps") == round(LOOP_STEP * 1e12, 3)]
        survey = [point for point in model if point["band"] not in set(bands.values())]
        own = [point for point in model if point["band"] in set(bands.values())]
        tuning, amplitude, full = fit_tuning(corner, survey + own)
        lacking = set(bands.values()) - set(full)
        if lacking:
            raise BenchError(f"band {', '.join(map(str, sorted(lacking)))} was not measured across the window")
        fitted.update(tuning=tuning, amplitude=amplitude)


def settle_amplitudes(fitted, corner, bands, codes, amplitudes, log=print):
    """Scale each band's short amplitude reads to the settled amplitude at its preset code.

    A point is read 0.3 to 0.67 ns after its kick, while the swing still falls from the
    kick by 4 to 8 %, and a settled read needs about 2 ns more. The calibration's settled
    amplitude at mid-window and the corner's temperature (the presets' amplitude) sets a
    factor for the band, taken against the short reads there. The raw read is kept as
    amp_short."""
    factors = {}
    for n, band in bands.items():
        reference = amplitudes.get(n)
        own = [point for point in fitted["points"] if point["band"] == band and point["code"] == codes[n]
               and point["temp"] == corner.temp and "amp_short" not in point]
        levels = sorted({round(point["vctrl"], 6): point for point in own}.items())
        if reference is None or not levels:
            continue
        volts = [level for level, _ in levels]
        reads = [point["amp"] for _, point in levels]
        if len(volts) == 1 and abs(volts[0] - corner.vmid) > 0.16:
            continue
        factors[band] = reference / float(np.interp(corner.vmid, volts, reads))
    if not factors:
        return
    for point in fitted["points"]:
        if "amp_short" in point:
            continue
        nearest = min(factors, key=lambda band: abs(band - point["band"]))
        point["amp_short"] = point["amp"]
        point["amp"] = point["amp"] * factors[nearest]
    fitted["amplitude_factors"] = factors
    log("blockfit: short amplitude reads scaled to the settled amplitude by "
        + ", ".join(f"{factor:.3f} (band {band})" for band, factor in sorted(factors.items())), flush=True)


# ---------------------------------------------------------------- model equations

def band_row(fitted, band):
    return fitted["tuning"][band]


def model_ghz(row, volts, temp, corner):
    x = volts - corner.vmid
    low, high = corner.window[0] - corner.vmid, corner.window[1] - corner.vmid
    clamped = min(max(x, low), high)
    coefficients = (row["c0"], row["c1"], row["c2"], row["c3"])
    base = fit.value_at(coefficients, clamped) + fit.slope_at(coefficients, clamped) * (x - clamped)
    dt = temp - corner.temp
    return base * (1 + row["d1"] * dt + row["d2"] * dt * dt)


def model_kvco(row, volts, temp, corner):
    """Hz/V at volts and temp, from the model's tuning law."""
    x = volts - corner.vmid
    low, high = corner.window[0] - corner.vmid, corner.window[1] - corner.vmid
    clamped = min(max(x, low), high)
    dt = temp - corner.temp
    slope = fit.slope_at((row["c0"], row["c1"], row["c2"], row["c3"]), clamped)
    return slope * 1e9 * (1 + row["d1"] * dt + row["d2"] * dt * dt)


def lock_vctrl(row, target_ghz, temp, corner, iterations=60):
    """vctrl where the band reaches target_ghz, by bisection over 0 to vdd."""
    low, high = 0.0, corner.vdd
    f_low, f_high = model_ghz(row, low, temp, corner), model_ghz(row, high, temp, corner)
    if not (f_low - target_ghz) * (f_high - target_ghz) <= 0:
        raise BenchError(f"the band does not reach {target_ghz:.4f} GHz at {temp} C")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if (model_ghz(row, middle, temp, corner) - target_ghz) * (f_low - target_ghz) > 0:
            low, f_low = middle, model_ghz(row, middle, temp, corner)
        else:
            high = middle
    return 0.5 * (low + high)


def amplitude_at(fitted, band, temp):
    table = fitted["amplitude"][band]
    temps = sorted(table)
    return float(np.interp(temp, temps, [table[t] for t in temps]))


def rtl_trim(count_low, count_high, nratio):
    """Trim code of the controller's rule for a chord of counts over 4 W."""
    chord = (count_high - count_low) * nratio
    return sum(1 for j in range(15) if chord < (CHORD_NOMINAL * 1000) // (700 + 40 * j))


def chord_count(ghz, nratio):
    """The controller's count of div_out/8 over 4 W for an oscillator at ghz."""
    return math.floor(CHORD_WINDOW * ghz * 1e9 / (nratio * FREF))


def chord_counts(row, nratio, temp, corner):
    return [chord_count(model_ghz(row, volts, temp, corner), nratio) for volts in chord_points(corner)]


def controller_trim(kvco, vctrl, nratio):
    """Trim code that the controller sets from its two counts at mid-window +- 0.15 V, for
    an oscillator on the channel at vctrl with a slope of kvco (Hz/V)."""
    f0 = nratio * FREF
    counts = [chord_count((f0 + kvco * (volts - vctrl)) / 1e9, nratio)
              for volts in (MIDDLE - PRESET_STEP, MIDDLE + PRESET_STEP)]
    return rtl_trim(*counts, nratio)


def trim_at(fitted, nratio, temp, corner):
    row = band_row(fitted, fitted["channel_bands"][nratio])
    return rtl_trim(*chord_counts(row, nratio, temp, corner), nratio)


def kss_at(fitted, band, temp, trim, amplitude=None):
    """Kss at the band's amplitude at temp (or the amplitude given) and at trim."""
    level = amplitude_at(fitted, band, temp) if amplitude is None else amplitude
    return fitted["kss"] * level / fitted["kss_amplitude"] * fitted["trim_gains"][trim]


def c2_effective(fitted):
    """Filter C2 with the load on vctrl beside it."""
    return fitted["c2"] + fitted.get("vctrl_load", 0.0)


def pump_terms(fitted):
    """Keywords of model/loop_budget.py for the pump's measured response and delay. The
    delay runs from the sample to the middle of the pump's gate, plus the pump's lag."""
    gate = fitted.get("pump_gate", fitted.get("tp_share", 0.0))
    return {"delay": fitted["pump_delay"] + gate / FREF / 2, "slow_share": fitted["pump_slow"],
            "slow_ratio": fitted["pump_ratio"], "fref": FREF}


# Blocks a bench may leave out, whose parameters then keep the template's values
OPTIONAL = ("iup", "idn", "dz_up", "dz_dn", "min_up", "min_dn", "div_delay", "div_tc", "pulser_tc", "leak_na")


def model_params(fitted, corner, nratio, amplitude=None):
    """Parameters of model/loop.sp for a channel; amplitude (differential peak, V) sets
    the oscillator's amplitude and Kss with it in place of the fitted one. The frequency
    path, the divider and the leakage keep the template's values where a bench did not
    measure them."""
    defaults = loop_model.template_defaults()
    optional = {name: fitted.get(name, defaults.get(name, 0.0)) for name in OPTIONAL}
    band = fitted["channel_bands"][nratio]
    amp = amplitude_at(fitted, band, corner.temp) if amplitude is None else float(amplitude)
    temps = sorted(fitted["amplitude"][band])
    amp_tc = 0.0
    if len(temps) > 1:
        amp_tc = fit.linear_tc(temps, [fitted["amplitude"][band][t] for t in temps]) / amp
    return {
        "vdd": corner.vdd, "nratio": nratio, "tc": corner.temp, "temp_start": corner.temp,
        "temp_end": corner.temp, "vmid": corner.vmid, "window_low": corner.window[0],
        "window_high": corner.window[1], "preset_step": corner.preset_step,
        "amp_cal": amp, "amp_tc": amp_tc, "amp_code_cal": fitted["amp_codes"][nratio],
        "kss": fitted["kss"] * amp / fitted["kss_amplitude"], "iclip": min(fitted["iclip"], 1.0),
        "tp_share": fitted["tp_share"], "pulser_delay": fitted["pulser_delay"],
        "pump_slow": fitted["pump_slow"], "pump_ratio": min(max(fitted["pump_ratio"], 1e-3), 0.999),
        "pump_delay": fitted["pump_delay"], "r1": fitted["r1"], "c1": fitted["c1"],
        "c2": c2_effective(fitted), **optional,
    }


def phase_step_response(fitted, corner, folder, nratio=27, error_ps=5.0, stop=20 * TREF, step=2e-12,
                        amplitude=None, vctrl=None):
    """Model phase error (ps) after a start error_ps off lock, at the fitted corner.

    The model starts in Locked with fpump held, at the channel's lock vctrl (or vctrl),
    the calibrated amplitude code and the trim that the controller sets, with sspump
    pulsed as on transistors, and with Kss at amplitude when it is given. Returns the
    time axis (s) and the phase error (ps) at every time point, with the largest step
    given, which matches a transistor run made at that step.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = loop_model.compile_models(folder)
    band = fitted["channel_bands"][nratio]
    trim = trim_at(fitted, nratio, corner.temp, corner)
    params = model_params(fitted, corner, nratio, amplitude)
    params["vctrl_start"] = lock_vctrl(band_row(fitted, band), nratio * FREF / 1e9, corner.temp, corner) \
        if vctrl is None else vctrl
    params["theta_start"] = 2 * math.pi * nratio * FREF * error_ps * 1e-12
    name = f"step{nratio}_{'p' if error_ps >= 0 else 'm'}{abs(error_ps):g}"
    levels = loop_model.locked_levels(band, fitted["amp_codes"][nratio], trim, nratio)
    # An operating point under .ic, not uic: with uic the OSDI oscillator leaves its
    # .ic and starts theta near -0.12 rad whatever theta_start is.
    run = (f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
           f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt v(perr) v(vctrl)")
    text = loop_model.render(params, fitted["tuning"], loop_model.static_controller(levels), run, osdi,
                             pulsed=True, trim_gains=fitted["trim_gains"])
    copy_spiceinit(folder)
    run_deck(folder, name, with_corner(text, corner))
    data = read_wrdata(folder / f"{name}.txt")
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"{name} stopped at {data['time'][-1]:.4e} s")
    return data["time"], data["v(perr)"]


# ---------------------------------------------------------------- saved fits

INTEGER_KEYS = ("channel_bands", "amp_codes", "amplitude", "calibration", "trims", "lock_vctrl", "curves")


def save_fit(fitted, path):
    """The fitted parameters as JSON, for reading a run afterwards; load_fit reads them back."""
    Path(path).write_text(json.dumps(fitted, indent=1, default=float))


def load_fit(path):
    """Fitted parameters saved by save_fit, with their integer and temperature keys restored."""
    try:
        fitted = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the fitted parameters {path}: {error}") from error
    try:
        for key in INTEGER_KEYS:
            if key in fitted:
                fitted[key] = {int(name): value for name, value in fitted[key].items()}
        for key in ("amplitude", "curves"):
            if key in fitted:
                fitted[key] = {band: {float(temp): value for temp, value in table.items()}
                               for band, table in fitted[key].items()}
        for key in ("channel_bands", "amp_codes"):
            fitted[key] = {n: int(value) for n, value in fitted[key].items()}
    except (KeyError, AttributeError, TypeError, ValueError) as error:
        raise BenchError(f"{path} lacks or garbles {error}") from error
    return fitted
