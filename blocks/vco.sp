* LC oscillator core, bank and varactor
.subckt vco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 en ibias vcc vdd vss

* amplitude code
xia0 a0_b amp0 vdd vss vco_inv
xia1 a1_b amp1 vdd vss vco_inv
xia2 a2_b amp2 vdd vss vco_inv
xien en_b en vdd vss vco_inv
xg0 g0 a0_b en_b vdd vss vco_nor2
xg1 g1 a1_b en_b vdd vss vco_nor2
xg2 g2 a2_b en_b vdd vss vco_nor2
xg20 g20 a2_b a0_b en_b vdd vss vco_nor3
xg21 g21 a2_b a1_b en_b vdd vss vco_nor3
xgb3 gb3 band3 en_b vdd vss vco_nor2
xgb2 gb2 band2 en_b vdd vss vco_nor2

* bias reference
* The reference runs at four times the tail's current density (200 uA in one unit
* against 50 uA a unit), so the tail gets VT ln 4 over its emitter resistors. About
* half of the tail current is then PTAT, which follows the tank's loss from -40 to
* 125 C and leaves the amplitude code to cover process and resistor spread. Its
* switch stays on, so ibias holds one VBE in standby.
xqref ibias ibias eref vss npn13G2 Nx=1
* 20u/0.13u: 5 mV at 200 uA, the density of every tail switch
xmsref eref vdd vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 500 ohm with 2 pF filters the reference noise above 160 MHz
xrtf ibias ntb vss rppd w=0.66u l=1u
xctf ntb vss cap_cmim w=36.5u l=36.5u

* tail
* A base of 36 units (Nx counts units of 50 uA) and five switched segments of 4, 8,
* 17, 1 and 2 units. amp2 with amp0 or amp1 adds the last two, so the upper four
* codes repeat the lower four scaled by about 1.5. Each step moves the tail by 7 to
* 11 percent, up to 1.89 times the base at code 7 (1.64 times with the low-band
* segments on). The base is set so that band 15 at fast, -40 C reaches the target
* at code 0 and band 0 at slow, 125 C at code 6. Few large devices keep the
* substrate capacitance on the tail low.
xqt0a tail ntb et0 vss npn13G2 Nx=8 m=4
xqt0b tail ntb et0 vss npn13G2 Nx=4
* 716 ohm a unit, 36 mV at 50 uA
xrt0 et0 st0 vss rppd w=16.6u l=1u
xmst0 st0 en vss vss sg13_lv_nmos w=5u l=0.13u m=36 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xseg0 tail ntb g0 vss vco_tail nx=4
xseg1 tail ntb g1 vss vco_tail nx=8
* npn13G2 is valid to Nx = 10, so the 17 units come as 9 and 8
xseg2a tail ntb g2 vss vco_tail nx=9
xseg2b tail ntb g2 vss vco_tail nx=8
xseg20 tail ntb g20 vss vco_tail nx=1
xseg21 tail ntb g21 vss vco_tail nx=2
* 10 more units while band3 is low and 4 while band2 is low, for the low bands, where
* the coil's parallel loss resistance falls with the square of the frequency
xsegb3 tail ntb gb3 vss vco_tail nx=10
xsegb2 tail ntb gb2 vss vco_tail nx=4
* Each segment's switch is gated with en, so no common enable switch compresses the
* upper codes.

* base bias replica
* The diode rides on a 200 uA copy of the reference at its own density, based on
* ibias like the ladder's copy, so the core emitters sit 0.15 V below vcc less one
* Vbe whatever the temperature.
* 750 ohm drops 0.15 V, keeping the core's base-collector junction off at full swing
xrbb vcc nbb vss rppd w=0.5u l=1.173u
xcbb nbb vss cap_cmim w=25.77u l=25.77u
xqb nbb nbb er vss npn13G2 Nx=1
xqtr er ibias etr vss npn13G2 Nx=1
* 25 ohm, the reference switch's 5 mV at 200 uA
xrtr etr vss vss rppd w=13.2u l=1u

* core
* Nx=2 keeps the peak current near the knee at the calibrated codes
xq1 tank_p base_p tail vss npn13G2 Nx=2
xq2 tank_n base_n tail vss npn13G2 Nx=2
* 40 fF against about 25 fF of base puts 0.6 of the swing on the bases
xcb1 tank_n base_p cap_cmim w=5.11u l=5.11u
xcb2 tank_p base_n cap_cmim w=5.11u l=5.11u
* 5 kohm: well above the base reactance, 15 mV of base-current drop
xrb1 base_p nbb vss rppd w=0.5u l=9.35u
xrb2 base_n nbb vss rppd w=0.5u l=9.35u
cw_tail tail vss 5f ; wire

* varactor bias ladder
* A copy of the reference at the reference's own density carries the flat HBT current,
* and PMOS mirrors on vcc feed two strings, one for each varactor kind. Each string
* ends on an NMOS diode of its segments' own length and finger width, so the taps
* follow their threshold over process, and its I R is rppd against the bias block's
* rppd, so the resistor corner cancels. fpump's presets copy this I R.
* The diodes run near 1.4 uA/um, where V_GS falls faster with temperature than the
* varactors' C-V midpoint. The taps then take some capacitance off when hot, against
* the capacitance that the core and the tank's loads gain.
* The copy's base sits on ibias, ahead of the tail filter, whose drop from the tail's
* base current would take 16 percent off it.
xqls lpd ibias els vss npn13G2 Nx=1
* 25 ohm, the reference switch's 5 mV at 200 uA
xrls els vss vss rppd w=13.2u l=1u
* 18 units of 11 uA; 1u long, so the outputs lose little current at the low V_SD of a cold,
* slow corner on low vcc
xmlpd lpd lpd vcc vcc sg13_lv_pmos w=10u l=1u m=18 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_lpd lpd vcc 5f ; wire

* string for segments 2 and 3 (0.13 um), 5 units (56 uA)
xmla vtap3 lpd vcc vcc sg13_lv_pmos w=10u l=1u m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrla3 vtap3 vtap2 vss rppd w=0.5u l=7.13u
xrla2 vtap2 vdn13 vss rppd w=0.5u l=17.85u
* 1 um fingers like the segments', whose narrow-width threshold it copies
xmdn13 vdn13 vdn13 vss vss sg13_lv_nmos w=1u l=0.13u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* string for segments 1 and 4 (0.25 um), 3 units (33 uA)
* The 1.7u rhigh cancels the rise of the string's I R with temperature, so the top
* segment's midpoint stays within about 10 mV of 0.87 V from -40 to 125 C. Left to rise,
* it steepened the top of the window when cold.
xmlb vtap4 lpd vcc vcc sg13_lv_pmos w=10u l=1u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrlb4 vtap4 vrh vss rhigh w=0.5u l=1.7u
xrlb3 vrh vtap1 vss rppd w=0.5u l=25.9u
xrlb1 vtap1 vdn25 vss rppd w=0.5u l=17.2u
* 2.5 um fingers like the segments' own
xmdn25 vdn25 vdn25 vss vss sg13_lv_nmos w=2.5u l=0.25u m=10 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* tap decoupling, about 0.25 pF each
xcdt1 vtap1 vss cap_cmim w=12.9u l=12.9u
xcdt2 vtap2 vss cap_cmim w=12.9u l=12.9u
xcdt3 vtap3 vss cap_cmim w=12.9u l=12.9u
xcdt4 vtap4 vss cap_cmim w=12.9u l=12.9u

* varactor segments
* Each side's gate is AC coupled from the tank and biased from its tap through 10 kohm.
* Source, drain and bulk sit on vctrl in one isolated p-well, so the oxide only ever
* sees gate to vctrl. Segment k is half switched near vctrl = tap k less its threshold:
* 0.24, 0.45, 0.67 and 0.87 V at typical, from taps of 0.64, 0.95, 1.17 and 1.27 V. The
* outer segments use 0.25 um gates on 2.5 um fingers, whose lower threshold lets the top
* tap stay 0.2 V under vcc at slow and whose larger tuning ratio keeps the fixed
* capacitance down. Every coupling cap is 4 times its varactor.
* segment 1, 5 x 2.5u/0.25u, 51 fF at most a side
xcv1p tank_p gp1 cap_cmim w=11.55u l=11.55u
xcv1n tank_n gn1 cap_cmim w=11.55u l=11.55u
xrg1p gp1 vtap1 vss rppd w=0.5u l=18.96u
xrg1n gn1 vtap1 vss rppd w=0.5u l=18.96u
xmv1p vctrl gp1 vctrl vctrl sg13_lv_nmos w=2.5u l=0.25u m=5 rfmode=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmv1n vctrl gn1 vctrl vctrl sg13_lv_nmos w=2.5u l=0.25u m=5 rfmode=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* segment 2, 22 x 1u/0.13u, 64 fF
xcv2p tank_p gp2 cap_cmim w=12.99u l=12.99u
xcv2n tank_n gn2 cap_cmim w=12.99u l=12.99u
xrg2p gp2 vtap2 vss rppd w=0.5u l=18.96u
xrg2n gn2 vtap2 vss rppd w=0.5u l=18.96u
xmv2p vctrl gp2 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=22 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv2n vctrl gn2 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=22 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* segment 3, 17 x 1u/0.13u, 49 fF
xcv3p tank_p gp3 cap_cmim w=11.41u l=11.41u
xcv3n tank_n gn3 cap_cmim w=11.41u l=11.41u
xrg3p gp3 vtap3 vss rppd w=0.5u l=18.96u
xrg3n gn3 vtap3 vss rppd w=0.5u l=18.96u
xmv3p vctrl gp3 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=17 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv3n vctrl gn3 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=17 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* segment 4, 6 x 2.5u/0.25u, 61 fF
xcv4p tank_p gp4 cap_cmim w=12.68u l=12.68u
xcv4n tank_n gn4 cap_cmim w=12.68u l=12.68u
xrg4p gp4 vtap4 vss rppd w=0.5u l=18.96u
xrg4n gn4 vtap4 vss rppd w=0.5u l=18.96u
xmv4p vctrl gp4 vctrl vctrl sg13_lv_nmos w=2.5u l=0.25u m=6 rfmode=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmv4n vctrl gn4 vctrl vctrl sg13_lv_nmos w=2.5u l=0.25u m=6 rfmode=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
cw_vctrl vctrl vss 10f ; wire

* varactor well
* The 172 gates and their p-taps fill a 13.9 um square p-well, drawn as the kit's
* isolbox of 16 um. Its n-ring sits on vdd through a 4 MHz low-pass, because the
* well's 0.2 pF to the ring would otherwise carry supply ripple straight onto vctrl.
xiso vctrl nring vss isolbox w=16u l=16u
* 20 kohm and 2 pF; the ring draws only the well's leakage
xrring vdd nring vss rppd w=0.5u l=38.19u
xcring nring vss cap_cmim w=36.5u l=36.5u

* bank switch-node bias rails
* An open switch's nodes sit at vhi (0.5 vdd) and a closed one's at vlo (0.08 vdd):
* the tank swing then never turns an open switch on or puts more than 1.26 V
* across a closed one.
* 60 kohm in all, 20 uA from vdd
xrbk0 vdd vhi vss rppd w=0.5u l=57.42u
xrbk1 vhi vlo vss rppd w=0.5u l=48.19u
xrbk2 vlo vss vss rppd w=0.5u l=8.96u
xcdhi vhi vss cap_cmim w=9.1u l=9.1u
xcdlo vlo vss cap_cmim w=9.1u l=9.1u

* bank, binary weighted
* Band bit high opens its switch, so code 0 is the lowest frequency. Each bit is
* 2^k copies of the unit: 26.4 fF a side and a 54u/0.13u switch. The open switch
* leaves its junctions in series with the unit, so the step grows with the unit's
* ratio to the switch: at 20.5 fF and 48u the bank at mid-window ran 18.47 to
* 20.92 GHz at typical, and slow and 125 C missed 20.16 GHz while fast and -40 C
* missed 19.44 GHz. The bank now reaches 18.08 to 21.51 GHz at mid-window at
* typical, 16.99 to 20.49 at slow and 19.31 to 22.65 at fast. The wide switch
* halves the loss of the low bands at slow and 125 C, where it sets the top of the
* amplitude code range.
* 20 kohm bias resistors a unit load the tank by under 3 percent.
xmpg0 sw0 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng0 sw0 band0 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb0 bb0 sw0 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb0 bb0 sw0 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck0p tank_p kd0 cap_cmim w=4.2u l=4.2u
xck0n tank_n ks0 cap_cmim w=4.2u l=4.2u
xmsw0 kd0 sw0 ks0 vss sg13_lv_nmos w=54u l=0.13u ng=24 as=11.61p ad=10.26p ps=74.61u pd=64.26u
xrk0d kd0 bb0 vss rppd w=0.5u l=38.19u
xrk0s ks0 bb0 vss rppd w=0.5u l=38.19u

xmpg1 sw1 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng1 sw1 band1 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb1 bb1 sw1 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb1 bb1 sw1 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1p tank_p kd1 cap_cmim w=4.2u l=4.2u m=2
xck1n tank_n ks1 cap_cmim w=4.2u l=4.2u m=2
xmsw1 kd1 sw1 ks1 vss sg13_lv_nmos w=54u l=0.13u ng=24 m=2 as=11.61p ad=10.26p ps=74.61u pd=64.26u
xrk1d kd1 bb1 vss rppd w=0.5u l=38.19u m=2
xrk1s ks1 bb1 vss rppd w=0.5u l=38.19u m=2

xmpg2 sw2 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng2 sw2 band2 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb2 bb2 sw2 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb2 bb2 sw2 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck2p tank_p kd2 cap_cmim w=4.2u l=4.2u m=4
xck2n tank_n ks2 cap_cmim w=4.2u l=4.2u m=4
xmsw2 kd2 sw2 ks2 vss sg13_lv_nmos w=54u l=0.13u ng=24 m=4 as=11.61p ad=10.26p ps=74.61u pd=64.26u
xrk2d kd2 bb2 vss rppd w=0.5u l=38.19u m=4
xrk2s ks2 bb2 vss rppd w=0.5u l=38.19u m=4

xmpg3 sw3 band3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng3 sw3 band3 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb3 bb3 sw3 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb3 bb3 sw3 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck3p tank_p kd3 cap_cmim w=4.2u l=4.2u m=8
xck3n tank_n ks3 cap_cmim w=4.2u l=4.2u m=8
xmsw3 kd3 sw3 ks3 vss sg13_lv_nmos w=54u l=0.13u ng=24 m=8 as=11.61p ad=10.26p ps=74.61u pd=64.26u
xrk3d kd3 bb3 vss rppd w=0.5u l=38.19u m=8
xrk3s ks3 bb3 vss rppd w=0.5u l=38.19u m=8

* No centring capacitor: the bank's off-state junctions centre the range, and 32 fF
* of fixed capacitance across the tank narrowed it by 3 percent.
cw_tank_p tank_p vss 8f ; wire
cw_tank_n tank_n vss 8f ; wire
.ends vco

* Tail segment, nx times mult units of 50 uA
.subckt vco_tail tail ntb gate vss nx=1 mult=1
xq tail ntb e vss npn13G2 Nx={nx} m={mult}
xr e s vss rppd w={0.461u*nx*mult} l=1u
xm s gate vss vss sg13_lv_nmos w=5u l=0.13u m={nx*mult} as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends vco_tail

* Code logic gates
.subckt vco_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
.ends vco_inv

.subckt vco_nor2 y a b vdd vss
xpa p a vdd vdd sg13_lv_pmos w=2.24u l=0.13u as=0.7616p ad=0.7616p ps=4.92u pd=4.92u
xpb y b p vdd sg13_lv_pmos w=2.24u l=0.13u as=0.7616p ad=0.7616p ps=4.92u pd=4.92u
xna y a vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xnb y b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
.ends vco_nor2

.subckt vco_nor3 y a b c vdd vss
xpa p1 a vdd vdd sg13_lv_pmos w=3.36u l=0.13u as=1.1424p ad=1.1424p ps=7.4u pd=7.4u
xpb p2 b p1 vdd sg13_lv_pmos w=3.36u l=0.13u as=1.1424p ad=1.1424p ps=7.4u pd=7.4u
xpc y c p2 vdd sg13_lv_pmos w=3.36u l=0.13u as=1.1424p ad=1.1424p ps=7.4u pd=7.4u
xna y a vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xnb y b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xnc y c vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
.ends vco_nor3
