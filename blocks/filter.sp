* Loop filter
.subckt filter vctrl vss
* R1 3.9 kohm, 14.9 squares of 1 um rppd: a 4.4 MHz crossover at 0.75 uA/rad and 1.5 GHz/V
xr1 vctrl nz vss rppd w=1u l=14.9u
* C1 34 pF, 4 x 75.3 um squares of cmim: the zero at 1.2 MHz
xc1 nz vss cap_cmim w=75.3u l=75.3u m=4
* C2 1.0 pF. The varactors add about 0.33 pF on vctrl and their well about 0.2 pF, so
* C1 is 22 times the whole shunt capacitance, which keeps 55 deg of margin with the
* pump's own pole and half a reference period of delay.
xc2 vctrl vss cap_cmim w=25.8u l=25.8u
.ends filter
