SPALS power-up: VDDH ramps with VDDL at 0, then VDDL comes and goes with OUT high
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* Every node starts at 0 (uic). VDDH ramps in 1 us from 0.1 us. VDDL stays
* at 0 until 1.5 us, is present from 1.6 us to 2.5 us, and is lost by 2.6 us.
vvddh vddh 0 pwl(0 0 0.1u 0 1.1u {vddh})
vvddl vddl 0 pwl(0 0 1.5u 0 1.6u {vdd} 2.5u {vdd} 2.6u 0)

* INPUTS, 50 OHM
* IN is driven from the VDDL domain, so it goes high at 2 us and falls with VDDL
vsrc  src 0 pwl(0 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.6u 0)
rsrc  src in 50
ven   ensrc 0 0
ren   ensrc test_en 50
vref  refsrc 0 0
rref  refsrc ref_clk 50
vrst  rstsrc 0 pwl(0 0 1.5u 0 1.6u {vdd} 2.5u {vdd} 2.6u 0)
rrst  rstsrc rst_n 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 2p

.control
save v(vddl) v(vddh) v(out) v(xdut.ng) v(xdut.pg)
* a 3 ns step cap; 5 ns moved OUT during the ramp by 0.13% at fs_hot
tran 1n 3.2u 0 3n uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup.dat v(vddl) v(vddh) v(out) ng pg
.endc
.end
