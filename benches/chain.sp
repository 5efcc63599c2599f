SPALS chain: IN at 100 MHz from 50 ohm, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first; the latch and the select settle by 2 ns at sf_cold, and
* x comes back from its overshoot as after any flip, so IN starts at 4 ns
.include "$ROOT/benches/supplies.inc"

* INPUTS, 50 OHM AND 100 PS EDGES
vsrc  src 0 pulse(0 {vdd} 4n 100p 100p 4.9n 10n)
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
save v(in) v(xdut.sel) v(xdut.a) v(xdut.ab) v(xdut.xcore.x) v(xdut.xcore.xb) v(xdut.ng) v(xdut.pg)
+ v(xdut.x1) v(xdut.xb2) v(xdut.ng_off) v(xdut.pg_off)
+ v(out) v(vddl) v(vddh) i(vvddl) i(vvddh)
+ @n.xdut.xoutput.xn.nsg13_hv_nmos[ids] @n.xdut.xoutput.xp.nsg13_hv_pmos[ids]
* a 5 ps step cap; 10 to 50 ps moved sag_mv and shoot_pct by 0.14 to 0.35%
* 34 ns: six IN edges, three measured; 44 ns gave the same figures within
* 0.8 ps and 0.1% at all five corners, as 44 ns did against 74 ns
tran 5p 34n uic
let sel = v(xdut.sel)
let a = v(xdut.a)
let ab = v(xdut.ab)
let x = v(xdut.xcore.x)
let xb = v(xdut.xcore.xb)
let ng = v(xdut.ng)
let pg = v(xdut.pg)
let x1 = v(xdut.x1)
let xb2 = v(xdut.xb2)
let ng_off = v(xdut.ng_off)
let pg_off = v(xdut.pg_off)
let i_n = @n.xdut.xoutput.xn.nsg13_hv_nmos[ids]
let i_p = @n.xdut.xoutput.xp.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain.dat v(in) sel a ab x xb ng pg x1 xb2 ng_off pg_off v(out) v(vddl) v(vddh) i(vvddl) i(vvddh) i_n i_p
.endc
.end
