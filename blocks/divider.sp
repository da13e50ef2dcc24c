* Feedback divider
.subckt divider tank_p tank_n ref p0 p1 p2 p3 step step_dir en rst div_out ibias vcc vdd vss

* Mirror ibias
* 200 uA diode at 31 uA/um
xmdio ibias ibias vss vss sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
* 50 uA reference for the cell bias line
xmpr pr ibias vss vss sg13_lv_nmos w=1.6u l=0.26u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* PMOS on vcc because the line reaches 0.97 V cold
xpdio pr pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Drive the cell bias line from a replica
* The four cells hang their tail diodes and clock-gate resistors on vb, which an
* amplifier holds at a replica cell diode's level. Fed from 50 uA a cell, the 2.5 pF of
* clock coupling took over 40 ns to charge after a supply ramp, and the starved cells
* divided by 24 meanwhile. Here each cap charges through its own 10 kohm, 6 ns at most.
* replica: a cell's 6 kohm, tail diode and switch at 50 uA
xprep vr pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrrep vr vg vss rppd w=0.5u l=11.3u
xmrep vg vg vs vss sg13_lv_nmos w=1.8u l=0.26u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmrsw vs vdd vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* error amplifier, 20 uA tail
xmaa ax vr as vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmab ay vb as vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmat as ibias vss vss sg13_lv_nmos w=0.64u l=0.26u as=0.218p ad=0.218p ps=1.96u pd=1.96u
xpay ay ay vcc vcc sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpax ax ay vcc vcc sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pass device for the four 50 uA cell diodes and the coupling charge
xpass vb ax vcc vcc sg13_lv_pmos w=16u l=0.26u as=5.44p ad=5.44p ps=32.68u pd=32.68u
cw_vb vb vss 20f ; wire along the four cells

* Follow the tank into the first cell
xin tank_p tank_n ck1p ck1n eb ibias nsw vcc vss divider_input
* followers and converter off in standby; 15 mV at the 9 mA they draw
xmsw nsw en vss vss sg13_lv_nmos w=400u l=0.13u as=136p ad=136p ps=800.68u pd=800.68u

* Divide by 16 + P
* the second and third cells must answer within one period of the cell before them,
* so they keep two thirds of the first cell's current
* Cell 1 uses one emitter a device, half the junction capacitance of two, and 9u clock
* caps, which give its switch gates 0.17 V of clock at slow and 125 C instead of 0.12 V.
* With two emitters and 6u caps its latch phases overlapped there, the modulus pulse
* was caught late, and the chain counted 24 or 28 in place of 27.
x1 ck1p ck1n mod1 mod0 pe0 o1p o1n enc vb vcc vss div23 mult=4 cc=9u ws=4u nx=1
x2 ck2p ck2n mod2 mod1 pe1 o2p o2n enc vb vcc vss div23 mult=3 cc=20u
x3 ck3p ck3n mod3 mod2 pe2 o3p o3n enc vb vcc vss div23 mult=2 cc=16.5u
x4 ck4p ck4n vss mod3 pe3 o4p o4n enc vb vcc vss div23 mult=1 cc=11.7u
cw_mod1 mod1 vss 4f ; wire between cells
cw_mod2 mod2 vss 4f ; wire between cells
cw_mod3 mod3 vss 4f ; wire between cells

* Buffer each cell output into the next cell's coupled clock
* the second cell's follower slews 100 fF of coupled gates by 0.5 V in 30 ps
xq2p vcc o1p ck2p vss npn13G2 Nx=2
xq2n vcc o1n ck2n vss npn13G2 Nx=2
xm2p ck2p ibias nsw vss sg13_lv_nmos w=64u l=0.26u as=21.76p ad=21.76p ps=128.68u pd=128.68u
xm2n ck2n ibias nsw vss sg13_lv_nmos w=64u l=0.26u as=21.76p ad=21.76p ps=128.68u pd=128.68u
* pull-downs for the later cells are sized at the cold corner, where the followers sit
* near 0.3 V
xq3p vcc o2p ck3p vss npn13G2 Nx=1
xq3n vcc o2n ck3n vss npn13G2 Nx=1
xr3p ck3p nsw vss rppd w=1u l=2.1u
xr3n ck3n nsw vss rppd w=1u l=2.1u
xq4p vcc o3p ck4p vss npn13G2 Nx=1
xq4n vcc o3n ck4n vss npn13G2 Nx=1
xr4p ck4p nsw vss rppd w=0.5u l=2.7u
xr4n ck4n nsw vss rppd w=0.5u l=2.7u
cw_ck2p ck2p vss 5f ; wire
cw_ck2n ck2n vss 5f ; wire
cw_ck3p ck3p vss 5f ; wire
cw_ck3n ck3n vss 5f ; wire
cw_ck4p ck4p vss 5f ; wire
cw_ck4n ck4n vss 5f ; wire

* Convert the last cell to CMOS
* couple the last cell into the preamplifier gates, biased at 0.7 vdd; the 7 ns time
* constant outlasts the 400 ps clear, and the 30 ns hold after a wake settles it
xccp o4p cp cap_cmim w=8.2u l=8.2u
xccn o4n cn cap_cmim w=8.2u l=8.2u
xrvt vdd vc vss rppd w=0.5u l=57u
xrvb vc vss vss rppd w=0.5u l=133u
xrgp vc cp vss rppd w=0.5u l=96u
xrgn vc cn vss rppd w=0.5u l=96u
* the preamplifier gives a 0.5 V differential swing; its yb load is 6 % heavier, so
* the comparator reads zero while the cells are off
xmpa ya cp np vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmpb yb cn np vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmpt np ibias nsw vss sg13_lv_nmos w=12.8u l=0.26u as=4.352p ad=4.352p ps=26.28u pd=26.28u
xrya vdd ya vss rppd w=2u l=13.2u
xryb vdd yb vss rppd w=2u l=14u
* 600 uA comparator slews xo in about 30 ps
xmca xa yb nc vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmcb xo ya nc vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmct nc ibias nsw vss sg13_lv_nmos w=19.2u l=0.26u as=6.528p ad=6.528p ps=39.08u pd=39.08u
xpca xa xa vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpcb xo xa vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Hold the last cell's output low through the clear
* with every tail off o4 sits at zero, which the coupled converter reads as high for
* the low duty of o4, so a clear would send one false pulse
* the emitter resistor matches the 2 kohm load, so o4p falls by the emitter voltage
xienc enc_b enc vdd vss sg13g2_inv_1
xqcl o4p eb ecl vss npn13G2 Nx=1
xrcl ecl ncl vss rppd w=1u l=7.46u
xmcl ncl enc_b nsw vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Pass div_out from the third edge after the clear
* the first two cycles out of the cleared state can differ from N (a release after a
* long rst gave N + 3 in the second), so the gate opens at the second falling edge of xo
* after the clear; it shuts as soon as run falls, because the chain keeps running while
* rst is high
xixb xo_b xo vdd vss sg13g2_inv_2
xopen ready run_b d2 vdd vss sg13g2_nor2_1
xfarm ready xo_b ready armed armed_b vdd vss divider_flop
xfgate armed xo_b ready gate gate_b vdd vss divider_flop
xnout xb xo gate vdd vss sg13g2_nand2_2
xiout div_out xb vdd vss sg13g2_inv_4
cw_div div_out vss 5f ; wire to the detector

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
cw_enc enc vss 20f ; wire along the four cells

* Stretch one step edge into one output cycle
* q1 rises at the first output edge after step and q2 one cycle later; the bits change
* while q1 is high and q2 is low
xfq1 step xo run q1 q1_b vdd vss divider_flop
xfq2 q1 xo run q2 q2_b vdd vss divider_flop

* Work out P + 1 or P - 1
* bit k toggles when every lower bit equals step_dir
xidir dir_b step_dir vdd vss sg13g2_inv_1
xip0 p0_b p0 vdd vss sg13g2_inv_2
xip1 p1_b p1 vdd vss sg13g2_inv_2
xip2 p2_b p2 vdd vss sg13g2_inv_2
xip3 p3_b p3 vdd vss sg13g2_inv_2
xt0 step_dir dir_b p0_b p0 t0 vdd vss divider_mux
xt1 step_dir dir_b p1_b p1 t1 vdd vss divider_mux
xt2 step_dir dir_b p2_b p2 t2 vdd vss divider_mux
xit0 t0_b t0 vdd vss sg13g2_inv_1
xnc2 c2_b t0 t1 vdd vss sg13g2_nand2_1
xic2 c2 c2_b vdd vss sg13g2_inv_1
xnc3 c3_b c2 t2 vdd vss sg13g2_nand2_1
xic3 c3 c3_b vdd vss sg13g2_inv_1
xx1 t0 t0_b p1_b p1 x1 vdd vss divider_mux
xx2 c2 c2_b p2_b p2 x2 vdd vss divider_mux
xx3 c3 c3_b p3_b p3 x3 vdd vss divider_mux

* Apply it for the stepped cycle
* two pass gates from the flops into an inverter, so the bits follow the output edge
* within 400 ps at the slow cold corner
xs0 q1 q1_b p0_b p0 y0 vdd vss divider_mux wn=1.68u wp=2.24u
xs1 q1 q1_b p1_b x1 y1 vdd vss divider_mux wn=1.68u wp=2.24u
xs2 q1 q1_b p2_b x2 y2 vdd vss divider_mux wn=1.68u wp=2.24u
xs3 q1 q1_b p3_b x3 y3 vdd vss divider_mux wn=1.68u wp=2.24u
xpb0 q2 q2_b y0 p0_b pe0_b vdd vss divider_mux wn=1.68u wp=2.24u
xpb1 q2 q2_b y1 p1_b pe1_b vdd vss divider_mux wn=1.68u wp=2.24u
xpb2 q2 q2_b y2 p2_b pe2_b vdd vss divider_mux wn=1.68u wp=2.24u
xpb3 q2 q2_b y3 p3_b pe3_b vdd vss divider_mux wn=1.68u wp=2.24u
xpe0 pe0 pe0_b vdd vss sg13g2_inv_2
xpe1 pe1 pe1_b vdd vss sg13g2_inv_2
xpe2 pe2 pe2_b vdd vss sg13g2_inv_2
xpe3 pe3 pe3_b vdd vss sg13g2_inv_2
.ends divider


* Tank input stage of the divider, also the tank load in the oscillator bench
.subckt divider_input tank_p tank_n ck1p ck1n eb ibias nsw vcc vss
* the follower bases sit at 0.87 vcc, 0.2 V below it, so the collector junction stays
* within 0.4 V forward at 0.6 V tank swing
xreb1 vcc eb vss rppd w=0.5u l=7.5u
xreb2 eb vss vss rppd w=0.5u l=50u
* 100 fF into the 5 kohm bias resistors puts the high-pass corner near 300 MHz
xcep tank_p bp cap_cmim w=8.2u l=8.2u
xcen tank_n bn cap_cmim w=8.2u l=8.2u
xrbp eb bp vss rppd w=1u l=19u
xrbn eb bn vss rppd w=1u l=19u
xqfp vcc bp ck1p vss npn13G2 Nx=2
xqfn vcc bn ck1n vss npn13G2 Nx=2
* 1.5 mA each: the coupled gates load each follower with about 40 fF at 20 GHz
xmfp ck1p ibias nsw vss sg13_lv_nmos w=48u l=0.26u as=16.32p ad=16.32p ps=96.68u pd=96.68u
xmfn ck1n ibias nsw vss sg13_lv_nmos w=48u l=0.26u as=16.32p ad=16.32p ps=96.68u pd=96.68u
cw_ck1p ck1p vss 8f ; wire to the first cell
cw_ck1n ck1n vss 8f ; wire to the first cell
.ends divider_input

* Transmission-gate mux, y = sel ? b : a
.subckt divider_mux sel sel_b a b y vdd vss wn=0.84u wp=1.12u
xna a sel_b y vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa a sel y vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnb b sel y vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpb b sel_b y vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends divider_mux

* Rising-edge flop with active-low reset
* true single-phase clocked: every clock it serves runs without pause while it holds
* state; its dynamic nodes take clock kicks of up to 0.25 V past the rails
.subckt divider_flop d ck rb q q_b vdd vss
* Sample d while ck is low
xp1 na d vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xp2 x ck na vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn1 x d vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u

* Evaluate on the rising edge
xp3 y ck vdd vdd sg13_lv_pmos w=1.68u l=0.13u as=0.571p ad=0.571p ps=4.04u pd=4.04u
xn2 y x nb vss sg13_lv_nmos w=1.68u l=0.13u as=0.571p ad=0.571p ps=4.04u pd=4.04u
xn3 nb ck vss vss sg13_lv_nmos w=1.68u l=0.13u as=0.571p ad=0.571p ps=4.04u pd=4.04u

* Hold the output while ck is low; rb low forces q low
* sized to drive the eight pass gates of the step muxes
xp4 q_b y vdd vdd sg13_lv_pmos w=1.68u l=0.13u as=0.571p ad=0.571p ps=4.04u pd=4.04u
xp5 q_b rb vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xn4 q_b ck nc vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5 nc y nd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6 nd rb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp6 q q_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn7 q q_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends divider_flop
