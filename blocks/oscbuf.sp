* Tank output buffer, emitter followers
.subckt oscbuf tank_p tank_n out_p out_n en ibias vcc vss

* reference diode
* Nx=2 unit at 100 uA keeps ibias near 0.8 V, inside the bias block's compliance
xqref ibias ibias eref vss npn13G2 Nx=2
* The block has no vdd, so en gates the emitters directly. The reference carries the
* same switch as one sink unit to keep the mirror ratio across corners.
* 3.33u/0.13u: 15 mV at 100 uA
xmref eref en vss vss sg13_lv_nmos w=3.33u l=0.13u as=1.133p ad=1.133p ps=7.347u pd=7.347u

* current sinks
* 30 times the reference's area a side, 3 mA each: enough to pull 100 fF down at
* 20 GHz with 0.25 V of swing. Six Nx=10 devices keep the substrate capacitance on
* the emitter near 50 fF, where thirty small ones would hang 0.6 pF there.
xqsp emit_p ibias esp vss npn13G2 Nx=10 m=6
xqsn emit_n ibias esn vss npn13G2 Nx=10 m=6
xmsp esp en vss vss sg13_lv_nmos w=3.33u l=0.13u m=30 as=1.133p ad=1.133p ps=7.347u pd=7.347u
xmsn esn en vss vss sg13_lv_nmos w=3.33u l=0.13u m=30 as=1.133p ad=1.133p ps=7.347u pd=7.347u

* followers
* Nx=4: 9 mA knee covers the load's peak charging current, 4 fF of base-collector
* capacitance on the tank
xqfp vcc tank_p emit_p vss npn13G2 Nx=4
xqfn vcc tank_n emit_n vss npn13G2 Nx=4
cw_emit_p emit_p vss 5f ; wire
cw_emit_n emit_n vss 5f ; wire

* output coupling
* The tripler biases its own input. Coupling through 1 pF (8 ohm at 20 GHz) keeps its
* 500 ohm from drawing follower current when en is low.
xcop emit_p out_p cap_cmim w=25.77u l=25.77u
xcon emit_n out_n cap_cmim w=25.77u l=25.77u
cw_out_p out_p vss 10f ; wire
cw_out_n out_n vss 10f ; wire
.ends oscbuf
