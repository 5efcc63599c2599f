SPALS slow: IN ramps of 1, 10 and 100 ns both ways from 50 ohm, noisy and held in the band, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM
* Pairs of ramps, up then down, each 10 to 90% in 1, 10 and 100 ns, then the
* 100 ns pair with 50 mV peak to peak of seeded noise, then a 10 ns pair that
* stops at 53% of VDDL, inside the band at every corner, for 20 ns with the
* same noise; 6 ns at the rail after each.
* The source comes from spals/slow.py, whose timeline the measurement reads.
.include "$ROOT/benches/slow_stimulus.inc"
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
* a 10 ns step cap; caps from 20 ps to 10 ns moved no figure by more than
* 0.3 mV or 0.2 ps at any corner, and 10 ns saves a third of the CPU of 100 ps
tran 20p 657.5n 0 10n uic
let sel = v(xdut.sel)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata slow.dat v(in) sel v(out) v(vddl) v(vddh)
.endc
.end
