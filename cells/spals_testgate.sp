* IN and the inverted loop share one AOI22, so sel is !IN in normal mode and the
* ring gets its odd inversion from loopinv in test mode.
.subckt spals_testgate IN TEST_EN LOGIC_EN LOOP SEL LOOP_CLK VDDL VSS

* ENABLE AND LOOP INVERTERS
xenn  ENB TEST_EN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  ; minimum useful, drives two gates
xenp  ENB TEST_EN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u  ; K'n/K'p = 2.0 for sg13_lv
xlpn  LOOPN LOOP VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u   ; loop polarity, only in the ring; fanout 4 into the select
xlpp  LOOPN LOOP VDDL VDDL sg13_lv_pmos w=3u l=0.13u

* INVERTING SELECT (AOI22)
* stacks of two, each device twice an n 3 um / p 6 um inverter, which drives
* the first ab inverter and, through the pass gate, the last a inverter
xsn1  SEL   IN      sn1 VSS sg13_lv_nmos w=6u l=0.13u    ; IN at the output end, fastest input
xsn2  sn1   ENB     VSS VSS sg13_lv_nmos w=6u l=0.13u
xsn3  SEL   LOOPN   sn3 VSS sg13_lv_nmos w=6u l=0.13u
xsn4  sn3   TEST_EN VSS VSS sg13_lv_nmos w=6u l=0.13u
xsp1  sp    IN      VDDL VDDL sg13_lv_pmos w=12u l=0.13u ng=2  ; 2 x 2.0 x 3 um, series pair
xsp2  sp    ENB     VDDL VDDL sg13_lv_pmos w=12u l=0.13u ng=2
xsp3  SEL   LOOPN   sp   VDDL sg13_lv_pmos w=12u l=0.13u ng=2
xsp4  SEL   TEST_EN sp   VDDL sg13_lv_pmos w=12u l=0.13u ng=2

* LOOP CLOCK GATE
* LOGIC_EN, not TEST_EN: the clock stays off until the logic's rail has settled
xcn1  lcn  LOGIC_EN cn1 VSS  sg13_lv_nmos w=1u l=0.13u   ; NAND2, unit n 0.5 um
xcn2  cn1  LOOP    VSS VSS  sg13_lv_nmos w=1u l=0.13u
xcp1  lcn  LOGIC_EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xcp2  lcn  LOOP    VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xckn  LOOP_CLK lcn VSS  VSS  sg13_lv_nmos w=1u l=0.13u   ; drives the counter clock tree input
xckp  LOOP_CLK lcn VDDL VDDL sg13_lv_pmos w=2u l=0.13u
.ends
