* Divider ratios, steps and restart
.include $ROOT/blocks/divider.sp

* Run one: 19.44 GHz, P = 11, one step up; run two: 20.16 GHz, P = 12, one step down
.param fin=19.44e9 b0=1 b1=1 b2=0 b3=1 dir=1

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* Drive the tank at vcc, 0.5 V peak a side, through 50 ohm
vtp tank_ps 0 sin({vcc} 0.5 {fin})
vtn tank_ns 0 sin({vcc} -0.5 {fin})
rtp tank_ps tank_p 50
rtn tank_ns tank_n 50

* Square the 720 MHz reference in a kit inverter
* source corners sit off the 1 ps step grid: a break that lands on a step point gives a
* vanishing step, which a forward-biased HBT collector junction cannot converge through
vref ref_s 0 pulse({vdd} 0 0.3013n 50p 50p 644.4p 1.388889n)
rref ref_s ref_a 50
xiref ref ref_a vdd 0 sg13g2_inv_2

* Feed ibias from the bench until the bias block exists
iibias vcc ibias 200u

* Drive the controls through 50 ohm with 50 ps edges
vrst rst_s 0 pwl(0 {vdd} 0.5013n {vdd} 0.5513n 0)
rrst rst_s rst 50
vstep step_s 0 pwl(0 0 9.3017n 0 9.3517n {vdd})
rstep step_s step 50
vdir dir_s 0 {vdd*dir}
rdir dir_s step_dir 50
ven en_s 0 {vdd}
ren en_s en 50
vp0 p0_s 0 {vdd*b0}
rp0 p0_s p0 50
vp1 p1_s 0 {vdd*b1}
rp1 p1_s p1 50
vp2 p2_s 0 {vdd*b2}
rp2 p2_s p2 50
vp3 p3_s 0 {vdd*b3}
rp3 p3_s p3 50

xdut tank_p tank_n ref p0 p1 p2 p3 step step_dir en rst div_out ibias vcc vdd 0 divider

* Load div_out with the flip-flop it clocks and samples in the detector
xload q q_b div_out div_out vdd vdd 0 sg13g2_dfrbp_1
cw_div_out div_out 0 5f

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run at 19.44 GHz
tran 1p 13.5n 0 1p
wrdata divider_27.txt v(tank_p) v(tank_n) v(div_out) v(ref) v(vdd) i(vvcc)

* Run at 20.16 GHz
alterparam fin=20.16e9
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam dir=0
reset
tran 1p 13.5n 0 1p
wrdata divider_28.txt v(tank_p) v(tank_n) v(div_out) v(ref) v(vdd) i(vvcc)

* Count the cycles
shell python3 $ROOT/scripts/divider_ratios.py --run divider_27.txt 27 up 9.3017 0.5013 --run divider_28.txt 28 down 9.3017 0.5013
.endc
.end
