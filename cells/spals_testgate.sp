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
* delayed by about 0.8 to 1.1 ns over the corners: sel may change only once
* it has held its last level that long, which covers the latch's flip and
* OUT's swing at the corners, though not at ss, 125 C, VDDH 3.0 V and a high
* VDDL. It never cuts a pulse short at a change of source, and drops a pulse
* too short to flip sel through its keeper.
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

* LOCKOUT KEEPER AND TIMERS
* The keeper holds sel while both stacks are cut, and with the first inverter
* forms the regenerative stage that passes or drops a pulse. Its width sets
* most of the hysteresis and costs about 20 ps of delay at ss_hot.
* Each direction of sel has its own RC timer, rppd into a gate, started from
* selb: the rise timer runs while sel is high and sets hold, the fall timer
* runs while sel is low and clears it, and a small keeper holds hold between.
* An sg13_lv chain runs 1.5 to 1.9 times longer at ss_hot than at fs_hot. The
* RC alone is about even over the corners, and each sense stage is loaded by
* a resistor, not a p-channel device, which trips it at a higher share of
* VDDL at ss_hot (0.55 against 0.40 at fs_hot; 0.35 and 0.33 with a
* p-channel load), so its shorter RC time offsets the slower gates around it.
xd1n  SELB  SEL  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u   ; drives the keeper, both selb devices and the timers
xd1p  SELB  SEL  VDDL VDDL sg13_lv_pmos w=3u l=0.13u
xkpn  SEL   SELB VSS  VSS  sg13_lv_nmos w=1u l=0.13u     ; an eighth of the n-channel stack
xkpp  SEL   SELB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
xtbn  TIMERB SELB VSS  VSS  sg13_lv_nmos w=1u l=0.13u    ; copy of sel for the timers, off the select's own load
xtbp  TIMERB SELB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
xtmn  TIMER TIMERB VSS  VSS  sg13_lv_nmos w=1u l=0.13u
xtmp  TIMER TIMERB VDDL VDDL sg13_lv_pmos w=2u l=0.13u

* Rise timer: 0.88 to 1.12 ns after a rising sel, what a low IN pulse needs
* (1.05 ns at ss_hot, 0.95 ns at fs_hot) and short of stretching a low 1 ns
* pulse by 100 ps. The gate of a p-channel device inverts only below VDDL less
* its threshold, so it slows the end of the swing, more at fs_hot's VDDL.
xrsp  RISE  TIMERB VDDL VDDL sg13_lv_pmos w=2u l=0.13u   ; recharges within the other lockout
xrsn  rise_sink TIMERB VSS VSS sg13_lv_nmos w=1u l=0.13u
xrsr  RISE  rise_sink VSS rppd w=0.5e-6 l=36e-6          ; 18.6 kohm at tt, 71 squares
xrsc  VDDL  RISE VDDL VDDL sg13_lv_pmos w=2u l=2u
xrsb  RISE  RISESENSE rise_sink VSS sg13_lv_nmos w=1u l=0.13u  ; shorts the resistor once the sense trips
xr1n  RISESENSE RISE VSS VSS sg13_lv_nmos w=2u l=0.13u
xr1s  rise_load TIMER VDDL VDDL sg13_lv_pmos w=1u l=0.13u ; load on only while sel is high, no standing current
xr1r  RISESENSE rise_load VSS rppd w=0.5e-6 l=10e-6      ; 5.3 kohm behind a 1 um switch: less offset, ss_hot was 5% short
xr1f  RISESENSE RISEWAIT VDDL VDDL sg13_lv_pmos w=1u l=0.13u  ; with xrsb, a Schmitt sense
xr2n  RISEWAIT RISESENSE VSS VSS sg13_lv_nmos w=3u l=0.13u
xr2p  RISEWAIT RISESENSE VDDL VDDL sg13_lv_pmos w=1.5u l=0.13u

* Fall timer: 0.79 to 1.06 ns after a falling sel, what a high IN pulse needs
* (0.82 ns at fs_hot); it stretches a high 1 ns pulse at ss_hot by 50 ps.
xflp  FALL  TIMER VDDL VDDL sg13_lv_pmos w=2u l=0.13u
xfln  fall_sink SELB VSS VSS sg13_lv_nmos w=1u l=0.13u   ; from selb, a stage ahead of the rise timer
xflr  FALL  fall_sink VSS rppd w=0.5e-6 l=21e-6          ; 10.9 kohm at tt, 41 squares
xflc  VDDL  FALL VDDL VDDL sg13_lv_pmos w=2u l=2u
xflb  FALL  FALLSENSE fall_sink VSS sg13_lv_nmos w=1u l=0.13u
xf1n  FALLSENSE FALL VSS VSS sg13_lv_nmos w=2u l=0.13u
xf1s  fall_load TIMERB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
xf1r  FALLSENSE fall_load VSS rppd w=0.5e-6 l=19e-6      ; 9.9 kohm
xf1f  FALLSENSE FALLWAIT VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xf2n  FALLWAIT FALLSENSE VSS VSS sg13_lv_nmos w=3u l=0.13u
xf2p  FALLWAIT FALLSENSE VDDL VDDL sg13_lv_pmos w=1.5u l=0.13u
xf3n  FALLDONE FALLWAIT VSS VSS sg13_lv_nmos w=2u l=0.13u
xf3p  FALLDONE FALLWAIT VDDL VDDL sg13_lv_pmos w=4u l=0.13u

* Hold driver and keeper
xd4n  HOLD  FALLDONE VSS  VSS  sg13_lv_nmos w=6u l=0.13u  ; 72 um of stack gates, a sharp edge
xd4p  HOLD  RISEWAIT VDDL VDDL sg13_lv_pmos w=12u l=0.13u
xhkn  HOLDB HOLD  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xhkp  HOLDB HOLD  VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
xhfn  HOLD  HOLDB VSS  VSS  sg13_lv_nmos w=0.2u l=0.13u  ; holds hold while both timers run
xhfp  HOLD  HOLDB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u

* LOOP CLOCK GATE
* LOGIC_EN, not TEST_EN: the clock stays off until the logic's rail has settled
xcn1  lcn  LOGIC_EN cn1 VSS  sg13_lv_nmos w=1u l=0.13u   ; NAND2, unit n 0.5 um
xcn2  cn1  LOOP    VSS VSS  sg13_lv_nmos w=1u l=0.13u
xcp1  lcn  LOGIC_EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xcp2  lcn  LOOP    VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xckn  LOOP_CLK lcn VSS  VSS  sg13_lv_nmos w=1u l=0.13u   ; drives the counter clock tree input
xckp  LOOP_CLK lcn VDDL VDDL sg13_lv_pmos w=2u l=0.13u
.ends
