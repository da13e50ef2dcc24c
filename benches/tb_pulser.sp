Pulser: pump window and sampling edge
.include $ROOT/blocks/refbuf.sp
.include $ROOT/blocks/sampler.sp
.include $ROOT/blocks/sspump.sp
.include $ROOT/blocks/bias.sp
.options method=trap itl1=1000 rshunt=1e12
* The guess for the flat bias cell, as in the osc bench, lets the operating point
* converge at slow and -40 C.
.nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vtank-0.65}
.param tref={1/720e6} edge=50p amplitude=0.25 fosc={27*720e6} vtank=1.5

* supplies and bias for the pump
vvdd vdd 0 {vdd}
vvcc vcc 0 {vtank}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
* HBT outputs into the receivers' diodes
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=2
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=2
xmdiv ibias_div ibias_div 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmamp ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 720 MHz reference through 50 ohm with 50 ps edges into the reference buffer
vref refsrc 0 pwl(0 {vdd/2} {edge/2} {vdd} {tref/2-edge/2} {vdd} {tref/2+edge/2} 0 {tref-edge/2} 0 {tref+edge/2} {vdd}) r={edge/2}
rref refsrc ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf

* the buffer's other clock loads: pfd, divider and clkdiv8
xck1 ck1 ref_out vdd 0 sg13g2_inv_1
xck2 ck2 ref_out vdd 0 sg13g2_inv_1
xck3 ck3 ref_out vdd 0 sg13g2_inv_1
xckl1 ckl1 ck1 vdd 0 sg13g2_inv_1
xckl2 ckl2 ck2 vdd 0 sg13g2_inv_1
xckl3 ckl3 ck3 vdd 0 sg13g2_inv_1
xnd1 nd1 ref_out vdd vdd 0 sg13g2_nand2_1
xnd2 nd2 ref_out vdd vdd 0 sg13g2_nand2_1
cw_ref_out ref_out 0 50f

* design under test
xdut ref_out samp samp_b pulse vdd vdd 0 pulser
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

* pump at trim code 8, live into vctrl held at mid-window
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vhold hold 0 0
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd 0 sspump
vctrl vctrl 0 {vdd/2}

.control
set num_threads=1
tran 1p 8.4n 0 1p
let vddv = v(vdd)[0]
let hi = 0.8*vddv
let lo = 0.2*vddv
let mid = 0.5*vddv

* samp fall 80 to 20 % of vdd, the slower of two late cycles
let samp_fall4 = -1
let samp_fall5 = -1
meas tran samp_fall4 trig v(samp) val=$&hi fall=4 targ v(samp) val=$&lo fall=4
meas tran samp_fall5 trig v(samp) val=$&hi fall=5 targ v(samp) val=$&lo fall=5
if (samp_fall4 gt 0) & (samp_fall5 gt 0)
  let fall_ps = 1e12*max(samp_fall4, samp_fall5)
  echo "samp_fall_ps = $&fall_ps"
else
  echo "samp fall not measured"
end

* pulse high time over the reference period, two late cycles
let rise3 = -1
let rise5 = -1
meas tran rise3 when v(pulse)=$&mid rise=3
meas tran rise5 when v(pulse)=$&mid rise=5
let pulse_fall3 = -1
let pulse_fall4 = -1
meas tran pulse_fall3 when v(pulse)=$&mid fall=1 td=$&rise3
let later = rise3 + 0.5*(rise5 - rise3)
meas tran pulse_fall4 when v(pulse)=$&mid fall=1 td=$&later
let width = 0.5*((pulse_fall3 - rise3) + (pulse_fall4 - rise3) - 0.5*(rise5 - rise3))
let period = 0.5*(rise5 - rise3)
if (rise3 gt 0) & (rise5 gt rise3) & (pulse_fall3 gt rise3) & (pulse_fall4 gt later)
  let ratio = width/period
  echo "tp_ratio = $&ratio"
else
  echo "pump window not measured"
end
.endc
.end
