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

* degenerated PMOS pair, 2.5 uA a side
* A PMOS pair takes the 0.3 V hold level with 0.3 V left for its tail at 1.14 V.
* 16 units a tail
xmt1 s1 pl vdd vdd sg13_lv_pmos w=1u l=2u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 s2 pl vdd vdd sg13_lv_pmos w=1u l=2u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/0.15u keeps the gate near 1.5 fF against the 8 fF hold capacitor
xmp1 d1 gp s1 vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 d2 gn s2 vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 80 kohm sets half of 1/gm and the pair's constant-gm bias the rest, so gm tracks R1
xrd s1 s2 vss rppd w=0.5u l=154u
* cascoded diode loads, 16 units of 0.5u/1u, so the mirror input sits at the same
* drain voltage as the output units; d1 only balances the pair
xmd1 d1k d1 vss vss sg13_lv_nmos w=0.5u l=1u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd1c d1 vcn d1k vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd2 d2k d2 vss vss sg13_lv_nmos w=0.5u l=1u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2c d2 vcn d2k vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output, sink of I2 against a fixed source of It / 2
* 12 units fixed, 2 on trim0, 4 on trim1, so gm scales as (6 + code) / 8
xmk6 kc d2 vss vss sg13_lv_nmos w=0.5u l=1u m=12 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk1 kc g0 vss vss sg13_lv_nmos w=0.5u l=1u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk2 kc g1 vss vss sg13_lv_nmos w=0.5u l=1u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq6 kp pl vdd vdd sg13_lv_pmos w=1u l=2u m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq1 kp h0 vdd vdd sg13_lv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq2 kp h1 vdd vdd sg13_lv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim gate switches
* The trimmed units are switched at the gate, which leaves no series drop in their
* sources (a few mV there moves a weak-inversion unit by 10%) and parks the unused
* units at zero gate drive, where the long units leak under a nA even fast and hot.
* Minimum switches: they carry no current.
xsg0 g0 trim0 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsz0 g0 trim0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg1 g1 trim1 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsz1 g1 trim1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh0 h0 trim0_b pl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu0 h0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsh1 h1 trim1_b pl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu1 h1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output cascodes
* They hold the unit drains still while vctrl crosses the window, so the lock point
* does not walk with vctrl. Sized for 2.5 uA at 0.1 V of drain headroom.
xmkc o vcn kc vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqc o vcp kp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* low-voltage cascode bias
* Long, starved diodes (0.3u/8u at 0.3 uA) sit about 0.12 V above the cascodes' own
* V_GS, which leaves the unit devices that much drain voltage and keeps 0.25 V
* compliance. Fast and hot, d2 falls to 0.15 V and squeezes its cascode out of
* saturation; the pump then sinks about 0.37 uA at zero input.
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
* reference ladder, 4 x 100 kohm: vg at vdd / 2, vz at vdd / 4 near the hold level
xrg1 vdd vu vss rppd w=0.5u l=192u
xrg2 vu vg vss rppd w=0.5u l=192u
xrg3 vg vz vss rppd w=0.5u l=192u
xrg4 vz vss vss rppd w=0.5u l=192u
.ends sspump
