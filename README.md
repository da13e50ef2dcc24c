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
benches at the corner. The run column names the bench (`make BENCH CORNER=...`).
Jitter is an estimate from simulated sensitivities and device noise. CI judges
every row below at tt, slow and fast except where the row says otherwise; what is
not met is listed with its reason in `signoff/pending`. Every figure of a row judged
in CI comes from the clean-clone CI run of commit 71c489a (the benches have not
changed since, only the model bench's number of runs at once); the fpath and
loop-whole figures come from their make targets on the present blocks.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| channel_low, band 0 at the window bottom | ≤ 19.44 GHz | 17.68 | 16.69 | 18.76 | `osc`, transistors |
| channel_high, band 15 at the window top | ≥ 20.16 GHz | 22.24 | 21.07 | 23.44 | `osc`, transistors |
| band_overlap | ≥ 30 % of a step | 367 | 244 | 486 | `osc`, transistors |
| dead_zone_up, dead_zone_down, 20 mismatch samples | 40 to 150 ps | 73.9 to 88.6 (20 samples) | 112.6, 112.4 | 61.5, 61.5 | `pfd`, transistors |
| ref_spur (stretch ≤ −45 dBc) | ≤ −40 dBc | −116.3 | −123.0 | −107.8 | `spur`, transistors with the oscillator's Kvco |
| bandwidth, both channels, window ends, ramp ends | 3 to 6 MHz | 3.98 to 4.75 | 4.44 to 5.17 | 2.41 to 4.85 (1) | `model` |
| phase_margin, same cases | ≥ 55° | 59.3 to 59.5 | 58.2 to 59.2 | 50.9 to 59.1 (1) | `model` |
| jitter, 10 kHz to 100 MHz (estimate) | ≤ 1 ps rms | 0.157 | 0.212 | 0.129 | `model` |
| ramp_band_switches, 200 µs ramps | 0 | 0 | 0 | 0 | `model` |
| ramp_phase_error | ≤ 2 ps | 0.39 to 0.45 | 0.45 to 0.56 | 0.32 to 0.57 | `model` |
| relock at 125 °C (stretch ≤ 0.5 µs) | ≤ 1 µs | 0.367 | 0.322 | 0.367 | `model` at 125 °C |
| lock_typical_count, lock_count | 0 | 0 | 0 | 0 | `loop`, settling run |
| lock_typical_wander, lock_wander | ≤ 2 ps | 1.153 | 1.152 | 1.207 | `loop`, settling run |
| lock_typical_count, lock_typical_wander, every block on transistors (outside CI) | 0, ≤ 2 ps | 0, 0.730 | | | `make loop-whole`, 250 ns |
| model_agreement | ≤ 20 % | 2.27 | 13.37 | 2.97 | `loop`, transistor runs against the model |
| power, locked | ≤ 70 mW | 53.27 | (45.6) | (61.7) | `loop`, transistor runs |
| logic_bench failures, logic_cases | 0, ≥ 6 | 0, 14 | | | `logic`, RTL around the model |
| logic_reset, unknown outputs after reset | 0 | 0 | | | `reset`, Icarus |
| route, setup and hold slack | 0, ≥ 0 ns | not built | | | controller's flow |
| divider_ratio, N = 27 and 28, one step each way | 0 | 0 | 0 | 0 | `divider`, transistors |
| fpump_sign_lead, fpump_sign_lag, 200 ps offset | 1 to 100 fC, −100 to −1 fC | +9.63, −10.67 | +10.58, −12.06 | +9.87, −10.21 | `pfd`, transistors |
| fpath_count_top, fpath_sign_top (outside CI) | 0, ≥ 5 mV | 0, 15.40 | 0, 12.94 | 0, 18.67 | `make fpath`, transistors |
| load_step (sampler) | ≤ 0.15 fF | 0.073 | 0.068 | 0.069 | `tb_sampler`, transistors |
| pump_window, sampling_edge (pulser) | 0.4 to 0.5, ≤ 25 ps | 0.451, 14.9 | 0.433, 21.1 | 0.463, 11.2 | `tb_pulser`, transistors |
| hold_leak at 125 °C (sspump) | ≤ 0.5 nA | 0.060 | 0.049 | 0.080 | `tb_sspump`, transistors |

(1) Missed at fast at the top of the window (vctrl 1.01 V), where Kvco falls to
0.76 to 0.79 GHz/V against 1.34 to 1.46 at the bottom: the varactor ladder's top
segment has finished switching there (`jersamp:spec:bandwidth` and `phase_margin` in
`signoff/pending`, attempts in `doc/failures.md`). At the bottom of the window and
at tt and slow every case is met.

Power at slow and fast is printed but judged only at tt, as the specification
gives it.

The specification's other figures, from the same runs:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Kss at the oscillator's amplitude, trim 8 | 0.667 µA/rad | 0.751 | 0.934 | `spur` |
| Kvco at the lock point | 1.42 GHz/V | 1.51 | 1.60 | `spur` |
| Kvco across the window, every band | ±1.6 % | ±4.1 % | ±10.7 % (open) | `osc` |
| Amplitude after calibration, from its target | −4.5 % | −5.8 % | +9.0 % (open) | `osc` |
| Sampler track bandwidth | 88.4 GHz | 60.9 GHz (3.1 × carrier) | 112.4 GHz | `tb_sampler` |
| Highest voltage on a thin-oxide device | 1.20 V | 1.22 V | 1.26 V | `osc` |
| Bank at mid-window, band 0 to band 15 | 18.11 to 21.55 GHz | 17.02 to 20.53 | 19.34 to 22.71 | `osc` |
| Kss in the model, trim 8, calibrated amplitude | 0.745 µA/rad | 0.639 | 0.897 | `model` |

The block benches were also run once outside CI at the crossings (slow process at
−40 °C, fast process at 125 °C at low supplies, passives against transistors both
ways) with `make crossings`: every osc, divider, pfd, tb_sampler, tb_pulser and
tb_sspump run met its rows (`doc/crossings.md`). The osc runs at slow_cold and at the
two passive crossings ran before the start-up run's step limit went from 20 to 5 ps;
the fast_hot_low run, where the 20 ps step had stopped the start-up run, ran after.

## Lock

![Lock transient, loop bench settling run, tt, N = 27](doc/plots/lock_transient.png)

The `loop` bench uses the specification's two-run form at every corner. First it
fits the oscillator at the corner and finds the band, the amplitude code and the
trim as the controller does, starting from the guesses in
`benches/loop_presets.json` (a generated file, `make presets CORNER=...`); a guess
that no longer holds fails the bench with a plain message. The settling run then
closes the loop on every block as transistors except the oscillator and the
dividers, which are behavioural and fitted at that corner, from a start 5 to 8 ps
off the lock point, and gives count_error and wander_ps. The transistor runs start
the whole deck from one preset in lock and run three times for ten reference
cycles: with sspump held, with +e and with −e of phase error. Their differences
give the correction (its sign is `correction_sign`), the divider's ratio
(`divider_error`), the power and, against the model's response to the same phase
step, `model_error_pct`. Every loop run, the oscillator fit and the presets use one
2 ps time step. The `osc` bench also steps at 2 ps and takes every frequency to a
zero step by the trapezoidal rule's known slowing of a tank, f = tan(π f₂ h)/(π h),
which each run checks against a 1 ps run of one band in each half of the bank (within
0.1 %, a third of the correction); the `model`
bench's oscillator runs step at 1 ps.

The whole-transistor settling run (`make loop-whole`, 250 ns at tt, outside CI)
closes the loop with every block's schematic on transistors, the oscillator and dividers too,
from 7.3 ps off the lock point. On the present blocks it gave count_error 0, a
wander of 0.730 ps over the last 20 reference cycles (limit 2 ps), 53.49 mW, and
ended 1.32 ps from the settling run's lock point; it took 126.8 minutes of wall
time on one core while up to twelve other simulations shared the 8 cores (85
minutes on a quieter machine in an earlier run, which on the blocks before review
finding L1 gave a wander of 2.08 ps).

## Run time

`.ci/run` runs the four sign-off configurations at once on 8 cores. signoff starts a
configuration's runs in the order of its rows, eight at a time, and the command
benches run up to four ngspice runs of their own, so the cores are oversubscribed
for most of the hour. Wall minutes of each bench in the clean-clone CI run of commit
d54de4c, which took 58.1 minutes in all:

| Bench | tt | slow | fast |
|---|---|---|---|
| `osc` | 13.9 | 16.8 | 18.0 |
| `spur` | 13.1 | 15.5 | 22.3 |
| `model`, main run | 21.0 | 23.8 | 23.5 |
| `model`, 125 °C relock run | 27.6 | 28.9 | 28.0 |
| `loop` | 20.5 | 22.6 | 22.7 |
| `divider` | 18.2 | 11.6 | 10.3 |
| `pfd`, nominal | 1.4 | 1.4 | 1.2 |
| `pfd`, 20 samples at tt | 0.9 to 3.3 each | | |
| `logic` (14 cases, four at once) | 23.2 | | |
| `fpath` (outside CI; twelve runs on 8 cores) | 31.4 | 32.6 | 34.1 |
| `make loop-whole` (outside CI, one core on a loaded machine) | 126.8 | | |

The loop bench used 46.09, 46.43, 54.78 CPU minutes of ngspice at tt, slow and fast, the
divider bench 7.6, 8.5, 9.5. The block configurations (`tb_pulser`, `tb_sampler`,
`tb_sspump`) take 2 to 7 minutes each beside jersamp's.

Four changes brought CI from 74 minutes to this (`doc/failures.md`): the controller's
co-simulation runs start at a raised priority, since each of their many hand-overs
between ngspice and Icarus waited for a time slice on a loaded machine (30 us of a
ramp: 305 s of wall, 14 s raised); the four configurations run at once instead of
one after another; the osc bench steps at 2 ps with its frequencies taken to a zero
step against a 1 ps reference; the PFD runs step at up to 20 ps. The loop, logic and
divider benches start last, because their rows come last, so the model bench's main
runs, which hold their slots until the loop's can start, run four ngspice runs at
once.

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
