.subckt spals_dnshift OUT LOOP VDDL VSS
* sg13_hv input stage on VDDL, so OUT at 3.6 V never reaches a thin gate
xhn  lo OUT VSS  VSS  sg13_hv_nmos w=1u l=0.45u
xhp  lo OUT VDDL VDDL sg13_hv_pmos w=4u l=0.45u     ; only 1.2 V of drive, so wide
xln  LOOP lo VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xlp  LOOP lo VDDL VDDL sg13_lv_pmos w=1u l=0.13u
.ends
