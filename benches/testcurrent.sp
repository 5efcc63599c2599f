SPALS test-mode current: ring running and the logic counting, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
* the logic as the kit's transistor-level cells, since d_cosim draws no supply current
.include "$ROOT/cells/spals_testctl_netlist.sp"

* SUPPLIES
* from 0, VDDH first
.include "$ROOT/benches/supplies.inc"

* INPUTS, 50 OHM AND 100 PS EDGES
* TEST_EN rises at 5 ns, and the power cell releases the logic about 7 ns later
* (11 ns at ss_hot). REF_CLK's first four edges come 20 ns apart from 20 ns, so
* the window opens on the fourth at 80 ns and the run stays short; from there
* REF_CLK runs at 10 MHz.
vsrc  src 0 0
rsrc  src in 50
vrst  rstsrc 0 pwl(0 0 {vddl_on} 0 {vddl_up} {vdd})
rrst  rstsrc rst_n 50
ven   ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren   ensrc test_en 50
vref  refsrc 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd}
+ 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0 180n 0 180.1n {vdd})
rref  refsrc ref_clk 50

xdut in out test_en ref_clk rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ done vddl vddh 0 spals
cload out 0 2p

.control
save v(out) v(count2) v(vddl) v(vddh) i(vvddl) i(vvddh)
tran 50p 200n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testcurrent.dat v(out) v(count2) v(vddl) v(vddh) i(vvddl) i(vvddh)
.endc
.end
