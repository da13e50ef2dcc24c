Jersamp settling run, behavioural oscillator and dividers
.include "@HEADER@"
.include "@NETLIST@"
.include "@DIR@/divider.sp"

.param tref={1/720e6}
.param vctrl_start=@VCTRL@
* The run starts from the operating point, as a loop in lock long after power-up.
* Without the oscillator and the divider it converges with a 1 Tohm shunt on every
* node and more Newton iterations; the sspump's starved cascode bias would take
* over 50 ns to settle from a supply ramp.
.options method=trap klu rshunt=1e12 itl1=500 itl6=200

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* reference through 50 ohm with 50 ps edges, starting halfway up an edge so that the
* refbuf coupling capacitor starts at its running charge
vref ref_src 0 pulse(0 {vdd} -25p 50p 50p {tref/2-50p} {tref})
rref ref_src ref_in 50

* static controller levels
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
vband3 band3 0 @BAND3@
vp0 p0 0 @P0@
vp1 p1 0 @P1@
vp2 p2 0 @P2@
vp3 p3 0 @P3@
vtrim0 trim0 0 @TRIM0@
vtrim1 trim1 0 @TRIM1@
vtrim2 trim2 0 @TRIM2@
vtrim3 trim3 0 @TRIM3@
vamp0 amp0 0 @AMP0@
vamp1 amp1 0 @AMP1@
vamp2 amp2 0 @AMP2@
vstep step 0 0
vstep_dir step_dir 0 0
vosc_en osc_en 0 {vdd}
vdiv_en div_en 0 {vdd}
vdiv_rst div_rst 0 0
* sspump released once the tank amplitude has settled; the loop closes later
* through the tuning input
vss_hold ss_hold 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vff_hold ff_hold 0 {vdd}
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vact_clr act_clr 0 0

* top level on transistors less the oscillator and the dividers
@TOP@

* pump current meter
vmeter @PUMP_OUT@ @VCTRL_NET@ 0

* Lock preset: just before the loop closes, charge pulses put C1 and the vctrl
* node back at the lock voltage that the detector windows moved them from.
ipreset_c1 0 @FILTER_NZ@ pwl(0 0 1 0)
ipreset_vc 0 @VCTRL_NET@ pwl(0 0 1 0)

* Excess-phase oscillator through the tank's source impedance. Until sel rises its
* frequency follows fset, which holds f0 and steps the phase between the detector
* windows; then it follows the fitted tuning curve of the transistor oscillator.
nosc @TANK_P@ @TANK_N@ vcc freq ampl theta oscmod
.model oscmod osc f0=@F0@ rs=@RS@
bfreq freq 0 v = v(sel)*(@K0@ + @K1@*(v(@VCTRL_NET@)-@CENTRE@) + @K2@*(v(@VCTRL_NET@)-@CENTRE@)^2)*1e-9 + (1-v(sel))*v(fset)
vfset fset 0 pwl(@FSET@)
vsel sel 0 pulse(0 1 1 1p 1p 1 2)
vampl ampl 0 pwl(0 @AMPL@ 1 @AMPL@)
rtheta theta 0 1e15

* oscillator loads on vctrl and on its bias line
cvar @VCTRL_NET@ 0 @CVAR@
xqref @VCO_IBIAS@ @VCO_IBIAS@ eref 0 npn13G2 Nx=2
xrref eref 0 0 rppd w=1.1u l=1u

* divider input stage on transistors, with its mirror diode, enable switch and the
* first cell's coupled clock gates
xdin @TANK_P@ @TANK_N@ ck1p ck1n eb @DIV_IBIAS@ nsw vcc 0 divider_input
xmdio @DIV_IBIAS@ @DIV_IBIAS@ 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmsw nsw @DIV_EN@ 0 0 sg13_lv_nmos w=400u l=0.13u as=136p ad=136p ps=800.68u pd=800.68u
xck1p ck1p 0 cap_cmim w=5.1u l=5.1u
xck1n ck1n 0 cap_cmim w=5.1u l=5.1u

* feedback divider, behavioural, into the detector through 50 ohm and 50 ps edges
btank tank_diff 0 v = v(@TANK_P@) - v(@TANK_N@)
aosc [tank_diff] [osc_digital] adc_tank
.model adc_tank adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
adiv osc_digital div_digital divide_n
.model divide_n d_fdiv(div_factor=@NRATIO@ high_cycles=@HIGH@ i_count=0 rise_delay=1e-12 fall_delay=1e-12)
adiv_dac [div_digital] [div_src] dac_clock
rdiv div_src @DIV_OUT@ 50
cw_div @DIV_OUT@ 0 5f

* clkdiv8, behavioural, with the clock input loads of both dividers on ref_out
cw_ref_load @REF_OUT@ 0 12f
aref [@REF_OUT@] [ref_digital] adc_ref
.model adc_ref adc_bridge(in_low=@VLOW@ in_high=@VHIGH@ rise_delay=1e-12 fall_delay=1e-12)
aclk ref_digital clk_digital divide_8
.model divide_8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aclk_dac [clk_digital] [clk_src] dac_clock
rclk clk_src @CLK_OUT@ 50
.model dac_clock dac_bridge(out_low=0 out_high=@VDD@ out_undef=0 t_rise=50p t_fall=50p)

* tripler input, each side
xrload_p out_p 0 0 rppd w=2u l=3.5u
xrload_n out_n 0 0 rppd w=2u l=3.5u
xcload_p out_p 0 cap_cmim w=8.2u l=8.2u
xcload_n out_n 0 cap_cmim w=8.2u l=8.2u

* controller inputs
@OUTPUT_LOADS@
.ic v(@VCTRL_NET@)={vctrl_start} v(@FILTER_NZ@)={vctrl_start} v(theta)=0

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_in) v(@TANK_P@) v(@TANK_N@) v(@VCTRL_NET@) v(@FILTER_NZ@) v(theta) v(samp) v(pulse) i(vmeter) i(vvdd) i(vvcc)

* time a slice
stop when time > @MARK@
tran @STEP@ @TMAX@ 0 @STEP@
set tranplot = $curplot
shell python3 "@ROOT@/scripts/loop_bench.py" --hook mark --state @STATE@

* match the tank amplitude to the transistor oscillator's
delete all
stop when time > @SLICE@
resume
wrdata settle_part v(ref_in) v(@TANK_P@) v(@TANK_N@) v(theta) v(samp) v(pulse) i(vmeter) v(@VCTRL_NET@) v(@FILTER_NZ@)
shell python3 "@ROOT@/scripts/loop_bench.py" --hook slice --state @STATE@
load settle_slice.raw
let ampl_now = ampl
set ampl_value = "$&ampl_now"
setplot $tranplot
alter @vampl[pwl] = [ 0 $ampl_value 1 $ampl_value ]

* hold the phase in three detector windows, then preset the filter, step the phase
* off the lock point and close
delete all
stop when time > @DETECT@
resume
wrdata settle_part v(ref_in) v(@TANK_P@) v(@TANK_N@) v(theta) v(samp) v(pulse) i(vmeter) v(@VCTRL_NET@) v(@FILTER_NZ@)
shell python3 "@ROOT@/scripts/loop_bench.py" --hook detect --state @STATE@
load settle_detect.raw
let close_now = close
let next_now = next
let start_now = start
let rise_now = rise
let fall_now = fall
let high_now = high
let preset_now = preset
let preset_rise_now = preset_rise
let preset_fall_now = preset_fall
let preset_end_now = preset_end
let charge_c1_now = current_c1
let charge_vc_now = current_vc
set close_value = "$&close_now"
set next_value = "$&next_now"
set start_value = "$&start_now"
set rise_value = "$&rise_now"
set fall_value = "$&fall_now"
set high_value = "$&high_now"
set preset_value = "$&preset_now"
set preset_rise_value = "$&preset_rise_now"
set preset_fall_value = "$&preset_fall_now"
set preset_end_value = "$&preset_end_now"
set current_c1_value = "$&charge_c1_now"
set current_vc_value = "$&charge_vc_now"
setplot $tranplot
alter @ipreset_c1[pwl] = [ 0 0 $preset_value 0 $preset_rise_value $current_c1_value $preset_fall_value $current_c1_value $preset_end_value 0 ]
alter @ipreset_vc[pwl] = [ 0 0 $preset_value 0 $preset_rise_value $current_vc_value $preset_fall_value $current_vc_value $preset_end_value 0 ]
alter @vfset[pwl] = [ @FSET@ $start_value @F0G@ $rise_value $high_value $fall_value $high_value $close_value @F0G@ ]
alter @vsel[pulse] = [ 0 1 $close_value 1p 1p 1 2 ]

* run until the phase has settled
repeat @CHECKS@
 delete all
 stop when time > $next_value
 resume
 wrdata settle_part v(ref_in) v(@TANK_P@) v(@TANK_N@) v(@FILTER_NZ@)
 shell python3 "@ROOT@/scripts/loop_bench.py" --hook check --state @STATE@
 load settle_check.raw
 let done_now = done
 let next_now = next
 set done_value = "$&done_now"
 set next_value = "$&next_now"
 setplot $tranplot
 if $done_value > 0.5
  break
 end
end
wrdata settle v(ref_in) v(@TANK_P@) v(@TANK_N@) v(@VCTRL_NET@) v(@FILTER_NZ@) v(theta) i(vmeter) i(vvdd) i(vvcc)
.endc
.end
