SPALS pulses: IN pulses of both signs from 0.1 to 2 ns from 50 ohm, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* IN, 50 OHM AND 100 PS EDGES
* One source a pulse, in series. The widths from 0.12 to 0.25 ns bracket the
* pass-or-block width of the select's lockout at every corner; 3 ns of settling
* follows each pulse.
* positive pulses, IN resting low: 50% width = pw + 100 ps, 3 ns after each;
* the 0.1 ns pulse has pw = 1 ps, since ngspice reads pw = 0 as the whole run
vp01 p01 0   pulse(0 {vdd} 4.95n 100p 100p 1p 1)
vp02 p02 p01 pulse(0 {vdd} 8.05n 100p 100p 20p 1)
vp03 p03 p02 pulse(0 {vdd} 11.17n 100p 100p 50p 1)
vp04 p04 p03 pulse(0 {vdd} 14.32n 100p 100p 80p 1)
vp05 p05 p04 pulse(0 {vdd} 17.50n 100p 100p 100p 1)
vp06 p06 p05 pulse(0 {vdd} 20.70n 100p 100p 150p 1)
vp07 p07 p06 pulse(0 {vdd} 23.95n 100p 100p 200p 1)
vp08 p08 p07 pulse(0 {vdd} 27.25n 100p 100p 400p 1)
vp09 p09 p08 pulse(0 {vdd} 30.75n 100p 100p 600p 1)
vp10 p10 p09 pulse(0 {vdd} 34.45n 100p 100p 900p 1)
vp11 p11 p10 pulse(0 {vdd} 38.45n 100p 100p 1400p 1)
vp12 p12 p11 pulse(0 {vdd} 42.95n 100p 100p 1900p 1)
* IN steps high at 48.00 ns, then negative pulses of the same widths
vstep p13 p12 pwl(0 0 47.95n 0 48.05n {vdd})
vn01 p14 p13 pulse(0 {-vdd} 51.95n 100p 100p 1p 1)
vn02 p15 p14 pulse(0 {-vdd} 55.05n 100p 100p 20p 1)
vn03 p16 p15 pulse(0 {-vdd} 58.17n 100p 100p 50p 1)
vn04 p17 p16 pulse(0 {-vdd} 61.32n 100p 100p 80p 1)
vn05 p18 p17 pulse(0 {-vdd} 64.50n 100p 100p 100p 1)
vn06 p19 p18 pulse(0 {-vdd} 67.70n 100p 100p 150p 1)
vn07 p20 p19 pulse(0 {-vdd} 70.95n 100p 100p 200p 1)
vn08 p21 p20 pulse(0 {-vdd} 74.25n 100p 100p 400p 1)
vn09 p22 p21 pulse(0 {-vdd} 77.75n 100p 100p 600p 1)
vn10 p23 p22 pulse(0 {-vdd} 81.45n 100p 100p 900p 1)
vn11 p24 p23 pulse(0 {-vdd} 85.45n 100p 100p 1400p 1)
vn12 src p24 pulse(0 {-vdd} 89.95n 100p 100p 1900p 1)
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
* a 100 ps step cap, the coarsest tried that moves no figure by 1 ps
tran 5p 95.0n 0 100p uic
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses.dat v(in) ng pg v(out) v(vddl) v(vddh)
.endc
.end
