#!/usr/bin/env python3
"""Behavioural loop model: block fits at the corner, then the loop figures"""

import argparse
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
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, loop_budget, loop_model  # noqa: E402
from scripts import logic_bench, osc_cal, pfd_measure, spur  # noqa: E402
from scripts.spur import CALIBRATED_AMPLITUDE  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 720e6
TREF = 1 / FREF
CHANNELS = (27, 28)
COLD, HOT = -40.0, 125.0
SURVEY_CODE = 4
TRIM_START = 8
# Four runs at once: in CI the loop bench's runs start only when the model bench's
# main runs end (signoff starts runs in the order of the rows), and on two lanes these
# held their slots for 28 to 30 of CI's minutes.
LANES = int(os.environ.get("MODEL_BENCH_LANES", "4"))
MODE = os.environ.get("MODEL_BENCH_MODE", "full")
MODES = ("full", "loop_gain")
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "jersamp.limits.toml"
RELOCK_TEMP = 125.0

# The controller's trim rule counts the chord over 4 W and scales it by N; 5120 is
# nominal, and each code moves the pump's gain by 4 % of its code-8 value.
CHORD_WINDOW = 4 * 2048
CHORD_NOMINAL = 5120


class BenchError(RuntimeError):
    pass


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
        self.vmid = self.vdd / 2
        self.window = (0.25, self.vdd - 0.25)
        self.preset_step = self.vdd / 8


def own_temperature(name, limits=LIMITS):
    """Temperature of the named corner in the specification's limits file."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"corners not readable from {limits}: {error}") from error
    for corner in corners:
        if corner.get("name") == name:
            try:
                return float(corner["temp"])
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"corner {name} has no temperature in {limits}") from error
    raise BenchError(f"corner {name} is not in {limits}")


def relock_rerun(corner, folder, limits=LIMITS):
    """True for the run at 125 C that the relock rows ask of every corner. At the slow
    corner, whose own temperature is 125 C, signoff still runs it apart, in a folder
    named for the condition."""
    if corner.temp != RELOCK_TEMP:
        return False
    return own_temperature(corner.name, limits) != RELOCK_TEMP or \
        Path(folder).name.endswith(f"_temp_{RELOCK_TEMP:g}")


# The osc bench's guess for the flat bias cell. Whether the operating point needs it,
# or fails with it, has changed with the cell and the temperature, so a deck whose
# operating point fails runs once more with the guess taken out or put in. The divider
# deck starts without it, because with the cell as it stands the guess fails there.
BIAS_GUESS = ".nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vcc-0.65}"
NO_GUESS = "* no operating-point guess"
OP_FAILED = "The operating point could not be simulated"


def deck_head(corner, title):
    return (f"{title}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
            f".include \"{ROOT / 'blocks' / 'divider.sp'}\"\n")


def run_deck(folder, name, text, tolerate=False, cosim=False):
    """Run one ngspice deck in folder; returns its stdout. Fails on any error unless
    tolerate is set, for decks whose every result line shows its own failure. A deck
    with the controller's RTL (cosim) runs at the priority the logic bench gives it."""
    if cosim:
        return run_once(folder, name, text, tolerate, logic_bench.COSIM_PRIORITY)
    try:
        return run_once(folder, name, text, tolerate)
    except BenchError as error:
        if OP_FAILED not in str(error) or (BIAS_GUESS not in text and NO_GUESS not in text):
            raise
    if BIAS_GUESS in text:
        print(f"  {name}: operating point failed with the bias guess, running without it", flush=True)
        return run_once(folder, name, text.replace(BIAS_GUESS, NO_GUESS), tolerate)
    print(f"  {name}: operating point failed without the bias guess, running with it", flush=True)
    return run_once(folder, name, text.replace(NO_GUESS, BIAS_GUESS), tolerate)


def run_once(folder, name, text, tolerate, prefix=()):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    try:
        result = subprocess.run([*prefix, "ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, env=dict(os.environ, PDK=KIT))
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if OP_FAILED in result.stdout + result.stderr:
        raise BenchError(f"{name}: {OP_FAILED}; see {folder / (name + '.log')}")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    fatal = re.search(r"^(Error|ERROR)\b.*$", result.stdout + result.stderr, re.M)
    if fatal and not tolerate:
        raise BenchError(f"{name}: {fatal.group(0)}")
    print(f"  {name} done in {time.time() - started:.0f} s", flush=True)
    return result.stdout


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


def echoed(output, tag, count):
    """Rows of numbers that a deck echoed after tag."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise BenchError(f"garbled {tag} line: {line}") from error
    if len(rows) != count:
        raise BenchError(f"expected {count} {tag} lines, found {len(rows)}")
    return rows


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# ---------------------------------------------------------------- oscillator

# Each point takes its own transient from the operating point. A step of vctrl within
# a run would show too little tuning for about 2 ns, because the varactor gates follow
# it through their bias resistors, and a band step settles through the bank's 20 kohm.
# The first 0.8 ns settle from the 100 fC kick, then 8 cycles are timed. The first
# step is 0.1 ps, as in the osc bench, because a 1 ps first step from the operating
# point can abort at the bottom of the window.
OSC_FROM_NS = 0.8
OSC_STOP_NS = 1.3
OSC_CYCLES = 8


def osc_deck(corner, points):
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
            f"tran 0.1p {OSC_STOP_NS}n 0 1p",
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


def run_osc(folder, corner, name, points, failures):
    """Measured points; a point that did not oscillate is left out and added to failures."""
    rows = echoed(run_deck(folder, name, osc_deck(corner, points), tolerate=True), "point", len(points))
    results = []
    for (band, vctrl, temp, code), (index, period, peak) in zip(points, rows):
        if not (period > 0 and peak > 0.05):
            failures.append(f"oscillator band {band} at {vctrl:.3f} V and {temp:g} C gave no frequency"
                            f" (see {name}.log)")
            continue
        results.append({"band": band, "vctrl": vctrl, "temp": temp, "code": code,
                        "ghz": OSC_CYCLES / period / 1e9, "amp": peak})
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


# ---------------------------------------------------------------- sub-sampling path

# The held difference settles within three cycles, but sspump's output takes tens of
# cycles to reach its static gain, so a short run reads Kss low (0.44 uA/rad over
# cycles 3 to 6 at typical, 0.56 over 6 to 8, still rising). Six cycles are run, read
# over cycles 3 to 6, and the current's slope against the held difference is replaced
# by the static gain of the gm deck times the pulse's share of the cycle. A 2 ps step
# gives the same gain, amplitude and lock point as 1 ps within 0.2 % in half the time.
SPUR_CYCLES = 6
SPUR_WINDOW = (3, 6)
SPUR_STEP = "2p"
SPUR_PHASES = 3
TANK_SOURCE = 150


def spur_phase_deck(corner, amplitude, trim, delay, name):
    """One run of the sampler, pulser and sspump on a tank driven at the oscillator's
    measured amplitude (differential peak) and exactly N = 27, the reference delayed by
    delay. The pump is live into the filter."""
    fosc = 27 * FREF
    stop = SPUR_CYCLES * TREF + 2e-12
    columns = " ".join(spur.COLUMNS[1:])
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {level * corner.vdd}"
                      for bit, level in enumerate(bits(trim, 4)))
    return deck_head(corner, "Sub-sampling gain on a driven tank") + f"""
.options method=trap rshunt=1e12 itl1=1000
.param edge=50p delay={delay:.6e}
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
{BIAS_GUESS}
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reference through 50 ohm, as in the spur bench, with its clock loads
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
{trims}
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vpump ibias_ss vdd 0 sspump
vmeter vpump vctrl 0
xfilter vctrl 0 filter
.ic v(vctrl)={{vdd/2}} v(vs_p)={{vdd/6}} v(vs_n)={{vdd/6}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {SPUR_STEP} {stop:.5e} 0 {SPUR_STEP}
wrdata {name}.txt {columns}
.endc
.end
"""


def run_spur_phase(folder, corner, amplitude, delay, name):
    sub = Path(folder) / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    run_deck(sub, name, spur_phase_deck(corner, amplitude, TRIM_START, delay, name))
    return sub / f"{name}.txt"


def subsampling_gain(paths, pump_gain, fref=FREF):
    """Kss (A/rad) with sspump at its static gain pump_gain (A/V), its tank amplitude,
    Tp/Tref and the clip level, from phase runs read as scripts/spur.py reads them."""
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
    if not (slope < 0 and pump_gain > 0):
        raise BenchError(f"the pump current does not fall with the held difference ({slope:.3g} A/V)")
    settled = pump_gain * results["tp_ratio"]
    kss = results["kss_ua_per_rad"] * 1e-6 * settled / -slope
    if not kss > 0:
        raise BenchError(f"the sub-sampling gain is not positive ({kss:.3g} A/rad)")
    _, a, b = spur.sinusoid(np.degrees([run.phase for run in runs]), [run.current for run in runs])
    return {"kss": kss, "kss_amplitude": results["tank_amp_v"], "tp_share": results["tp_ratio"],
            "iclip": fit.clip_level(kss, math.hypot(a, b) * settled / -slope),
            "kss_run": results["kss_ua_per_rad"] * 1e-6,
            "lock_delay_ps": results.get("lock_delay_ps"), "static_offset_ps": results.get("static_offset_ps")}


def gm_deck(corner):
    """Static gain of sspump against its trim code, input held differential."""
    text = deck_head(corner, "sspump gain against trim") + """
.options method=trap rshunt=1e12
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
@BIAS_GUESS@
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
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
vctrl vctrl 0 {vdd/2}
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
    return (text + ".endc\n.end\n").replace("@BIAS_GUESS@", BIAS_GUESS)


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


def leak_deck(corner):
    """Both pumps held on vctrl at 125 C across the window."""
    return deck_head(corner, "Held leakage into vctrl") + f"""
.options method=trap rshunt=1e12 itl1=400
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
{BIAS_GUESS}
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0
vvs vs 0 0.35
vpulse pulse 0 0
vhold hold 0 {{vdd}}
xsspump vs vs pulse hold 0 0 0 vdd vctrl ibias_ss vdd 0 sspump
xfpump 0 0 hold 0 0 vctrl ibias_ff vdd 0 fpump
vctrl vctrl 0 {{vdd/2}}
.control
set num_threads=1
option temp={HOT}
dc vctrl {corner.window[0]:.4f} {corner.window[1]:.4f} 0.04
let leak = -i(vctrl)
let points = length(leak)
let k = 0
while k < points
  let value = leak[k]
  let level = v(vctrl)[k]
  echo leak $&level $&value
  let k = k + 1
end
.endc
.end
"""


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
    pins = " ".join(f"{level * corner.vdd}" for level in bits(nratio - 16, 4))
    p_sources = "\n".join(f"vp{bit} p{bit} 0 {level * corner.vdd}"
                          for bit, level in enumerate(bits(nratio - 16, 4)))
    del pins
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


def copy_spiceinit(folder):
    source = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"no kit .spiceinit at {source}")
    shutil.copy(source, folder / ".spiceinit")


# ---------------------------------------------------------------- measurements

def window_points(corner):
    low, high = corner.window
    return (low, corner.vmid - corner.preset_step, corner.vmid, corner.vmid + corner.preset_step, high)


def distinct_temps(corner):
    return sorted({COLD, corner.temp, HOT})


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


def measure(corner, folder, lanes, log=print, relock_only=False):
    """Every block measurement the model needs, on transistors at the corner. With
    relock_only, only those at the corner's own temperature, for channel 27."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(folder)
    fitted = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "failures": []}
    started = time.time()
    try:
        measure_blocks(corner, folder, fitted, lanes, log, relock_only)
    except BaseException:
        for future in lanes.futures:
            future.cancel()
        raise
    log(f"model: block measurements took {(time.time() - started) / 60:.2f} min", flush=True)
    return fitted


def run_divider(folder, corner, temp):
    sub = folder / f"divider_{temp:g}"
    sub.mkdir(exist_ok=True)
    copy_spiceinit(sub)
    run_deck(sub, "divider", divider_deck(corner, CALIBRATED_AMPLITUDE, 27, temp))
    return divider_delay(sub / "divider.txt", corner.vdd, 27)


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
        bands[n] = min(near, key=lambda band: abs(ghz[band] - target))

        # the controller's test for a channel beyond the bank
        step = max(abs(ghz[band] - ghz[bands[n]]) for band in near)
        if abs(ghz[bands[n]] - target) > step:
            failures.append(f"channel {n} lies beyond the bank: band {bands[n]} runs at {ghz[bands[n]]:.4f} GHz "
                            f"at mid-window, a band step is {step * 1e3:.0f} MHz, so the controller sets cal_fail")
    return list(measured.values()), bands


def measure_blocks(corner, folder, fitted, lanes, log, relock_only=False):
    """Block runs on the lanes, those on the way to the loop runs first; fills fitted."""
    failures = fitted["failures"]
    temps = [corner.temp] if relock_only else distinct_temps(corner)
    channels = CHANNELS[:1] if relock_only else CHANNELS

    # the band search of each channel at mid-window, then the runs that need nothing from it
    log("model: band search, PFD, pump gain, leakage, pulser, filter", flush=True)
    jobs = {
        "pfd": lanes.submit(3, run_deck, folder, "pfd", pfd_deck(corner)),
        "gm": lanes.submit(3, run_deck, folder, "gm", gm_deck(corner)),
        "leak": lanes.submit(3, run_deck, folder, "leak", leak_deck(corner)),
        "pulser": lanes.submit(3, run_deck, folder, "pulser", pulser_deck(corner, temps)),
        "filter": lanes.submit(3, run_deck, folder, "filter", filter_deck(corner)),
    }
    survey_points, channel_bands = band_search(corner, folder, lanes, channels, failures)

    # stop where the controller would stop: with cal_fail set there is no loop to model
    beyond = [failure for failure in failures if "beyond the bank" in failure]
    if beyond:
        raise BenchError("; ".join(beyond))
    log(f"model: channel bands {channel_bands}, calibrating the amplitude", flush=True)
    cal_jobs = {band: lanes.submit(0, run_calibration, folder, corner, band)
                for band in sorted(set(channel_bands.values()))}

    # each channel band across the window at its calibrated code, the N = 27 band first
    calibration = {}
    detail_jobs = {}
    for band in [channel_bands[n] for n in channels]:
        if band in calibration:
            continue
        result = calibration[band] = cal_jobs[band].result()
        log(f"model: band {band} calibrated to amplitude code {result['code']}, {result['amp_v']:.3f} V, "
            f"{result['freq_ghz']:.4f} GHz", flush=True)
        if not result["amp_hi"]:
            failures.append(f"amplitude code 7 does not set amp_hi in band {band}")
        window = [(band, volts, corner.temp, result["code"]) for volts in window_points(corner)]
        detail_jobs[band] = lanes.submit(0, run_osc, folder, corner, f"osc_band{band}", window, failures)
    codes = {band: result["code"] for band, result in calibration.items()}
    other_jobs = [lanes.submit(2, run_osc, folder, corner, f"osc_{temp:g}C",
                               [(band, corner.vmid, temp, code) for band, code in sorted(codes.items())],
                               failures)
                  for temp in temps if temp != corner.temp]

    # sub-sampling phases at N = 27, a third of a carrier period apart, on a tank driven
    # at the amplitude of the channel's band at mid-window
    band = channel_bands[27]
    detail = {band: job.result() for band, job in detail_jobs.items()}
    mid = [p for p in detail[band] if abs(p["vctrl"] - corner.vmid) < 1e-6]
    if not mid:
        raise BenchError(f"band {band} has no amplitude at mid-window")
    log(f"model: sub-sampling runs at {mid[0]['amp']:.3f} V, as band {band}", flush=True)
    fosc = 27 * FREF
    spur_jobs = [lanes.submit(1, run_spur_phase, folder, corner, mid[0]["amp"], index / (fosc * SPUR_PHASES),
                              f"ss_{index}") for index in range(SPUR_PHASES)]
    divider_jobs = {temp: lanes.submit(2, run_divider, folder, corner, temp)
                    for temp in ([corner.temp] if relock_only else [COLD, HOT])}

    # sub-sampling gain, and the trim law
    gains = dict(echoed(jobs["gm"].result(), "trimgain", 16))
    if not all(gains[code] > 0 for code in range(16)):
        raise BenchError("sspump gives no gain at some trim code")
    fitted["trim_gains"] = [gains[code] / gains[TRIM_START] for code in range(16)]
    fitted.update(subsampling_gain([job.result() for job in spur_jobs], gains[TRIM_START], FREF))
    fitted["ss_band"] = band

    # frequency path
    jobs["pfd"].result()
    table = pfd_measure.cycle_table(read_wrdata(folder / "pfd.txt"))
    offsets, charges, _, _ = pfd_measure.merge([table])
    iup, dz_up, min_up = fit.pump_line(offsets, charges, 1)
    idn, dz_dn, min_dn = fit.pump_line(offsets, charges, -1)
    fitted.update(iup=iup * 1e-6, idn=idn * 1e-6, dz_up=dz_up * 1e-12, dz_dn=dz_dn * 1e-12,
                  min_up=max(min_up, 1.0) * 1e-12, min_dn=max(min_dn, 1.0) * 1e-12)

    # filter, leakage
    r1, c1, c2 = filter_values(echoed(jobs["filter"].result(), "filter", 2))
    fitted.update(r1=r1, c1=c1, c2=c2)
    leak = echoed_any(jobs["leak"].result(), "leak")
    worst = max(leak, key=lambda row: abs(row[1]))
    fitted["leak_na"] = worst[1] * 1e9

    # delays against temperature
    jobs["pulser"].result()
    pulser = [pulser_delay(folder / f"pulser{index}.txt", corner.vdd) for index in range(len(temps))]
    fitted["pulser_delay"] = float(np.interp(corner.temp, temps, pulser))
    fitted["pulser_tc"] = fit.linear_tc(temps, pulser) if len(temps) > 1 else 0.0
    fitted["pulser_delays"] = dict(zip(temps, pulser))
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
    points = [point for point in survey_points if point["band"] not in codes] + \
        [point for points in detail.values() for point in points] + \
        [point for job in other_jobs for point in job.result()]
    tuning, amplitude, full_bands = fit_tuning(corner, points)
    missing = set(codes) - set(full_bands)
    if missing:
        raise BenchError(f"band {', '.join(map(str, sorted(missing)))} was not measured across the window")
    fitted.update(tuning=tuning, amplitude=amplitude, channel_bands=channel_bands,
                  amp_codes={n: codes[band] for n, band in channel_bands.items()}, calibration=calibration)


def measure_loop_gain(corner, folder, lanes, nratio=27):
    """Only what the open-loop gain of one channel needs, at the corner's temperature:
    the channel's band from the search, that band across the window at the search's
    amplitude code, the sub-sampling gain, sspump's trim law and the filter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(folder)
    fitted = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "failures": []}
    failures = fitted["failures"]

    # search, then the band across the window
    gm_job = lanes.submit(3, run_deck, folder, "gm", gm_deck(corner))
    filter_job = lanes.submit(3, run_deck, folder, "filter", filter_deck(corner))
    survey_points, channel_bands = band_search(corner, folder, lanes, (nratio,), failures)
    band = channel_bands[nratio]
    window = [(band, volts, corner.temp, SURVEY_CODE) for volts in window_points(corner)]
    points = run_osc(folder, corner, f"osc_band{band}", window, failures)
    mid = [p for p in points if abs(p["vctrl"] - corner.vmid) < 1e-6]
    if not mid:
        raise BenchError(f"band {band} has no amplitude at mid-window")

    # sub-sampling gain at the band's amplitude
    fosc = nratio * FREF
    spur_jobs = [lanes.submit(1, run_spur_phase, folder, corner, mid[0]["amp"], index / (fosc * SPUR_PHASES),
                              f"ss_{index}") for index in range(SPUR_PHASES)]
    gains = dict(echoed(gm_job.result(), "trimgain", 16))
    if not all(gains[code] > 0 for code in range(16)):
        raise BenchError("sspump gives no gain at some trim code")
    fitted["trim_gains"] = [gains[code] / gains[TRIM_START] for code in range(16)]
    fitted.update(subsampling_gain([job.result() for job in spur_jobs], gains[TRIM_START], FREF))
    r1, c1, c2 = filter_values(echoed(filter_job.result(), "filter", 2))
    fitted.update(r1=r1, c1=c1, c2=c2)

    tuning, amplitude, _ = fit_tuning(corner, [p for p in survey_points if p["band"] != band] + points)
    fitted.update(tuning=tuning, amplitude=amplitude, channel_bands=channel_bands,
                  amp_codes={nratio: SURVEY_CODE})
    return fitted


def spec_limits(names, limits=LIMITS):
    """(min, max) of each named row of the specification's limits file, None where unset."""
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"rows not readable from {limits}: {error}") from error
    found = {row.get("name"): (row.get("min"), row.get("max")) for row in rows}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{', '.join(missing)} not in {limits}")
    return {name: found[name] for name in names}


def outside(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def loop_gain_figures(fitted, corner, nratio=27, limits=LIMITS):
    """Crossover and margin of one channel at both window ends; returns the failures."""
    bounds = spec_limits(("bandwidth", "phase_margin"), limits)
    band = fitted["channel_bands"][nratio]
    row = band_row(fitted, band)
    trim = trim_at(fitted, nratio, corner.temp, corner)
    kss = kss_at(fitted, band, corner.temp, trim)
    failures = []
    for volts in corner.window:
        kvco = model_kvco(row, volts, corner.temp, corner)
        fc, margin = loop_budget.crossover(kss, kvco, fitted["r1"], fitted["c1"], fitted["c2"],
                                           loop_delay(fitted))
        print(f"# N {nratio}, band {band}, trim {trim}, vctrl {volts:.2f} V: Kss {kss * 1e6:.3f} uA/rad, "
              f"Kvco {kvco / 1e9:.3f} GHz/V", flush=True)
        print(f"bandwidth_mhz = {fc / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}", flush=True)
        if outside(fc / 1e6, bounds["bandwidth"]) or outside(margin, bounds["phase_margin"]):
            failures.append(f"loop gain at N = {nratio} outside its rows at vctrl {volts:.2f} V: "
                            f"bandwidth {fc / 1e6:.3f} MHz, phase margin {margin:.2f} deg")
    return failures


def echoed_any(output, tag):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise BenchError(f"garbled {tag} line: {line}") from error
    if not rows:
        raise BenchError(f"no {tag} lines")
    return rows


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


def chord_counts(row, nratio, temp, corner):
    counts = []
    for volts in (corner.vmid - corner.preset_step, corner.vmid + corner.preset_step):
        ghz = model_ghz(row, volts, temp, corner)
        counts.append(math.floor(CHORD_WINDOW * ghz * 1e9 / (nratio * FREF)))
    return counts


def trim_at(fitted, nratio, temp, corner):
    row = band_row(fitted, fitted["channel_bands"][nratio])
    return rtl_trim(*chord_counts(row, nratio, temp, corner), nratio)


def kss_at(fitted, band, temp, trim):
    return fitted["kss"] * amplitude_at(fitted, band, temp) / fitted["kss_amplitude"] * fitted["trim_gains"][trim]


def loop_delay(fitted):
    """Sampling edge to the centroid of the pump pulse."""
    return fitted["tp_share"] * TREF / 2


def dynamics(fitted, corner):
    """(label, bandwidth MHz, margin deg) for every channel, trim start, ramp end and window end."""
    rows = []
    for nratio in CHANNELS:
        band = fitted["channel_bands"][nratio]
        row = band_row(fitted, band)
        for start in (COLD, HOT):
            trim = trim_at(fitted, nratio, start, corner)
            for temp in (COLD, HOT):
                for volts in corner.window:
                    kss = kss_at(fitted, band, temp, trim)
                    kvco = model_kvco(row, volts, temp, corner)
                    fc, margin = loop_budget.crossover(kss, kvco, fitted["r1"], fitted["c1"], fitted["c2"],
                                                       loop_delay(fitted))
                    label = f"N {nratio}, trim {trim} from {start:g} C, at {temp:g} C, vctrl {volts:.2f} V"
                    rows.append((label, fc / 1e6, margin, kss, kvco))
    return rows


def model_params(fitted, corner, nratio):
    band = fitted["channel_bands"][nratio]
    amp = amplitude_at(fitted, band, corner.temp)
    temps = sorted(fitted["amplitude"][band])
    amp_tc = 0.0
    if len(temps) > 1:
        amp_tc = fit.linear_tc(temps, [fitted["amplitude"][band][t] for t in temps]) / amp
    return {
        "vdd": corner.vdd, "nratio": nratio, "tc": corner.temp, "temp_start": corner.temp,
        "temp_end": corner.temp, "amp_cal": amp, "amp_tc": amp_tc,
        "amp_code_cal": fitted["amp_codes"][nratio],
        "kss": fitted["kss"] * amp / fitted["kss_amplitude"], "iclip": min(fitted["iclip"], 1.0),
        "tp_share": fitted["tp_share"], "pulser_delay": fitted["pulser_delay"],
        "pulser_tc": fitted["pulser_tc"], "iup": fitted["iup"], "idn": fitted["idn"],
        "dz_up": fitted["dz_up"], "dz_dn": fitted["dz_dn"], "min_up": fitted["min_up"],
        "min_dn": fitted["min_dn"], "div_delay": fitted["div_delay"], "div_tc": fitted["div_tc"],
        "leak_na": fitted["leak_na"], "r1": fitted["r1"], "c1": fitted["c1"], "c2": fitted["c2"],
    }


def with_corner(text, corner):
    """The corner's header and netlist after the title line, as every bench deck must have."""
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "{corner.header}"\n.include "{corner.netlist}"\n{rest}'


def phase_step_response(fitted, corner, folder, nratio=27, error_ps=5.0, stop=20 * TREF, step=2e-12):
    """Model phase error (ps) after a start error_ps off lock, at the fitted corner.

    The model starts in Locked with fpump held, at the channel's lock vctrl at the
    corner's temperature, the calibrated amplitude code and the trim that the
    controller sets, with sspump pulsed as on transistors. Returns the time axis (s)
    and the phase error (ps) at every time point, with the largest step given, which
    matches a transistor run made at that step.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = loop_model.compile_models(folder)
    band = fitted["channel_bands"][nratio]
    trim = trim_at(fitted, nratio, corner.temp, corner)
    params = model_params(fitted, corner, nratio)
    params["vctrl_start"] = lock_vctrl(band_row(fitted, band), nratio * FREF / 1e9, corner.temp, corner)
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


RAMP_SETTLE = 50e-6
RAMP_TIME = 200e-6
COSIM = ROOT / "model" / "ctrl_cosim.sp"


def residual_start(fitted, corner, nratio, start, end):
    """Start vctrl at the band search's worst residual, on the side the drift uses up,
    and the band shift that puts the channel there."""
    band = fitted["channel_bands"][nratio]
    row = band_row(fitted, band)
    target = nratio * FREF / 1e9
    neighbours = [fitted["tuning"][min(max(band + step, 0), 15)] for step in (-1, 1)]
    steps = [abs(model_ghz(other, corner.vmid, start, corner) - model_ghz(row, corner.vmid, start, corner))
             for other in neighbours if other is not row]
    residual = max(steps) / 2 + 2 * nratio * FREF / 2048 / 1e9
    kvco = model_kvco(row, corner.vmid, start, corner) / 1e9
    drift = model_ghz(row, corner.vmid, end, corner) - model_ghz(row, corner.vmid, start, corner)
    side = 1 if drift < 0 else -1
    volts = corner.vmid + side * residual / kvco
    shift = target - model_ghz(row, volts, start, corner)
    return band, volts, shift * 1e3, residual * 1e3


def ramp_deck(fitted, corner, nratio, start, end, osdi):
    band, volts, shift_mhz, _ = residual_start(fitted, corner, nratio, start, end)
    params = model_params(fitted, corner, nratio)
    params.update(vctrl_start=volts, fshift_mhz=shift_mhz, temp_start=start, temp_end=end,
                  ramp_start=RAMP_SETTLE, ramp_time=RAMP_TIME)
    stop = RAMP_SETTLE + RAMP_TIME + 1e-6
    run = "\n".join([
        f"tran 100p {stop:.4e} 0 {logic_bench.TMAX} uic",
        f"meas tran perr_max max v(perr) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        f"meas tran perr_min min v(perr) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        f"meas tran vctrl_low min v(vctrl) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        f"meas tran vctrl_high max v(vctrl) from={RAMP_SETTLE:.4e} to={stop:.4e}",
        "echo ramp $&perr_max $&perr_min $&vctrl_low $&vctrl_high",
    ])
    text = loop_model.render(params, fitted["tuning"], f'.include "{COSIM}"', run, osdi,
                             trim_gains=fitted["trim_gains"])
    return with_corner(text, corner), band


def trace_entries(path, shapes):
    """(kind, time in s, integer values) of each trace line whose kind is in shapes, which
    maps a kind to its count of values; any other line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the controller's trace: {error}") from error
    entries = []
    for line in lines:
        words = line.split()
        if not words or words[0] not in shapes:
            continue
        try:
            when = float(words[1]) * 1e-9
            values = [int(word) for word in words[2:]]
        except (IndexError, ValueError) as error:
            raise BenchError(f"garbled trace line: {line}") from error
        if len(values) != shapes[words[0]]:
            raise BenchError(f"garbled trace line: {line}")
        entries.append((words[0], when, values))
    return entries


def ramp_trace(path, ramp_start):
    """Band switches after ramp_start, locked at ramp_start, and losses of lock after it."""
    entries = trace_entries(path, {"codes": 4, "flags": 4})
    bands = [(when, values[0]) for kind, when, values in entries if kind == "codes"]
    flags = [(when, values[0]) for kind, when, values in entries if kind == "flags"]
    before = [band for when, band in bands if when <= ramp_start]
    if not before:
        raise BenchError("no band was set before the ramp")
    switches, current = 0, before[-1]
    for when, band in bands:
        if when > ramp_start and band != current:
            switches += 1
            current = band
    state = [locked for when, locked in flags if when <= ramp_start]
    locked_at_start = bool(state) and state[-1] == 1
    losses, previous = 0, int(locked_at_start)
    for when, locked in flags:
        if when > ramp_start:
            losses += int(previous == 1 and locked == 0)
            previous = locked
    return switches, locked_at_start, losses


def run_ramp(fitted, corner, folder, nratio, start, end):
    name = f"ramp{nratio}_{'up' if end > start else 'down'}"
    sub = Path(folder).resolve() / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    osdi = loop_model.compile_models(sub)
    text, band = ramp_deck(fitted, corner, nratio, start, end, osdi)
    trim = trim_at(fitted, nratio, start, corner)
    code = fitted["amp_codes"][nratio]
    try:
        logic_bench.build_cosim(sub, [["channel", nratio - 16], ["codes", band, code, trim], ["resume"]])
    except logic_bench.BenchError as error:
        raise BenchError(f"{name}: {error}") from error
    try:
        output = run_deck(sub, name, text, tolerate=True, cosim=True)
        checked, _ = logic_bench.benign_reversals((sub / f"{name}.log").read_text())
        fatal = re.search(r"^(Error|ERROR)\b.*$", checked, re.M)
        if fatal:
            raise BenchError(fatal.group(0))
        perr_max, perr_min, vctrl_low, vctrl_high = echoed(output, "ramp", 1)[0]
        switches, locked, unlocked = ramp_trace(sub / "ctrl_trace.txt", RAMP_SETTLE)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from error
    return {"name": name, "switches": switches, "peak_ps": max(abs(perr_max), abs(perr_min)),
            "vctrl": (vctrl_low, vctrl_high), "unlocked": unlocked, "trim": trim, "band": band,
            "code": code, "locked": locked}


# Resume, lock, 100 us of standby with the codes and vctrl held, then wake. The lock
# after resume comes within two count windows (45.5 us), so standby starts at 60 us.
RELOCK_STANDBY = 60e-6
RELOCK_HELD = 100e-6
RELOCK_AFTER = 3e-6


def relock_trace(path, wake_from):
    """(locked before standby, relock time after the wake write in s, or None)."""
    entries = trace_entries(path, {"write": 2, "flags": 4})
    writes = [(when, *values) for kind, when, values in entries if kind == "write"]
    flags = [(when, values[0]) for kind, when, values in entries if kind == "flags"]
    wakes = [when for when, address, value in writes
             if address == logic_bench.REGISTER_CONTROL and value == 0 and when >= wake_from]
    if not wakes:
        raise BenchError("the wake was never written")
    # The harness logs a write half a clk90 cycle after the edge that takes it.
    wake = wakes[0] - logic_bench.TCLK90_NS * 1e-9 / 2
    standby = [when for when, address, value in writes
               if address == logic_bench.REGISTER_CONTROL and value == logic_bench.STANDBY]
    if not standby:
        raise BenchError("standby was never written")
    before = [locked for when, locked in flags if when <= standby[0]]
    rises = [when for when, locked in flags if locked == 1 and when > wake]
    return bool(before) and before[-1] == 1, (rises[0] - wake if rises else None)


def run_relock(fitted, corner, folder, nratio):
    """Relock time of the model with the RTL after standby at the corner's temperature."""
    name = f"relock{nratio}"
    sub = Path(folder).resolve() / name
    sub.mkdir(parents=True, exist_ok=True)
    copy_spiceinit(sub)
    osdi = loop_model.compile_models(sub)
    band = fitted["channel_bands"][nratio]
    trim = trim_at(fitted, nratio, corner.temp, corner)
    code = fitted["amp_codes"][nratio]
    wake = RELOCK_STANDBY + RELOCK_HELD
    stop = wake + RELOCK_AFTER
    params = model_params(fitted, corner, nratio)
    params["vctrl_start"] = lock_vctrl(band_row(fitted, band), nratio * FREF / 1e9, corner.temp, corner)
    run = f"tran 100p {stop:.4e} 0 {logic_bench.TMAX} uic"
    text = loop_model.render(params, fitted["tuning"], f'.include "{COSIM}"', run, osdi,
                             trim_gains=fitted["trim_gains"])
    program = [["channel", nratio - 16], ["codes", band, code, trim], ["resume"],
               ["standby", RELOCK_STANDBY * 1e6], ["wake", wake * 1e6]]
    try:
        logic_bench.build_cosim(sub, program)
        run_deck(sub, name, with_corner(text, corner), tolerate=True, cosim=True)
        checked, _ = logic_bench.benign_reversals((sub / f"{name}.log").read_text())
        fatal = re.search(r"^(Error|ERROR)\b.*$", checked, re.M)
        if fatal:
            raise BenchError(fatal.group(0))
        locked, relock = relock_trace(sub / "ctrl_trace.txt", wake)
    except (BenchError, logic_bench.BenchError) as error:
        raise BenchError(f"{name}: {error}") from error
    return {"name": name, "band": band, "code": code, "trim": trim, "locked": locked, "relock": relock,
            "limit": RELOCK_AFTER}


def run_jitter(fitted, corner, folder, nratio):
    """Jitter estimate of model/jitter.py at the channel's lock codes."""
    from model import jitter

    band = fitted["channel_bands"][nratio]
    row = band_row(fitted, band)
    volts = lock_vctrl(row, nratio * FREF / 1e9, corner.temp, corner)
    trim = trim_at(fitted, nratio, corner.temp, corner)
    code = fitted["amp_codes"][nratio]
    loop = {"kss": kss_at(fitted, band, corner.temp, trim), "kvco": model_kvco(row, volts, corner.temp, corner),
            "r1": fitted["r1"], "c1": fitted["c1"], "c2": fitted["c2"], "n": float(nratio)}
    started = time.time()
    try:
        result = jitter.estimate(loop, corner.header, corner.netlist, Path(folder) / f"jitter{nratio}",
                                 band=band, vctrl=volts, amp=code, trim=trim, parallel=1)
    except (jitter.JitterError, WaveformError) as error:
        raise BenchError(f"jitter at N = {nratio}: {error}") from error
    print(f"  jitter{nratio} done in {time.time() - started:.0f} s", flush=True)
    return {"nratio": nratio, "band": band, "vctrl": volts, "code": code, "trim": trim, "loop": loop,
            "lines": jitter.report_lines(result)}


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-ramps", action="store_true", help="skip the temperature ramps")
    parser.add_argument("--no-jitter", action="store_true", help="skip the jitter estimate")
    parser.add_argument("--lanes", type=int, default=LANES, help="ngspice runs at once")
    parser.add_argument("--mode", choices=MODES, default=MODE,
                        help="full, or loop_gain for the open loop of N = 27 alone (or $MODEL_BENCH_MODE)")
    args = parser.parse_args(argv)
    if args.lanes < 1:
        parser.error("--lanes must be 1 or more")
    started = time.time()
    failures = []
    lanes = None
    try:
        corner = Corner(os.environ)
        run_folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        folder = run_folder / "model_runs"
        rerun = relock_rerun(corner, run_folder)
        scope = ", loop gain only" if args.mode == "loop_gain" else ", relock only" if rerun else ""
        print(f"model: corner {corner.name}, {corner.temp:g} C, vdd {corner.vdd} V, vcc {corner.vcc} V, "
              f"{args.lanes} lanes{scope}", flush=True)
        lanes = Lanes(args.lanes)
        if args.mode == "loop_gain":
            fitted = measure_loop_gain(corner, folder, lanes)
            failures = fitted["failures"] + loop_gain_figures(fitted, corner)
            save_fit(fitted, folder / "fitted.json")
            return finish(started, failures, lanes)
        fitted = measure(corner, folder, lanes, relock_only=rerun)
        failures = fitted["failures"]
        report_fit(fitted, corner)
        save_fit(fitted, folder / "fitted.json")
        if rerun:
            failures += relock_figures(fitted, corner, folder)
        else:
            failures += loop_figures(fitted, corner, folder, lanes, not args.no_ramps, not args.no_jitter)
    except (BenchError, fit.FitError, WaveformError, pfd_measure.MeasureError, loop_model.ModelError,
            ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        failures = failures + ["stopped"]
    return finish(started, failures, lanes)


def finish(started, failures, lanes):
    """Close the lanes, print the run time and every failure; the exit status."""
    if lanes is not None:
        lanes.close(cancel=True)
    print(f"runtime_min = {(time.time() - started) / 60:.2f}", flush=True)
    for failure in failures:
        if failure != "stopped":
            print(f"model: failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


def relock_figures(fitted, corner, folder):
    """relock_us of channel 27; returns the failures."""
    result = run_relock(fitted, corner, folder, 27)
    print(f"# {result['name']}: band {result['band']}, amplitude code {result['code']}, trim {result['trim']}, "
          f"standby {RELOCK_HELD * 1e6:g} us at {corner.temp:g} C", flush=True)
    failures = []
    if not result["locked"]:
        failures.append(f"{result['name']}: the loop was not locked when standby began")
    if result["relock"] is None:
        # The run ends 3 us after the wake, so the lock, if any, comes later than that.
        failures.append(f"{result['name']}: not locked {result['limit'] * 1e6:g} us after the wake")
        print(f"relock_us = {result['limit'] * 1e6:.3f}", flush=True)
    else:
        print(f"relock_us = {result['relock'] * 1e6:.3f}", flush=True)
    return failures


def loop_figures(fitted, corner, folder, lanes, ramps, noise):
    """Bandwidth, phase margin, ramps and jitter; returns the failures."""
    failures = []

    # jitter at N = 27 and the ramps at once, the longest first
    jitter_jobs = [lanes.submit(0, run_jitter, fitted, corner, folder, 27)] if noise else []
    ramp_jobs = []
    if ramps:
        if not COSIM.is_file():
            raise BenchError("model/ctrl_cosim.sp is missing, so the ramps cannot run")
        for nratio in CHANNELS:
            for start, end in ((COLD, HOT), (HOT, COLD)):
                ramp_jobs.append(lanes.submit(1, run_ramp, fitted, corner, folder, nratio, start, end))

    # loop dynamics from the model's own equations
    for label, bandwidth, margin, kss, kvco in dynamics(fitted, corner):
        print(f"# {label}: Kss {kss * 1e6:.3f} uA/rad, Kvco {kvco / 1e9:.3f} GHz/V", flush=True)
        print(f"bandwidth_mhz = {bandwidth:.3f}")
        print(f"phase_margin_deg = {margin:.2f}", flush=True)

    for result in finished(ramp_jobs, failures):
        print(f"# {result['name']}: band {result['band']}, amplitude code {result['code']}, trim "
              f"{result['trim']}, vctrl {result['vctrl'][0]:.4f} to {result['vctrl'][1]:.4f} V, locked "
              f"lost {result['unlocked']} times", flush=True)
        if not result["locked"]:
            failures.append(f"{result['name']}: the controller was not in Locked when the ramp began")
        print(f"ramp_band_switches = {result['switches']}")
        print(f"ramp_phase_error_ps = {result['peak_ps']:.4f}", flush=True)
    for result in finished(jitter_jobs, failures):
        print(f"# jitter at N = {result['nratio']}: band {result['band']}, vctrl {result['vctrl']:.4f} V, "
              f"amplitude code {result['code']}, trim {result['trim']}, Kss "
              f"{result['loop']['kss'] * 1e6:.3f} uA/rad, Kvco {result['loop']['kvco'] / 1e9:.3f} GHz/V",
              flush=True)
        for line in result["lines"]:
            print(line if "=" in line else f"# {line}", flush=True)
    return failures


def finished(jobs, failures):
    """Results of the jobs in order; a job that failed adds its error to failures."""
    for job in jobs:
        try:
            yield job.result()
        except BenchError as error:
            failures.append(str(error))


def save_fit(fitted, path):
    """The fitted parameters as JSON, for reading a run afterwards; load_fit reads them back."""
    Path(path).write_text(json.dumps(fitted, indent=1, default=float))


def load_fit(path):
    """Fitted parameters saved by save_fit, with their integer keys restored."""
    try:
        fitted = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the fitted parameters {path}: {error}") from error
    try:
        for key in ("channel_bands", "amp_codes", "amplitude", "calibration"):
            fitted[key] = {int(name): value for name, value in fitted[key].items()}
        fitted["amplitude"] = {band: {float(temp): value for temp, value in table.items()}
                               for band, table in fitted["amplitude"].items()}
    except (KeyError, AttributeError, TypeError, ValueError) as error:
        raise BenchError(f"{path} lacks or garbles {error}") from error
    return fitted


def report_fit(fitted, corner):
    """Fitted parameters as comment lines."""
    print(f"# channel bands {fitted['channel_bands']}, amplitude codes {fitted['amp_codes']}", flush=True)
    for band, result in sorted(fitted["calibration"].items()):
        steps = ", ".join(f"{step['code']}: {step['amp_v']:.3f} V" for step in result["steps"])
        print(f"# band {band} calibration at {corner.vmid:.3f} V: {steps}; amp_hi at code {result['code']}"
              f" {'set' if result['amp_hi'] else 'never set'}")
    for band in sorted(fitted["amplitude"]):
        row = fitted["tuning"][band]
        print(f"# band {band}: {row['c0']:.4f} GHz at mid, {row['c1']:.3f} GHz/V, drift "
              f"{row['d1'] * 1e6:.2f} ppm/C, amplitude "
              + ", ".join(f"{value:.3f} V at {temp:g} C" for temp, value in sorted(fitted["amplitude"][band].items())))
    print(f"# Kss {fitted['kss'] * 1e6:.4f} uA/rad at {fitted['kss_amplitude']:.3f} V and trim {TRIM_START}, "
          f"clip {fitted['iclip'] * 1e6:.3f} uA, Tp/Tref {fitted['tp_share']:.4f}")
    print(f"# fpump up {fitted['iup'] * 1e6:.2f} uA, dn {fitted['idn'] * 1e6:.2f} uA, dead zone "
          f"{fitted['dz_up'] * 1e12:.1f} / {fitted['dz_dn'] * 1e12:.1f} ps, minimum pulse "
          f"{fitted['min_up'] * 1e12:.1f} / {fitted['min_dn'] * 1e12:.1f} ps")
    print(f"# held leakage at 125 C {fitted['leak_na']:.4f} nA out of vctrl (worst in the window)")
    print(f"# filter R1 {fitted['r1'] / 1e3:.3f} kohm, C1 {fitted['c1'] * 1e12:.2f} pF, "
          f"C2 {fitted['c2'] * 1e12:.3f} pF")
    print("# pulser delay " + ", ".join(f"{value * 1e12:.2f} ps at {temp:g} C"
                                        for temp, value in fitted["pulser_delays"].items()))
    print("# divider delay modulo the period " + ", ".join(f"{value * 1e12:.2f} ps at {temp:g} C"
                                                         for temp, value in fitted["divider_delays"].items()))
    print("# trim gains " + " ".join(f"{gain:.3f}" for gain in fitted["trim_gains"]), flush=True)


if __name__ == "__main__":
    sys.exit(main())
