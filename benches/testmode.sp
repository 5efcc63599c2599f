SPALS test mode: ring closed at 20 ns, counted over eight REF_CLK cycles, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}

* INPUTS, 50 OHM AND 100 PS EDGES
* RST_N low until 5 ns, TEST_EN high from 20 ns, REF_CLK rising from 50 ns
vsrc  src 0 0
rsrc  src in 50
vrst  rstsrc 0 pulse(0 {vdd} 5n 100p 100p 10u 20u)
rrst  rstsrc rst_n 50
ven   ensrc 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
ren   ensrc test_en 50
vref  refsrc 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rref  refsrc ref_clk 50

xdut in out test_en ref_clk rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ done vddl vddh 0 spals
cload out 0 2p

* the logic's rail floats on the header's leakage while TEST_EN is low, which
* stalls the operating point of some mismatch samples; start it at 0, and the
* select and its lockout at IN's low level
.nodeset v(xdut.vddl_logic)=0 v(xdut.logic_en)=0 v(xdut.sel)={vdd} v(xdut.xtestgate.hold)={vdd}

.control
save v(test_en) v(out) v(done) v(vddl) v(vddh) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8) v(count9)
* DONE rises on the 13th REF_CLK edge, at 1250 ns
* a 5 ps step cap moves the loop period by only 0.02%, so 50 ps is enough
tran 50p 1256n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testmode.dat v(test_en) v(out) v(done) v(vddl) v(vddh) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
.endc
.end
