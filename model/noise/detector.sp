Sampler, pumps and filter at their held states
.include "@HEADER@"
.include "@NETLIST@"
* 1 Tohm from every node gives the open filter node a DC path.
.options method=trap rshunt=1e12 itl1=1000

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vtrim0 trim0 0 @TRIM0@
vtrim1 trim1 0 @TRIM1@
vtrim2 trim2 0 @TRIM2@
vtrim3 trim3 0 @TRIM3@

* sampler in track on a quiet tank, its pump idle and fpump held
xbias1 vdd ibias_vco1 ibias_buf1 ibias_div1 ibias_amp1 ibias_ss1 ibias_ff1 vcc vdd 0 bias
.nodeset v(xbias1.va)=0.65 v(xbias1.vb)=0.65 v(xbias1.pg)={vcc-0.65}
xqvco1 ibias_vco1 ibias_vco1 0 0 npn13G2 Nx=1 selft=0
xqamp1 ibias_amp1 ibias_amp1 0 0 npn13G2 Nx=1 selft=0
xqbuf1 ibias_buf1 ibias_buf1 0 0 npn13G2 Nx=1 selft=0
xqdiv1 ibias_div1 ibias_div1 0 0 npn13G2 Nx=2 selft=0
vtp tank_p 0 {vcc}
vtn tank_n 0 {vcc}
vsamp sampsource 0 {vdd}
rsamp sampsource samp 50 noisy=0
vsampb sampbsource 0 0
rsampb sampbsource samp_b 50 noisy=0
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f
vidle idle 0 0
vout1 out1 0 {vdd/2}
xsspump1 vs_p vs_n idle idle trim0 trim1 trim2 trim3 out1 ibias_ss1 vdd 0 sspump
vffhold ffhold 0 {vdd}
vffout ffout 0 {vdd/2}
xfpump idle idle ffhold idle idle ffout ibias_ff1 vdd 0 fpump
hff ffnoise 0 vffout 1

* pump with its inputs pinned at the held level, pulse high or low
xbias2 vdd ibias_vco2 ibias_buf2 ibias_div2 ibias_amp2 ibias_ss2 ibias_ff2 vcc vdd 0 bias
.nodeset v(xbias2.va)=0.65 v(xbias2.vb)=0.65 v(xbias2.pg)={vcc-0.65}
xqvco2 ibias_vco2 ibias_vco2 0 0 npn13G2 Nx=1 selft=0
xqamp2 ibias_amp2 ibias_amp2 0 0 npn13G2 Nx=1 selft=0
xqbuf2 ibias_buf2 ibias_buf2 0 0 npn13G2 Nx=1 selft=0
xqdiv2 ibias_div2 ibias_div2 0 0 npn13G2 Nx=2 selft=0
xmff2 ibias_ff2 ibias_ff2 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vinp inp 0 dc 0.4 ac 0.5
vinn inn 0 dc 0.4 ac 0.5 180
vpulse pulse 0 {vdd}
vout2 out2 0 {vdd/2}
xsspump2 inp inn pulse idle trim0 trim1 trim2 trim3 out2 ibias_ss2 vdd 0 sspump
hss ssnoise 0 vout2 1

* filter alone, its node open
xfilter vctrl 0 filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* held level of the sampler, then the pump's gain at it
op
let held = v(vs_p)
set heldv = "$&held"
alter vinp dc = $heldv
alter vinn dc = $heldv
ac lin 1 1e6 1e6
let gm = mag(i(vout2))
wrdata detector_gain.txt gm

* sampled noise, track bandwidth and beyond
noise v(vs_p,vs_n) vinp dec 10 1e3 1e13
wrdata detector_sampler.txt onoise_total

* pump output noise with pulse high, then low
noise v(ssnoise) vinp dec 4 1e3 1e9
setplot previous
wrdata detector_pump_high.txt onoise_spectrum
alter vpulse dc = 0
noise v(ssnoise) vinp dec 4 1e3 1e9
setplot previous
wrdata detector_pump_low.txt onoise_spectrum

* fpump held, and the open filter
noise v(ffnoise) vinp dec 4 1e3 1e9
setplot previous
wrdata detector_fpump.txt onoise_spectrum
noise v(vctrl) vinp dec 4 1e3 1e9
setplot previous
wrdata detector_filter.txt onoise_spectrum
.endc
.end
