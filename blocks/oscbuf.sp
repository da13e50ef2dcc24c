* Tank output buffer, emitter followers
.subckt oscbuf tank_p tank_n out_p out_n en ibias vcc vss

* reference diode
* Nx=1 at 100 uA keeps ibias near 0.8 V, inside the bias block's compliance
xqref ibias ibias eref vss npn13G2 Nx=1
* The block has no vdd, so en gates every emitter directly. Each HBT of the current
* chain carries the same switch per 100 or 217 uA to keep the ratios across corners.
* 3.33u/0.13u: 15 mV at 100 uA
xmref eref en vss vss sg13_lv_nmos w=3.33u l=0.13u as=1.133p ad=1.133p ps=7.347u pd=7.347u

* current gain to the sink density
* The sinks run at 650 uA per emitter unit, so their reference must too. The 100 uA
* input is doubled by xqmid and raised 3.25 times by the PMOS mirror into xqhd.
xqmid mirror ibias emid vss npn13G2 Nx=2
xmmid emid en vss vss sg13_lv_nmos w=3.33u l=0.13u m=2 as=1.133p ad=1.133p ps=7.347u pd=7.347u
* 10u/0.5u: 0.6 V gate drive at 50 uA a unit, so 0.5 V of drain headroom at vcc 1.425 V
* leaves the output in saturation
xmpd mirror mirror vcc vcc sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpo sinkref mirror vcc vcc sg13_lv_pmos w=10u l=0.5u m=13 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqhd sinkref sinkref ehd vss npn13G2 Nx=1
xmhd ehd en vss vss sg13_lv_nmos w=3.33u l=0.13u m=3 as=1.133p ad=1.133p ps=7.347u pd=7.347u
cw_mirror mirror vss 3f ; wire
cw_sinkref sinkref vss 8f ; wire to both sinks
* 0.5 pF holds the sinks' base line against the second harmonic that their base-collector
* capacitance couples in, which raised their mean current by 12 percent
xcsink sinkref vss cap_cmim w=18.2u l=18.2u

* current sinks
* One Nx=10 device a side, ten times xqhd at its density: 6.4 mA at tt, 5.5 mA at slow.
* Few large devices keep the collector-substrate capacitance off the emitter node,
* because each device adds about 8 fF of substrate branch whatever its size.
xqsp emit_p sinkref esp vss npn13G2 Nx=10
xqsn emit_n sinkref esn vss npn13G2 Nx=10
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
