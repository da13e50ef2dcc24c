* Sub-sampling track-and-hold
.subckt sampler tank_p tank_n samp samp_b vs_p vs_n vdd vss

* switch-side bias, 0.32 vdd
* 116 kohm over 54 kohm: 0.38 V at typical for 7 uA from vdd
xrtop vdd vb vss rppd w=0.5u l=222u
xrbot vb vss vss rppd w=0.5u l=104u
* 150 fF holds vb against the kickback of both sides
xcvb vb vss cap_cmim w=10u l=10u

* tank coupling
* 7.9 fF against about 13 fF at the switch node passes 0.38 of the tank swing. The
* switch node must stay above 0 V, or the gate of the conducting switch sees more
* than vdd, so this ratio and vb are set together.
xccp tank_p ap cap_cmim w=2.3u l=2.3u
xccn tank_n an cap_cmim w=2.3u l=2.3u
* 20 kohm: corner near 400 MHz, far below the carrier
xrbp ap vb vss rppd w=0.5u l=38u
xrbn an vb vss rppd w=0.5u l=38u
* 3 fF shunt bounds the swing in the few ps when neither hold node is attached
xcbp ap vss cap_cmim w=1.41u l=1.41u
xcbn an vss cap_cmim w=1.41u l=1.41u

* track switches
* 2.5u/0.13u: about 600 ohm at full overdrive, 5 ps with the hold node; wider
* switches gained little and doubled the charge dumped on the hold node
xmsp vs_p samp ap vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmsn vs_n samp an vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 7.9 fF hold: kT/C near 0.7 mV, and the pump's 1.5 fF input costs only 15% of the sample
xchp vs_p vss cap_cmim w=2.3u l=2.3u
xchn vs_n vss cap_cmim w=2.3u l=2.3u

* dummies on samp_b
* Each dummy hangs a copy of the hold node on the switch node while the main switch is
* open, so the tank sees the same load in track and hold. Same sizes as the main path.
xmdp dp samp_b ap vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmdn dn samp_b an vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcdp dp vss cap_cmim w=2.3u l=2.3u
xcdn dn vss cap_cmim w=2.3u l=2.3u
.ends sampler
