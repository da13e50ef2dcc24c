Reference spur and sub-sampling gain on the oscillator's own tank
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/blocks/divider.sp"
.options method=trap
* 1 Tohm from every node to ground gives the filter node a DC path while the pump is
* held. The operating point at 125 C with fast devices needs more than the default
* 100 iterations.
.options rshunt=1e12 itl1=1000
.param fref=@FREF@ delay=@DELAY@ edge=50p held=@HELD@ vtune=@VTUNE@
.param band=@BAND@ ampcode=@AMP@ trimcode=@TRIM@

* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp ibias_ss ibias_ff vcc vdd 0 bias
* fpump's bias diode
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 720 MHz reference through 50 ohm, first falling edge at delay + tref / 2
* It starts at vdd/2, which keeps refbuf's coupling capacitor at its running charge.
vref refsrc 0 pwl(0 {vdd/2} {edge/2} {vdd} {0.5/fref-edge/2} {vdd} {0.5/fref+edge/2} 0 {1/fref-edge/2} 0 {1/fref+edge/2} {vdd}) r={edge/2} td={delay}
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

* oscillator at the preset band and amplitude code
* Its control input is held by vtune, so the tank's phase modulation at the reference
* rate in a live run is the sampler's and pulser's direct path alone. The ripple path
* is taken from the filter node and the measured Kvco. That node lacks the varactors'
* load, so its ripple reads a little high.
vvtune vtune 0 {vtune}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vamp0 amp0 0 {vdd*(ampcode-2*floor(ampcode/2))}
vamp1 amp1 0 {vdd*(floor(ampcode/2)-2*floor(ampcode/4))}
vamp2 amp2 0 {vdd*floor(ampcode/4)}
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n vtune band0 band1 band2 band3 amp0 amp1 amp2 vdd ibias_vco vcc vdd 0 vco
cw_tank_p tank_p 0 8f
cw_tank_n tank_n 0 8f
* start-up kick, 100 fC across the tank, which starts it near its final swing
ikick tank_n tank_p pulse(0 10m 0 5p 5p 10p 1)

* tank loads as in the osc bench: oscbuf into the tripler's input, 100 fF and 500 ohm a
* side, the amplitude detector, and the divider's input stage with its first cell
xampdet tank_p tank_n amp_hi vdd ibias_amp vcc vdd 0 ampdet
xoscbuf tank_p tank_n out_p out_n vdd ibias_buf vcc 0 oscbuf
xtcp out_p 0 cap_cmim w=8.11u l=8.11u
xtcn out_n 0 cap_cmim w=8.11u l=8.11u
xtrp out_p 0 0 rppd w=1u l=1.654u
xtrn out_n 0 0 rppd w=1u l=1.654u
xmdio ibias_div ibias_div 0 0 sg13_lv_nmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xdivin tank_p tank_n ck1p ck1n eb ibias_div 0 vcc 0 divider_input
xmpr pr ibias_div 0 0 sg13_lv_nmos w=1.6u l=0.26u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpdio pr pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib1 ib1 pr vcc vcc sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
x1 ck1p ck1n vcc mod0 0 o1p o1n vdd ib1 vcc 0 div23 mult=4 cc=6u ws=4u nx=2
cw_o1p o1p 0 5f ; wire to the second cell
cw_o1n o1n 0 5f ; wire to the second cell

* sampler, pump at the trim code, filter
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 0.5f
cw_vs_n vs_n 0 0.5f
vhold hold 0 {held*vdd}
vtrim0 trim0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vtrim1 trim1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vtrim2 trim2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vtrim3 trim3 0 {vdd*floor(trimcode/8)}
xsspump vs_p vs_n pulse hold trim0 trim1 trim2 trim3 vpump ibias_ss vdd 0 sspump
vmeter vpump vctrl 0
xfilter vctrl 0 filter
* The filter starts at the lock voltage, as in the loop. The track switches are open at
* the operating point, so the held nodes would start from their leakage level; they
* start at the sampler's bias instead.
.ic v(vctrl)={vtune} v(vs_p)={vdd/6} v(vs_n)={vdd/6}

* copy of R1 for gm times R1
vr1 r1top 0 1
xr1 r1top 0 0 rppd w=1u l=15u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
@RUNS@
echo "spur runs done"
quit 0
.endc
.end
