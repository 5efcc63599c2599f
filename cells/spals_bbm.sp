* ng may rise only while x1 is low and pg is high; pg may fall only while x1
* and xb2 are high (xb high, x low). Each turn-off device takes its own copy
* from the falling latch node (NG_OFF, PG_OFF), and the turn-on sides are sized
* for speed. On the falling OUT edge the copy alone cannot finish pg before x1
* turns ng on at sf_cold, so ng's turn-on also waits for pg past mid-supply,
* sensed by one inverter.
.subckt spals_bbm X1 XB2 NG_OFF PG_OFF NG PG VDDH VSS

* NOR2 TO NG
xnp1  nm  PGI    VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=5  ; turn-on, series pair into 288 fF; pgi is the interlock
xnp2  NG  X1     nm   VDDH sg13_hv_pmos w=40u l=0.45u ng=5  ; x1 at the output end, releases ng first on the rising OUT edge
xnn1  NG  NG_OFF VSS  VSS  sg13_hv_nmos w=12u l=0.45u ng=3  ; turn-off, 1.6 x the pair's drive; 8 um leaves 50 ps at sf_cold
xnn2  NG  PGI    VSS  VSS  sg13_hv_nmos w=2u l=0.45u        ; holds ng low while pg is low

* NAND2 TO PG
xpn1  PG  XB2    pm   VSS  sg13_hv_nmos w=20u l=0.45u ng=4  ; turn-on, series pair into 493 fF; xb2 last to switch
xpn2  pm  X1     VSS  VSS  sg13_hv_nmos w=20u l=0.45u ng=4
xpp1  PG  PG_OFF VDDH VDDH sg13_hv_pmos w=70u l=0.45u ng=10 ; turn-off, 2.7 x the pair's drive; dead time counts from pg at 90%
xpp2  PG  X1     VDDH VDDH sg13_hv_pmos w=4u l=0.45u        ; holds pg high while x1 is low

* INTERLOCK
* Mid-supply inverter on pg: pgi falls only once pg has passed VDDH/2.
xpin  PGI PG VSS  VSS  sg13_hv_nmos w=2.5u l=0.45u          ; its delay sets the dead time at sf_cold
xpip  PGI PG VDDH VDDH sg13_hv_pmos w=6.6u l=0.45u
.ends
