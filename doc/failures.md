# Design failures

Each entry gives what failed, its cause and the fix. Runs are named by bench and
corner; all are schematic (transistor) runs unless they say otherwise.

## Closed loop

**The operating point of the whole IP did not converge.** ngspice's gmin and
source stepping both failed on the complete top level, and the transient
operating point that followed failed in some runs with a time step too small at
an HBT emitter follower. Cause: many high-gain loops (the bias cell's start-up,
the PFD's latches, the CML divider) with no unique solution at full supply. Fix:
the loop bench ramps vdd, vcc and every static control level from zero over
1 ns, so the operating point is the trivial one at zero supply.

**A tank kick of 50 mV at full supply stalled the first time step.** With the
supplies ramped, the same `.ic` forced 1.55 V across the coil's 1.6 ohm at zero
supply, an ampere of initial coil current. Fix: 3 mV on tank_p at zero supply,
about 2 mA of coil current, which starts the oscillator at the same phase in
every run.

**The transistor loop was projected at 2.8 hours a corner (R9).** A 2 ns slice of
the top level without the divider took 50 s at 1 ps steps with ngspice's default
sparse solver; the divider added about 70 % more. The cost is PSP103 evaluation,
about 9 us per MOS and Newton iteration, at three iterations a step, and the CMOS
blocks hold most of the 700 MOS devices. Fix: KLU (1.4 times faster on this
deck), a 2 ps step limit (25 points per oscillator cycle; trapezoidal integration
then shifts the free-running frequency by about 0.5 %, which the loop absorbs in
vctrl), a 300 ns run from the 20 ps start error, which the behavioural stand-in
shows settled to 0.4 ps by 200 ns, and leaner CMOS blocks.
