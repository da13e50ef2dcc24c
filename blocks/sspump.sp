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

* equalize, zs = not ((pulse and not hold) or ps)
* zs falls one gate after pulse rises and rises one gate after ps falls, so the
* two never overlap. In hold zs stays high whatever pulse does, so the pair's gates
* sit on vz and never float (with both lines low they had no DC path, and the whole
* IP's operating point failed when it started with pulse high).
* 0.6u: the two series devices pull down as the former single 0.3u one
xmz1n zs pulse nzn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmz3n nzn hold_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmz2n zs ps vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pull-up as the connect NOR, with hold's path beside pulse's
xmz1p nz1 pulse vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz3p nz1 hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz2p zs ps nz1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* 2 fF loads damp the gate-drain kick on the two light switch lines
xcps ps vss cap_cmim w=1.15u l=1.15u
xczs zs vss cap_cmim w=1.15u l=1.15u

* input gating
* The pair sees the held sample only while ps is high and vz on both gates otherwise, so
* the charge per cycle is gm * vs * Tp. Minimum switches keep the charge taken from
* the 7.9 fF hold node small.
xmcp gp ps vs_p vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcn gn ps vs_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmzp gp zs vz vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmzn gn zs vz vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u


* bias from ibias_ss
* Every PMOS line device is built from 4u/4u fingers and every NMOS sink from 8u/14u
* fingers, so the line ratios hold exactly. Single fingers wider than about 16u read
* several percent low in this model.
xmdi ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
* about 4.5 uA into the PMOS line, 0.28 uA a finger
xmmi pl ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpl plk pl vdd vdd sg13_lv_pmos w=64u l=4u ng=16 as=12.16p ad=12.16p ps=70.08u pd=70.08u
xmplc pl vcp plk vdd sg13_lv_pmos w=16u l=0.5u ng=16 as=3.04p ad=3.04p ps=22.08u pd=22.08u

* pair slices
* The pump's gain is split into degenerated slices whose drains fold into f2, the low
* node of the output cascode. No mirror carries the signal, so the only node in its
* path is f2, and the offset is set by the pair and by large DC sources.
* fixed slice, 24.5 of the 25 units at code 8
* 5u/0.2u: 3.1 mV of pair offset for about 5 fF on the hold nodes
* 26 kohm with the pair's own 1/gm puts Kss near 0.75 uA/rad at code 8, and the
* constant-gm bias keeps gm * R1 fixed.
xmtfa tfa pl vdd vdd sg13_lv_pmos w=48u l=4u ng=12 as=9.12p ad=9.12p ps=52.56u pd=52.56u
xmtfb tfb pl vdd vdd sg13_lv_pmos w=48u l=4u ng=12 as=9.12p ad=9.12p ps=52.56u pd=52.56u
xmtfac sfa vcp tfa vdd sg13_lv_pmos w=12u l=0.5u ng=12 as=2.28p ad=2.28p ps=16.56u pd=16.56u
xmtfbc sfb vcp tfb vdd sg13_lv_pmos w=12u l=0.5u ng=12 as=2.28p ad=2.28p ps=16.56u pd=16.56u
xmpfa f1 gn sfa vdd sg13_lv_pmos w=5u l=0.2u ng=2 as=0.95p ad=0.95p ps=5.76u pd=5.76u
xmpfb f2 gp sfb vdd sg13_lv_pmos w=5u l=0.2u ng=2 as=0.95p ad=0.95p ps=5.76u pd=5.76u
xrf sfa sfb vss rppd w=0.5u l=50u

* bit 3 slice, 4 units, a sixth of the fixed slice's current and six times its resistor
xmt3a t3a pl vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmt3b t3b pl vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmt3ac s3a vcp t3a vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmt3bc s3b vcp t3b vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmp3a da3 gn s3a vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp3b db3 gp s3b vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xr3 s3a s3b vss rppd w=0.5u l=319u

* bits 2 to 0, 2, 1 and 0.5 units
* These slices are undegenerated pairs on one tail, set by current alone. They compress
* at large steps, but together they carry a seventh of the gain. Their tails are sized
* for 2, 1 and 0.5 units at the degenerated slices' gain, so scale them with any change
* of the degeneration to keep the trim law.
xmt2 t2 pl vdd vdd sg13_lv_pmos w=3.06u l=4u as=1.0404p ad=1.0404p ps=6.8u pd=6.8u
xmt2c s2 vcp t2 vdd sg13_lv_pmos w=0.765u l=0.5u as=0.2601p ad=0.2601p ps=2.21u pd=2.21u
xmp2a da2 gn s2 vdd sg13_lv_pmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp2b db2 gp s2 vdd sg13_lv_pmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmt1 t1 pl vdd vdd sg13_lv_pmos w=1.53u l=4u as=0.5202p ad=0.5202p ps=3.74u pd=3.74u
xmt1c s1 vcp t1 vdd sg13_lv_pmos w=0.385u l=0.5u as=0.1309p ad=0.1309p ps=1.45u pd=1.45u
xmp1a da1 gn s1 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1b db1 gp s1 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt0 t0 pl vdd vdd sg13_lv_pmos w=0.765u l=4u as=0.2601p ad=0.2601p ps=2.21u pd=2.21u
xmt0c s0 vcp t0 vdd sg13_lv_pmos w=0.19u l=0.5u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xmp0a da0 gn s0 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp0b db0 gp s0 vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim swaps
* A trimmed slice adds its units with its bit set and subtracts them with it clear, so
* the gain runs as (17 + code) / 25 while the DC current into f2 and the load on the
* hold nodes stay the same at every code. The swap is at the drains, where the
* switches carry a few tens of nA and add nothing to the hold nodes.
xsb02 db0 trim0 f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa01 da0 trim0 f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb01 db0 trim0_b f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa02 da0 trim0_b f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb12 db1 trim1 f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa11 da1 trim1 f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb11 db1 trim1_b f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa12 da1 trim1_b f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb22 db2 trim2 f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa21 da2 trim2 f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb21 db2 trim2_b f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa22 da2 trim2_b f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb32 db3 trim3 f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa31 da3 trim3 f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb31 db3 trim3_b f1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa32 da3 trim3_b f2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* folds
* The sinks take the pair's DC and the output's standing current of 3.3 uA. 560 um2
* each holds their mismatch near 0.4 % in weak inversion. f1 is a copy of f2 that
* dumps the other side, so both pair drains sit at the same voltage.
xmsk2 f2 vsk vss vss sg13_lv_nmos w=40u l=14u ng=5 as=9.12p ad=9.12p ps=50.28u pd=50.28u
xmsk1 f1 vsk vss vss sg13_lv_nmos w=40u l=14u ng=5 as=9.12p ad=9.12p ps=50.28u pd=50.28u
xmcs2 o vcn f2 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u
xmcs1 vdd vcn f1 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u

* sink reference, one sink carrying the feed
* A plain diode, not a cascoded one, because the sinks' gate is too low to leave a
* cascode any drain voltage when hot. The cascode bias puts f2 near vsk instead.
xmfd fdk pl vdd vdd sg13_lv_pmos w=108u l=4u ng=27 as=21.28p ad=21.28p ps=122.6u pd=122.6u
xmfdc vsk vcp fdk vdd sg13_lv_pmos w=27u l=0.5u ng=27 as=5.32p ad=5.32p ps=38.64u pd=38.64u
xmskr vsk vsk vss vss sg13_lv_nmos w=40u l=14u ng=5 as=9.12p ad=9.12p ps=50.28u pd=50.28u

* output source, the feed less the DC into f2
* xmqt sets the balance, the 0.67 finger of the undegenerated slices and the pulse
* edges' own charge included, to within 20 nA at typical.
xmqf kp pl vdd vdd sg13_lv_pmos w=44u l=4u ng=11 as=9.12p ad=9.12p ps=52.56u pd=52.56u
xmqt kp pl vdd vdd sg13_lv_pmos w=3.75u l=4u as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmqc o vcp kp vdd sg13_lv_pmos w=11u l=0.5u ng=11 as=2.28p ad=2.28p ps=16.56u pd=16.56u

* cascode bias
* vcn is a stack of a sink-density diode under a cascode-density diode, so f2 follows
* the sinks' own gate voltage with temperature. A lower f2 lets the long sinks'
* channel charge slow f2 when hot (the pole fell to 45 MHz at 125 C with f2 20 mV
* lower). vcp leaves the PMOS sources about 0.2 V at typical.
xmvn vcn pl vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvnc vcn vcn vnk vss sg13_lv_nmos w=5.6u l=0.5u as=1.904p ad=1.904p ps=11.88u pd=11.88u
xmvnd vnk vnk vss vss sg13_lv_nmos w=1.2u l=14u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmvp vcp ibias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmvpd vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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

* wire loads
cw_gp gp vss 0.5f
cw_gn gn vss 0.5f
cw_f2 f2 vss 3f
cw_f1 f1 vss 3f
cw_o o vss 3f
cw_vsk vsk vss 2f
cw_vcn vcn vss 2f
cw_vcp vcp vss 2f
.ends sspump
