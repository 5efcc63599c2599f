* The RTL runs in Icarus through d_cosim. Build it first with make rtl.
* Bridges switch at mid-VDDL and take their levels from the vdd parameter,
* because XSPICE bridges cannot read a supply node.
.subckt spals_testctl REF_CLK RST_N TEST_EN LOOP_CLK COUNT0 COUNT1 COUNT2 COUNT3
+ COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 DONE VDDL VSS

* give every bridge an explicit delay, the XSPICE default is 1 ns
* keep in_low equal to in_high, because a time point inside an unknown band
* turns an edge into 0-x-1, which Icarus takes as two posedges
.model spals_testctl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model spals_testctl_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model spals_testctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spals_testctl.vvp"]

ain  [REF_CLK RST_N TEST_EN LOOP_CLK] [ref_d rst_d en_d loop_d] spals_testctl_in

* d_cosim lists a vector port most significant bit first
artl [ref_d rst_d en_d loop_d] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d] spals_testctl_rtl

aout [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done_d]
+ [COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 DONE] spals_testctl_out
.ends
