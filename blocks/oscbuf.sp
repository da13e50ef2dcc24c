* Tank output buffer, emitter followers
.subckt oscbuf tank_p tank_n out_p out_n en ibias vcc vss

* reference diode
* Nx=1 at 100 uA keeps ibias near 0.8 V, inside the bias block's compliance
xqref ibias ibias eref vss npn13G2 Nx=1
* The block has no vdd, so en gates every emitter directly. Each HBT carries one
* switch unit per 100 uA (reference side) or per 217 uA (sink side), so each mirror
* sees equal switch drops across corners.
* 3.33u/0.13u: 15 mV at 100 uA
xmref eref en vss vss sg13_lv_nmos w=3.33u l=0.13u as=1.133p ad=1.133p ps=7.347u pd=7.347u

* current gain to the sink density
* The sinks run at 650 uA per emitter unit, and their reference must match that
* density to hold the ratio. xqmid doubles the 100 uA, and the PMOS mirror raises it
* 3.25 times into xqhd.
xqmid mirror ibias emid vss npn13G2 Nx=2
xmmid emid en vss vss sg13_lv_nmos w=3.33u l=0.13u m=2 as=1.133p ad=1.133p ps=7.347u pd=7.347u
* 10u/0.5u: 0.6 V of gate drive at 50 uA a unit, and the output keeps 0.59 V of drain
* headroom at slow
xmpd mirror mirror vcc vcc sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpo sinkref mirror vcc vcc sg13_lv_pmos w=10u l=0.5u m=13 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqhd sinkref sinkref ehd vss npn13G2 Nx=1
xmhd ehd en vss vss sg13_lv_nmos w=3.33u l=0.13u m=3 as=1.133p ad=1.133p ps=7.347u pd=7.347u
cw_mirror mirror vss 3f ; wire
cw_sinkref sinkref vss 8f ; wire to both sinks

* current sinks
* One Nx=10 device a side at ten times xqhd: 6.4 mA at tt, 5.5 mA at slow, 7.2 mA at
* fast. Every device brings its own substrate branch, so one large sink a side keeps
* the emitter node light.
* Emitter node a side at 20 GHz (tt): tripler through 1.5 pF 111 fF, sink 30 fF
* (base-collector 20 fF, collector-substrate 4.5 fF), wire 5 fF, 146 fF in all
* (162 fF at slow, 133 fF at fast). The follower's 47 fF base-emitter capacitance is
* driven from the tank and draws no sink current.
xqsp emit_p sinkref esp vss npn13G2 Nx=10
xqsn emit_n sinkref esn vss npn13G2 Nx=10
xmsp esp en vss vss sg13_lv_nmos w=3.33u l=0.13u m=30 as=1.133p ad=1.133p ps=7.347u pd=7.347u
xmsn esn en vss vss sg13_lv_nmos w=3.33u l=0.13u m=30 as=1.133p ad=1.133p ps=7.347u pd=7.347u

* followers
* Nx=4: 9 mA knee covers the load's peak charging current, 10 fF of input capacitance
* on the tank
xqfp vcc tank_p emit_p vss npn13G2 Nx=4
xqfn vcc tank_n emit_n vss npn13G2 Nx=4
cw_emit_p emit_p vss 5f ; wire
cw_emit_n emit_n vss 5f ; wire

* output coupling
* The tripler biases its own input. Coupling through 1.5 pF keeps its 500 ohm from
* drawing follower current when en is low, and passes 0.93 of the emitter swing into
* its 100 fF where 1 pF passed 0.90. The bottom plates face the tripler.
xcop emit_p out_p cap_cmim w=31.57u l=31.57u
xcon emit_n out_n cap_cmim w=31.57u l=31.57u
cw_out_p out_p vss 20f ; wire and bottom plate
cw_out_n out_n vss 20f ; wire and bottom plate
.ends oscbuf
