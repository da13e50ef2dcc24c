* Reference buffer
.subckt refbuf ref_in ref_out vdd vss

* ac coupling and self-bias
* 0.49 pF: about 40 times the input gate, so the swing reaches the inverter whole
xcin ref_in x cap_cmim w=18u l=18u
* 100 kohm feedback: with the coupling cap a 3 MHz corner, far below 720 MHz
xrf x y1 vss rppd w=0.5u l=192u
* 2u/4u: equal rise and fall, so the self-bias point sits at the switching threshold
xmi1n y1 x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi1p y1 x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* taper, fanout 2 to 1.5 into about 90 fF of clock load and wire
xmi2n y2 y1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmi2p y2 y1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi3n y3 y2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi3p y3 y2 vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmi4n ref_out y3 vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmi4p ref_out y3 vdd vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
.ends refbuf
