* Loop filter
.subckt filter vctrl vss
* R1 4 kohm: 15 squares of 1 um rppd at 260 ohm/sq with heads
xr1 vctrl nz vss rppd w=1u l=15u
* C1 33 pF: 4 x 74 um squares of cmim at 1.5 fF/um2
xc1 nz vss cap_cmim w=74u l=74u m=4
* C2 2.5 pF sets the ripple pole near 13 fc
xc2 vctrl vss cap_cmim w=41u l=41u
.ends filter
