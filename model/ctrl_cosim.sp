* Controller RTL in the loop
* The module jersamp_cosim (jersamp_ctrl and its register program) must be built
* with iverilog into ctrl_cosim.vvp in the folder that ngspice runs in. Its ports
* meet the model's digital nodes directly.
* The RTL's outputs reach the model 1.1 ns after its clock edge. A delay longer than
* the deck's largest step (1 ns) lets d_cosim place every output without cutting back
* a time step that Icarus has already run through.
actl [clk90 act early div_out amp_hi]
+ [act_clr band3 band2 band1 band0 amp2 amp1 amp0 p3 p2 p1 p0 trim3 trim2 trim1 trim0
+  step step_dir osc_en div_en div_rst ss_hold ff_hold preset1 preset0 locked cal_fail] ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=1.1n
