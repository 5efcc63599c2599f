SPALS one pulse: one IN pulse from 50 ohm, 2 ns positive by default, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}

* IN, 50 OHM AND 100 PS EDGES
* width is the 50% width (pw + 100 ps, pw at least 1 ps, since ngspice reads
* pw = 0 as the whole run); sign 1 rests low with a high pulse,
* -1 rests high with a low one. The pulses make target sweeps both.
.param width=2n sign=1
vsrc  src 0 pulse({(1-sign)/2*vdd} {(1+sign)/2*vdd} 2.95n 100p 100p {max(width-100p, 1p)} 1)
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
* x, sel and the lockout's hold at their levels for IN's resting level; without
* sel and hold the operating point of the pulses deck failed at ff_hot; the
* logic's rail off, since it floats on leakage
.nodeset v(xdut.xcore.x)={(1+sign)/2*vddh} v(xdut.xcore.xb)={(1-sign)/2*vddh} v(xdut.vddl_logic)=0 v(xdut.logic_en)=0
+ v(xdut.sel)={(1+sign)/2*vdd} v(xdut.xtestgate.hold)={(1+sign)/2*vdd}

.control
save v(in) v(xdut.ng) v(xdut.pg) v(out) v(vddl) v(vddh)
tran 5p 8n
let ng = v(xdut.ng)
let pg = v(xdut.pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse_one.dat v(in) ng pg v(out) v(vddl) v(vddh)
.endc
.end
