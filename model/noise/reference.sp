Reference path and sampling edge
.include "@HEADER@"
.include "@NETLIST@"
* The operating point hot and slow needs more than the default 100 iterations.
.options method=trap itl1=1000

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* reference, or its pin in the noise runs
* The 50 ohm belongs to the generator, whose noise is not the IP's, so it is noiseless.
@SOURCE@
xrefbuf ref_in ref_out vdd 0 refbuf

* ref_out loads: three flip-flop clock pins and two gates, as in the spur bench
xck1 ck1 ref_out vdd 0 sg13g2_inv_1
xck2 ck2 ref_out vdd 0 sg13g2_inv_1
xck3 ck3 ref_out vdd 0 sg13g2_inv_1
xckl1 ckl1 ck1 vdd 0 sg13g2_inv_1
xckl2 ckl2 ck2 vdd 0 sg13g2_inv_1
xckl3 ckl3 ck3 vdd 0 sg13g2_inv_1
xnd1 nd1 ref_out vdd vdd 0 sg13g2_nand2_1
xnd2 nd2 ref_out vdd vdd 0 sg13g2_nand2_1
cw_ref_out ref_out 0 50f

* pulser into the sampler and the pump's gating input
xpulser ref_out samp samp_b pulse vdd vdd 0 pulser
cw_samp samp 0 5f
cw_samp_b samp_b 0 5f
cw_pulse pulse 0 5f

* sampler on a quiet tank at its DC level, the state at lock
vtp tank_p 0 {vcc}
vtn tank_n 0 {vcc}
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f

* pump at the channel's trim, output held at mid-window
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
.nodeset v(xbias.va)=0.65 v(xbias.vb)=0.65 v(xbias.pg)={vcc-0.65}
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=1 selft=0
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2 selft=0
xqamp ibias_amp ibias_amp 0 0 npn13G2 Nx=1 selft=0
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vhold hold 0 0
vtrim0 trim0 0 @TRIM0@
vtrim1 trim1 0 @TRIM1@
vtrim2 trim2 0 @TRIM2@
vtrim3 trim3 0 @TRIM3@
vvctrl vctrl 0 {vdd/2}
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd 0 sspump

@PINS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
@CONTROL@
.endc
.end
