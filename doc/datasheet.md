# Jersamp datasheet

Jersamp is a 20 GHz sub-sampling PLL on IHP SG13G2 for the LO of a 60 GHz
transceiver. It locks an HBT LC oscillator to a 720 MHz reference at ratio 27
(19.44 GHz) or 28 (20.16 GHz). The chip's tripler turns these into the 58.32 and
60.48 GHz channels.

Every figure on this page comes from schematic (transistor) simulation in ngspice
with the kit's models, junction areas and estimated wire loads, and names the
bench and corner that made it. No block is drawn yet, so nothing here is
extracted. The controller's RTL and its bench are described in `doc/controller.md`.

## Operation

The reference buffer squares the 720 MHz reference. While ref_out is high the
pulser's samp output holds the sampler in track, so the sampler's hold
capacitors follow the tank through their coupling capacitors. At the falling
edge of ref_out the sampler holds, and for the rest of the low half, less a guard
at each end, pulse gates the sub-sampling pump. The pump turns the held
differential voltage into a current into vctrl, so the oscillator's phase at the
sampling instant is compared directly with the reference, with a gain Kss
(amperes per radian of oscillator phase) that does not depend on N.

The frequency path divides the tank by N = 16 + P in four HBT CML 2/3 cells and
compares div_out with ref_out in a PFD whose up and dn outputs only reach fpump
beyond a designed dead zone. It pulls the oscillator onto the right harmonic
and is then held. In Locked the controller realigns the divider by single
oscillator-cycle steps when act reports events, with fpump held.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| ref_in | in | CMOS, AC coupled | 720 MHz reference |
| out_p, out_n | out | differential, AC coupled | LO to the tripler |
| band0..band3 | in | vdd | oscillator band code, 0 is lowest |
| amp0..amp2 | in | vdd | oscillator tail current code, set in Search from amp_hi |
| p0..p3 | in | vdd | divider P, N = 16 + P (11 for 27, 12 for 28) |
| trim0..trim3 | in | vdd | sspump gain (17 + code)/25, code 8 nominal, 4 % a step |
| step, step_dir | in | vdd | one divider cycle of N + 1 (step_dir high) or N - 1 per rising edge of step |
| osc_en | in | vdd | oscillator, buffer, pulser and bias HBT outputs on |
| div_en, div_rst | in | vdd | divider and PFD on; divider held in restart, released on a reference edge |
| ss_hold, ff_hold | in | vdd | isolate sspump or fpump from vctrl |
| preset0, preset1 | in | vdd | fpump preset: 01 mid-window, 10 mid - vdd/8, 11 mid + vdd/8, 00 off |
| act_clr | in | vdd | clears act |
| act | out | vdd | sticky flag of any fpump event |
| early | out | vdd | div_out was high at the reference edge |
| amp_hi | out | vdd | oscillator amplitude above the detector's threshold |
| clk90 | out | vdd | reference / 8, the controller's clock |
| div_out | out | vdd | divided clock |
| vcc | supply | 1.5 V ± 5 % | HBT circuits |
| vdd | supply | 1.2 V ± 5 % | CMOS circuits |
| vss | supply | 0 V | |

## Modes

| Mode | Oscillator, divider | sspump | fpump | Codes |
|---|---|---|---|---|
| Standby | off | held | held | band, amplitude, trim and alignment kept |
| Search | on | held | held, vctrl preset | band, then amplitude, then trim set |
| Acquire | on | live | live | fixed |
| Locked | on | live | held | fixed, divider realigned by steps |

The controller that sequences these modes is described in `doc/controller.md`.

## Blocks

| Block | Design |
|---|---|
| refbuf | self-biased inverter on an AC-coupled input, then a taper |
| pulser | samp, samp_b and pulse from ref_out, pulse timed from the reference half period |
| sampler | differential lv NMOS track-and-hold through cap_cmim, dummy switch on samp_b |
| sspump | transconductor on the held sample, gated at its input by pulse, constant gm·R1 from the bias cell |
| pfd | hand-sized flip-flops with a C-element reset, dead zone set by a delayed copy of the leading output, sticky act latch, early flip-flop |
| fpump | 50 uA current-steering pump, guarded hold switch, rppd preset ladder |
| filter | rppd R1 3.1 kohm in series with cap_cmim C1 43 pF, shunt cap_cmim C2 1.4 pF; with the varactors' load and well on vctrl, C1 is 22 times the shunt capacitance |
| vco | npn13G2 cross-coupled pair, 4-bit binary cap_cmim bank on AC-coupled lv NMOS switches, AC-coupled lv NMOS varactors in four segments about 0.18 V apart, their taps fed from the flat HBT current, each gate length with a diode of its own, in an isolated well |
| coil | pi model, 0.25 nH × lcoil, Q = 10 at 20 GHz, centre tap on vcc |
| oscbuf | emitter followers, AC coupled into the tripler's input |
| div23, divider | emitter followers from the tank, four HBT CML 2/3 cells over AC-coupled NMOS clock switches, CML-to-CMOS output, ref-timed restart and step logic |
| bias | constant-gm cell on rppd with start-up for the CMOS blocks; an HBT reference of VBE/R1 plus VT ln 8/R2 on rppd, always on, for vco, oscbuf, ampdet and the divider (with a PTAT share) |
| ampdet | HBT peak detector against a replica threshold, folded-cascode comparator |
| clkdiv8 | three single-clock toggle flip-flops in a ripple chain |
