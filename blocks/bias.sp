* Bias, constant-gm and flat HBT current
.subckt bias en ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd vss
* Every output stays on in standby, so en has no load here. The HBT outputs run from
* vcc and their receivers hold them near one VBE (the divider's near one VGS) in
* standby, so no PMOS on vcc sees more than about 1 V.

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
* fpump's feed is a copy of the flat HBT branch instead, because its preset ladder copies
* the varactor ladder's I R. An NMOS with its gate on vdd sits between the vcc PMOS and
* fpump's diode at about 0.3 V, so neither device sees more than about 0.9 V.
xmff ffc pg vcc vcc sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmffc ffc vdd ibias_ff vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* flat HBT core, 20 uA a branch
* Both branches carry the same current and the amplifier holds va = vb, so the branch
* current is VBE/R1 plus VT ln(8)/R2. R1 and R2 are set so that the sum, less the
* rppd tempco, stays flat from -40 to 125 C.
* R1b is 3 percent short of R1a. With both HBTs off the cell is two equal resistors
* and holds va = vb at any current; the short R1b makes va lead there, so the amplifier
* drives the current up instead of resting in that state.
* 5u/1u: long units for output resistance and matching at 20 uA
xmpa va pg vcc vcc sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpb vb pg vcc vcc sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* selft=0: each device dissipates about 15 uW, and their thermal nodes stopped the
* operating point converging at 125 C
xq1 va va vss vss npn13G2 Nx=1 selft=0
xq2 vq2 vq2 vss vss npn13G2 Nx=1 m=8 selft=0
xr2 vb vq2 vss rppd w=0.5u l=14u
xr1a va vss vss rppd w=0.5u l=115u
xr1b vb vss vss rppd w=0.5u l=111.55u
cw_va va vss 5f ; wire
cw_vb vb vss 5f ; wire

* error amplifier
* NMOS pair at 20 uA a side, its tail a 40 uA copy of the core. At 5 uA a side the
* loop settled in over 300 ns at slow and 125 C; at 20 uA it settles in tens of ns.
* 8u/1u: the former 2u/1u density, so the tail keeps its headroom under va at 125 C
xmea1 ea1 vb eat vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmea2 pg va eat vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmel1 ea1 ea1 vcc vcc sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmel2 pg ea1 vcc vcc sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmet eat nt vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmtd nt nt vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmtp nt pg vcc vcc sg13_lv_pmos w=5u l=1u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* The output gates already put about 1 pF from pg to vcc, so 0.25 pF more holds the
* gate drive against supply steps without slowing the loop.
xcpg pg vcc cap_cmim w=12.9u l=12.9u

* HBT start-up
* With the core off, va sits low, sense lets su2 rise from vdd and xmsh pulls the gate
* line down. su2 stays at vdd level, never at vcc, for the gate oxide of xmsh.
* 0.15u/4u: about 1 uA, far below what the sense draws at va = 0.6 V
xmsp su2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsn su2 va vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsh pg su2 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HBT outputs, copies of the 20 uA branch
xmvco ibias_vco pg vcc vcc sg13_lv_pmos w=5u l=1u m=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbuf ibias_buf pg vcc vcc sg13_lv_pmos w=5u l=1u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmamp ibias_amp pg vcc vcc sg13_lv_pmos w=5u l=1u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* divider output, flat share plus PTAT share
* The divider's latches lose speed when hot, so ibias_div rises with temperature while
* the oscillator and buffer outputs stay flat. The PTAT share copies the VT ln(8)/R2
* current of xq2, about 7 uA at 27 C, through an npn of the same area and a PMOS 1:16.
* m=5: 100 uA flat
xmdiv ibias_div pg vcc vcc sg13_lv_pmos w=5u l=1u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqpt ptd vq2 vss vss npn13G2 Nx=1 m=8 selft=0
* 2.5u/1u units run the 7 uA diode near the density of the 20 uA mirrors
xmptd ptd ptd vcc vcc sg13_lv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmpto ibias_div ptd vcc vcc sg13_lv_pmos w=2.5u l=1u m=16 as=0.85p ad=0.85p ps=5.68u pd=5.68u
cw_ptd ptd vss 5f ; wire
.ends bias
