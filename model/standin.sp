Jersamp loop stand-in
* Behavioural excess-phase loop used to settle the filter, the gains and the
* length of the transistor run. Not a block of the IP.

.param fref=720e6 nratio=27 kvco=1.45e9 gm=6e-6 amp=0.3 tp_share=0.45
.param r1=4k c1=33p c2=2.5p
.param err_ps=20
.param tref={1/fref} fosc={nratio*fref}
.param phase0={2*3.14159265*err_ps*1e-12*fosc}

* reference timing: track while high, pump in the hold half less guards
vsamp samp 0 pulse(0 1 0 10p 10p {tref/2-10p} {tref})
vpump gate 0 pulse(0 1 {tref/2+0.025*tref} 10p 10p {tp_share*tref-10p} {tref})

* oscillator excess phase in radians
cph ph 0 1 ic={phase0}
bph 0 ph i = 2*pi*kvco*v(vctrl)

* sampler and sub-sampling pump
bsin vsin 0 v = amp*sin(v(ph))
strack vsin vhold samp 0 swtrack
.model swtrack sw vt=0.5 vh=0 ron=100 roff=1e12
chold vhold 0 50f
bss vctrl 0 i = gm*v(vhold)*v(gate)

* phase error in ps of the oscillator
berr perr 0 v = v(ph)/(2*pi*fosc)*1e12

* filter
rr1 vctrl nz {r1}
cc1 nz 0 {c1} ic=0
cc2 vctrl 0 {c2} ic=0

.control
set num_threads=1
tran 20p 600n uic
meas tran err_start find v(perr) at=1n
meas tran err_end find v(perr) at=600n
meas tran settle_1ps when v(perr)=1 fall=last
wrdata standin.txt v(perr) v(vctrl)
.endc
.end
