* ng may rise only while x1 is low and xb2 low (x high, xb low); pg may fall
* only while x1 and xb2 are high (xb high, x low). Both take the same two
* inputs, so any disagreement between the halves turns both devices off.
* Each gate is strong on the side that turns its output device off, so the
* device that leaves is off before the other one starts.
.subckt spals_bbm X1 XB2 NG PG VDDH VSS

* NOR2 TO NG
xnp1  nm  XB2 VDDH VDDH sg13_hv_pmos w=16u l=0.45u ng=2  ; turn-on, series pair of 2 x 2.6 x 3 um
xnp2  NG  X1  nm   VDDH sg13_hv_pmos w=16u l=0.45u ng=2  ; x1 last to switch, at the output end
xnn1  NG  X1  VSS  VSS  sg13_hv_nmos w=12u l=0.45u ng=2  ; turn-off, 3 x the turn-on pair into 288 fF of ng
xnn2  NG  XB2 VSS  VSS  sg13_hv_nmos w=4u l=0.45u         ; switches second, holds ng low

* NAND2 TO PG
xpn1  PG  XB2 pm   VSS  sg13_hv_nmos w=12u l=0.45u ng=2  ; turn-on, series pair of 2 x 6 um; xb2 last to switch
xpn2  pm  X1  VSS  VSS  sg13_hv_nmos w=12u l=0.45u ng=2
xpp1  PG  X1  VDDH VDDH sg13_hv_pmos w=16u l=0.45u ng=2  ; switches second, holds pg high
xpp2  PG  XB2 VDDH VDDH sg13_hv_pmos w=60u l=0.45u ng=6  ; turn-off, launched from xb through two stages into 493 fF of pg
.ends
