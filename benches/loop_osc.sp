Jersamp oscillator and filter fit for the loop bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@DIR@/divider.sp"

* Extra Newton iterations let the operating point converge at -40 C with the
* sampler on the tank.
.options method=trap itl1=1000

* supplies and controls
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vosc_en osc_en 0 {vdd}
vvc @VCTRL_NET@ 0 dc @VCTRL@ ac 1
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
vband3 band3 0 @BAND3@
vamp0 amp0 0 @AMP0@
vamp1 amp1 0 @AMP1@
vamp2 amp2 0 @AMP2@
vdiv_en @DIV_EN@ 0 {vdd}

* oscillator with bias, buffer, amplitude detector and sampler from the top level
@TOP@

* sampler held in track through 50 ohm
vsamp samp_src 0 {vdd}
rsamp samp_src @SAMP@ 50
vsamp_b samp_b_src 0 0
rsamp_b samp_b_src @SAMP_B@ 50

* pump bias lines end in diodes of the pumps' input size
xmss @SS_IBIAS@ @SS_IBIAS@ 0 0 sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmff @FF_IBIAS@ @FF_IBIAS@ 0 0 sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* divider input stage with its mirror diode, enable switch and the first cell's
* coupled clock gates, about 40 fF a side
xdin @TANK_P@ @TANK_N@ ck1p ck1n eb @DIV_IBIAS@ nsw vcc 0 divider_input
xmdio @DIV_IBIAS@ @DIV_IBIAS@ 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmsw nsw @DIV_EN@ 0 0 sg13_lv_nmos w=400u l=0.13u as=136p ad=136p ps=800.68u pd=800.68u
xck1p ck1p 0 cap_cmim w=5.1u l=5.1u
xck1n ck1n 0 cap_cmim w=5.1u l=5.1u

* tripler input, each side
xrload_p out_p 0 0 rppd w=2u l=3.5u
xrload_n out_n 0 0 rppd w=2u l=3.5u
xcload_p out_p 0 cap_cmim w=8.2u l=8.2u
xcload_n out_n 0 cap_cmim w=8.2u l=8.2u

* controller inputs
@OUTPUT_LOADS@

* loop filter on its own, for its admittance
vfilt fin 0 dc 0 ac 1
xfilt fin 0 filter

* start-up kick, 20 fC across the tank
ikick @TANK_N@ @TANK_P@ pulse(0 2m 0 5p 5p 10p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* load on vctrl and filter admittance at the operating point
op
ac dec 5 100k 1g
let yvc_re = real(-i(vvc))
let yvc_im = imag(-i(vvc))
let yf_re = real(-i(vfilt))
let yf_im = imag(-i(vfilt))
wrdata @NAME@_ac.txt yvc_re yvc_im yf_re yf_im

* tuning points
foreach level @LEVELS@
 alter vvc dc = $level
 tran @STEP@ @TSTOP@ 0 @STEP@
 wrdata @NAME@_$level v(@TANK_P@) v(@TANK_N@) v(amp_hi)
end
.endc
.end
