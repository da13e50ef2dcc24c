Sub-sampling pump: held leakage across the control window, offset at zero input
.include $ROOT/blocks/refbuf.sp
.include $ROOT/blocks/pulser.sp
.include $ROOT/blocks/sampler.sp
.include $ROOT/blocks/bias.sp
.options method=trap itl1=1000 rshunt=1e12
* The guess for the flat bias cell, as in the osc bench, lets the operating point
* converge at slow and -40 C.
.nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vtank-0.65}
.param tref={1/720e6} edge=50p amplitude=0.25 fosc={27*720e6} vtank=1.5 held=1 level=0.6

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

* sampler on a tank at the oscillator's amplitude, 0.25 V a side, through 150 ohm
vtp tpsrc 0 sin({vtank} {amplitude} {fosc})
vtn tnsrc 0 sin({vtank} {-amplitude} {fosc})
rtp tpsrc tank_p 150
rtn tnsrc tank_n 150
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f

* design under test at trim code 15, every output unit on, into vctrl held by a source
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vhold hold 0 {held*vdd}
xdut vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd 0 sspump
cw_vctrl vctrl 0 20f
vctrl vctrl 0 {level}

.control
set num_threads=1
op
let vddv = v(vdd)
let window = vddv - 0.5
let mid = vddv/2
set window_v = "$&window"
set mid_v = "$&mid"

* held: mean current over the third and fourth reference cycles at both ends of the
* window and its middle; the leakage runs monotonic across it, so an end is the worst
set worst_v = -1
set count_v = 0
foreach share 0 0.5 1
  let point = 0.25 + $share*$window_v
  set point_v = "$&point"
  alterparam held = 1
  alterparam level = $point_v
  reset
  tran 2p 5.6n 0 2p
  let current = 1
  meas tran current avg i(vctrl) from=2.7778n to=5.5556n
  if abs(current) lt 1
    let na = 1e9*abs(current)
    let worst = max($worst_v, na)
    let count = $count_v + 1
    set worst_v = "$&worst"
    set count_v = "$&count"
    echo "held at $point_v V: $&na nA"
  else
    echo "held current not measured at $point_v V"
  end
end
if $count_v eq 3
  echo "leak_na = $worst_v"
else
  echo "held leakage measured at $count_v of 3 levels"
end

* live at zero input: the quiet tank leaves vs_p equal to vs_n. The pump's tail nodes
* settle with a time constant near 7 ns after the first pulses, so the mean is taken
* over the 13th to 16th reference cycles.
alterparam held = 0
alterparam amplitude = 0
alterparam level = $mid_v
reset
tran 2p 22.3n 0 2p
let current = 1
meas tran current avg i(vctrl) from=16.6667n to=22.2222n
if abs(current) lt 1
  let ua = 1e6*current
  echo "offset_ua = $&ua"
else
  echo "offset not measured"
end
.endc
.end
