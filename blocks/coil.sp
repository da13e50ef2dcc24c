* Tank coil, centre-tapped pi model
.subckt coil tank_p tank_n vcc

* half windings
* 0.125 nH each side gives 0.25 nH x lcoil across the tank
lp tank_p mp {0.125n*lcoil}
ln tank_n mn {0.125n*lcoil}
* 1.571 ohm a side is Q = 10 at 20 GHz, kept at 10 when lcoil moves
rp mp vcc {1.5708*lcoil}
rn mn vcc {1.5708*lcoil}

* winding capacitance
* The centre tap is the AC ground the coil sits over, so the shunt caps return there.
cp tank_p vcc 6f
cn tank_n vcc 6f
.ends coil
