* Constant-gm bias
.subckt bias en ibias_vco ibias_buf ibias_div ibias_ss ibias_ff vcc vdd vss
* Every output is sourced from vdd, so vcc stays unconnected. A PMOS on vcc would see
* 1.5 V from gate or source to a drain pulled low while its HBT load is off.

* constant-gm core, K = 4
* 5u/0.25u: short units keep the loop nodes near 0.3 pF, so the core settles in ns
xmn1 vn vn vss vss sg13_lv_nmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* four units
xmn2 nk vn ns vss sg13_lv_nmos w=5u l=0.25u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 12.5 squares sets 20 uA at typical with the short units
xrs ns vss vss rppd w=1u l=12.5u

* cascodes
* 5u/0.25u: same unit as the core, a quarter of the gate load on vc
xmc1 vc vc vn vss sg13_lv_nmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmc2 vp vc nk vss sg13_lv_nmos w=5u l=0.25u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS mirror
* 10u/0.25u: weak inversion like the former 80u/2u at a sixty-fourth of its gate area
xmp1 vp vp vdd vdd sg13_lv_pmos w=10u l=0.25u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp2 vc vp vdd vdd sg13_lv_pmos w=10u l=0.25u as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_vp vp vdd 20f ; wire

* start-up
* The 54 fF kick lifts su with the supply ramp; xmsu3 then pulls vp down into vn and
* xmsu4 lifts the cascode line until the core unit xmsu2 pulls su back to vss.
* 0.15u/4u: about 1 uA, far below the 20 uA of xmsu2 in operation
xmsu1 su vss vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* one core unit, a mirror of xmn1
xmsu2 su vn vss vss sg13_lv_nmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 10u/0.25u: enough kick at slow and -40 C
xmsu3 vp su vn vss sg13_lv_nmos w=10u l=0.25u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsu4 vdd su vc vss sg13_lv_nmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcsu vdd su cap_cmim w=6u l=6u

* CMOS outputs, 20 uA each into the receiver's NMOS diode
xmss ibias_ss vp vdd vdd sg13_lv_pmos w=10u l=0.25u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmff ibias_ff vp vdd vdd sg13_lv_pmos w=10u l=0.25u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* HBT reference branch, 100 uA, always on
* The branch hangs on vp through its own NMOS diode, which keeps its gate load off the
* core's loop nodes. The 6.2u diode trims the 1:5 mirror for the drain voltage of vh.
xmhp vm vp vdd vdd sg13_lv_pmos w=10u l=0.25u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmhd vm vm vss vss sg13_lv_nmos w=6.2u l=0.25u as=2.108p ad=2.108p ps=13.08u pd=13.08u
xmnh vh vm vss vss sg13_lv_nmos w=5u l=0.25u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmph vh vh vdd vdd sg13_lv_pmos w=10u l=0.25u m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_vh vh vdd 50f ; wire

* enable inverter
xmin en_b en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HBT outputs into the receiver's npn13G2 diode
xmvco dvco vh vdd vdd sg13_lv_pmos w=10u l=0.25u m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbuf dbuf vh vdd vdd sg13_lv_pmos w=10u l=0.25u m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdiv ddiv vh vdd vdd sg13_lv_pmos w=10u l=0.25u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* drain switches
* en switches the drains, not the gate line, so vh stays biased and wake takes the
* switch delay alone. 20u per 100 uA drops under 5 mV.
xsvco ibias_vco en_b dvco vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsbuf ibias_buf en_b dbuf vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsdiv ibias_div en_b ddiv vdd sg13_lv_pmos w=20u l=0.13u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends bias
