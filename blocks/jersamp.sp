* Jersamp top level
.subckt jersamp ref_in out_p out_n band0 band1 band2 band3 amp0 amp1 amp2 p0 p1 p2 p3
+ trim0 trim1 trim2 trim3 step step_dir osc_en div_en div_rst ss_hold ff_hold preset0 preset1 act_clr
+ act early amp_hi clk90 div_out vcc vdd vss

* bias
xbias osc_en ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd vss bias

* reference path
xrefbuf ref_in ref_out vdd vss refbuf
xclkdiv8 ref_out clk90 vdd vss clkdiv8

* sub-sampling path
xpulser ref_out samp samp_b pulse osc_en vdd vss pulser
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd vss sampler
xsspump vs_p vs_n pulse ss_hold trim0 trim1 trim2 trim3 vctrl ibias_ss vdd vss sspump

* frequency path
xpfd ref_out div_out up dn early act act_clr div_en vdd vss pfd
xfpump up dn ff_hold preset0 preset1 vctrl ibias_ff vdd vss fpump
xdivider tank_p tank_n ref_out p0 p1 p2 p3 step step_dir div_en div_rst div_out ibias_div
+ vcc vdd vss divider

* loop filter
xfilter vctrl vss filter
cw_vctrl vctrl vss 20f

* oscillator
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 osc_en ibias_vco vcc vdd vss vco
xoscbuf tank_p tank_n out_p out_n osc_en ibias_buf vcc vss oscbuf
xampdet tank_p tank_n amp_hi osc_en ibias_amp vcc vdd vss ampdet
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
.ends jersamp
