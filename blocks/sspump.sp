* Sub-sampling charge pump
.subckt sspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias vdd vss

* control inverters
* 0.6u/1.2u for pulse_b, which drives both gating gates; the static ones are minimum
xmi1n pulse_b pulse vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi1p pulse_b pulse vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmi2n hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2p hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi3n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi4n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi4p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi5n trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi5p trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi6n trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi6p trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* connect, ps = pulse and not hold
* 0.3u/1.2u NOR: sized for the two 0.3u switch gates it drives
xmc1n ps pulse_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc2n ps hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc1p nc1 hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmc2p ps pulse_b nc1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* equalize, zs = not pulse and not ps
* zs falls one gate after pulse rises and rises one gate after ps falls, so the
* two never overlap. Same sizes as the connect NOR.
xmz1n zs pulse vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmz2n zs ps vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmz1p nz1 pulse vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz2p zs ps nz1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* 2 fF loads damp the gate-drain kick on the two light switch lines
xcps ps vss cap_cmim w=1.15u l=1.15u
xczs zs vss cap_cmim w=1.15u l=1.15u

* input gating
* The pair sees the held sample only while ps is high and vz on both gates otherwise, so
* the charge per cycle is gm * vs * Tp whatever the speed of the mirrors. Minimum
* switches keep the charge taken from the 7.9 fF hold node small.
xmcp gp ps vs_p vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcn gn ps vs_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmzp gp zs vz vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmzn gn zs vz vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias from ibias_ss
* 20u/2u diode, the unit of the bias cell's core
xmdi ibias ibias vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 5 uA into the PMOS line
xmmi pl ibias vss vss sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* PMOS line, 32 units of 1u/2u at 0.16 uA; the 16u cascode matches the unit drains
* to the output sources
xmpl plk pl vdd vdd sg13_lv_pmos w=1u l=2u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmplc pl vcp plk vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* degenerated PMOS pair, 2 to 4 uA a side
* A PMOS pair takes the 0.2 V hold level with 0.4 V left for its tail at 1.14 V.
* 16 units a tail
xmt1 t1 pl vdd vdd sg13_lv_pmos w=1u l=2u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 t2 pl vdd vdd sg13_lv_pmos w=1u l=2u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The tail cascodes hold the tail drains at the output sources' level, so the tails
* carry exactly the current that the fixed output source expects. Uncascoded, their
* extra 0.2 V of drain voltage put 1.5 % more current in the pair and 45 nA of offset.
xmt1c s1 vcp t1 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmt2c s2 vcp t2 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 2u/0.2u: 4.9 mV of offset against about 0.13 V of held signal, for 1.2 fF of gate.
* The extra gm makes up the charge that the larger gate shares with the hold node.
xmp1 d1 gp s1 vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 d2 gn s2 vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 49 kohm and the pair's own 1/gm, from the constant-gm bias, set the gain, so gm tracks R1;
* it puts Kss near 0.75 uA/rad at trim code 8 on the oscillator's calibrated amplitude
xrd s1 s2 vss rppd w=0.5u l=93u
* cascoded diode loads, 16 units; d1 only balances the pair
* The diode node sits inside the loop, and its pole scales as 1/L^2 at a fixed
* inversion level. 0.3u/1u units put it near 63 MHz at typical and 51 MHz at slow
* for a step held at the input, where 1.5 um units gave 35 and 28 MHz and cost the
* loop 6 to 11 deg of margin.
xmd1 d1k d1 vss vss sg13_lv_nmos w=0.3u l=1u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1c d1 vcn d1k vss sg13_lv_nmos w=0.25u l=1u m=16 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmd2 d2k d2 vss vss sg13_lv_nmos w=0.3u l=1u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd2c d2 vcn d2k vss sg13_lv_nmos w=0.25u l=1u m=16 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* output, sink of I2 against a fixed source of It / 2
* 17 units fixed and 1, 2, 4 and 8 on trim0 to trim3, so the gain runs as (17 + code) / 25:
* 0.68 at code 0, 1.00 at code 8 and 1.28 at code 15, 4 % of the code-8 gain a step
* Each NMOS group has its own cascode of one 0.25u/1u unit per mirror unit, as the
* diode has, so every group's drains sit at the diode's own d2k whatever the code.
xmkf kf d2 vss vss sg13_lv_nmos w=0.3u l=1u m=17 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkfc o vcn kf vss sg13_lv_nmos w=0.25u l=1u m=17 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmk0 k0 g0 vss vss sg13_lv_nmos w=0.3u l=1u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk0c o c0 k0 vss sg13_lv_nmos w=0.25u l=1u m=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmk1 k1 g1 vss vss sg13_lv_nmos w=0.3u l=1u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1c o c1 k1 vss sg13_lv_nmos w=0.25u l=1u m=2 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmk2 k2 g2 vss vss sg13_lv_nmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2c o c2 k2 vss sg13_lv_nmos w=0.25u l=1u m=4 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmk3 k3 g3 vss vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk3c o c3 k3 vss sg13_lv_nmos w=0.25u l=1u m=8 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmqf kp pl vdd vdd sg13_lv_pmos w=1u l=2u m=17 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq0 kp h0 vdd vdd sg13_lv_pmos w=1u l=2u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq1 kp h1 vdd vdd sg13_lv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq2 kp h2 vdd vdd sg13_lv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq3 kp h3 vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim gate switches
* The trimmed units are switched at the gate, which leaves no series drop in their
* sources (a few mV there moves a weak-inversion unit by 10%) and parks the unused
* units at zero gate drive, where the long units leak under a nA even fast and hot.
* An unused NMOS group also has its cascode gate at vss and its drains held at vcn, so
* the cascode sits below threshold instead of leaking from vctrl, and no node floats.
* Minimum switches: they carry no current.
xsg0 g0 trim0 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsc0 c0 trim0 vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsz0 g0 trim0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsd0 c0 trim0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsk0 k0 trim0_b vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg1 g1 trim1 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsc1 c1 trim1 vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsz1 g1 trim1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsd1 c1 trim1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsk1 k1 trim1_b vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg2 g2 trim2 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsc2 c2 trim2 vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsz2 g2 trim2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsd2 c2 trim2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsk2 k2 trim2_b vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg3 g3 trim3 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsc3 c3 trim3 vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsz3 g3 trim3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsd3 c3 trim3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsk3 k3 trim3_b vcn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh0 h0 trim0_b pl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu0 h0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsh1 h1 trim1_b pl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu1 h1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsh2 h2 trim2_b pl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu2 h2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsh3 h3 trim3_b pl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu3 h3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output cascode, PMOS side
* The cascodes hold the unit drains still while vctrl crosses the window, so the lock
* point does not walk with vctrl. Sized for 5 uA, all 32 units at code 15.
xmqc o vcp kp vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* low-voltage cascode bias
* Long, starved 0.3u/8u diodes at 0.3 uA sit about 0.12 V above the cascodes' own
* V_GS, which leaves the unit devices that much drain voltage and keeps 0.25 V
* compliance. The NMOS units get 0.11 V, clear of the weak-inversion knee, so the
* output cascode's lower V_GS at a high vctrl moves their current little.
xmvn vcn pl vdd vdd sg13_lv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvnd vcn vcn vss vss sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmvp vcp ibias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmvpd vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* guarded hold switch
* In hold the pump side is parked at vg (vdd / 2), so both halves of the switch sit
* 0.25 V or more below threshold across the whole control window. The 0.5 um length
* cuts what is left of the subthreshold leakage; the guard switches are minimum.
xmon o hold_b vctrl vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmop o hold vctrl vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmgn o hold vg vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgp o hold_b vg vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reference ladder, 400 kohm: vg at vdd / 2, vz at vdd / 6, the sampler's held level
xrg1 vdd vg vss rppd w=0.5u l=384u
xrg2 vg vz vss rppd w=0.5u l=256u
xrg3 vz vss vss rppd w=0.5u l=128u
.ends sspump
