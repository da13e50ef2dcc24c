* 2/3 divider cell
.subckt div23 ck_p ck_n mod_in mod_out p o_p o_n en ibias vcc vss mult=1 cc=6u ws=6u nx=1

* Bias the switch gates from the tail diode
* ibias sits 0.3 V above the diode: V_GS of a short switch plus V_DSsat of the tail,
* so the bias follows the threshold cold
xrx ibias g vss rppd w=0.5u l=11.3u
xmdio g g dsrc vss sg13_lv_nmos w=1.8u l=0.26u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* the diode's own enable switch runs at the tail switch's current density, and the
* bleeder keeps it biased while en is low, so the diode and the tail sources fall
* together when en returns and the tail gates take no kick
xmdsw dsrc en vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrbl dsrc vss vss rppd w=0.5u l=11.3u

* Couple the clock into the switch gates
xcp ck_p gp cap_cmim w={cc} l={cc}
xcn ck_n gn cap_cmim w={cc} l={cc}
* 10 kohm with the coupling cap holds the bias through the longest clock phase
xrgp ibias gp vss rppd w=0.5u l=19u
xrgn ibias gn vss rppd w=0.5u l=19u
cw_gp gp vss 3f ; wire to the switch gates
cw_gn gn vss 3f ; wire to the switch gates

* Switch every tail off with en
* a short low pulse on en clears all four latches to zero
xmen ns en vss vss sg13_lv_nmos w={40u*mult} l=0.13u as={40u*mult*0.34u} ad={40u*mult*0.34u} ps={2*(40u*mult+0.34u)} pd={2*(40u*mult+0.34u)}

* Set the reference level half a swing below vcc
* vcc / 10 is 0.15 V, half the 0.3 V swing that the bias holds constant
xrref1 vcc vref vss rppd w=0.5u l=14u
xrref2 vref vss vss rppd w=0.5u l=130u
* ties vref to vcc at the clock rate, as the loads are
xcref vref vcc cap_cmim w=6u l=6u

* selft=0 on every HBT here: a latch device dissipates about 0.25 mW, about 1 K of
* self-heating, and the devices' thermal nodes stopped the operating point converging
* at ff and 125 C (NaN in the model's temperature limiting)
* Convert p to a CML level, pl low while p is high
* equal resistors, so pl falls by p less one V_BE
xrpc vcc pl vss rppd w=0.5u l=4.4u
xqpc pl p epc vss npn13G2 Nx=1 selft=0
xrpe epc ns vss rppd w=0.5u l=4.4u

* Latch P1, transparent while ck_p is high: o = not (p2 or e2)
* taking o from this master latch, half a clock ahead of P2, gives the mod loop time
* 2 kohm / mult gives o a 0.5 V swing at 250 uA * mult, so the next cell's coupled
* clock steers its switches fully
xrp1 vcc o_p vss rppd w={1u*mult} l=7.46u
xrp1b vcc o_n vss rppd w={1u*mult} l=7.46u
xqp1a o_p p2 ep1d vss npn13G2 Nx={nx} selft=0
xqp1b o_p e2 ep1d vss npn13G2 Nx={nx} selft=0
xqp1r o_n vref ep1d vss npn13G2 Nx={nx} selft=0
xqp1h o_p o_n ep1h vss npn13G2 Nx={nx} selft=0
xqp1hb o_n o_p ep1h vss npn13G2 Nx={nx} selft=0
* switches at 42 uA/um steer 90 % of the tail on a 0.2 V clock
xmp1d ep1d gp tp1 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xmp1h ep1h gn tp1 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
* tail, 250 uA per unit of mult from the 50 uA diode
xmp1t tp1 g ns vss sg13_lv_nmos w={8u*mult} l=0.26u as={8u*mult*0.34u} ad={8u*mult*0.34u} ps={2*(8u*mult+0.34u)} pd={2*(8u*mult+0.34u)}

* Latch P2, transparent while ck_n is high: p2 = o
* loads of 1.2 kohm / mult give a 0.3 V swing at 250 uA * mult
xrp2 vcc p2 vss rppd w={1u*mult} l=4.4u
xrp2b vcc p2b vss rppd w={1u*mult} l=4.4u
xqp2a p2b o_p ep2d vss npn13G2 Nx={nx} selft=0
xqp2b p2 o_n ep2d vss npn13G2 Nx={nx} selft=0
xqp2h p2 p2b ep2h vss npn13G2 Nx={nx} selft=0
xqp2hb p2b p2 ep2h vss npn13G2 Nx={nx} selft=0
xmp2d ep2d gn tp2 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xmp2h ep2h gp tp2 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xmp2t tp2 g ns vss sg13_lv_nmos w={8u*mult} l=0.26u as={8u*mult*0.34u} ad={8u*mult*0.34u} ps={2*(8u*mult+0.34u)} pd={2*(8u*mult+0.34u)}

* Latch E1, transparent while ck_p is high: e1 = p2 and mod
* mod_in and mod_out are active low
xre1 vcc e1 vss rppd w={1u*mult} l=4.4u
xre1b vcc mod_out vss rppd w={1u*mult} l=4.4u
xqe1a e1 mod_in ee1d vss npn13G2 Nx={nx} selft=0
xqe1b e1 p2b ee1d vss npn13G2 Nx={nx} selft=0
xqe1r mod_out vref ee1d vss npn13G2 Nx={nx} selft=0
xqe1h e1 mod_out ee1h vss npn13G2 Nx={nx} selft=0
xqe1hb mod_out e1 ee1h vss npn13G2 Nx={nx} selft=0
xme1d ee1d gp te1 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xme1h ee1h gn te1 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xme1t te1 g ns vss sg13_lv_nmos w={8u*mult} l=0.26u as={8u*mult*0.34u} ad={8u*mult*0.34u} ps={2*(8u*mult+0.34u)} pd={2*(8u*mult+0.34u)}

* Latch E2, transparent while ck_n is high: e2 = e1 and p
xre2 vcc e2 vss rppd w={1u*mult} l=4.4u
xre2b vcc e2b vss rppd w={1u*mult} l=4.4u
xqe2a e2 mod_out ee2d vss npn13G2 Nx={nx} selft=0
xqe2b e2 pl ee2d vss npn13G2 Nx={nx} selft=0
xqe2r e2b vref ee2d vss npn13G2 Nx={nx} selft=0
xqe2h e2 e2b ee2h vss npn13G2 Nx={nx} selft=0
xqe2hb e2b e2 ee2h vss npn13G2 Nx={nx} selft=0
xme2d ee2d gn te2 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xme2h ee2h gp te2 vss sg13_lv_nmos w={ws*mult} l=0.13u as={ws*mult*0.34u} ad={ws*mult*0.34u} ps={2*(ws*mult+0.34u)} pd={2*(ws*mult+0.34u)}
xme2t te2 g ns vss sg13_lv_nmos w={8u*mult} l=0.26u as={8u*mult*0.34u} ad={8u*mult*0.34u} ps={2*(8u*mult+0.34u)} pd={2*(8u*mult+0.34u)}
.ends div23
