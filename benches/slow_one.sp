SPALS slow one: one noiseless IN ramp up and down, 100 ns from 10 to 90%, from 50 ohm, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM
* up from 5 ns over 125 ns, 6 ns high, down over 125 ns, 6 ns low: the
* timeline of spals/slow.py's one-ramp plan
vsrc  src 0 pwl(0 0 5n 0 130n {vdd} 136n {vdd} 261n 0 267n 0)
rsrc  src in 50
ven   ensrc 0 0
ren   ensrc test_en 50
vref  refsrc 0 0
rref  refsrc ref_clk 50
vrst  rstsrc 0 pwl(0 0 {vddl_on} 0 {vddl_up} {vdd})
rrst  rstsrc rst_n 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 2p

.control
save v(in) v(xdut.sel) v(out) v(vddl) v(vddh)
* a 10 ns step cap, as in the slow bench
tran 20p 267n 0 10n uic
let sel = v(xdut.sel)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata slow_one.dat v(in) sel v(out) v(vddl) v(vddh)
.endc
.end
