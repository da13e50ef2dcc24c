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

**The constant-gm bias took 140 to 300 ns to start from a supply ramp.** The
first bias cell used 80u/2u and 40u/2u devices in weak inversion and a 0.15u/20u
start-up pull-up, so the core climbed on a few uA into several pF, and its HBT
outputs took about 140 ns after en because 20 uA charged the gate line of the
output mirrors. Fix: short core devices (same W/L, a sixteenth of the gate area),
a cap_cmim kick from vdd onto the start-up sense node, a sense device of one core
unit, and an always-on HBT reference branch with en switching the output drains.
Start-up is now 6 to 7 ns at tt, slow-hot and fast, and wake is under 3 ns.
Still open: the cold start takes 10 ns at tt and 21 ns at slow at -40 C, the
HBT outputs lose 15 % of their current at vdd - 0.15 V, the corner currents move
by up to 25 % more than before, and mirror matching is four to eight times worse.

**The oscillator started about 20 ns after its bias.** In the closed-loop deck the
tank stays quiet until the varactor and bank bias networks (10 to 20 kohm into
about 1 pF) have settled, whatever kick is given. The loop bench therefore runs
40 ns with the loop open before it closes the sub-sampling path.

**The first closed loops at tt slipped cycles and never locked** (`loop` bench, tt,
N = 27 and 28, 250 ns). Both ended 3 to 9 MHz from the channel with wander of 5
and 9 ps. There were two causes. The start phase was set 22.5 ps from the tank's
rising zero crossing at the sampling edge, but the stable lock point of the
transistor sampler and pump lies at the spur bench's lock delay, so the loop
started about 1 ps from the unstable crossing. A run that saved the filter nodes
(`loop` deck, tt, 120 ns, loop open and closed) then showed that the oscillator
keeps slowing by 4.2 MHz with a 10 ns time constant after the 40 ns warm-up, with
vctrl steady, which carried the phase across the unstable crossing. In that run
the pump current reversed about 20 ps after the lock point, not half a period
after it. Fix: the
calibration takes the frequency at the end of a 70 ns open run, when the
oscillator has settled, and places the reference from the spur bench's lock
delay so that the oscillator starts 21.5 ps early of the lock point, the side
with the wider margin.

**The calibrated loop locks too slowly for the wander row** (`loop` bench, tt,
250 ns, third attempt). From a start 25 ps from its end phase it locks at N = 27
and 28 without a slip, but the phase approaches the lock point at a nearly
constant 0.1 ps/ns while vctrl stays within 0.5 mV, and the 2 mV of vctrl ripple
each reference cycle is the same before and after the release. Wander over the
last 20 cycles is 3.10 ps at N = 27 and 2.00 ps at N = 28. This suggests that the
sub-sampling path gives far less current near lock in the whole top than the
0.87 uA/rad the spur bench measures with a driven tank. Cause not found yet; the tank
amplitude in the loop (0.51 V differential peak) and the sampler's kickback on a
real tank are the first suspects. Still open: `lock_typical_wander` stands in the
pending list with 3.10 ps.

## Oscillator

**Band 0 did not oscillate.** 2 um bank switches gave the bank a Q near 4. Fix:
24 um of switch per 19 fF unit, Q near 25.

**Varactor oxide saw more than 1.26 V with the bulk on vss.** The gate bias near
1.0 to 1.2 V plus the swing. Fix: source, drain and bulk on vctrl in an isolated
p-well, gates AC coupled from the tank.

**Kvco collapsed at the window top.** The 0.13 um varactors switch near 0.48 V
and the gate bias cannot exceed vdd. Fix: the top segment uses 0.25 um gates,
which switch near 0.38 V; its coupling capacitor was raised to 4.1 times the
varactor.

**Amplitude moved from 0.33 to 0.57 V across the bank.** Fix: band3 low switches
eight more tail units on for the lossier low bands.

**Drift was 1.2 to 1.6 % from -40 to 125 C.** The cause is large-signal behaviour
of the core and buffer, not the varactor. Fix: the varactor bias ladder ends on
an npn diode, so its taps fall with temperature; drift is 0.45 to 0.65 % at tt.

**oscbuf drew 2.7 mA with en low** through the tripler's 500 ohm. Fix: 1 pF
output coupling and 3 mA sinks.

**Kvco spread was 21 % at fast**, from a weak window bottom when cold. Fix:
segments rebalanced to 13, 19 and 23 units with the lowest tap at 0.74 V; 12.2 %
now. Still open: 36.9 % at slow and -40 C, from the low swing the bias gives there.

## Frequency path

**Kit flip-flops lost edges at slow.** The dfrbp's 450 ps clock-to-q and 530 ps
reset-to-q made the reset loop longer than the 1.39 ns period. Fix: hand-sized
flip-flops and a C-element reset.

**Kit x1 gates swallowed pulses under 60 ps**, giving a dead zone over 160 ps and
no act. Fix: hand-sized nand3 gating and sized drivers.

**act from a sampling flip-flop fired every cycle** because slow edges let it
capture late inputs. Fix: a latch set by up and dn themselves.

**fpump lost charge to its dump node** (20 uA delivered instead of 50 uA) from a
late dump switch and 4 kohm PMOS switches with wells at vdd. Fix: one restoring
chain drives both switches, break-before-make by one inverter, the up pair's well
on its source.

**Hold leakage reached 0.51 nA at 125 C** from PMOS junctions on vctrl. Fix:
wells on the inner nodes, guarded by a buffer copy of vctrl; 0.08 nA or less now.

**Runt pulses at slow** stretched by 1 um pull-ups let charge creep in before act
fired. Fix: 2 um pull-ups and two restoring inverters in each fpump path.

**The preset mid-point moved by 8 mV at slow** from pump mismatch current into
the shared tap. Fix: a separate divider for the dump node.

**The divider counts 24 or 25 instead of 27 in the whole top** (`fpath` bench, tt
and slow). Cells 1 and 2 never divide by three, so the modulus signal does not
reach them. The same divider counts 27 in its own bench, which starts from a
settled operating point, in a divider deck with a tank that grows from 19 to
23 ns at steady supplies, and at 1 ps and 2 ps steps. With the supplies ramped
over 1 ns it counts 24, also with en delayed to 2 ns and after a div_rst restart
at 24 ns, and the bias has settled by 5 ns. The cause is therefore a state left
by the power-up ramp that the 400 ps clear does not remove. Still open: the
`fpath_count_top` and `fpath_sign_top` rows stand in the pending list. The
closed-loop bench holds fpump, so it does not depend on the count.

## Sub-sampling path

**Bias current moved 14 % from 1.0 to 1.3 V** through DIBL. Fix: self-biased
NMOS cascodes.

**The sspump input gates floated to 0.77 V** because the equalising switch had
no common-mode reference. Fix: equalise to vdd/4 from a resistor ladder.

**The pump offset was 21 %, then 30 % moving with vctrl**, from narrow-width
mismatch between unit and diode and from DIBL in weak inversion. Fix: mirrors
built from m= copies of one unit, low-voltage output cascodes and cascoded
diodes. Still open: 0.37 uA with zero input at fast and 125 C, about 4 ps of
static phase offset, where the mirror cascode leaves saturation.

**The pump window started 350 ps late, then overlapped the track phase**, because
the kit's gates are about 27 ps a stage. Fix: two-gate NOR control and taps
retimed from measured delays.

**A 26 ps samp fall cut the sampled amplitude by 30 % at slow.** Fix: a strong
three-stage taper, 12.5 ps at tt and 17.8 ps at slow.

**The sampler's switch node swung to -0.15 V** when the dummy joined 60 ps late.
Fix: the dummy is driven through a matched pass gate, and the node bias is
0.32 vdd.

**The sampled amplitude is 0.2 V, not the plan's 0.3 V**, at the thin-oxide
limit of the switch node. The pump's gm was raised to keep Kss at 0.86 uA/rad.
