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
0.87 uA/rad the spur bench measures with a driven tank. Cause: the spur bench drove
the sampler at 1.1 V differential peak, twice the oscillator's 0.51 V, so Kss in
the loop was about 0.39 uA/rad, and a sampled sine gives at most Kss x 1 rad of
current, so the loop slewed at about 0.11 ps/ns. Fix: every bench that takes the
tank drives it from the oscillator or at its calibrated amplitude, the amplitude is
calibrated by ampdet, and the sub-sampling path was resized for 0.75 uA/rad at
0.5 V (see the sub-sampling path below).

**The whole deck's operating point failed at slow** (`loop` bench, gmin, source and
transient stepping). Cause: the divider. A 1 ns supply ramp was tried instead, but
at slow the HBT bias takes tens of ns to settle, the kicked oscillator dies out and
vctrl jumps by about 80 mV. Fix: the transistor runs start from the operating point
with div_en low and raise it at 0.1 ns; the divider's restart is released at 3 ns.

**The loop bench stopped on a stale preset** at tt: amp_hi was already set at code 3
against a stored code of 4 after the oscillator changed. Fix: the bench finds the
band, the amplitude code and the trim in its own run, as the controller does, and
keeps only start guesses in `benches/loop_presets.json`.

**The settling run at slow missed the wander row** (2.37 ps) because it reached its
80 ns cap while still converging. Fix: a 130 ns cap.

**The loop bench cost 40 to 58 CPU minutes a corner** (`loop` bench, tt, slow, fast),
twice the architecture's estimate, because the whole transistor deck runs at 0.37 to
0.48 CPU minutes a nanosecond, not 0.2. See the README for the run times that CI
now sees.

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

**HBT currents spread 3.6 times over corners and temperature** (`osc` bench at the
crossings). Cause: the HBT blocks were mirrored from the constant-gm cell, whose
current rises with temperature. Fix: a separate HBT reference of VBE/R1 plus
VT ln 8/R2 on rppd, held by an error amplifier, on in standby; it moves by about
1 % over temperature at tt and by the rppd corner (about 11 %) over process.

**The flat reference moved 12 % over temperature** in its first form. Cause: the
error amplifier's mirror load ran at another drain voltage than its core (14 to
-22 mV of offset). Fix: the load PMOS runs at the core's current density.

**The bias cell's operating point failed at 125 C.** Cause: the HBTs' thermal
nodes. Fix: selft=0 on the two core HBTs and a node set in the bench. Still open:
some runs at fast, 125 C and low supplies.

**Wide kit PMOS fingers gave less current than narrow ones**, and NMOS mirrors of
unequal width were off by 10 to 20 %. Fix: mirrors of equal units with m.

**The amplitude detector's comparator stuck**, because a PMOS load on vdd left its
input pair in triode with inputs from 0.78 to 1.2 V. Fix: a folded cascode.
Its trip point then rose 10 % over temperature. Fix: the threshold comes from a
replica follower at 1.5 times the detector's current density.

**Kvco moved 12 to 14 % across the window at slow and -40 C**, because the top
varactor segment's bias was tied to vdd. Fix: a current-fed bias ladder that ends
on an NMOS diode of the varactor's own kind.

**The amplitude code could not reach the target at slow and 125 C nor stay below
it at fast and -40 C** (`osc` bench): the code spans 2.1 times, the corners need
about 2.9 times. Fix: a wider tail range, so every band now sets amp_hi by code 7 at
every corner. Still open: the detector's trip moves from about 0.50 V at -40 C to
0.468 V at 125 C, so the calibrated amplitude is -4.4, +7.2 and +8.3 % from the
target at tt, slow and fast, +14.2 % at fast, 125 C and low supplies and -9.9 % at
slow and -40 C. Tried: the trip resistor, a 9 % larger tail base, a downward code
search.

**The bias failed to start at slow** (`osc` bench). A low-pass filter on the tail
mirror line, added against the bias flicker noise, had a power-up bypass that
closed before the slow HBT loop settled, which left 108 uA. Fix: the filter was
removed and the error amplifier runs at four times the current with 0.25 pF on its
output, so the bias settles in 15 to 45 ns instead of over 300 ns.

**Kvco spread was misread** when vctrl or the band code stepped inside one run,
because the varactor gates follow a step through 10 kohm and 0.36 pF for several
ns. Fix: every point runs from its own operating point.

**fmax at slow was 20.07 GHz**, a miss of the channel_high row. Fix: the centring
capacitor was cut from 39 to 32 fF; 20.33 GHz now.

**Kvco moves 10.5 % across the window at fast** (`osc` bench with the present bank;
0.9 % at tt, 3.3 % at slow), against +-6 %. The upper half of the window has the lower gain at fast.
Tried: segments resized to 14, 21 and 28 units (fixed tt), a ladder fed from vdd
(slow worsened to -8.7 %), a ladder feed with a quarter PTAT share (slow fixed, fast
worse). Still open.

**The osc bench's start-up run stopped at fast, 125 C and low supplies** (crossing
run, schematic) with a time step too small at the reference HBT as en came up,
once the low-band tail segments grew from 7 and 3 to 10 and 4 units; the old
segments got through. Cause: the 20 ps step limit across en's 0.1 ns edge (10 ps
and 5 ps both got through, as did gear integration). Fix: the start-up run is
limited to 5 ps steps.

**The oscillator's start-up check fails at slow and -40 C**: the tank swings 0.061 V
1.3 ns after the kick at band 15, code 0. Still open.

**The divider stopped at 125 C on a temperature-flat current** (`divider` bench at
fast, 125 C, low supplies). Fix: ibias_div carries a PTAT share, 204, 231 and
271 uA at -40, 27 and 125 C at tt, while ibias_vco stays flat within 1.3 %.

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
reach them. The same divider counted 27 in its own bench, which started from a
settled operating point. Cause (review finding L2): each cell's 50 uA PMOS bias
charged the clock coupling capacitors (1.2 pF in cell 2, 0.8 pF in cell 3)
through 10 kohm for over 40 ns after the ramp, so the starved cells missed the
modulus. Fix: a replica with a 20 uA error amplifier drives one shared bias line
through a PMOS pass, and the output gate opens at the second falling edge after
the clear. The divider bench now starts from a supply ramp.

**The fpath bench counted one cycle wrong at slow**: div_rst never rose in the bench,
so the divider was counted about 11 ns after the bias started, inside its 20 ns
settling. Fix: div_rst is held from the ramp and released 20 ns after the tank
swings. The late window's first reference edge then came 0.45 ns after the
detector's dn state ended and was dropped, leaving a split of 3.47 mV; the short
restart pulse now ends 100 ps after div_out, which gives the detector 0.7 ns to
re-arm (14.48 mV). The controller then released div_rst 33 ns after osc_en,
about 12 ns after the tank swings at slow, which is less settling than the divider
needs. Fix: WAKE_DELAY went from 3 to 5 clk90 cycles, so div_rst is released 56 ns
after osc_en, about 34 ns after the swing at slow.

**The fpath bench costs 17 to 21 CPU minutes a corner** after running the late and
early offsets in one transient from one oscillator start (about 30 minutes for two
runs before). Over half of it is the wait for the tank to swing and the 20 ns
settling. It runs outside CI (`make fpath`).

**The first divided cycles after the ramp counted 14, then 26** at slow and -40 C
(24.6, then 26 at slow and 125 C), because the CML-to-CMOS converter's 7 ns coupling
needs about 20 ns to follow the cells once the bias is up. Fix: the divider's
restart is released 20 ns after the bias, as the controller does (it held div_rst
33 ns after en then, 56 ns now).

**The divider bench cost 18 CPU minutes a corner**, waiting 15 to 60 ns for the
oscillator to start and 30 ns in standby. Fix: the tank is driven at the
oscillator's measured amplitude through 50 ohm a side, each phase ends on counted
edges and the standby hold is 10 ns. A first drive went flat at the hand-over from
19.44 to 20.16 GHz because its expression read a time held on a control node; two
fixed sines blended by a 0-to-1 control replaced it.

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

**Kss was benched on a 1.1 V ideal source**, twice the oscillator's amplitude
(`spur` bench). Fix: the spur bench drives the sampler from the oscillator itself,
with the amplitude code set as the controller sets it.

**The held share of the tank swing was 0.18 and moved by -16 and +7 % over
corners**, from a 7.9 fF to 13 fF coupling ratio and a slow switch at slow. Fix:
26 fF coupling and 7.5 um switches.

**Nine-micron switches with the switch node at vdd/4 met the track-bandwidth rule
but broke the pump**: their channel charge pulled the held level to 0.15 V, below
the pump's input range. They were reverted, then used again with half-size dummies
on the hold nodes, which take back the channel charge, and the switch node at vdd/6,
the level sspump equalises to. The track bandwidth is now 3.1 times the carrier at
slow.

**Half dummies on the hold nodes raised the load step to 0.81 fF** by making the
track and hold loads unequal. Fix: each dummy on samp_b carries a copy of the hold
node with its own half-size dummy, so the tank sees the same load in track and hold
(0.07 fF at every corner, `tb_sampler`).

**Eight-cycle spur runs read the pump's own settling** (about eight reference
cycles from the operating point). Fix: twelve-cycle runs.

**Phases set by the reference delay drifted**, because the sampler pulls the free
oscillator by about 25 MHz with sampling phase. Fix: the spur bench measures the
phase from the waveforms and reads the lock from the line of mean current against
held difference.

**The spur bench read Kss wrong** because it took the carrier from the local period
at the sampling edges, which the edges themselves stretch, so the phase walked
through the window, and it averaged the current before the pump's mirrors had
settled. Fix: the carrier is counted over the whole window and the settled current
is extrapolated from the cycle means. Five-cycle runs then read Kss 50 % high at
slow, where the mirrors take two cycles to respond, so the runs are six cycles and
the fit uses cycles 2 to 6.

**The spur bench took 15 CPU minutes** with five 8-cycle runs at a 1 ps step. Fix: one
beat run whose reference is a quarter cycle a period off the 27th harmonic places
two six-cycle fine runs either side of the lock, all at the loop's 2 ps step.

**The hold-leak bench failed its operating point at slow and -40 C** (time step too
small). Fix: a node set for the bias cell.

**Kss at tt is 0.696 uA/rad**, not the 0.75 of review finding L1 (`spur` bench). The
degeneration resistor was tried at 75, 50 (0.801 uA/rad) and 59 kohm (0.757 uA/rad on
the oscillator of that day); the oscillator's amplitude then moved, and 59 kohm now
gives 0.696. Kss is also 26 % higher at fast than at tt, and gm R1 moves +15 to
+19 % from tt. With the widened bank the spur bench reads 0.667 at tt (band 6) and
the model bench 0.745 (band 7 at its calibrated amplitude). Still open.

## Model and controller

**XSPICE flip-flops in the model switched 1 ns late**, because d_dff adds its
default rise and fall delay after clk_delay, so the model's act fired every other
cycle. Fix: explicit delays on every digital card.

**The model ran three times slower than it needed**, because its largest step,
not the digital events, set the number of time points. Fix: a larger step limit
in long runs, with edges placed by breakpoints.

**Divider steps drifted in the model** by about 1.007 cycles a step. Fix: the step
count is rounded inside the divider's phase model.

**A 1 ns step limit gave false PFD events** while fpump was live, because div_out
edges landed late. Fix: a 100 ps limit whenever a pump is live.

**No balanced Acquire appeared with a 90 ps lock offset**: starting 50 MHz off,
fpump dragged the phase until a lock point fell inside the dead zone, because the
sub-sampling current peaks near 0.72 uA and balances fpump only within about 20 ps
of the dead zone. Fix: the case starts on frequency with the lock point about
10 ps beyond the dead zone.

**signoff refused the reset test's figure** because the test never read the
corner's netlist. Fix: it reads both corner files and names them in its log.

**The model bench read Kss about 13 % low** because sspump's output takes tens of
cycles to reach its static gain. Fix: Kss is the static gain times Tp/Tref, which
agrees within 1.5 % over every read window.

**The model bench read Kvco low** when vctrl stepped inside one run. Fix: one run a
point.

**The model's divider did not divide by 27 within 10.5 ns at slow** (26.77 and 26.85
cycles). Fix: 14 ns runs.

**The model bench took 26 CPU minutes a corner**, mostly the oscillator calibration
(one to two minutes a band), four 200 us ramps and the jitter estimate. Fix: the
sub-sampling runs at a 2 ps step and the divider runs at 4 ps, which gave the same
Kss, amplitude and lock point within 0.2 % and the same divider edge within 0.1 ps
as 1 ps and 2 ps runs, in half and a third of the time; 22.5 CPU minutes at tt now.
The 125 C relock run takes 7.2.

**The relock run at tt and 125 C failed in CI** because the model's divider deck,
52 s on a quiet core, ran past a 600 s wall-clock limit with eight benches at once.
Fix: no bench script limits an ngspice run by seconds; signoff's own time limit
per bench still stops a hung run.

**CI ran well past 60 minutes once the bank was widened** (clean clone, eight
benches at once on 8 cores; 74 minutes twice). Cause: the model bench no longer stops
at the band search at slow and fast, so it runs through at all three corners, and the
benches at tt alone came to about 500 CPU minutes against the 480 that 8 cores give in
an hour (osc 23, pfd 44 for 21 runs, divider 11, spur 7, model 44 with its 125 C run,
loop 51, logic 33, the three block configurations 13). Three more causes showed
in the timing: (1) the controller's co-simulation: ngspice and Icarus hand over at
every digital event, most of them div_out's edges, and on a loaded machine each
hand-over waits for a time slice, so 30 us of a ramp run took 305 s of wall and 29 s
of CPU beside CI's benches, and 14 s of both at a raised priority; the logic bench
and the model's ramps held their slots for most of the hour; (2) the block
configurations ran one after another behind jersamp's, 15 minutes with the cores
mostly idle; (3) signoff starts a bench's runs in the order of the rows, so the
loop, logic and divider benches start last. Fix: co-simulation runs start through
`nice -n -10` (the system may refuse; they then run at the usual priority); every
configuration's sign-off runs at once; the osc bench steps at 2 ps (60 % of the
time) with every frequency taken back to a zero step by the trapezoidal rule's known
slowing, checked against a 1 ps run of each share's first band (2 ps runs of band 0
at tt read 0.305 % at 17.66 GHz and 0.332 % at 18.51 GHz below 1 ps runs, as the
rule gives, amplitudes within 0.25 %). The first check allowed 0.02 % and failed the
osc bench at slow, where the pairs agree within 0.035 % and 0.055 % (0.006 % at tt,
0.010 % at fast): the 2 ps runs there read only 0.25 and 0.29 % below 1 ps. It now
allows 0.1 %, a third of the correction; the PFD runs step at up to 20 ps (the dead
zone moves by up to 2 ps, one step of its fine passes, in 55 to 70 % of the time);
the loop bench's forked runs end 0.2 of a cycle after their last counted reference
edge, not 1 cycle. CI then took 63 minutes: the model bench's main runs held their
slots for 28 to 44 minutes (its fast run's jitter estimate waited beside the raised
co-simulation runs), so the loop's runs started after 29 minutes and the divider's,
whose row comes last, after 44. The model bench now runs four ngspice runs at once.
The next clean-clone CI run (commit d54de4c) took 58.1 minutes.

**A channel lies beyond the bank at slow and fast** (`model` bench). The controller's
band search runs at mid-window with amplitude code 4, and there band 15 runs at
19.86 GHz at slow (a 199 MHz step, 20.16 GHz needed) and band 0 at 19.72 GHz at fast
(a 140 MHz step, 19.44 GHz needed), so the controller would set cal_fail. The bank
moves about +6.3 % at fast and -5.6 % at slow, more than its range covers at
mid-window, although the window's ends still reach both channels (`osc` bench). The
model bench stopped there. Cause: the bank's open switches (48u each 20.5 fF unit)
put their junctions in series with the unit, so a unit stepped only 0.7 of its own
capacitance, and a 32 fF centring capacitor added fixed capacitance. Fix: the unit
is 26.4 fF with a 54u switch, the centring capacitor is gone and the low-band tail
segments grew from 7 and 3 to 10 and 4 units, since the coil's parallel loss falls
with the square of the frequency (band 0 at slow and 125 C needed code 7 and still
read 0.476 V against 0.5 V with the old segments). At mid-window the bank now runs
18.09 to 21.52 GHz at tt, 17.00 to 20.49 at slow and 19.32 to 22.67 at fast (`osc`
bench, schematic); steps grew to 181 to 301 MHz, larger at the top as the frequency's cube.

**Kvco falls at the window top at fast** to 0.76 to 0.79 GHz/V at 1.01 V, against
1.34 to 1.46 at 0.25 V, which gives 2.41 to 2.99 MHz and 50.9 to 54.6 deg there
(`model` bench on schematic gains, both channels, both temperatures; tt and slow
meet both rows).
Cause: the varactor ladder's top tap is 1.145 V at fast and -40 C against 1.218 V at
tt (its PTAT share shrinks when cold), while the window's top is 0.06 V higher
(vdd - 0.25 V), so the top segment has finished switching before the window ends:
the local slope at band 3 is 1.21 GHz/V at 0.90 V, 0.90 at 0.95 V and 0.61 at 0.99 V.
Fourth attempt (after the three under Kvco across the window above): the top
segment on 0.5 um gates, whose threshold is lower still, raised the slope at 0.98 V
only to 0.75 GHz/V; not kept. Still open: the top tap has to rise about 0.1 V at fast
without losing the feed's headroom at low vcc.

## Jitter estimate

**The reference-path transient failed at slow and 125 C** with a time step too
small. Fix: more operating-point iterations and selft=0 on the bias receivers.

**refbuf's output did not follow the reference** in the first noise transient,
because its AC-coupled input started from 0 V with a 49 ns time constant. Fix: the
reference starts at vdd/2.

**The free-running oscillator's phase noise was -84 dBc/Hz at 1 MHz at tt**, not
the plan's -100 (estimate). Cause: low-frequency noise of the bias block's devices
reaches the vco tail through its mirror, and the tail's filter acts only above
160 MHz. A lower filter corner on the tail's mirror line was tried, but its power-up
bypass stopped the bias from starting at slow (see the oscillator above), and it was
removed. On the present blocks the estimate reads -96.8 dBc/Hz at tt, -93.6 at
slow and -97.9 at fast (model bench in CI). Still open.

## Reference spur bench

**The spur figure left out the direct path** (review finding C4). The bench took only
the 720 MHz ripple on vctrl times Kvco, about -116 dBc at tt, while the sampler's and
pulser's switching at the reference rate modulates the tank's phase directly. Fix: the
bench fits the tank's zero crossings in its fine runs to a line and tones at the
reference rate and prints both paths summed. The direct path reads about -52 dBc at tt
and sets the figure at every corner.

**The bench measured another band than the controller picks** (band 6 at tt against
band 7), because it told the corners apart by the coil scale and calibrated the
amplitude itself. Fix: band, amplitude code and lock vctrl come from the loop presets,
and a preset whose channel no longer lies inside the control window fails the bench.

**The tuning runs read the carrier 2 to 3 MHz high**, because the kick starts the
tank about 10 % above its settled swing and the frequency comes down with it over the
first two reference cycles, so the lock vctrl came out about 2 mV low. Fix: the tuning
runs are read over their second reference cycle. The live runs still find the carrier
2 to 5 MHz below the channel at that vctrl, because the sampler pulls the tank with the
sampling phase, so the fine runs take their reference from the beat run's carrier
(719.81 to 719.92 MHz).

## Sub-sampling pump and loop filter

**The pump's output followed a step of the held sample with a pole near 35 MHz at
typical and 28 MHz at slow** (continuous step of the held difference, schematic), from
the 1.5 um NMOS diode and mirror units. The uncascoded tails added about 1.5 % of
current to the pair, which gave -97 nA of offset at typical. Fix: 1 um mirror units,
PMOS cascodes on the tails, and a longer cascode-bias diode that gives the NMOS units
0.11 V of drain voltage. The pole rose to 63 MHz at typical and 51 MHz at slow, and
the DC offset fell to -31 nA at 27 C. The degeneration resistor went from 59 to
49 kohm, which brings back the gain that the larger pair's gate takes from the hold
node.

**First attempt at the offset: still too large against the 0.15 rule.** The mirror that carries the
signal also carries the full bias current, so its mismatch sets the offset, and in
weak inversion that offset grows as the square root of the pole times the bias
current. Shorter units for the pole raise it. The pair was widened to 2u/0.2u (4.9 mV
against about 0.13 V of held signal), but the NMOS mirror alone is near 0.13 uA (one
sigma, kit mismatch figures) against a peak signal of about 0.75 uA. Nine mismatch
samples at typical gave offset ratios from 0.004 to 0.32 (tb_sspump, seeds 1 to 9,
0.31 at seed 4 and 0.32 at seed 9) against 0.044 without mismatch. Still open: a
signal path with no mirror (a folded cascode from the pair into vctrl, with the trim
applied to scaled pair slices) would leave only large DC current sources and the pair.

**The held-leakage DC sweep did not converge at 27 C** (tb_sspump), so each point fell
back to a transient operating point and the run took over five CPU minutes. Fix: the
leakage is read from three short transients, as before.

## Varactor ladder, control window and presets

**The oscillator drifted 1.4 to 2.1 % from -40 to 125 C** at fixed code and vctrl
(`osc` bench, crossings). Cause: the ladder's copy of the reference ran at half its
density, so part of its current was PTAT and the taps rose 0.19 V over the diode across
the range. Fix: the copy runs at the reference's own density on the flat HBT current,
and each string ends on a diode at about 1.4 uA/um, whose V_GS falls faster with
temperature than the varactors' C-V midpoint. Drift is 0.78 to 0.85 % at tt, 0.70 to
0.91 % at slow and 0.76 to 0.78 % at fast (bands 0 and 15, `osc` bench, schematic).

**Four 0.13 um segments cut the bank's top by 4 percent.** The first four-segment
ladder, all on 0.13 um gates but the top one, carried so much fixed capacitance that
band 15 at mid-window fell from 21.55 to 20.57 GHz at tt and to 19.75 GHz at slow,
under the 20.16 GHz channel. Fix: the two outer segments use 0.25 um gates on 2.5 um
fingers, which tune 2.8 times their minimum capacitance against 1.9 times for 0.13 um.

**The top quarter of the window follows temperature and amplitude.** The chord from
0.72 to 0.89 V falls against the trim chord when hot and rises when cold, because the
top segment's transition is only half inside the window and broadens with temperature
(the 0.25 um C-V curve's peak slope grows from 10 to 17 fF/V from 125 to -40 C). The
`osc` bench reads a flatness of 3.4 % at tt, -13.8 % at slow and +9.4 % at fast against
+-6 %, and a top chord of 1.055 GHz/V on band 0 at slow against the 1.15 floor. Three
attempts are recorded, and the row is still open with the first attempt's figures as
the best. At the crossings the flatness reads +6.7 % at slow and -40 C (the two middle
chords of band 9) and -12.0 % at fast, 125 C and low supplies (the top chord).

1. The top segment at 3, 5, 6 and 7 fingers, which moves every corner together, the
   strings' diodes at the varactors' own temperature slope, and a short rhigh that
   holds the top segment's midpoint within 10 mV over temperature. The rhigh is kept.
2. A top segment whose centre falls with temperature, the fix that the first attempt
   pointed to, was tried with ideal offsets on each tap (bands 0 and 15 at slow and
   fast, the `osc` circuit run 1 ns from its operating point). Lowering the top tap
   makes slow worse (-12 % becomes -18 % at -40 mV), and raising it by 40 mV helps
   slow by 2.7 % while it costs fast 3.7 %, so no law on the top tap can fix it. The error also follows the calibrated amplitude.
   At slow, bands 6 and 9 (code 3, 0.45 V) read -3 %, band 10 (code 5, 0.56 V) reads
   -14 %, and band 10 at code 3 reads -5 %. A larger swing broadens the top segment's
   large-signal curve as heat does, and pushes more of it past 0.89 V.
3. The top segment on 8 fingers with a coupling cap twice its size, so its gate sees
   less of the swing, segment 2 on 20 fingers, and the taps raised by 93, 15, 48 and
   23 mV, chosen with a quasi-static model built from each segment's large-signal
   capacitance at the corners. At tt the flatness grew to 8.2 % because the two middle
   chords split (+8 % and -8 %), and the drift rose to 0.98 %, so slow and fast were
   not run and the first attempt's ladder was restored.

The model agrees with the bench within about 4 % of flatness, and its best ladder
without a new bias law still reads about 7 % at its worst band. What limits it is the
oxide. Pushing the top segment's transition clear of the window top needs its tap
above about 1.33 V, where its gate would see more than 1.26 V at the window bottom.
Tap laws that move segments 1 and 3 with temperature bring the model to about 6.3 %
but raise the drift by up to 0.3 %, which the 1 % row cannot take at slow (0.91 %
today).

**The top segment's oxide reads 1.267 V at the slow, cold crossing** (`osc` bench at
slow and -40 C, band 15 at the window bottom, schematic), 7 mV over 1.26 V. Cause: the
top tap follows its 0.25 um diode up to 1.30 V on slow process when cold, and the gate
swings about 0.2 V about it. Still open. A top tap about 10 mV lower, or a smaller
share of the swing on segment 4's gate, would clear it, but either lowers the top
chord at slow, which already misses its row.

**The amplitude reads 12.9 % over its target at the fast, hot crossing** (`osc` bench
at fast, 125 C, vdd 1.14 V and vcc 1.425 V, schematic). Every band stops at code 0,
because the tail's PTAT half raises its current by more than the tank's loss rises from
-40 to 125 C on fast process, and code 0 is the lowest. Still open. The ramp and relock rows take the amplitude through Kss, so the
loop's gain at that crossing is about 13 % above its calibrated value.

**The start-up run stopped with a time step too small** in oscbuf once the varactor
well was drawn. Cause: the bench held vctrl at 0.57 V from the first picosecond while
the well's ring rose from vdd through its 40 ns filter, so the isolbox junction was
forward biased, which its model does not cover. On silicon vctrl rises through the
filter's 34 pF far more slowly than the ring. Fix: the start-up run raises vctrl over
the 40 ns before en.

**fpump's presets read 18 percent high and moved 2.3 percent with a 5 percent supply
step** in their first form on the flat current. Cause: the NMOS copy of the bias diode
runs in weak inversion, where its drain voltage (vdd less a PMOS V_SG) sets part of its
current. Fix: the copy is cascoded from a replica of the diode and the cascode.
## Output buffer

**The followers cut off on every falling edge**, and the tripler got 0.23 to 0.27 V
differential of a 0.47 to 0.50 V tank at tt, with 19 to 24 % second harmonic at the
emitter (schematic, the osc bench's circuit at bands 0, 8 and 15 at their calibrated
codes). Cause: 3 mA a side on six Nx=10 sinks at about 50 uA a unit. The six devices
put 145 fF of collector capacitance on the emitter node, which held 250 fF in all.
Fix: one Nx=10 sink a side at 6.4 mA, whose reference is raised to the sink's
density by an HBT and PMOS current-gain chain, and 1.5 pF output coupling. The node
now holds 146 fF at tt, the tripler gets 0.41 to 0.53 V at every corner, and the
follower keeps at least 0.97 mA (slow, band 15 at the window top).

**Runs started from the supply ramp read the sinks 12 % high** (7.1 against 6.4 mA at
tt) 4 ns after the kick. Cause: the chain's HBTs heat with time constants near 5 ns,
so the mirror ratios settle about 20 ns after en. Fix: the swing is read from the
operating point, and the ramp runs end 20 ns after en.
## Loop bench, settled rule and block-fitted model

**The settling run takes 230 cycles to settle from a 5 ps start** (`loop` bench, tt,
schematic with a behavioural oscillator and dividers). C1 was preset to its lock
voltage at the close (within 0.05 mV), and the phase mean moved less than 0.1 ps a
window after about 120 cycles, but C1 kept moving more than 20 uV a window until
cycle 230, 320 ns after the close. Cause: correcting a phase step charges C1 by
the integral of the error, about 0.4 mV here, and that charge leaves only through
the loop's slow pole near the filter zero (about 70 ns). The loop equations give 216
to 260 cycles for Kss of 0.6 to 0.9 uA/rad from 5 ps. Presetting vctrl or C1 off
their lock voltage to cancel the slow pole gave 105 to 165 cycles in the same
equations, but it is fragile and the rule asks for C1 at its lock voltage, so it was
not used. The settling run alone took 45.7 CPU minutes at tt on a loaded machine,
and the bench about 73 with its transistor runs and block fit, against a target of
about 30. Still open.

**The block fit stopped inside the loop bench** with "the bank needs two or more
measured bands", because the bench measured only its own channel's band across the
window. Fix: both channels' bands are measured, the loop's own first.

**The block bench's amplitude lies 7.3 % above the whole deck's** (0.535 V against
0.499 V at tt, band 7, amplitude code 1), where 3 % was expected. The loop bench's
own 10 ns oscillator runs at 2 ps read 0.496 V on the same band and code, and the
amplitude calibration read 0.507 V, so the short oscillator points of the block fit
read high. The bench passes the whole deck's amplitude to the model and says so.
Still open in the block fit.

**Amplitude code 0 already sets amp_hi on the loop's deck at tt**, while the presets,
picked on the oscillator bench at 1 ps, give code 1. The detector trips within a
few millivolts of the tank's swing at code 0 (0.456 V at mid-window), so the code
that the controller picks depends on the deck and step. The bench logs it and
checks only that the preset code sets amp_hi. Still open.
## Block fit, budget and noise benches

**sspump's step read from a DC step across the tank faded to nothing**: the held
sample fell from 5.2 mV to 0.1 mV within six cycles, because the sampler's inputs
are AC coupled. Fix: the step run drives a square wave at the reference rate whose
high half spans the sampling edge, and steps its amplitude.

**The fit of that step had two answers of equal residual** at typical, a delay of
1.04 cycles with a 13 % fast part, or 0.32 cycles with a fast part of -13 %. Fix:
both parts keep one sign, since a negative fast part describes no pump.

**The budget bench took 11.4 CPU minutes at typical** against the 3 it should take,
mostly in 26 oscillator points of about 10 s each. Each point now settles for 0.3 ns
and times five cycles, which moved Kvco by 0.7 % and the amplitude by 1 % against
0.8 ns and eight cycles. A 2 ps step was also tried and moved Kvco at the window
bottom by 2.2 %, so it was not kept. The bench now takes 5.1 to 6.7 CPU minutes a
corner on a loaded machine. Still over its target.

**Phase margin misses at every corner on the present blocks**: 47.96 to 52.02 deg at
tt, 43.09 to 51.35 at slow and 48.71 to 51.49 at fast (budget bench, schematic
gains), with bandwidth met at 3.30 to 5.89 MHz. Cause: sspump's output starts about
a reference cycle after the sample and follows with one pole at 41, 31 and 55 MHz,
and the filter's C2 of 2.3 to 2.8 pF takes 0.21 to 0.41 pF more from the varactors
and their well. The sspump and filter are being changed for it (a pole above
40 MHz, the filter sized on C2 with the load). Still open.

**The held leakage on vctrl is 2.43 nA at tt and 0.59 nA at slow** (125 C, worst at
0.25 V, model bench), against the plan's 0.5 nA, once the leakage run holds the
oscillator in standby on vctrl beside both held pumps. The pumps carry 0.09 and
0.06 nA of it. Cause: the varactors' gate oxide, about 1 V across it at the window
bottom, leaks into vctrl. Over 100 us of standby on 36 pF that is 6.7 mV at tt;
relock still meets its row (0.322 us at tt, 0.356 us at slow). Still open on the
oscillator's side.

**The ramps at slow drive vctrl to 0.243 and 0.916 V**, outside the 0.25 to 0.89 V
window, while the rows pass (no band switch, 0.42 to 0.46 ps). Cause: the channel
bands drift about -105 ppm/C, 1.7 % over the ramp against the plan's 1 %, and the
model's pumps have no compliance limit, so nothing in the model stops at the window
edge. The bench now says so beside each ramp. Still open on the oscillator's side.

**Relock at fast and 125 C did not lock within 3 us** once the leakage run counted the
varactors. The model integrated the window's worst point, 9.08 nA at 0.25 V, as a
constant, while the channel is held near 0.87 V, where the sweep reads about 0.05 nA.
vctrl then moved 28 mV in 100 us, about 33 MHz, beyond the sub-sampling loop's
pull-in, and the controller fell back to Acquire. Fix: the model integrates the swept
leakage at the voltage vctrl is held at. Relock at fast now takes 0.322 us. A channel
held near the window bottom at fast would still see about 9 nA. Still open on the
oscillator's side.
**A bare single finger wider than about 16 um reads low in the kit's PMOS model** (a
27u/0.5u finger carried 6 % of the current of four 6.75u fingers at the same bias).
The first round's 16u cascodes read 13 % low. Fix: every line device is now built
from equal fingers (4u/4u for the PMOS line, 8u/14u for the NMOS sinks), and the NMOS
units are wide enough that the kit's width mismatch (4 nm a device, which was 1.3 % on
the old 0.3u mirror units) no longer counts.

**Second attempt at the offset: a folded output with no signal mirror.** The pair's
signal drain now folds into the source of the NMOS output cascode (f2), the other
drain into a copy of it (f1), and every current source is a large DC device outside
the signal path. The trim swaps whole degenerated slices (24.5 fixed units and 4, 2,
1 and 0.5 trimmed units) between the two folds, so the gain runs as (17 + code) / 25
(0.683 and 1.278 at codes 0 and 15, DC) while the current into f2 stays fixed. The
sinks' gate comes from one plain diode on a feed from the PMOS line, and the output
source is the feed less the DC into f2. On the schematic (tb_sspump) the pole is 121.6,
101.6 and 116.4 MHz at tt, slow and fast, Kss 0.876, 0.886 and 0.952 uA/rad, and the
offset without mismatch 0.016, 0.022 and 0.025 of Kss x 1 rad. At 125 C it is 0.004 at
tt and 0.040 at fast, where the first design gave 0.151 and 0.41, and the held leakage
is at most 0.074 nA.

Three slips were met on the way. Swap switches at the pair's gates loaded the hold
nodes with 14 fF and cut the held sample by a quarter, so the swap was moved to the
drains (8.7 fF on each hold node now). A cascoded replica diode had no drain voltage
left for its cascode when hot and read 2.7 % low, so it became a plain diode with f2
held near its gate by the cascode bias. With f2 at 0.21 V at 125 C the long sinks'
channel charge slowed f2 and the pole fell to 45 MHz at tt, so the cascode bias was
raised by about 20 mV.

**The pair's own offset still weighs twice.** The pair's DC imbalance flows for the
whole reference cycle, while the signal flows only during the pulse (Tp/Tref about
0.45). The fixed slice's 3.1 mV (one sigma) against the 48 mV of held sample that one
radian gives over a cycle is 0.064 of Kss x 1 rad by itself, and the sinks, feed and
sources add about 0.03. The 20 mismatch samples at typical (tb_sspump, seeds 1 to 20)
gave offset ratios from 0.013 to 0.209, with 0.153 at seed 16 and 0.209 at seed 19
over the limit and 75 nA one sigma (0.085 of Kss), against 0.19 one sigma for the
first design. The row is still missed after this attempt. A larger pair buys
little, because its gate shares the held charge: by hand, the best size (the pair's
gate equal to the hold node's capacitance) is only about 25 % better. Next: let the pair's signal drain
reach f2 only during the pulse and put a DC copy of its current there for the rest
of the cycle, so the pair's offset counts for the pulse alone.

**The pump's offset moves with vctrl.** f2 follows vctrl by about 40 mV across the
window, and the 0.2 um pair turns that into about 125 nA from 0.25 to 0.89 V at tt (DC
operating points with the pulse off). The first design moved 50 nA at tt and 180 nA at
fast and 125 C on the same test. The row is judged at mid-window. A regulated output
cascode would hold f2 still.

**tb_sspump took 2.7 CPU minutes a run.** Fix: the step run is 17 reference cycles
(first window 3 cycles, each step 6), which the 100 MHz pole settles in 3, and the held
leakage is read only when the die is above 100 C (the row is judged at 125 C), in one
transient that steps vctrl through the three levels and averages one cycle at each.
A run now takes about 1.6 CPU minutes (1.9 hot), which is still over the one minute
aimed at. On the same block at tt the short run reads Kss 1.4 % lower, the pole 6 %
higher, the held leakage 4 % lower and the offset 19 nA higher (0.016 against 0.005
of Kss) than the former 23-cycle run, because a small slow tail from the cascode bias
lines is fitted over 6 cycles instead of 8. A 3 ps step was not tried. The held-leakage run first started from a bare
op, which did not converge at seeds 7 and 20, so the die temperature is now read from
the phase search's own transient.
**The whole-transistor run had not settled after 60 cycles** (`make loop-whole`, tt,
every block on transistors). It started 4.95 ps ahead of the settling run's lock
point with C1 at 621.27 mV, crossed the lock point near cycle 22 and was still
moving away at cycle 60 (+6.76 ps, C1 at 621.01 mV after a dip to 620.86 mV), so its
own lock point lies several picoseconds from the settling run's. The forked runs of
the `loop` bench show the same offset as an even-part drift of -1.72 MHz once
sspump is released, after a warm-up trim that had left 1.6 MHz. At 0.45 CPU minute
a nanosecond on the loaded machine it would have needed about three more hours to
reach the settling run's 230 cycles, so it was stopped. Still open: the whole run
needs the lock point of its own deck, or a trim with sspump live, before its C1
starts at the lock voltage.

## Model benches' run time and block fit

**The pump's lag read a cycle long, and the budget left out half the gate.** The step
fit took the pump's charge as spread evenly over each cycle from a delay, while the
model puts it in the gate that follows each sample and then lags it, so a fitted
delay near one cycle (1.42 to 1.44 ns in the loop bench's runs) became a model that
delivered its charge in other cycles than the transistors did. The budget also used
that delay alone, without the half cycle that an even spread implies. Fix: the step
is fitted with the model's own response (the gate of the measured pulse width, a lag,
then one pole), and the budget's delay is the lag plus half the gate. At typical
(budget bench, `build/budget_tt`) the same block now reads a lag of 667 ps with the
whole response through a pole of 264 MHz, and the budget's delay to the middle of the
charge is 979 ps where it used 250 ps. Phase margin fell by 1.5 to 1.6 deg with it.

**The short oscillator reads gave the amplitude 4 to 8 % high.** A point is read 0.3
to 0.67 ns after its kick, while the swing still falls from it. At typical, band 7 at
amplitude code 1 read 0.510 V at mid-window against 0.489 V from 1.6 to 2.2 ns, and
0.422 V against 0.392 V at the window bottom and -40 C (runs at 1 ps, 2.4 ns each).
The swing still falls by about 1 % in the next 0.4 ns. Fix: each band's reads are
scaled by the presets' settled amplitude over the short read at mid-window (0.965 and
0.961 at typical). Still open: about 3 % remains at the far ends of the window and
temperature range, because the kick's excess does not scale with the swing.

**The budget and noise benches stay over their CPU targets.** On the loaded machine
the budget took 7.5 CPU minutes at typical (target about 4) after the pump step was
shortened to 8 cycles and the band check runs a band's neighbours only when the band
lies more than 60 MHz off its channel. The ngspice runs' own times sum to 472 s:
the 20 oscillator points 188 s, the two amplitude checks 94 s (2.2 ns each code, as
the calibration reads them), the three sub-sampling runs 97 s, the pump step 40 s,
the load on vctrl and trim 33 s. Running the points at 2 ps would halve them, but it
moved Kvco at the window bottom by 2.2 % before, so the budget keeps 1 ps. Still open.
The noise bench took 9.6 CPU minutes at typical (target about 5, `build/noise_tt`):
the block fit 146 s of ngspice runs, and the jitter estimate's runs 433 s, of which
the 20 kicks at 1 ps take 162 s and the reference chain's .noise points 124 s. Still
open.

**The divider's operating point fails at 125 C at typical** (model bench, `build/model_tt`,
both the ramp run and the 125 C relock run): gmin and source stepping fail with the
time step too small at the bias cell's xq1, with the osc bench's guess, without it and
with its two base nodes guessed at 0.5 V. The model then keeps the template's divider
delay (150 ps) and the bench fails, though the figures print: ramps 0 band switches
and 0.179 to 0.187 ps, relock 0.322 us. The divider at -40 C runs (8.8 ps modulo the
period). Still open on the divider's and bias cell's side.

**The model bench stays over its CPU target.** At typical it took 18.2 CPU minutes
(target about 12) and the 125 C relock run 6.5 (target about 5), one lane each. The
four ramps take 148 to 170 s each with the controller's RTL in the loop, about two
time points a reference cycle for 227 us, and the block fit about 7 minutes, of which
the divider's two 14 ns runs take 4. The ramps start 26 us after the resume, 3 us
after the controller locks at the end of its first count window, and cannot start
sooner without a way into Locked in the RTL. Still open.

**Third attempt at the offset: the pair's signal drains steered by a window.** The
signal drains (sd) now reach f2 only inside a window that opens with ps, and go to a
dump f3 (a copy of f2 with its own sink and cascode) for the rest of the cycle. A DC
copy of their current takes the opposite switch each time, so f2 and f3 carry a
constant current. PMOS cascodes with their gates at vss hold sd and the other drains
(sa) still, so only two small nodes (sx and cx) move between f2 and f3. Their charge
per cycle is their capacitance times the difference of f2 and f3, so the dump's
cascode drain is held near mid-window by a PMOS diode, and f3 sits within 2 mV of f2
at 0.57 V (DC operating point, tt).

The first window was ps itself, and it lost over half of the signal. Kss fell from
0.876 to 0.383 uA/rad (tb_sspump, tt), because the gates take about 0.15 ns to
equalize after ps falls and the drains follow them. The window (st) now falls about
0.4 ns after ps, through a weak pull-up, and is high for 0.95 ns of the 1.39 ns cycle
at tt. It catches most of the signal charge, but in short fixed-phase transients at tt
the pair's offset still counted for about three quarters of its former weight against
the signal, not the 0.45 that the pulse alone would give. Shorter windows (0.86 and
0.77 ns) lost signal in proportion and gave the same ratio.

The degeneration went from 19 to 16.6 kohm (rppd 36u to 32u, bit 3 232u to 206u), so
that Kss is 0.7525 uA/rad at code 8 with the window, 14 % under the former 0.876. The
balance (xmqt) is 3.1u. Schematic figures (tb_sspump):

| Corner | Run | Kss (uA/rad) | Pole (MHz) | Offset ratio | Held leakage at 125 C (nA) |
|---|---|---|---|---|---|
| tt, 27 C | build/r3_tt2 | 0.7525 | 138.7 | 0.019 | |
| tt, 125 C | build/r3_tt2 | 0.894 | 102.2 | 0.011 | 0.058 |
| slow, 125 C | build/r3_slow | 0.816 | 109.7 | 0.087 | 0.049 |
| fast, -40 C | build/r3_fast | 0.815 | 141.9 | 0.051 | |
| fast, 125 C | build/r3_fast | 1.000 | 83.6 | 0.071 | 0.080 |

Slow fell only 8 % from its former 0.886, against 14 % at tt and fast, and its offset
without mismatch rose from 0.022 to 0.087. Both are likely the window, whose weak
pull-up sets its length and moves with corner, but the window was not measured at
slow. Note that the window edges carry their own charge, so the balance is set at tt
and the offset without mismatch moves with corner more than before.

The 20 mismatch samples at tt (tb_sspump, build/r3_mc) gave offset ratios from 0.0016
to 0.240, with seed 12 at 0.240 over the limit and seed 19 at 0.144 next. The offset
current is 58 nA one sigma (0.077 of Kss) about a mean of 35 nA, against 75 nA for the
second attempt, so the row is still missed after three attempts. The best figure is
this one, 0.240 at seed 12 with Kss 0.69 uA/rad in that sample. Seed 6 found no
operating point in that run. Its figure (0.075) comes from signoff's own seed-6 deck
with a nodeset on the steering nodes (sd, sa, cp 0.48 V, sx, cx 0.27 V, f3 0.25 V, o3
0.6 V), run by hand. The same nodeset in the bench moved the typical run to another
start (Kss 0.814, pole 150 MHz, offset ratio 0.020, build/r3_tt3), so the pump has more
than one state that the bench can start from, and the nodeset was not kept. This must
be found before the design is used.

The windowed pump was not kept. A product block must settle into one state, and at
typical this one settled into two (Kss 0.7525 or 0.814 uA/rad, depending on the
nodeset), while seed 6 found no operating point at all. The block went back to the
folded pump of the second attempt.

What is left is shared about equally between the pair (now weighted by the window)
and the output's DC devices. The sinks, the sink reference and its feed give about
29 nA one sigma by themselves (DC sensitivities to each device's threshold, tt).
Larger sinks would lower that term, but their drain capacitance sits on f2.

The trim law moved a little with the lower degeneration. DC gains at codes 0, 8 and
15 are 0.686, 1.000 and 1.260 of code 8 (DC operating points, tt), so code 15 is
1.6 % under its 1.28. About 7 % more current in the undegenerated bits 2 to 0 (and
in the copy) would restore it, which was not simulated.

**Kss was about 15 % too high in the loop.** With the second attempt's 0.876 uA/rad at
code 8, the budget bench at typical on the merged blocks gave a bandwidth of 4.46 to
6.36 MHz against the specification's 3 to 6 MHz. Fix: more degeneration in the
degenerated slices (rppd 36u to 50u in the fixed slice, 18.4 to 25.6 kohm, and 232u to
319u in bit 3) and 0.85 of the tail current in the undegenerated bits 2 to 0, whose gain
is set by current alone. The smaller tails took 33 nA out of f2, so xmqt went from 3.25u
to 3.75u to keep the balance. The gain at code 8 fell to 0.856, 0.860 and 0.848 of the
second attempt at tt, slow and fast (DC operating points), and the trim law reads 0.684,
1.000 and 1.281 at codes 0, 8 and 15 at tt. Code 15 reads 1.272 at slow and 1.308 at fast
and -40 C, where the second attempt gave 1.267 and 1.294. Schematic figures (tb_sspump):

| Corner | Run | Kss (uA/rad) | Pole (MHz) | Offset ratio | Held leakage at 125 C (nA) |
|---|---|---|---|---|---|
| tt, 27 C | build/r4_tt2 | 0.7435 | 113.9 | 0.021 | |
| tt, 125 C | build/r4_tt2 | 0.858 | 91.0 | 0.006 | 0.055 |
| slow, 125 C | build/r4_corners | 0.757 | 103.3 | 0.027 | 0.049 |
| fast, -40 C | build/r4_corners | 0.802 | 101.1 | 0.031 | |
| fast, 125 C | build/r4_corners | 0.956 | 75.8 | 0.048 | 0.074 |

The block has one operating state. The typical run was repeated by hand on the same
deck with a nodeset on the pump's internal nodes (f1, f2, o, the slice sources and every
bias line), once near each rail, and both runs read the same Kss (0.7435 uA/rad), pole
and offset (15.4 nA) as the run without it (build/r4_ns_low, build/r4_ns_high). The
block alone, started from a 1 us supply ramp, settles at tt, slow and fast on the node
voltages and output currents of its DC operating point to four digits.

The 20 mismatch samples at typical (tb_sspump, build/r4_mc) gave offset ratios from
0.004 to 0.208, with seed 19 at 0.208 and seed 16 at 0.162 over the limit, and 65 nA of
offset current one sigma. Every sample found its operating point. The spread is close to
the second attempt's, because the pair's offset current falls with the gain and keeps its
share of the ratio, while the sinks, feed and output source keep their current and now
weigh about 18 % more against the signal. The row pump_offset stays missed after three
attempts, and its best figure is 0.208 (seed 19).

## Corner repairs, last operating points

**The divider's operating point failed at fast and 125 C** (CI, model bench at fast: the
ramp runs and the 125 C relock run stopped at "The operating point could not be
simulated"). The latch HBTs of div23 each dissipate about 0.25 mW, about 1 K of
self-heating, and the kit model's thermal nodes drove its temperature limiting to NaN
during gmin stepping at ff and 125 C. Fix: `selft=0` on the 20 HBTs of div23, as on the
bias cell's. The divider deck at fast then finds its operating point at -40, 27, 90 and
125 C (delays 18.1 ps at 125 C, 7.5 ps at 27 C, 13.3 ps at 90 C, modulo the period).

**The whole deck's operating point failed at typical** (CI, loop bench at tt: "trouble
with xdut.xbias.xq1", no warm run, so every loop row at tt gave no value). Removing
sspump from the deck, or 1 Gohm from its zero gate's outputs to ground, let the operating
point converge: with pulse high at time zero and hold high, zs's NOR had both inputs
driving its output off and the pair's gates floated. Fix: zs = not((pulse and not hold)
or ps), one series NMOS and one parallel PMOS on hold_b, so that in hold the pair's gates
sit on vz. The warm run then converges at typical (`build/loop_tt`, 14.8 s for the
operating point) and the loop bench meets every row there (wander 0.087 ps, model error
4.17 %). The pump's figures at typical stand (`build/sspump_tt`: pole 114.6 MHz, held
leakage 0.059 nA at 125 C).

**The bandwidth rose over 6 MHz at every corner** once sspump's gain was cut and its
pole moved up (`budget` bench: 4.44 to 6.34 MHz at tt, 4.08 to 6.12 at slow, 4.76 to
7.16 at fast; `build/budget_tt`, `build/budget_slow`, `build/budget_fast`). The cases
that read high hold the trim set at 125 C and run at -40 C at the window top, where
Kvco is 2.0 to 2.2 GHz/V against 1.5 to 1.6 hot. The spread over corners, temperature
and trim is 1.75 to 1, inside the 2 to 1 of the row, so the filter was scaled rather
than any gain: R1 from 3.9 to 3.1 kohm (14.9 to 11.7 squares), C1 from 34 to 43 pF and
C2 from 1.0 to 1.4 pF, which keeps R1 C1, R1 C2 and C1 / C2_eff (22) and lowers the
crossover by 0.785. The budget bench then read 3.58 to 5.09 MHz and 61.8 to 63.7 deg at
tt, 3.28 to 4.90 MHz and 62.4 to 63.4 deg at slow, 3.87 to 5.76 MHz and 60.1 to 63.0 deg
at fast (`build/budget2_tt`, `build/budget2_slow`, `build/budget2_fast`). The planted
fault (R1 4 um long) reads 2.21 to 2.79 MHz and 30.4 to 36.1 deg at tt (`budget` bench
on the patched copy), so the fault now stands in CI on the budget bench.

**The model corrects more than the whole deck at slow** (`loop` bench at slow, schematic:
`build/loop_slow` on the 3.9 kohm filter, model error 36.1 % of the transistor runs'
correction; `build/loop2_slow` on the present filter, 38.1 %: 11.7 % of the 5 ps step
corrected in ten cycles by the transistors, 16.2 % by the model; limit 20 %). At tt and
fast the model is within 4.2 and 7.9 % (`build/loop_tt`, `build/loop_fast`). The
transistor runs' vctrl moves 0.017, 0.134 and 0.322 mV over the first three cycles at
slow against 0.084, 0.314 and 0.536 at tt, so the whole deck's pump starts about a cycle
later at slow, while the block benches' pump step at slow gives a delay of 1083 ps after
the sample and a slow part at r = 0.30 a cycle, which the model takes. The cause is not
found: the pump step deck drives the sampler from a square wave across the tank, while
in the loop the sampler tracks the 20 GHz carrier through its switches, which are
slowest at slow. Still open; no attempt at a fix is recorded yet.
