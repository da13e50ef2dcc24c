* Tank amplitude detector
.subckt ampdet tank_p tank_n amp_hi en ibias vcc vdd vss
* ibias stays biased with en low, so the bias block's PMOS on vcc never sees its drain
* pulled to vss. en only forces amp_hi low.

* bias line
* 2u/1u NMOS units at 10 uA each; the diode takes the 40 uA of ibias
xmnd ibias ibias vss vss sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* peak detector
* Nx=1 followers, a few fF on each tank side
xqpp vcc tank_p peak vss npn13G2 Nx=1
xqpn vcc tank_n peak vss npn13G2 Nx=1
* 20 uA into 100 fF: settles in about 0.2 ns and droops 5 mV between crests
xmpk peak ibias vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xchold peak vss cap_cmim w=8.2u l=8.2u
cw_peak peak vss 3f ; wire

* reference follower
* The follower carries 30 uA, 1.5 times the detector's mean current, plus the 10 uA
* of the trip level. That ratio matches the VBE a follower shows at the crest of a
* 0.25 V sine over temperature, so the trip level holds from -40 to 125 C.
xqref vcc vcc erefx vss npn13G2 Nx=1
xmref erefx ibias vss vss sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcref erefx vss cap_cmim w=8.2u l=8.2u

* trip level
* 10 uA of the bias block's flat current through R lifts the reference above the
* follower. R over the bias block's own rppd sets the level, so no resistor corner
* moves it. The PMOS sit on vcc for headroom above the reference.
xmthn thn ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmthd thn thn vcc vcc sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmths ref thn vcc vcc sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcthn thn vcc cap_cmim w=6u l=6u
* 17.9 kohm sets the trip near 0.478 V, half a code step under the 0.5 V target
xrth ref erefx vss rppd w=0.5u l=34.23u
* 200 fF across R keeps the comparator's kick off the reference
xcth ref erefx cap_cmim w=11.5u l=11.5u
cw_ref ref vss 3f ; wire

* comparator
* The inputs sit from 0.78 V (slow, cold, low vcc) to 1.2 V, too high for a PMOS load
* on vdd, so the NMOS pair folds into PMOS cascodes. The fold sources carry 1.5 times
* the tail, so neither side starves when the pair switches over.
xmct ct ibias vss vss sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc1 f1 ref ct vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc2 f2 peak ct vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfn thf ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfd thf thf vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcthf thf vdd cap_cmim w=6u l=6u
xmf1 f1 thf vdd vdd sg13_lv_pmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmf2 f2 thf vdd vdd sg13_lv_pmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk1 o1 vk f1 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmk2 c2 vk f2 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmm1 o1 o1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmm2 c2 o1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate, one long PMOS diode below vdd
xmks vk ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkd vk vk vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvk vk vdd cap_cmim w=6u l=6u

* output
* c2 falls when the peak rises above the reference, so amp_hi = not c2 and en
xmo1p c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1n c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2pa hi_b c2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2pb hi_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2na hi_b c2b no2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2nb no2 en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo3p amp_hi hi_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo3n amp_hi hi_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ampdet
