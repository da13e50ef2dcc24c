Oscillator tuning range, gain and drift

* Extra Newton iterations let the operating point converge at -40 C with the
* sampler on the tank.
.options method=trap itl1=1000

* supplies, the buffer on its own vcc source to read its current
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvccbuf vccbuf 0 {vcc}

* controls, set again for every run
ven en 0 {vdd}
vvc vctrl 0 0.6
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
va0 amp0 0 0
va1 amp1 0 0
va2 amp2 0 {vdd}

* bias, with diode receivers on the outputs this bench does not use
xbias en ibias_vco ibias_buf ibias_div ibias_ss ibias_ff vcc vdd 0 bias
xqdiv ibias_div ibias_div 0 0 npn13G2 Nx=2
xmss ibias_ss ibias_ss 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmff ibias_ff ibias_ff 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* oscillator
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n vctrl band0 band1 band2 band3 amp0 amp1 amp2 en ibias_vco vcc vdd 0 vco
cw_tank_p tank_p 0 8f ; wire
cw_tank_n tank_n 0 8f ; wire

* buffer into the tripler's input, 100 fF and 500 ohm a side
xoscbuf tank_p tank_n out_p out_n en ibias_buf vccbuf 0 oscbuf
xtcp out_p 0 cap_cmim w=8.11u l=8.11u
xtcn out_n 0 cap_cmim w=8.11u l=8.11u
xtrp out_p 0 0 rppd w=1u l=1.654u
xtrn out_n 0 0 rppd w=1u l=1.654u

* sampler, held in track through 50 ohm
vsamp sampsource 0 {vdd}
rsamp sampsource samp 50
vsampb sampbsource 0 0
rsampb sampbsource samp_b 50
xsampler tank_p tank_n samp samp_b vs_p vs_n vdd 0 sampler

* divider input stand-in, 15 fF a side
xdivp tank_p 0 cap_cmim w=3.11u l=3.11u
xdivn tank_n 0 cap_cmim w=3.11u l=3.11u

* thermometer for the records
btemp tsense 0 v=temper
rtemp tsense 0 1k

* start-up kick, 20 fC across the tank
ikick tank_n tank_p pulse(0 2m 0 5p 5p 10p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* read the corner's supply and temperature
op
let vddop = v(vdd)
set vddv = "$&vddop"
let edge = 0.25
set wbot = "$&edge"
let edge = vddop / 2 - 0.15
set wlow = "$&edge"
let edge = vddop / 2 + 0.15
set whigh = "$&edge"
let edge = vddop - 0.25
set wtop = "$&edge"
let edge = vddop / 2
set wcentre = "$&edge"
destroy all

* result vectors, -1 marks a run that has not measured
setplot new
set results = $curplot
let point = vector(68)
let band = vector(68) * 0 - 1
let vc = vector(68) * 0 - 1
let temp = vector(68) * 0 - 1000
let freq = vector(68) * 0 - 1
let amp = vector(68) * 0 - 1
let ivco = vector(68) * 0 - 1
let ibuf = vector(68) * 0 - 1
let oxide = vector(68) * 0 - 1
let n = 0

* every band at both window ends and at centre +-0.15 V, then bands 0 and 15 at
* centre vctrl at -40 and 125 C
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 0 15
 if n < 64
  set runlist = ( $wbot $wlow $whigh $wtop )
 else
  set runlist = ( $wcentre )
  if n < 66
   option temp = -40
  else
   option temp = 125
  end
 end

 * band bits, high opens a bank switch
 let rest = $code
 let bit3 = rest ge 8
 let rest = rest - 8 * bit3
 let bit2 = rest ge 4
 let rest = rest - 4 * bit2
 let bit1 = rest ge 2
 let bit0 = rest - 2 * bit1
 let level = bit0 * $vddv
 alter vb0 dc = $&level
 let level = bit1 * $vddv
 alter vb1 dc = $&level
 let level = bit2 * $vddv
 alter vb2 dc = $&level
 let level = bit3 * $vddv
 alter vb3 dc = $&level
 foreach v $runlist
  alter vvc dc = $v
  tran 1p 1.6n 0 1p
  set run = $curplot

  * frequency over 8 periods from 1 ns, amplitude and supply currents
  let vd = v(tank_p) - v(tank_n)
  let period = -1
  meas tran period trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=9 > /dev/null
  let vdpeak = -1
  meas tran vdpeak max vd from=1.1n to=1.6n > /dev/null
  let icore = 1
  meas tran icore avg i(vvcc) from=1.1n to=1.6n > /dev/null
  let ifollow = 1
  meas tran ifollow avg i(vvccbuf) from=1.1n to=1.6n > /dev/null
  let celsius = -1000
  meas tran celsius avg v(tsense) from=1.1n to=1.6n > /dev/null

  * largest voltage across a thin-oxide device: varactors, bank switches, and the
  * static gates, which see at most vdd
  let worst = vecmax(v(vdd))
  let worst = max(worst, vecmax(abs(v(xvco.gp0) - v(vctrl))))
  let worst = max(worst, vecmax(abs(v(xvco.gn0) - v(vctrl))))
  let worst = max(worst, vecmax(abs(v(xvco.gp1) - v(vctrl))))
  let worst = max(worst, vecmax(abs(v(xvco.gn1) - v(vctrl))))
  let worst = max(worst, vecmax(abs(v(xvco.gp2) - v(vctrl))))
  let worst = max(worst, vecmax(abs(v(xvco.gn2) - v(vctrl))))
  let worst = max(worst, vecmax(abs(v(xvco.kd0) - v(xvco.sw0))))
  let worst = max(worst, vecmax(abs(v(xvco.ks0) - v(xvco.sw0))))
  let worst = max(worst, vecmax(abs(v(xvco.kd0) - v(xvco.ks0))))
  let worst = max(worst, vecmax(abs(v(xvco.kd0))))
  let worst = max(worst, vecmax(abs(v(xvco.ks0))))
  let worst = max(worst, vecmax(abs(v(xvco.kd1) - v(xvco.sw1))))
  let worst = max(worst, vecmax(abs(v(xvco.ks1) - v(xvco.sw1))))
  let worst = max(worst, vecmax(abs(v(xvco.kd1) - v(xvco.ks1))))
  let worst = max(worst, vecmax(abs(v(xvco.kd1))))
  let worst = max(worst, vecmax(abs(v(xvco.ks1))))
  let worst = max(worst, vecmax(abs(v(xvco.kd2) - v(xvco.sw2))))
  let worst = max(worst, vecmax(abs(v(xvco.ks2) - v(xvco.sw2))))
  let worst = max(worst, vecmax(abs(v(xvco.kd2) - v(xvco.ks2))))
  let worst = max(worst, vecmax(abs(v(xvco.kd2))))
  let worst = max(worst, vecmax(abs(v(xvco.ks2))))
  let worst = max(worst, vecmax(abs(v(xvco.kd3) - v(xvco.sw3))))
  let worst = max(worst, vecmax(abs(v(xvco.ks3) - v(xvco.sw3))))
  let worst = max(worst, vecmax(abs(v(xvco.kd3) - v(xvco.ks3))))
  let worst = max(worst, vecmax(abs(v(xvco.kd3))))
  let worst = max(worst, vecmax(abs(v(xvco.ks3))))
  let worst = max(worst, vecmax(abs(v(en) - v(xoscbuf.esp))))
  let worst = max(worst, vecmax(abs(v(en) - v(xoscbuf.esn))))

  * store the run
  setplot $results
  let point[n] = n
  let band[n] = $code
  let vc[n] = $v
  let temp[n] = {$run}.celsius
  let freq[n] = 8 / {$run}.period / 1e9
  let amp[n] = {$run}.vdpeak
  let ivco[n] = -{$run}.icore * 1e3
  let ibuf[n] = -{$run}.ifollow * 1e3
  let oxide[n] = {$run}.worst
  let fnow = freq[n]
  echo point $&n band $code vctrl $v freq $&fnow
  destroy $run
  let n = n + 1
 end
end


wrdata osc_points.txt point band vc temp freq amp ivco ibuf oxide
.endc
.end
