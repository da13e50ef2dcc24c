#!/usr/bin/env python3
"""Jitter estimate

estimate(loop, header, netlist, workdir) takes loop as a dict of floats with the
keys kss (A/rad), kvco (Hz/V), r1 (ohm), c1 (F), c2 (F) and n (division ratio),
the corner's header and netlist paths ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and a run
folder, runs the decks of model/noise there and returns a dict of figures and
spectra. The figures are estimates from .noise at bias points of the cycle and the
oscillator's impulse sensitivity, since ngspice has no periodic noise analysis.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop_budget  # noqa: E402
from scripts.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

DECKS = ROOT / "model" / "noise"
FREF = 720e6
BAND_LOW, BAND_HIGH = 10e3, 100e6
NOTE = ("estimate from .noise at the cycle's bias points and the oscillator's impulse "
        "sensitivity (schematic); ngspice has no periodic noise analysis")

# Oscillator kicks. Twenty kicks fit four harmonics with room to spare in a 23 ns
# kicked run, and eight pinned phases resolve the noise along the cycle.
KICKS = 20
KICK_START = 2.5e-9
KICK_SPACING = 1.0e-9
KICK_CHARGE = 5e-15
KICK_WIDTH = 2e-12
ISF_HARMONICS = 4
PHASES = 8

# Reference chain to the sampling edge, each node driven by the one before
CHAIN = ["xrefbuf.x", "xrefbuf.y1", "xrefbuf.y2", "xrefbuf.y3", "ref_out", "xpulser.n1",
         "xpulser.n2", "xpulser.samp_n", "xpulser.t1", "xpulser.t2", "samp"]
# noise of each stage at three points along its edge (midpoint rule)
EDGE_POINTS = 3
REF_STOP = 3.2e-9
WHITE_FREQUENCY = 1e9

SOURCES = ("osc", "reference", "sampler", "sspump", "fpump", "filter")


class JitterError(RuntimeError):
    pass


def corner_supplies(header):
    """vdd and vcc from the corner's header."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise JitterError(f"cannot read the header {header}: {error}") from error
    values = {}
    for name in ("vdd", "vcc"):
        found = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text,
                          re.MULTILINE | re.IGNORECASE)
        if not found:
            raise JitterError(f"the header {header} sets no .param {name}")
        values[name] = float(found.group(1))
    return values["vdd"], values["vcc"]


def fill(template, fields):
    text = (DECKS / template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise JitterError(f"{template} has unfilled fields {sorted(set(left))}")
    return text


def bits(value, width, level):
    if not 0 <= value < 2 ** width:
        raise JitterError(f"code {value} does not fit in {width} bits")
    return [level * ((value >> index) & 1) for index in range(width)]


def spice_environment(workdir):
    """Kit set-up for ngspice: the caller's, else the kit's own .spiceinit in the run folder."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" in env:
        return env
    kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.exists():
        raise JitterError(f"no SPICE_USERINIT_DIR and no kit .spiceinit at {kit}")
    text = kit.read_text() + "\nset num_threads=1\n"
    (workdir / ".spiceinit").write_text(text)
    env["PDK"] = "ihp-sg13g2"
    env["SPICE_USERINIT_DIR"] = str(workdir)
    return env


def run_deck(workdir, name, text, outputs, env):
    """Run one deck; any error line or a missing output fails."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    started = time.time()
    print(f"jitter: running {name}", flush=True)
    try:
        with open(workdir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=log,
                                    stderr=subprocess.STDOUT, env=env)
    except FileNotFoundError as error:
        raise JitterError("ngspice is not installed") from error
    log_text = (workdir / f"{name}.log").read_text(errors="replace")
    bad = [line for line in log_text.splitlines()
           if line.startswith("Error") or "aborted" in line or "Too many iterations" in line]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise JitterError(f"ngspice failed in {name} ({detail}); see {workdir / (name + '.log')}")
    missing = [output for output in outputs if not (workdir / output).exists()]
    if missing:
        raise JitterError(f"{name} wrote no {missing[0]}")
    print(f"jitter: {name} done in {time.time() - started:.0f} s", flush=True)


def spectrum(path):
    """Frequency and power density (unit squared per Hz) of an onoise_spectrum file."""
    data = read_wrdata(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise JitterError(f"{path} holds no noise spectrum")
    return data["frequency"], data["onoise_spectrum"] ** 2


def log_interp(freq, grid, density):
    """Interpolate a density on a log-log scale, held flat beyond the grid."""
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(freq), np.log(grid), np.log(floor)))


# Oscillator impulse sensitivity

def kick_times(nratio, kicks=KICKS, start=KICK_START, spacing=KICK_SPACING):
    """Kick centres at scrambled offsets within a period, so their phases spread."""
    period = 1 / (nratio * FREF)
    order = np.random.default_rng(1).permutation(kicks)
    return start + spacing * np.arange(kicks) + (order + 0.5) / kicks * period


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL of the start-up kick and triangular kicks of the given charge."""
    peak = 2 * charge / width
    points = [(0.0, 0.0), (5e-12, 2e-3), (10e-12, 0.0)]
    for centre in times:
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def line_fit(edges, first, last):
    chosen = edges[(edges > first) & (edges < last)]
    if chosen.size < 4:
        raise WaveformError(f"only {chosen.size} oscillator edges between "
                            f"{first * 1e9:.3f} and {last * 1e9:.3f} ns")
    index = np.arange(chosen.size, dtype=float)
    slope, offset = np.polyfit(index, chosen, 1)
    return offset, slope


def isf_samples(time_axis, vd, times, charge, before=0.4e-9, after=(0.4e-9, 0.9e-9)):
    """Phase and sensitivity (rad/C) of each kick from the edges either side of it."""
    edges = crossings(time_axis, vd, 0.0, "rise")
    phases, sensitivity = [], []
    for centre in times:
        start, period = line_fit(edges, centre - before, centre - 0.01e-9)
        later, later_period = line_fit(edges, centre + after[0], centre + after[1])
        cycles = (centre - start) / period
        skipped = round((later - start) / period)
        shift = (later + later_period * (cycles - skipped)) - (start + period * cycles)
        phases.append(2 * math.pi * (cycles % 1.0))
        sensitivity.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(sensitivity)


def fit_isf(phases, sensitivity, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series of the sensitivity: c0, then cos and sin pairs."""
    if phases.size < 2 * harmonics + 3:
        raise JitterError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, sensitivity, rcond=None)
    residual = sensitivity - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def isf_value(coefficients, phases):
    value = np.full_like(np.asarray(phases, dtype=float), coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * order - 1] * np.cos(order * phases)
        value = value + coefficients[2 * order] * np.sin(order * phases)
    return value


def oscillator_phase_noise(freq, isf, white, low_p, low_n, low=True):
    """Free-running phase noise density (rad^2/Hz, one-sided) from the ISF at each pinned
    phase, the differential white density there, and each side's low-frequency density
    (arrays phase by frequency), all in A^2/Hz of differential tank current.

    The low-frequency noise mostly comes from the tail's bias, which reaches both sides,
    so the two sides are added as one source. A side's current enters the differential
    current with its own sign, hence the difference."""
    freq = np.asarray(freq, dtype=float)
    diffusion = np.mean(isf ** 2 * white)
    upconverted = 0.0
    if low:
        upconverted = (np.mean(isf[:, None] * np.sqrt(low_p), axis=0)
                       - np.mean(isf[:, None] * np.sqrt(low_n), axis=0)) ** 2
    return (diffusion + upconverted) / (2 * math.pi * freq) ** 2


# Reference chain

def edge_windows(time_axis, waves, vdd, after, nodes=CHAIN):
    """For each stage of the chain, from the node after the first: the time its output
    leaves its rail and the time it crosses vdd/2, on the edge that starts after `after`."""
    windows = []
    previous = after
    for node in nodes:
        wave = waves[node]
        found = None
        for edge in ("rise", "fall"):
            times = crossings(time_axis, wave, vdd / 2, edge)
            times = times[times > previous]
            if times.size and (found is None or times[0] < found[0]):
                found = (times[0], edge)
        if found is None:
            raise WaveformError(f"{node} has no edge after {previous * 1e9:.3f} ns")
        cross, edge = found
        rail = 0.95 * vdd if edge == "fall" else 0.05 * vdd
        before = time_axis < cross
        if edge == "fall":
            outside = np.nonzero(before & (wave >= rail))[0]
        else:
            outside = np.nonzero(before & (wave <= rail))[0]
        if outside.size == 0:
            raise WaveformError(f"{node} never sits at its rail before its edge")
        windows.append((float(time_axis[outside[-1]]), float(cross), edge))
        previous = cross
    return windows


def stage_timing(spectra, steps, current, freq, white_frequency=WHITE_FREQUENCY):
    """Timing of one stage from the noise current into its pinned output at points along
    its edge. spectra: (frequencies, densities per point); steps: time each point stands
    for; current: the output current at the crossing. Returns the white variance of
    the crossing time (s^2) and the low-frequency timing density at freq (s^2/Hz)."""
    grid, densities = spectra
    if current == 0:
        raise JitterError("a stage carries no current at its crossing")
    white = np.array([log_interp(white_frequency, grid, density) for density in densities])
    variance = float(np.sum(white * steps) / (2 * current ** 2))
    amplitude = np.zeros_like(np.asarray(freq, dtype=float))
    for density, level, step in zip(densities, white, steps):
        excess = np.maximum(log_interp(freq, grid, density) - level, 0.0)
        amplitude = amplitude + np.sqrt(excess) * step
    return variance, amplitude ** 2 / current ** 2


# Loop

PUMP_KEYS = ("delay", "slow_share", "slow_ratio")


def open_loop(freq, loop):
    """The budget's open loop, with the pump's response and delay where the loop has them."""
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    terms = {key: loop[key] for key in PUMP_KEYS if key in loop}
    return loop_budget.open_loop(omega, loop["kss"], loop["kvco"], loop["r1"], loop["c1"], loop["c2"], **terms)


def shaped_spectra(freq, loop, parts):
    """Output phase density (rad^2/Hz) of each source: the oscillator through 1/(1+G), the
    detector sources through G/(1+G) after referring their current to phase by Kss, and
    the filter's open-circuit voltage through 2 pi Kvco / (s (1+G)). The pumps' own noise
    enters after sspump's response, so it is referred through that response too."""
    gain = open_loop(freq, loop)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    kss2 = loop["kss"] ** 2
    response = np.abs(loop_budget.pump_response(omega, loop.get("slow_share", 0.0),
                                                 loop.get("slow_ratio", 0.0))) ** 2
    return {
        "osc": parts["osc"] * high_pass,
        "reference": parts["reference"] * low_pass,
        "sampler": parts["sampler_current"] / kss2 * low_pass,
        "sspump": parts["sspump_current"] / kss2 / response * low_pass,
        "fpump": parts["fpump_current"] / kss2 / response * low_pass,
        "filter": parts["filter_voltage"] * (2 * math.pi * loop["kvco"] / omega) ** 2 * high_pass,
    }


def integrate(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum((density[1:] + density[:-1]) * np.diff(freq)) / 2)


def jitter_figures(freq, shaped, f_osc):
    """rms jitter of each source and in all, in s, over the given grid."""
    figures = {}
    total = 0.0
    for name, density in shaped.items():
        variance = integrate(freq, density)
        if not np.isfinite(variance) or variance < 0:
            raise JitterError(f"the {name} spectrum does not integrate")
        figures[name] = math.sqrt(variance) / (2 * math.pi * f_osc)
        total += variance
    figures["total"] = math.sqrt(total) / (2 * math.pi * f_osc)
    return figures


# Runs

def check_loop(loop):
    for key in ("kss", "kvco", "r1", "c1", "c2", "n"):
        if key not in loop:
            raise JitterError(f"the loop has no {key}")
        if not (isinstance(loop[key], (int, float)) and math.isfinite(loop[key]) and loop[key] > 0):
            raise JitterError(f"the loop's {key} is not a positive number: {loop[key]!r}")


def oscillator_runs(workdir, env, fields, nratio, step):
    """Kicked transient, then the noise of the pinned tank at PHASES points of one cycle."""
    times = kick_times(nratio)
    stop = times[-1] + KICK_SPACING
    control = (f"tran {step:.3e} {stop:.4e} 0 {step:.3e}\n"
               "wrdata osc_kicks.txt v(tank_p) v(tank_n) v(xvco.base_p) v(xvco.base_n)")
    deck = fill("oscillator.sp", dict(fields, STIMULUS=f"ikick tank_n tank_p pwl({kick_source(times)})",
                                      CONTROL=control))
    run_deck(workdir, "osc_kicks", deck, ["osc_kicks.txt"], env)

    data = read_wrdata(workdir / "osc_kicks.txt")
    t = data["time"]
    vd = data["v(tank_p)"] - data["v(tank_n)"]
    phases, sensitivity = isf_samples(t, vd, times, KICK_CHARGE)
    coefficients, residual = fit_isf(phases, sensitivity)
    edges = crossings(t, vd, 0.0, "rise")
    quiet = edges[(edges > times[0] - 0.6e-9) & (edges < times[0] - 0.05e-9)]
    if quiet.size < 3:
        raise WaveformError("the oscillator has too few edges before the first kick")
    period = float(np.mean(np.diff(quiet)))
    settled = (t > times[0] - 0.6e-9) & (t < times[0] - 0.05e-9)
    amplitude = float(np.max(np.abs(vd[settled])))

    # Pin the tank and the bases at each phase of the last quiet cycle
    pinned = np.arange(PHASES) / PHASES
    at = quiet[-2] + pinned * period
    nodes = {"vpinp": "v(tank_p)", "vpinn": "v(tank_n)", "vpinbp": "v(xvco.base_p)",
             "vpinbn": "v(xvco.base_n)"}
    stimulus = "\n".join([
        "* tank pinned at the phase's state, bases held only at DC",
        "vpinp tank_p 0 dc 0 ac 1",
        "vpinn tank_n 0 dc 0",
        "lpinbp xvco.base_p pinbp 1e3",
        "vpinbp pinbp 0 dc 0",
        "lpinbn xvco.base_n pinbn 1e3",
        "vpinbn pinbn 0 dc 0",
        "* differential tank current, half of each side",
        "hsensep sensep 0 vpinp 0.5",
        "hsensen sensen 0 vpinn 0.5",
    ])
    f0 = 1 / period
    lines = []
    outputs = []
    for index, when in enumerate(at):
        for source, vector in nodes.items():
            lines.append(f"alter {source} dc = {np.interp(when, t, data[vector]):.6f}")
        for output, sweep, name in (("v(sensep,sensen)", f"lin 2 {f0:.6e} {1.01 * f0:.6e}", "white"),
                                    ("v(sensep)", "dec 2 1e4 1e9", "lowp"),
                                    ("v(sensen)", "dec 2 1e4 1e9", "lown")):
            file = f"osc_{name}_{index:02d}.txt"
            lines += [f"noise {output} vpinp {sweep}", "setplot previous",
                      f"wrdata {file} onoise_spectrum"]
            outputs.append(file)
    deck = fill("oscillator.sp", dict(fields, STIMULUS=stimulus, CONTROL="\n".join(lines)))
    run_deck(workdir, "osc_noise", deck, outputs, env)

    white, low_p, low_n = [], [], []
    grid = None
    for index in range(PHASES):
        _, density = spectrum(workdir / f"osc_white_{index:02d}.txt")
        white.append(density[0])
        grid, density_p = spectrum(workdir / f"osc_lowp_{index:02d}.txt")
        _, density_n = spectrum(workdir / f"osc_lown_{index:02d}.txt")
        low_p.append(density_p)
        low_n.append(density_n)
    return {
        "phases": phases, "sensitivity": sensitivity, "coefficients": coefficients,
        "residual": residual, "frequency": f0, "amplitude": amplitude,
        "isf": isf_value(coefficients, 2 * math.pi * pinned),
        "white": np.array(white), "grid": grid, "low_p": np.array(low_p), "low_n": np.array(low_n),
    }


def reference_runs(workdir, env, fields, vdd):
    """Reference path transient, then the chain pinned at points along the sampling edge."""
    tref = 1 / FREF
    source = "\n".join([
        f"vref refsrc 0 pwl(0 {{vdd/2}} 25p {{vdd}} {tref / 2 - 25e-12:.6e} {{vdd}} "
        f"{tref / 2 + 25e-12:.6e} 0 {tref - 25e-12:.6e} 0 {tref + 25e-12:.6e} {{vdd}}) r=25p",
        "rref refsrc ref_in 50 noisy=0",
    ])
    saved = " ".join(f"v({node})" for node in ["ref_in"] + CHAIN + ["xsspump.ps"])
    control = f"tran 1p {REF_STOP:.4e} 0 1p\nwrdata ref_edges.txt {saved}"
    deck = fill("reference.sp", dict(fields, SOURCE=source, PINS="", CONTROL=control))
    run_deck(workdir, "ref_edges", deck, ["ref_edges.txt"], env)

    data = read_wrdata(workdir / "ref_edges.txt")
    t = data["time"]
    waves = {node: data[f"v({node})"] for node in CHAIN}
    falls = crossings(t, data["v(ref_in)"], vdd / 2, "fall")
    falls = falls[falls > tref]
    if falls.size == 0:
        raise WaveformError("the reference has no falling edge after its first cycle")
    windows = edge_windows(t, waves, vdd, falls[0] - 20e-12, CHAIN[1:])

    # share of the cycle the pump's input is connected
    gate = data["v(xsspump.ps)"]
    uniform = np.linspace(falls[0] - tref, falls[0], 2001)
    share = float(np.mean(np.interp(uniform, t, gate) > vdd / 2))
    if not 0.05 < share < 0.95:
        raise WaveformError(f"the pump gate is high for {share:.2f} of the cycle")

    # pinned chain: ref_in direct, x only at DC so the self-bias resistor's noise reaches it
    pins = ["* chain pinned along the sampling edge",
            "vpin0 ref_in 0 dc 0 ac 1",
            "lpin1 xrefbuf.x pin1 1e3",
            "vpin1 pin1 0 dc 0"]
    for index, node in enumerate(CHAIN[1:], start=2):
        pins += [f"vpin{index} {node} 0 dc 0", f"hsense{index} sense{index} 0 vpin{index} 1"]
    lines, outputs, steps = [], [], []
    for stage, (start, cross, _) in enumerate(windows):
        step = (cross - start) / EDGE_POINTS
        steps.append(step)
        points = [start + (k + 0.5) * step for k in range(EDGE_POINTS)] + [cross]
        for k, when in enumerate(points):
            lines.append(f"alter vpin0 dc = {np.interp(when, t, data['v(ref_in)']):.6f}")
            for index, node in enumerate(CHAIN, start=1):
                lines.append(f"alter vpin{index} dc = {np.interp(when, t, waves[node]):.6f}")
            pin = stage + 2
            if k < EDGE_POINTS:
                file = f"ref_{stage:02d}_{k}.txt"
                lines += [f"noise v(sense{pin}) vpin0 dec 2 1e4 {WHITE_FREQUENCY:.1e}",
                          "setplot previous", f"wrdata {file} onoise_spectrum"]
            else:
                file = f"ref_{stage:02d}_cross.txt"
                lines += ["op", f"wrdata {file} i(vpin{pin})"]
            outputs.append(file)
    deck = fill("reference.sp", dict(fields, SOURCE="", PINS="\n".join(pins),
                                     CONTROL="\n".join(lines)))
    run_deck(workdir, "ref_noise", deck, outputs, env)

    stages = []
    for stage in range(len(windows)):
        densities = []
        grid = None
        for k in range(EDGE_POINTS):
            grid, density = spectrum(workdir / f"ref_{stage:02d}_{k}.txt")
            densities.append(density)
        cross = read_wrdata(workdir / f"ref_{stage:02d}_cross.txt")
        current = float(cross[f"i(vpin{stage + 2})"][0])
        stages.append({"node": CHAIN[stage + 1], "grid": grid, "densities": np.array(densities),
                       "step": steps[stage], "current": current})
    return {"stages": stages, "share": share}


def detector_runs(workdir, env, fields):
    outputs = ["detector_gain.txt", "detector_sampler.txt", "detector_pump_high.txt",
               "detector_pump_low.txt", "detector_fpump.txt", "detector_filter.txt"]
    run_deck(workdir, "detector", fill("detector.sp", fields), outputs, env)
    gain = read_wrdata(workdir / "detector_gain.txt")
    sampled = read_wrdata(workdir / "detector_sampler.txt")
    result = {"gm": float(gain["gm"][0]), "sampled_rms": float(sampled["onoise_total"][0])}
    for name in ("pump_high", "pump_low", "fpump", "filter"):
        result[name] = spectrum(workdir / f"detector_{name}.txt")
    if not result["gm"] > 0:
        raise JitterError("the pump shows no gain at its held level")
    return result


def estimate(loop, header, netlist, workdir, band=8, vctrl=None, amp=4, trim=2,
             step=1e-12, parallel=2):
    """Run the noise decks in workdir and return the jitter estimate (see the module)."""
    check_loop(loop)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise JitterError(f"no such file {path}")
    workdir = Path(workdir).resolve() / "jitter"
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, vcc = corner_supplies(header)
    env = spice_environment(workdir)
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise JitterError("ngspice is not installed")
    vctrl = vdd / 2 if vctrl is None else vctrl
    nratio = int(round(loop["n"]))
    f_osc = nratio * FREF

    # set the channel's codes
    fields = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "ROOT": ROOT,
              "VCTRL": f"{vctrl:.5f}"}
    for index, level in enumerate(bits(band, 4, vdd)):
        fields[f"BAND{index}"] = level
    for index, level in enumerate(bits(amp, 3, vdd)):
        fields[f"AMP{index}"] = level
    for index, level in enumerate(bits(trim, 4, vdd)):
        fields[f"TRIM{index}"] = level

    # run the oscillator and the detector side at once, one ngspice each
    started = time.time()

    def reference_and_detector():
        return reference_runs(workdir, env, fields, vdd), detector_runs(workdir, env, fields)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(parallel, 2))) as pool:
        oscillator_job = pool.submit(oscillator_runs, workdir, env, fields, nratio, step)
        detector_job = pool.submit(reference_and_detector)
        oscillator = oscillator_job.result()
        reference, detector = detector_job.result()

    freq = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 801)
    plot_freq = np.logspace(4, 9, 501)

    # refer every source to the oscillator's phase, or to pump current
    def parts_on(grid):
        osc = oscillator_phase_noise(
            grid, oscillator["isf"], oscillator["white"],
            np.array([log_interp(grid, oscillator["grid"], row) for row in oscillator["low_p"]]),
            np.array([log_interp(grid, oscillator["grid"], row) for row in oscillator["low_n"]]))
        # time the sampling edge stage by stage; its white part is new every cycle
        variance = 0.0
        slow = np.zeros_like(grid)
        for stage in reference["stages"]:
            steps = np.full(EDGE_POINTS, stage["step"])
            white, low = stage_timing((stage["grid"], stage["densities"]), steps,
                                      stage["current"], grid)
            stage["white_fs"] = math.sqrt(white) * 1e15
            variance += white
            slow = slow + low
        timing = 2 * variance / FREF + slow
        # weight the pump's two states by their share of the cycle
        share = reference["share"]
        pump = (share * log_interp(grid, *detector["pump_high"])
                + (1 - share) * log_interp(grid, *detector["pump_low"]))
        # the held sample is fresh every cycle, so its charge is white at the reference rate
        sampler = 2 * (detector["gm"] * share * detector["sampled_rms"]) ** 2 / FREF
        return {
            "osc": osc,
            "reference": (2 * math.pi * f_osc) ** 2 * timing,
            "sampler_current": np.full_like(grid, sampler),
            "sspump_current": pump,
            "fpump_current": log_interp(grid, *detector["fpump"]),
            "filter_voltage": log_interp(grid, *detector["filter"]),
        }, math.sqrt(variance)

    # shape by the loop and integrate
    parts, edge_rms = parts_on(freq)
    shaped = shaped_spectra(freq, loop, parts)
    figures = jitter_figures(freq, shaped, f_osc)
    plot_parts, _ = parts_on(plot_freq)
    at_1mhz = np.array([1e6])
    low_p = np.array([log_interp(at_1mhz, oscillator["grid"], row) for row in oscillator["low_p"]])
    low_n = np.array([log_interp(at_1mhz, oscillator["grid"], row) for row in oscillator["low_n"]])
    free_1mhz = oscillator_phase_noise(at_1mhz, oscillator["isf"], oscillator["white"],
                                       low_p, low_n)[0]
    white_1mhz = oscillator_phase_noise(at_1mhz, oscillator["isf"], oscillator["white"],
                                        low_p, low_n, low=False)[0]
    sensitivity_rms = float(np.sqrt(np.mean(oscillator["isf"] ** 2)))

    return {
        "jitter_ps": figures["total"] * 1e12,
        "jitter_fs": {name: figures[name] * 1e15 for name in SOURCES},
        "osc_pn_1mhz_dbc": 10 * math.log10(free_1mhz / 2),
        "osc_pn_white_1mhz_dbc": 10 * math.log10(white_1mhz / 2),
        "osc_freq_ghz": oscillator["frequency"] / 1e9,
        "osc_amplitude_v": oscillator["amplitude"],
        "isf_rms_rad_per_fc": sensitivity_rms * 1e-15,
        "isf_fit_residual": oscillator["residual"] / sensitivity_rms,
        "edge_jitter_fs": edge_rms * 1e15,
        "pump_share": reference["share"],
        "pump_gm_us": detector["gm"] * 1e6,
        "sampled_noise_mv": detector["sampled_rms"] * 1e3,
        "runtime_s": time.time() - started,
        "note": NOTE,
        "loop": dict(loop),
        "spectra": {"freq": plot_freq, "shaped": shaped_spectra(plot_freq, loop, plot_parts),
                    "free": plot_parts["osc"]},
        "stages": [(stage["node"], stage["white_fs"]) for stage in reference["stages"]],
    }


def report_lines(result):
    """Figure lines: the total first, then the breakdown and the oscillator's own figures."""
    lines = [f"note: jitter is an {NOTE}", f"jitter_ps = {result['jitter_ps']:.4f}"]
    for name in SOURCES:
        lines.append(f"jitter_{name}_fs = {result['jitter_fs'][name]:.2f}")
    lines += [
        f"osc_pn_1mhz_dbc = {result['osc_pn_1mhz_dbc']:.2f}",
        f"osc_pn_white_1mhz_dbc = {result['osc_pn_white_1mhz_dbc']:.2f}",
        f"osc_freq_ghz = {result['osc_freq_ghz']:.4f}",
        f"osc_amplitude_v = {result['osc_amplitude_v']:.4f}",
        f"isf_rms_rad_per_fc = {result['isf_rms_rad_per_fc']:.5f}",
        f"edge_jitter_fs = {result['edge_jitter_fs']:.2f}",
        f"pump_share = {result['pump_share']:.4f}",
        f"pump_gm_us = {result['pump_gm_us']:.4f}",
        f"sampled_noise_mv = {result['sampled_noise_mv']:.4f}",
        f"jitter_runtime_s = {result['runtime_s']:.1f}",
    ]
    return lines


def plot(result, path, label):
    """Phase noise by source at the output, and the free-running oscillator."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectra = result["spectra"]
    freq = spectra["freq"]
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    names = {"osc": "oscillator", "reference": "refbuf and pulser", "sampler": "sampler kT/C",
             "sspump": "sspump", "fpump": "fpump held", "filter": "R1 and filter"}
    total = np.zeros_like(freq)
    for name in SOURCES:
        density = spectra["shaped"][name]
        total = total + density
        axes.semilogx(freq, 10 * np.log10(np.maximum(density, 1e-30) / 2), linewidth=1.0,
                      label=names[name])
    axes.semilogx(freq, 10 * np.log10(total / 2), color="black", linewidth=1.6, label="total")
    axes.semilogx(freq, 10 * np.log10(spectra["free"] / 2), color="grey", linestyle="--",
                  linewidth=0.9, label="oscillator free-running")
    axes.axvspan(BAND_LOW, BAND_HIGH, color="0.93", zorder=0)
    axes.set_ylim(-180, -60)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    loop = result["loop"]
    axes.set_title(f"Schematic-based estimate, {result['jitter_ps'] * 1e3:.0f} fs rms "
                   f"from 10 kHz to 100 MHz", fontsize=9)
    figure.text(0.01, 0.01, label + f"\nKss {loop['kss'] * 1e6:.2f} uA/rad, Kvco "
                f"{loop['kvco'] / 1e9:.2f} GHz/V, R1 {loop['r1'] / 1e3:.1f} kohm, C1 "
                f"{loop['c1'] * 1e12:.0f} pF, C2 {loop['c2'] * 1e12:.1f} pF, N {loop['n']:.0f}",
                fontsize=6, color="0.3")
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.subplots_adjust(bottom=0.2)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter estimate from .noise and the ISF")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--kss", type=float, default=0.75e-6, help="A/rad")
    parser.add_argument("--kvco", type=float, default=1.5e9, help="Hz/V")
    parser.add_argument("--r1", type=float, default=4e3, help="ohm")
    parser.add_argument("--c1", type=float, default=33e-12, help="F")
    parser.add_argument("--c2", type=float, default=2.5e-12, help="F")
    parser.add_argument("--n", type=int, default=27)
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vctrl", type=float, default=None, help="V, default vdd/2")
    parser.add_argument("--amp", type=int, default=4)
    parser.add_argument("--trim", type=int, default=2)
    parser.add_argument("--step", type=float, default=1e-12, help="kicked transient step, s")
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--label", default="", help="run named on the plot")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")

    loop = {"kss": args.kss, "kvco": args.kvco, "r1": args.r1, "c1": args.c1, "c2": args.c2,
            "n": args.n}
    try:
        result = estimate(loop, args.header, args.netlist, args.workdir, band=args.band,
                          vctrl=args.vctrl, amp=args.amp, trim=args.trim, step=args.step,
                          parallel=args.parallel)
    except (JitterError, WaveformError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for node, femtoseconds in result["stages"]:
        print(f"edge {node}: {femtoseconds:.2f} fs rms white")
    for line in report_lines(result):
        print(line)
    if args.plot:
        plot(result, args.plot, args.label)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
