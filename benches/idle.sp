SPALS idle: supply current with IN held low, then high
.include "$ROOT/cells/spals.sp"
* the logic as the kit's transistor-level cells, since d_cosim draws no supply current
.include "$ROOT/cells/spals_testctl_netlist.sp"

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}

* INPUTS, 50 OHM
* IN rises once at 20 ns. The low state starts from the operating point;
* after the rise the VDDH current still decays for about 100 ns.
vsrc  src 0 pwl(0 0 20n 0 20.1n {vdd})
rsrc  src in 50
ven   ensrc 0 0
ren   ensrc test_en 50
vref  refsrc 0 0
rref  refsrc ref_clk 50
vrst  rstsrc 0 {vdd}
rrst  rstsrc rst_n 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 2p

* START STATE
* IN starts low, so x is high, and the logic's rail sits near 0; guesses
* only, without which the operating point of one ff_hot mismatch sample
* failed with every node NaN
.nodeset v(xdut.xcore.x)={vddh} v(xdut.xcore.xb)=0 v(xdut.vddl_logic)=0 v(xdut.logic_en)=0 v(xdut.sel)={vdd} v(xdut.xtestgate.hold)={vdd}

.control
save v(in) v(vddl) v(vddh) i(vvddl) i(vvddh)
* a 0.5 ns step cap: the currents are averaged over quiet windows only
tran 500p 140n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata idle.dat v(in) v(vddl) v(vddh) i(vvddl) i(vvddh)
.endc
.end
