SPALS pulses, short deck for the mismatch samples: lone IN pulses near the pass-or-block width and of 1 ns, both signs, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM AND 100 PS EDGES
* The pulses bench's widths near the boundary, 0.1 to 0.32 ns in 20 ps steps,
* and its 1 ns pulse for the width row; positive pulses from 5 ns, a step
* high, then the same negative, each 10 ns after the one before ends.
vsrc  src 0 pwl(0 0 4.95n 0 5.05n {vdd} 5.15n 0 15.05n 0 15.15n {vdd} 15.17n {vdd}
+ 15.27n 0 25.17n 0 25.27n {vdd} 25.31n {vdd} 25.41n 0 35.31n 0 35.41n {vdd} 35.47n {vdd}
+ 35.57n 0 45.47n 0 45.57n {vdd} 45.65n {vdd} 45.75n 0 55.65n 0 55.75n {vdd} 55.85n {vdd}
+ 55.95n 0 65.85n 0 65.95n {vdd} 66.07n {vdd} 66.17n 0 76.07n 0 76.17n {vdd} 76.31n {vdd}
+ 76.41n 0 86.31n 0 86.41n {vdd} 86.57n {vdd} 86.67n 0 96.57n 0 96.67n {vdd} 96.85n {vdd}
+ 96.95n 0 106.85n 0 106.95n {vdd} 107.15n {vdd} 107.25n 0 117.15n 0 117.25n {vdd}
+ 117.47n {vdd} 117.57n 0 127.47n 0 127.57n {vdd} 128.47n {vdd} 128.57n 0 133.47n 0
+ 133.57n {vdd} 138.47n {vdd} 138.57n 0 138.67n {vdd} 148.57n {vdd} 148.67n 0 148.69n 0
+ 148.79n {vdd} 158.69n {vdd} 158.79n 0 158.83n 0 158.93n {vdd} 168.83n {vdd} 168.93n 0
+ 168.99n 0 169.09n {vdd} 178.99n {vdd} 179.09n 0 179.17n 0 179.27n {vdd} 189.17n {vdd}
+ 189.27n 0 189.37n 0 189.47n {vdd} 199.37n {vdd} 199.47n 0 199.59n 0 199.69n {vdd}
+ 209.59n {vdd} 209.69n 0 209.83n 0 209.93n {vdd} 219.83n {vdd} 219.93n 0 220.09n 0
+ 220.19n {vdd} 230.09n {vdd} 230.19n 0 230.37n 0 230.47n {vdd} 240.37n {vdd} 240.47n 0
+ 240.67n 0 240.77n {vdd} 250.67n {vdd} 250.77n 0 250.99n 0 251.09n {vdd} 260.99n {vdd}
+ 261.09n 0 261.99n 0 262.09n {vdd})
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
tran 5p 270n 0 100p uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses_samples.dat v(in) ng pg v(out) v(vddl) v(vddh)
.endc
.end
