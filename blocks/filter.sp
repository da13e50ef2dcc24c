* Loop filter
.subckt filter vctrl vss
* R1 4 kohm, 15 squares of 1 um rppd: a 4.2 MHz crossover at 0.75 uA/rad and 1.5 GHz/V
xr1 vctrl nz vss rppd w=1u l=15u
* C1 33 pF, 4 x 74 um squares of cmim: the zero at 1.2 MHz, fc / 3.6
xc1 nz vss cap_cmim w=74u l=74u m=4
* C2 2.5 pF, C1 / 13: the ripple pole at 17 MHz, 60 deg at the crossover
xc2 vctrl vss cap_cmim w=41u l=41u
.ends filter
