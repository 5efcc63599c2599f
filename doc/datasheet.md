# SPALS datasheet

SPALS is a level shifter and gate driver hard macro for IHP SG13G2. It takes a logic input in the 1.2 V core domain and drives a 2 pF gate between VSS and VDDH (3.3 V nominal), with a propagation delay under 2 ns at every corner and matched rising and falling delays. OUT follows IN. A loop-back test mode closes the chain into a ring and returns the number of ring cycles in 800 ns as a 10-bit count, so a production tester can screen the delay at a 10 MHz reference.

## Block diagram

```
              VDDL domain                       VDDH domain
 IN ──────►┌──────────┐ sel ┌────────┐ a, ab ┌──────────────────┐ 4 nets  ┌──────┐ ng, pg ┌────────┐
 TEST_EN ─►│ testgate │────►│ inbuf  │══════►│ core: DCVS latch │════════►│ bbm  │═══════►│ output │──► OUT
           └──▲────┬──┘     └────────┘       │ assist, stages   │         └──────┘        │ pair   │   2 pF
              │    │ loop_clk                └──────────────────┘                         └────────┘
              │    ▼                                              ┌─────────┐                  │
              │  testctl (RTL) ◄── REF_CLK, RST_N                 │ dnshift │◄─────────────────┘
              │    └──► COUNT[9:0], DONE                          └────┬────┘
              └──────────────────── loop ──────────────────────────────┘
```

- The testgate selects IN, or the inverted loop in test mode, and passes the loop to the counter clock only once the test logic is powered and cleared. IN sees positive hysteresis of 113 to 239 mV (see "Input and narrow pulses"). The select holds each new level for 0.8 to 1.1 ns (over the corners), timed by two RC timers of poly resistors, so a pulse too short for the latch to finish is dropped or stretched, at the corners to a full OUT swing ("Input and narrow pulses" gives where it falls short), and a TEST_EN change cannot cut a ring pulse short.
- The input buffer gives the level shifter complementary inputs a and ab at equal depth.
- The core is a cross-coupled DCVS level shifter with a pull-up assist on each latch node, whose window the node's own second copy closes, and a power-up bias, followed by the first two driver stages of both halves. It is the drawn part of the macro (102.3 × 25.0 um).
- The break-before-make gates drive the output gates ng and pg. Each turn-off has its own light copy chain from the falling latch node, and ng's turn-on waits for pg past mid-supply, so the device that leaves is off before the other one starts.
- The output pair is 80 um n-channel at L = 0.6 um and 186 um p-channel at L = 0.5 um (sg13_hv).
- The down-shifter returns OUT to the VDDL domain to close the ring, and the test logic counts it.
- The test logic sits on a rail switched by a thick-oxide header in an always-on cell. The header is off while TEST_EN is low, and COUNT and DONE are then clamped low. After TEST_EN rises, the cell holds the logic cleared until its rail has settled (7 ns at tt, 11 ns at ss_hot).

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| IN | input | VDDL | logic input; OUT follows it |
| OUT | output | VDDH | gate drive, VSS to VDDH, into 2 pF |
| TEST_EN | input | VDDL | high closes the ring, powers the test logic up and starts one count; low clears the count, powers the logic down and returns to normal operation |
| REF_CLK | input | VDDL | 10 MHz reference for the count window |
| RST_N | input | VDDL | asynchronous reset of the test logic, active low |
| COUNT[9:0] | output | VDDL | ring cycles in eight REF_CLK cycles, valid while DONE and TEST_EN are high; held low while TEST_EN is low |
| DONE | output | VDDL | COUNT is valid |
| VDDL | supply | | core supply, 1.2 V nominal |
| VDDH | supply | | driver supply, 3.3 V nominal |
| VSS | supply | | common ground |

## Absolute maximum ratings

We have not stressed the macro. The ratings below are the edges of the simulated range and of the kit's device ratings, not measured breakdown.

| Parameter | Max | Note |
|---|---|---|
| VDDH to VSS | 3.6 V | highest simulated; above 3.3 V the output pair exceeds the kit's stated gate rating for sg13_hv at its lengths (0.6 um n, 0.5 um p) |
| VDDL to VSS | 1.32 V | highest simulated |
| IN, TEST_EN, REF_CLK, RST_N | VSS to VDDL | sg13_lv gates |
| OUT | VSS to VDDH | |
| Junction temperature | 125 C | highest simulated |

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDL | 1.08 | 1.2 | 1.32 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| Temperature | −40 | 27 | 125 | C |
| Load on OUT | | 2 | | pF |
| IN frequency | | | 100 | MHz |
| IN edges, 10 to 90% | | 0.1 | | ns |
| REF_CLK | | 10 | | MHz |

VDDH above 3.3 V exceeds the kit's stated gate rating for sg13_hv at the output pair's lengths. The core and the bbm use sg13_hv at L = 0.45 um with VDDH on their gates, as the kit's own level-up cells do; we have no rating of our own for them. The macro meets every row up to 3.6 V in simulation, but the rating, not the simulation, decides the device's lifetime, so we recommend 3.3 V and no more where reliability matters. Every figure below was taken with a source of 50 ohm on each input whose edges take 100 ps from 0 to 100% (80 ps from 10 to 90%), unless its row names its own ramp. Other loads have not been characterised.

## Electrical characteristics

Min and max are over the five corners and the three crossings below, each with the run that gave it, and typ is the tt corner. Rows over mismatch give the least, mean and greatest of the 30 fixed-seed samples. A limit marked (project) is a row that we added to the specification's, and is held in sign-off just the same.

| Corner | Process | VDDL (V) | VDDH (V) | Temperature (C) | Purpose |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 3.3 | 27 | typical |
| ss_hot | ss, wcs wires | 1.08 | 3.0 | 125 | slowest driver |
| ff_hot | ff, bcs wires | 1.32 | 3.6 | 125 | leakage |
| sf_cold | sf | 1.08 | 3.6 | −40 | level-shifter headroom |
| fs_hot | fs | 1.32 | 3.0 | 125 | opposite skew |
| ss_cold (crossing) | ss, wcs wires | 1.08 | 3.0 | −40 | slow and cold |
| ff_cold (crossing) | ff, bcs wires | 1.32 | 3.6 | −40 | fastest ring, most power |
| ff_hot_low (crossing) | ff, bcs wires | 1.08 | 3.0 | 125 | fast and hot at the lowest supplies |

The crossings run only `chain`, `testmode`, `pulses` and `exits` (`make -k -j3 crossings`), so the rows of the other benches span the five corners, and a row that the specification states at one corner (power at tt) also spans the crossings.

| Parameter | Min | Typ | Max | Unit | Over | Limit | Source |
|---|---|---|---|---|---|---|---|
| Propagation delay, IN to OUT into 2 pF | 0.787 (ff_cold) | 1.136 | 1.805 (ss_hot) | ns | 5 corners, 3 crossings | at most 2; at most 1.2 at tt (stretch) | extracted core |
| OUT rise time, 10 to 90% | 0.200 (ff_cold) | 0.284 | 0.432 (ss_hot) | ns | 5 corners, 3 crossings | at most 0.8 | extracted core |
| OUT fall time, 90 to 10% | 0.171 (ff_cold) | 0.242 | 0.377 (ss_hot) | ns | 5 corners, 3 crossings | at most 0.8 | extracted core |
| Duty cycle at 100 MHz | 49.93 (ff_hot_low) | 50.21 | 50.23 (ss_cold) | % | 5 corners, 3 crossings | 45 to 55 | extracted core |
| Duty cycle at 100 MHz | 50.12 (tt sample 13) | 50.20 | 50.29 (tt sample 8) | % | 30 samples at tt | 45 to 55 | extracted core |
| OUT swing at 100 MHz, share of VDDH | 100.0 (tt) | 100.0 | 100.0 (tt) | % | 5 corners, 3 crossings | at least 90 | extracted core |
| OUT swing at 100 MHz, share of VDDH | 100.0 (sf_cold sample 1) | 100.0 | 100.0 (sf_cold sample 1) | % | 30 samples at sf_cold | at least 90 (project) | extracted core |
| Power at 100 MHz into 2 pF | 3.931 (ss_cold) | 4.918 | 6.013 (ff_cold) | mW | tt, 3 crossings | at most 7 at tt | extracted core |
| Static current, VDDL and VDDH | 1.928 (ff_hot) |  | 1.928 (ff_hot) | uA | ff_hot only | at most 5 at ff_hot | extracted core, logic as the kit's cells from the flow's netlist |
| Static current, VDDL and VDDH | 1.873 (ff_hot sample 9) | 1.936 | 2.032 (ff_hot sample 5) | uA | 30 samples at ff_hot | at most 5 (project) | extracted core, logic as the kit's cells from the flow's netlist |
| Dead time at the output gates | 57.71 (ff_cold) | 81.45 | 124.1 (ss_hot) | ps | 5 corners, 3 crossings | at least 50 (project) | extracted core |
| Dead time at the output gates | 79.48 (tt sample 18) | 81.71 | 83.26 (tt sample 24) | ps | 30 samples at tt | at least 50 (project) | extracted core |
| Dead time at the output gates | 58.97 (sf_cold sample 13) | 62.68 | 66.55 (sf_cold sample 15) | ps | 30 samples at sf_cold | at least 50 (project) | extracted core |
| Crowbar charge per edge, share of 2 pF × VDDH | 2.872 (ss_cold) | 3.374 | 4.005 (ff_hot) | % | 5 corners, 3 crossings | at most 5 (project) | extracted core |
| Crowbar charge per edge, share of 2 pF × VDDH | 3.329 (tt sample 23) | 3.369 | 3.407 (tt sample 18) | % | 30 samples at tt | at most 5 (project) | extracted core |
| Shoot-through charge per edge, share of 2 pF × VDDH | 5.8e-09 (ss_cold) | 1.2e-05 | 6.4e-03 (ff_hot) | % | 5 corners, 3 crossings | at most 1 (project) | extracted core |
| Shoot-through charge per edge, share of 2 pF × VDDH | 1.1e-05 (tt sample 26) | 1.2e-05 | 1.2e-05 (tt sample 22) | % | 30 samples at tt | at most 1 (project) | extracted core |
| Rising latch node, 50 to 90% of VDDH | 0.116 (ff_cold) | 0.168 | 0.266 (ss_hot) | ns | 5 corners, 3 crossings | at most 1 (project) | extracted core |
| Both output devices off after an IN pulse, 0.1 to 2 ns | 0.075 (ff_cold) | 0.135 | 0.264 (ss_hot) | ns | 5 corners, 3 crossings | at most 0.5 (project) | extracted core |
| Both output devices off after an IN pulse, 0.1 to 2 ns | 0.129 (tt sample 13) | 0.135 | 0.139 (tt sample 19) | ns | 30 samples at tt | at most 0.5 (project) | extracted core |
| Output gate between 10 and 90% of VDDH, one excursion after an IN pulse | 0.225 (ff_cold) | 0.301 | 0.436 (ss_hot) | ns | 5 corners, 3 crossings | at most 1 (project) | extracted core |
| Output gate between 10 and 90% of VDDH, one excursion after an IN pulse | 0.298 (tt sample 21) | 0.301 | 0.305 (tt sample 14) | ns | 30 samples at tt | at most 1 (project) | extracted core |
| Width change of IN pulses from 1 ns | 11.76 (ff_cold) | 43.75 | 72.69 (ss_cold) | ps | 5 corners, 3 crossings | at most 100 (project) | extracted core |
| Width change of IN pulses from 1 ns | 33.03 (tt sample 13) | 42.90 | 50.90 (tt sample 8) | ps | 30 samples at tt | at most 100 (project) | extracted core |
| Both output devices off after TEST_EN falls | 0.071 (sf_cold) | 0.136 | 0.485 (fs_hot) | ns | 5 corners, 3 crossings | at most 0.5 (project) | extracted core |
| IN pulses with OUT stopped between 10 and 90% of its swing | 0.000 (tt) | 0.000 | 0.000 (tt) |  | 5 corners, 3 crossings | at most 1 (project) | extracted core |
| IN pulses with OUT stopped between 10 and 90% of its swing | 0.000 (tt sample 1) | 0.000 | 0.000 (tt sample 1) |  | 30 samples at tt | at most 1 (project) | extracted core |
| OUT between 10 and 90% of VDDH, one excursion after an IN pulse | 0.200 (ff_cold) | 0.284 | 0.456 (ss_hot) | ns | 5 corners, 3 crossings | at most 1.3 (project) | extracted core |
| OUT between 10 and 90% of VDDH, one excursion after an IN pulse | 0.282 (tt sample 5) | 0.284 | 0.288 (tt sample 14) | ns | 30 samples at tt | at most 1.3 (project) | extracted core |
| Output gate between 10 and 90% of VDDH after TEST_EN falls | 0.225 (ff_cold) | 0.302 | 0.439 (fs_hot) | ns | 5 corners, 3 crossings | at most 1 (project) | extracted core |
| OUT between 10 and 90% of VDDH after TEST_EN falls | 0.200 (ff_cold) | 0.285 | 0.455 (ss_hot) | ns | 5 corners, 3 crossings | at most 1.3 (project) | extracted core |
| OUT swing for one 2 ns IN pulse, share of VDDH | 105.7 (ss_hot) | 106.0 | 106.2 (ff_hot) | % | 5 corners | at least 90 (project) | extracted core |
| IN threshold, rising, share of VDDL | 55.00 (fs_hot) | 59.12 | 66.77 (sf_cold) | % | 5 corners, 3 crossings | 30 to 70 (project) | extracted core |
| IN threshold, falling, share of VDDL | 36.04 (ss_cold) | 44.23 | 50.63 (ff_hot) | % | 5 corners, 3 crossings | 30 to 70 (project) | extracted core |
| IN hysteresis | 113.6 (ff_hot) | 178.6 | 318.4 (ss_cold) | mV | 5 corners, 3 crossings | at least 100 (project) | extracted core |
| IN hysteresis, one slow ramp each way | 113.6 (ff_hot) | 178.6 | 238.9 (sf_cold) | mV | 5 corners | at least 100 (project) | extracted core |
| Extra OUT edges on slow, noisy and held IN ramps | 0.000 (tt) | 0.000 | 0.000 (tt) | edges | 5 corners, 3 crossings | at most 0 (project) | extracted core |
| OUT between 10 and 90% of VDDH, one excursion on slow IN ramps | 0.200 (ff_cold) | 0.284 | 0.432 (ss_hot) | ns | 5 corners, 3 crossings | at most 1.3 (project) | extracted core |
| OUT during the VDDH ramp, VDDL at 0, share of VDDH | 0.843 (ff_hot) | 1.149 | 1.225 (ss_hot) | % | 5 corners | at most 10 (project) | extracted core |
| ng and pg after the VDDH ramp, share of VDDH | 100.0 (tt) | 100.0 | 100.0 (tt) | % | 5 corners | at least 90 (project) | extracted core |
| OUT after VDDL is lost, share of VDDH | 4.1e-08 (sf_cold) | 6.4e-08 | 1.4e-05 (ff_hot) | % | 5 corners | at most 10 (project) | extracted core |
| ng and pg after VDDL is lost, share of VDDH | 100.0 (tt) | 100.0 | 100.0 (tt) | % | 5 corners | at least 90 (project) | extracted core |
| Ring start after TEST_EN | 0.759 (ff_cold) | 1.096 | 1.760 (ss_hot) | ns | 5 corners, 3 crossings | at most 20 | extracted core, RTL in d_cosim |
| Count error | -0.361 (ff_cold) | 0.320 | 0.718 (ff_hot_low) | counts | 5 corners, 3 crossings | -1 to 1 | extracted core, RTL in d_cosim |
| Flops not cleared when the window opens, logic waking from power-down | 0.000 (tt) | 0.000 | 0.000 (tt) | flops | 2 corners | at most 0 at tt, ss_hot (project) | logic as the kit's cells from the flow's netlist, power switch as a transistor |
| Model delay error against transistors | 0.360 (sf_cold) | 1.246 | 1.895 (ff_hot) | % | 5 corners | at most 10 | model |
| Duty cycle at 200 MHz, worst pulse of a PRBS-11 record | 50.17 (ff_hot) | 50.56 | 50.63 (ss_hot) | % | 5 corners | 45 to 55 (stretch) | model |
| Duty cycle at 100 MHz, worst pulse of a PRBS-11 record | 50.08 (ff_hot) | 50.28 | 50.30 (ss_hot) | % | 5 corners | 45 to 55 (project) | model |
| Propagation delay of the model | 1.073 (ff_hot) | 1.151 | 1.795 (ss_hot) | ns | 5 corners | at most 2 (project) | model |
| Model ring period against transistors | 0.107 (fs_hot) | 0.420 | 2.065 (ss_hot) | % | 5 corners | at most 5 (project) | model |
| Failures of the logic bench | 0.000 (tt) | 0.000 | 0.000 (tt) | failures | tt only | at most 0 at tt | RTL in Icarus and in d_cosim around the model |
| Outputs unknown after reset | 0.000 (tt) | 0.000 | 0.000 (tt) | outputs | tt only | at most 0 at tt | RTL in Icarus and in d_cosim around the model |
| Setup slack of the routed logic | 0.026 (tt) | 0.026 | 0.026 (tt) | ns | tt only | at least 0 at tt | routed logic |
| Hold slack of the routed logic | 0.123 (tt) | 0.123 | 0.123 (tt) | ns | tt only | at least 0 at tt | routed logic |
| Routing violations of the logic | 0.000 (tt) | 0.000 | 0.000 (tt) | violations | tt only | at most 0 at tt | routed logic |
| Outputs unknown after reset, routed netlist | 0.000 (tt) | 0.000 | 0.000 (tt) | outputs | tt only | at most 0 at tt (project) | routed logic |
| Cells differing from the committed netlist | 0.000 (tt) | 0.000 | 0.000 (tt) | cells | tt only | at most 0 at tt (project) | routed logic |
| Narrowest IN pulse passed in full | 0.160 (ff_hot) | 0.180 | 0.260 (ss_hot) | ns | 5 corners | none, printed by pulses | extracted core |

The rows after an IN pulse and after TEST_EN falls (both output devices off, the output gate and OUT between 10 and 90% of VDDH) hold for the pulse widths and exit times of the benches, not for a width or an exit very near the select's decision point ("Input and narrow pulses").

The source column says which netlist gave each figure. "Extracted core" is the core extracted from its drawn layout (capacitance only) with the other blocks on schematic with estimated wire loads. In the test-mode rows the counter runs as RTL in ngspice through d_cosim. The static current takes the logic as the kit's transistor-level cells from the flow's final netlist, because d_cosim draws no supply current; the logic is powered down there, as it is whenever TEST_EN is low. "Model" rows run the Verilog-A model fitted at the same corner, "RTL" rows the counter in Icarus or d_cosim around the model, and "routed logic" rows the stock flow's result at its slow and fast libraries. Each minimum and maximum names the corner, crossing or mismatch sample that gave it.

The table is the output of `make datasheet-table` (`python3 -m spals.datasheet`) on the CI run of commit 0295562 (`.ci/run` in a fresh clone with an empty HOME) for the five corners and the samples, on `make -k -j3 crossings` of the same cells (commit 57a17ad) for the crossings, and on `make -j2 testcurrent` of the same cells for the test-mode current. Every bench starts from its own power-up, with no operating point, so every mismatch sample ran, the 30 at sf_cold among them.

The rising and falling delays and the chain's internal segments at each corner are in the design notes, section "Schematic against the extracted core".

### Waveforms

![OUT, ng and pg at tt, ss_hot and ff_hot](chain_edges.png)

OUT and the two output gates on a rising and a falling edge at tt, ss_hot and ff_hot, extracted core. Runs `build/datasheet/chain_tt`, `chain_ss_hot` and `chain_ff_hot` of `make datasheet` (`signoff sim signoff/spals.toml chain --corner C --samples 0`). On the rising edge ng falls before pg, and on the falling edge pg rises before ng, which is the dead time of the table.

### Delay against supply and temperature

![Propagation delay against VDDH and temperature](delay_sweep.png)

Mean propagation delay of each OUT edge at tt, extracted core, against VDDH at 27 C and against temperature at VDDH 3.3 V. Runs `build/datasheet/chain_vddh` (`--at vddh=3.0,3.3,3.6`) and `build/datasheet/chain_temp` (`--at temp=-40,27,125`) of `make datasheet`. Temperature moves the delay about three times as much as VDDH does over its range.

### Duty cycle over mismatch

![Duty cycle over 30 mismatch samples](duty_mismatch.png)

Duty cycle at 100 MHz of each of the 30 fixed-seed mismatch samples at tt, extracted core, run `build/datasheet/chain_mismatch` of `make datasheet` (`--corner tt --samples 30`). Each figure is the cycle furthest from 50%.

## Input and narrow pulses

IN has positive hysteresis: the select switches at a higher IN on a rising input than on a falling one, and its lockout never reverses that. Thresholds are IN where sel crosses VDDL/2 on a noiseless 100 ns ramp, from the `slow` bench (extracted core, other blocks on schematic):

| Corner | Rising threshold (% of VDDL) | Falling threshold (% of VDDL) | Hysteresis (mV) |
|---|---|---|---|
| tt | 59.1 | 44.2 | 178 |
| ss_hot | 60.1 | 42.9 | 186 |
| ff_hot | 59.2 | 50.6 | 114 |
| sf_cold | 66.8 | 44.6 | 239 |
| fs_hot | 55.0 | 44.8 | 135 |

The limits are 30 to 70% and at least 100 mV (project rows); the electrical characteristics give the CI run's figures with the crossings. On IN ramps of 1, 10 and 100 ns (10 to 90%) both ways, the 100 ns ramps with 50 mV peak to peak of noise, and a level held inside the band for 20 ns with that noise, OUT makes one edge for each IN crossing at every corner.

Narrow pulses: the select holds each new level for 0.8 to 1.1 ns over the corners (its lockout), timed by RC timers of poly resistors so that the time moves little with process, supply and temperature.

- A pulse shorter than the select's pass width, 0.12 to 0.28 ns at the source over the corners and signs (table below), does not move the select's keeper and is dropped: OUT does not move.
- A longer pulse, up to the lockout time, is stretched to it at the select. At the five corners and the three crossings of the electrical characteristics, OUT then swings rail to rail: at each corner the band of widths between dropped and passed in full is 10 ps or less at `make pulses`' resolution, and no pulse of the `pulses` bench (0.1 to 0.32 ns in 20 ps steps, then 0.4 to 2 ns, both signs, each 10 ns after the one before) left OUT part-way.
- At slow devices and 125 C with VDDH at 3.0 V, most where VDDL is above its minimum, a pulse shorter than the lockout time can stop OUT part-way and hold it between 10% and 90% of VDDH for longer than one edge. The lockout's RC timers run on VDDL and are shortest where VDDL is high and the poly resistance low, while the thick-oxide latch, break-before-make gates and output pair are slowest with slow devices, 125 C and VDDH at 3.0 V; where the two meet, the stretched pulse ends before OUT has finished its edge, and the latch turns back part-way. This was seen failing at ss and 125 C with VDDH at 3.0 V: with VDDL at 1.32 V at the slow, typical and fast poly resistance, with VDDL at 1.2 V at typical poly, and at ss_hot itself (VDDL 1.08 V) on some mismatch samples with typical poly in place of the corner's slow poly. The `pulses` runs never join slow, hot devices with a high VDDL and a low VDDH, and no row gates this case.
- From about 1.1 ns on, a pulse passes with its width; the width change of pulses from 1 ns up is in the electrical characteristics. At the five corners and the three crossings, the longest single excursion of OUT between 10% and 90% of VDDH after a pulse of the benches' widths is about one OUT edge (0.48 ns at most, at ss_hot); it is longer in the case above and near the pass width (below).

Pass width by bisection to 10 ps with `make pulses` (extracted core, no mismatch): the narrowest width that reaches the far rail, after the widest that leaves OUT within 10% of its rail.

| Corner | Positive pulse (ns) | Negative pulse (ns) | OUT's longest dwell between 10% and 90% (ns) |
|---|---|---|---|
| tt | 0.190 (0.185 dropped) | 0.155 (0.150 dropped) | 0.284 |
| ss_hot | 0.275 (0.270 dropped) | 0.220 (0.215 dropped) | 0.477 |
| ff_hot | 0.170 (0.165 dropped) | 0.120 (0.110 dropped) | 0.289 |
| sf_cold | 0.240 (0.230 dropped) | 0.170 (0.165 dropped) | 0.217 |
| fs_hot | 0.180 (0.170 dropped) | 0.150 (0.140 dropped) | 0.403 |

A change of TEST_EN while IN toggles at 100 MHz, from 1.5 ns before an IN edge to 0.5 ns after, leaves both output devices off for at most the exits' undriven time in the electrical characteristics; one exit at fs_hot, 0.12 ns after the ring has pulled sel down, is the closest to its row (see "Open rows and margins").

These bounds hold for the widths and exit times of the benches, not for every width and exit. The select's keeper decides regeneratively, so it has a balance point: the pass width itself, and for a TEST_EN change the instant that divides two outcomes. The benches step widths by 20 ps near the pass width (`pulses`; `make pulses` bisects to 10 ps) and exits by 0.25 ns (`exits`) or 50 ps (`make exits`), so none lands close enough to the balance point to see it. A width or an exit very near it leaves the select metastable: sel stays near mid-rail, both output devices are off, and OUT sits part-way, each for longer than the rows of the electrical characteristics give, before OUT reaches its rail. Cases of this were seen at ss_hot, tt and fs_hot. No requirement bounds these times, and we give no bound for them.

## Power-up and loss of VDDL

VDDH may come up before VDDL. While VDDL is absent, a detector on VDDH holds the latch toward OUT low, so ng and pg both sit at VDDH: the n-channel output device holds OUT low and the p-channel device stays off. When VDDL is lost with OUT high and VDDH present, the same detector drives OUT low, but only after a delay, not at once: a loss of VDDL shorter than that delay can leave OUT high throughout. In both cases the macro follows IN again once VDDL returns.

The `powerup` bench ramps VDDH in 1 us with VDDL at 0, then brings VDDL up, drives OUT high and removes VDDL over 100 ns. The rows are in the table above (OUT during the ramp, ng and pg after the ramp and after the loss). The bench reads OUT 600 ns after VDDL has gone, so it shows OUT low by then but does not measure the delay; we do not give it. We have not simulated VDDL rising before VDDH, nor a ramp faster than 1 us.

## Test mode

In test mode the select closes a ring through the whole chain and the down-shifter, and the test logic counts its cycles over eight REF_CLK cycles. The sequence on the tester:

1. Run REF_CLK at 10 MHz with TEST_EN low, RST_N high and IN low.
2. Raise TEST_EN. The ring starts within a few nanoseconds. The logic synchronises TEST_EN, lets the ring settle for one REF_CLK cycle, counts for eight cycles (800 ns) and raises DONE one cycle later, about 1.25 us after TEST_EN.
3. Read COUNT[9:0] while DONE is high. TEST_EN must stay high, and IN low, until COUNT has been read.
4. Lower TEST_EN. This clears COUNT, DONE and the sequencer and returns the macro to normal operation. The next count needs no RST_N.

RST_N need not be pulsed after power-up. While TEST_EN is low the logic is unpowered and COUNT and DONE are clamped low. When TEST_EN rises, the always-on cell powers the logic and holds its enable input low until the switched rail has settled, and every flop of the logic is cleared asynchronously by that enable low or by RST_N low (`clear_n = rst_n & test_en` in `rtl/spals_testctl.sv`, whose `test_en` is the cell's LOGIC_EN). The `wake` bench starts every flop at 1 with the rail at 0 and finds none left set when the window opens, at tt and ss_hot. The third case of the reset test (`rtl/tb/spals_testctl_reset_tb.sv`) does exactly this: its inputs come up from unknown with RST_N high, TEST_EN low clears the logic, and a full count through DONE follows with no unknown output, in the RTL and in the routed netlist. RST_N is needed only to abort a count while TEST_EN stays high.

While TEST_EN is high, IN does not reach OUT, but it still loads the select: it gates one of the two parallel p-channel devices at the top of the select, so its level sets the loop's pull-up strength, and with IN high the loop period is longer and the count lower. Counts are therefore taken with IN held low, as in the tables below (`testmode` holds it there). OUT toggles at the ring frequency into its load, about 336 MHz at tt and 496 MHz at the fast cold crossing. The power stage that OUT drives must therefore be held off by other means during the test. A dead ring reads 0.

### Count and delay

The count converts to delay as

count ≈ 800 ns / loop period, loop period = 2 × loop delay,

so the loop delay is about 400 ns / count. The loop delay is one trip around the ring, from the select through the chain to OUT and back through the down-shifter, so it is longer than the propagation delay from IN to OUT by the down-shifter and the select (about 0.3 ns at tt). The count agrees with 800 ns over the loop period within ±1 count at every corner and crossing. One count is worth a loop delay of about (loop delay)² / 400 ns, so the ±1 count error is worth 2 to 13 ps of loop delay, finer on a fast part.

| Run | Loop period (ns) | Count | Count error | One count in loop delay (ps) |
|---|---|---|---|---|
| tt | 2.978 | 269 | 0.320 | 5.5 |
| ss_hot | 4.781 | 167 | -0.315 | 14.3 |
| ff_hot | 2.662 | 301 | 0.433 | 4.4 |
| sf_cold | 3.211 | 249 | -0.182 | 6.4 |
| fs_hot | 3.324 | 241 | 0.313 | 6.9 |
| ss_cold | 4.063 | 197 | 0.121 | 10.3 |
| ff_cold | 2.018 | 396 | -0.361 | 2.5 |
| ff_hot_low | 3.429 | 234 | 0.718 | 7.4 |

Corners and crossings from the same runs as the table of electrical characteristics, with the extracted core and the RTL in d_cosim.

### Screening the delay limit

A tester sees only the count, so the delay limit of 2.0 ns becomes a least count. We relate the two through the ratio of the loop period to the chain's propagation delay (tpd_ns of `chain`) in the same run. Over the five corners and the three crossings it lies between 2.521 (fs_hot) and 2.786 (ss_cold). A part at 2.0 ns therefore rings with a period of at least 5.042 ns. With REF_CLK at 10 MHz − 100 ppm the window is longest, 800.08 ns, and the count reads at most one more than the window over the period:

| REF_CLK | Window (ns) | Count at 2.0 ns, least ratio | Count at 2.0 ns, greatest ratio |
|---|---|---|---|
| 10 MHz -100 ppm | 800.08 | 158.70 | 143.61 |
| 10 MHz nominal | 800.00 | 158.69 | 143.60 |
| 10 MHz +100 ppm | 799.92 | 158.67 | 143.58 |

At these ratios a part at 2.0 ns reads at most 159.70 counts with the ±1 count error. They come from the benches' IN edges with no mismatch; slower IN edges and mismatch lower the ratio, so a screen that passes COUNT of 160 or more does not reject every part at 2.0 ns. No guard band for them is given yet.

### Supply current in test mode

The `testcurrent` bench runs the ring with TEST_EN high, IN low, OUT into 2 pF and the logic as the kit's transistor-level cells from the flow's netlist, so that the counter draws its own current. It starts from power-up with no operating point: VDDH ramps from 0 in 0.3 ns, then VDDL and RST_N from 0.3 to 0.8 ns. TEST_EN rises at 5 ns and the power cell releases the logic about 7 ns later; REF_CLK's first four edges come 20 ns apart from 20 ns, so the window opens at 80 ns, and from there REF_CLK runs at 10 MHz. The currents are averaged over whole ring periods from 90 to 200 ns, while COUNT2 toggles. The last column is VDDL from 20 to 78 ns, with the ring running and the counter held.

| Run | Loop period (ns) | VDDL (mA) | VDDH (mA) | Power (mW) | VDDL before the window (mA) |
|---|---|---|---|---|---|
| tt | 2.979 | 0.594 | 4.848 | 16.71 | 0.568 |
| ff_cold | 2.020 | 1.041 | 7.981 | 30.11 | 0.992 |

The `make testcurrent` run of this design: `signoff sim signoff/spals.toml testcurrent --corner tt` and, for ff_cold, `--corner ff_hot --at temp=-40` (1.32 V and 3.6 V), into `build/testcurrent/NAME`. Both simulate the schematic with the extracted core and the logic as the kit's cells, on one ngspice thread each; beside other runs the tt run took about 19 minutes and the ff_cold run about 22. Test mode takes about 16.7 mW at tt, 3.4 times the power at 100 MHz, since the ring runs at 336 MHz into the same 2 pF, which takes most of the VDDH current. The counter adds about 26 uA to VDDL against the column before the window at tt and about 49 uA at ff_cold, where the ring runs at 495 MHz. The select's RC timers run on every ring edge: VDDL before the window is 0.154 mA higher at tt than with the earlier delay chain (0.414 mA). The fast cold crossing draws the most: 30.1 mW, 1.8 times the tt figure.

### Test logic

The counter (`rtl/spals_testctl.sv` with `rtl/spals_synchroniser.sv`) is hardened by the kit's stock OpenROAD flow with `make flow`; the settings are in `flow/spals_testctl/`. Figures from the `flow` and `logic` benches of the CI run at commit 6f5a7ab:

| Figure | Value | Note |
|---|---|---|
| Cells | 87, 21 of them flip-flops | with the flow's port buffers; on a rail switched off while TEST_EN is low |
| Block | 104.5 um square | mostly the stock flow's core margin for its power rings; not yet placed in a macro floorplan |
| loop_clk constraint | 1.25 ns | the fastest ring, ff at −40 C, runs at 1.983 ns |
| Setup slack, worse of the slow and fast library with a 5% derate | 0.026 ns | the counter's high section at the slow library |
| Hold slack, same | 0.123 ns | fast library |
| Routing violations | 0 | |
| Outputs unknown after reset, RTL and routed netlist | 0 | clocks running and stopped |
| Failures of the logic bench around the model | 0 | repeated counts, an aborted count, a dead ring, a reset inside a count, and ring periods of 1.5 to 6.0 ns |

The flow's own `make lvs` fails as installed, so the routed logic has no LVS of its own here.

## Verilog-A model

The model `model/spals.va` (module `spals_model`) stands in for the whole macro in system simulations and in long pseudo-random records. It uses no event functions. Each block is a short chain of first-order stages, each with its own rise and fall time constants: the inner stages carry the block's delay and the last one its edge. The output stage is a pull-up and a pull-down resistance into the real load on OUT, so a heavier load slows the model as it slows the transistors. `make model` compiles it with OpenVAF to `build/model/spals.osdi`.

| Port | Direction | Function |
|---|---|---|
| IN | input | logic input |
| TEST_EN | input | closes the ring |
| OUT | output | gate drive into the external load |
| LOOP_CLK | output | the ring as the counter clock, in test mode |
| VDDL, VDDH, VSS | supply | as on the macro |

| Parameter | Default | Meaning |
|---|---|---|
| delay_scale | 1.0 | multiplies every time constant of the model, the output resistances included, so the ring period scales with it |
| dnshift_threshold | 0.509 | share of VDDL at which the down-shifter's input trips; above VDDH/VDDL (for example 4) OUT never trips it, so the ring is dead |
| *_tau_rise, *_tau_fall (s) | tt fit | time constants of each block's stages, named by block and stage |
| output_pullup_resistance, output_pulldown_resistance (ohm) | tt fit | the output pair |

Every fitted parameter defaults to its tt fit. For the other corners we publish one parameter card each, `model/spals_CORNER.mod` with the model name `spals_CORNER` (tt, ss_hot, ff_hot, sf_cold, fs_hot). The `model` bench writes each card from its own fit at that corner, and `make model-cards` runs the bench at the five corners and copies the cards into `model/`. The cards use the model's own names and units: time constants in seconds, resistances in ohm, and `dnshift_threshold` as a share of VDDL. The bench prints its fitted parameters under the same names and in the same units.

In ngspice the compiled model must be loaded before the netlist is parsed, so a deck loads it with `pre_osdi` (a relative path is taken from the deck's folder) and instantiates it through a card. OSDI instances start with N. A deck in a folder beside `model/` and `build/` that runs the macro at ss_hot:

```
SPALS model at ss_hot, IN at 100 MHz from 50 ohm, OUT into 2 pF
.include ../model/spals_ss_hot.mod
.control
pre_osdi ../build/model/spals.osdi
.endc

vvddl vddl 0 1.08
vvddh vddh 0 3.0
vin   src 0 pulse(0 1.08 1n 100p 100p 4.9n 10n)
rin   src in 50
rtest 0 test_en 50
nspals in test_en out loop_clk vddl vddh 0 spals_ss_hot
cload out 0 2p

.tran 5p 30n
.meas tran tpd_rise trig v(in) val=0.54 rise=2 targ v(out) val=1.5 rise=2
.meas tran tpd_fall trig v(in) val=0.54 fall=2 targ v(out) val=1.5 fall=2
.end
```

Its OUT follows IN by about 1.73 ns rising and 1.77 ns falling, the model's figures at ss_hot below. The supplies and the temperature of the deck do not move the model's timing: each card holds the timing of its own corner. `delay_scale` and `dnshift_threshold` can also be set on the instance line. `tests/test_model_cards.py` runs this deck with the ss_hot and tt cards.

The project has no `.spiceinit`: the deck's `pre_osdi` line is all that loads the model, and the model needs only `make model`, not the Python environment. From a fresh clone, with OpenVAF and ngspice on the PATH:

```
git clone <this repository> spals && cd spals
make model
mkdir example
# the deck above, saved as example/spals_ss_hot.sp
ngspice -b example/spals_ss_hot.sp
```

The paths in the deck are taken from its own folder, so it runs from any working folder. It prints `tpd_rise` and `tpd_fall`; for another corner, change `spals_ss_hot` in the `.include` and instance lines to `spals_CORNER`.

### Accuracy

The `model` bench fits the parameters at each corner from runs of each block alone, then runs the whole transistor chain (extracted core) and the model under the same stimulus, IN at 100 MHz from 50 ohm with 100 ps edges and OUT into 2 pF. Figures from the model bench of the CI run at commit 6f5a7ab:

| Corner | Transistors rise / fall (ns) | Model rise / fall (ns) | Error rise / fall (%) | Duty 100 MHz, worst pulse (%) | Duty 200 MHz, worst pulse (%) | Ring, transistors / model (ns) |
|---|---|---|---|---|---|---|
| tt | 1.092 / 1.122 | 1.104 / 1.135 | +1.15 / +1.14 | 50.33 | 50.66 | 2.921 / 2.926 |
| ss_hot | 1.743 / 1.780 | 1.729 / 1.770 | −0.79 / −0.57 | 50.43 | 50.88 | 4.681 / 4.613 |
| ff_hot | 1.030 / 1.044 | 1.051 / 1.064 | +2.01 / +1.94 | 50.15 | 50.32 | 2.616 / 2.646 |
| sf_cold | 1.138 / 1.166 | 1.144 / 1.170 | +0.48 / +0.29 | 50.28 | 50.56 | 3.139 / 3.112 |
| fs_hot | 1.287 / 1.304 | 1.297 / 1.321 | +0.80 / +1.29 | 50.27 | 50.56 | 3.272 / 3.285 |

The duty figures come from PRBS-11 records of 2047 bits on the model alone, at 5 ns and 2.5 ns bits, and give the worst single pulse of each record.

![Model against transistors on one edge](model_edge.png)

IN and OUT on one rising edge at tt, transistors (extracted core) against the model. Run `build/datasheet/model_tt` of `make datasheet` (`signoff sim signoff/spals.toml model --corner tt`).

Limits of the model:

- It is fitted with the edges that each block sees in the macro; it does not follow other input edges on IN than about 100 ps, nor a slow edge inside the chain.
- Only the output stage draws supply current; the model gives no power of the VDDL blocks, the core or the bbm.
- The fit takes the 2 pF load of the specification. Other loads follow from the output resistances alone and have not been compared with transistors.

## Layout

![The drawn core](core_layout.png)

The drawn core, `build/layout/spals_core.gds` from `make layout`, rendered by `python3 -m spals.plots layout` with the kit's layer colours. The n-channel row runs along the VSS rail and its substrate ties (bottom), the p-channel row sits in one n-well under the VDDH rail (top), and the two pull-downs form the interdigitated array on the centre line. The core is 102.3 × 25.0 um; the detector's four long devices sit in their own slot at its outer end. Its CI run gives zero DRC errors in the kit's deck, an LVS match, and zero LU.b and wide-metal violations in the project's own rules script. The rest of the macro is not drawn yet.

## Open rows and margins

Every row of the specification and of the project is met in the CI run of commit 0295562 (`.ci/run` in a fresh clone, both configurations SIGNOFF PASS), and `signoff/pending` holds no row of the macro; it lists only CI's own time and CPU, over their aims. The runt band of "Input and narrow pulses" is within 10 ps at every corner.

Thin margins:

- Both output devices off after a TEST_EN exit: 0.485 ns at fs_hot against 0.5 ns, at one exit with IN low, 0.12 ns after the ring has pulled sel down (0.475 ns at worst over the 82 exits of `make exits` with IN toggling).
- Propagation delay at ss_hot: 1.805 ns against the 2.0 ns row, with the design's own budget of 1.82 ns for today's netlists (other blocks on schematic) leaving 15 ps; 1.136 ns at tt against the stretch row's 1.2 ns.
- IN hysteresis at ff_hot: 114 mV against 100 mV; the falling threshold at the slow cold crossing is 36.0% of VDDL against 30%.
- Dead time at the fast cold crossing: 57.7 ps against 50 ps; 59.0 ps on the worst of the 30 sf_cold samples.
- Setup slack of the counter: 26 ps at the slow library with a 5% derate, at a 1.25 ns clock, which is itself 38% under the fastest ring's period (2.018 ns).

Static current stays well inside its row: 1.928 uA at ff_hot and at most 2.032 uA over 30 samples, against 5 uA. The select's RC timers added about 0.27 uA of leakage.

The stretch rows are met: delay at typical 1.136 ns (at most 1.2 ns) and the model's duty at 200 MHz 50.17 to 50.63% (45 to 55%).

## Making the figures

`make datasheet` runs the named chain runs and one model run at tt into `build/datasheet/`, writes every plot of this datasheet under `doc/` from them, and records the commit that they simulated in `build/datasheet/commit`. It takes about 40 chain runs (30 of them mismatch samples). Every plot above comes from one `make datasheet` at commit 04a7091, whose circuits and model are today's (its tree differed from the commit only in documents).

`make datasheet-table` prints the tables of electrical characteristics, test mode, screening and test-mode current from three sources: CI's `signoff run` (`DATASHEET_RUN`, default `build/signoff/spals`), `make -k -j3 crossings` (`build/crossings/NAME`) and `make testcurrent` (`build/testcurrent/NAME`). It exits 0 only when every row, crossing and run that the tables hold is there, and otherwise names each one that is missing and exits 1. The tables can then be pasted in as they are.
