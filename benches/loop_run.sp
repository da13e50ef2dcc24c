Jersamp closed loop on transistors, forked from the warm-up
* This placeholder gives ngspice a circuit and an analysis of its own, which batch mode
* needs; the run itself is the warm-up's saved circuit and state.
v0 n0 0 1
r0 n0 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
remcirc
snload @CIRCUIT@ @SNAPSHOT@
save v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(div_out) i(vvdd) i(vvcc)

* step the phase by moving the reference, and release sspump
alter @vref[pulse] = [ 0 @VDD@ @REF_DELAY@ 50p 50p @HALF@ @TREF@ ]
alter @vss_hold[pwl] = [ 0 @VDD@ @RELEASE@ @VDD@ @RELEASE_END@ 0 ]

stop when time > @TSTOP@
resume
wrdata @RUN@ v(ref_in) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vctrl) v(xdut.xfilter.nz) v(div_out) i(vvdd) i(vvcc)
.endc
.end
