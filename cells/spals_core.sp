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
* Each assist conducts while the opposite node is low. Gate the window device
* from the node's own second copy, so that it shuts once the node has risen and
* a 1 ns pulse returns to a shut window; it opens again for a node that returns
* after a reversed flip. The start device, on for three fast stages after the
* opposite node falls, finishes a node that sat part-way up, whose own copy has
* already shut its window (after a fast power-up).
xasx1  ax  XB  VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=2  ; wider loads the opposite node more than it helps
xasx2  X   X2  ax   VDDH sg13_hv_pmos w=24u l=0.45u ng=4  ; window and re-arm in one, the width of both
xstx   X   XB3 ax   VDDH sg13_hv_pmos w=6u l=0.45u   ; finishes a part-risen node only; 12 um left OUT at 15% in the sf_cold ramp
xasb1  axb X   VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=2
xasb2  XB  XB2 axb  VDDH sg13_hv_pmos w=24u l=0.45u ng=4
xstb   XB  X3  axb  VDDH sg13_hv_pmos w=6u l=0.45u

* POWER-UP BIAS
* With VDDL absent the detector node rises and pulls xb low, so x sits high and
* OUT low. The dummy keeps the two latch nodes equally loaded. The pull-up is
* four 10 um devices in series, the longest the kit's model covers, gated by
* VDDL so that they conduct least while VDDL is present: 0.26 uA at ff_hot,
* against 1.47 uA for one 20 um device gated by VSS. That chain lags the ramp:
* with det still low near threshold the latch settled by itself, at sf_cold
* with xb high and OUT at 37% of VDDH. The capacitor lifts det with VDDH, so
* the bias sets the latch from the start.
xdetp1 det1 VDDL VDDH VDDH sg13_hv_pmos w=0.3u l=10u
xdetp2 det2 VDDL det1 VDDH sg13_hv_pmos w=0.3u l=10u
xdetp3 det3 VDDL det2 VDDH sg13_hv_pmos w=0.3u l=10u
xdetp4 det  VDDL det3 VDDH sg13_hv_pmos w=0.3u l=10u
xdetn  det VDDL VSS  VSS  sg13_hv_nmos w=1u l=0.45u
xdetc  VDDH det  VDDH VDDH sg13_hv_pmos w=5u l=2u     ; capacitor to VDDH; 2/2 um left OUT at 10% in the sf_cold ramp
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
xs2bn  XB2 XB1 VSS  VSS  sg13_hv_nmos w=5u l=0.45u ng=2       ; fanout 2 into pg's turn-on input and the xb window
xs2bp  XB2 XB1 VDDH VDDH sg13_hv_pmos w=13u l=0.45u ng=2
xcpn   PG_OFF pc1 VSS  VSS  sg13_hv_nmos w=5u l=0.45u ng=2    ; fanout 3.7 into the 70 um pg turn-off device
xcpp   PG_OFF pc1 VDDH VDDH sg13_hv_pmos w=13u l=0.45u ng=2
xs2xn  X2  X1  VSS  VSS  sg13_hv_nmos w=2u l=0.45u       ; closes the x assist window
xs2xp  X2  X1  VDDH VDDH sg13_hv_pmos w=5.2u l=0.45u

* START WINDOW
xs3bn  XB3 XB2 VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u  ; minimum, one 6 um start gate
xs3bp  XB3 XB2 VDDH VDDH sg13_hv_pmos w=1.3u l=0.45u
xs3xn  X3  X2  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
xs3xp  X3  X2  VDDH VDDH sg13_hv_pmos w=1.3u l=0.45u
.ends
