* DCVS level shifter with pull-up assist and power-up bias, then driver stages.
* Outputs x1 (n-path, one inversion) and xb2 (p-path, two inversions) feed both
* break-before-make gates.
.subckt spals_core A AB X1 XB2 VDDL VDDH VSS

* PULL-DOWNS
* 1.08 V on the gate at sf_cold gives 47 uA/um against 280 uA/um for a fully on
* latch p-channel, so the pull-downs are sized against a weak latch (ratio > 10).
xpdx   X  A  VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2
xpdxb  XB AB VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2

* WEAK LATCH
xlx    X  XB VDDH VDDH sg13_hv_pmos w=0.5u l=1u      ; holds the level only, assist does the edge
xlxb   XB X  VDDH VDDH sg13_hv_pmos w=0.5u l=1u

* PULL-UP ASSIST
* Each pair conducts from the opposite node's fall until that node's third
* inverted copy rises, and is off whenever its own node is pulled down.
xasx1  ax  XB  VDDH VDDH sg13_hv_pmos w=8u l=0.45u
xasx2  X   XB3 ax   VDDH sg13_hv_pmos w=8u l=0.45u
xasb1  axb X   VDDH VDDH sg13_hv_pmos w=8u l=0.45u
xasb2  XB  X3  axb  VDDH sg13_hv_pmos w=8u l=0.45u

* POWER-UP BIAS
* With VDDL absent the detector node rises and pulls xb low, so x sits high and
* OUT low. The dummy keeps the two latch nodes equally loaded.
xdetp  det VSS  VDDH VDDH sg13_hv_pmos w=0.3u l=20u  ; 1.5 uA at ff_hot with VDDL present
xdetn  det VDDL VSS  VSS  sg13_hv_nmos w=1u l=0.45u
xbias  XB  det  VSS  VSS  sg13_hv_nmos w=1u l=0.45u  ; beats the weak latch p-channel
xdummy X   VSS  VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* STAGE 1, BOTH HALVES
* Identical, so the latch halves see the same load. K'n/K'p = 2.6 for sg13_hv.
xs1xn  X1  X  VSS  VSS  sg13_hv_nmos w=5u l=0.45u
xs1xp  X1  X  VDDH VDDH sg13_hv_pmos w=13u l=0.45u
xs1bn  XB1 XB VSS  VSS  sg13_hv_nmos w=5u l=0.45u
xs1bp  XB1 XB VDDH VDDH sg13_hv_pmos w=13u l=0.45u

* STAGE 2
xs2bn  XB2 XB1 VSS  VSS  sg13_hv_nmos w=7u l=0.45u  ; fanout 3.6 into both bbm gates
xs2bp  XB2 XB1 VDDH VDDH sg13_hv_pmos w=18u l=0.45u ng=2
xs2xn  X2  X1  VSS  VSS  sg13_hv_nmos w=1u l=0.45u    ; only times the xb assist
xs2xp  X2  X1  VDDH VDDH sg13_hv_pmos w=2.6u l=0.45u

* ASSIST WINDOW
xs3bn  XB3 XB2 VSS  VSS  sg13_hv_nmos w=1u l=0.45u    ; drives one 8 um assist gate
xs3bp  XB3 XB2 VDDH VDDH sg13_hv_pmos w=2.6u l=0.45u
xs3xn  X3  X2  VSS  VSS  sg13_hv_nmos w=1u l=0.45u
xs3xp  X3  X2  VDDH VDDH sg13_hv_pmos w=2.6u l=0.45u
.ends
