Sampler: tank load in track and hold, track bandwidth
.include $ROOT/blocks/pulser.sp
.include $ROOT/blocks/sspump.sp
.include $ROOT/blocks/bias.sp
.options method=trap itl1=1000 rshunt=1e12
* The guess for the flat bias cell, as in the osc bench, lets the operating point
* converge at slow and -40 C.
.nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vtank-0.65}
.param fosc={27*720e6} amplitude=0.25 vtank=1.5 clock=1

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

* Hold the pulser's clock through 50 ohm: high gives track, low gives hold
vclk clksrc 0 {clock*vdd}
rclk clksrc clk 50
xpulser clk samp samp_b pulse vdd vdd 0 pulser
cw_samp samp 0 5f
cw_samp_b samp_b 0 5f
cw_pulse pulse 0 5f

* tank at the oscillator's amplitude, 0.25 V a side, through 150 ohm
vtp tpsrc 0 sin({vtank} {amplitude} {fosc}) ac 1
vtn tnsrc 0 sin({vtank} {-amplitude} {fosc}) ac 1 180
rtp tpsrc tank_p 150
rtn tnsrc tank_n 150

* design under test, into the pump held at trim code 8
xdut tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vhold hold 0 {vdd}
vctrl vctrl 0 {vdd/2}
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd 0 sspump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* track bandwidth: where the held difference falls 3 dB below its value at 2 GHz
ac dec 40 1g 400g
let transfer = db((v(vs_p) - v(vs_n))/(v(tank_p) - v(tank_n)))
let flat = -1000
meas ac flat find transfer at=2e9
let edge = flat - 3
let corner = -1
meas ac corner when transfer=$&edge fall=1
if (flat gt -100) & (corner gt 2e9)
  let bw = corner/1e9
  echo "track_bw_ghz = $&bw"
else
  echo "track bandwidth not measured"
end

* tank current at the carrier, track then hold
tran 0.5p 1.6n 0 0.5p
wrdata sampler_track.txt i(vtp) i(vtn) v(tank_p) v(tank_n) v(samp) v(samp_b)
alterparam clock = 0
reset
tran 0.5p 1.6n 0 0.5p
wrdata sampler_hold.txt i(vtp) i(vtn) v(tank_p) v(tank_n) v(samp) v(samp_b)
shell python3 "$ROOT/scripts/sampler_measure.py" --fosc 19.44e9 sampler_track.txt sampler_hold.txt
.endc
.end
