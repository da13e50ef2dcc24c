PFD dead zone, pump charge and activity flag against ref-to-div offset

.options method=trap
.param tref = {1/720e6}
.param offset_start = -250p
.param offset_step = 10p

* supplies and the bias block
* The unused CMOS output is tied to vdd and carries no current; the HBT outputs end in
* their receivers' diodes, since they source from vcc.
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias vdd ibias_vco ibias_buf ibias_div ibias_amp vdd ibias vcc vdd 0 bias
xqvco ibias_vco ibias_vco 0 0 npn13G2 Nx=2
xqbuf ibias_buf ibias_buf 0 0 npn13G2 Nx=2
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2
xmamp ibias_amp ibias_amp 0 0 sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference and divided clock through 50 ohm; div slips by one offset step each cycle
vref refsource 0 pulse(0 {vdd} {1n-25p} 50p 50p {tref/2-50p} {tref})
rref refsource ref 50
vdiv divsource 0 pulse(0 {vdd} {1n-25p+offset_start} 50p 50p {tref/2-50p} {tref+offset_step})
rdiv divsource div 50

* act_clr in the last quarter of every cycle, after the pump events
vclear clearsource 0 pulse(0 {vdd} {1n+0.75*tref-25p} 50p 50p 100p {tref})
rclear clearsource act_clr 50

* vctrl preset to mid-window for the operating point, released before the first edge
vpreset presetsource 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpreset presetsource preset0 50

* other loads of the reference net: clock pins of clkdiv8, pulser and divider, and their wire
xrefload refload ref vdd 0 sg13g2_inv_2
cref ref 0 20f

* device under test, pump and filter, with a probe for the pump current
xpfd ref div up dn early act act_clr vdd vdd 0 pfd
xpump up dn 0 preset0 0 pumpout ibias vdd 0 fpump
vprobe pumpout vctrl 0
xfilter vctrl 0 filter

* controller input pins on early and act
xearlyload earlyload early vdd 0 sg13g2_inv_1
xactload actload act vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let tref = 1/720e6

* Run the coarse pass from -250 ps to +220 ps in 10 ps steps; the first three
* cycles settle. A 10 ps maximum step moved the dead zone by under 0.3 ps against
* a 1 ps step; 20 ps moves it by up to 2 ps against 10 ps (one step of the fine
* passes; tt nominal and samples 1, 7 and 14) in 55 to 70 % of the time.
let coarse_start = -250e-12
let coarse_step = 10e-12
alterparam offset_start = $&coarse_start
alterparam offset_step = $&coarse_step
reset
tran 1p 68.2n 0 20p
wrdata pfd_coarse.txt v(ref) v(div) i(vprobe) v(act) v(act_clr) v(vdd)

* Find the last quiet offset before pump charge on each side, on a 1 ps grid.
* 5e-17 C is the charge threshold, and the mean current in the first and last
* 150 ps of each cycle is the slow baseline of the pump's output capacitance
* following vctrl, as in scripts/pfd_measure.py.
linearize i(vprobe)
let current = i(vprobe)
let quiet_up = 0
let quiet_dn = 0
let found_up = 0
let cycle = 3
while cycle < 48
  let offset = coarse_start + cycle*coarse_step
  let first = floor((1n + (cycle - 0.3)*tref)/1p)
  let last = first + floor(tref/1p) - 1
  let early_last = first + 149
  let late_first = last - 149
  let whole = current[$&first,$&last]
  let early = current[$&first,$&early_last]
  let late = current[$&late_first,$&last]
  let pumped = (mean(whole) - (mean(early) + mean(late))/2)*length(whole)*1p
  if abs(pumped) > 5e-17
    if offset < 0
      let quiet_dn = offset + coarse_step
    end
    if offset > 0
      if found_up = 0
        let quiet_up = offset - coarse_step
        let found_up = 1
      end
    end
  end
  let cycle = cycle + 1
end

* run the fine passes in 2 ps steps across each edge
let fine_up = quiet_up - 5e-12
let fine_dn = quiet_dn + 5e-12
set fine_up_start = "$&fine_up"
set fine_dn_start = "$&fine_dn"

alterparam offset_start = $fine_up_start
alterparam offset_step = 2e-12
reset
tran 1p 13.6n 0 20p
wrdata pfd_fine_up.txt v(ref) v(div) i(vprobe) v(act) v(act_clr) v(vdd)

alterparam offset_start = $fine_dn_start
alterparam offset_step = -2e-12
reset
tran 1p 13.6n 0 20p
wrdata pfd_fine_dn.txt v(ref) v(div) i(vprobe) v(act) v(act_clr) v(vdd)
.endc
.end
