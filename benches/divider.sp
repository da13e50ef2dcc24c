* Divider ratios, steps and restarts from a supply ramp
.include $ROOT/blocks/divider.sp

* Tank drive at each channel, from the supply ramp
* The amplitude is the lower of the oscillator's two levels at that corner: the middle
* amplitude code that the band search counts at (0.37 V differential peak at slow
* process and 125 C) and the calibrated level less its 6 % step (0.47 V) everywhere
* else. The slow process is told apart by its coil spread.
.param aslow = {lcoil > 1.015 ? 1 : 0}
.param f27 = 19.44e9
.param f28 = 20.16e9
.param tref = {1/720e6}
.options method=trap klu rshunt=1e12

* Ramp the supplies over 1 ns, the divider on its own vcc source to read its current
vvdd vdd 0 pwl(0 0 1n {vdd})
vvcc vcc 0 pwl(0 0 1n {vcc})
vvccdiv vccdiv 0 pwl(0 0 1n {vcc})

* Bias, with diode receivers on the outputs this bench does not use
xbias en_bias ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
ven_bias en_bias 0 pwl(0 0 1n {vdd})
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1
xmss ibias_ss ibias_ss 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Drive the tank through 50 ohm a side, growing over 2 ns
* fsel hands the drive over to the N = 28 channel while the divider is in standby.
vfsel fsel 0 0
btp tank_ps 0 v = v(vcc) + (0.47 - {0.1*aslow}*(temper > 50 ? 1 : 0))/4*(1 - cos(3.1415927*min(max(time - 1e-9, 0)/2e-9, 1)))
+ * ((1 - v(fsel))*sin(6.2831853*{f27}*time) + v(fsel)*sin(6.2831853*{f28}*time))
btn tank_ns 0 v = v(vcc) - (0.47 - {0.1*aslow}*(temper > 50 ? 1 : 0))/4*(1 - cos(3.1415927*min(max(time - 1e-9, 0)/2e-9, 1)))
+ * ((1 - v(fsel))*sin(6.2831853*{f27}*time) + v(fsel)*sin(6.2831853*{f28}*time))
rtp tank_ps tank_p 50
rtn tank_ns tank_n 50
cw_tank_p tank_p 0 8f ; wire
cw_tank_n tank_n 0 8f ; wire

* Square the 720 MHz reference in a kit inverter
vref ref_s 0 pulse({vdd} 0 0.3013n 50p 50p {tref/2-50p} {tref})
rref ref_s ref_a 50
xiref ref ref_a vdd 0 sg13g2_inv_2

* Controls through 50 ohm with 50 ps edges, scheduled by the control section
vrst rst_s 0 pwl(0 0 1n {vdd})
rrst rst_s rst 50
ven en_s 0 pwl(0 0 1n {vdd})
ren en_s en 50
vstep step_s 0 0
rstep step_s step 50
vdir dir_s 0 pwl(0 0 1n {vdd})
rdir dir_s step_dir 50
vp0 p0_s 0 pwl(0 0 1n {vdd})
rp0 p0_s p0 50
vp1 p1_s 0 pwl(0 0 1n {vdd})
rp1 p1_s p1 50
vp2 p2_s 0 0
rp2 p2_s p2 50
vp3 p3_s 0 pwl(0 0 1n {vdd})
rp3 p3_s p3 50

xdut tank_p tank_n ref p0 p1 p2 p3 step step_dir en rst div_out ibias_div vccdiv vdd 0 divider

* Load div_out with the detector's flip-flop and the controller's input
xload q q_b div_out div_out vdd vdd 0 sg13g2_dfrbp_1
xload_ctrl div_load div_out vdd 0 sg13g2_inv_1
cw_div_out div_out 0 5f ; wire to the detector

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n) v(div_out) v(ref) v(vdd) v(rst) v(en) v(step) v(ibias_div) i(vvccdiv)

* Read the supplies after the ramp
* A 2 ps step gives 25 points a carrier cycle, enough to count whole cycles.
stop when time > 2n
tran 2p 100n 0 2p
let supply = v(vdd)[length(time)-1]
let half = supply/2
let low = supply/4
let edge = 50p
let tref = 1/720e6

* Release N = 27 from rst after the bias and the converter have settled, then step up
* The bias runs from the supply ramp and stays on in standby, so on the chip it has
* long settled when the controller enables the divider, and the controller then holds
* rst for 56 ns. The bias core turns on 3 to 16 ns after the ramp, and ibias_div
* passes 0.5 V near the end of that (the diode settles at 0.53 V at slow and 125 C,
* higher elsewhere). The cells start with it, and the converter's 7 ns coupling needs
* 20 ns more to follow them; released 6 ns after the bias, the first two cycles
* counted 14 and 26 at slow and -40 C.
delete all
stop when v(ibias_div) > 0.5
stop when time > 30n
resume
let release = time[length(time)-1] + 20n
if release > 50n
  echo divider: the bias does not start within 30 ns
  quit 1
end
let release_end = release + edge
alter @vrst[pwl] = [ 0 0 1n $&supply $&release $&supply $&release_end 0 ]
let phase = 0

* Each phase counts three output edges, steps in the middle of the next cycle and
* counts three more, so the measurement sees two whole cycles on each side of the step
while phase < 2
  let edges = 0
  let limit = release + 20n
  while edges < 6
    delete all
    stop when v(div_out) < $&low
    stop when time > $&limit
    resume
    delete all
    stop when v(div_out) > $&half
    stop when time > $&limit
    resume
    let now = time[length(time)-1]
    if now > limit
      echo divider: only $&edges output edges between $&release and $&limit s
      wrdata divider.txt v(tank_p) v(tank_n) v(div_out) v(ref) v(vdd) v(rst) v(en) v(step) i(vvccdiv)
      quit 1
    end
    let edges = edges + 1
    if edges = 3
      let step_time = now + tref/2
      let step_end = step_time + edge
      let step_off = step_time + 2*tref
      let step_off_end = step_off + edge
      alter @vstep[pwl] = [ 0 0 $&step_time 0 $&step_end $&supply $&step_off $&supply $&step_off_end 0 ]
    end
  end
  let phase_end = now + 0.2n
  if phase = 0
    set a1 = "$&release"
    set a2 = "$&step_time"
    set a3 = "$&phase_end"

    * Wake from standby at N = 28 on its own channel, then step down
    * The controller holds div_rst for three clk90 cycles after div_en returns. The
    * release here comes 10 ns after en, which leaves the divider less time to settle.
    let off = phase_end
    let off_end = off + edge
    let switch = off + 0.2n
    let switch_end = switch + 0.5n
    let set_time = off + 0.5n
    let set_end = set_time + edge
    let on = off + 2n
    let on_end = on + edge
    let wake = on + 10n
    let wake_end = wake + edge
    alter @vfsel[pwl] = [ 0 0 $&switch 0 $&switch_end 1 ]
    alter @ven[pwl] = [ 0 0 1n $&supply $&off $&supply $&off_end 0 $&on 0 $&on_end $&supply ]
    alter @vrst[pwl] = [ 0 0 1n $&supply $&release $&supply $&release_end 0 $&off 0 $&off_end $&supply $&wake $&supply $&wake_end 0 ]
    alter @vdir[pwl] = [ 0 0 1n $&supply $&set_time $&supply $&set_end 0 ]
    alter @vp0[pwl] = [ 0 0 1n $&supply $&set_time $&supply $&set_end 0 ]
    alter @vp1[pwl] = [ 0 0 1n $&supply $&set_time $&supply $&set_end 0 ]
    alter @vp2[pwl] = [ 0 0 $&set_time 0 $&set_end $&supply ]
    let release = wake
  else
    set b1 = "$&release"
    set b2 = "$&step_time"
    set b3 = "$&phase_end"
  end
  let phase = phase + 1
end

* Run to the end of the last phase and count the cycles of each
delete all
stop when time > $&phase_end
resume
wrdata divider.txt v(tank_p) v(tank_n) v(div_out) v(ref) v(vdd) v(rst) v(en) v(step) i(vvccdiv)
shell python3 $ROOT/scripts/divider_ratios.py --run divider.txt 27 up $a1 $a2 $a3 --run divider.txt 28 down $b1 $b2 $b3
.endc
.end
