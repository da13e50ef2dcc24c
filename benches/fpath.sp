Jersamp frequency path sign on transistors
.include $ROOT/blocks/divider.sp
.include $ROOT/blocks/jersamp.sp

.param tref = {1/720e6}
.param nratio = 27
* Channel 27 sits in band 6 at typical, 11 at slow and 1 at fast. The coil spread tells
* the corners apart.
.param band = {lcoil > 1.015 ? 11 : (lcoil < 0.985 ? 1 : 6)}
.param code = {nratio - 16}
.param vctrl_start = 0.61
.options method=trap klu rshunt=1e12

* supplies ramped over 1 ns, because the operating point of the whole IP does not converge
vvdd vdd 0 pwl(0 0 1n {vdd})
vvcc vcc 0 pwl(0 0 1n {vcc})

* reference through 50 ohm with 50 ps edges, its phase moved by the control section
vref ref_src 0 pulse(0 {vdd} 0.3013n 50p 50p {tref/2-50p} {tref})
rref ref_src ref_in 50

* band, ratio and trim 2, ramped with vdd
vband0 band0 0 pwl(0 0 1n {vdd*(band-2*floor(band/2))})
vband1 band1 0 pwl(0 0 1n {vdd*(floor(band/2)-2*floor(band/4))})
vband2 band2 0 pwl(0 0 1n {vdd*(floor(band/4)-2*floor(band/8))})
vband3 band3 0 pwl(0 0 1n {vdd*floor(band/8)})
vp0 p0 0 pwl(0 0 1n {vdd*(code-2*floor(code/2))})
vp1 p1 0 pwl(0 0 1n {vdd*(floor(code/2)-2*floor(code/4))})
vp2 p2 0 pwl(0 0 1n {vdd*(floor(code/4)-2*floor(code/8))})
vp3 p3 0 pwl(0 0 1n {vdd*floor(code/8)})
vtrim0 trim0 0 0
vtrim1 trim1 0 pwl(0 0 1n {vdd})
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vamp0 amp0 0 0
vamp1 amp1 0 0
vamp2 amp2 0 pwl(0 0 1n {vdd})

* other controller levels
vstep step 0 0
vstep_dir step_dir 0 0
vdiv_rst div_rst 0 pwl(0 0 1n {vdd})
vosc_en osc_en 0 pwl(0 0 1n {vdd})
vdiv_en div_en 0 pwl(0 0 1n {vdd})
vss_hold ss_hold 0 pwl(0 0 1n {vdd})
vff_hold ff_hold 0 pwl(0 0 1n {vdd})
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vact_clr act_clr 0 0

* design under test
xdut ref_in out_p out_n band0 band1 band2 band3 amp0 amp1 amp2 p0 p1 p2 p3
+ trim0 trim1 trim2 trim3 step step_dir osc_en div_en div_rst ss_hold ff_hold preset0 preset1 act_clr
+ act early amp_hi clk90 div_out vcc vdd 0 jersamp

* tripler input, each side
xrload_p out_p 0 0 rppd w=2u l=3.5u
xrload_n out_n 0 0 rppd w=2u l=3.5u
xcload_p out_p 0 cap_cmim w=8.2u l=8.2u
xcload_n out_n 0 cap_cmim w=8.2u l=8.2u

* controller inputs
xload_act act_load act vdd 0 sg13g2_inv_1
xload_early early_load early vdd 0 sg13g2_inv_1
xload_amp_hi amp_hi_load amp_hi vdd 0 sg13g2_inv_1
xload_clk90 clk90_load clk90 vdd 0 sg13g2_inv_1
xload_div div_load div_out vdd 0 sg13g2_inv_1

* start the filter at the preset and kick the tank
.ic v(xdut.vctrl)={vctrl_start} v(xdut.xfilter.nz)={vctrl_start} v(xdut.tank_p)=0.003

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_src) v(xdut.ref_out) v(div_out) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(xdut.up) v(xdut.dn) v(ff_hold) v(div_rst) v(vdd) v(vcc)

* A 2 ps step gives 26 points a carrier cycle, which is enough because this bench
* times edges 200 ps apart and reads vctrl, not the carrier's phase.
let tref = 1/720e6
let offset = 200p
let cycles = 4
let edge = 50p
let limit = 80e-9

* Warm up from the ramp with both pumps held and the divider in restart
stop when time > 2n
tran 2p 150n 0 2p
let supply = v(vdd)[length(time)-1]
let half = supply/2
let low = supply/4
let swing = v(vcc)[length(time)-1] + 0.15

* Wait for 0.3 V of differential swing
delete all
stop when v(xdut.tank_p) > $&swing
stop when time > $&limit
resume
let swing_time = time[length(time)-1]
if swing_time > limit
  echo fpath: the oscillator does not start within $&limit s
  quit 1
end

* Release div_rst 20 ns after the swing
* The divider's coupled clocks settle about 20 ns after its bias starts. The controller
* holds div_rst for 56 ns after osc_en, later than the swing plus 20 ns at every corner.
let rst_release = swing_time + 20n
let rst_end = rst_release + edge
alter @vdiv_rst[pwl] = [ 0 0 1n $&supply $&rst_release $&supply $&rst_end 0 ]
echo fpath: swing at $&swing_time s, div_rst released at $&rst_release s
delete all
stop when time > $&rst_end
resume

* Run div_out early, then late, in one transient
* The late window follows the early one, so the measurement bounds what is left of
* the early charge in the filter.
let window = 0
while window < 2

  * Wait for div_out edges after the release or the last window
  let edges = 0
  let valid = 0
  let edge_limit = time[length(time)-1] + 8*tref
  while edges < 6
    delete all
    stop when v(div_out) < $&low
    stop when time > $&edge_limit
    resume
    delete all
    stop when v(div_out) > $&half
    stop when time > $&edge_limit
    resume
    if time[length(time)-1] > edge_limit
      break
    end
    let edges = edges + 1

    * Time the reference source, the detector's reference and div_out
    * A failed meas keeps the value it had, so every edge starts out negative.
    let source_edge = -1
    let ref_edge = -1
    let div_edge = -1
    let div_start = -1
    meas tran source_edge when v(ref_src)=$&half rise=last
    meas tran ref_edge when v(xdut.ref_out)=$&half rise=last
    meas tran div_edge when v(div_out)=$&half rise=last
    let since = div_edge - 1.2*tref
    meas tran div_start when v(div_out)=$&half rise=1 td=$&since
    let div_period = div_edge - div_start
    let valid = 1
    if div_period < 0.8*tref
      let valid = 0
    end
    if source_edge < 0
      let valid = 0
    end
    if ref_edge < 0
      let valid = 0
    end
    if div_start < 0
      let valid = 0
    end
    if valid > 0
      break
    end
  end

  * Stop here, keeping the run so far, if div_out does not run at about the reference rate
  if valid < 1
    echo fpath: no div_out period near the reference period before $&edge_limit s
    wrdata fpath.txt v(ref_src) v(xdut.ref_out) v(div_out) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(xdut.up) v(xdut.dn) v(ff_hold) v(div_rst) v(vdd)
    quit 1
  end
  let lag = ref_edge - source_edge
  if lag < 0
    let lag = lag + tref
  end

  * End the reference after its current pulse
  let first = source_edge - 25p
  let last_ref = source_edge + lag

  * The second div_out edge in the gap leaves the detector waiting in its dn state
  let div_next = div_edge + div_period*(floor((last_ref - div_edge)/div_period) + 2)

  * Pair ref after div_out for the early window. For the late window a short pulse
  * first ends the dn state, then the train resumes ahead of div_out.
  * The short pulse follows div_out by 100 ps, so the detector has 0.7 ns to reset and
  * arm before the train. From 400 ps it lost the first train edge at the slow corner.
  let width = tref/2 - 50p
  if window > 0
    let restart = div_next + 100p - lag - 25p
    let restart_width = 200p
    let train = div_next + div_period - offset - lag - 25p
  else
    let restart = div_next + offset - lag - 25p
    let restart_width = width
    let train = restart
  end
  let wake = restart - 100p
  let resume_train = train - 100p
  let release = div_next + div_period + 700p
  let release_end = release + edge
  let finish = release + cycles*tref
  let finish_end = finish + edge
  echo fpath: window $&window, div_out period $&div_period s, edge $&div_next s before the new reference, release at $&release s
  alter @vref[pulse] = [ 0 $&supply $&first 50p 50p $&width $&tref 1 ]
  delete all
  stop when time > $&wake
  resume

  * Restart the reference at its new phase
  alter @vref[pulse] = [ 0 $&supply $&restart 50p 50p $&restart_width $&tref 1 ]
  delete all
  stop when time > $&resume_train
  resume
  alter @vref[pulse] = [ 0 $&supply $&train 50p 50p $&width $&tref 1000 ]

  * Release fpump for the pump cycles, then hold it again
  if window > 0
    alter @vff_hold[pwl] = [ 0 0 1n $&supply $&first_release $&supply $&first_release_end 0 $&first_finish 0 $&first_finish_end $&supply $&release $&supply $&release_end 0 $&finish 0 $&finish_end $&supply ]
  else
    alter @vff_hold[pwl] = [ 0 0 1n $&supply $&release $&supply $&release_end 0 $&finish 0 $&finish_end $&supply ]
    let first_release = release
    let first_release_end = release_end
    let first_finish = finish
    let first_finish_end = finish_end
  end
  delete all
  stop when time > $&finish_end
  resume
  let window = window + 1
end
wrdata fpath.txt v(ref_src) v(xdut.ref_out) v(div_out) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(xdut.up) v(xdut.dn) v(ff_hold) v(div_rst) v(vdd)
rusage
.endc
.end
