* spals_core, extracted by Magic
.subckt spals_core A AB X1 XB2 NG_OFF PG_OFF VDDL VDDH VSS
.ends
