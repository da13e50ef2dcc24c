Sub-sampling pump: held leakage, step response and offset
.include $ROOT/blocks/refbuf.sp
.include $ROOT/blocks/pulser.sp
.include $ROOT/blocks/sampler.sp
.include $ROOT/blocks/bias.sp
.options method=trap itl1=1000 rshunt=1e12
* The guess for the flat bias cell, as in the osc bench, lets the operating point
* converge at slow and -40 C.
.nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vtank-0.65}
.param tref={1/720e6} edge=50p amplitude=0.25 fosc={27*720e6} vtank=1.5 held=0 level=0.57
.param phase_a=0 phase_b=0 first=2 second=100 third=200 low_bits=0 sweep=0

* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vtank}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
* HBT outputs into the receivers' diodes
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=2
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=2
xmdiv ibias_div ibias_div 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmamp ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 720 MHz reference through 50 ohm with 50 ps edges, buffer and pulser
vref refsrc 0 pwl(0 {vdd/2} {edge/2} {vdd} {tref/2-edge/2} {vdd} {tref/2+edge/2} 0 {tref-edge/2} 0 {tref+edge/2} {vdd}) r={edge/2}
rref refsrc ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf
cw_ref_out ref_out 0 50f
xpulser ref_out samp samp_b pulse vdd vdd 0 pulser
cw_samp samp 0 5f
cw_samp_b samp_b 0 5f
cw_pulse pulse 0 5f

* tank phase in radians, stepped early in the track half of cycles first, second and third
vphase phase 0 pwl(0 {phase_a} {(first+0.15)*tref} {phase_a} {(first+0.25)*tref} {phase_b}
+ {(second+0.15)*tref} {phase_b} {(second+0.25)*tref} {phase_a} {(third+0.15)*tref} {phase_a}
+ {(third+0.25)*tref} {phase_b})

* sampler on a tank at the oscillator's amplitude, 0.25 V a side, through 150 ohm
btp tpsrc 0 v = {vtank} + {amplitude}*sin(6.283185307*{fosc}*time + v(phase))
btn tnsrc 0 v = {vtank} - {amplitude}*sin(6.283185307*{fosc}*time + v(phase))
rtp tpsrc tank_p 150
rtn tnsrc tank_n 150
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f

* held difference while pulse is high, for the phase search only
* The gate is a steep tanh, not a step, because a step in these probes stops the DC
* sweep converging.
bgate gate 0 v = 0.5 + 0.5*tanh(40*(v(pulse) - {vdd/2}))
bheld heldgate 0 v = v(gate)*(v(vs_p) - v(vs_n))

* design under test into vctrl held by a source, trim code 8 or 15
vtrim0 trim0 0 {low_bits*vdd}
vtrim1 trim1 0 {low_bits*vdd}
vtrim2 trim2 0 {low_bits*vdd}
vtrim3 trim3 0 {vdd}
vhold hold 0 {held*vdd}
xdut vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd 0 sspump
cw_vctrl vctrl 0 20f
vctrl vctrl 0 pwl(0 {sweep > 0.5 ? 0.25 : level} 2.8n {sweep > 0.5 ? 0.25 : level}
+ 2.85n {sweep > 0.5 ? 0.57 : level} 5.6n {sweep > 0.5 ? 0.57 : level} 5.65n {sweep > 0.5 ? 0.89 : level})

* die temperature in C, read by the control section
btemp celsius 0 v = temper
rtemp celsius 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the tank phase whose sample crosses zero, from samples at 0 and pi/2
echo "tb_sspump: phase search"
alterparam held = 0
alterparam phase_a = 0
alterparam phase_b = 1.5707963
alterparam first = 2
reset
tran 2p 4.7222n 0 2p
let held1 = 1
let held2 = 1
let duty1 = 0
let duty2 = 0
meas tran held1 avg v(heldgate) from=1.8056n to=3.1944n
meas tran duty1 avg v(gate) from=1.8056n to=3.1944n
meas tran held2 avg v(heldgate) from=3.1944n to=4.5833n
meas tran duty2 avg v(gate) from=3.1944n to=4.5833n
if duty1 gt 0.2 & duty2 gt 0.2
  let sine = held1/duty1
  let cosine = held2/duty2
  let angle = atan(sine/cosine)
  if cosine lt 0
    let angle = angle + 3.14159265
  end
  let centre = -angle
  let lower = centre - 0.25
  let upper = centre + 0.25
  echo "tb_sspump: held $&sine V at 0 rad and $&cosine V at pi/2, zero at $&centre rad"
  set lower_v = "$&lower"
  set upper_v = "$&upper"

* held leakage at trim code 15, only when hot, since the row is judged at 125 C
* The die temperature is read from the phase search, because a bare op does not
* converge in every mismatch sample where a transient's own start does. One transient
* steps vctrl from the bottom of the window to its middle and top and averages one
* reference cycle at each level, a cycle after each step. The leakage runs monotonic
* across the window, so an end is the worst.
  if v(celsius)[0] gt 100
    echo "tb_sspump: held leakage, code 15"
    alterparam held = 1
    alterparam low_bits = 1
    alterparam sweep = 1
    reset
    tran 2p 8.35n 0 2p
    let leak1 = 1
    let leak2 = 1
    let leak3 = 1
    meas tran leak1 avg i(vctrl) from=1.3889n to=2.7778n
    meas tran leak2 avg i(vctrl) from=4.1667n to=5.5556n
    meas tran leak3 avg i(vctrl) from=6.9444n to=8.3333n
    if abs(leak1) lt 1 & abs(leak2) lt 1 & abs(leak3) lt 1
      let na1 = 1e9*abs(leak1)
      let na2 = 1e9*abs(leak2)
      let na3 = 1e9*abs(leak3)
      echo "tb_sspump: held at 0.25, 0.57 and 0.89 V: $&na1, $&na2 and $&na3 nA"
      let worst = max(na1, max(na2, na3))
      echo "leak_na = $&worst"
    else
      echo "tb_sspump: held current not measured at every level"
    end
    alterparam held = 0
    alterparam low_bits = 0
    alterparam sweep = 0
  end

* step the held sample from -0.25 to +0.25 rad about the zero and back
  echo "tb_sspump: step response, code 8"
  alterparam phase_a = $lower_v
  alterparam phase_b = $upper_v
  alterparam first = 5
  alterparam second = 11
  alterparam third = 200
  reset
  tran 2p 24.444n 0 2p
  wrdata sspump_step.txt v(pulse) i(vctrl) v(vs_p) v(vs_n) v(phase)
else
  echo "tb_sspump: no pulse in the phase search"
end
.endc
.end
