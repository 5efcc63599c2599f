SPALS core: fed from inbuf at 100 MHz through 50 ohm, loaded by bbm and the output pair into 2 pF
* the neighbours stay schematic here: only the core is drawn
.include "$ROOT/cells/spals_inbuf.sp"
.include "$ROOT/cells/spals_bbm.sp"
.include "$ROOT/cells/spals_output.sp"

* SUPPLIES
* from 0, VDDH first, settled by 4 ns as in the chain bench
.include "$ROOT/benches/supplies.inc"

* SELECT, 50 OHM AND 100 PS EDGES
vsrc  src 0 pulse(0 {vdd} 4n 100p 100p 4.9n 10n)
rsrc  src sel 50

xinbuf  sel a ab vddl 0 spals_inbuf
xcore   a ab x1 xb2 ng_off pg_off vddl vddh 0 spals_core
xbbm    x1 xb2 ng_off pg_off ng pg vddh 0 spals_bbm
xoutput ng pg out vddh 0 spals_output
cload   out 0 2p

* WIRE LOADS OF THE TOP
cwsel  sel 0 0.5f
cwa    a   0 2f
cwab   ab  0 2f
cwx1   x1  0 1.5f
cwxb2  xb2 0 1.5f
cwngof ng_off 0 1.5f
cwpgof pg_off 0 1.5f
cwng   ng  0 4f
cwpg   pg  0 8f
cwout  out 0 5f

.control
save v(sel) v(x1) v(xb2) v(ng_off) v(pg_off) v(vddl) v(vddh)
* a 200 ps step cap, the coarsest tried that moves no figure by 1 ps
tran 5p 64n 0 200p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core.dat v(sel) v(x1) v(xb2) v(ng_off) v(pg_off) v(vddl) v(vddh)
.endc
.end
