SPALS exits: TEST_EN lowered at ten phases through the ring period, IN low, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench; RST_N rests low
* until 5 ns
.include "$ROOT/benches/supplies.inc"

* INPUTS, 50 OHM AND 100 PS EDGES
* RST_N and REF_CLK as in the testmode bench. TEST_EN is high for 3 ns plus
* 0.5 ns more each time and low for 3 ns between, so the ten exits step
* through 5 ns of ring, more than the slowest ring period (4.6 ns at ss_hot).
vsrc  src 0 0
rsrc  src in 50
vrst  rstsrc 0 pulse(0 {vdd} 5n 100p 100p 10u 20u)
rrst  rstsrc rst_n 50
ven   ensrc 0 pwl(0 0 7.95n 0 8.05n {vdd} 10.95n {vdd} 11.05n 0 13.95n 0
+ 14.05n {vdd} 17.45n {vdd} 17.55n 0 20.45n 0 20.55n {vdd} 24.45n {vdd}
+ 24.55n 0 27.45n 0 27.55n {vdd} 31.95n {vdd} 32.05n 0 34.95n 0
+ 35.05n {vdd} 39.95n {vdd} 40.05n 0 42.95n 0 43.05n {vdd} 48.45n {vdd}
+ 48.55n 0 51.45n 0 51.55n {vdd} 57.45n {vdd} 57.55n 0 60.45n 0
+ 60.55n {vdd} 66.95n {vdd} 67.05n 0 69.95n 0 70.05n {vdd} 76.95n {vdd}
+ 77.05n 0 79.95n 0 80.05n {vdd} 87.45n {vdd} 87.55n 0)
ren   ensrc test_en 50
vref  refsrc 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rref  refsrc ref_clk 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 2p

.control
save v(in) v(test_en) v(xdut.ng) v(xdut.pg) v(out) v(vddl) v(vddh)
* a 5 ps step cap; at 10 ps the exit nearest the lockout's decision moved
* gate_transit by 292 ps at tt
tran 5p 91.0n uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata exits.dat v(in) v(test_en) ng pg v(out) v(vddl) v(vddh)
.endc
.end
