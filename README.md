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

RESULTS_TABLE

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
`divider`, `spur`). `make standin` runs the behavioural stand-in loop under
`model/` and `make budget` prints the loop gain and phase margin of the plan's
values.
