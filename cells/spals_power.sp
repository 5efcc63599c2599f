* Always-on power switch of the test logic. TEST_EN turns the header on at
* once; LOGIC_EN follows only once the switched rail VDDL_LOGIC has passed the
* sense gate's threshold and the delay stage has run out, so the logic's clear,
* the COUNT and DONE clamps and the loop clock gate hold while the rail rises.
* LOGIC_EN falls four gates after TEST_EN, while the rail still holds.
.subckt spals_power TEST_EN LOGIC_EN VDDL_LOGIC COUNT0 COUNT1 COUNT2 COUNT3 COUNT4
+ COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 DONE VDDL VSS

* HEADER
* thick oxide: 0.11 nA/um off at ff_hot against 15 nA/um for sg13_lv
xswn  switch_n TEST_EN VSS  VSS  sg13_lv_nmos w=3u l=0.13u   ; turns the header on in about 0.3 ns at tt
xswp  switch_n TEST_EN VDDL VDDL sg13_lv_pmos w=2u l=0.13u   ; turn-off is not timed
xsw   VDDL_LOGIC switch_n VDDL VDDL sg13_hv_pmos w=200u l=0.45u ng=20  ; 123 ohm at ss_hot, 22 nA off at ff_hot

* RAIL DECOUPLING
* the counter's clock edges draw up to 3.3 mA, which the rail's own 1.2 pF
* and the header alone let sag by 10%
xdc   VSS VDDL_LOGIC VSS VSS sg13_lv_nmos w=40u l=5u ng=8        ; about 2 pF

* RAIL SENSE
* NAND of TEST_EN and the rail; the long pull-down on the rail's input
* raises the threshold
xrdp1 ready_n TEST_EN    VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u  ; resets the stage as TEST_EN falls
xrdp2 ready_n VDDL_LOGIC VDDL VDDL sg13_lv_pmos w=1u l=0.13u    ; strong against the long pull-down
xrdn1 ready_n VDDL_LOGIC rd1  VSS  sg13_lv_nmos w=0.5u l=1u     ; weak, so the rail must rise far
xrdn2 rd1     TEST_EN    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  ; cuts the stack while TEST_EN is low

* DELAY
* a starved pull-up charges the load; the pull-down resets it in one gate
xdlp  delayed ready_n VDDL VDDL sg13_lv_pmos w=0.3u l=2u        ; sets the delay: 7 ns at tt, 11 ns at ss_hot
xdln  delayed ready_n VSS  VSS  sg13_lv_nmos w=1u l=0.13u       ; resets the load at once
xdlc  VSS delayed VSS VSS sg13_lv_nmos w=2u l=2u              ; load, about 50 fF

* OUTPUT
xenn  logic_en_n delayed VSS  VSS  sg13_lv_nmos w=1u l=0.13u  ; drives the eleven clamps, about 60 fF
xenp  logic_en_n delayed VDDL VDDL sg13_lv_pmos w=2u l=0.13u  ; K'n/K'p = 2.0 for sg13_lv
xlgn  LOGIC_EN logic_en_n VSS  VSS  sg13_lv_nmos w=1u l=0.13u  ; logic's enable input and the loop clock gate
xlgp  LOGIC_EN logic_en_n VDDL VDDL sg13_lv_pmos w=2u l=0.13u

* CLAMPS
* hold the outputs low while the logic is cleared or unpowered; at 0.5 um the
* port buffers lifted them to 20% of VDDL while the rail rose at ss_hot
xcl0  COUNT0 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl1  COUNT1 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl2  COUNT2 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl3  COUNT3 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl4  COUNT4 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl5  COUNT5 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl6  COUNT6 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl7  COUNT7 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl8  COUNT8 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcl9  COUNT9 logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xcld  DONE   logic_en_n VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
