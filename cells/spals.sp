* Wire loads are estimates for a 150 um x 60 um macro with the output pair at
* the OUT edge: 0.1 fF per um of Metal1/Metal2 routing at minimum width, with
* the route lengths given beside each capacitor.
.subckt spals IN OUT TEST_EN REF_CLK RST_N COUNT0 COUNT1 COUNT2 COUNT3 COUNT4
+ COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 DONE VDDL VDDH VSS

* CHAIN
xtestgate IN TEST_EN LOGIC_EN LOOP SEL LOOP_CLK VDDL VSS spals_testgate
xinbuf    SEL A AB VDDL VSS spals_inbuf
xcore     A AB X1 XB2 NG_OFF PG_OFF VDDL VDDH VSS spals_core
xbbm      X1 XB2 NG_OFF PG_OFF NG PG VDDH VSS spals_bbm
xoutput   NG PG OUT VDDH VSS spals_output

* TEST LOOP
xdnshift  OUT LOOP VDDL VSS spals_dnshift
xtestctl  REF_CLK RST_N LOGIC_EN LOOP_CLK COUNT0 COUNT1 COUNT2 COUNT3 COUNT4
+ COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 DONE VDDL_LOGIC VSS spals_testctl

* TEST LOGIC POWER
* the logic sits on VDDL_LOGIC, off while TEST_EN is low; LOGIC_EN is its
* enable and clear, and gates the loop clock
xpower    TEST_EN LOGIC_EN VDDL_LOGIC COUNT0 COUNT1 COUNT2 COUNT3 COUNT4
+ COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 DONE VDDL VSS spals_power

* WIRE LOADS
cwin   IN       VSS 2f      ; 20 um pin to select
cwsel  SEL      VSS 0.5f    ; 5 um
cwa    A        VSS 2f      ; 20 um into the core
cwab   AB       VSS 2f
cwx1   X1       VSS 1.5f    ; 15 um to both bbm gates
cwxb2  XB2      VSS 1.5f
cwngof NG_OFF   VSS 1.5f    ; 15 um to the ng turn-off device
cwpgof PG_OFF   VSS 1.5f    ; 15 um to the pg turn-off device
cwng   NG       VSS 4f      ; 40 um gate bus over 8 fingers
cwpg   PG       VSS 8f      ; 80 um gate bus over 20 fingers
cwout  OUT      VSS 5f      ; 50 um strap to the pin and the down-shifter
cwloop LOOP     VSS 10f     ; 100 um back from the output edge
cwclk  LOOP_CLK VSS 10f     ; 50 um plus the counter's clock input, about 5 fF
cwen   TEST_EN  VSS 3f      ; 30 um
cwlen  LOGIC_EN VSS 5f      ; 50 um to the logic and the clock gate
.ends
