* Frequency-path charge pump
.subckt fpump up dn hold preset0 preset1 vctrl ibias vdd vss

* bias diode for 20 uA; 4 x 5u/2u, long for mirror matching, about 0.3 V of V_GS
xmbias ibias ibias vss vss sg13_lv_nmos w=5u l=2u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dn source, 9 fingers for 50 uA at mid-window
xmdn dnsource ibias vss vss sg13_lv_nmos w=5u l=2u m=9 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* up source through a 20 uA PMOS diode; 75u/2u gives 50 uA at mid-window, saturated to vdd - 0.25 V
xmpref pbias ibias vss vss sg13_lv_nmos w=5u l=2u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=20u l=2u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmup upsource pbias vdd vdd sg13_lv_pmos w=15u l=2u m=5 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* The up and dn pulses can be a few tens of picoseconds wide. Each path is
* one gate that also applies hold, then inverters that restore full swing;
* the dump switch breaks one inverter before the output switch makes.
xholdinv holdb hold vdd vss sg13g2_inv_1

* up gate and inverters; 3u stack, 1.5u/3u stages at a fanout near two
xnupa upa up upstack vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnupb upstack holdb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpupa upa up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpupb upa holdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnupoff upoff upa vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpupoff upoff upa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnupon upon upoff vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpupon upon upoff vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* dn gate and inverters, one more stage for the active-high NMOS switch
xndna dna dn dnstack vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xndnb dnstack holdb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpdna dna dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdnb dna holdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndnr dnr dna vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdnr dnr dna vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndnoff dnoff dnr vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpdnoff dnoff dnr vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xndnon dnon dnoff vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpdnon dnon dnoff vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* steering switches; the idle current is dumped into its own divider, and the up pair
* sits in its own well on upsource to avoid body effect near the window top
* 4u PMOS and 2u NMOS keep both sources saturated to the window edges
xswupout pout upon upsource upsource sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswupdump dump upoff upsource upsource sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswdnout pout dnon dnsource vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswdndump dump dnoff dnsource vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The p+ junctions of a PMOS on vctrl leak about 0.25 nA per square micron at
* 125 C. The hold and preset switches therefore keep their wells on their
* inner nodes, which a buffer copy of vctrl guards while they are open.

* guard buffer, n-input half for the top of the window; 1 uA tail, 2u/1u inputs
xmgtn gtailn ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn1 gloadn vctrl gtailn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgn2 guard guard gtailn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgl1 gloadn gloadn vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgl2 guard gloadn vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* guard buffer, p-input half for the bottom of the window, sized alike
xmgtp gtailp pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgp1 gloadp vctrl gtailp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgp2 guard guard gtailp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgl3 gloadp gloadp vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgl4 guard gloadp vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* guard load, 96 fF to keep the buffer stable
xcguard guard vss cap_cmim w=8u l=8u

* hold switch, its well on pout; 4u/8u pass 50 uA with under 25 mV drop across the window
xholdn pout holdb vctrl vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xholdp pout hold vctrl pout sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* guard switch, closed in hold; 0.5u, it carries only leakage
xguardn pout hold guard vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xguardp pout holdb guard vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preset ladder
* ibias is the flat HBT current, so a fixed share of it down rppd gives taps that copy the
* varactor ladder's I R over process, temperature and supply, as the window does. A
* divider of vdd would move the presets 5 percent with the supply.
* The copy runs in weak inversion like the bias diode, where its drain voltage moves its
* current, so a cascode holds that drain near the diode's own V_GS at any vdd.
xmprc prc ibias vss vss sg13_lv_nmos w=5u l=2u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmprk prd prk prc vss sg13_lv_nmos w=5u l=0.5u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmprd prd prd vdd vdd sg13_lv_pmos w=20u l=2u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* cascode bias, 5 uA from pbias into a bias unit and a cascode unit in series
xmpkp prk pbias vdd vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmpkc prk prk prb vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpkb prb prb vss vss sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* six units of the 20 uA diode, 60 uA
xmpre taphi prd vdd vdd sg13_lv_pmos w=20u l=2u m=6 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 2.3, 2.3 and 6.5 kohm: taps at 0.72, 0.57 and 0.42 V at typical
xr3 taphi mid vss rppd w=1u l=8.8u
xr2 mid taplo vss rppd w=1u l=8.8u
xr1 taplo vss vss rppd w=1u l=24.8u
cw_taphi taphi vss 5f

* dump divider of two 20 kohm rppd (76 squares each), kept off the ladder so the
* up and dn mismatch current does not move the preset taps
xrd1 vdd dump vss rppd w=1u l=76u
xrd2 dump vss vss rppd w=1u l=76u

* dump decoupling, 1 pF so a dumped pulse moves it by a few millivolts
xcdump dump vss cap_cmim w=26u l=26u

* preset decode
xp0inv preset0b preset0 vdd vss sg13g2_inv_1
xp1inv preset1b preset1 vdd vss sg13g2_inv_1
xselmidb selmidb preset1 preset0 vdd vss sg13g2_nand2b_1
xselmid selmid selmidb vdd vss sg13g2_inv_1
xanyb anyb preset0 preset1 vdd vss sg13g2_nor2_1
xany any anyb vdd vss sg13g2_inv_1

* tap select; 1u/2u gates add little to the 10 kohm ladder
xselhin taphi preset0 pick vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselhip taphi preset0b pick vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsellon taplo preset0b pick vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsellop taplo preset0 pick vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselpn pick preset1 pbus vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselpp pick preset1b pbus vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselmn mid selmid pbus vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselmp mid selmidb pbus vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* guard on pbus when released; 0.5u, leakage only
xselgn guard anyb pbus vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xselgp guard any pbus vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preset switch, its well on pbus; 1u/2u, small beside the ladder
xpresetn pbus any vctrl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpresetp pbus anyb vctrl pbus sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire to the filter and inside the output node
cw_vctrl vctrl vss 20f
cw_pout pout vss 5f
.ends fpump
