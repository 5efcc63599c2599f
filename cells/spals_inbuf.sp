* Both paths are two stages deep. The a path replaces its first inverter by an
* always-on transmission gate, so a and ab leave with opposite polarity and the
* same delay, and no latch half starts a stage late.
.subckt spals_inbuf SEL A AB VDDL VSS

* AB PATH, TWO INVERTERS
* K'n/K'p = 2.0 for sg13_lv at 1 um and 2.4 at 5 um
xb1n  ab1 SEL VSS  VSS  sg13_lv_nmos w=2.5u l=0.13u      ; fanout 4 into the last stage
xb1p  ab1 SEL VDDL VDDL sg13_lv_pmos w=5.8u l=0.13u      ; K' ratio 2.3 at this width; sets a to ab skew within 15 ps
* Last stages drive a 28 um sg13_hv pull-down, about 110 fF with its Cgd seen
* through 1 + VDDH/VDDL (up to 4.3).
xb2n  AB  ab1 VSS  VSS  sg13_lv_nmos w=12u l=0.13u ng=2  ; sized for under 20 mV of sag at fs_hot, not for fanout
xb2p  AB  ab1 VDDL VDDL sg13_lv_pmos w=24u l=0.13u ng=4

* A PATH, PASS GATE AND INVERTER
xtgn  a1  VDDL SEL VSS  sg13_lv_nmos w=1.8u l=0.13u      ; matches the first ab inverter in delay
xtgp  a1  VSS  SEL VDDL sg13_lv_pmos w=3.6u l=0.13u
xa2n  A   a1  VSS  VSS  sg13_lv_nmos w=12u l=0.13u ng=2
xa2p  A   a1  VDDL VDDL sg13_lv_pmos w=24u l=0.13u ng=4
.ends
