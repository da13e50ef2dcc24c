Sub-sampling path: gain, ripple, load step and leakage
.options method=trap
* 1 Tohm from every node to ground gives the filter node a DC path while the pumps
* are held; it adds at most 1 pA to the leakage below. The operating point at 125 C
* with fast devices needs more than the default 100 iterations.
.options rshunt=1e12 itl1=400
.param tref={1/720e6} fosc={27*720e6} phase=0 tamp=0.55 edge=50p
* Both pumps start held: a live pump drives the open filter node to a rail and the
* operating point at 125 C then fails. The runs that need them live clear held.
.param held=1 track=1 window=-1

* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
* The held runs also turn the HBT outputs off; their diode loads stall the operating
* point at 125 C otherwise.
vbias_en bias_en 0 {(1-held)*vdd}
xbias bias_en ibias_vco ibias_buf ibias_div ibias_ss ibias_ff vcc vdd 0 bias
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0

* 720 MHz reference through 50 ohm, rising through vdd/2 at t = 0
* It starts at vdd/2 in the live runs, which keeps the coupling capacitor at its
* running charge, and at 0 in the held ones, which eases the operating point.
vref refsrc 0 pwl(0 {(1-held)*vdd/2} {edge/2} {vdd} {tref/2-edge/2} {vdd} {tref/2+edge/2} 0 {tref-edge/2} 0 {tref+edge/2} {vdd}) r={edge/2}
rref refsrc ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf

* ref_out loads
* A kit flip-flop's clock pin is the input of one inv_1, so each of the three clock
* loads (pfd, divider, clkdiv8) is an inv_1 driving a second one.
xck1 ck1 ref_out vdd 0 sg13g2_inv_1
xck2 ck2 ref_out vdd 0 sg13g2_inv_1
xck3 ck3 ref_out vdd 0 sg13g2_inv_1
xckl1 ckl1 ck1 vdd 0 sg13g2_inv_1
xckl2 ckl2 ck2 vdd 0 sg13g2_inv_1
xckl3 ckl3 ck3 vdd 0 sg13g2_inv_1
xnd1 nd1 ref_out vdd vdd 0 sg13g2_nand2_1
xnd2 nd2 ref_out vdd vdd 0 sg13g2_nand2_1
cw_ref_out ref_out 0 50f

* pulser
xpulser ref_out samp samp_b pulse vdd vdd 0 pulser
cw_samp samp 0 5f
cw_samp_b samp_b 0 5f
cw_pulse pulse 0 5f

* tank: 27 x 720 MHz about vcc through 100 ohm a side
vtp tpsrc 0 sin({vcc} {tamp} {fosc} 0 0 {phase})
vtn tnsrc 0 sin({vcc} {-tamp} {fosc} 0 0 {phase})
rtp tpsrc tank_p 100
rtn tnsrc tank_n 100
cw_tank_p tank_p 0 5f
cw_tank_n tank_n 0 5f

* sampler, pump at trim code 2, filter
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f
vhold hold 0 {held*vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
vtrim3 trim3 0 0
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vpump ibias_ss vdd 0 sspump
vmeter vpump vctrl 0
xfilter vctrl 0 filter
.ic v(vctrl)={vdd/2}

* static copy for the load step and the held leakage, biased from ibias_ff
vst_p tank2_p 0 dc {vcc} ac 1
vst_n tank2_n 0 dc {vcc} ac 1 180
vsamp2 samp2src 0 {track*vdd}
vsampb2 sampb2src 0 {(1-track)*vdd}
rsamp2 samp2src samp2 50
rsampb2 sampb2src samp_b2 50
xsampler2 tank2_p tank2_n samp2 samp_b2 vs2_p vs2_n vdd 0 sampler
vpulse2 pulse2 0 0
vhold2 hold2 0 {held*vdd}
xsspump2 vs2_p vs2_n pulse2 hold2 0 vdd 0 0 vctrl2 ibias_ff vdd 0 sspump
vctrl2 vctrl2 0 {vdd/2 + window*(vdd/2 - 0.25)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tref = 1/720e6
let tstop = 8*tref + 2e-12
set tstop_value = "$&tstop"
let fosc = 27*720e6
let pi = 3.14159265358979

* load step at the carrier, track against hold
ac lin 1 $&fosc $&fosc
let ctrack = imag(-i(vst_p)/v(tank2_p))/(2*pi*fosc)
alterparam track = 0
reset
ac lin 1 $&fosc $&fosc
let chold = imag(-i(vst_p)/v(tank2_p))/(2*pi*fosc)
let load_step = abs(ac1.ctrack - chold)*1e15
echo "load_step_ff = $&load_step"

* coarse phases, 120 degrees apart; the mean current over the second half of
* each run, on a uniform grid, places the lock
alterparam held = 0
alterparam phase = 0
reset
tran 1p $tstop_value 0 1p
wrdata spur_coarse_000.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
linearize i(vmeter)
let points = length(i(vmeter))
let first = floor(points/2)
let last = points - 1
let iavg = mean(i(vmeter)[$&first,$&last])
set i000 = "$&iavg"
alterparam phase = 120
reset
tran 1p $tstop_value 0 1p
wrdata spur_coarse_120.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
linearize i(vmeter)
let points = length(i(vmeter))
let first = floor(points/2)
let last = points - 1
let iavg = mean(i(vmeter)[$&first,$&last])
set i120 = "$&iavg"
alterparam phase = 240
reset
tran 1p $tstop_value 0 1p
wrdata spur_coarse_240.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
linearize i(vmeter)
let points = length(i(vmeter))
let first = floor(points/2)
let last = points - 1
let iavg = mean(i(vmeter)[$&first,$&last])
set i240 = "$&iavg"

* lock estimate from the fitted sinusoid, where the current falls through zero
let ic = ($i000 + $i120 + $i240)/3
let ia = (2/3)*($i000 - 0.5*$i120 - 0.5*$i240)
let ib = (1/sqrt(3))*($i120 - $i240)
let ir = sqrt(ia*ia + ib*ib)
let x = -ic/ir
let pi = 3.14159265358979
if abs(x) < 0.95
  let phi0 = ph(ia + j(ib)) + pi/2 - atan(x/sqrt(1 - x*x))
  let phm = (phi0 - 0.15)*180/pi
  let php = (phi0 + 0.15)*180/pi
  set phase_m = "$&phm"
  set phase_p = "$&php"

* fine phases either side of the lock estimate
  alterparam phase = $phase_m
  reset
  tran 1p $tstop_value 0 1p
  wrdata spur_fine_m.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
  linearize i(vmeter)
  let points = length(i(vmeter))
  let first = floor(points/2)
  let last = points - 1
  let iavg = mean(i(vmeter)[$&first,$&last])
  set i_m = "$&iavg"
  alterparam phase = $phase_p
  reset
  tran 1p $tstop_value 0 1p
  wrdata spur_fine_p.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
  linearize i(vmeter)
  let points = length(i(vmeter))
  let first = floor(points/2)
  let last = points - 1
  let iavg = mean(i(vmeter)[$&first,$&last])
  set i_p = "$&iavg"
  set file_m = spur_fine_m.txt
  set file_p = spur_fine_p.txt

* A pump that saturates bends the sinusoid, and the estimate can miss by more than
* the fine step; one more run 0.3 rad further out then brackets the lock.
  if $i_m < 0
    let phx = $phase_m - 0.3*180/3.14159265358979
    set phase_x = "$&phx"
    alterparam phase = $phase_x
    reset
    tran 1p $tstop_value 0 1p
    wrdata spur_fine_x.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
    set phase_p = $phase_m
    set file_p = spur_fine_m.txt
    set phase_m = $phase_x
    set file_m = spur_fine_x.txt
  end
  if $i_p > 0
    let phx = $phase_p + 0.3*180/3.14159265358979
    set phase_x = "$&phx"
    alterparam phase = $phase_x
    reset
    tran 1p $tstop_value 0 1p
    wrdata spur_fine_x.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl)
    set phase_m = $phase_p
    set file_m = spur_fine_p.txt
    set phase_p = $phase_x
    set file_p = spur_fine_x.txt
  end
  shell python3 "$ROOT/scripts/spur.py" --coarse 0 spur_coarse_000.txt 120 spur_coarse_120.txt 240 spur_coarse_240.txt --fine $phase_m $file_m $phase_p $file_p
else
  echo "no lock point: mean current beyond the sinusoid's swing"
end

* held leakage into vctrl at 125 C across the window, swept from the bottom
alterparam held = 1
alterparam window = -1
reset
option temp=125
op
let top = v(vdd) - 0.25
let step = (top - 0.25)/4
dc vctrl2 0.25 $&top $&step
let leak_na = 1e9*maximum(abs(i(vctrl2)))
echo "leak_na = $&leak_na"
.endc
.end
