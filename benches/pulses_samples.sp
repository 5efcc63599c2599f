SPALS pulses, short deck for the mismatch samples: lone IN pulses near the pass-or-block width and of 1 ns, both signs, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM AND 100 PS EDGES
* The pulses bench's widths around the pass-or-block width at tt (0.16 to
* 0.20 ns), 0.12 to 0.28 ns in 20 ps steps, and its 1 ns pulse for the width
* row; positive pulses from 5 ns, a step high, then the same negative, each
* starting 9.9 ns after the one before ends.
vsrc  src 0 pwl(0 0 4.95n 0 5.05n {vdd} 5.07n {vdd} 5.17n 0 15.07n 0 15.17n {vdd}
+ 15.21n {vdd} 15.31n 0 25.21n 0 25.31n {vdd} 25.37n {vdd} 25.47n 0 35.37n 0
+ 35.47n {vdd} 35.55n {vdd} 35.65n 0 45.55n 0 45.65n {vdd} 45.75n {vdd} 45.85n 0
+ 55.75n 0 55.85n {vdd} 55.97n {vdd} 56.07n 0 65.97n 0 66.07n {vdd} 66.21n {vdd}
+ 66.31n 0 76.21n 0 76.31n {vdd} 76.47n {vdd} 76.57n 0 86.47n 0 86.57n {vdd}
+ 86.75n {vdd} 86.85n 0 96.75n 0 96.85n {vdd} 97.75n {vdd} 97.85n 0 102.75n 0
+ 102.85n {vdd} 107.75n {vdd} 107.85n 0 107.87n 0 107.97n {vdd} 117.87n {vdd} 117.97n 0
+ 118.01n 0 118.11n {vdd} 128.01n {vdd} 128.11n 0 128.17n 0 128.27n {vdd} 138.17n {vdd}
+ 138.27n 0 138.35n 0 138.45n {vdd} 148.35n {vdd} 148.45n 0 148.55n 0 148.65n {vdd}
+ 158.55n {vdd} 158.65n 0 158.77n 0 158.87n {vdd} 168.77n {vdd} 168.87n 0 169.01n 0
+ 169.11n {vdd} 179.01n {vdd} 179.11n 0 179.27n 0 179.37n {vdd} 189.27n {vdd} 189.37n 0
+ 189.55n 0 189.65n {vdd} 199.55n {vdd} 199.65n 0 200.55n 0 200.65n {vdd})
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
* a 100 ps step cap: 300 ps moved OUT's dwell by 1.2 ps at tt
tran 5p 209n 0 100p uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses_samples.dat v(in) ng pg v(out) v(vddl) v(vddh)
.endc
.end
