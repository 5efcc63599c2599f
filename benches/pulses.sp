SPALS pulses: lone IN pulses of both signs from 0.1 to 2 ns from 50 ohm, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM AND 100 PS EDGES
* Widths at 50%: 0.1 to 0.32 ns in 20 ps steps, which bracket every corner's
* pass-or-block width with room for a moved select, then 0.4, 0.5, 0.6, 0.8,
* 1, 1.5 and 2 ns; positive pulses from 5 ns, a step high, then the same
* negative. Each pulse starts 10 ns after the one before ends, so that it
* finds the lockout, the latch and OUT settled.
vsrc  src 0 pwl(0 0 4.95n 0 5.05n {vdd} 5.15n 0 15.05n 0 15.15n {vdd} 15.17n {vdd}
+ 15.27n 0 25.17n 0 25.27n {vdd} 25.31n {vdd} 25.41n 0 35.31n 0 35.41n {vdd} 35.47n {vdd}
+ 35.57n 0 45.47n 0 45.57n {vdd} 45.65n {vdd} 45.75n 0 55.65n 0 55.75n {vdd} 55.85n {vdd}
+ 55.95n 0 65.85n 0 65.95n {vdd} 66.07n {vdd} 66.17n 0 76.07n 0 76.17n {vdd} 76.31n {vdd}
+ 76.41n 0 86.31n 0 86.41n {vdd} 86.57n {vdd} 86.67n 0 96.57n 0 96.67n {vdd} 96.85n {vdd}
+ 96.95n 0 106.85n 0 106.95n {vdd} 107.15n {vdd} 107.25n 0 117.15n 0 117.25n {vdd}
+ 117.47n {vdd} 117.57n 0 127.47n 0 127.57n {vdd} 127.87n {vdd} 127.97n 0 137.87n 0
+ 137.97n {vdd} 138.37n {vdd} 138.47n 0 148.37n 0 148.47n {vdd} 148.97n {vdd} 149.07n 0
+ 158.97n 0 159.07n {vdd} 159.77n {vdd} 159.87n 0 169.77n 0 169.87n {vdd} 170.77n {vdd}
+ 170.87n 0 180.77n 0 180.87n {vdd} 182.27n {vdd} 182.37n 0 192.27n 0 192.37n {vdd}
+ 194.27n {vdd} 194.37n 0 199.27n 0 199.37n {vdd} 204.27n {vdd} 204.37n 0 204.47n {vdd}
+ 214.37n {vdd} 214.47n 0 214.49n 0 214.59n {vdd} 224.49n {vdd} 224.59n 0 224.63n 0
+ 224.73n {vdd} 234.63n {vdd} 234.73n 0 234.79n 0 234.89n {vdd} 244.79n {vdd} 244.89n 0
+ 244.97n 0 245.07n {vdd} 254.97n {vdd} 255.07n 0 255.17n 0 255.27n {vdd} 265.17n {vdd}
+ 265.27n 0 265.39n 0 265.49n {vdd} 275.39n {vdd} 275.49n 0 275.63n 0 275.73n {vdd}
+ 285.63n {vdd} 285.73n 0 285.89n 0 285.99n {vdd} 295.89n {vdd} 295.99n 0 296.17n 0
+ 296.27n {vdd} 306.17n {vdd} 306.27n 0 306.47n 0 306.57n {vdd} 316.47n {vdd} 316.57n 0
+ 316.79n 0 316.89n {vdd} 326.79n {vdd} 326.89n 0 327.19n 0 327.29n {vdd} 337.19n {vdd}
+ 337.29n 0 337.69n 0 337.79n {vdd} 347.69n {vdd} 347.79n 0 348.29n 0 348.39n {vdd}
+ 358.29n {vdd} 358.39n 0 359.09n 0 359.19n {vdd} 369.09n {vdd} 369.19n 0 370.09n 0
+ 370.19n {vdd} 380.09n {vdd} 380.19n 0 381.59n 0 381.69n {vdd} 391.59n {vdd} 391.69n 0
+ 393.59n 0 393.69n {vdd})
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
* a 1 ns step cap for the lone gaps; against 100 ps it moves no figure by more
* than 0.9 ps (OUT's dwell at tt)
tran 5p 398n 0 1n uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses.dat v(in) ng pg v(out) v(vddl) v(vddh)
.endc
.end
