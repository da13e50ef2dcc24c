Oscillator with its tank loads
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/blocks/divider.sp"
* Extra Newton iterations let the operating point converge cold with the sampler on
* the tank, and on the pinned states of the noise runs.
.options method=trap itl1=1000

* supplies and static controls
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
ven en 0 {vdd}
vvc vctrl 0 @VCTRL@
vb0 band0 0 @BAND0@
vb1 band1 0 @BAND1@
vb2 band2 0 @BAND2@
vb3 band3 0 @BAND3@
va0 amp0 0 @AMP0@
va1 amp1 0 @AMP1@
va2 amp2 0 @AMP2@

* bias, with diode receivers on the CMOS outputs
xbias en ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
.nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vcc-0.65}
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xmss ibias_ss ibias_ss 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* oscillator
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 en ibias_vco vcc vdd 0 vco
cw_tank_p tank_p 0 8f ; wire
cw_tank_n tank_n 0 8f ; wire

* buffer into the tripler's input, 100 fF and 500 ohm a side
xoscbuf tank_p tank_n out_p out_n en ibias_buf vcc 0 oscbuf
xtcp out_p 0 cap_cmim w=8.11u l=8.11u
xtcn out_n 0 cap_cmim w=8.11u l=8.11u
xtrp out_p 0 0 rppd w=1u l=1.654u
xtrn out_n 0 0 rppd w=1u l=1.654u

* sampler, held in track through 50 ohm
vsamp sampsource 0 {vdd}
rsamp sampsource samp 50 noisy=0
vsampb sampbsource 0 0
rsampb sampbsource samp_b 50 noisy=0
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler

* divider input stage with the divider's own mirror diode and standby switch
xmdio ibias_div ibias_div 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmsw nsw en 0 0 sg13_lv_nmos w=400u l=0.13u as=136p ad=136p ps=800.68u pd=800.68u
xdivin tank_p tank_n ck1p ck1n eb ibias_div nsw vcc 0 divider_input
* first cell's coupled clock gates, about 40 fF a side at 20 GHz
xck1p ck1p 0 cap_cmim w=5.11u l=5.11u
xck1n ck1n 0 cap_cmim w=5.11u l=5.11u

@STIMULUS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
@CONTROL@
.endc
.end
