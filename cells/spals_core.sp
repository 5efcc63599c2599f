* DCVS level shifter with pull-up assist and power-up bias, then the latch
* copies. X1 (one inversion from x) and XB2 (two from xb) are the turn-on inputs
* of both bbm gates. NG_OFF (one inversion from x) and PG_OFF (two from xb) are
* separate light copies, each tapered for one turn-off device only, so the
* leaving gate is launched from the falling latch node.
.subckt spals_core A AB X1 XB2 NG_OFF PG_OFF VDDL VDDH VSS

* PULL-DOWNS
* 1.08 V on the gate at sf_cold gives 47 uA/um against 280 uA/um for a fully on
* latch p-channel, so the pull-downs are sized against a weak latch (ratio > 10).
xpdx   X  A  VSS VSS sg13_hv_nmos w=28u l=0.45u ng=4  ; 26 uA/um at ss_hot pulls about 150 fF of latch node
xpdxb  XB AB VSS VSS sg13_hv_nmos w=28u l=0.45u ng=4

* WEAK LATCH
xlx    X  XB VDDH VDDH sg13_hv_pmos w=0.5u l=1u      ; holds the level only, assist does the edge
xlxb   XB X  VDDH VDDH sg13_hv_pmos w=0.5u l=1u

* PULL-UP ASSIST
* Each pair conducts from the opposite node's fall until that node's third
* inverted copy rises, and is off whenever its own node is pulled down.
xasx1  ax  XB  VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=2  ; wider loads the opposite node more than it helps
xasx2  X   XB3 ax   VDDH sg13_hv_pmos w=12u l=0.45u ng=2
xasb1  axb X   VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=2
xasb2  XB  X3  axb  VDDH sg13_hv_pmos w=12u l=0.45u ng=2

* RE-ARM
* A pulse that reverses a flip before the opposite copy has moved leaves the
* returning node with its window shut. Beside each window device, a branch
* gated by the node's own second copy re-opens it once the node has been low
* for two stages, by which time the pull-down has won its fight.
xrax   X   X2  ax   VDDH sg13_hv_pmos w=12u l=0.45u ng=2  ; as the window device, so the return is as fast as a flip
xraxb  XB  XB2 axb  VDDH sg13_hv_pmos w=12u l=0.45u ng=2

* POWER-UP BIAS
* With VDDL absent the detector node rises and pulls xb low, so x sits high and
* OUT low. The dummy keeps the two latch nodes equally loaded. The pull-up is
* four 10 um devices in series, the longest the kit's model covers, gated by
* VDDL so that they conduct least while VDDL is present: 0.26 uA at ff_hot,
* against 1.47 uA for one 20 um device gated by VSS.
xdetp1 det1 VDDL VDDH VDDH sg13_hv_pmos w=0.3u l=10u
xdetp2 det2 VDDL det1 VDDH sg13_hv_pmos w=0.3u l=10u
xdetp3 det3 VDDL det2 VDDH sg13_hv_pmos w=0.3u l=10u
xdetp4 det  VDDL det3 VDDH sg13_hv_pmos w=0.3u l=10u
xdetn  det VDDL VSS  VSS  sg13_hv_nmos w=1u l=0.45u
xbias  XB  det  VSS  VSS  sg13_hv_nmos w=1u l=0.45u  ; beats the weak latch p-channel
xdummy X   VSS  VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* STAGE 1, BOTH HALVES
* Two inverters on each latch node, the same pair on both halves, so x and xb
* see the same load. K'n/K'p = 2.6 for sg13_hv.
xs1xn  X1  X  VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=2        ; kept small: the latch node load sets the shifter delay
xs1xp  X1  X  VDDH VDDH sg13_hv_pmos w=10.4u l=0.45u ng=2
xs1bn  XB1 XB VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=2
xs1bp  XB1 XB VDDH VDDH sg13_hv_pmos w=10.4u l=0.45u ng=2
xcxn   NG_OFF X  VSS  VSS  sg13_hv_nmos w=2.5u l=0.45u   ; fanout 1.5 into the ng turn-off device
xcxp   NG_OFF X  VDDH VDDH sg13_hv_pmos w=6.5u l=0.45u
xcbn   pc1 XB VSS  VSS  sg13_hv_nmos w=2.5u l=0.45u      ; fanout 2 into the last PG_OFF stage
xcbp   pc1 XB VDDH VDDH sg13_hv_pmos w=6.5u l=0.45u

* STAGE 2
xs2bn  XB2 XB1 VSS  VSS  sg13_hv_nmos w=5u l=0.45u ng=2       ; fanout 2 into pg's turn-on input and xb3
xs2bp  XB2 XB1 VDDH VDDH sg13_hv_pmos w=13u l=0.45u ng=2
xcpn   PG_OFF pc1 VSS  VSS  sg13_hv_nmos w=5u l=0.45u ng=2    ; fanout 3.7 into the 70 um pg turn-off device
xcpp   PG_OFF pc1 VDDH VDDH sg13_hv_pmos w=13u l=0.45u ng=2
xs2xn  X2  X1  VSS  VSS  sg13_hv_nmos w=2u l=0.45u       ; times the xb assist and drives the x re-arm
xs2xp  X2  X1  VDDH VDDH sg13_hv_pmos w=5.2u l=0.45u

* ASSIST WINDOW
* Long channels hold the window open until the node has passed 90% of VDDH at
* every corner, and shut it before a 1 ns pulse returns at ss_hot, so that the
* returning pull-down does not fight an open assist.
xs3bn  XB3 XB2 VSS  VSS  sg13_hv_nmos w=0.8u l=1u       ; drives one 12 um assist gate, slowly on purpose
xs3bp  XB3 XB2 VDDH VDDH sg13_hv_pmos w=2.1u l=1u       ; at L = 2 um a 1 ns pulse came out 0.24 ns long at ss_hot
xs3xn  X3  X2  VSS  VSS  sg13_hv_nmos w=0.8u l=1u
xs3xp  X3  X2  VDDH VDDH sg13_hv_pmos w=2.1u l=1u
.ends
