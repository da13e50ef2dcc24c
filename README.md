# Jersamp

Jersamp is a 20 GHz sub-sampling PLL on IHP SG13G2, the LO of a 60 GHz transceiver.
It locks a cross-coupled HBT LC oscillator to a 720 MHz reference at ratio 27
(19.44 GHz) or 28 (20.16 GHz), and the chip's tripler turns these into the 58.32
and 60.48 GHz channels. An NMOS sampler, clocked by a pulser from the reference
buffer, samples the oscillator directly and drives a sub-sampling charge pump,
which sets the in-band noise. A PFD with a designed dead zone and its own pump,
through an HBT CML divider of four 2/3 cells, picks the right harmonic and is
then held off. A controller in synthesisable SystemVerilog finds the band, the
oscillator's amplitude and the loop-gain trim, watches lock and keeps the codes
through standby. Every analog block is a hand-written transistor subcircuit on
the kit.

## Block diagram

```
 ref_in 720M ─► refbuf ─┬─► pulser ─ samp ─► sampler ◄── tank (AC coupled) ◄─┐
                        │              pulse ──┐ vs_p/vs_n                   │
                        │                      ▼                             │
                        │                   sspump ─┐                        │
                        │                           ├─► vctrl ─► filter      │
                        ├─► pfd ─ up/dn ─► fpump ───┘      │                 │
                        │    ▲  early, act                 ▼                 │
                        │    └── div_out ◄── divider ◄── vco core + coil ────┤
                        ├──────── ref ──────► (restart, step)  band[3:0]      │
                        └─► clkdiv8 ─ clk90 ─► ctrl ◄── amp_hi ◄── ampdet ◄── tank   └─► oscbuf ─► tripler
                          codes, amp, trim, enables, lock    bias (constant-gm CMOS, flat HBT) ─► all
```

## Results

Every figure below comes from ngspice on the kit's models: the transistor benches
simulate the schematics with junction areas and estimated wire loads (no block is
drawn yet), and the model rows come from the behavioural loop fitted to those
benches at the corner. Jitter is an estimate from simulated sensitivities and device
noise. Every figure judged in CI comes from one clean-clone CI run of commit f3df164
(`.ci/run`, 44.3 minutes on 8 cores; the run is called "CI f3df164" below). CI judges
every row at tt, slow and fast unless the row says otherwise; the worst value is given
with its corner, then the range over the corners. What is not met is listed with its
reason in `signoff/pending`. The committed plots were rebuilt from that run's folder
(`build/signoff/jersamp` of the clone, linked as `build/ci_f3df164`) with
`make plots OSC_RUN=build/ci_f3df164 LOOP_RUN=build/ci_f3df164 NOISE_RUN=build/ci_f3df164`,
and each names that run.

| Row | Limit | Worst (corner) | Range over corners | Bench |
|---|---|---|---|---|
| channel_low, band 0 at the window bottom | ≤ 19.44 GHz | 18.63 (fast) | 16.69 to 18.63 | `osc`, schematic |
| channel_high, band 15 at the window top | ≥ 20.16 GHz | 21.25 (slow) | 21.25 to 23.24 | `osc`, schematic |
| band_overlap | ≥ 30 % of a step | 289 (slow) | 289 to 463 | `osc`, schematic |
| out_swing, into the tripler's load | ≥ 0.35 V | 0.378 (slow) | 0.378 to 0.462 | `osc`, schematic |
| kvco_bottom, kvco_top (project rows) | ≥ 1.15 GHz/V | 1.233, **1.065 (slow, missed)** | 1.23 to 2.66 | `osc`, schematic |
| kvco_flatness (project row) | ±6 % | **−14.66 (slow), +9.35 (fast), missed** | | `osc`, schematic |
| drift, −40 to 125 °C (project row) | ≤ 1 % | 0.950 (slow) | 0.638 to 0.950 | `osc`, schematic |
| window_rule_bottom, window_rule_top | ≥ 0 MHz | 71.6, 42.1 (slow) | | `osc`, schematic |
| bank_mid_low, bank_mid_high | ≤ 19.44, ≥ 20.16 GHz | 19.14 (fast), 20.61 (slow) | | `osc`, schematic |
| thin_oxide | ≤ 1.26 V | 1.26 (fast) | 1.19 to 1.26 | `osc`, schematic |
| dead_zone_up, dead_zone_down, 20 mismatch samples at tt | 40 to 150 ps | 73.7, 76.5 | 73.7 to 86.5 | `pfd`, schematic |
| fpump_sign_lead, fpump_sign_lag (project rows) | 1 to 100, −100 to −1 fC | 8.64 (slow), −9.27 (fast) | | `pfd`, schematic |
| divider_ratio (project row) | 0 | 0 | 0 | `divider`, schematic |
| ref_spur, both paths summed (stretch ≤ −45 dBc) | ≤ −40 dBc | −51.5 (slow) | −57.6 to −51.5 | `spur`, schematic |
| bandwidth, gain spread over both channels, window ends, temperature and trim | 3 to 6 MHz | 5.76 (fast) | 3.28 to 5.76 | `budget`, model on schematic gains |
| phase_margin, same cases | ≥ 55° | 60.1 (fast) | 60.1 to 63.7 | `budget`, model on schematic gains |
| jitter, 10 kHz to 100 MHz (estimate) | ≤ 1 ps rms | 0.217 (slow) | 0.145 to 0.217 | `noise`, model on schematic noise |
| ramp_band_switches, 200 µs ramps | 0 | 0 | 0 | `model` |
| ramp_phase_error | ≤ 2 ps | 0.333 (slow) | 0.145 to 0.333 | `model` |
| relock at 125 °C (stretch ≤ 0.5 µs) | ≤ 1 µs | 0.322 | 0.322 | `model` at 125 °C, one start phase |
| lock_count, lock_typical_count | 0 | 0 | 0 | `loop`, settling run |
| lock_wander, lock_typical_wander (first settled window) | ≤ 2 ps | 0.092 (slow) | 0.083 to 0.092; 0.087 at tt | `loop`, settling run |
| lock_sign | ≥ 1 | 1 | 1 | `loop`, half-difference of the ±e transistor runs |
| lock_divider, lock_runs_count (project rows) | 0 | 0 | 0 | `loop`, ±e transistor runs |
| model_agreement, % of the transistor runs' correction | ≤ 20 % | **38.1 (slow, missed)** | 3.6 to 38.1 | `loop`, ±e runs against the block-fitted model |
| power, locked, tt only | ≤ 70 mW | 65.7 | | `loop`, ±e transistor runs |
| logic_bench, logic_cases | 0, ≥ 6 | 0, 14 | | `logic`, RTL around the model |
| logic_reset | 0 | 0 | | `reset`, Icarus |
| route, setup and hold slack | 0, ≥ 0 ns | not built | | controller's flow |
| load_step (sampler) | ≤ 0.15 fF | 0.073 | 0.068 to 0.073 | `tb_sampler`, schematic (layout row open) |
| pump_window, sampling_edge (pulser) | 0.4 to 0.5, ≤ 25 ps | 0.433, 21.1 | | `tb_pulser`, schematic (layout rows open) |
| hold_leak at 125 °C, pump_pole (sspump) | ≤ 0.5 nA, ≥ 40 MHz | 0.080, 105 | | `tb_sspump`, schematic (layout rows open) |
| pump_offset, 20 mismatch samples at tt (sspump) | ≤ 0.15 | **0.166 (seed 12), missed** | 0.002 to 0.166 | `tb_sspump`, schematic |

Faults in CI (CI f3df164): `fpump_crossed_inputs` fails `fpump_sign_lead` on the `pfd`
bench, and `filter_short_r1` (R1 a third of its length) fails `bandwidth` on the `budget`
bench (2.21 to 2.79 MHz at tt on the patched copy, against 3.58 to 5.09 clean). Both
were caught.

Which loop figure is which: count, wander and the lock plot come from the settling run
(every block on transistors but the oscillator and dividers, which are behavioural and
fitted at the corner); lock_sign, the correction, divider and count errors, power and
model_agreement come from the two whole-deck transistor runs (+e and −e from one
preset, ten reference cycles each), read by their half-difference.

The reference spur: at every corner the sampler's direct modulation of the tank's
phase sets the larger share of `ref_spur_dbc` (the `spur` bench prints
`spur_direct_dbc` and `spur_ripple_dbc` beside the sum), because the sampler's load
step on the tank moves the oscillator for half of each reference cycle, while the
720 MHz ripple on vctrl is filtered by C2 with the varactors' load: the direct
path reads −51.5 to −57.9 dBc and the ripple −89 to −102 dBc (CI f3df164).

Bandwidth, phase margin and jitter moved with the filter scaled in this revision
(`doc/failures.md`); the earlier figures of the model bench no longer stand.

## Lock

![Lock transient, loop bench settling run, tt, N = 27](doc/plots/lock_transient.png)

The `loop` bench uses the specification's two-run form at every corner. First it
fits the oscillator at the corner and finds the band, the amplitude code and the
trim as the controller does, starting from the guesses in
`benches/loop_presets.json` (a generated file, `make presets CORNER=...`); a guess
that no longer holds fails the bench with a plain message. The settling run then
closes the loop on every block as transistors except the oscillator and the
dividers, which are behavioural and fitted at that corner, from a start about 5 ps
off the lock point with C1 preset to its lock voltage, and runs until a 20-cycle
window has settled: its mean phase moves less than 0.1 ps from the window before and
C1's node less than 20 µV over it. count_error and wander_ps are read on that first
settled window, and a run that reaches none fails (CI f3df164: 212 to 247 cycles).
The plot above shows the whole settling run at tt from CI f3df164. The transistor
runs start the whole deck from one preset in lock and run twice for ten reference
cycles, with +e and with −e of phase error. Their half-difference gives the
correction (its sign is `correction_sign`, the row lock_sign), and the runs give the
divider's ratio (`divider_error`) and the power. The model, fitted from the block
benches at the corner with the fitting code in `model/`, is started from the runs'
first value and gives `model_error_pct` in percent of the largest correction of the
transistor runs. Every loop run, the oscillator fit and the presets use one
2 ps time step. The `osc` bench also steps at 2 ps and takes every frequency to a
zero step by the trapezoidal rule's known slowing of a tank, f = tan(π f₂ h)/(π h),
which each run checks against a 1 ps run of one band in each half of the bank (within
0.1 %, a third of the correction); the `model`
bench's oscillator runs step at 1 ps.

The whole-transistor settling run (`make loop-whole`, every block on transistors,
the oscillator and dividers too, outside CI) uses the same settled rule. It was last
run on the blocks before the corner repairs (count 0, 0.730 ps over the last 20 cycles
of 250 ns, while still drifting) and has not been rerun on the present blocks; it is
listed as `loop_whole` in `signoff/pending`.

## Run time

`.ci/run` runs the four sign-off configurations at once on 8 cores. The clean-clone CI
run of commit f3df164 took 44.3 minutes of wall time and 290 CPU minutes (user and
system time of every process, `/usr/bin/time`), the two faults included. A second
clean-clone CI run of commit e697654 (changes in docs and plot titles only) took 45.6
minutes and 310 CPU minutes, over the 45-minute limit by 36 s: the wall time sits at
the limit and is not yet held with margin; the settling run of the loop bench, which
starts last, is the part to cut. CPU minutes
below are the benches' own counts of their ngspice runs; wall minutes are read from
each run folder's first and last file, so they include time waiting for a core.

| Bench | CPU minutes, tt / slow / fast | Wall minutes, longest corner |
|---|---|---|
| `loop` | 34.6 / 32.3 / 39.2 | 24.2 |
| `model`, ramps | 9.8 / 10.2 / 11.1 | 14.1 |
| `model`, 125 °C relock | 3.2 / 3.6 / 3.3 | 13.4 |
| `budget` | 3.5 / 3.6 / 3.9 | 7.4 |
| `noise` | 4.7 / 4.1 / 4.3 | 7.1 |
| `osc`, `spur`, `divider`, `pfd` (23 runs), `logic`, `reset`, `tb_sampler`, `tb_pulser`, `tb_sspump` (26 runs) and the two faults | 115 in all (the rest of the 290) | osc 16.1, divider 15.7, logic 10.0, spur 3.3, tb_sspump 4.5 a run |

The loop bench starts last, because its rows come last, about 18 minutes into the run,
and its settling run (19 to 25 CPU minutes on one core, 212 to 247 reference cycles
from a 5 ps start) is the longest single run, so it sets the CI's wall time.

## Set-up and use

You need the tools of the `chip` machine: ngspice 45, Icarus Verilog, OpenVAF,
Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. `.ci/run` installs make, ngspice, Icarus Verilog and NumPy
where they are missing.
Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Run the closed loop on transistors at typical and print its figures:

    make loop

Run the unit tests and then the whole sign-off (this is what CI runs):

    make test

A single bench at one corner runs with `make osc CORNER=slow` (also `pfd`,
`divider`, `spur`, `model`, `loop`, `fpath`, `tb_sampler`, `tb_pulser` and
`tb_sspump`), and `make logic` and `make reset` run the controller's benches.
`make presets CORNER=tt` finds the loop's start guesses again and rewrites
`benches/loop_presets.json`. `make crossings` runs the block benches at the
crossings and writes `doc/crossings.md`. `make standin` runs the behavioural
stand-in loop under `model/` and `make budget` prints the loop gain and phase
margin of the plan's values.
