* Divider ratios, steps and restart
.include $ROOT/blocks/divider.sp

* Run P = 11 at 19.44 GHz with a step up, then P = 12 at 20.16 GHz with a step down
.param f1=19.44e9 f2=20.16e9 tsw=13.5017n

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* Drive the tank at vcc, 0.5 V peak a side, through 50 ohm
* the phase runs on without a jump when the frequency changes, while the divider is held
btp tank_ps 0 v = {vcc} + 0.5*sin(6.283185307*(time < {tsw} ? {f1}*time : {f1*tsw} + {f2}*(time - {tsw})))
btn tank_ns 0 v = {vcc} - 0.5*sin(6.283185307*(time < {tsw} ? {f1}*time : {f1*tsw} + {f2}*(time - {tsw})))
rtp tank_ps tank_p 50
rtn tank_ns tank_n 50

* Square the 720 MHz reference in a kit inverter
* source corners sit off the 1 ps step grid: a break that lands on a step point gives a
* vanishing step, which a forward-biased HBT collector junction cannot converge through
vref ref_s 0 pulse({vdd} 0 0.3013n 50p 50p 644.4p 1.388889n)
rref ref_s ref_a 50
xiref ref ref_a vdd 0 sg13g2_inv_2

* Bias the divider from the bias block
* the outputs for the other blocks are tied to ground
xbias en 0 0 ibias 0 0 vcc vdd 0 bias

* Drive the controls through 50 ohm with 50 ps edges
vrst rst_s 0 pwl(0 {vdd} 0.5013n {vdd} 0.5513n 0 13.5017n 0 13.5517n {vdd} 14.0013n {vdd} 14.0513n 0)
rrst rst_s rst 50
vstep step_s 0 pwl(0 0 9.3017n 0 9.3517n {vdd} 11.0013n {vdd} 11.0513n 0 22.8017n 0 22.8517n {vdd})
rstep step_s step 50
vdir dir_s 0 pwl(0 {vdd} 13.5017n {vdd} 13.5517n 0)
rdir dir_s step_dir 50
ven en_s 0 {vdd}
ren en_s en 50
vp0 p0_s 0 pwl(0 {vdd} 13.5017n {vdd} 13.5517n 0)
rp0 p0_s p0 50
vp1 p1_s 0 pwl(0 {vdd} 13.5017n {vdd} 13.5517n 0)
rp1 p1_s p1 50
vp2 p2_s 0 pwl(0 0 13.5017n 0 13.5517n {vdd})
rp2 p2_s p2 50
vp3 p3_s 0 {vdd}
rp3 p3_s p3 50

xdut tank_p tank_n ref p0 p1 p2 p3 step step_dir en rst div_out ibias vcc vdd 0 divider

* Load div_out with the flip-flop it clocks and samples in the detector
xload q q_b div_out div_out vdd vdd 0 sg13g2_dfrbp_1
cw_div_out div_out 0 5f ; wire to the detector

* Solve with KLU
* 1 Tohm on every node keeps the matrix regular at the operating point, where the MOS
* noise nodes leave it singular otherwise
.options method=trap klu rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 27n 0 1p
wrdata divider.txt v(tank_p) v(tank_n) v(div_out) v(ref) v(vdd) i(vvcc)

* Count the cycles of each part
shell python3 $ROOT/scripts/divider_ratios.py --run divider.txt 27 up 0.5013 9.3017 13.5017 --run divider.txt 28 down 14.0013 22.8017 27
.endc
.end
