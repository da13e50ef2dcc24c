Jersamp closed loop on transistors
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/blocks/divider.sp"
.include "@ROOT@/blocks/jersamp.sp"

.param tref={1/720e6}
.param ref_delay=@REF_DELAY@
.param vctrl_start=@VCTRL@
.options method=trap klu

* supplies ramped over 1 ns, because the operating point of the whole IP does not converge
vvdd vdd 0 pwl(0 0 1n {vdd})
vvcc vcc 0 pwl(0 0 1n {vcc})

* reference through 50 ohm with 50 ps edges
vref ref_src 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})
rref ref_src ref_in 50

* static controller levels, ramped with vdd
vband0 band0 0 pwl(0 0 1n @BAND0@)
vband1 band1 0 pwl(0 0 1n @BAND1@)
vband2 band2 0 pwl(0 0 1n @BAND2@)
vband3 band3 0 pwl(0 0 1n @BAND3@)
vp0 p0 0 pwl(0 0 1n @P0@)
vp1 p1 0 pwl(0 0 1n @P1@)
vp2 p2 0 pwl(0 0 1n @P2@)
vp3 p3 0 pwl(0 0 1n @P3@)
vtrim0 trim0 0 pwl(0 0 1n @TRIM0@)
vtrim1 trim1 0 pwl(0 0 1n @TRIM1@)
vtrim2 trim2 0 pwl(0 0 1n @TRIM2@)
vtrim3 trim3 0 pwl(0 0 1n @TRIM3@)
vamp0 amp0 0 pwl(0 0 1n @AMP0@)
vamp1 amp1 0 pwl(0 0 1n @AMP1@)
vamp2 amp2 0 pwl(0 0 1n @AMP2@)
vstep step 0 0
vstep_dir step_dir 0 0
vosc_en osc_en 0 pwl(0 0 1n {vdd})
vdiv_en div_en 0 pwl(0 0 1n {vdd})
vdiv_rst div_rst 0 0
* sspump held through start-up, released once at the end of the open-loop warm-up
vss_hold ss_hold 0 pwl(0 0 1n {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vff_hold ff_hold 0 pwl(0 0 1n {vdd})
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vact_clr act_clr 0 0

* design under test
xdut ref_in out_p out_n band0 band1 band2 band3 amp0 amp1 amp2 p0 p1 p2 p3
+ trim0 trim1 trim2 trim3 step step_dir osc_en div_en div_rst ss_hold ff_hold preset0 preset1 act_clr
+ act early clk90 div_out vcc vdd 0 jersamp

* tripler input, each side
xrload_p out_p 0 0 rppd w=2u l=3.5u
xrload_n out_n 0 0 rppd w=2u l=3.5u
xcload_p out_p 0 cap_cmim w=8.2u l=8.2u
xcload_n out_n 0 cap_cmim w=8.2u l=8.2u

* controller inputs
xload_act act_load act vdd 0 sg13g2_inv_1
xload_early early_load early vdd 0 sg13g2_inv_1
xload_clk90 clk90_load clk90 vdd 0 sg13g2_inv_1
xload_div div_load div_out vdd 0 sg13g2_inv_1

* start the filter at the preset
* The 3 mV on tank_p at zero supply puts 2 mA in the coil, which starts the
* oscillator at the same phase in every run.
.ic v(xdut.vctrl)={vctrl_start} v(xdut.xfilter.nz)={vctrl_start} v(xdut.tank_p)=0.003

.control
set num_threads=1
save v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.samp) i(vvdd) i(vvcc)
tran @STEP@ @TSTOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.samp) i(vvdd) i(vvcc)
.endc
.end
