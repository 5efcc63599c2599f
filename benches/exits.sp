SPALS exits: TEST_EN lowered at twelve phases through the ring period, IN low, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}

* INPUTS, 50 OHM AND 100 PS EDGES
* RST_N and REF_CLK as in the testmode bench. TEST_EN is high for 4 ns plus
* 0.4 ns more each time and low for 4 ns between, so the twelve exits step
* through 4.8 ns of ring, more than the slowest ring period (4.6 ns at ss_hot).
vsrc  src 0 0
rsrc  src in 50
vrst  rstsrc 0 pulse(0 {vdd} 5n 100p 100p 10u 20u)
rrst  rstsrc rst_n 50
ven   ensrc 0 pwl(0 0 7.95n 0 8.05n {vdd} 11.95n {vdd} 12.05n 0 15.95n 0
+ 16.05n {vdd} 20.35n {vdd} 20.45n 0 24.35n 0 24.45n {vdd} 29.15n {vdd}
+ 29.25n 0 33.15n 0 33.25n {vdd} 38.35n {vdd} 38.45n 0 42.35n 0
+ 42.45n {vdd} 47.95n {vdd} 48.05n 0 51.95n 0 52.05n {vdd} 57.95n {vdd}
+ 58.05n 0 61.95n 0 62.05n {vdd} 68.35n {vdd} 68.45n 0 72.35n 0
+ 72.45n {vdd} 79.15n {vdd} 79.25n 0 83.15n 0 83.25n {vdd} 90.35n {vdd}
+ 90.45n 0 94.35n 0 94.45n {vdd} 101.95n {vdd} 102.05n 0 105.95n 0
+ 106.05n {vdd} 113.95n {vdd} 114.05n 0 117.95n 0 118.05n {vdd} 126.35n {vdd}
+ 126.45n 0)
ren   ensrc test_en 50
vref  refsrc 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rref  refsrc ref_clk 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 2p

* START STATE
.nodeset v(xdut.xcore.x)={vddh} v(xdut.xcore.xb)=0

.control
save v(in) v(test_en) v(xdut.ng) v(xdut.pg) v(out) v(vddl) v(vddh)
tran 5p 130.5n
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata exits.dat v(in) v(test_en) ng pg v(out) v(vddl) v(vddh)
.endc
.end
