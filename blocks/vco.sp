* LC oscillator core, bank and varactor
.subckt vco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 en ibias vcc vdd vss

* enable
xmpen en_b en vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmnen en_b en vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* bias reference
* Nx=2 unit at 100 uA keeps ibias near 0.8 V, inside the bias block's compliance
xqref ibias ibias eref vss npn13G2 Nx=2
* 300 ohm, 30 mV of degeneration for the mirrors below
xrd eref vss vss rppd w=1.1u l=1u
* 500 ohm with 2 pF filters the reference noise above 160 MHz
xrtf ibias ntb vss rppd w=0.66u l=1u
xctf ntb vss cap_cmim w=36.5u l=36.5u
* 2u/0.13u pulls the mirror line to vss when en is low
xmoff ntb en_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail
* 24 times the reference's area, 2.3 mA for every band. Nx=8 devices keep the
* substrate capacitance on the tail near 70 fF.
xqtail tail ntb etail vss npn13G2 Nx=8 m=6
* 12.5 ohm, the reference's 300 ohm over 24
xrte etail vss vss rppd w=26.4u l=1u
* 8 more units of area while band3 is low, so the lossier low bands get 3 mA and the
* differential peak swing stays within 0.4 to 0.65 V across the bank at typical
xqtx tail ntb etx vss npn13G2 Nx=8 m=2
* 28.5 ohm plus the switch's 9 ohm makes the 300 ohm over 8
xrtx etx stx vss rppd w=11.58u l=1u
* 60u/0.13u: about 9 ohm at full gate drive
xmtx stx sw3 vss vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u

* base bias replica
* The diode rides on a 200 uA copy of the tail, so the core emitters sit 0.15 V
* below vcc less one Vbe whatever the temperature.
* 750 ohm drops 0.15 V, keeping the core's base-collector junction off at full swing
xrbb vcc nbb vss rppd w=0.5u l=1.173u
xcbb nbb vss cap_cmim w=25.77u l=25.77u
xqb nbb nbb er vss npn13G2 Nx=1
xqtr er ntb etr vss npn13G2 Nx=2 m=2
* 150 ohm, the reference's 300 ohm over 2
xrtr etr vss vss rppd w=2.2u l=1u

* core
* Nx=2 keeps the 3 mA peak below the knee current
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
* The ladder ends on an npn diode, so the lower taps fall by about 0.5 and 1 mV/K.
* That offsets the core's and buffer's large-signal drift toward lower frequency
* when hot.
* 20 kohm in all, 25 uA from vdd
xrl0 vdd vt0 vss rppd w=0.5u l=16.654u
xrl1 vt0 vt1 vss rppd w=0.5u l=18.885u
xrl2 vt1 vdio vss rppd w=0.5u l=2.077u
* Nx=4 puts the diode near 0.71 V, just under the lowest tap
xqdio vdio vdio vss vss npn13G2 Nx=4
xcdv0 vt0 vss cap_cmim w=12.9u l=12.9u
xcdv1 vt1 vss cap_cmim w=12.9u l=12.9u

* varactor segments
* Each side's gate is AC coupled from the tank and biased through 10 kohm. Source,
* drain and bulk sit on vctrl in an isolated p-well (nBuLay, n-well ring on vdd), so
* the oxide only ever sees gate to vctrl.
* The top segment uses 0.25 um gates: its lower threshold reaches the window top
* with the gate bias at vdd.
* 13 x 1u/0.25u, 66 fF at most a side; 273 fF coupling is 4.1 times that
xcv0p tank_p gp0 cap_cmim w=13.44u l=13.44u
xcv0n tank_n gn0 cap_cmim w=13.44u l=13.44u
xrg0p gp0 vdd vss rppd w=0.5u l=18.96u
xrg0n gn0 vdd vss rppd w=0.5u l=18.96u
xmv0p vctrl gp0 vctrl vctrl sg13_lv_nmos w=1u l=0.25u m=13 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv0n vctrl gn0 vctrl vctrl sg13_lv_nmos w=1u l=0.25u m=13 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 19 x 1u/0.13u, 55 fF at most a side; 228 fF coupling is 4.1 times that
xcv1p tank_p gp1 cap_cmim w=12.28u l=12.28u
xcv1n tank_n gn1 cap_cmim w=12.28u l=12.28u
xrg1p gp1 vt0 vss rppd w=0.5u l=18.96u
xrg1n gn1 vt0 vss rppd w=0.5u l=18.96u
xmv1p vctrl gp1 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=19 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv1n vctrl gn1 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=19 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 23 x 1u/0.13u, 67 fF at most a side; 276 fF coupling is 4.1 times that
xcv2p tank_p gp2 cap_cmim w=13.51u l=13.51u
xcv2n tank_n gn2 cap_cmim w=13.51u l=13.51u
xrg2p gp2 vt1 vss rppd w=0.5u l=18.96u
xrg2n gn2 vt1 vss rppd w=0.5u l=18.96u
xmv2p vctrl gp2 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=23 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv2n vctrl gn2 vctrl vctrl sg13_lv_nmos w=1u l=0.13u m=23 rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_vctrl vctrl vss 10f ; wire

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
* 2^k copies of the unit: 19 fF a side and a 24u/0.13u switch (Q near 25 closed,
* 10 fF a side of step).
* 20 kohm bias resistors a unit load the tank by under 3 percent.
xmpg0 sw0 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng0 sw0 band0 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb0 bb0 sw0 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb0 bb0 sw0 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck0p tank_p kd0 cap_cmim w=3.506u l=3.506u
xck0n tank_n ks0 cap_cmim w=3.506u l=3.506u
xmsw0 kd0 sw0 ks0 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xrk0d kd0 bb0 vss rppd w=0.5u l=38.19u
xrk0s ks0 bb0 vss rppd w=0.5u l=38.19u

xmpg1 sw1 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng1 sw1 band1 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb1 bb1 sw1 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb1 bb1 sw1 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1p tank_p kd1 cap_cmim w=3.506u l=3.506u m=2
xck1n tank_n ks1 cap_cmim w=3.506u l=3.506u m=2
xmsw1 kd1 sw1 ks1 vss sg13_lv_nmos w=24u l=0.13u ng=12 m=2 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xrk1d kd1 bb1 vss rppd w=0.5u l=38.19u m=2
xrk1s ks1 bb1 vss rppd w=0.5u l=38.19u m=2

xmpg2 sw2 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng2 sw2 band2 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb2 bb2 sw2 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb2 bb2 sw2 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck2p tank_p kd2 cap_cmim w=3.506u l=3.506u m=4
xck2n tank_n ks2 cap_cmim w=3.506u l=3.506u m=4
xmsw2 kd2 sw2 ks2 vss sg13_lv_nmos w=24u l=0.13u ng=12 m=4 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xrk2d kd2 bb2 vss rppd w=0.5u l=38.19u m=4
xrk2s ks2 bb2 vss rppd w=0.5u l=38.19u m=4

xmpg3 sw3 band3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmng3 sw3 band3 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmpb3 bb3 sw3 vhi vhi sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb3 bb3 sw3 vlo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck3p tank_p kd3 cap_cmim w=3.506u l=3.506u m=8
xck3n tank_n ks3 cap_cmim w=3.506u l=3.506u m=8
xmsw3 kd3 sw3 ks3 vss sg13_lv_nmos w=24u l=0.13u ng=12 m=8 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xrk3d kd3 bb3 vss rppd w=0.5u l=38.19u m=8
xrk3s ks3 bb3 vss rppd w=0.5u l=38.19u m=8

* centring capacitor
* 65.5 fF across the tank leaves equal margin to the two channels at the slow
* and fast corners
xcpad tank_p tank_n cap_cmim w=6.555u l=6.555u
cw_tank_p tank_p vss 8f ; wire
cw_tank_n tank_n vss 8f ; wire
.ends vco
