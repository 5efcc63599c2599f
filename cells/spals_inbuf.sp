* Both paths are two stages deep. The a path replaces its first inverter by an
* always-on transmission gate, so a and ab leave with opposite polarity and the
* same delay, and no latch half starts a stage late.
.subckt spals_inbuf SEL A AB VDDL VSS

* AB PATH, TWO INVERTERS
xb1n  ab1 SEL VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u     ; fanout 3 into the last stage
xb1p  ab1 SEL VDDL VDDL sg13_lv_pmos w=2.4u l=0.13u     ; K'n/K'p = 2.0 for sg13_lv
* Last stages drive a 16 um sg13_hv pull-down: about 36 fF of Cgs + Cgb plus its
* Cgd seen through 1 + VDDH/VDDL (up to 4.3), about 65 fF, so fanout 4.
xb2n  AB  ab1 VSS  VSS  sg13_lv_nmos w=4u l=0.13u
xb2p  AB  ab1 VDDL VDDL sg13_lv_pmos w=8u l=0.13u

* A PATH, PASS GATE AND INVERTER
xtgn  a1  VDDL SEL VSS  sg13_lv_nmos w=1.2u l=0.13u     ; same drive as the first ab inverter
xtgp  a1  VSS  SEL VDDL sg13_lv_pmos w=2.4u l=0.13u
xa2n  A   a1  VSS  VSS  sg13_lv_nmos w=4u l=0.13u
xa2p  A   a1  VDDL VDDL sg13_lv_pmos w=8u l=0.13u
.ends
