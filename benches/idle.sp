SPALS idle: supply current with IN held low, then high
.include "$ROOT/cells/spals.sp"
* the logic as the kit's transistor-level cells, since d_cosim draws no supply current
.include "$ROOT/cells/spals_testctl_netlist.sp"

* SUPPLIES
* from 0, VDDH first
.include "$ROOT/benches/supplies.inc"

* INPUTS, 50 OHM
* IN rises once at 1 us. The logic's rail takes charge while the supplies ramp
* and leaks it away, with the supply currents, over 0.3 us at ff_hot and 0.5 us
* at ss_hot and fs_hot; the low state is averaged from 0.5 us. After the rise
* the VDDH current still decays for about 100 ns.
vsrc  src 0 pwl(0 0 1000n 0 1000.1n {vdd})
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
save v(in) v(vddl) v(vddh) i(vvddl) i(vvddh) v(out) v(xdut.xcore.x) v(xdut.xcore.xb) v(xdut.ng) v(xdut.pg) v(xdut.sel)
* a 2 ns step cap: the currents are averaged over quiet windows only; 3 ns
* moved the high state by 0.12% at ss_hot
tran 500p 1120n 0 2n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata idle.dat v(in) v(vddl) v(vddh) i(vvddl) i(vvddh) v(out) v(xdut.xcore.x) v(xdut.xcore.xb) v(xdut.ng) v(xdut.pg) v(xdut.sel)
.endc
.end
