* IN and the inverted loop share one AOI22, so sel is !IN in normal mode and the
* ring gets its odd inversion from loopinv in test mode.
.subckt spals_testgate IN TEST_EN LOGIC_EN LOOP SEL LOOP_CLK VDDL VSS

* ENABLE AND LOOP INVERTERS
* ENB lags TEST_EN, and until it has switched the ENB and TEST_EN devices of
* the select both conduct: a pull toward the wrong level at every change of
* source. At 0.5/1 um that overlap held sel at mid-supply for up to 0.74 ns
* (fs_hot) when TEST_EN fell just after a lockout, so ENB is sized for speed.
xenn  ENB TEST_EN VSS  VSS  sg13_lv_nmos w=2u l=0.13u    ; fanout 4 into the two ENB gates
xenp  ENB TEST_EN VDDL VDDL sg13_lv_pmos w=4u l=0.13u    ; K'n/K'p = 2.0 for sg13_lv
xlpn  LOOPN LOOP VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u   ; loop polarity, only in the ring; fanout 4 into the select
xlpp  LOOPN LOOP VDDL VDDL sg13_lv_pmos w=3u l=0.13u

* INVERTING SELECT WITH LOCKOUT AND HYSTERESIS
* An AOI22 whose two stacks each end in a device gated by hold, a copy of sel
* delayed by about 0.5 to 1.0 ns over the corners: sel may change only once
* it has held its last level that long, so no pulse shorter than the latch's
* flip and re-arm reaches it, and the select never cuts a pulse short when it
* changes source. A pulse too short to flip sel through its keeper is dropped.
* A device on selb beside each hold device keeps the stack that holds sel's
* present level conducting at DC. With the keeper it makes the holding side
* the stronger one, so IN sees positive hysteresis of 110 to 240 mV; at 2 and
* 4 um the armed hold devices outweighed it and the hysteresis was negative.
xsn1  SEL   IN      sn1 VSS sg13_lv_nmos w=8u l=0.13u    ; IN at the output end, fastest input
xsn2  sn1   ENB     szn VSS sg13_lv_nmos w=8u l=0.13u    ; stacks of three, wider than the AOI22 alone
xsn3  SEL   LOOPN   sn3 VSS sg13_lv_nmos w=8u l=0.13u
xsn4  sn3   TEST_EN szn VSS sg13_lv_nmos w=8u l=0.13u
xszn  szn   HOLD    VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4  ; shared by both stacks, three times wider
xsan  szn   SELB    VSS VSS sg13_lv_nmos w=6u l=0.13u    ; holds a low sel; with the keeper it outweighs the armed hold device
xsp1  sp    IN      szp  VDDL sg13_lv_pmos w=24u l=0.13u ng=4  ; twice the n width, which evens the edges at ss_hot
xsp2  sp    ENB     szp  VDDL sg13_lv_pmos w=24u l=0.13u ng=4
xsp3  SEL   LOOPN   sp   VDDL sg13_lv_pmos w=24u l=0.13u ng=4
xsp4  SEL   TEST_EN sp   VDDL sg13_lv_pmos w=24u l=0.13u ng=4
xszp  szp   HOLD    VDDL VDDL sg13_lv_pmos w=48u l=0.13u ng=8
xsap  szp   SELB    VDDL VDDL sg13_lv_pmos w=12u l=0.13u  ; holds a high sel

* LOCKOUT KEEPER AND DELAY
* The keeper holds sel while both stacks are cut, and with the first inverter
* forms the regenerative stage that passes or drops a pulse. Its width sets
* most of the hysteresis and costs about 20 ps of delay at ss_hot.
* The lockout after a rising sel (a low IN pulse) runs through xd2p and xd3n,
* the one after a falling sel through xd2n and xd3p. A low IN pulse needs the
* longer one, since ng turns on through pg and the interlock but off straight
* from x: about 1.15 ns at ss_hot and 0.72 ns at tt, against 1.0 and 0.61 ns.
xd1n  SELB  SEL  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u   ; drives the keeper, the delay and both selb devices
xd1p  SELB  SEL  VDDL VDDL sg13_lv_pmos w=3u l=0.13u
xkpn  SEL   SELB VSS  VSS  sg13_lv_nmos w=1u l=0.13u     ; an eighth of the n-channel stack
xkpp  SEL   SELB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
xd2n  SELD  SELB VSS  VSS  sg13_lv_nmos w=0.5u l=0.42u   ; long channels set the lockout time
xd2p  SELD  SELB VDDL VDDL sg13_lv_pmos w=0.58u l=0.42u
xd3n  SELDB SELD VSS  VSS  sg13_lv_nmos w=0.29u l=0.42u
xd3p  SELDB SELD VDDL VDDL sg13_lv_pmos w=1u l=0.42u
xd4n  HOLD  SELDB VSS  VSS  sg13_lv_nmos w=2u l=0.13u    ; drives 72 um of stack gates
xd4p  HOLD  SELDB VDDL VDDL sg13_lv_pmos w=4u l=0.13u

* LOOP CLOCK GATE
* LOGIC_EN, not TEST_EN: the clock stays off until the logic's rail has settled
xcn1  lcn  LOGIC_EN cn1 VSS  sg13_lv_nmos w=1u l=0.13u   ; NAND2, unit n 0.5 um
xcn2  cn1  LOOP    VSS VSS  sg13_lv_nmos w=1u l=0.13u
xcp1  lcn  LOGIC_EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xcp2  lcn  LOOP    VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xckn  LOOP_CLK lcn VSS  VSS  sg13_lv_nmos w=1u l=0.13u   ; drives the counter clock tree input
xckp  LOOP_CLK lcn VDDL VDDL sg13_lv_pmos w=2u l=0.13u
.ends
