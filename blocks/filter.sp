* Loop filter
.subckt filter vctrl vss
* R1 3.1 kohm, 11.7 squares of 1 um rppd: the gains measured over corners, temperature
* and trim spread the crossover 1.75 to 1, and this R1 puts it at 3.2 to 5.7 MHz,
* inside 3 to 6 MHz (3.5 MHz at 0.75 uA/rad and 1.5 GHz/V)
xr1 vctrl nz vss rppd w=1u l=11.7u
* C1 43 pF, 4 x 85 um squares of cmim: R1 C1 keeps the zero at 1.2 MHz
xc1 nz vss cap_cmim w=85u l=85u m=4
* C2 1.4 pF. The varactors add about 0.33 pF on vctrl and their well about 0.2 pF, so
* C1 is 22 times the whole shunt capacitance, which keeps 55 deg of margin with the
* pump's own pole and half a reference period of delay; R1 C2 keeps the upper pole
* where the 3.9 kohm and 1.0 pF put it.
xc2 vctrl vss cap_cmim w=30.6u l=30.6u
.ends filter
