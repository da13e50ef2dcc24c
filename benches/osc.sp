Oscillator tuning range, gain, amplitude calibration and drift

.include $ROOT/blocks/divider.sp

* 1 Tohm on every node keeps the matrix regular where the HBT thermal nodes stopped
* the operating point at slow and -40 C. The default Newton limit is kept: where the
* plain Newton start fails, gmin stepping converges in under 500 iterations, while a
* limit of 1000 spent 1000 before it.
.options method=trap rshunt=1e12
* The guess for the flat bias cell keeps Newton away from its resistor-only state.
* The ramp run checks that the cell starts by itself.
.nodeset v(xbias.va)=0.70 v(xbias.vb)=0.70 v(xbias.pg)={vcc-0.65}

* supplies, each HBT block on its own vcc source to read its current
* rampfrom = 0 starts every supply from zero for the start-up run, which also holds en
* low until enat
.param rampfrom=1
.param enat=1n
.param kickat=0
vvdd vdd 0 pwl(0 {rampfrom*vdd} 1n {vdd})
vvcc vcc 0 pwl(0 {rampfrom*vcc} 1n {vcc})
vvccbias vccbias 0 pwl(0 {rampfrom*vcc} 1n {vcc})
vvccbuf vccbuf 0 pwl(0 {rampfrom*vcc} 1n {vcc})
vvccdiv vccdiv 0 pwl(0 {rampfrom*vcc} 1n {vcc})
vvccamp vccamp 0 pwl(0 {rampfrom*vcc} 1n {vcc})

* controls, set again for every run
ven en 0 pwl(0 {rampfrom*vdd} {enat} {rampfrom*vdd} {enat+0.1n} {vdd})
vvc vctrl 0 dc 0.6 ac 1
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
va0 amp0 0 0
va1 amp1 0 0
va2 amp2 0 0

* bias, with diode receivers on the CMOS outputs
* vmvco reads the oscillator's reference current for the start-up run
xbias en ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vccbias vdd 0 bias
vmvco ibias_vco ibias_osc 0
xmss ibias_ss ibias_ss 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* oscillator
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 en ibias_osc vcc vdd 0 vco
cw_tank_p tank_p 0 8f ; wire
cw_tank_n tank_n 0 8f ; wire

* amplitude detector, read by one kit inverter as in the controller
xampdet tank_p tank_n amp_hi en ibias_amp vccamp vdd 0 ampdet
xload_amp_hi amp_hi_load amp_hi vdd 0 sg13g2_inv_1

* buffer into the tripler's input, 100 fF and 500 ohm a side
xoscbuf tank_p tank_n out_p out_n en ibias_buf vccbuf 0 oscbuf
xtcp out_p 0 cap_cmim w=8.11u l=8.11u
xtcn out_n 0 cap_cmim w=8.11u l=8.11u
xtrp out_p 0 0 rppd w=1u l=1.654u
xtrn out_n 0 0 rppd w=1u l=1.654u

* sampler, held in track through 50 ohm
vsamp sampsource 0 pwl(0 {rampfrom*vdd} 1n {vdd})
rsamp sampsource samp 50
vsampb sampbsource 0 0
rsampb sampbsource samp_b 50
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler

* divider input stage, biased as the divider biases it
* The 200 uA NMOS diode and the standby switch are copies of the divider's own.
xmdio ibias_div ibias_div 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmsw nsw en 0 0 sg13_lv_nmos w=400u l=0.13u as=136p ad=136p ps=800.68u pd=800.68u
xin tank_p tank_n ck1p ck1n eb ibias_div nsw vccdiv 0 divider_input

* first cell's clock input
* The cell's 9u coupling caps, its 10 kohm gate bias and its four 16u/0.13u switch gates
* a side load the followers as the cell does. The latches themselves are left out: they
* took a third of the bench's run time and do not reach the tank.
xmgd gbias gbias 0 0 sg13_lv_nmos w=1.8u l=0.26u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmpr pr ibias_div 0 0 sg13_lv_nmos w=1.6u l=0.26u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpdio pr pr vccdiv vccdiv sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib1 gbias pr vccdiv vccdiv sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xccp ck1p gp cap_cmim w=9u l=9u
xccn ck1n gn cap_cmim w=9u l=9u
xrgp gbias gp 0 rppd w=0.5u l=19u
xrgn gbias gn 0 rppd w=0.5u l=19u
xmgp 0 gp 0 0 sg13_lv_nmos w=16u l=0.13u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmgn 0 gn 0 0 sg13_lv_nmos w=16u l=0.13u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
cw_gp gp 0 3f ; wire to the switch gates
cw_gn gn 0 3f ; wire to the switch gates

* thermometer for the records
btemp tsense 0 v=temper
rtemp tsense 0 1k

* start-up kick, 100 fC across the tank, standing in for device noise
* It starts the tank a little above its final swing. The frequency is within 0.1
* percent of its final value 0.6 ns later, the amplitude within 2 percent after 2 ns.
ikick tank_n tank_p pulse(0 10m {kickat} 5p 5p 10p 1)
.end
