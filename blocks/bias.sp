* Constant-gm bias
.subckt bias en ibias_vco ibias_buf ibias_div ibias_ss ibias_ff vcc vdd vss
* Every output is sourced from vdd, so vcc stays unconnected. A PMOS on vcc would see
* 1.5 V from gate or source to a drain pulled low while its HBT load is off.

* constant-gm core, K = 4
* 20u/2u: moderate inversion near 20 uA, same device family as the sspump pair
xmn1 vn vn vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* four units set gm = ln(4)/R in weak inversion
xmn2 nk vn ns vss sg13_lv_nmos w=20u l=2u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 13 squares, about 3.45 kohm, sets 20 uA at typical
xrs ns vss vss rppd w=1u l=13u

* cascodes hold both core drains near vn against DIBL
* 40u/2u: low V_GS keeps xmn2 out of triode at 1.14 V and -40 C
xmc1 vc vc vn vss sg13_lv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmc2 vp vc nk vss sg13_lv_nmos w=40u l=2u m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* PMOS mirror, unit 80u/2u: weak inversion, saturated 0.1 V below vdd
xmp1 vp vp vdd vdd sg13_lv_pmos w=80u l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u
xmp2 vc vp vdd vdd sg13_lv_pmos w=80u l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u
cw_vp vp vdd 20f ; wire

* start-up
* The weak pull-up keeps su high only while vn is at zero, then xmsu3 pulls vp down
* and feeds vn. In operation xmsu3 sits at V_GS below -0.25 V and leaks nothing.
xmsu1 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* 4u/0.5u: overpowers the sub-uA pull-up at vn = 0.2 V, every corner
xmsu2 su vn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1u/1u: enough kick current, small gate load on su
xmsu3 vp su vn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMOS outputs, 20 uA each into the receiver's NMOS diode
xmss ibias_ss vp vdd vdd sg13_lv_pmos w=80u l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u
xmff ibias_ff vp vdd vdd sg13_lv_pmos w=80u l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u

* HBT reference branch, 20 uA
* Its own PMOS diode lets en switch the HBT outputs without touching vp.
xmnh nh vn vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 4u/0.13u switch: 2 mV drop, hidden under the cascode
xmsw nhc en nh vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmch vh vc nhc vss sg13_lv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* 40u/1u: same density as xmp1 at a quarter of its gate area, so en turns on in about 150 ns
xmph vh vh vdd vdd sg13_lv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* pulls the HBT gate line to vdd when en is low
xmoff vh en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_vh vh vdd 50f ; wire

* HBT outputs into the receiver's npn13G2 diode, full current down to vdd - 0.15 V
xmvco ibias_vco vh vdd vdd sg13_lv_pmos w=40u l=1u m=5 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmbuf ibias_buf vh vdd vdd sg13_lv_pmos w=40u l=1u m=5 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmdiv ibias_div vh vdd vdd sg13_lv_pmos w=40u l=1u m=10 as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends bias
