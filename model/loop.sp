Jersamp behavioural loop
.options method=trap

* corner and reference
.param vdd=1.2 fref=720e6 nratio=27 tc=27
.param tref={1/fref} f0={nratio*fref} tref0=200p twopi=6.283185307179586

* run knobs
.param fshift_mhz=0 amp_scale=1 osc_stop=1 ss_fail=1 lock_offset_ps=0
.param restart_phase=0.3 leak_na=0 leak_sign=1 temp_start=27 temp_end=27
.param ramp_start=1 ramp_time=200u vctrl_start=0.6 theta_start=0
.param phase_step_ps=0 phase_step_time=1

* oscillator tuning, amplitude and the detector's threshold
.param famp=0 amp_code_cal=4

* control window and the fpump presets
.param vmid=0.57 window_low=0.25 window_high=0.89 preset_step=0.15

.param amp_cal=0.5 amp_step=0.12 amp_tc=0 amp_target={amp_cal*(1-amp_step/2)}
.param start_time=5n

* sub-sampling path: average current per rad at amp_cal and the fitted trim, clip level,
* and sspump's step response: a share pump_slow follows by pump_ratio a reference cycle,
* after pump_delay from the sample
.param kss=0.75u iclip=2u tp_share=0.45
.param pulser_delay=400p pulser_tc=0
.param pump_slow=0 pump_ratio=0.5 pump_delay=0

* frequency path
.param iup=50u idn=50u dz_up=70p dz_dn=70p min_up=1p min_dn=1p pfd_reset=100p
.param rpreset=10k

* divider and clk90
.param div_delay=150p div_tc=0

* filter
.param r1=4k c1=33p c2=2.5p

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 1.5

* reference, rising at tref0 + k tref, kept digital so that it adds no analog
* breakpoints
vrefrate refrate 0 1
aref refrate ref refclock
.model refclock d_osc(cntl_array=[0 2] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase=@REF_PHASE@ rise_delay=1e-12 fall_delay=1e-12)

* temperature in degrees C as a node voltage
vtemp temp 0 pwl(0 {temp_start} {ramp_start} {temp_start} {ramp_start+ramp_time} {temp_end})

* controller
* @CONTROLLER@

* Controller inputs that act on the analog side, as 0 or 1 V. Every other controller
* signal stays digital, because a digital-to-analog edge costs a dozen time points.
acodes [band0 band1 band2 band3 amp0 amp1 amp2 trim0 trim1 trim2 trim3 p0 p1 p2 p3
+ osc_en ss_hold preset0 preset1]
+ [band0_a band1_a band2_a band3_a amp0_a amp1_a amp2_a trim0_a trim1_a trim2_a trim3_a
+ p0_a p1_a p2_a p3_a osc_en_a ss_hold_a preset0_a preset1_a] tocode
.model tocode dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)

* codes
bband band 0 v=(v(band0_a)>0.5) + 2*(v(band1_a)>0.5) + 4*(v(band2_a)>0.5) + 8*(v(band3_a)>0.5)
bamp ampcode 0 v=(v(amp0_a)>0.5) + 2*(v(amp1_a)>0.5) + 4*(v(amp2_a)>0.5)
btrim trimcode 0 v=(v(trim0_a)>0.5) + 2*(v(trim1_a)>0.5) + 4*(v(trim2_a)>0.5) + 8*(v(trim3_a)>0.5)
bratio ratio 0 v=16 + (v(p0_a)>0.5) + 2*(v(p1_a)>0.5) + 4*(v(p2_a)>0.5) + 8*(v(p3_a)>0.5)

* oscillator on, with a first-order start and the stop knob
balive alivecmd 0 v=(v(osc_en_a)>0.5) * (time<osc_stop)
ralive alivecmd alive {start_time/1p}
calive alive 0 1p

* tuning law, GHz
ntune vctrl band ampcode temp alive freq tunemod
.model tunemod tuning f0={f0} vmid={vmid} xlow={window_low-vmid} xhigh={window_high-vmid} tc={tc}
+ famp={famp} amp_code_cal={amp_code_cal} fshift={fshift_mhz*1e-3}
+ @TUNING@

* amplitude and detector
bampl ampl 0 v=v(alive) * amp_scale * amp_cal * (1 + amp_step*(v(ampcode)-amp_code_cal)) * (1 + amp_tc*(v(temp)-tc))
bamphi amp_level 0 v=(v(ampl)>amp_target)
aamphi [amp_level] [amp_hi] tobit

* excess-phase oscillator; theta is in rad against f0
nosc tank_p tank_n vcc freq ampl theta oscmod
.model oscmod osc f0={f0} rs=150
rtank tank_p tank_n 1meg
.ic v(theta)={theta_start}

* phase step into theta: a 100 ps current pulse of the right charge
.param step_rad={twopi*f0*phase_step_ps*1e-12}
istep 0 theta pulse(0 {step_rad*1e-12/100p} {phase_step_time} 1p 1p {100p-1p} 1)

* sampling phase, moved by the pulser's drift; lock is at phase zero
bphase phase 0 v=v(theta) + 2*pi*f0*pulser_tc*(v(temp)-tc)
bperr perr 0 v=1e12*(v(phase) - 2*pi*floor(v(phase)/(2*pi) + 0.5))/(2*pi*f0)

* sampler and sspump: gm vs for Tp each cycle, clipped
@GATE@
bkss kssnow 0 v=kss*v(ampl)/amp_cal*@TRIM_GAIN@

* Detector current in uA as a node voltage, gated as sspump's input is. The pump's
* output follows it continuously, so only the input carries the gate. The delay is a
* first-order lag of the same time constant, which gives the same phase below a tenth
* of the reference, so no delay line sets the time step.
bdet detin 0 v=(v(ss_hold_a)<0.5)*(time<ss_fail)*v(gate)/tp_share * 1e6*iclip*tanh(v(kssnow)*sin(v(phase))/iclip)
.param tau_delay={max(pump_delay, 1p)} tau_slow={tref/ln(1/pump_ratio)}
rdetf detin detfast 1meg
cdetf detfast 0 {tau_delay/1meg}
rdets detfast detslow 1meg
cdets detslow 0 {tau_slow/1meg}
.ic v(detfast)=0 v(detslow)=0
bss 0 vctrl i=-(v(ss_hold_a)<0.5)*1e-6*((1-pump_slow)*v(detfast) + pump_slow*v(detslow))

* digital levels
vone onelevel 0 1
aone [onelevel 0] [one zero] tobit
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* clk90 = ref / 8
aclk ref clk90 fdiv8
.model fdiv8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)

* divider: restart on a ref edge, first edge a reference cycle later
* The gate opens three quarters of a cycle after the releasing edge, while div_out's
* phase is in its low half, so the first rise is a whole one.
aenable [div_en div_rst_b] divreq gateand
ainvrst div_rst div_rst_b invert
arestart divreq ref NULL NULL divrun divrun_b flop
adelay divrun divrun_late opendelay
aena [divrun divrun_late] divgate gateand2
.model opendelay d_buffer(rise_delay={0.75*tref} fall_delay=1p)
.model gateand d_and(rise_delay=1p fall_delay=1p)
.model gateand2 d_and(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
* d_dff adds rise_delay or fall_delay (1 ns by default) after clk_delay, set_delay or reset_delay.
.model flop d_dff(clk_delay=9p set_delay=9p reset_delay=9p rise_delay=1p fall_delay=1p ic=0)
adivgate [divgate] [divgate_a] tolevel1

* divider slip in oscillator cycles: follows theta in reset by integrating the same
* frequency, which keeps it exact at any step; steps counts the divider steps
* A step is taken half a reference cycle after the ref rise that samples it, away from
* the div_out edges near that rise.
astepq step ref NULL NULL stepq stepq_b flop
astepm stepq stepmid halfcycle
astepl stepmid stepmid_late steplen
aslip [stepmid stepmid_late_b] slipd gateand
ainvsl stepmid_late stepmid_late_b invert
.model halfcycle d_buffer(rise_delay={tref/2} fall_delay={tref/2})
.model steplen d_buffer(rise_delay=200p fall_delay=200p)
aslipa [slipd step_dir] [slipa stepdira] tolevel1
.model tolevel1 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
bsteps 0 steps i=1p*(2*v(stepdira)-1)*v(slipa)/200p
csteps steps 0 1p
bslip 0 slip i=1p*(1-v(divgate_a))*(v(freq)*1e9-f0)
cslip slip 0 1p
.ic v(slip)={theta_start/twopi} v(steps)=0

* divider phase into div_out
.param div_total={div_delay+lock_offset_ps*1e-12}
ndiv theta slip steps divgate_a alive freq temp ratio div_wave divoffset divmod
.model divmod divphase f0={f0} fref={fref} nratio={nratio} vhigh=1 tref0={tref0} delay={div_total}
+ delay_tc={div_tc} tc={tc} phase={restart_phase}
adiv [div_wave] [div_out] tobit

* PFD with reset delay, enabled by div_en as on chip; up and dn reach fpump only
* beyond the dead zone
ainvdiven div_en pfd_off invert
aup one ref NULL pfdrst qup qup_b flop
adn one div_out NULL pfdrst qdn qdn_b flop
arst [qup qdn] pfdboth resetand
aoff [pfdboth pfd_off] pfdrst gateor
.model resetand d_and(rise_delay={pfd_reset} fall_delay=10p)
.model gateor d_or(rise_delay=1p fall_delay=1p)
aupd qup qup_late updelay
adnd qdn qdn_late dndelay
.model updelay d_buffer(rise_delay={pfd_reset+10p+dz_up} fall_delay=1p)
.model dndelay d_buffer(rise_delay={pfd_reset+10p+dz_dn} fall_delay=1p)

* Each flop answers 10 ps after its edge, so an up pulse lasts the phase error plus
* pfd_reset plus 10 ps. A pulse that gets through carries at least min_up or min_dn, as the pump does.
aupe [qup qup_late] upe upwiden
adne [qdn qdn_late] dne dnwiden
.model upwiden d_and(rise_delay=1p fall_delay={min_up})
.model dnwiden d_and(rise_delay=1p fall_delay={min_dn})

* early: div_out sampled at the ref rise
aearly div_out ref NULL NULL early early_b flop

* act: sticky flag of any up or dn pulse beyond the dead zone, cleared by act_clr,
* which wins while both are high
aevent [upe dne] event gateor
ainvclr act_clr act_clr_b invert
aset [event act_clr_b] actset gateand
aact zero zero actset act_clr act act_b latch
.model latch d_dff(clk_delay=19p set_delay=19p reset_delay=19p rise_delay=1p fall_delay=1p ic=0)

* fpump
ainvh ff_hold ff_live invert
aupg [upe ff_live] upg gateand
adng [dne ff_live] dng gateand
apump [upg dng] [upa dna] tolevel1
bff 0 vctrl i=iup*v(upa) - idn*v(dna)

* fpump presets: 01 mid, 10 mid - step, 11 mid + step
bpre 0 vctrl i=((v(preset0_a)>0.5) || (v(preset1_a)>0.5)) * (vmid + preset_step*(v(preset1_a)>0.5)*(2*(v(preset0_a)>0.5)-1) - v(vctrl))/rpreset

* leakage out of vctrl, doubling every 10 C, scaled to 125 C
bleak vctrl 0 i=leak_sign*leak_na*1e-9*pow(2, (v(temp)-125)/10)

* filter
r1 vctrl nz {r1}
c1 nz 0 {c1}
c2 vctrl 0 {c2}
.ic v(vctrl)={vctrl_start} v(nz)={vctrl_start}

.control
set num_threads=1
pre_osdi @OSDI_OSC@
pre_osdi @OSDI_DIVPHASE@
pre_osdi @OSDI_TUNING@
@RUN@
.endc
.end
