Jersamp closed loop on transistors
.include "@HEADER@"
.include "@NETLIST@"
.include "@DIR@/divider.sp"
.include "@DIR@/jersamp.sp"

.param tref={1/720e6}
.param vctrl_start=@VCTRL@
* The run starts from the operating point with the divider disabled, then enables it.
* With the divider on, the operating point of the whole IP fails at the slow corner, and
* from a supply ramp the HBT bias there takes tens of ns to settle.
* Keep KLU and rshunt out: ngspice cannot load a saved state of a circuit with either,
* and the forked runs start from the saved warm-up.
.options method=trap itl1=500 itl6=200

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* reference through 50 ohm with 50 ps edges; the run moves it once to place the lock point
vref ref_src 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p {tref/2-50p} {tref})
rref ref_src ref_in 50

* static controller levels
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
vband3 band3 0 @BAND3@
vp0 p0 0 @P0@
vp1 p1 0 @P1@
vp2 p2 0 @P2@
vp3 p3 0 @P3@
vtrim0 trim0 0 @TRIM0@
vtrim1 trim1 0 @TRIM1@
vtrim2 trim2 0 @TRIM2@
vtrim3 trim3 0 @TRIM3@
vamp0 amp0 0 @AMP0@
vamp1 amp1 0 @AMP1@
vamp2 amp2 0 @AMP2@
vstep step 0 0
vstep_dir step_dir 0 0
vosc_en osc_en 0 {vdd}
vdiv_en div_en 0 pwl(0 0 @DIV_ENABLE@ 0 @DIV_ENABLE_END@ {vdd})
* divider restarted once the oscillator runs, as the controller does after wake
vdiv_rst div_rst 0 pwl(0 {vdd} @DIV_RELEASE@ {vdd} @DIV_RELEASE_END@ 0)
* sspump held until the release
vss_hold ss_hold 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vff_hold ff_hold 0 {vdd}
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vact_clr act_clr 0 0

* design under test
@DUT@

* tripler input, each side
xrload_p out_p 0 0 rppd w=2u l=3.5u
xrload_n out_n 0 0 rppd w=2u l=3.5u
xcload_p out_p 0 cap_cmim w=8.2u l=8.2u
xcload_n out_n 0 cap_cmim w=8.2u l=8.2u

* controller inputs
@OUTPUT_LOADS@

* start-up kick, 20 fC across the tank
ikick xdut.tank_n xdut.tank_p pulse(0 2m 0 5p 5p 10p 1)

* Preset trim: while both pumps are held, the warm-up moves the filter by the
* oscillator's measured frequency error, with charge into C1 and into the vctrl node
* in the ratio of their capacitances so that R1 carries no current. Zero otherwise.
itrim_c1 0 xdut.xfilter.nz pwl(0 0 1 0)
itrim_vc 0 xdut.vctrl pwl(0 0 1 0)

.ic v(xdut.vctrl)={vctrl_start} v(xdut.xfilter.nz)={vctrl_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(div_out) i(vvdd) i(vvcc)

* time the start
stop when time > @MARK@
tran @STEP@ @TMAX@ 0 @STEP@
set tranplot = $curplot
shell python3 "@ROOT@/scripts/loop_bench.py" --hook mark --state @STATE@

@TRIM_CHECKS@
* place the reference on the lock point
delete all
stop when time > @ALIGN@
resume
wrdata @RUN@_part v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl)
shell python3 "@ROOT@/scripts/loop_bench.py" --hook align --state @STATE@
load @RUN@_align.raw
let delay_now = delay
let fork_now = fork
let release_now = release_end
let next_now = next
set delay_value = "$&delay_now"
set next_value = "$&next_now"
set fork_value = "$&fork_now"
set release_value = "$&release_now"
setplot $tranplot
alter @vref[pulse] = [ 0 @VDD@ $delay_value 50p 50p @HALF@ @TREF@ ]

@FINISH@
.endc
.end
