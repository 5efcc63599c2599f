SPALS test mode: ring closed at 20 ns, counted over eight REF_CLK cycles, OUT into 2 pF
.include "$ROOT/cells/spals.sp"
.include "$ROOT/cells/spals_testctl.sp"

* SUPPLIES
* from 0, VDDH first; RST_N holds the logic until 5 ns
.include "$ROOT/benches/supplies.inc"

* INPUTS, 50 OHM AND 100 PS EDGES
* RST_N low until 5 ns, TEST_EN high from 20 ns, REF_CLK rising every 100 ns from
* 50 ns, so the window opens on the fourth edge at 350 ns and closes on the
* twelfth at 1150 ns.
* The window stays 330 ns after TEST_EN, though faster first edges could open it
* sooner: the count is the loop edges inside the window, so moving it against the
* ring's phase moves the count by one (with the window at 100 ns, 171 in place
* of 170 at ss_hot and 254 in place of 255 at sf_cold).
* The thirteenth edge, which raises DONE, comes 30 ns after the twelfth, since
* the count settles within three loop periods of the close (14 ns at ss_hot).
vsrc  src 0 0
rsrc  src in 50
vrst  rstsrc 0 pulse(0 {vdd} 5n 100p 100p 10u 20u)
rrst  rstsrc rst_n 50
ven   ensrc 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
ren   ensrc test_en 50
vref  refsrc 0 pwl(50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0
+ 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd}
+ 500n {vdd} 500.1n 0 550n 0 550.1n {vdd} 600n {vdd} 600.1n 0 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0
+ 750n 0 750.1n {vdd} 800n {vdd} 800.1n 0 850n 0 850.1n {vdd} 900n {vdd} 900.1n 0 950n 0 950.1n {vdd}
+ 1000n {vdd} 1000.1n 0 1050n 0 1050.1n {vdd} 1100n {vdd} 1100.1n 0 1150n 0 1150.1n {vdd}
+ 1165n {vdd} 1165.1n 0 1180n 0 1180.1n {vdd})
rref  refsrc ref_clk 50

xdut in out test_en ref_clk rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ done vddl vddh 0 spals
cload out 0 2p

.control
save v(test_en) v(out) v(done) v(vddl) v(vddh) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8) v(count9)
* DONE rises at 1180 ns
* the 50 ps cap and the configuration's tolerances stay: under 0.3% of the steps
* reach the cap, and reltol=2e-4 moves count_error by 0.027 at ss_hot
tran 50p 1186n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testmode.dat v(test_en) v(out) v(done) v(vddl) v(vddh) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
.endc
.end
