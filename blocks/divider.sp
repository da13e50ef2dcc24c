* Feedback divider
.subckt divider tank_p tank_n ref p0 p1 p2 p3 step step_dir en rst div_out ibias vcc vdd vss

* Mirror ibias
* 200 uA diode at 31 uA/um
xmdio ibias ibias vss vss sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
* 50 uA reference for the cell feeds
xmpr pr ibias vss vss sg13_lv_nmos w=1.6u l=0.26u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* PMOS feeds sit on vcc because the cell bias pins reach 0.97 V cold; the cell diodes keep
* drawing 50 uA in standby, so no PMOS ever sees more than 0.8 V
xpdio pr pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib1 ib1 pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib2 ib2 pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib3 ib3 pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib4 ib4 pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Follow the tank into the first cell
* the follower bases sit 0.2 V below vcc, so the collector junction stays within 0.4 V
* forward at 0.6 V tank swing
xmeb eb ibias vss vss sg13_lv_nmos w=1.6u l=0.26u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xreb vcc eb vss rppd w=1u l=15.2u
xcep tank_p bp cap_cmim w=8.2u l=8.2u
xcen tank_n bn cap_cmim w=8.2u l=8.2u
xrbp eb bp vss rppd w=1u l=19u
xrbn eb bn vss rppd w=1u l=19u
xqfp vcc bp ck1p vss npn13G2 Nx=2
xqfn vcc bn ck1n vss npn13G2 Nx=2
* 1.5 mA each: the coupled gates load each follower with about 40 fF at 20 GHz
xmfp ck1p ibias nsw vss sg13_lv_nmos w=48u l=0.26u as=16.32p ad=16.32p ps=96.68u pd=96.68u
xmfn ck1n ibias nsw vss sg13_lv_nmos w=48u l=0.26u as=16.32p ad=16.32p ps=96.68u pd=96.68u
* followers and converter off in standby
xmsw nsw en vss vss sg13_lv_nmos w=100u l=0.13u as=34p ad=34p ps=200.68u pd=200.68u
cw_ck1p ck1p vss 8f
cw_ck1n ck1n vss 8f

* Divide by 16 + P
* the second and third cells must answer within one period of the cell before them,
* so they keep two thirds of the first cell's current
x1 ck1p ck1n mod1 mod0 pe0 o1p o1n enc ib1 vcc vss div23 mult=4 cc=7.3u ws=4u nx=2
x2 ck2p ck2n mod2 mod1 pe1 o2p o2n enc ib2 vcc vss div23 mult=3 cc=28.5u
x3 ck3p ck3n mod3 mod2 pe2 o3p o3n enc ib3 vcc vss div23 mult=2 cc=23.3u
x4 ck4p ck4n vss mod3 pe3 o4p o4n enc ib4 vcc vss div23 mult=1 cc=16.5u
cw_mod1 mod1 vss 4f
cw_mod2 mod2 vss 4f
cw_mod3 mod3 vss 4f

* Buffer each cell output into the next cell's coupled clock
* the coupling caps hold near 1 pF of switch gates; pull-downs sized for the cold corner,
* where the followers sit near 0.33 V
xq2p vcc o1p ck2p vss npn13G2 Nx=1
xq2n vcc o1n ck2n vss npn13G2 Nx=1
xr2p ck2p nsw vss rppd w=3u l=2.1u
xr2n ck2n nsw vss rppd w=3u l=2.1u
xq3p vcc o2p ck3p vss npn13G2 Nx=1
xq3n vcc o2n ck3n vss npn13G2 Nx=1
xr3p ck3p nsw vss rppd w=1u l=2.1u
xr3n ck3n nsw vss rppd w=1u l=2.1u
xq4p vcc o3p ck4p vss npn13G2 Nx=1
xq4n vcc o3n ck4n vss npn13G2 Nx=1
xr4p ck4p nsw vss rppd w=0.5u l=2.7u
xr4n ck4n nsw vss rppd w=0.5u l=2.7u
cw_ck2p ck2p vss 5f
cw_ck2n ck2n vss 5f
cw_ck3p ck3p vss 5f
cw_ck3n ck3n vss 5f
cw_ck4p ck4p vss 5f
cw_ck4n ck4n vss 5f

* Convert the last cell to CMOS
* compensated dividers to 0.63 of the CML levels keep the preamplifier in saturation
* at every corner
xrcp1 o4p cp vss rppd w=0.5u l=14.8u
xccp o4p cp cap_cmim w=3.3u l=3.3u
xrcp2 cp vss vss rppd w=0.5u l=25u
xrcn1 o4n cn vss rppd w=0.5u l=14.8u
xccn o4n cn cap_cmim w=3.3u l=3.3u
xrcn2 cn vss vss rppd w=0.5u l=25u
* gain of four lifts the 0.16 V divided swing to full steering of the comparator; the
* yb load is 6 % heavier, so xo stays low while the cells are off
xmpa ya cp np vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpb yb cn np vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpt np ibias nsw vss sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xrya vdd ya vss rppd w=1u l=13.2u
xryb vdd yb vss rppd w=1u l=14u
xmca xa yb nc vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcb xo ya nc vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 150 uA tail slews the output in about 40 ps
xmct nc ibias nsw vss sg13_lv_nmos w=4.8u l=0.26u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xpca xa xa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpcb xo xa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Re-time the release of rst on ref
xien en_b en vdd vss sg13g2_inv_1
xreq req rst en_b vdd vss sg13g2_nor2_1
xfrun req ref req run run_b vdd vss divider_flop

* Clear the chain with one short pulse
* 16 kohm and 20 fF give about 400 ps, long enough to clear every latch and short
* against the 8 ns bias time constant of the coupled clocks
xid1 d1 run vdd vss sg13g2_inv_1
xrd1 d1 d2 vss rppd w=0.5u l=31u
xcd1 d2 vss cap_cmim w=3.6u l=3.6u
xid2 d3 d2 vdd vss sg13g2_inv_1
xid3 run_d_b d3 vdd vss sg13g2_inv_1
xclr en_n run run_d_b en_b vdd vss sg13g2_a21oi_1
xibf en_m en_n vdd vss sg13g2_inv_4
xidr enc en_m vdd vss sg13g2_inv_16
cw_enc enc vss 20f

* Pass div_out from the second edge after the clear
* the first cycle out of the cleared state is longer than N, so the gate opens when
* the first output pulse ends
xixo xo_b xo vdd vss sg13g2_inv_1
xfgate run xo_b run gate gate_b vdd vss divider_flop
xnout xb xo gate vdd vss sg13g2_nand2_2
xiout div_out xb vdd vss sg13g2_inv_4
xick clk xb vdd vss sg13g2_inv_1
cw_div div_out vss 5f

* Stretch one step edge into one output cycle
xfq1 step clk run q1 q1_b vdd vss divider_flop
xfq2 q1 clk run q2 q2_b vdd vss divider_flop
xns s_b q1 q2_b vdd vss sg13g2_nand2_1
xis s s_b vdd vss sg13g2_inv_1

* Toggle the bits of P that change
* bit k toggles when every lower bit equals step_dir; the chain ripples while the
* stepped cycle has 15 input periods to spare
xidir dir_b step_dir vdd vss sg13g2_inv_1
xip0 p0_b p0 vdd vss sg13g2_inv_1
xip1 p1_b p1 vdd vss sg13g2_inv_1
xip2 p2_b p2 vdd vss sg13g2_inv_1
xip3 p3_b p3 vdd vss sg13g2_inv_1
xt0 step_dir dir_b p0_b p0 t0 vdd vss divider_mux
xt1 step_dir dir_b p1_b p1 t1 vdd vss divider_mux
xt2 step_dir dir_b p2_b p2 t2 vdd vss divider_mux
xnf1 f1_b s t0 vdd vss sg13g2_nand2_1
xif1 f1 f1_b vdd vss sg13g2_inv_1
xnf2 f2_b f1 t1 vdd vss sg13g2_nand2_1
xif2 f2 f2_b vdd vss sg13g2_inv_1
xnf3 f3_b f2 t2 vdd vss sg13g2_nand2_1
xif3 f3 f3_b vdd vss sg13g2_inv_1
xpe0 s s_b p0 p0_b pe0 vdd vss divider_mux
xpe1 f1 f1_b p1 p1_b pe1 vdd vss divider_mux
xpe2 f2 f2_b p2 p2_b pe2 vdd vss divider_mux
xpe3 f3 f3_b p3 p3_b pe3 vdd vss divider_mux
.ends divider

* Transmission-gate mux, y = sel ? b : a
.subckt divider_mux sel sel_b a b y vdd vss
xna a sel_b y vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xpa a sel y vdd sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xnb b sel y vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xpb b sel_b y vdd sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
.ends divider_mux

* Rising-edge flop with active-low reset
* true single-phase clocked: every clock it serves runs without pause while it matters
.subckt divider_flop d ck rb q q_b vdd vss
* Sample d while ck is low
xp1 na d vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xp2 x ck na vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn1 x d vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u

* Evaluate on the rising edge
xp3 y ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn2 y x nb vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn3 nb ck vss vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u

* Hold the output while ck is low; rb low forces q low
xp4 q_b y vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xp5 q_b rb vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xn4 q_b ck nc vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn5 nc y nd vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn6 nd rb vss vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xp6 q q_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xn7 q q_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
.ends divider_flop
