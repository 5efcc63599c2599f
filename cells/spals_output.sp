* L = 0.6 um (n) and 0.5 um (p) are the lengths at which the kit rates sg13_hv
* for 3.3 V on the gate. K'n/K'p = 2.33 at these lengths.
.subckt spals_output NG PG OUT VDDH VSS
xn  OUT NG VSS  VSS  sg13_hv_nmos w=80u l=0.6u ng=8    ; over 10 mA average 10-90% fall at ss_hot
xp  OUT PG VDDH VDDH sg13_hv_pmos w=186u l=0.5u ng=20  ; 2.33 x 80 um, 9.3 um fingers
.ends
