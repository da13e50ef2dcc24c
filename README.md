# Jersamp

Jersamp is a 20 GHz sub-sampling PLL on IHP SG13G2, the LO of a 60 GHz transceiver.
It locks a cross-coupled HBT LC oscillator to a 720 MHz reference at ratio 27
(19.44 GHz) or 28 (20.16 GHz), and the chip's tripler turns these into the 58.32
and 60.48 GHz channels. An NMOS sampler, clocked by a pulser from the reference
buffer, samples the oscillator directly and drives a sub-sampling charge pump,
which sets the in-band noise. A PFD with a designed dead zone and its own pump,
through an HBT CML divider of four 2/3 cells, picks the right harmonic and is
then held off. Every block is a hand-written transistor subcircuit on the kit.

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
                        └─► clkdiv8 ─ clk90 ─► ctrl                           └─► oscbuf ─► tripler
                                   codes, enables, trim, lock      bias (constant-gm, rppd) ─► all
```

## Results

Every figure below is from transistor-level schematic simulation in ngspice on the
kit's models, with junction areas and estimated wire loads; no block is drawn or
extracted yet, and the behavioural model is not built. Each names the bench and
corner of the `signoff sim` run that made it (`make BENCH CORNER=...`). The whole
list of open rows, with their reasons, is in `signoff/pending`.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lock at N = 27, count error | 0 | 0 | `loop`, tt |
| Lock at N = 27, phase wander over 20 reference cycles | ≤ 2 ps | 3.10 ps (open) | `loop`, tt |
| Power, locked | ≤ 70 mW | 48.8 mW | `loop`, tt |
| Start phase error, run time | ≥ 20 ps | 25.3 ps from the end phase, 52 min | `loop`, tt |
| Lock at N = 28, count error and wander | 0, ≤ 2 ps | 0, 2.00 ps, 47.6 mW | `loop` with `--nratio 28`, tt, by hand |
| Lowest frequency, band 0 at the window bottom | ≤ 19.44 GHz | 17.88 / 16.98 / 18.88 GHz | `osc`, tt / slow / fast |
| Highest frequency, band 15 at the window top | ≥ 20.16 GHz | 21.87 / 20.73 / 23.00 GHz | `osc`, tt / slow / fast |
| Band overlap | ≥ 30 % of a step | 405 / 261 / 535 % | `osc`, tt / slow / fast |
| Kvco at the window ends, all bands | 1.4 to 1.6 GHz/V planned | 1.14 to 1.84 GHz/V | `osc`, tt |
| Drift from −40 to 125 °C | | 0.47 to 0.65 % | `osc`, tt |
| Highest voltage on a thin-oxide device | ≤ 1.26 V | 1.20 / 1.14 / 1.26 V | `osc`, tt / slow / fast |
| PFD dead zone, up and dn, 20 mismatch samples a corner | 40 to 150 ps | 71.7 to 85.5 / 101.6 to 118.4 / 53.6 to 63.5 ps | `pfd`, tt / slow / fast |
| Reference-to-divider skew, 20 samples a corner | | −6.6 to 5.6 ps | `pfd`, tt, slow, fast |
| fpump charge, reference 200 ps early / late | right sign | +9.6 / −10.6 fC at tt, same signs at slow and fast | `pfd`, tt, slow, fast |
| Divider ratio, N = 27, 28 and one step each way | exact | exact | `divider`, tt, slow, fast |
| Divider ratio in the whole top after the supply ramp | exact | counts 25 (open) | `fpath`, tt |
| Kss, sub-sampling gain | 0.85 µA/rad planned | 0.87 / 0.62 / 1.07 µA/rad | `spur`, tt / slow / fast |
| vctrl ripple at the reference rate | | 0.009 mV | `spur`, tt |
| Loop bandwidth, phase margin, jitter, relock, spur | see the specification | not measured yet | model not built |

The closed-loop bench runs the whole IP on transistors with the controller's
outputs held at static levels: band, P and trim from the presets in
`benches/loop_presets.json`, sspump released after a 40 ns warm-up, fpump held.
A 5 ns slice of the whole deck costs about a minute of CPU, so 250 ns at a 2 ps
step with KLU takes about 50 minutes on one core.

![Lock transient, loop bench, tt, N = 27, schematic](doc/plots/lock_transient.png)

The loop locks without a cycle slip from the start, but it approaches its lock
point slowly: the phase still moves by about 0.1 ps/ns at 250 ns, so the wander
over the last 20 reference cycles is 3.10 ps and the wander row is open.

## Set-up and use

You need the tools of the `chip` machine: ngspice 45, Python 3 with NumPy, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Run the closed loop on transistors at typical and print its figures:

    make loop

Run the unit tests and then the whole sign-off (this is what CI runs):

    make test

A single bench at one corner runs with `make osc CORNER=slow` (also `pfd`,
`divider`, `spur`, `fpath`). The loop presets for a corner are found again with
`make presets CORNER=tt`, which rewrites `benches/loop_presets.json`; the lock
delay it uses comes from the `spur` bench. `make standin` runs the behavioural stand-in loop under
`model/` and `make budget` prints the loop gain and phase margin of the plan's
values.
