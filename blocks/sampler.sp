* Sub-sampling track-and-hold
.subckt sampler tank_p tank_n samp samp_b vs_p vs_n vdd vss

* switch-side bias, vdd / 6
* 5:1 divider, 7 uA from vdd. The half-size dummies on the hold nodes take back the
* switches' channel charge, so the held level stays near this bias, which is also the
* level that sspump equalises its inputs to. A held level away from it steps the pump's
* input common mode every cycle, and the pair then rectifies the step into extra gain
* that moves with corner.
xrtop vdd vb vss rppd w=0.5u l=271u
xrbot vb vss vss rppd w=0.5u l=54.2u
* 150 fF holds vb against the kickback of both sides
xcvb vb vss cap_cmim w=10u l=10u

* tank coupling
* 26 fF against about 20 fF at the switch node passes about 0.55 of the tank's swing
* to that node. The held sample keeps 0.21 to 0.26 of the swing over corners (spur
* bench).
* The switch node must stay above 0 V, or the gate of the conducting switch sees more
* than vdd, so this ratio and vb are set together.
xccp tank_p ap cap_cmim w=4.2u l=4.2u
xccn tank_n an cap_cmim w=4.2u l=4.2u
* 20 kohm: corner near 200 MHz, far below the carrier
xrbp ap vb vss rppd w=0.5u l=38u
xrbn an vb vss rppd w=0.5u l=38u
* 3 fF shunt bounds the swing in the few ps when neither hold node is attached
xcbp ap vss cap_cmim w=1.41u l=1.41u
xcbn an vss cap_cmim w=1.41u l=1.41u
cw_ap ap vss 1f ; wire
cw_an an vss 1f ; wire

* track switches
* 9u/0.13u with the source near vdd / 6: about 190 ohm at slow, which puts the track
* bandwidth above three times the carrier there, so the held share of the tank swing
* moves little with corner
xmsp vs_p samp ap vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmsn vs_n samp an vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* 7.9 fF hold: kT/C near 0.7 mV, and the pump's 1.5 fF input costs only 15% of the sample
xchp vs_p vss cap_cmim w=2.3u l=2.3u
xchn vs_n vss cap_cmim w=2.3u l=2.3u
* half-size dummies on samp_b take up the charge that the switch leaves on the hold node
xmhp vs_p samp_b vs_p vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmhn vs_n samp_b vs_n vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* dummies on samp_b
* Each dummy hangs a copy of the hold node, its half-size dummy included, on the switch
* node while the main switch is open, so the tank sees the same load in track and hold.
xmdp dp samp_b ap vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmdn dn samp_b an vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xcdp dp vss cap_cmim w=2.3u l=2.3u
xcdn dn vss cap_cmim w=2.3u l=2.3u
xmep dp samp dp vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmen dn samp dn vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends sampler
