SPALS one pulse: one IN pulse from 50 ohm, 2 ns positive by default, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM AND 100 PS EDGES
* width is the 50% width (pw + 100 ps, pw at least 1 ps, since ngspice reads
* pw = 0 as the whole run); sign 1 rests low with a high pulse,
* -1 rests high with a low one, ramping with VDDL. The pulses make target
* sweeps both.
.param width=2n sign=1
.param rest={(1-sign)/2*vdd} peak={(1+sign)/2*vdd} pw={max(width-100p, 1p)}
vsrc  src 0 pwl(0 0 {vddl_on} 0 {vddl_up} {rest} 4.95n {rest} 5.05n {peak} {5.05e-9+pw} {peak} {5.15e-9+pw} {rest})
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
save v(in) v(xdut.ng) v(xdut.pg) v(out) v(vddl) v(vddh)
* a 20 ps step cap; 50 ps moved gate_transit by 1.0 ps at fs_hot
tran 5p 10n 0 20p uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse_one.dat v(in) ng pg v(out) v(vddl) v(vddh)
.endc
.end
