Sub-sampling path on the oscillator's own tank: gain, lock point and reference spur
.include $ROOT/blocks/divider.sp
.options method=trap
* 1 Tohm from every node to ground gives the filter node a DC path while the pump is
* held. The operating point at 125 C with fast devices needs more than the default
* 100 iterations.
.options rshunt=1e12 itl1=1000
.param fref=720e6 delay=0 edge=50p held=1 vtune=0.6 trimcode=8 ampcode=4
.param band=6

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

* oscillator at the channel's band, its own control voltage held by vtune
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
* The track switches are open at the operating point, so the held nodes would start
* from their leakage level; they start at the sampler's bias instead.
.ic v(vctrl)={vdd/2} v(vs_p)={vdd/6} v(vs_n)={vdd/6}

* copy of R1 for gm times R1, and the coil scale, which tells the corner's band
vr1 r1top 0 1
xr1 r1top 0 0 rppd w=1u l=15u
vlcoil lcoil_level 0 {lcoil}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set fchannel = 19.44e9

* read the supply, R1 and the coil scale
op
let vddop = v(vdd)
let r1 = 1/abs(i(vr1))
let lc = v(lcoil_level)
set r1_ohm = "$&r1"
let top = vddop - 0.25
set top_v = "$&top"
let level = vddop/2 - 0.15
set vlow_v = "$&level"
let level = vddop/2 + 0.15
set vhigh_v = "$&level"
let mid = vddop/2
set mid_v = "$&mid"

* Channel 27 lies in band 6 at typical, 13 at slow and 1 at fast. The coil tells the
* corners apart.
let bandcode = 6
if lc gt 1.015
  let bandcode = 13
end
if lc lt 0.985
  let bandcode = 1
end
set band_v = "$&bandcode"
set cal_band = -1
set ok = 0
set tries = 0

* Every run steps at 2 ps, as the loop bench does, so Kvco, the lock voltage and Kss hold
* at the loop's own step. The trapezoidal rule puts the carrier about 0.5 % lower there
* than at 1 ps, which the amplitude calibration still uses.
* Kvco from two runs at the window centre -0.15 and +0.15 V; the band steps, at most
* twice, until the channel lies inside the control window. The amplitude code comes from
* the controller's calibration at mid-window in each band tried (scripts/osc_cal.py),
* which the deck reads back as variables.
while $tries lt 3
  let count = $tries + 1
  set tries = "$&count"
  if $cal_band ne $band_v
    shell python3 "$ROOT/scripts/spur.py" calibrate --deck run.sp --netlist cells.spice --band $band_v --vctrl $mid_v --script spur_cal.ng
    set cal_hi = -1
    source spur_cal.ng
    if $cal_hi lt 0
      echo "the amplitude calibration did not run"
      quit 1
    end
    set cal_band = $band_v
    echo "band $band_v: amplitude code $amp_v, $cal_peak_v V, amp_hi $cal_hi"
  end
  alterparam ampcode = $amp_v
  alterparam band = $band_v
  alterparam held = 1
  alterparam vtune = $vlow_v
  reset
  tran 2p 2.0n 0 2p
  let vd = v(tank_p) - v(tank_n)
  let per = -1
  meas tran per trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=17 > /dev/null
  let fnow = 16/per
  set f_lo = "$&fnow"
  alterparam vtune = $vhigh_v
  reset
  tran 2p 2.0n 0 2p
  let vd = v(tank_p) - v(tank_n)
  let per = -1
  meas tran per trig vd val=0 td=1n rise=1 targ vd val=0 td=1n rise=17 > /dev/null
  let fnow = 16/per
  set f_hi = "$&fnow"
  echo "band $band_v: $f_lo Hz at $vlow_v V, $f_hi Hz at $vhigh_v V"
  if ($f_lo lt 1e10) | ($f_hi lt 1e10)
    echo "no oscillation in band $band_v"
    break
  end
  let kvco = ($f_hi - $f_lo)/0.3
  let vlock = $vlow_v + ($fchannel - $f_lo)/kvco
  set kvco_v = "$&kvco"
  set vlock_v = "$&vlock"
  if kvco lt 1e8
    echo "the oscillator does not tune in band $band_v"
    break
  end
  if (vlock ge 0.25) & (vlock le $top_v)
    set ok = 1
    break
  end
  let shift = floor(($fchannel - ($f_lo + $f_hi)/2)/(0.01*$fchannel) + 0.5)
  if shift eq 0
    let shift = sgn($fchannel - ($f_lo + $f_hi)/2)
  end
  let bandcode = $band_v + shift
  if bandcode lt 0
    let bandcode = 0
  end
  if bandcode gt 15
    let bandcode = 15
  end
  set band_v = "$&bandcode"
end

if $ok eq 1
  let kvco_ghz = $kvco_v/1e9
  echo "kvco_ghz_per_v = $&kvco_ghz"
  echo "band = $band_v"
  echo "amp_code = $amp_v"
  echo "amp_calibrated = $cal_hi"
  echo "vtune_v = $vlock_v"

* beat run at the lock voltage
* The reference runs a quarter of a cycle a period off the channel's 27th, so four
* successive samples see the tank 90 degrees apart. They give the held sinusoid and the
* carrier, and place the two fine runs.
  let fb = $fchannel/27.25
  set fbeat_v = "$&fb"
  let tstop = 5.5/fb
  set tstop_v = "$&tstop"
  alterparam vtune = $vlock_v
  alterparam held = 0
  alterparam fref = $fbeat_v
  alterparam delay = 0
  reset
  tran 2p $tstop_v 0 2p
  wrdata spur_beat.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl) v(tank_p) v(tank_n)
  set planned = 0
  shell python3 "$ROOT/scripts/spur.py" plan --beat spur_beat.txt --beat-fref $fbeat_v --script spur_plan.ng
  source spur_plan.ng
  if $planned eq 0
    echo "the beat run placed no fine run"
    quit 1
  end
  echo "oscillator at the lock voltage: $fosc_v Hz, reference $fref_v Hz"

* fine phases either side of the held difference's rising zero
* Six cycles each; the pump's mirrors are still settling, and the measurement adds the
* rest of the approach from the means of its last four cycles. At slow the mirrors take
* about two cycles to respond, and five-cycle runs read Kss 50 % high.
  let tstop = 6/$fref_v + 2e-12
  set tstop_v = "$&tstop"
  alterparam fref = $fref_v
  alterparam delay = $delay_m
  reset
  tran 2p $tstop_v 0 2p
  wrdata spur_fine_m.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl) v(tank_p) v(tank_n)
  alterparam delay = $delay_p
  reset
  tran 2p $tstop_v 0 2p
  wrdata spur_fine_p.txt i(vmeter) v(vs_p) v(vs_n) v(samp) v(pulse) v(ref_in) v(vctrl) v(tank_p) v(tank_n)
  shell python3 "$ROOT/scripts/spur.py" --fref $fref_v --beat-fref $fbeat_v --kvco $kvco_v --r1 $r1_ohm --window 2 6 --beat spur_beat.txt --fine spur_fine_m.txt spur_fine_p.txt
else
  echo "no band puts the channel inside the control window"
end
.endc
.end
