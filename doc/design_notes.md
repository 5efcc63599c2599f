# SPALS design notes

These notes keep the numbers behind the first-cut sizes and every design failure met on the way, with its cause and fix. Figures come from schematic runs of the `chain` bench under `signoff sim` (one run, no mismatch) unless a line says otherwise.

## Device families

We sized every inverter by the equal-resistance rule of the textbook chapter "Amplifiers", section 6.1.2: K'n·Wn/Ln = K'p·Wp/Lp. The K' figures below are drain currents per um at |Vgs| = VDD and Vds = VDD/2 from the kit's typical models at 27 C, read from DC operating points of single devices (ngspice `op`, 1 um and 5 um single-finger devices).

| Family | L (um) | n, 1 um (uA/um) | p, 1 um (uA/um) | K'n/K'p, 1 um | K'n/K'p, 5 um |
|---|---|---|---|---|---|
| sg13_hv at 3.3 V | 0.45 | 490 | 188 | 2.60 | 2.87 |
| sg13_hv output pair at 3.3 V | 0.6 (n), 0.5 (p) | 394 | 169 | 2.33 | 2.62 |
| sg13_lv at 1.2 V | 0.13 | 352 | 173 | 2.03 | 2.43 |

The plan's estimates were about 2.4 and 1.9. We sized with the 1 um ratios. The ratio grows with finger width, because the n-channel gains current per um and the p-channel loses it, so the wide devices (the output pair, the bbm and the inbuf's last stage) have p-channel devices 10 to 20% narrower than the rule asks at their own width. The rising and falling delays still agree within 60 ps at every corner (see below), so we left the sizes and will revisit them with the corners.

The pull-down of the level shifter sees only VDDL on its gate. An sg13_hv n-channel at Vgs = VDDL gives 62.6 uA/um at tt, 46.9 uA/um at sf_cold and 25.9 uA/um at ss_hot, against 279 uA/um for a fully on sg13_hv p-channel at sf_cold. The latch p-channel devices are therefore 0.5/1 um keepers, and the edge comes from the assist.

## Taper

Each stage drives about three times its own effective input capacitance Cgs + Cgb + 2·Cgd, with overlap capacitance included. At the level-shifter inputs the gate-drain term is multiplied by 1 + VDDH/VDDL (3.75 at tt, 4.33 at sf_cold) in place of 2, because x swings to VDDH while a swings to VDDL. The capacitances are from the same operating-point runs (device on, Vds = VDD/2, tt).

| Device | fF per um of width |
|---|---|
| sg13_hv n, L 0.45 | 2.88 |
| sg13_hv p, L 0.45 | 2.39 |
| sg13_hv n, L 0.6 | 3.55 |
| sg13_hv p, L 0.5 | 2.61 |
| sg13_lv n, L 0.13 | 2.57 |
| sg13_lv p, L 0.13 | 2.13 |
| sg13_hv n, L 0.45, as a level-shifter pull-down | 3.78 at tt, 4.08 at sf_cold |

| Node | Driven by | Load (fF) | Input of the driver (fF) | Fanout |
|---|---|---|---|---|
| ng | bbm NOR, n 12 um, p 2 × 16 um in series | 288 | | |
| pg | bbm NAND, p 60 um, n 2 × 12 um in series | 493 | | |
| x1 | stage 1, n 5 / p 13 um | 147 | 45.5 | 3.2 |
| xb2 | stage 2, n 7 / p 18 um | 229 | 63.2 | 3.6 |
| xb1 | stage 1, n 5 / p 13 um | 72 | 45.5 | 1.6 |
| a, ab | inbuf last stage, n 4 / p 8 um | 62.5 | 27.3 | 2.3 |
| inbuf first stage | n 1.2 / p 2.4 um | 27.3 | 8.2 | 3.3 |

The bbm gates are not sized by the equal-resistance rule. Each is strong in the direction that turns its output device off and weaker in the direction that turns it on, so that the device leaving conduction is off before the other one starts (see the dead-time failure below).

## Segment delays against the budget

Each figure is the worse of the two OUT edges, from one `signoff sim signoff/spals.toml chain --corner C --samples 0` run of the schematic. The plan's budget is beside it. The segments are IN to the later of a and ab (testgate and inbuf), a or ab to the rising latch node (level shifter), the rising latch node to the output gate at VDDH/2 (core stages and bbm), and the output gate to OUT at 50%.

| Segment | tt | budget | ss_hot | budget | sf_cold | budget |
|---|---|---|---|---|---|---|
| testgate and inbuf | 0.220 | 0.10 | 0.334 | 0.19 | 0.276 | 0.16 |
| level shifter | 0.392 | 0.20 | 0.668 | 0.38 | 0.469 | 0.45 |
| core stages and bbm gate | 0.443 | 0.40 | 0.664 | 0.76 | 0.373 | 0.60 |
| output pair to OUT | 0.221 | 0.17 | 0.355 | 0.32 | 0.176 | 0.26 |
| wire and extraction allowance | | 0.09 | | 0.17 | | 0.15 |
| propagation delay | 1.253 | 0.96 | 1.969 | 1.82 | 1.277 | 1.62 |

The schematic already carries the estimated wire loads, so its total should be compared with the budget total. At ss_hot the schematic is 31 ps inside the 2.0 ns row with no extraction allowance left, so the delay row cannot be called closed yet. The level shifter and the input segment are each about 0.15 ns over budget at ss_hot and are the places to win it back:

- The latch rise is one pull-down plus an assisted pull-up of about 75 fF through a series pair of 8 um p-channel devices. A wider assist is the direct cure, at the cost of gate load on the opposite node.
- The testgate's AOI22 is a unit inverter in drive and sees about 36 fF, because sel drives both the first ab inverter and, through the always-on transmission gate, the last a inverter.

Other corners from the same runs: ff_hot 1.189 ns, fs_hot 1.558 ns. The rising and falling delays differ by 17 ps at tt, 6 ps at ss_hot, 60 ps at sf_cold, 47 ps at ff_hot and −37 ps at fs_hot (tpLH minus tpHL), against a budget of ±150 ps.

The output pair moves 0.8 × 2 pF × 3.0 V in the 0.468 ns fall at ss_hot, 10.3 mA on average, which meets the 10 mA that the plan asks of the n-channel device.

## Second cut: turn-off copies, interlock and a longer assist window

The first cut was 31 ps inside the delay row at ss_hot on the schematic, its dead time turned negative at sf_cold, and its assisted latch node stopped short of the rail at ss_hot. The second cut changes four things:

- Each bbm turn-off device has its own light copy chain from the falling latch node: NG_OFF is one 2.5/6.5 um inverter on x, PG_OFF a 2.5/6.5 um inverter on xb followed by a 5/13 um inverter that drives only the 70 um pg turn-off device. X1 and XB2 now drive only the turn-on inputs and the assist windows. Both latch nodes carry the same stage 1 and the same first copy stage.
- The copies alone still lost at sf_cold (attempt 2 below), so ng's turn-on also waits for pg past mid-supply, sensed by one 2.5/6.6 um inverter on pg (the interlock of the architecture, section "How an edge travels"). The path from xb to ng is then five stages deep, against the plan's three.
- The assist window inverters run at L = 2 um, so each window stays open until its node has passed 90% of VDDH at every corner, and the assist pairs are 12 um.
- The pull-downs are 28 um, stage 1 is 4/10.4 um, and the select and inbuf are 1.5 to 3 times wider.

### Attempts on dead time and delay

Each line is one `signoff sim signoff/spals.toml chain --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0` run of the schematic.

| Attempt | Change | Worst dead time | tpd at ss_hot |
|---|---|---|---|
| 1 | copy chains only, small first copy stage | −92 ps at sf_cold | 2.26 ns |
| 2 | copy stages at their final sizes, no interlock | −42 ps at sf_cold, 11 ps at tt | 1.90 ns |
| 3 | interlock on ng's turn-on, then select, inbuf, pull-down, assist and stage-1 widths swept | 70.4 ps at sf_cold | 1.728 ns |

- Attempt 1: the small first stage gave the copy chain more total effort than the xb1, xb2 chain, so PG_OFF led X1 by only 25 ps, and NG_OFF fell after X1 and fought ng's pull-up.
- Attempt 2: PG_OFF led X1 by 104 ps at sf_cold, but pg needs about 160 ps from PG_OFF to reach 90% of VDDH.
- Attempt 3: the width of the interlock's sense inverter trades dead time at sf_cold against delay at ss_hot. The interlock costs 108 ps at ss_hot, 67 ps at tt and 107 ps at sf_cold, from a trial with ng's pull-up gated by xb2 in place of the sense (not kept).
- An assist wider than 12 um was slower, because it loads the opposite node more than it helps; a smaller stage 1 was faster for the same reason.

### Smaller failures on the way

- Settling: with L = 1.5 um window inverters the fs_hot settling time was 1.24 ns, because the window closed before the slow p-channel assist took x past 90%; with an 8 um assist ss_hot took 1.95 ns. L = 2 um and a 12 um assist give 0.30 ns at worst.
- Sag: 28.5 mV at fs_hot with the inbuf's last stage at 7.8/15.6 um, because the fast n-channel pull-down moves x quickly while the slow p-channel of inbuf holds a. At 12/24 um it is 18.8 mV.
- Skew: 20 to 25 ps at ss_hot, of opposite sign on the two edges. A p/n ratio of 2.3 on the first ab inverter (the K' ratio at its 2.5 um width) gives 12.7 ps.
- Operating point: tt mismatch samples 26 and 27 stopped with "timestep too small" and every node NaN. The chain and core benches now give the latch a start-state guess (`.nodeset`, x at VDDH and xb at 0); every sample then converges.

### Schematic against the extracted core

One run each: `signoff sim signoff/spals.toml chain --corner tt,ss_hot,sf_cold --samples 0 --schematic` (schematic), and the same at all five corners without `--schematic`, which runs the core extracted from `build/layout/spals_core.gds` (capacitance only) with the other blocks on schematic. Segments as in the first table, in ns; the predriver segment now holds the interlock.

| Segment | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | sf_cold schematic | sf_cold extracted |
|---|---|---|---|---|---|---|
| testgate and inbuf | 0.190 | 0.190 | 0.280 | 0.282 | 0.222 | 0.223 |
| level shifter | 0.389 | 0.361 | 0.645 | 0.626 | 0.421 | 0.429 |
| core stages, interlock and bbm gate | 0.369 | 0.389 | 0.555 | 0.577 | 0.353 | 0.363 |
| output pair to OUT | 0.194 | 0.194 | 0.293 | 0.293 | 0.153 | 0.153 |
| propagation delay | 1.107 | 1.107 | 1.721 | 1.750 | 1.123 | 1.147 |
| dead time (ps) | 83.0 | 81.6 | 124.8 | 124.0 | 70.4 | 66.6 |
| latch settling | 0.188 | 0.193 | 0.294 | 0.300 | 0.163 | 0.159 |
| lead of PG_OFF over X1 (ps) | 163 | 146 | 227 | 214 | 86 | 84 |

The segments are each the worst over the edges, so they need not add up to the delay. Extraction costs 29 ps at ss_hot and 24 ps at sf_cold, well inside the 0.2 ns that the schematic left. At ff_hot and fs_hot the extracted core gives 1.034 and 1.292 ns, dead time 78 and 108 ps, shoot-through at most 0.0064% of 2 pF × VDDH and crowbar charge at most 4.03% (ff_hot).

## The drawn core

`layout/spals_core.tcl` draws the core from a device table at its top: one line a device with its width, length, fingers, nets, half and slot. The n-channel row sits on a substrate-tie strip under the VSS rail, the p-channel row in one n-well under the VDDH rail with an n-well tie strip, and a channel of 13 Metal2 tracks between the rows carries one net a track (or a mirrored pair that shares one). The two pull-downs form one array on the centre line, dummy A A B B B B A A dummy, with 7 um fingers; every other pair mirrors about the centre line. The core is 61.5 × 24.0 um.

Extracted capacitance to all nets, from `signoff extract signoff/spals_core.toml spals_core` (sum of every capacitor on the net in build/extracted/spals_core.spice):

| Net | fF |
|---|---|
| x | 32.11 |
| xb | 31.93 |
| x1 | 8.58 |
| xb2 | 10.71 |
| ng_off | 3.62 |
| pg_off | 6.86 |
| a, ab | 4.32, 4.28 |

x and xb differ by 0.56%, inside the 2% that the plan asks. `signoff run signoff/spals_core.toml` gives DRC zero, LVS matched and `core_function` at 99.997% or more at every corner (worst at ss_hot). The project's own rules script (`python3 -m spals.layout_rules`) counts 0 LU.b and 0 wide-metal violations on the drawn core.

### Failures met while drawing

- The first script run stopped on a finger width of 2.0 um for a 5 um two-finger device: Tcl divided integers. The script now forces floating-point division.
- The first DRC run failed Metal2 minimum area in four places, at a track with one stub and at the short Metal2 that the generator draws on the supply side of the narrow keepers and the detector. Every contact's Metal2 is now stretched to 0.75 um and every track is at least 0.8 um long.
- Magic warned that parent and child disagree on the thick-oxide marker. The script flattens the core before writing the GDS; DRC was clean either way.
- Magic exits 0 after a Tcl error and writes no GDS, so `make layout` deletes the GDS first and checks afterwards that it was written.

### Rules script

The first wide-metal check used KLayout's default shielded spacing check and found none of five drawn violations: each wide line's own edges shielded it from its neighbour. The check now runs unshielded. On a cross-check layout of the test cases, the kit's own DRC deck found one LU.b and one M1.e of the six violations drawn; it skips an N+ area that is only partly out of reach and the spacing between two wide lines.

### Faults and configuration

- The first run of the assist fault (the x assist gated from x3) voided every chain run in place of failing a row: the latch no longer followed IN, `spals.chain` could not find OUT's edges, and it exited 1 even though it had printed swing_pct. The measurement commands now exit 0 when their data was read, name each figure they could not form on stderr (its row then reads "not measured"), and exit 1 only when nothing could be measured. The fault now fails the row `function` with a swing of −5.9 to 0% at every corner.
- A milder slip, the x assist gated from x2 (its own node's second copy), was tried once with `signoff sim signoff/spals.toml chain` at the five corners on the extracted core. Every chain row still held: the window then closes two stages after x rises, and the 12 um assist has finished the rise by then. It is not a planted fault.
- The first `core` bench listed the input buffer, the bbm and the output pair as cells of the core's configuration with no layout, and signoff judged `core_function` unmeasured for want of their layouts. The bench now includes their schematics, and only the core is a cell there.
- signoff refuses a command bench that never reads `$SIGNOFF_NETLIST`. The rules script therefore takes `--netlist` and measures the one subcircuit of that netlist that the GDS draws, and its two rows sit at tt only, since no corner changes geometry.
- `signoff sim` takes the cells from the last commit, not from the working tree: a patched copy ran with the clean output pair until the patch was committed there. A fault is therefore tried on a scratch clone with the patch committed.
- ngspice lowercases the path of a d_cosim image. In CI's clone, whose folder name holds capitals, every sequence of the `logic` bench ran with a counter that had no ports ("mismatched XSPICE/co-simulator input counts: 4/0"), so DONE never rose. The bench now copies the image beside its decks and names it by a relative path, and treats that warning as a void run. signoff's own decks were not hit, because signoff copies the image into each run folder. The model bench's transistor chain and ring carried the same portless counter in that run; its figures do not depend on the counter and came out the same once the model bench took the same local copy.

## Failures met

### Assist window closed before the latch had risen

The first cut gated each assist pair by the opposite node and by that node's stage-1 copy (xb1 for the x assist). At tt the window closed with x at 0.37 V, so the latch finished its rise on the 0.5/1 um keeper alone: 1.1 to 2 ns, and a propagation delay of 2.06 ns rising and 3.03 ns falling. The window is now closed by the third inverted copy (x3 and xb3), three stages after the opposite node falls. That gave 1.18 and 1.13 ns at tt before the bbm change below.

### Shoot-through from slow turn-off edges

The first bbm gates had the turn-off side of each gate weaker than the turn-on side: a 4 um n-channel pulled ng down against 228 fF, and a 16 um p-channel pulled pg up against 372 fF. At tt the device leaving conduction was still on when the other one started, by 213 ps on the falling OUT edge (gate levels 10% and 90% of VDDH), and the crowbar charge was 4.1% of 2 pF × VDDH. The falling edge is the harder one because pg is launched from xb through two core stages and the NAND, three stages, while ng is launched from x through one stage and the NOR.

| Attempt | Change | tt dead time (ps) | tt delay (ns) |
|---|---|---|---|
| 1 | NOR n on x1 to 12 um, NAND p on xb2 to 36 um, stage 2 of xb to 5/13 um | −65 | 1.205 |
| 2 | NAND p on xb2 to 60 um, stage 2 of xb to 7/18 um | −5 | 1.228 |
| 3 | stage 1 of both halves to 5/13 um, NOR p pair to 16 um | 31 | 1.253 |

After the third attempt the dead time is 31 ps at tt, 57 ps at ss_hot, −27 ps at sf_cold, 137 ps at fs_hot and 28 ps at ff_hot. The crowbar charge is 3.0 to 3.9% at every corner, inside the 5% budget. The dead-time row (at least 50 ps) was still missed at tt, sf_cold and ff_hot after these three attempts. Each picosecond bought here cost about 0.5 ps of delay, so the second cut shortens the turn-off path instead (see "Second cut" below).

### Static current of the power-up detector

The detector's pull-up (0.3/10 um p-channel, always on) drew about 3 uA at ff_hot with VDDL present, for 3.2 uA in all against a budget of 2.5 uA. At L = 20 um the total is 1.76 uA.

### Every loop edge counted twice

The first full `testmode` run at tt raised DONE at 651 ns in place of about 1250 ns, and the count rose by two every loop period. The input bridges of the d_cosim wrapper had an unknown band from 0.45 to 0.55 of VDDL. Whenever a time point fell inside it, an edge reached Icarus as 0, then unknown, then 1, which Icarus takes as two rising edges, so both the sequencer and the counter ran at twice the rate. A deck of the counter alone, driven by 1 ns edges and a 3.0 ns loop clock, showed the same 651.5 ns. Both thresholds now sit at 0.5·VDDL, and that deck gives DONE at 1251.5 ns with 267 counts against 266.7.

### Sag read as its own threshold

The sag on a and ab was first measured from the point where the input reached 98% of its swing, so every figure came out at 2% of VDDL (21.6 to 26.4 mV). It is now measured from the input's first turn after that point: 16.1 mV at tt, 9.0 mV at ss_hot and 10.2 mV at sf_cold in the full sign-off run, inside the 20 mV budget.

### Repeated time points in the test-mode data

The first sign-off run lost the testmode figures at sf_cold and fs_hot: the reader stopped at a time that did not increase. ngspice had printed two time points closer than its seven printed digits as the same time. The reader now keeps the later of two equal times and still fails on a time that goes back.

### Counter bench left unknown at power-on

The first counter bench held RST_N and TEST_EN low from their declarations, so the asynchronous clear never saw an edge and COUNT stayed unknown until the first count. The bench now drives both inputs from unknown at 1 ns, as at power-on. Icarus 13 also returned "unknown" from `$isunknown` on a fully known concatenation, so the bench tests for unknown bits with a reduction XOR.

### A stale compiled model

After the model's core went from one inner stage to three, a model run at tt read a delay error of 29% and a ring 21% off. The bench had loaded the compiled model of the earlier source, while the fitted parameters were the new source's; the earlier model took the three-stage core time constants for one stage. `make model` rebuilds `build/model/spals.osdi` from `model/spals.va`, and `make test` runs it before sign-off; run it before `signoff sim` of the model or logic bench too. After the rebuild the same run gave 1.78% and 0.46%.

### Smaller failures in the model, logic and datasheet work

- The down-shifter's first fit stopped with a miss of about 1000%: on a slow OUT edge its output crosses before OUT's 50% point, and the measurement searched only after that point. The output's 50% time is now searched over the whole window.
- The first logic decks stopped on "Undefined parameter [vdd]": the counter wrapper's bridges take their levels from `vdd`. Each logic deck now sets it to VDDL.
- `delay_scale` on the instance line was refused as an unknown parameter while the model declared it as a model parameter. The logic decks set both parameters on the model card, which takes either kind.
- A flow run with SETUP_SLACK_MARGIN of 0.2 ns in place of 0.1 ns gave a worse setup slack after sign-off's derate (−0.4 ps against +30.7 ps) and a netlist drift of 3 cells. The margin went back to 0.1 ns, and a rerun gave 0.0307 ns again, so the flow repeats.
- `make datasheet` passed `--at vddh=3.0,3.3,3.6` through `$(call ...)`, which splits at the commas. The lists now sit in DATASHEET_VDDH and DATASHEET_TEMP.
- pytest collected a plot helper named `testmode_run` as a test. It is now `add_testmode_run`.

## Narrow pulses

This section records the first pulse repair; "One clean OUT edge for every IN edge" below replaced its lockout delay and its re-arm. A narrow IN pulse, or TEST_EN falling while the ring ran, could leave both latch nodes low with both output devices off (R20 of the design review). We mended it in two places: the latch re-arms the assist of a returning node, and the select holds each new level long enough for the latch to finish. The VDDL-loss detector now draws a fifth of its former current (R21), and three benches cover the pulses (R27, R28).

### What we saw

A deck of our own (the chain without the logic, the extracted core, IN pulses of both signs from 0.1 to 1.5 ns) at tt, with x, xb, x3, xb3, ng, pg and OUT saved: a 0.3 ns pulse left ng below 10% and pg above 90% for 2.66 ns, a 0.5 ns low pulse for 3.30 ns. In the 0.5 ns case xb fell, x rose to 2.9 V and fell again when the pulse ended. x's rise reached x2 but not x3, which had only begun to fall when x came back down, so xb's window device stayed off. xb then climbed on its 0.5/1 um keeper from 0 to 1.8 V in 3 ns, while x1 held ng low and xb2 held pg high.

### Repair

| Block | Change | Sizes |
|---|---|---|
| core | re-arm: beside each window device, a p-channel device gated by the node's own second copy (x2 for x, xb2 for xb) | 12 um, L 0.45 um, 2 fingers each |
| core | x2 inverter, which now also drives the x re-arm | 2/5.2 um (was 1/2.6) |
| core | assist window inverters (x3, xb3) | 0.8/2.1 um at L = 1 um (was 2 um) |
| select | AOI22 with a lockout: each stack ends in a device gated by hold, sel delayed by three inverters and a driver; a small device on selb beside each keeps the stack that holds sel's present level on; a weak keeper on sel | stacks n 8 um, p 24 um (were 6 and 12); hold devices n 24 um, p 48 um; selb devices n 2 um, p 4 um; keeper 0.3/0.6 um; selb inverter 1/2 um; delay inverters 0.5/1 um at L = 0.5 um; driver 2/4 um |
| core | detector pull-up: four p-channel devices in series gated by VDDL (was one 0.3/20 um device gated by VSS) | 0.3/10 um each |

- The re-arm branch conducts only while the opposite node is low (it shares the assist's first device) and the node has been low for two stages. In a normal edge the node's own pull-down has won by then, so the branch never joins the fight of R3. It cost 10 ps of delay at ss_hot in our deck.
- The lockout holds sel for about 0.5 ns (ff_hot) to 0.95 ns (ss_hot) after each change: the width at the inbuf's output for 0.3 ns pulses, in a deck of the select and inbuf alone before the small selb devices went in. A pulse too short to move sel through its keeper is dropped there, so the pass-or-block decision is made by the keeper and the first delay inverter. Since the lockout sits after the select, a TEST_EN exit can no longer cut a ring pulse short either.
- Four 10 um devices in series stay inside the kit's model range for the HV p-channel device (L from 0.40 to 10 um); the old 20 um device was outside it. With the gates on VDDL they conduct least while VDDL is present and fully once it is gone.
- The detector devices sit in their own slot at the outer end of the core, two on each half. Each 10 um gate makes its device about 10.5 um wide, so the core is now 100.3 × 25.0 um (was 61.5 × 24.0). There are two more tracks: one for det2, which crosses the core, and one because VDDL now spans both halves; pg_off shares its track with det3, and det1 shares the x1 track.

### Attempts

The first six lines come from our deck on the extracted core, with the re-arm added to its netlist by hand (widths 0.1 to 1.5 ns, both signs, five corners), the rest from `signoff sim signoff/spals.toml pulses`. Each gives the longest undriven time over the widths and corners and the delay added to the slower edge at ss_hot.

| Attempt | Change | Worst undriven | Added delay at ss_hot |
|---|---|---|---|
| 1 | re-arm 6 um, gated by x2 and xb2 | 984 ps (ss_hot, 0.5 ns) | 8 ps |
| 2 | re-arm 6 um, gated by light copies, an inverter each on ng_off and pc1 | 638 ps (fs_hot) | 35 ps |
| 3 | as 2 with 12 um | 608 ps | 65 ps |
| 4 | re-arm 12 um on x2 and xb2 | 822 ps (ss_hot, 0.4 ns) | 10 ps |
| 5 | as 4, x2 inverter 2/5.2 um | 674 ps | 10 ps |
| 6 | as 5, with the select's lockout | 460 ps (fs_hot) | 23 ps |
| 7 | signoff runs of 6 at ss_hot and ff_hot | 0.235 ns; 1 ns pulses 280 ps long at ss_hot | |
| 8 | window inverters at L = 1 um, five corners | 0.468 ns (fs_hot); distortion 92 ps at ss_hot | |
| 9 | window inverters at L = 0.8 um, ss_hot and fs_hot | distortion 168 ps at ss_hot | |
| 10 | sharper hold (last two lockout stages 1/2 and 4/8 um at L = 0.13 um), second stage 0.5/1 um at L = 1.25 um (n) and 0.8 um (p), p-channel stack 32 um; five corners, commit 3fab053 | 0.399 ns (fs_hot); distortion 69.2 ps at ss_hot; gate transit 1.094 ns at tt, exits 0.535 ns at fs_hot | delay 1.775 ns at ss_hot |
| 11 | as 10, n-channel device of the second stage at L = 1.5 um; tt, ss_hot, fs_hot, commit 197fb80 | 0.380 ns (tt); distortion 93.1 ps at ss_hot; gate transit 0.583 ns; exits 0.534 ns at fs_hot | |
| 12 | as 11, second stage 0.3/0.6 um at L = 0.9/0.5 um; tt, ss_hot, fs_hot, commit b977c19 | 0.634 ns (fs_hot); distortion 70.2 ps at ss_hot; exits 0.620 ns at fs_hot | |

- Attempts 10 to 12 each missed a row that the select of commit 33ef804 meets, and the select is back at that commit (0659334, `signoff sim signoff/spals.toml pulses --corner ss_hot`: distortion 135.5 ps, undriven 0.281 ns). See "Pulse distortion at ss_hot" below.
- Attempts 2 and 3: the light copies load ng_off and pc1, so the turn-off copies and the falling OUT edge slow down.
- Attempts 1 to 5 leave a band of widths near the pass-or-block width. There the pulse ends while the opposite node is still rising, its open assist fights its own returning pull-down (the pull-down wins at tt, the two balance at ss_hot), and ng is already off, because ng_off follows x directly. The output then stays off for the pulse width and the recovery together. No change inside the latch closes this, since the decision has to come before ng moves, so attempt 6 adds the lockout ahead of the input buffer.
- Attempt 7: a 1 ns pulse came out 0.24 to 0.28 ns long at ss_hot. The window at L = 2 um was still open when the pulse ended, and the returning pull-down fought the assist. At L = 1 um the window still holds the node past 90% at every corner (settling 0.26 ns at worst). L = 0.8 um made the 1 ns pulses worse at ss_hot, and we kept 1 um.
- The detector first went in the centre slot's p-channel row, which lengthened the x and xb tracks to 45 fF and gave 1.823 ns at ss_hot. In the outer slot they are 35.1 and 34.8 fF (0.86% apart), and the delay is 1.796 ns.
- The operating point failed at ff_hot in the pulses deck and, with the first inverter widened, at ff_hot and fs_hot in `idle`. The original select passed the same decks. In the first lockout a steady sel was held only by its keeper: the hold device cut the stack that drove sel's present level, so sel at DC hung on a high-gain loop through the delay chain. The selb devices keep that stack on, and the select is then a plain AOI22 at DC. 60 operating points then converged: the chain, pulses, pulse_one, exits, powerup and idle decks of the signoff runs at the five corners, each with and without our node guesses for sel and hold. The pulse decks keep those guesses.
- The faster selb inverter shortened the lockout at fs_hot, and the undriven time there rose to 0.604 ns. With delay inverters at L = 0.5 um (was 0.42) it is 0.42 ns.
- Until then the pulses deck tested negative pulses only: ngspice reads pw = 0 as the whole run, so the 0.1 ns positive pulse of the pulses deck (pw = 0) turned into a step, and every later positive pulse rode on a high IN. The 0.1 ns pulses now have pw = 1 ps. The positive 1 ns pulse then came out 157 ps long at ss_hot.
- A lone edge's tpHL exceeded its tpLH at ss_hot by 72 ps, against 42 ps before the lockout, because sel rises through three p-channel devices. With the p-channel stack at 24 um they differ by 37 ps and the positive 1 ns pulse comes out 135 ps long. An n-channel stack at 10 um as well brought the difference back to 73 ps and the undriven time at ss_hot to 0.618 ns, and was dropped.

### Results

`signoff sim signoff/spals.toml chain pulses exits pulse_one --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0 -j 2`, at commit 33ef804, on the extracted core with the other blocks on schematic, nominal samples. `idle` comes from the same command at commit 983581b, before the select's p-channel stack went from 18 to 24 um.

| Segment (ns) | tt | ss_hot | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| testgate and inbuf | 0.204 | 0.306 | 0.169 | 0.259 | 0.187 |
| level shifter | 0.347 | 0.621 | 0.298 | 0.432 | 0.369 |
| core stages, interlock and bbm gate | 0.405 | 0.596 | 0.419 | 0.375 | 0.515 |
| output pair to OUT | 0.194 | 0.293 | 0.194 | 0.153 | 0.271 |
| propagation delay | 1.122 | 1.780 | 1.044 | 1.166 | 1.304 |

| Chain figure | tt | ss_hot | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| tpLH / tpHL (ns) | 1.092 / 1.122 | 1.743 / 1.780 | 1.030 / 1.044 | 1.138 / 1.166 | 1.287 / 1.304 |
| duty (%) | 50.30 | 50.37 | 50.14 | 50.28 | 50.17 |
| rise / fall (ns) | 0.284 / 0.242 | 0.432 / 0.377 | 0.288 / 0.268 | 0.217 / 0.195 | 0.396 / 0.334 |
| swing (%) | 100 | 100 | 100 | 100 | 100 |
| power (mW) | 4.86 | 3.94 | 6.01 | 5.86 | 4.05 |
| dead time (ps) | 81.3 | 123.6 | 77.7 | 56.4 | 106.1 |
| crowbar (%) | 3.39 | 3.13 | 4.02 | 3.74 | 3.21 |
| shoot-through (%) | 1.2e-5 | 5.7e-4 | 6.4e-3 | 2.6e-7 | 9.6e-4 |
| latch settling (ns) | 0.163 | 0.258 | 0.162 | 0.145 | 0.228 |

- The delay at ss_hot grew by 30 ps against 1.750 ns before, inside the 50 ps allowed (46 ps with the p-channel stack at 18 um). In a deck of the select and inbuf alone the lockout's third stack device cost 12 to 19 ps; the rest is the re-arm's drain on x and xb and the load on x2 and xb2.
- Dead time at sf_cold fell from 66.6 to 56.4 ps on the rising OUT edge. ng_off follows x, whose fall is slower with the re-arm drain on it, while pg's turn-on is not. Four mismatch samples at sf_cold (`signoff sim signoff/spals.toml chain --corner sf_cold --samples 4`) gave 56.1 to 58.2 ps; the 30-sample rows were not run, and they had 2.2 ps less than the nominal run before.

| Pulses | tt | ss_hot | ff_hot | sf_cold | fs_hot | row |
|---|---|---|---|---|---|---|
| undriven (ns) | 0.196 | 0.281 | 0.222 | 0.072 | 0.415 | at most 0.5 |
| gate transit (ns) | 0.401 | 0.659 | 0.500 | 0.238 | 0.543 | at most 1 |
| pulse distortion (ps) | 41.1 | 135.5 | 19.7 | 44.3 | 23.7 | at most 100 |
| narrowest pulse passed in full (ns) | 0.7 | 1.5 | 0.7 | 0.2 | 1.0 | printed |
| smallest swing of the 1 to 2 ns pulses (%) | 103.4 | 86.5 | 103.4 | 103.1 | 98.0 | printed |
| exits: undriven (ns) | 0.122 | 0.205 | 0.105 | 0.072 | 0.194 | at most 0.5 |
| exits: gate transit (ns) | 0.305 | 0.433 | 0.520 | 0.238 | 0.471 | at most 1 |
| one 2 ns pulse: OUT's swing (%) | 106.0 | 105.7 | 106.2 | 106.1 | 105.9 | at least 90 |

- Four mismatch samples at tt (`signoff sim signoff/spals.toml pulses --corner tt --samples 4`, at commit 5f2c5d7, before the pw fix and the 24 um p-channel stack) gave undriven 0.199 to 0.201 ns, gate transit 0.366 to 0.463 ns and distortion 46.9 to 58.2 ps. The 30-sample rows were not run.
- Pulse distortion misses at ss_hot, by 35 ps, on the positive 1 ns pulse alone (135 ps long); the other pulses of 1 ns and more are within 66 ps. Three causes add up; see "Pulse distortion at ss_hot" below. A negative 1 ns pulse has the opposite trouble: ng is turned off by ng_off straight from x, but turned on through pg and the interlock about 0.6 ns later. ng is then on for only about 0.4 ns and OUT stops at 86% of the swing, which is why the narrowest pulse passed in full at ss_hot is 1.5 ns. The shorter window at L = 0.8 um made the positive pulse worse, not better: it advances the window's closing by less than it advances x3's partly-on phase, in which the fight below is longest (not checked in a deck).
- Pulses between the lockout's threshold (0.12 to 0.24 ns at the source) and about 0.8 ns are stretched to the lockout time, and at tt, ff_hot and fs_hot some of them leave a partial OUT pulse: the lockout time is shorter than what OUT needs for a full swing there. The band of runt widths is therefore wide, not the narrow band of R28; see the sweep below.

Static current, `idle` at ff_hot: 3.77 uA with IN low and 3.96 uA with IN high (was 4.906 uA). VDDH carries 0.297 uA in both states, of which the detector draws 0.26 uA (a DC deck of the detector alone: 0.263 uA at ff_hot, 0.25 uA at tt, 0.14 uA at ss_hot, against 1.47 uA for the old device). `powerup` (the same command at commit 1b63619, with the new detector) holds OUT at 1.13% of VDDH at worst (ss_hot) during the ramp, and ng and pg at 100% after the ramp and after VDDL is lost, at every corner.

The core's own configuration, at commit 983581b (the core has not changed since): `signoff run signoff/spals_core.toml` gives SIGNOFF PASS (DRC, LVS, spec 4 of 4, fault 1 of 1). x and xb carry 35.13 and 34.82 fF in the extracted netlist (0.86% apart). The rules script counts 0 LU.b and 0 wide-metal violations.

### Pulse distortion at ss_hot

We copied the ss_hot and fs_hot decks of `signoff sim signoff/spals.toml pulses` (cells of commit 33ef804, extracted core) and saved sel, hold, a, ab, x, xb, x3, xb3, ng, pg and OUT. The positive 1 ns pulse comes out 1.135 ns long, as in the signoff run. Against the 2 ns pulse, whose edges are as lone as this deck has, its trailing edge is late at every node from sel on, and its leading edge is 21 ps late at OUT:

| Delay from IN's falling edge (ns) | sel | a | xb | x | pg | ng | OUT |
|---|---|---|---|---|---|---|---|
| 1 ns pulse | 0.166 | 0.354 | 0.704 | 1.023 | 1.235 | 1.615 | 1.900 |
| 2 ns pulse | 0.125 | 0.315 | 0.587 | 0.921 | 1.135 | 1.518 | 1.809 |
| added | 41 ps | 39 ps | 117 ps | 102 ps | 100 ps | 97 ps | 91 ps |

The 135 ps are then 65 ps between the lone edges in this deck (OUT rises 1.744 ns and falls 1.809 ns after IN), 91 ps on the trailing edge and −21 ps on the leading edge.

- In the select (41 ps): hold passes 50% 11 ps after IN's falling edge and 10% 0.20 ns after it, so sel rises through a p-channel stack that is still only part on.
- In the latch (the other 78 ps, from ab to xb): when ab rises, x is still low and x3 has risen only to about 25% of VDDH, so xb's assist (the devices gated by x and x3) is still part open and fights xb's pull-down until x3 is through. For the 1.5 ns pulse x3 has passed 50% before ab moves, and its trailing edge is not late.

Deck trials, each a change of the select in the copied netlist, with the positive 1 ns pulse at ss_hot and the longest undriven time at fs_hot:

| Trial | +1 ns pulse at ss_hot | undriven at fs_hot (ns) |
|---|---|---|
| none | 135 ps | 0.415 |
| last stage 4/8 um | 246 ps (hold 0.15 ns later, the third stage is slower) | not run |
| second stage n 1 um, last stage n 4 um | 108 ps (sel on time; the latch adds 90 ps) | 0.593 |
| p-channel stack 32 um / 40 um | 126 / 123 ps (the leading edge slows by 35 / 71 ps) | not run |
| sharper hold, second stage at L = 1.0 / 1.5 um | 106 / 188 ps | 0.523 / 0.192 |
| sharper hold, p-channel stack 32 um, second stage at L = 1.25 um | 89 ps, but 267 ps for the negative 1 ns pulse | 0.297 |
| as above, p-channel device of the second stage at L = 0.8 um (attempt 10) | 69 ps, negative 4 ps | 0.399 |

- The lockout after a falling sel (sel to hold at 50%) is 1.51 to 1.56 times longer at ss_hot than at fs_hot in every trial; the make-up of the chain does not change that. A hold released early enough for the 1 ns pulse at ss_hot cuts the narrow positive pulses at fs_hot and tt short enough to leave runts (ng off with pg off, or ng stalled), unless hold's edge is sharp, since a sharp edge turns the stack on later in its fall.
- With sel on time the latch still adds 78 to 90 ps, and the row is met only with the lone edges brought together as well, by the wider p-channel stack.
- Attempt 10 met distortion at every corner (11.6 to 69.2 ps) and kept every chain row (delay 1.775 ns at ss_hot, duty 49.93 to 50.07%), but missed two rows. At tt a narrow positive pulse stretched to the shorter lockout left ng between 10% and 90% for 1.094 ns; a longer lockout after a falling sel (attempt 11) mended that. At fs_hot one TEST_EN exit, 0.12 ns after the ring had pulled sel down, left a 0.16 ns sel runt that a passed and the lockout did not (hold never moved; the old select held sel low for 0.24 ns and let hold run), and ng was off for 0.535 ns with pg off (the waveforms come from a copy of the exits deck with attempt 11's cells). We think the wider stack's drains slow sel's fall and the longer second stage loads selb, so the keeper decides later; we did not check that in a deck, and a narrower second stage (attempt 12) made it worse.
- What is left is the latch's open assist and the pass-or-block decision at an exit, neither of which the lockout's timing alone moves enough. A lockout that passes a pulse and then ends early at ss_hot only, or an assist window that closes before a 1 ns pulse returns, would be needed; the second is in the core.

### Dense sweep and runt band

`make pulses` (cells of commit 33ef804; 9 min 25 s on two cores) runs `pulse_one` through `signoff sim` at widths from 0.1 to 2 ns (0.02 ns steps to 0.3 ns, then 0.1 and 0.25 ns steps) of both signs at each corner, then bisects to 10 ps for the widths where OUT first passes 10% and 90% of its swing toward the far rail. Extracted core, other blocks on schematic, no mismatch.

| Corner | Sign | Passes 10% from (ns) | Passes 90% from (ns) | Runt band (ps) |
|---|---|---|---|---|
| tt | positive | 0.165 | 0.170 | 10 |
| tt | negative | 0.125 | 0.694 | 574 |
| ss_hot | positive | 0.240 | 0.240 | 10 |
| ss_hot | negative | 0.170 | 1.047 | 882 |
| ff_hot | positive | 0.140 | 0.180 | 45 |
| ff_hot | negative | below 0.1 (17% at 0.1 ns) | 0.7 (sweep only) | not bisected |
| sf_cold | positive | 0.215 | 0.215 | 5 |
| sf_cold | negative | 0.140 | 0.140 | 5 |
| fs_hot | positive | 0.155 | 0.800 | 650 |
| fs_hot | negative | 0.681 | 0.950 | 275 |

The band is the distance from the last width under 10% to the first over 90%, each to 10 ps. At ff_hot a negative 0.1 ns pulse already moves OUT by 17%, so the script found no width under 10% and printed that instead of a band: a miss of the sweep's range, not a figure. The lockout decides sharply. At sf_cold, and for positive pulses at tt and ss_hot, every pulse it passes reaches the far rail, and the band is within the 10 ps of R28. Elsewhere a passed pulse is stretched only to the lockout time, and for one sign or both that is shorter than what OUT needs for a full swing. Such pulses come out at 17 to 79% of the swing over a wide range of widths: negative pulses at tt, ss_hot and ff_hot, and both signs at fs_hot, where negative pulses stay at 2% or less up to 0.6 ns. These partial pulses keep the undriven time and the gate transit inside their rows, but R28's budget of 10 ps is missed by 35 to 872 ps. The cure would be a lockout time that tracks what the output needs (longer at ff_hot and fs_hot than the LV delay chain gives, while staying under 1 ns at ss_hot), or a turn-on path of the bbm that does not wait for the interlock on short pulses. We have tried neither.

### Benches and their cost

| Bench | Deck | What it prints | CPU of one tt run |
|---|---|---|---|
| pulses | 24 pulses, 0.1 to 2 ns, both signs, 3 ns after each, 93 ns | undriven_ns, gate_transit_ns, min_pulse_ns, pulse_distortion_ps, long_swing_pct | 27.5 s |
| exits | TEST_EN high for 3 to 7.5 ns in 0.5 ns steps, low for 3 ns between, IN low, 91 ns | undriven_ns, gate_transit_ns | 33.5 s |
| pulse_one | one pulse, 2 ns high by default (width and sign are parameters) | the same as pulses | 4.6 s |

The CPU times are the user time of `signoff sim signoff/spals.toml BENCH --corner tt --samples 0 -j 1` on this machine, where `chain` took 21.2 s. The pulses rows with 30 samples add 30 pulses runs at tt, about 14 CPU minutes.

- `spals.pulses` finds the pulses in IN itself, as intervals between two crossings that are shorter than both neighbours, and judges each up to IN's next crossing. A pulse whose OUT never crosses 50% counts its whole width as error. So a chain that does not follow IN still prints every figure, and its planted fault is never a void run.
- The one-pulse row `one_pulse_swing` measures how far OUT moves from its level at the pulse, so an OUT stuck at either rail reads 0%.

### Planted fault

`tests/faults/lockout_hold_copy.patch` feeds the lockout's driver from seld, one inversion early, so hold is the inverse of sel's delayed level and each stack is cut in the direction sel must go next. On scratch clones of commits f56cf09 and 252afa0 with the patch committed, `signoff sim signoff/spals.toml pulse_one --corner tt,ss_hot,ff_hot,sf_cold,fs_hot` gave OUT's swing at 0.0002% or less at every corner, against 105.7 to 106.2% without it, and printed every figure. The existing assist fault (`assist_own_node.patch`, renewed context, chain at the five corners on a scratch clone of commit 1b63619) now fails `function` at sf_cold only (swing 0%). At the other corners the re-arm finishes x's rise, and the delay row misses at ss_hot (3.19 ns).

## One clean OUT edge for every IN edge

The select's lockout inverted its hysteresis, so a slow or noisy IN made OUT switch on its own (R33 of the design review); a TEST_EN exit with IN toggling hung sel at mid-supply (R34); lone pulses left OUT undriven longer than the old bench showed (R35); OUT stopped part-way for wide bands of widths (R36); and the positive 1 ns pulse came out 136 ps long at ss_hot. We changed the select (a stronger holding side for positive hysteresis, a faster enable inverter, and a lockout timed by RC timers of the kit's poly resistor, whose time holds over the corners) and the core's assist window, and the benches now drive slow, noisy and held inputs, lone pulses and exits timed against IN's edges.

### The select

| Device | Before | After | Why |
|---|---|---|---|
| selb devices beside the hold devices (n / p) | 2 / 4 um | 6 / 12 um | with the keeper, the stack that holds sel's level outweighs the armed one at DC |
| keeper (n / p) | 0.3 / 0.6 um | 1 / 2 um | sets most of the hysteresis |
| selb inverter | 1 / 2 um | 1.5 / 3 um | drives the wider selb devices, the keeper and the timers |
| enable inverter | 0.5 / 1 um | 2 / 4 um | ENB lagged TEST_EN, so both sources' devices conducted together at every change of source |
| lockout delay | three inverters, the middle two 0.5/1 um at L = 0.5 um | two RC timers, one for each direction of sel, each an rppd resistor into a 2/2 um gate with a resistor-loaded Schmitt sense; a hold driver of 6/12 um and a 0.3/0.6 um keeper on hold | a lockout time that holds over the corners |

- R33: once the lockout ended, sel's present level was held through the 2 or 4 um selb device while the 24 or 48 um hold device had armed the opposite stack, so IN switched sel back earlier than it had switched it: hysteresis of 40 mV at ss_hot, −62 mV at fs_hot and −105 mV at ff_hot in a deck of the select and input buffer alone (110 fF on a and ab). With the holding side stronger the hysteresis is 113 to 239 mV over the corners.
- R34: at fs_hot, with TEST_EN falling just after a lockout, the p-channel stack's ENB and TEST_EN devices were both on while ENB was still rising, and pulled sel up against a weak holding stack: sel between 25% and 75% of VDDL for up to 0.74 ns (fs_hot) and 0.45 ns (tt) in a deck of 18 exits timed as in the `exits` bench. With the faster enable inverter it is at most 0.235 ns (ff_hot, where IN fell 0.15 ns after the lockout ended).
- R36: a passed pulse is stretched to the lockout time, and OUT completes its swing only if that time covers what the output needs. A low pulse needs about 1.05 ns at ss_hot, 0.95 ns at fs_hot and 0.7 ns at ff_hot and tt (ng turns on through pg and the interlock but off straight from x), and the width row caps the lockout at about 1.1 ns at ss_hot. An sg13_lv delay runs 1.5 to 1.9 times longer at ss_hot than at fs_hot and ff_hot (VDDL 1.08 against 1.32 V, slow against fast n-channel devices), so the old chain could not meet both ends, and neither could any delay taken from the chain itself (sel to the latch about 1.7 times, sel to an output gate about 1.4 times). An RC of the kit's poly resistor moves little over the corners (sheet resistance 286 and 234 ohm/sq at ss_hot and ff_hot against 260 at tt, 170 ppm/K), and a sense stage loaded by a resistor trips at a higher share of VDDL at ss_hot (0.55 against 0.40 at fs_hot), which offsets the slower gates around it.
- The keeper's fight costs delay: about 20 ps at ss_hot and 14 ps at tt.

Lockout, the width of sel for a lone 0.3 ns pulse (a copy of the `pulse_one` deck with sel saved; the base is commit 976068d, with a 0.4 ns pulse):

| Lockout (ns) | tt | ss_hot | ff_hot | sf_cold | fs_hot | ss_hot / fs_hot |
|---|---|---|---|---|---|---|
| after a rising sel, sg13_lv chain | 0.731 | 1.168 | 0.625 | 0.862 | 0.705 | 1.66 |
| after a rising sel, RC timers | 0.913 | 1.119 | 1.018 | 0.876 | 1.067 | 1.05 |
| after a falling sel, sg13_lv chain | 0.600 | 0.955 | 0.487 | 0.684 | 0.581 | 1.64 |
| after a falling sel, RC timers | 0.806 | 1.061 | 0.846 | 0.790 | 0.912 | 1.16 |

| Timer part | Size | Why |
|---|---|---|
| rise timer resistor | rppd 0.5 × 36 um, 18.6 kohm at tt | sets the lockout after a rising sel, 0.88 to 1.12 ns |
| fall timer resistor | rppd 0.5 × 21 um, 10.9 kohm at tt, started from selb, a stage ahead | 0.79 to 1.06 ns after a falling sel |
| timer capacitance | p-channel gate 2/2 um | inverts only below VDDL less its threshold, so it slows the end of the swing, more at fs_hot's higher VDDL (moved the ratio by about 6%) |
| precharge | 2 um | at 0.5 um the node recharged slowly at ss_hot and hold stalled |
| sense load | rppd 0.5 × 10 um behind a 1 um switch (rise), 0.5 × 19 um behind 2 um (fall) | switched on only while its timer runs, so no standing current |
| sense feedback and bypass | 1 um each | a Schmitt sense |
| timer copies of sel | 1/2 um inverters from selb | keep the timers off sel's own load |

The resistors lie inside the kit's rppd range (W and L from 0.5 um, at most 1.2 mA/um of width; they carry at most about 0.26 mA), with their body on VSS.

Attempts on the hysteresis and the exits, hysteresis at ss_hot / fs_hot / ff_hot (deck of the select and input buffer unless a line says full chain), all with the sg13_lv chain and the old core:

| # | Change from commit ea25542 | Result |
|---|---|---|
| 1 | selb devices 24/48 um on their own 2/4 um inverter | 63 / 48 / 40 mV |
| 2 | as 1, keeper 1/2 um | 185 / 156 / 145 mV; full chain: gate transit 1.417 ns at ff_hot, undriven 0.772 ns at fs_hot, because the two regenerative loops ran at different speeds and sel crossed 50% and came back; dropped |
| 3 | keeper 1/2 um only | 175 / 84 / 44 mV |
| 4 | keeper 2/4 um only | 398 / 297 / 257 mV, thresholds 34.0 and 68.3% at ss_hot, too near the limits |
| 5 | selb devices 12/24 um, selb inverter 2/4, keeper 1/2 | 193 / 155 / 140 mV; full chain: lockout 1.13 to 1.31 ns at ss_hot, distortion 204 ps |
| 6 | selb devices 6/12 um, selb inverter 1.5/3, keeper 1/2 (kept) | 191 / 140 / 119 mV; lockout 1.09 to 1.18 ns at ss_hot |
| 7 | as 6, keeper 0.8/1.6 um | 154 / 104 / 83 mV |
| 8 | as 6, delay stages at L = 0.42 um | full chain: every row kept, `slow` 186 / 135 / 114 mV, distortion 118.9 ps at ss_hot; exits with IN toggling hung sel (R34) |
| 9 | as 8, enable inverter 2/4 um (kept) | sel hangs at most 0.131 ns over the toggling exits at tt and fs_hot |

Attempts on the lockout's time (R36), `pulses` at five corners unless a line says otherwise. The kept designs are committed: the stronger holding side and the enable inverter with the sg13_lv chain at 976068d, the RC timers at 57a17ad. The other attempts ran from working copies of ea25542 (1 to 11) and 976068d (12 to 18) and were not committed:

| # | Change | Result |
|---|---|---|
| 10 | as 9, the lockout's second and third stages at L = 0.55 / 0.6 um | low runts gone at ss_hot and tt, but the gate load lengthened the other lockout: positive distortion 131.9 / 137.5 ps at ss_hot |
| 11 | as 9, xd2p / xd3n narrower, 0.6/0.3 and 0.55/0.27 um, old core | 0.6/0.3: a low 0.5 ns pulse reaches 89.9% at tt; 0.55/0.27: the low 1 ns pulse 99.6 ps off at ss_hot |
| 12 | 0.58/0.29 um with the new core (commit 976068d) | partial pulses 0 at tt, ss_hot and sf_cold, 25 at ff_hot and 23 at fs_hot; distortion 99.6 ps at ss_hot; exits' OUT dwell 1.418 ns at fs_hot |
| 13 | 0.62/0.31 and 0.60/0.30 um, tt and ss_hot (and ff_hot, fs_hot for 0.62) | 0.62: distortion 66.7 ps at ss_hot, but a low 0.6 ns pulse at 89.6% at tt; 0.60: 81.3 ps and 92% |
| — | ng pull-up pair 40 to 80 um (scratch copy, old core) | low 0.7 / 0.85 ns pulses at fs_hot reach 15% / 75% (were 18% / 65%); dead time at sf_cold −27 ps; dropped |
| 14 | RC timers, timers into an SR latch of NAND gates, n-channel capacitance (deck trials) | ss_hot / fs_hot lockout ratio 1.30 / 1.32; the latch and driver took 0.45 to 0.66 ns |
| 15 | weak-p NAND sense, stronger latch and driver, bypass; then inverter senses with Schmitt feedback; a p-channel gate as capacitance | ratios 1.20 to 1.27; one stalled hold at ss_hot |
| 16 | resistor-loaded sense | ratios 0.93 to 0.98 / 0.97 to 1.17 |
| 17 | tuned, timers on sel | every row met, but one partial pulse at ss_hot, undriven 0.449 ns at fs_hot, delay 1.8107 / 1.1405 ns |
| 18 | timers from selb, retuned (kept) | every row met; partial pulses 0 at every corner |

### The core's assist window

About 78 ps of the 136 ps at ss_hot was the latch: when ab rose at the pulse's return, x was still low and x3 had risen only to about 25% of VDDH, so xb's assist was half open and fought xb's pull-down. The window device of each assist is now gated by the node's own second copy (x2 for x), so it shuts two stages after the node has risen, whatever the pulse does next; it also re-opens for a node that returns after a reversed flip, which was the re-arm's job, and takes the re-arm's place.

| Device | Before | After |
|---|---|---|
| window device (xasx2, xasb2) | 12 um, gated by the opposite node's third copy (x3, xb3 at L = 1 um) | 24 um, gated by the node's own second copy |
| re-arm (xrax, xraxb) | 12 um, gated by the node's own second copy | removed; the window device does it |
| start device (xstx, xstb) | none | 6 um, gated by the opposite node's third copy, on for three fast stages after the opposite node falls |
| x3, xb3 inverters | 0.8/2.1 um at L = 1 um | 0.5/1.3 um at L = 0.45 um |
| detector capacitor (xdetc) | none | p-channel 5/2 um, gate on det, the rest on VDDH |

Each attempt was drawn, extracted and run through `signoff sim signoff/spals.toml`, 1 and 2 from working copies of ea25542:

| # | Change | Result |
|---|---|---|
| 1 | own-node window only, 24 um; x3 and xb3 removed | `pulses` at ss_hot: distortion 54.4 ps; `chain` at ss_hot void: x at 2.098 V at 3.45 ns, before the first edge |
| 2 | as 1, with the 6 um start device and fast x3 and xb3 | 25 runs at five corners: every row met but `powerup_out` at sf_cold, 37.6% against 10% |
| 3 | as 2, with the detector capacitor (kept, commit f696597) | every row met; distortion 49.3 ps at ss_hot with the old select |

Side trials in copies of the signoff decks, with the core's netlist changed by hand: the old windows made fast (0.5/1.3 um at L = 0.45) gave 104.8 ps at ss_hot with the low 1 ns pulse 105 ps short; a start device from xb1 alone stopped x at 2.48 V after power-up; an 18 um window with the start device gave 65.2 ps; a 12 um start device left OUT at 14.7% in the sf_cold power-up; detector capacitors of 2/2 um (p-channel and n-channel) left 10.2 and 12.0%, 5/2 um 1.15%.

- With the window shut by the node's own copy, a fast power-up left x half risen: both latch nodes sat near 1.8 V after the 0.3 ns VDDH ramp, x2 had already read x as high and shut x's window, and x climbed on its 0.5/1 um keeper (2.10 V at 3.45 ns at ss_hot). The start device finishes such a node.
- In `powerup`'s slow ramp at sf_cold, det still lay near threshold while the four 10 um series devices lagged the ramp, and the latch settled by itself with xb high (OUT at 37.6% of VDDH at about 1.3 V of VDDH). The old core settled the right way only through the asymmetry of its old windows. The capacitor lifts det with VDDH, so the bias sets the latch from the start of the ramp; it adds no DC current.
- The core is 102.3 × 25.0 um (was 100.3 × 25.0). x and xb now run between VDDL and det2, which do not switch; x3 and xb3 moved beside the x2 and xb2 track.

Extracted capacitance, `signoff extract signoff/spals_core.toml spals_core` (sum of the capacitors on each net):

| Net | Before (fF) | After (fF) |
|---|---|---|
| x / xb | 35.13 / 34.82 | 37.27 / 36.99 (0.76% apart) |
| x2 / xb2 | 8.30 / 13.21 | 10.93 / 15.73 |
| x3 / xb3 | 11.41 / 12.00 | 14.01 / 11.92 |
| ax / axb | 10.10 / 10.18 | 12.09 / 12.09 |

`signoff run signoff/spals_core.toml -j 2` on the new core: SIGNOFF PASS (DRC, LVS, spec 4 of 4 with `core_function` 99.997% at worst at ss_hot, fault 1 of 1); the rules script counts 0 LU.b and 0 wide-metal violations. Static current, `idle` at ff_hot with the old select: 1.632 uA with IN high and 1.242 uA with IN low (1.562 and 1.242 uA with the old core).

### Benches

| Bench | Stimulus | Prints |
|---|---|---|
| `slow` | IN ramps of 1, 10 and 100 ns (10 to 90%) up and down from 50 ohm; the 100 ns pair again with seeded noise of 50 mV peak to peak (uniform, a point every 1 ns, seed 20261226); a 10 ns pair that stops at 53% of VDDL for 20 ns with the same noise; 6 ns at the rail after each; 657.5 ns | extra_edges, vth_rise_pct and vth_fall_pct (IN where sel crosses VDDL/2 on the noiseless 100 ns ramps), hysteresis_mv, out_dwell_ns |
| `slow_one` | one noiseless 100 ns ramp up and one down; 267 ns | the same; the planted hysteresis fault's deck |
| `pulses` | lone pulses 10 ns apart: 0.10 to 0.32 ns in 20 ps steps, then 0.4, 0.5, 0.6, 0.8, 1, 1.5 and 2 ns, both signs; 398 ns | as before, with partial_pulses and out_dwell_ns |
| `pulses_samples` | 0.12 to 0.28 ns in 20 ps steps (around the tt pass width, 0.16 to 0.20 ns) and 1 ns, both signs, lone; 209 ns | the same; the 30 tt samples' deck |
| `exits` | the ten ring-phase exits with IN low, then IN at 100 MHz with TEST_EN falling from 1.5 ns before IN's next edge to 0.5 ns after in 0.25 ns steps, at nine rising and nine falling edges | as before, with out_dwell_ns, toggling_exits and exits_moving_sel, and a table of every exit |
| `exits_grid` (`make exits`) | the same timing in 50 ps steps, 82 exits | the same |

- `slow` counts one IN crossing a ramp however often the noise recrosses VDDL/2, and an OUT that makes no edge on a ramp voids the figure. The held level, 53% of VDDL, lies inside the band at every corner (thresholds 50.6 to 55.0% at the narrowest). The noise PWL is generated by `python3 -m spals.slow --stimulus`, and a test checks it against its generator.
- Thresholds are read on the noiseless 100 ns ramps, so sel's 0.2 to 0.3 ns delay moves IN by about 2 mV.
- `pulses` now also checks that ng, pg and OUT hold still before each pulse after the first, so a pulse that starts while the answer to the one before is still moving voids the run.
- `exits` chooses each TEST_EN pulse's length so that at tt the ring's last edge leaves sel opposite to what IN asks at the exit, mid-way between two ring edges (at least 0.3 ns from one), from a tt run's ring timing (sel's first edge 0.073 ns falling or 0.32 ns rising after TEST_EN, half periods 1.28 and 1.645 ns). The other corners' rings run at other periods, so fewer of their exits move sel; the bench prints how many.

### Results

The CI run of commit 0295562 (`signoff run signoff/spals.toml` in `.ci/run`): the schematic with the extracted core, nominal samples at each corner.

| Figure | tt | ss_hot | ff_hot | sf_cold | fs_hot | Row |
|---|---|---|---|---|---|---|
| delay (ns) | 1.136 | 1.805 | 1.053 | 1.181 | 1.319 | at most 1.82 at ss_hot, 1.15 at tt (budget) |
| duty (%) | 50.21 | 50.13 | 50.01 | 50.07 | 50.09 | 45 to 55 |
| dead time (ps) | 81.5 | 124.1 | 77.9 | 62.0 | 107.0 | at least 50 |
| crowbar (%) | 3.37 | 3.12 | 4.01 | 3.73 | 3.20 | under 5 |
| latch settling (ns) | 0.168 | 0.266 | 0.165 | 0.149 | 0.234 | at most 1 |
| slow: extra OUT edges | 0 | 0 | 0 | 0 | 0 | at most 0 |
| slow: threshold rising (% of VDDL) | 59.1 | 60.1 | 59.2 | 66.8 | 55.0 | 30 to 70 |
| slow: threshold falling (% of VDDL) | 44.2 | 42.9 | 50.6 | 44.6 | 44.8 | 30 to 70 |
| slow: hysteresis (mV) | 178.6 | 186.3 | 113.6 | 238.9 | 134.6 | at least 100 |
| slow: OUT dwell (ns) | 0.284 | 0.432 | 0.288 | 0.217 | 0.396 | at most 1.3 |
| pulses: undriven (ns) | 0.135 | 0.264 | 0.114 | 0.075 | 0.229 | at most 0.5 |
| pulses: gate transit (ns) | 0.301 | 0.436 | 0.342 | 0.238 | 0.432 | at most 1 |
| pulses: OUT dwell (ns) | 0.284 | 0.456 | 0.288 | 0.217 | 0.404 | at most 1.3 |
| pulses: partial pulses | 0 | 0 | 0 | 0 | 0 | at most 1 |
| pulses: width change from 1 ns (ps) | 43.7 | 66.7 | 13.2 | 31.5 | 30.0 | at most 100 |
| pulses: narrowest passed in full (ns) | 0.18 | 0.26 | 0.16 | 0.22 | 0.16 | printed |
| exits: undriven (ns) | 0.136 | 0.264 | 0.114 | 0.071 | 0.485 | at most 0.5 |
| exits: gate transit (ns) | 0.302 | 0.436 | 0.342 | 0.236 | 0.439 | at most 1 |
| exits: OUT dwell (ns) | 0.285 | 0.455 | 0.289 | 0.217 | 0.402 | at most 1.3 |
| exits: toggling exits that move sel | 18 | 4 | 8 | 16 | 16 | printed, of 18 |
| one 2 ns pulse: OUT swing (%) | 106.0 | 105.7 | 106.2 | 106.0 | 105.9 | at least 90 |
| powerup: OUT during the ramp (%) | 1.15 | 1.23 | 0.84 | 1.16 | 1.03 | at most 10 |

Over the 30 tt samples (`pulses_samples`, the same run): partial pulses 0 on every sample, OUT's dwell at most 0.288 ns, undriven at most 0.139 ns, gate transit at most 0.305 ns, width change at most 50.9 ps. The 30 sf_cold samples of `chain` give a dead time of 59.0 ps at worst (sample 13) and 100% swing on every sample; static current over the 30 ff_hot samples is at most 2.032 uA.

Before the RC lockout (the sg13_lv chain at 976068d, `signoff sim` at five corners) the same table read 25 and 23 partial pulses at ff_hot and fs_hot, an OUT dwell of 0.844 and 1.074 ns there, 1.418 ns after one exit at fs_hot, and a width change of 99.6 ps at ss_hot; the other figures moved by a few picoseconds.

`make pulses` on the cells of commit 57a17ad, unchanged since (widths 0.1 to 2 ns of both signs at each corner, then a bisection to 10 ps where OUT first passes 10% and 90% of its swing toward the far rail; extracted core, no mismatch; 14 minutes on two cores beside other runs):

| Corner | Positive: passes 10% / 90% from (ns) | Band (ps) | Negative: passes 10% / 90% from (ns) | Band (ps) | Longest OUT dwell (ns) |
|---|---|---|---|---|---|
| tt | 0.190 / 0.190 | 5 | 0.155 / 0.155 | 5 | 0.284 |
| ss_hot | 0.275 / 0.275 | 5 | 0.220 / 0.220 | 5 | 0.477 (at 0.275 ns) |
| ff_hot | 0.170 / 0.170 | 5 | 0.120 / 0.120 | 10 | 0.289 |
| sf_cold | 0.240 / 0.240 | 10 | 0.170 / 0.170 | 5 | 0.217 |
| fs_hot | 0.180 / 0.180 | 10 | 0.150 / 0.150 | 10 | 0.403 |

Every band is within the 10 ps of R28 (the sweep's resolution), against 5 to 882 ps with the sg13_lv chain and the old core (see "Dense sweep and runt band"). No swept width leaves OUT between 10% and 90% of its swing, and OUT's longest excursion between 10% and 90% of VDDH is one edge at every width: 0.477 ns at ss_hot, against 1.403 ns there before.

The dense grid of exits (`signoff sim signoff/spals.toml exits_grid` at the five corners, as `make exits` runs it, on the cells of commit 57a17ad; 82 exits from 1.5 ns before IN's next edge to 0.5 ns after in 50 ps steps, both directions, IN at 100 MHz):

| Corner | Exits that move sel | Undriven (ns) | Gate transit (ns) | OUT dwell (ns) |
|---|---|---|---|---|
| tt | 82 | 0.136 | 0.302 | 0.285 |
| ss_hot | 20 | 0.264 | 0.434 | 0.455 |
| ff_hot | 40 | 0.114 | 0.342 | 0.288 |
| sf_cold | 72 | 0.071 | 0.236 | 0.217 |
| fs_hot | 72 | 0.475 | 0.439 | 0.402 |

Every exit meets the undriven, gate-transit and dwell rows. The TEST_EN timing comes from the ring at tt, so at ss_hot and ff_hot, whose rings run at other periods, fewer exits move sel, and at the slow cold crossing none of the 18 exits of `exits` does; a timing for each corner's ring would need a deck per corner.

### What the RC lockout costs

- CPU: `pulses` at tt took 66.8 s against 54.6 s with the sg13_lv chain (`signoff sim ... -j 1`, the machine otherwise idle); the same cell with ideal resistors in place of rppd took 62.9 s, so about a third of the 22% is the resistor model and the rest the timers' own nodes. The other benches that hold the top grew by 20 to 34% in runs on a loaded machine (`testmode` at ss_hot 377 to 503 s).
- Static current: `idle` at ff_hot gives 1.93 uA, against 1.66 uA with the chain, all of it leakage; each sense load is switched on only while its timer runs.
- The exits' undriven time at fs_hot rose from 0.319 to 0.485 ns, 15 ps inside its row. TEST_EN falls 0.12 ns after the ring has pulled sel down (the IN-low exit at 17.5 ns); sel charges to about 0.7 V from the p-channel stack's inner nodes, the keeper and the selb device return it high within 0.5 ns while hold stays put, the latch sees a 0.3 ns pulse on a, and ng stays off for 0.485 ns. The chain shows the same sel behaviour with less undriven time; it is of R34's kind and not mended.
- The senses trip near the n-channel threshold, so mismatch moves the lockout; only the tt samples were run.
- The testgate will carry four rppd resistors (about 86 um of 0.5 um poly) and two 2 × 2 um gates when it is drawn; Magic writes rppd without some marker layers (a known gap of the kit's Magic set-up).

### Planted faults

- `tests/faults/hysteresis_keeper_width.patch` types the keeper ten times too narrow (0.1/0.2 um), as a slip of the unit might. Applied by hand to a copy of the select at five corners, `slow_one` gives 21.9, 33.9, −35.0 (four extra OUT edges), 51.3 and −14.8 mV at tt, ss_hot, ff_hot, sf_cold and fs_hot, against at least 100 mV: caught at every corner.
- `tests/faults/lockout_hold_copy.patch` needed its context renewed for the new delay stages; on a patched copy it still leaves OUT's swing for one 2 ns pulse at 1.2e-5 to 1.8e-5% at every corner.
- `tests/faults/assist_own_node.patch` now gates the x window from x3 in place of x2, in the schematic and the drawn core. On a patched copy (`make layout`, LVS matched) `chain` fails `function` at ss_hot (swing 0.0002%) and sf_cold (3e-8%); at the other corners the swing stays 100% and other rows break (tt delay 1.876 ns with 8.5 ps of dead time; fs_hot delay 2.648 ns, duty 61.9%).

### Failures met

- The toggling exits found the enable inverter's lag (R34) only once IN was toggling; with IN low, an exit never asks sel to move against the ring.
- Feeding the wide selb devices from their own inverter split the pass-or-block decision into two loops of different speed (attempt 2); they sit on the keeper's selb node.
- The delay change broke the lockout fault's patch context; faults that touch a cell now get their context checked with `git apply --check` whenever that cell changes.
- Lone pulses raised the undriven time of one tt sample to 0.479 ns, against about 0.21 ns with pulses 3 ns apart, on the old select and core (R35's effect; not traced). With the new select and core it is 0.139 ns at worst over the 30 tt samples (the CI run of 0295562).
- The first exits schedule assumed sel rises 0.10 ns after TEST_EN; a tt run showed 0.32 ns, and the constants now come from that run. A window of exactly −0.5 to +1.5 ns around each IN edge found only 16 of the 18 exits at ss_hot; it is 0.1 ns wider each side.
- OUT's dwell on the low 1 ns pulse at ss_hot was 1.361 ns with the old select (85% of the swing), beyond R40's estimate of 1.26 ns; the longer lockout after a rising sel brings that pulse to 99% and its dwell under 0.45 ns.
- The first RC timers used a sense loaded by a p-channel device: the RC was about even over the corners, but the sense, the latch and the driver after it ran 1.7 to 2 times slower at ss_hot, so the lockout still ran 1.2 to 1.3 times longer at ss_hot than at fs_hot. A resistor load trips the sense at a higher share of VDDL at ss_hot, which offsets them.
- With a 0.5 um precharge and a larger capacitance, the rise timer's node recharged slowly at ss_hot, the hold driver's p-channel device was still on when its n-channel device turned on, and hold took 0.7 ns from 10% to 50%. The precharge is 2 um.
- Timers driven from sel put 4 um more gate on it and moved the pass-or-block width: a −0.14 ns pulse at fs_hot left 0.449 ns undriven, a +0.28 ns pulse at ss_hot stopped at 76% of the swing, and the delay at ss_hot was 1.8107 ns. They now run from selb through their own inverter.

## Test loop

In the first cut the ring ran at 3.061 ns at tt, 4.891 ns at ss_hot and 2.747 ns at ff_hot (`signoff sim signoff/spals.toml testmode --corner C --samples 0`, schematic with the RTL in d_cosim). A tt run takes about 230 s and a chain run about 11 s on one core.

With the second cut and the extracted core (the spec check of one `signoff run signoff/spals.toml --only faults`, which runs the whole specification on the clean copy first; other blocks on schematic, RTL in d_cosim):

| Corner | Loop period (ns) | Start (ns) | Count | Count error |
|---|---|---|---|---|
| tt | 2.857 | 1.073 | 280 | −0.046 |
| ss_hot | 4.566 | 1.703 | 176 | 0.777 |
| ff_hot | 2.601 | 1.008 | 308 | 0.391 |
| sf_cold | 3.031 | 1.089 | 264 | 0.076 |
| fs_hot | 3.260 | 1.281 | 246 | 0.574 |

## Crossings

`make -k -j3 crossings` runs `chain` and `testmode` at the three crossings, with the extracted core and the other blocks on schematic (ss_hot at −40 C; ff_hot at −40 C; ff_hot with VDDL 1.08 V and VDDH 3.0 V). Every row that these benches feed was met at all three; none failed.

| Figure | ss −40 C, 1.08/3.0 V | ff −40 C, 1.32/3.6 V | ff 125 C, 1.08/3.0 V |
|---|---|---|---|
| propagation delay (ns) | 1.408 | 0.770 | 1.296 |
| duty (%) | 50.40 | 50.12 | 50.13 |
| rise / fall (ns) | 0.309 / 0.241 | 0.200 / 0.171 | 0.338 / 0.308 |
| power (mW) | 3.84 | 5.86 | 4.06 |
| dead time (ps) | 98.9 | 57.8 | 100.0 |
| crowbar / shoot-through (%) | 2.90 / 6e-9 | 3.81 / 6e-7 | 3.74 / 0.0043 |
| latch settling (ns) | 0.216 | 0.135 | 0.226 |
| a to ab skew (ps) / sag (mV) | 20.7 / 5.7 | 6.4 / 16.1 | 4.8 / 7.2 |
| loop period (ns) | 3.842 | 1.946 | 3.327 |
| ring start (ns) | 1.369 | 0.747 | 1.268 |
| count / count error | 208 / −0.25 | 411 / −0.19 | 241 / 0.55 |

- The fast cold crossing gives the shortest loop period, 1.946 ns (514 MHz), so the flow constrains the counter's clock at 1.946 ns or less; the plan's 1.25 ns counter clock lies beneath it.
- The dead time is smallest at the fast cold crossing, 57.8 ps on the falling OUT edge, 8 ps above the project row and the thinnest margin of any run so far (66.6 ps at sf_cold).
- The a to ab skew reaches 20.7 ps at the slow cold crossing, 0.7 ps over the plan's 20 ps budget; no row holds it.


### After the pulse repair and the power-down

`make -k -j3 crossings` again, with `pulses` and `exits` added, on the cells of commit f66d645 (the select's lockout, the latch's re-arm, the new detector and the logic's power cell; the later commits change benches only). Extracted core, other blocks on schematic, RTL in d_cosim. Every row that these benches feed was met at all three crossings; only the stretch delay of 1.2 ns is exceeded at the slow cold and fast hot low crossings, as before.

| Figure | ss −40 C, 1.08/3.0 V | ff −40 C, 1.32/3.6 V | ff 125 C, 1.08/3.0 V |
|---|---|---|---|
| propagation delay (ns) | 1.436 | 0.779 | 1.313 |
| duty (%) | 50.36 | 50.16 | 50.13 |
| rise / fall (ns) | 0.309 / 0.241 | 0.200 / 0.171 | 0.338 / 0.307 |
| power (mW) | 3.89 | 5.93 | 4.11 |
| dead time (ps) | 99.1 | 57.7 | 99.6 |
| crowbar / shoot-through (%) | 2.89 / 6e-9 | 3.80 / 7e-7 | 3.72 / 0.0043 |
| latch settling (ns) | 0.189 | 0.112 | 0.190 |
| a to ab skew (ps) / sag (mV) | 18.8 / 5.0 | 6.2 / 15.1 | 5.7 / 6.8 |
| loop period (ns) | 3.979 | 1.983 | 3.364 |
| ring start (ns) | 1.390 | 0.744 | 1.269 |
| count / count error | 201 / −0.04 | 404 / 0.60 | 238 / 0.19 |
| undriven after a pulse / after an exit (ns) | 0.183 / 0.148 | 0.152 / 0.071 | 0.233 / 0.141 |
| gate transit after a pulse / after an exit (ns) | 0.328 / 0.327 | 0.243 / 0.226 | 0.492 / 0.377 |
| pulse distortion (ps) | 67.7 | 17.2 | 26.6 |
| narrowest pulse passed in full (ns) | 0.2 | 0.5 | 1.0 |

The lockout adds about 37 ps to the fastest loop period (1.983 ns against 1.946 ns), which the counter's 1.25 ns clock still covers. The fast cold crossing keeps the thinnest dead time, 57.7 ps.

The ring's duty is about 44% at every corner: the two edge directions take about 0.35 ns different times around the loop, while the chain alone is within 60 ps. We have not traced it. One estimate: the down-shifter's first stage is an inverter on VDDL, so it switches when OUT is near 0.5 V, early in a rising OUT edge and late in a falling one, which on a 0.3 ns edge is worth about 0.25 ns. The period, and so the count, does not depend on it.

We checked the bench's step against accuracy once: a tt run with a 5 ps step cap gave a period of 3.06024 ns against 3.06095 ns with the 50 ps cap, about 0.06 count over the window.

We ran the crossings once more with every bench started from power-up (`make -k -j3 crossings` on the benches of commit afe5009, cells unchanged). Every row met again, with only the stretch delay exceeded as before. The figures moved by little: ring start 1.384, 0.742 and 1.267 ns, count error −0.037, 0.601 and 0.191, gate transit after a pulse 0.327, 0.243 and 0.521 ns (0.492 before, the runt at the lockout's pass-or-block width at the fast hot low crossing), pulse distortion 67.8, 17.3 and 27.0 ps, in the order of the table. The datasheet's table takes its crossing columns from this run.

### With clean OUT edges

`make -k -j3 crossings` with `slow` added, on the cells of commit 57a17ad (the RC lockout, the stronger holding side and the new core); extracted core, other blocks on schematic, RTL in d_cosim, beside other runs. Every row that these benches feed was met at all three crossings; the stretch delay of 1.2 ns is exceeded at the slow cold and fast hot low crossings, as before.

| Figure | ss −40 C, 1.08/3.0 V | ff −40 C, 1.32/3.6 V | ff 125 C, 1.08/3.0 V |
|---|---|---|---|
| propagation delay (ns) | 1.459 | 0.787 | 1.333 |
| duty (%) | 50.23 | 50.09 | 49.93 |
| dead time (ps) | 99.2 | 57.7 | 99.9 |
| loop period (ns) / count / count error | 4.063 / 197 / 0.12 | 2.018 / 396 / −0.36 | 3.429 / 234 / 0.72 |
| thresholds rising / falling (% of VDDL) | 65.5 / 36.0 | 59.3 / 46.9 | 60.5 / 48.9 |
| hysteresis (mV) / extra OUT edges | 318 / 0 | 164 / 0 | 126 / 0 |
| partial pulses / OUT dwell after a pulse (ns) | 0 / 0.310 | 0 / 0.200 | 0 / 0.342 |
| undriven after a pulse / after an exit (ns) | 0.170 / 0.155 | 0.075 / 0.075 | 0.169 / 0.168 |
| pulse distortion (ps) | 72.7 | 11.8 | 23.6 |
| toggling exits that move sel | 0 of 18 | 18 | 9 |

The fastest loop period is now 2.018 ns (496 MHz), longer than the 1.983 ns of the last crossing run, and the counter's 1.25 ns clock still covers it. At the slow cold crossing the exits' TEST_EN timing, made for the ring at tt, moves sel at none of the 18 toggling exits.

## Model

`model/spals.va` (module `spals_model`, ports IN, TEST_EN, OUT, LOOP_CLK, VDDL, VDDH, VSS; `make model` compiles it with OpenVAF to `build/model/spals.osdi`) is the macro from IN and TEST_EN to OUT and the loop. It uses no event functions. ngspice loads it with `osdi build/model/spals.osdi` in `.spiceinit` (the bench writes one into each run folder, after the kit's models) or with `pre_osdi` in the control block. Every internal state is a node that holds a share of its swing, high when it leads OUT high, and relaxes to its target through a first-order stage whose time constant is picked by the sign of the error, so each edge has its own.

- Each block is two stages: an inner one, which follows a tanh threshold of the block's input and carries the delay, and a last one, which follows a threshold of the inner one and carries the edge. One stage alone cannot do both, since its 50% delay is 0.32 of its 10–90% edge.
- The core carries its delay (about 0.5 ns) in three equal inner stages. Its latch regenerates and has settled well within half a ring period, while one inner stage of 0.6 to 0.7 ns still held a fifth of its swing when the next edge came, and so switched early.
- The test gate passes IN with TEST_EN low and the inverted loop with TEST_EN high; the loop inverter is one more stage. LOOP_CLK is TEST_EN and LOOP through two stages.
- The output pair is an inner stage and then separate pull-up and pull-down conductances into the real load on OUT, so a heavier load slows the model as it slows the transistors. Only these two draw supply current.
- The down-shifter trips when OUT passes `dnshift_threshold` × VDDL (0.51 at tt), read from a DC sweep of the down-shifter, so its delay follows the OUT edge it sees. Its time constants are fitted on the model's own OUT edge (see Fit).
- `delay_scale` multiplies every time constant and both output resistances, so the ring period scales with it; a `dnshift_threshold` above VDDH/VDDL leaves LOOP where it is and the ring dead. Both are instance parameters. The defaults are the tt fit below.

### Fit

The `model` bench (`python3 -m spals.model`) runs seven decks at each corner, each with the corner's header and cells (the drawn core extracted, the other blocks schematic) and one ngspice thread. Every block input comes from a 50 ohm source. The first deck uses 100 ps edges; the later ones ramp each input as the block before delivers it in an earlier deck, at its own time against the block's reference input.

| Deck | What it holds |
|---|---|
| blocks | test gate (LOOP following IN half a period later, as OUT does) into the input buffer; core into the bbm; down-shifter alone; DC sweep of the down-shifter |
| driven | input buffer into the core (SEL edges of the test gate); loop select with TEST_EN high (LOOP edges of the down-shifter); bbm into the output pair (four inputs at the core's times and edges) |
| output | output pair into 2 pF and the down-shifter (each gate at the bbm's time and edge); the down-shifter drives the test gate with TEST_EN high, as LOOP does in the ring, and is fitted here |
| transistor chain | the top `spals`, IN at 100 MHz from 50 ohm with 100 ps edges, OUT into 2 pF |
| model chain, records | the model under the same stimulus; PRBS-11 records of 2047 bits at 2.5 ns and 5 ns bits |
| transistor ring, model ring | the top and the model with IN low from 50 ohm, TEST_EN rising at 1 ns, OUT into 2 pF, for about twelve periods, each guessed as 2.7 times the chain's mean delay; the period is the mean over OUT's rising edges after the first two |

Each block's delay (50% to 50%) and output slew (10–90%) on each edge give its two time constants, solved by least squares against a Python copy of the model's equations driven by the block run's own input waveform; a miss above 1% fails the bench. The core's output is the later of x1 and xb2 for a rising OUT and x1 for a falling one; the bbm's is the arriving gate. The loop inverter is fitted on the LOOP to SEL delay behind the fitted select stages, and the output stage on its delay and edge into 2 pF. The down-shifter is fitted last, on the OUT edge of the fitted output stage (its Python copy driven by the same gate waveform), shifted so that its 50% time is the pair's: the model's resistive edge passes the 0.61 V trip level at another time against its 50% time than the pair's edge (fitted on the pair's edge, LOOP came 25 ps late after a rising OUT in the model's ring at tt), and the ring needs the delay from OUT's 50% level. No figure of the transistor chain or of the rings enters the fit. A corner takes about 2 minutes of one core, 21 s of it the transistor ring at tt.

### Results

One `signoff sim signoff/spals.toml model --corner C -j 1` run at each corner (core extracted, other blocks schematic with wire loads). Rise and fall are the OUT edges; the error is the model's delay against the transistor chain's.

| Corner | transistor rise / fall (ns) | model rise / fall (ns) | error rise / fall (%) | duty 100 MHz worst / mean (%) | duty 200 MHz worst / mean (%) |
|---|---|---|---|---|---|
| tt | 1.081 / 1.107 | 1.096 / 1.126 | +1.41 / +1.78 | 50.33 / 50.31 | 50.70 / 50.62 |
| ss_hot | 1.708 / 1.749 | 1.697 / 1.743 | −0.62 / −0.37 | 50.48 / 50.48 | 50.98 / 50.95 |
| ff_hot | 1.024 / 1.034 | 1.050 / 1.061 | +2.54 / +2.66 | 50.14 / 50.13 | 50.28 / 50.27 |
| sf_cold | 1.098 / 1.146 | 1.099 / 1.151 | +0.12 / +0.42 | 50.55 / 50.54 | 51.10 / 51.08 |
| fs_hot | 1.291 / 1.292 | 1.309 / 1.321 | +1.33 / +2.25 | 50.14 / 50.13 | 50.27 / 50.27 |

- The largest error is the falling OUT edge at ff_hot, 2.7%. Each block still starts from a full-swing straight ramp where the chain gives it a rounded edge, and the core still sees 100 ps edges on a and ab where the input buffer gives 40 to 55 ps; the core's falling edge is 20 ps slow for it at ff_hot.
- The worst single pulse at 200 MHz is 51.1% at sf_cold. With one inner stage in the core it was 53.3% at ss_hot: that stage (1.04 to 1.19 ns there) had not settled 2.5 ns after an edge, so an edge that followed a one-bit pulse came early. The records run on the model only.

### Ring

In the same runs, with TEST_EN high and IN low, the model's ring against the transistors':

| Corner | transistor ring (ns) | model ring (ns) | error (%) |
|---|---|---|---|
| tt | 2.856 | 2.869 | +0.46 |
| ss_hot | 4.565 | 4.497 | −1.49 |
| ff_hot | 2.600 | 2.612 | +0.46 |
| sf_cold | 3.031 | 3.005 | −0.86 |
| fs_hot | 3.259 | 3.256 | −0.08 |

The transistor ring agrees with the `testmode` periods (2.857 ns at tt, 4.566 ns at ss_hot). The bench prints the error's magnitude as `loop_period_error_pct`, and the row `model_loop_period` holds it to 5%.

The ring ran 6.3% fast at tt (2.676 ns) while the chain was within 2.6%. We traced it by the 50% times of every block output in both rings at tt against OUT's edge (scratch decks of the two rings with the internal nodes saved):

| Stage, after OUT rising / falling (ps) | transistors | model before | model now |
|---|---|---|---|
| OUT to LOOP | 107 / 403 | 99 / 379 | 107 / 391 |
| LOOP to SEL | 150 / 150 | 142 / 148 | 142 / 149 |
| SEL to the input buffer's output | 110 / 97 | 110 / 104 | 110 / 104 |
| core | 510 / 523 | 407 / 475 | 520 / 535 |
| bbm, to the arriving gate | 239 / 186 | 237 / 191 | 236 / 190 |
| output pair, to OUT | 188 / 193 | 184 / 200 | 185 / 200 |

- The core was 105 ps and 48 ps fast in the ring, though its block fit matched: its one inner stage (617 and 720 ps) still held about a fifth of its swing from the edge before, 1.15 ns earlier. The transistor core takes the same time in the ring as in the chain. Three equal inner stages of about 220 ps have settled by then.
- The down-shifter was fitted with 10 fF on LOOP, but in the top LOOP also drives the loop inverter and the clock gate; the output deck now loads it with the test gate. Then it was fitted on the pair's OUT edge, which passes the trip level at another time than the model's; it is now fitted on the model's own edge (see Fit).

### Attempts on the loop period

Attempt 0 is the model at its former defaults, the tt fit, in the scratch ring; each later one is one bench run at tt on top of the one before, the last at all five corners.

| Attempt | Change | Ring error | Cause of what was left |
|---|---|---|---|
| 0 | the fit before the rings | −6.3% at tt | the core fast in the ring; LOOP 24 ps early after a falling OUT |
| 1 | the down-shifter drives the test gate in the output deck | −3.6% at tt | the core 105 ps and 48 ps fast, from its unsettled inner stage |
| 2 | the core's delay over three equal inner stages | +2.2% at tt | LOOP 25 ps late after a rising OUT and 11 ps after a falling one: the down-shifter fitted on the pair's OUT edge |
| 3 | the down-shifter fitted on the model's OUT edge, placed at the pair's 50% time | +0.46% at tt, −1.49% at ss_hot | |

### Attempts on the delay error

Each attempt is one run at the corners named, as above.

| Attempt | Change | Worst error | Cause of what was left |
|---|---|---|---|
| 1 | every block from 100 ps sources; the bbm's four inputs from one source | −10.6% rise, +8.6% fall at tt | with its inputs together, ng's turn-on waited for pg through the interlock (350 ps against 234 ps in the chain); the output pair, fed 100 ps gate edges against about 290 ps in the chain, was 40 ps fast |
| 2 | each bbm input at the time the core delivers it | 5.6% at tt, 9.7% at ss_hot, both falling | the output pair still fed 100 ps gate edges |
| 3 | output gates ramp as the bbm delivers them | 5.2% at ss_hot, falling | the input buffer saw 100 ps SEL edges (42 ps fast at ss_hot), the bbm 100 ps x1 edges (68 ps fast on the falling OUT edge), and LOOP was held low, which leaves one of the select's parallel pull-ups off (23 ps slow) |
| 4 | LOOP follows IN; the input buffer and the bbm take the edges of the block before | 3.9% at ff_hot, 0.9% at ss_hot | both output gates moved together, so the n device still conducted while pg fell (output 24 ps slow on the rising edge at ff_hot) |
| 5 | each output gate at its own time against the arriving gate | 2.5% at ff_hot | the fit of the ring's blocks: the model's ring ran 10% fast at tt |
| 6 | the down-shifter fitted on the output pair's OUT edges, the loop select on the down-shifter's LOOP edges | 2.5% at ff_hot; ring 6.3% fast at tt | see Ring |

Attempt 6 changed no figure of the chain. The attempts on the loop period moved the chain's worst error to 2.7%, at ff_hot.

### Planted fault

`tests/faults/output_pullup_width.patch` types the output pair's p-channel device 18.6 um wide in place of 186 um. On a patched copy (`signoff sim signoff/spals.toml model --corner C` at each corner) the model follows the transistors to 0.6 to 3.6% and every corner runs to the end. The 100 MHz record's worst pulse reads 36.5% (ss_hot) to 44.1% (sf_cold), so `model_duty_100m` fails at all five corners; `model_tpd` fails at ss_hot (2.98 ns) and fs_hot (2.50 ns) only.

The first planted fault typed the lower device of pg's turn-on pair 2 um wide in place of 20 um. It failed `model_tpd` at ss_hot (2.662 ns), but at ff_hot and one more corner the output block's fit could not be formed (a gate edge that slow gives OUT a 720 ps edge with only 144 ps of delay, which a resistance switched into 2 pF cannot make), so the bench exited 1 there. CI's fault check counts a void run as no catch, and the fault was replaced by one that the model fits at every corner.

## Test logic and flow

The test logic is `spals_testctl` with one two-flop synchroniser module, `spals_synchroniser`, used twice: once for TEST_EN into REF_CLK and once for the window into `loop_clk`. Every flop is cleared by RST_N and by a low TEST_EN.

### Reset test

`rtl/tb/spals_testctl_reset_tb.sv` drives three copies of the logic from unknown inputs, as at power-on: one with both clocks stopped, one with both clocks running and cleared by RST_N, and one with the clocks running and cleared by TEST_EN alone. It flags every output (COUNT and DONE) that is unknown at any point after the clear, through a full count, and prints `unknown_outputs`. The `logic` bench runs it on the RTL and the `flow` bench on the routed netlist with the kit's cell Verilog.

### Logic bench

`python3 -m spals.logic` closes the ring on the compiled Verilog-A model with the RTL in d_cosim: REF_CLK at 10 MHz through 50 ohm, OUT into 2 pF, IN held low. Each sequence is its own deck, three run side by side, and each checks itself:

| Sequence | What must hold |
|---|---|
| typical | DONE rises once; COUNT within 1 of 800 ns over the loop period |
| repeated | three counts by toggling TEST_EN, no RST_N; each right, COUNT and DONE cleared between them |
| aborted | TEST_EN dropped inside the window: no DONE, outputs cleared; the next full count is right |
| dead | `dnshift_threshold` = 4, so OUT never trips the down-shifter: DONE rises and COUNT reads 0 |
| reset | RST_N low for 100 ns inside the window: no DONE, outputs cleared; the count after release is right |
| period_* | `delay_scale` set for loop periods of 1.5, 1.946, 4.566 and 6.0 ns; each count right |

The period of each count is measured from OUT in the same run, after the ring settles. The period targets are scaled from the typical run's own period, since `delay_scale` multiplies every time constant of the model. The range covers the fastest ring (1.946 ns, ff at −40 C) and the slowest corner (4.566 ns, ss_hot) with a step beyond each end. The bench prints `failures` and names each failed check on stderr; a simulation that does not run is a failure and voids the bench.

With the model at its rough defaults (2.452 ns at `delay_scale` 1), all sequences passed: `signoff sim signoff/spals.toml logic -j 1 --out build/logic_sim` gave failures 0 and unknown_outputs 0 in about 65 s. With the tt fit as defaults (ring 2.870 ns, count 279 of 278.78 expected), `signoff sim signoff/spals.toml logic -j 1 --out build/logic_check` gave the same. The planted fault `tests/faults/window_nine_cycles.patch` (window open for nine REF_CLK cycles) gave failures 10 on a patched copy: every count except the dead loop's.

### Flow

`make flow` runs the kit's stock OpenROAD flow from scratch under `build/flow` with `flow/spals_testctl/config.mk`. Its settings:

- CORNERS = slow fast with the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) libraries, SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN of 0.1 ns.
- CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, for the Liberty fanout limit of 8.
- Tracks of 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, and a global-routing layer adjustment of 0.3.
- Fill cells without decaps; no port buffers (see the idle current below); NUM_CORES 2.
- Nothing of the flow's `make lvs`, which fails as installed.

The constraints, in `constraint.sdc`: `loop_clk` at 1.25 ns, the plan's budget for the counter on the slow library, and REF_CLK at 100 ns. The 1.25 ns clock closed, so the 1.75 ns fallback was not needed. The false paths:

- From RST_N and TEST_EN: they clear every flop asynchronously. At the release every flop holds 0 with 0 at its input, except the enable synchroniser's first stage, which resolves the release itself.
- From REF_CLK to `loop_clk`: the only such path is the window into the window synchroniser's first stage.
- From `loop_clk` to COUNT: COUNT is held data. It settles within three `loop_clk` edges after the window closes and is read after DONE, one REF_CLK cycle (100 ns) later.

`python3 -m spals.flow` runs `make flow`, then times the final netlist with its parasitics in OpenSTA at each library alone, with propagated clocks and a derate of 1.05 late and 0.95 early. From `signoff sim signoff/spals.toml flow -j 1 --out build/flow_sim` (about 95 s, 49 s of it the flow):

| Figure | Slow | Fast | Row |
|---|---|---|---|
| setup slack (ns) | 0.0307 | 0.7463 | 0.0307 |
| hold slack (ns) | 0.2743 | 0.1152 | 0.1152 |
| route violations | | | 0 |
| unknown outputs of the routed netlist | | | 0 |
| netlist drift (cells) | | | 0 |

The worst setup path is the counter's high section (`count_high[0]` to `count_high[4]`, 6-bit increment under the carry) at the slow library; it meets 1.25 ns by 31 ps after the derate. The routed block has 73 cells, 21 of them flops, in a 104.5 um square die, most of which is the stock flow's 17.5 um core margin for its power rings.

### Logic in idle

d_cosim draws no supply current, so `idle` now takes the logic as the kit's transistor-level cells: `cells/spals_testctl_netlist.sp` is generated from the flow's final netlist by `make logic-netlist` (`python3 -m spals.netlist`), and the configuration includes the kit's cell SPICE from `$PDK_ROOT`. The `flow` bench counts the cells by type in the fresh netlist against this file, so a changed flow shows as drift.

| idle at ff_hot (`signoff sim signoff/spals.toml idle --corner ff_hot`) | Static current (uA) |
|---|---|
| logic in d_cosim, no current | 2.286 |
| logic as cells, with the flow's port buffers (87 cells) | 5.157 |
| logic as cells, without port buffers (73 cells) | 4.906 |

The logic leaks about 2.6 uA at ff_hot, more than the rest of the macro. With port buffers the static-current row (at most 5 uA) missed by 0.16 uA, so the flow leaves the ports unbuffered; the row now holds by 94 nA.

## Static current and the logic's power-down

The test logic now sits on its own rail, VDDL_LOGIC, behind a header in the always-on cell `spals_power`, and is off whenever TEST_EN is low. TEST_EN low already clears the logic, so it holds nothing that the power-down loses. The flow's port buffers are back (the "Flow" settings above still list them off; `config.mk` no longer sets DONT_BUFFER_PORTS).

### The always-on cell

`cells/spals_power.sp` holds the header, its driver, the rail's decoupling, a rail sense, a delay stage and the output clamps, all on VDDL.

| Pin | Direction | Function |
|---|---|---|
| TEST_EN | input | turns the header on at once; resets the sense and the delay in one gate when it falls |
| LOGIC_EN | output | delayed enable: the logic's TEST_EN input (so its own clear holds) and the loop clock gate of the test gate |
| VDDL_LOGIC | output | the logic's switched rail |
| COUNT0 to COUNT9, DONE | clamp | held at 0 while LOGIC_EN is low |
| VDDL, VSS | supply | |

| Device | Size | Why |
|---|---|---|
| header | sg13_hv p-channel, 200/0.45 um in 20 fingers | 123 ohm at ss_hot, 22 nA off at ff_hot (table below) |
| header driver | sg13_lv n 3 / p 2 um | turns the header on in about 0.3 ns at tt; turn-off is not timed |
| rail decoupling | sg13_lv n-channel, 40/5 um in 8 fingers, about 2 pF | halves the rail's sag on the counter's clock edges (below) |
| rail sense | NAND of TEST_EN and the rail: p 0.5 and 1 um, n 0.5/1 um on the rail, 0.5 um on TEST_EN | the long device on the rail raises the threshold |
| delay stage | p 0.3/2 um pull-up, n 1 um pull-down, 2/2 um gate load (about 50 fF) | rises slowly, falls in one gate |
| output inverters | n 1 / p 2 um, twice | drive the clamps' gates (about 60 fF), the logic's enable input and the clock gate |
| clamps | 11 sg13_lv n-channel, 2/0.13 um | hold each output against a port buffer on a rising rail |

We took the header from the thick-oxide family because it leaks two orders less for the same conduction. Single devices, 1 um wide, `op` at each corner:

| Device | off current at ff_hot, Vds = 1.32 V (nA) | on current at ss_hot, Vds = 20 mV (uA) |
|---|---|---|
| sg13_lv p, L 0.13 um | 14.9 | 7.05 |
| sg13_lv p, L 0.3 um | 2.28 | 3.24 |
| sg13_hv p, L 0.45 um | 0.112 | 0.81 |

For 123 ohm at ss_hot the thin-oxide device at L 0.13 um would be 23 um wide and leak 0.35 uA at ff_hot; the thick-oxide one leaks 22 nA at 200 um.

### Sequence and the choice of a delayed enable

When TEST_EN rises, the select takes the loop at once, so the ring starts as before. The header turns on and the rail rises; once the rail passes the sense's threshold, the delay stage charges and LOGIC_EN rises. Only then are the logic's clear released, the clamps opened and the loop clock passed. When TEST_EN falls, the sense resets through its TEST_EN input and LOGIC_EN falls four gates later (0.44 ns at tt and 0.65 ns at ss_hot, in a scratch deck of the cell and the logic as cells without the ring), while the rail still holds its charge, so the logic is cleared on a live rail: 3.3 pF against the logic's 2.9 uA at ff_hot sags about 1 mV a nanosecond.

We chose one delayed enable into the logic's own TEST_EN input over a separate clear and clamps. The RTL, its reset test and every bench that runs it stay as they are: the logic's clear is still `rst_n & test_en`, only its `test_en` now arrives when the rail is up, and the same signal orders the clear, the clamps and the loop clock, so they cannot release out of step. The logic's AND gate and clear buffers sit on the switched rail, but their input is held low from the always-on side, so they drive the clear as soon as the rail can drive anything.

The enable's timing, from the `wake` runs below (TEST_EN 50% to LOGIC_EN 50%, and to the rail at 99% of VDDL):

| Corner | rail at 99% (ns) | LOGIC_EN (ns) | rail at LOGIC_EN |
|---|---|---|---|
| tt | 2.98 | 6.97 | 100.0% |
| ss_hot | 4.54 | 11.09 | 100.0% |

In `testmode` the first REF_CLK edge comes 30 ns after TEST_EN, so the enable synchroniser still takes the enable on that edge and DONE rises at 1250 ns as before. The Verilog-A model's LOOP_CLK still follows TEST_EN at once; it does not carry the enable's delay, which the logic bench's counts do not depend on (the window opens three REF_CLK cycles after the enable at the earliest).

### The rail while counting

Scratch decks of the logic as kit cells on the cell, fed a loop clock from an ideal source and REF_CLK at 100 MHz to open the window early, at the fastest ring (ff, −40 C, 1.32 V, 1.946 ns) and at ss_hot (4.566 ns). On an ideal supply the logic draws 0.29 mA on average at the fastest ring, peaks of 3.35 mA and 0.56 pC a loop cycle.

| Rail | lowest / mean, fastest ring (V) | lowest / mean, ss_hot (V) | count against loop edges in the window |
|---|---|---|---|
| header and the logic's own capacitance, about 1.2 pF | 1.185 / 1.299 | 0.989 / 1.066 | 41 of 41, 17 of 17 |
| with 2 pF of decoupling | 1.245 / 1.302 | 1.021 / 1.066 | 41 of 41, 17 of 17 |

Both counted right; we kept the decoupling for the margin, since the counter's setup slack on the slow library is 26 ps. The rail's inrush when TEST_EN rises is 3.9 pC from VDDL, with a peak of 2.3 mA at tt.

### Static current

One `signoff sim signoff/spals.toml idle --corner ff_hot` run each, core extracted, other blocks on schematic, logic as the kit's cells from the flow's netlist:

| Configuration | IN low (uA) | IN high (uA) | istatic (uA) |
|---|---|---|---|
| logic on VDDL, no port buffers (commit 2a6d4cc, before the change) | 4.803 | 4.906 | 4.906 |
| logic powered down, port buffers back | 2.271 | 2.377 | 2.377 |
| logic in d_cosim, drawing nothing (the "Logic in idle" table above) | | | 2.286 |

An operating point of the cell and the logic alone at ff_hot, TEST_EN low, gives 81 nA from VDDL with the rail at 1.9 mV, against 2.87 uA for the 87-cell logic with port buffers straight on VDDL. The logic's share of the budget, what the header, the cell and the powered-down logic leave, is therefore about 0.09 uA of 1.5 uA; the rest is analog, about 1.48 uA of it the VDDL-loss detector on VDDH.

Over 30 fixed-seed samples at ff_hot, row `static_current_mismatch` (`signoff sim signoff/spals.toml idle --corner ff_hot --samples 30 -j 2 --out build/<name>`):

| Attempt | Deck | Samples measured | istatic (uA) | Worst against the 4.0 uA budget |
|---|---|---|---|---|
| 1 | no start-state guess | 29 of 30 | 2.313 to 2.435 | sample 24 void: its operating point failed with every node NaN |
| 2 | `.nodeset` on the latch (x high, as in `chain`) and the logic's rail (0) | 30 of 30 | 2.313 to 2.435, sigma 0.034 | sample 28, 2.435 uA, 1.565 uA to spare |

Sample 24 gives 2.342 uA once it converges, with either guess alone or both. The run took 3.4 minutes on two cores, about 13 s of CPU a sample.

With the VDDL-loss detector of "Narrow pulses" in place, the CI run of commit 6f5a7ab gives 1.562 uA at ff_hot, and 1.483 to 1.652 uA over the 30 samples of `static_current_mismatch`, 2.35 uA under the 4.0 uA budget.

### A shorter idle transient

The idle deck ran 300 ns with a 50 ps step cap, over a minute of CPU a run with the logic as cells. It now holds IN low for 20 ns and high for 120 ns with a 0.5 ns step cap, and averages each state from its middle to 90% of its length as before. The low state starts from the operating point and is flat from the first step. After IN rises the VDDL current settles within 36 ns, but the VDDH current decays for about 100 ns:

| After IN rises (ns) | 10 | 20 | 36 | 60 | 100 | 140 |
|---|---|---|---|---|---|---|
| VDDH current (uA) | 1.589 | 1.523 | 1.496 | 1.484 | 1.477 | 1.475 |

A first cut with 40 ns states read the high state 21 nA high for that reason. The comparison at ff_hot, on the design with 0.5 um clamps (the run folder's deck, rerun with the longer states and step): 300 ns with 50 ps gave 2.2636 and 2.3670 uA, the 140 ns deck 2.2636 and 2.3694 uA. A run takes 15 s of CPU, against 99 s for the 300 ns deck.

### Wake bench

`benches/wake.sp` runs the top `spals` with the logic as the kit's cells from the flow's netlist, at tt and ss_hot. Every flop starts at 1 by `.ic` (its slave and master pairs and output stage), with the rail at 0; RST_N is high, IN low, TEST_EN rises at 1 ns through 50 ohm and REF_CLK at 50 MHz rises from 20 ns, so the ring runs and the window opens on the fourth REF_CLK edge after LOGIC_EN, at 80 ns. The faster reference only leaves the rail less time to settle than the tester's 10 MHz does. `python3 -m spals.wake` takes each flop's register from its instance name in `cells/spals_testctl_netlist.sp` and prints `flops_not_cleared`: the flops above 10% of VDDL 1 ns before the REF_CLK edge that opens the window, of those that the RTL holds at 0 then. By the RTL only the enable synchroniser's two stages and phase bit 0 are 1 at that instant; the other 18 of the 21 flops must be 0. The measurement fails when a flop did not start at 1, when a register of the netlist is not one it knows, when the window opens on another REF_CLK edge than the fourth, or when a flop that must be 1 is not. It also prints the enable's timing, the loop clock edges before LOGIC_EN and the highest COUNT or DONE pin before the window opens.

`signoff sim signoff/spals.toml wake --corner tt,ss_hot -j 2 --out build/wake_fast`, REF_CLK at 50 MHz:

| Figure | tt | ss_hot |
|---|---|---|
| flops_not_cleared | 0 | 0 |
| loop clock edges before LOGIC_EN | 0 | 0 |
| highest COUNT or DONE pin before the window (% of VDDL) | 3.4 | 3.4 |
| CPU time (min) | 4.1 | 2.6 |

The bench can see the fault it guards against: in a scratch copy of the tt deck with the logic's enable and the clock gate on TEST_EN, the rail powered by TEST_EN as now, 14 of the 21 flops (DONE, the window, its synchroniser and the enable synchroniser among them) sat at 1 at 40 ns, where the real cell leaves none. The first cut ran REF_CLK at 10 MHz from 50 ns, so the window opened at 350 ns and a run took 19.0 minutes of CPU at tt and 10.8 at ss_hot (`build/wake_final`), with the same figures; the ring and the counting logic run all along, so the bench now opens the window at 80 ns.

### Failures met

- The first delay stage (a 0.3/4 um pull-up into 0.2 pF) raised LOGIC_EN 33 ns after TEST_EN at tt, after `testmode`'s first REF_CLK edge. At 0.3/2 um into 50 fF it takes 6.5 ns at tt.
- The first wake run stopped at the operating point with every node NaN: the preset nodes at VDDL fed a floating, unpowered rail. Holding the rail at 0 by `.ic` lets the operating point converge.
- The preset drains into the dead rail within 3 ns (each Q from 1.2 to about 0.25 V, the rail to 0.24 V), so TEST_EN rises at 1 ns, while the nodes still lean toward 1.
- With 0.5 um clamps the port buffers lifted COUNT and DONE to 18% of VDDL at tt and 20% at ss_hot about 3 ns into the rail's rise, before the flops' clear had taken hold. At 2 um they stay under 3.4% at both corners.
- `python3 -m spals.netlist` ignored `assign` statements. The netlist that the flow wrote without port buffers joined five flop outputs to COUNT0, COUNT1 and COUNT4 to COUNT6 by assign, so the committed SPICE left those five pins unconnected; a scratch count read 8 for 41 loop edges until we read the flops themselves. The generator now joins assigned nets and refuses a constant or a port-to-port assign. With port buffers the flow writes no assign, and the regenerated netlist has all 87 cells.

### Runs after the change

One run each at tt unless named, on this design:

| Bench | Command | Figures |
|---|---|---|
| testmode | `signoff sim signoff/spals.toml testmode --corner tt --samples 0 -j 1` | loop start 1.073 ns, count 280, count error −0.045, as before |
| logic | `signoff sim signoff/spals.toml logic -j 1` | failures 0, unknown outputs 0 |
| flow | `make flow logic-netlist`, then `signoff sim signoff/spals.toml flow -j 1` | setup slack 0.0259 ns, hold slack 0.1231 ns, route violations 0, unknown outputs 0, drift 0 |
| model | `signoff sim signoff/spals.toml model --corner tt -j 1` | delay error 1.78%, loop period error 0.47%, model tpd 1.126 ns |
| chain, powerup | `signoff sim signoff/spals.toml chain --corner tt --samples 0 -j 1`, the same for powerup | every figure equal to a run of the commit before the change |
| idle | above | 2.377 uA at ff_hot |
| wake | above | 0 flops at tt and ss_hot |

With the port buffers the setup slack fell from 31 ps to 26 ps at the slow library; the worst path is still the counter's high section (`count_high[0]` to `count_high[4]`). We did not run `testmode`, `chain`, `powerup` or `model` at the other corners, nor the crossings; the power cell is not drawn.

## Datasheet and set-up

### Test-mode supply current

`benches/testcurrent.sp` runs the top with TEST_EN high, IN low and the logic counting as the kit's cells from the flow's netlist, and `python3 -m spals.testcurrent` averages each supply over whole ring periods from 80 to 190 ns, after the window has opened. REF_CLK's first edges come 20 ns apart, so the window opens at 70 ns. It is outside CI (`make testcurrent`, at tt and at the fast cold crossing), since a run takes about 10 minutes of one core at tt and 17 at the crossing.

### Failures met

- The first testcurrent deck ran 430 ns and was stopped at the fast cold crossing by signoff's 30-minute limit for a run. The deck now opens the window early and runs 190 ns, and the bench sets `minutes = 60`.
- The first testcurrent runs were started without build/venv on the PATH, so every post script stopped on a missing scipy and the runs gave nothing: the hazard of a fresh clone. The Makefile now makes the venv and puts it first on the PATH of every recipe, so `make` and `make test` work from a fresh clone with an empty HOME.
- Probing COUNT0 in the testcurrent deck read a constant: the kit-cell netlist of that time left COUNT0, COUNT1 and COUNT4 to COUNT6 unconnected (see the netlist generator's `assign` failure above). The deck probes COUNT2.

## Sign-off runs

### Operating points of three mismatch samples

The first whole sign-off run of this design (a fresh clone of commit 5f9b7e8) voided three mismatch runs: `chain` at sf_cold samples 19 and 20, and `pulses` at tt sample 14. ngspice's operating point failed after gmin and source stepping, every node NaN. The logic's switched rail is held only by the header's leakage and the gates that it feeds while TEST_EN is low, so it has no well-defined DC path; in the failing decks it settled at 0.20 to 0.25 V once it converged. A start-state guess of 0 for the rail and for LOGIC_EN made the operating point of both saved failing decks converge in 0.8 s (20 s and a failure without it). Every bench that holds the top now carries that guess.

That was not enough. The next run (commit 72e304f) voided `chain` at sf_cold sample 26, and with guesses for the select and its lockout added, the run of commit 6f5a7ab voided sample 27. On the saved decks of those samples and of all 60 tt and sf_cold samples, operating points alone (about 1 s each when they converge, 20 s when they fail):

| Attempt | Change to the decks or cells | Samples whose operating point failed |
|---|---|---|
| 1 | guesses for the rail and LOGIC_EN | sf_cold 26 in CI (19, 20 and tt pulses 14 were cured) |
| 2 | and for sel and the lockout's hold | sf_cold 27 in CI |
| 3 | and for a, ab, x1, xb2, ng, pg, OUT and LOOP | sf_cold 26 of 60 |
| 4 | as 3, with `rshunt` of 1e12 ohm | sf_cold 22 of 60 |
| 4a | as 2, with `gminsteps` and `srcsteps` of 100, on sample 27 alone | sample 27 still failed |
| 5 | as 3, with a 0.5 um discharge device on the rail, gated while TEST_EN is low | sf_cold 13 and 28 of 60 |

Each change moved the failure to another sf_cold sample, so the cause is not the floating rail alone; we did not find it. A failed operating point is never taken as a pass: signoff voids the run, and the row reads unmeasured. The benches now need no operating point at all (next section), and every sample runs.

### Start from power-up

Every bench that holds the top now starts from its own power-up under `tran ... uic`, so ngspice never looks for an operating point. `benches/supplies.inc` ramps VDDH from 0 to its corner value by 0.3 ns, then VDDL from 0.3 to 0.8 ns, as the `powerup` bench orders them. A VDDL-domain input that rests high (RST_N, or IN in `pulse_one` with a negative pulse) ramps with VDDL, and one that rests low stays at 0. The `.nodeset` guesses are gone from every deck. The only `.ic` left is in `wake`, whose flop presets are the adversarial start that its row judges.

We chose the settling time from the waveforms at tt and sf_cold. At tt the latch, sel, the lockout's hold, the detector node, ng, pg and OUT had settled by 1.5 ns. At sf_cold hold and x took until about 2 ns, and x overshoots VDDH after the power-up flip (3.70 V at 2 ns at sf_cold, 3.06 V at 3 ns at ss_hot) and relaxes through the weak latch p-channel device, as after any flip. The first stimulus event of `chain`, `pulses`, `pulse_one` and the core's bench therefore moved from 2 or 3 ns to 4 ns or later. `exits` and `testmode` needed no move (RST_N rests low until 5 ns, TEST_EN rises at 8 and 20 ns).

Each measurement script checks the start state before it measures. `spals.edges.start_state` requires every node it is given to lie within 5% of its supply of its resting level over the 0.5 ns that end 0.1 ns before the first stimulus, and otherwise fails the run with the node, its value and the time. `chain` checks VDDL, VDDH, sel, x, xb, ng, pg and OUT, `pulses`, `pulse_one` and `exits` check the supplies, ng, pg and OUT, `idle` and the core's bench their saved nodes, the model bench's chain and ring decks OUT, and `testmode` the supplies and OUT before TEST_EN. So every run of CI, on every corner and sample, shows that it started where its measurement expects; a run that did not is void, never a pass. `pulses` and `exits` judge the undriven time and the gate transit from that quiet window on, since ng and pg spend 0.99 to 1.54 ns between 10% and 90% while the supplies ramp.

Figures before and after, from `signoff sim signoff/spals.toml` on the schematic with the extracted core (committed decks against the power-up decks, same machine):

| Figure | tt, before → after | Worst corner, before → after |
|---|---|---|
| chain tpd_ns | 1.1223 → 1.1223 | ss_hot 1.7803 → 1.7803 |
| chain duty_pct | 50.304 → 50.305 | ss_hot 50.372 → 50.373 |
| chain dead_time_ps | 81.333 → 81.329 | sf_cold 56.388 → 56.269 |
| chain crowbar_pct | 3.3862 → 3.3864 | ff_hot 4.0163 → 4.0164 |
| idle istatic_ua | 0.26653 → 0.26698 | ff_hot 1.5620 → 1.5619 |
| powerup ramp_out_pct | 1.0166 → 1.0159 | ss_hot 1.1276 → 1.1272 |
| pulses undriven_ns | 0.19598 → 0.19589 | fs_hot 0.41504 → 0.41508 |
| pulses gate_transit_ns | 0.40097 → 0.40122 | ss_hot 0.65888 → 0.65925 |
| pulses pulse_distortion_ps | 41.079 → 41.392 | ss_hot 135.49 → 136.01 |
| exits undriven_ns | 0.12151 → 0.11962 | ss_hot 0.20511 → 0.20248 |
| exits gate_transit_ns | 0.57576 → 0.59655 | tt is the worst corner |
| pulse_one long_swing_pct | 106.01 → 106.01 | ss_hot 105.72 → 105.72 |
| testmode count_error | 0.20377 → 0.20312 | ss_hot −0.86688 → −0.86738 |
| testmode start_ns | 1.0741 → 1.0709 | ss_hot 1.7196 → 1.7163 |

The moves above 1 ps have causes that we traced:

- The exits' gate transit at tt grew by 21 ps. Exit 7 lowers TEST_EN 694 ps after an OUT crossing, where the lockout decides between passing and blocking, so a few ps of phase move the transit. The row allows 1 ns.
- The first flip after the start differs by 2 to 4 ps in `exits` and `pulse_one`: the assist node axb floats between its two devices while x is high, at 0.87 V from the operating point and 1.13 V after the power-up at tt. Later edges agree.
- `idle` at the corners without a row moved by 0.2 to 0.8%, because the logic's switched rail keeps charge from the ramp where its leakage is small; at ff_hot, the row's corner, it moved by 0.006%.

Every mismatch sample now runs. Runs of the final decks, 30 fixed-seed samples each:

| Run | Row | Worst |
|---|---|---|
| chain, sf_cold | function_mismatch_sf_cold | 100% on every sample |
| | dead_time_mismatch_sf_cold | 53.91 ps, sample 27 |
| chain, tt | duty_mismatch | 50.43%, sample 23 |
| | dead_time_mismatch | 80.16 ps, sample 24 |
| | crowbar_mismatch | 3.42%, sample 4 |
| idle, ff_hot | static_current_mismatch | 1.652 uA, sample 2 |
| pulses, tt | undriven_mismatch | 0.210 ns, sample 12 |
| | gate_transit_mismatch | 0.441 ns, sample 2 |
| | pulse_distortion_mismatch | 54.08 ps, sample 23 |

Sample 27 at sf_cold, whose operating point failed in every earlier form of the deck, runs in 30 s and gives the worst dead time of its corner.

#### Failures met

- Gate transits during the ramp broke `gate_transit` at four corners on the first trial. `pulses` and `exits` now judge from the quiet window before the first stimulus.
- The idle bench's low state read 9% low at ff_hot with IN rising at 200 ns: the logic's rail takes 0.08 to 0.18 V during the VDDL ramp (LOGIC_EN reaches 0.43 to 0.83 V while VDDL rises) and leaks it away over 0.3 us at ff_hot and 0.5 us at ss_hot and fs_hot, with the supply currents. IN now rises at 1 us and the low state is averaged from 0.5 us.
- The wake bench's preset check failed under `uic` ("carry starts at 0.49 V"), because the presets share charge with the dead rail from the first time point. The preset is now judged at TEST_EN's rise against the rail, and COUNT's peak from TEST_EN on, since COUNT glitches to 17% of VDDL during the VDDL ramp.
- `make pulses` read OUT at 0 V during the power-up of a negative pulse as a full swing. `spals.pulse_sweep` now judges from the pulse.
- At the end of the VDDL ramp LOGIC_EN passes VDDL/2 for 0.13 to 0.17 ns while the rail sits at 0.12 to 0.18 V (testmode runs at tt, sf_cold and ss_hot). The logic is unpowered and LOOP is low then, so nothing is clocked or counted, and RST_N is low in the bench. We have not traced the cause in the power cell.

### Step caps

`tran 5p` caps ngspice's step at 5 ps. Each bench was tried with coarser caps against every figure it prints, at all five corners, since caps that passed at tt and the slowest corner failed at others (5 ns on `powerup`, 50 ps on `pulse_one`, 3 ns on `idle`). We kept the coarsest cap that moves no figure by more than 1 ps, or 0.1% of its value for a figure in %, mW, mV or uA.

| Bench | Trials | Kept |
|---|---|---|
| chain | 10, 20 and 50 ps cut its CPU from 32 s to 21, 19.5 and 16 s at tt, and move every time figure by 0.73 ps at most, but sag_mv by 0.17 to 0.18% and shoot_pct by up to 0.35% | 5 ps |
| exits | 10 to 50 ps move gate_transit by −292 ps at tt (the runt of exit 7) | 5 ps |
| pulses | 100 ps moves no figure by more than 0.5 ps at any corner | 100 ps |
| pulse_one | 50 ps moves gate_transit by 1.02 ps at fs_hot; 20 ps by at most 0.67 ps | 20 ps |
| core (drawn core's bench) | 10 to 200 ps move no figure by more than 0.16 ps | 200 ps |
| idle | 2 ns moves no current by more than 0.074%, 3 ns by 0.124% at ss_hot | 2 ns |
| powerup | 3 ns moves no figure by more than 0.098%, 5 ns by 0.126% at fs_hot | 3 ns |
| wake | 200 ps gives the same waveform: the step never reaches 100 ps | 100 ps |
| testmode | only 0.1 to 0.2% of steps reach 50 ps, so 200 ps saves nothing | 50 ps |

### The cost of testmode

`testmode` runs the ring for 800 ns of counting and more than half of CI's CPU went to it. Its trials at ss_hot, each the power-up deck with one change (`signoff sim ... testmode -j 1`, schematic with the extracted core, the RTL in d_cosim):

| Trial | Change | Loop period (ns) | count | count_error | CPU (s) |
|---|---|---|---|---|---|
| B | power-up start only | 4.6820 | 170 | −0.86716 | 391 |
| T4 | REF_CLK's 13th edge, which raises DONE, 30 ns after the window closes in place of 100 ns | 4.6820 | 170 | −0.86743 | 350 |
| T6 | T4 and a 200 ps step cap | 4.6820 | 170 | −0.86746 | 389 |
| T3 | T4 and KLU | 4.6820 | 170 | −0.86745 | 343 |
| T5 | T4 and reltol 2e-4 | 4.6827 | 170 | −0.84068 | 283 |
| T2 | T4 and reltol 3e-4 | 4.6833 | 170 | −0.82115 | 251 |
| T1 | T4 and reltol 1e-3 | 4.6856 | 171 | 0.26491 | 176 |
| S | window opened 250 ns earlier by faster first REF_CLK edges | 4.6819 | 171 | 0.13114 | 269 |

We kept T4. The count is the number of loop edges inside the window, and `count_error` is that count less 800 ns over the period, so a change of the period is multiplied by 170 to 306 counts: reltol 2e-4 moved the period by only 0.015% but `count_error` by 0.027. Opening the window earlier keeps the period (−0.003%) but moves the window against the ring's phase, which moved the count by +1 at ss_hot and −1 at sf_cold (254, −0.78). The margin of −0.87 at ss_hot is therefore the place of the deck's window against the ring, not a property of the counter; a count within ±1 of the period's is what the logic guarantees. The window stays 330 ns after TEST_EN. The count settles within three loop periods of the window's close (14 ns at ss_hot), so DONE's edge 30 ns after it reads the same count.

Final deck against the committed one, each run alone on a core beside other runs:

| Corner | Period (ns) | start_ns, before → after | count | count_error, before → after | CPU (s), before → after |
|---|---|---|---|---|---|
| tt | 2.9219 | 1.0741 → 1.0709 | 274 | 0.20377 → 0.20312 | 722 → 665 |
| ss_hot | 4.6820 | 1.7196 → 1.7163 | 170 | −0.86688 → −0.86738 | 422 → 358 |
| ff_hot | 2.6170 → 2.6169 | 1.0032 → 1.0023 | 306 | 0.30046 → 0.29936 | 665 → 584 |
| sf_cold | 3.1400 | 1.1148 → 1.1118 | 255 | 0.22190 → 0.22158 | 723 → 670 |
| fs_hot | 3.2731 | 1.2654 → 1.2633 | 244 | −0.41536 → −0.41640 | 544 → 522 |

The user time of one run varies by about ±10% with the machine's load, so the committed deck measured 722 s at tt here against 1021 s in the run that the last review quotes.

### CPU budget

Each bench's CPU time at its slowest corner is the user time of `signoff sim signoff/spals.toml BENCH --corner CORNER --samples 0 -j 1` with the final deck, from the trials above; `logic` and `flow` run once. CI's runs count the corners, the mismatch samples and the planted faults that rerun the bench.

| Bench | Slowest corner | CPU (s) | Runs in CI | CPU in CI (s) | Change for clean edges |
|---|---|---|---|---|---|
| testmode | sf_cold | 869 (was 670) | 5 corners | about 3,700 (was 2,799) | the RC lockout's timers run on every ring edge |
| chain | tt | 18.5 (was 32) | 5 corners, 30 tt and 30 sf_cold samples, 5 of the assist fault | 1,295 (was 2,240) | 34 ns run in place of 74 ns |
| pulses_samples | tt | 38.2 | 30 tt samples | 1,145 | new: the samples' short deck |
| model | tt | 107 (was 104) | 5 corners, 5 of the output pull-up fault | 1,070 | none |
| exits | sf_cold | 172 (was 47) | 5 corners | 860 (was 237) | 18 exits with IN toggling |
| idle | sf_cold | 25.9 (was 23) | ff_hot, 30 ff_hot samples | 803 | none |
| wake | tt | 302 | tt and ss_hot | 604 | none |
| pulses | sf_cold | 66.9 (was 38) | 5 corners | 335 (was 1,344 with the samples) | lone pulses, 1 ns step cap; samples moved to pulses_samples |
| logic | one run | 78 | 1, and 1 of the window fault | 156 | none |
| slow | sf_cold | 22.0 | 5 corners | 110 | new |
| pulse_one | sf_cold | about 6 | 5 corners, 5 of the lockout fault | 60 | none |
| slow_one | fs_hot | 5.6 | 5 corners, 5 of the hysteresis fault | 56 | new |
| flow | one run | 41 | 1 | 41 | none |
| powerup | sf_cold | about 7.5 | 5 corners | 38 | none |
| core (drawn core's configuration) | fs_hot | 4.7 | 5 corners | 24 | none |
| core's extraction, DRC, LVS, rules and tie fault | | | 1 each | about 30 | none |
| Total | | | | about 10,300 (was 9,320) | |

The lines for chain, pulses, pulses_samples, exits, idle, slow, slow_one and model come from eight runs side by side on the eight cores of this machine at commit 04a7091 (`/usr/bin/time signoff sim ... -j 1`, user time, so about ±10%); testmode's from one run at sf_cold beside other runs; pulse_one and powerup are scaled by the 22% that `pulses` grew with the RC lockout on an idle machine (54.6 to 66.8 s at tt). The shorter chain run pays for part of the new work: the 34 ns run has six IN edges, three of them measured, and gave every figure of the 44 ns run within 0.8 ps and 0.1% at the five corners, as 44 ns did against 74 ns. The RC lockout costs about 1,500 CPU-s over CI (a fifth to a third more on every bench that holds the select), which takes the table past the 10,000 CPU-s aimed at; see "CI time" for the measured run.

At the packing that signoff reaches on 8 cores (about 7.5 busy on average) the total is about 23 minutes, and on two cores about 86 minutes, inside the 120 minutes that a CI run may take. The longest single run, `testmode` at sf_cold, sets the floor of CI's time on 8 cores.

### Time-outs

signoff stops a bench's run after 30 minutes unless the bench sets `minutes`. A loaded machine stretched `testmode` by 1.7 times its CPU and more at sf_cold, so each bench's time-out is at least three times its CPU at its slowest corner:

| Bench | CPU at its slowest corner (s) | Time-out | Ratio |
|---|---|---|---|
| testmode | 869 (670 before the RC lockout) | `minutes = 50` (was 45) | 3.5 |
| testcurrent (outside CI) | about 1,000 at the fast cold crossing | `minutes = 60` | 3.6 |
| wake | 302 | 30 minutes | 6.0 |
| model | 104 | 30 minutes | 17 |
| exits | 172 | 30 minutes | 10 |
| every other bench | under 110 | 30 minutes | over 16 |

### CI time

The first whole sign-off run (commit 5f9b7e8) took 1793 s, over the 30 minutes that CI aims at, and it shared the machine with other simulations. signoff starts the benches in the order of their rows, so the two long `wake` runs started last, 1089 s into the run, and left most cores idle until 1387 s; the core's configuration ran only after the macro's. The wake and idle-sample rows now come first among the project's rows, and `make signoff` runs the two configurations side by side.

The CI run of commit afe5009 (`.ci/run` in a fresh clone with an empty HOME, alone on this 8-core machine) took 1393 s: about 70 s for the venv, the tests, the core's GDS and the model, then the macro's sign-off (1017 s of rows and 308 s of faults) beside the core's. Its `testmode` runs took 6.4 minutes of wall time at ss_hot and 10.8 to 11.2 minutes at tt, ff_hot and sf_cold, all started in the first minute of the sign-off, so the longest of them ended about 12 minutes in and the mismatch runs filled the cores after it.

The CI run of commit 0295562 (`.ci/run` in a fresh clone with an empty HOME, alone on this machine), with the clean-edge select, the RC lockout and the new core: both configurations SIGNOFF PASS, 502 tests passed, 2029 s and 11,020 CPU-s (the `times` that `.ci/run` now prints: 179 min 25 s user and 4 min 15 s system for everything it ran). That is over both aims, the 30 minutes and the 10,000 CPU-s:

- The macro's rows took 1341 s, bound by CPU at the packing signoff reaches; the RC timers made each bench that holds the select a fifth to a third dearer (about +1,500 CPU-s), and the new benches and the timed exits took about 1,000 CPU-s more, of which the shorter chain and the samples' narrower pulse deck paid back about 1,300.
- The planted faults took 625 s after the rows, against 308 s before: signoff reruns a fault's row corner after corner, and the output pair's fault reruns the `model` bench, now about 2 minutes a corner, so the five model runs ran one after another from 10:55 to 11:05 while the other faults had ended by 10:56.
- A cheaper run of the model for that fault (a deck of the output block and the model's duty record alone) or fewer corners' CPU per bench would bring CI under 30 minutes again; we have not made either.
