SPALS wake: the test logic's rail comes up with every flop preset to 1
.include "$ROOT/cells/spals.sp"
* the logic as the kit's transistor-level cells, on its switched rail
.include "$ROOT/cells/spals_testctl_netlist.sp"

* SUPPLIES
* from 0, VDDH first; VDDL is up at 0.8 ns
.include "$ROOT/benches/supplies.inc"

* INPUTS, 50 OHM AND 100 PS EDGES
* TEST_EN rises at 1 ns, once VDDL is up, with RST_N high, while the preset
* charge still holds the flops' nodes high: it drains into the dead rail
* within 3 ns whatever the start, so TEST_EN does not wait for the chain to
* settle. Run REF_CLK at 50 MHz from 20 ns, so the window opens on its fourth
* edge at 80 ns: the ring and the counting logic as kit cells make every
* simulated ns dear, and a faster reference only leaves the rail less time
* than the 10 MHz tester clock does.
vsrc  src 0 0
rsrc  src in 50
vrst  rstsrc 0 pwl(0 0 {vddl_on} 0 {vddl_up} {vdd})
rrst  rstsrc rst_n 50
ven   ensrc 0 pulse(0 {vdd} 1n 100p 100p 10u 20u)
ren   ensrc test_en 50
vref  refsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
rref  refsrc ref_clk 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 2p

* PRESET
* The rail starts at 0, as after a long power-down. Every flop of the logic
* is at 1, the adversarial start that the row judges, with its slave pair
* (net5, net2), master pair (net4, net6) and output stage (net1, Q) to match;
* .ic holds under uic. The flop list follows cells/spals_testctl_netlist.sp,
* and spals.wake checks it.
.ic v(xdut.vddl_logic)=0
.ic v(xdut.xtestctl.xcarry__DFF_PN0_.net5)={vdd} v(xdut.xtestctl.xcarry__DFF_PN0_.net2)=0
+ v(xdut.xtestctl.xcarry__DFF_PN0_.net4)={vdd} v(xdut.xtestctl.xcarry__DFF_PN0_.net6)=0
+ v(xdut.xtestctl.xcarry__DFF_PN0_.net1)=0 v(xdut.xtestctl.carry)={vdd}
.ic v(xdut.xtestctl.xcount_high_0___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_high_0___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_high_0___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_high_0___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_high_0___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net7)={vdd}
.ic v(xdut.xtestctl.xcount_high_1___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_high_1___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_high_1___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_high_1___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_high_1___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net8)={vdd}
.ic v(xdut.xtestctl.xcount_high_2___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_high_2___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_high_2___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_high_2___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_high_2___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net9)={vdd}
.ic v(xdut.xtestctl.xcount_high_3___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_high_3___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_high_3___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_high_3___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_high_3___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net10)={vdd}
.ic v(xdut.xtestctl.xcount_high_4___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_high_4___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_high_4___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_high_4___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_high_4___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net11)={vdd}
.ic v(xdut.xtestctl.xcount_high_5___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_high_5___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_high_5___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_high_5___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_high_5___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net12)={vdd}
.ic v(xdut.xtestctl.xcount_low_0___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_low_0___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_low_0___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_low_0___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_low_0___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net3)={vdd}
.ic v(xdut.xtestctl.xcount_low_1___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_low_1___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_low_1___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_low_1___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_low_1___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net4)={vdd}
.ic v(xdut.xtestctl.xcount_low_2___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_low_2___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_low_2___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_low_2___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_low_2___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net5)={vdd}
.ic v(xdut.xtestctl.xcount_low_3___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xcount_low_3___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xcount_low_3___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xcount_low_3___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xcount_low_3___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net6)={vdd}
.ic v(xdut.xtestctl.xdone__DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xdone__DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xdone__DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xdone__DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xdone__DFFE_PN0P_.net1)=0 v(xdut.xtestctl.net13)={vdd}
.ic v(xdut.xtestctl.xenable_synchroniser_first_stage__DFF_PN0_.net5)={vdd} v(xdut.xtestctl.xenable_synchroniser_first_stage__DFF_PN0_.net2)=0
+ v(xdut.xtestctl.xenable_synchroniser_first_stage__DFF_PN0_.net4)={vdd} v(xdut.xtestctl.xenable_synchroniser_first_stage__DFF_PN0_.net6)=0
+ v(xdut.xtestctl.xenable_synchroniser_first_stage__DFF_PN0_.net1)=0 v(xdut.xtestctl.enable_synchroniser_first_stage)={vdd}
.ic v(xdut.xtestctl.xenable_synchroniser_synchronised__DFF_PN0_.net5)={vdd} v(xdut.xtestctl.xenable_synchroniser_synchronised__DFF_PN0_.net2)=0
+ v(xdut.xtestctl.xenable_synchroniser_synchronised__DFF_PN0_.net4)={vdd} v(xdut.xtestctl.xenable_synchroniser_synchronised__DFF_PN0_.net6)=0
+ v(xdut.xtestctl.xenable_synchroniser_synchronised__DFF_PN0_.net1)=0 v(xdut.xtestctl.enable)={vdd}
.ic v(xdut.xtestctl.xphase_0___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xphase_0___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xphase_0___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xphase_0___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xphase_0___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.phase_0_)={vdd}
.ic v(xdut.xtestctl.xphase_1___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xphase_1___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xphase_1___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xphase_1___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xphase_1___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.phase_1_)={vdd}
.ic v(xdut.xtestctl.xphase_2___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xphase_2___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xphase_2___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xphase_2___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xphase_2___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.phase_2_)={vdd}
.ic v(xdut.xtestctl.xphase_3___DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xphase_3___DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xphase_3___DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xphase_3___DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xphase_3___DFFE_PN0P_.net1)=0 v(xdut.xtestctl.phase_3_)={vdd}
.ic v(xdut.xtestctl.xwindow__DFFE_PN0P_.net5)={vdd} v(xdut.xtestctl.xwindow__DFFE_PN0P_.net2)=0
+ v(xdut.xtestctl.xwindow__DFFE_PN0P_.net4)={vdd} v(xdut.xtestctl.xwindow__DFFE_PN0P_.net6)=0
+ v(xdut.xtestctl.xwindow__DFFE_PN0P_.net1)=0 v(xdut.xtestctl.window)={vdd}
.ic v(xdut.xtestctl.xwindow_synchroniser_first_stage__DFF_PN0_.net5)={vdd} v(xdut.xtestctl.xwindow_synchroniser_first_stage__DFF_PN0_.net2)=0
+ v(xdut.xtestctl.xwindow_synchroniser_first_stage__DFF_PN0_.net4)={vdd} v(xdut.xtestctl.xwindow_synchroniser_first_stage__DFF_PN0_.net6)=0
+ v(xdut.xtestctl.xwindow_synchroniser_first_stage__DFF_PN0_.net1)=0 v(xdut.xtestctl.window_synchroniser_first_stage)={vdd}
.ic v(xdut.xtestctl.xwindow_synchroniser_synchronised__DFF_PN0_.net5)={vdd} v(xdut.xtestctl.xwindow_synchroniser_synchronised__DFF_PN0_.net2)=0
+ v(xdut.xtestctl.xwindow_synchroniser_synchronised__DFF_PN0_.net4)={vdd} v(xdut.xtestctl.xwindow_synchroniser_synchronised__DFF_PN0_.net6)=0
+ v(xdut.xtestctl.xwindow_synchroniser_synchronised__DFF_PN0_.net1)=0 v(xdut.xtestctl.counting)={vdd}

.control
save v(test_en) v(ref_clk) v(vddl) v(xdut.logic_en) v(xdut.vddl_logic) v(xdut.loop_clk)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(done)
save v(xdut.xtestctl.carry) v(xdut.xtestctl.net7) v(xdut.xtestctl.net8) v(xdut.xtestctl.net9)
+ v(xdut.xtestctl.net10) v(xdut.xtestctl.net11) v(xdut.xtestctl.net12) v(xdut.xtestctl.net3)
+ v(xdut.xtestctl.net4) v(xdut.xtestctl.net5) v(xdut.xtestctl.net6) v(xdut.xtestctl.net13)
+ v(xdut.xtestctl.enable_synchroniser_first_stage) v(xdut.xtestctl.enable) v(xdut.xtestctl.phase_0_)
+ v(xdut.xtestctl.phase_1_) v(xdut.xtestctl.phase_2_) v(xdut.xtestctl.phase_3_)
+ v(xdut.xtestctl.window) v(xdut.xtestctl.window_synchroniser_first_stage) v(xdut.xtestctl.counting)
* a 100 ps step cap; the figures are logic levels and edge times
tran 100p 83n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(test_en) v(ref_clk) v(vddl) v(xdut.logic_en) v(xdut.vddl_logic) v(xdut.loop_clk)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(done) v(xdut.xtestctl.carry)
+ v(xdut.xtestctl.net7) v(xdut.xtestctl.net8) v(xdut.xtestctl.net9) v(xdut.xtestctl.net10)
+ v(xdut.xtestctl.net11) v(xdut.xtestctl.net12) v(xdut.xtestctl.net3) v(xdut.xtestctl.net4)
+ v(xdut.xtestctl.net5) v(xdut.xtestctl.net6) v(xdut.xtestctl.net13)
+ v(xdut.xtestctl.enable_synchroniser_first_stage) v(xdut.xtestctl.enable) v(xdut.xtestctl.phase_0_)
+ v(xdut.xtestctl.phase_1_) v(xdut.xtestctl.phase_2_) v(xdut.xtestctl.phase_3_)
+ v(xdut.xtestctl.window) v(xdut.xtestctl.window_synchroniser_first_stage) v(xdut.xtestctl.counting)
.endc
.end
