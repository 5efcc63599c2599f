* IN and the inverted loop share one AOI22, so sel is !IN in normal mode and the
* ring gets its odd inversion from loopinv in test mode.
.subckt spals_testgate IN TEST_EN LOOP SEL LOOP_CLK VDDL VSS

* ENABLE AND LOOP INVERTERS
xenn  ENB TEST_EN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  ; minimum useful, drives two gates
xenp  ENB TEST_EN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u  ; K'n/K'p = 2.0 for sg13_lv
xlpn  LOOPN LOOP VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u   ; loop polarity, only in the ring; fanout 4 into the select
xlpp  LOOPN LOOP VDDL VDDL sg13_lv_pmos w=3u l=0.13u

* INVERTING SELECT WITH LOCKOUT
* An AOI22 whose two stacks each end in a device gated by hold, a copy of sel
* delayed by about 0.5 to 0.95 ns over the corners: sel may change only once
* it has held its last level that long, so no pulse shorter than the latch's
* flip and re-arm reaches it, and the select never cuts a pulse short when it
* changes source. A pulse too short to flip sel through its keeper is dropped.
* A small device on selb beside each hold device keeps the stack that holds
* sel's present level conducting, so sel is driven at DC as in a plain AOI22.
xsn1  SEL   IN      sn1 VSS sg13_lv_nmos w=8u l=0.13u    ; IN at the output end, fastest input
xsn2  sn1   ENB     szn VSS sg13_lv_nmos w=8u l=0.13u    ; stacks of three, wider than the AOI22 alone
xsn3  SEL   LOOPN   sn3 VSS sg13_lv_nmos w=8u l=0.13u
xsn4  sn3   TEST_EN szn VSS sg13_lv_nmos w=8u l=0.13u
xszn  szn   HOLD    VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4  ; shared by both stacks, three times wider
xsan  szn   SELB    VSS VSS sg13_lv_nmos w=2u l=0.13u    ; holds a low sel, so that the select is transparent at DC
xsp1  sp    IN      szp  VDDL sg13_lv_pmos w=24u l=0.13u ng=4  ; twice the n width, which evens the edges at ss_hot
xsp2  sp    ENB     szp  VDDL sg13_lv_pmos w=24u l=0.13u ng=4
xsp3  SEL   LOOPN   sp   VDDL sg13_lv_pmos w=24u l=0.13u ng=4
xsp4  SEL   TEST_EN sp   VDDL sg13_lv_pmos w=24u l=0.13u ng=4
xszp  szp   HOLD    VDDL VDDL sg13_lv_pmos w=48u l=0.13u ng=8
xsap  szp   SELB    VDDL VDDL sg13_lv_pmos w=4u l=0.13u  ; holds a high sel

* LOCKOUT KEEPER AND DELAY
* The keeper holds sel while both stacks are cut, and with the first inverter
* forms the regenerative stage that passes or drops a pulse.
xd1n  SELB  SEL  VSS  VSS  sg13_lv_nmos w=1u l=0.13u     ; drives the keeper, the delay and both selb devices
xd1p  SELB  SEL  VDDL VDDL sg13_lv_pmos w=2u l=0.13u
xkpn  SEL   SELB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u   ; weak against either stack, holds sel when both are cut
xkpp  SEL   SELB VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
xd2n  SELD  SELB VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u    ; long channels set the lockout time
xd2p  SELD  SELB VDDL VDDL sg13_lv_pmos w=1u l=0.5u
xd3n  SELDB SELD VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u
xd3p  SELDB SELD VDDL VDDL sg13_lv_pmos w=1u l=0.5u
xd4n  HOLD  SELDB VSS  VSS  sg13_lv_nmos w=2u l=0.13u    ; drives 72 um of stack gates
xd4p  HOLD  SELDB VDDL VDDL sg13_lv_pmos w=4u l=0.13u

* LOOP CLOCK GATE
xcn1  lcn  TEST_EN cn1 VSS  sg13_lv_nmos w=1u l=0.13u    ; NAND2, unit n 0.5 um
xcn2  cn1  LOOP    VSS VSS  sg13_lv_nmos w=1u l=0.13u
xcp1  lcn  TEST_EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xcp2  lcn  LOOP    VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xckn  LOOP_CLK lcn VSS  VSS  sg13_lv_nmos w=1u l=0.13u   ; drives the counter clock tree input
xckp  LOOP_CLK lcn VDDL VDDL sg13_lv_pmos w=2u l=0.13u
.ends
