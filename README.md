# SPALS

SPALS is a level shifter and gate driver hard macro for the IHP SG13G2 kit. It takes a 1.2 V logic input and drives a 2 pF gate between 0 and 3.3 V in under 2 ns, with rising and falling edges matched. A loop-back test mode closes the chain into a ring and returns its cycle count over 800 ns, so a production tester can screen the delay without fast probing.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is written for the integrator: pins, operating conditions, electrical characteristics over the corners with their plots, power-up, test-mode use and the Verilog-A model. `make datasheet` remakes its plots.

The chain is a select with positive hysteresis and a minimum-pulse lockout timed by two RC timers, a core-domain input buffer, a cross-coupled DCVS level shifter with a pull-up assist whose window the node's own copy closes, a tapered driver with a separate light copy chain for each turn-off device, break-before-make gates with an interlock, and the output pair. The level shifter and the driver's first two stages form the drawn core, with mirrored halves. A down-shifter and the select close the test loop, and synthesised logic counts it. The logic sits on a rail that an always-on cell switches off while TEST_EN is low. OUT follows IN. A pulse shorter than the select's pass width is dropped and a longer one is stretched to the lockout time (about 0.8 to 1.1 ns). At the five corners and the three crossings OUT then swings rail to rail, and the rows partial_pulses and out_dwell measure what OUT does (Results). At slow devices and 125 C with VDDH at 3.0 V, most where VDDL is above its minimum, a pulse shorter than the lockout time can stop OUT part-way and hold it between 10% and 90% of VDDH for longer than one edge (datasheet, "Input and narrow pulses").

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

## Results

Figures from the `signoff run signoff/spals.toml` of the CI run (`.ci/run` in a fresh clone with an empty HOME, commit 0295562), at the five corners (tt, ss_hot, ff_hot, sf_cold, fs_hot), with 30 fixed-seed mismatch samples at tt, at ff_hot for the static current and, for the sf_cold rows, at sf_cold. The Netlist column says what each row simulated:

- "extracted core": the core extracted from its drawn layout (capacitance only), with the other blocks on schematic with estimated wire loads; signoff's own status column says "met on the schematic" for that reason. The test-mode rows run the RTL in ngspice through d_cosim with it.
- "model": the Verilog-A model, fitted at the same corner from runs of each block alone, and compared with the whole chain on the extracted core.
- "RTL" and "routed logic": the counter in Icarus, in d_cosim around the model, or as the stock flow's routed netlist at the kit's slow and fast libraries. These rows run once, with no process corner.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| Propagation delay into 2 pF | at most 2.0 ns | 1.805 ns | ss_hot | extracted core | met |
| Duty cycle at 100 MHz | 45 to 55% | 50.21% | tt | extracted core | met |
| Duty cycle, 30 mismatch samples | 45 to 55% | 50.29% | tt sample 8 | extracted core | met |
| OUT rise time, 10 to 90% | at most 0.8 ns | 0.432 ns | ss_hot | extracted core | met |
| OUT fall time, 90 to 10% | at most 0.8 ns | 0.377 ns | ss_hot | extracted core | met |
| Static current | at most 5 uA | 1.928 uA | ff_hot | extracted core, logic as the kit's cells from the flow's netlist, powered down | met |
| Power at 100 MHz into 2 pF | at most 7 mW | 4.918 mW | tt | extracted core | met |
| Ring start after TEST_EN | at most 20 ns | 1.760 ns | ss_hot | extracted core with the RTL | met |
| Count error | within ±1 count | 0.43 | ff_hot | extracted core with the RTL | met |
| OUT swings rail to rail and follows IN, typical and every corner | at least 90% | 100% | every corner | extracted core | met |
| Static current, 30 mismatch samples | at most 5 uA (the design's own budget: 4.0 uA) | 2.032 uA | ff_hot sample 5 | extracted core, logic as the kit's cells, powered down | met (project row), and within the budget |
| Flops not cleared when the window opens, logic waking from power-down | 0 | 0 | tt and ss_hot | extracted core, logic as the kit's cells | met (project row) |
| OUT during the VDDH ramp with VDDL at 0 | at most 10% of VDDH | 1.23% | ss_hot | extracted core | met (project row) |
| ng and pg after the ramp, and after VDDL is lost | at least 90% of VDDH | 100% | every corner | extracted core | met (project rows) |
| Dead time at the output gates | at least 50 ps | 62.0 ps | sf_cold | extracted core | met (project row) |
| Dead time, 30 mismatch samples at tt | at least 50 ps | 79.5 ps | tt sample 18 | extracted core | met (project row) |
| Crowbar charge per edge | under 5% of 2 pF × VDDH | 4.01% | ff_hot | extracted core | met (project row) |
| Crowbar charge, 30 mismatch samples | under 5% | 3.41% | tt sample 18 | extracted core | met (project row) |
| Shoot-through charge per edge | under 1% of 2 pF × VDDH | 0.0064% | ff_hot | extracted core | met (project row) |
| Rising latch node, 50 to 90% of VDDH | at most 1 ns | 0.266 ns | ss_hot | extracted core | met (project row) |
| Both output devices off after an IN pulse of 0.1 to 2 ns | at most 0.5 ns | 0.264 ns | ss_hot | extracted core | met (project row) |
| The same, 30 mismatch samples | at most 0.5 ns | 0.139 ns | tt sample 19 | extracted core | met (project row) |
| Output gate between 10 and 90% of VDDH in one excursion, same pulses | at most 1 ns | 0.436 ns | ss_hot | extracted core | met (project row) |
| The same, 30 mismatch samples | at most 1 ns | 0.305 ns | tt sample 14 | extracted core | met (project row) |
| Width change of IN pulses from 1 ns | at most 100 ps | 66.7 ps | ss_hot | extracted core | met (project row) |
| The same, 30 mismatch samples | at most 100 ps | 50.9 ps | tt sample 8 | extracted core | met (project row) |
| Both output devices off after TEST_EN falls, ten ring phases with IN low and 18 exits with IN toggling | at most 0.5 ns | 0.485 ns | fs_hot | extracted core | met (project row) |
| Output gate between 10 and 90% of VDDH, same exits | at most 1 ns | 0.439 ns | fs_hot | extracted core | met (project row) |
| OUT swing for one 2 ns IN pulse (the lockout fault's row) | at least 90% | 105.7% | ss_hot | extracted core | met (project row) |
| IN hysteresis, noiseless 100 ns ramps | at least 100 mV | 113.6 mV | ff_hot | extracted core | met (project row) |
| IN thresholds, rising and falling, share of VDDL | 30 to 70% | 66.77% | sf_cold | extracted core | met (project rows) |
| Extra OUT edges on IN ramps of 1 to 100 ns, noisy and held in the band | at most 0 | 0 | every corner | extracted core | met (project row) |
| OUT between 10 and 90% of VDDH in one excursion, same ramps | at most 1.3 ns | 0.432 ns | ss_hot | extracted core | met (project row) |
| Hysteresis on one slow ramp each way (the hysteresis fault's row) | at least 100 mV | 113.6 mV | ff_hot | extracted core | met (project row) |
| IN pulses leaving OUT between 10 and 90% of its swing, lone pulses of 0.1 to 2 ns | at most 1 | 0 | every corner | extracted core | met (project row) |
| The same, 30 mismatch samples | at most 1 | 0 | every sample | extracted core | met (project row) |
| OUT between 10 and 90% of VDDH in one excursion, same pulses | at most 1.3 ns | 0.456 ns | ss_hot | extracted core | met (project row) |
| The same, 30 mismatch samples | at most 1.3 ns | 0.288 ns | tt sample 14 | extracted core | met (project row) |
| OUT between 10 and 90% of VDDH in one excursion, same exits | at most 1.3 ns | 0.455 ns | ss_hot | extracted core | met (project row) |
| Delay at typical (stretch) | at most 1.2 ns | 1.136 ns | tt | extracted core | met |
| Model delay error against transistors | at most 10% | 1.90% | ff_hot | model against extracted core | met |
| Model's propagation delay | at most 2.0 ns | 1.795 ns | ss_hot | model | met (project row) |
| Model's duty at 100 MHz, worst pulse of a PRBS-11 record | 45 to 55% | 50.30% | ss_hot | model | met (project row) |
| Model's ring period against transistors | at most 5% | 2.07% | ss_hot | model against extracted core | met (project row) |
| Duty at 200 MHz on the model (stretch) | 45 to 55% | 50.63% | ss_hot | model | met |
| Logic bench failures | 0 | 0 | one run | RTL in d_cosim around the model | met |
| Outputs unknown after reset | 0 | 0 | one run | RTL in Icarus | met |
| Outputs unknown after reset, routed netlist | 0 | 0 | one run | routed logic with the kit's cell Verilog | met (project row) |
| Setup slack of the logic, slow and fast library, 5% derate | at least 0 | 0.026 ns | slow library | routed logic, flow's parasitics | met |
| Hold slack of the logic, same | at least 0 | 0.123 ns | fast library | routed logic, flow's parasitics | met |
| Routing violations of the logic | 0 | 0 | one run | routed logic | met |
| Cells differing from the committed logic netlist | 0 | 0 | one run | routed logic | met (project row) |
| OUT swing, 30 mismatch samples at sf_cold | at least 90% | 100% | every sample | extracted core | met (project row) |
| Dead time, 30 mismatch samples at sf_cold | at least 50 ps | 59.0 ps | sf_cold sample 13 | extracted core | met (project row) |

The drawn core has a configuration of its own, `signoff/spals_core.toml`. Its CI run gives DRC zero errors in the kit's deck, an LVS match, and `core_function` met at every corner. The project's own rules script counts 0 LU.b and 0 wide-metal violations on the GDS. The core is 102.3 × 25.0 um.

| Configuration | Last line of its CI run |
|---|---|
| signoff/spals.toml | SIGNOFF PASS (spec 57 of 57 items, faults 5 of 5), in the CI run of commit 0295562, 2029 s |
| signoff/spals_core.toml | SIGNOFF PASS (DRC, LVS, spec 4 of 4, fault 1 of 1), in the same run |

The figures above are from the CI run of 0295562, alone on eight cores. Its `.ci/run` took 2029 s, over the 30 minutes that CI aims at, and 11,020 CPU-s (user and system, printed by `.ci/run`), over the 10,000 CPU-s of the design notes' budget: the select's RC timers made every bench that holds the top a fifth to a third dearer, and the planted fault on the output pair reruns the model bench at the five corners one after another, 625 s at the end of the run (design notes, "CPU budget" and "CI time"). Every bench that holds the top starts from its own power-up, with no operating point, and its measurement checks the start state before the first stimulus. `signoff/pending` holds no row of either configuration, so both end SIGNOFF PASS (only SIGNOFF PASS is signed off); it holds the project's own two rows for CI's time and CPU, which CI prints. Thin margins: the undriven time after a TEST_EN exit at fs_hot (0.485 ns against 0.5 ns), the delay at ss_hot (1.805 ns against the 2.0 ns row and the design's 1.82 ns budget), the hysteresis at ff_hot (114 mV against 100 mV), the dead time at the fast cold crossing (57.7 ps against 50 ps) and the counter's setup slack (26 ps at a 1.25 ns clock). Crossings outside CI, the segment delays, the model's fit, the pulse sweep, the exits grid and the flow's settings are in the design notes.

## Ports

| Pin | Direction | Supply | Function |
|---|---|---|---|
| IN | input | VDDL | logic input; OUT follows it |
| OUT | output | VDDH | gate drive into 2 pF |
| TEST_EN | input | VDDL | high closes the ring, powers the test logic up and starts one count; low clears the count and powers the logic down |
| REF_CLK | input | VDDL | 10 MHz reference |
| RST_N | input | VDDL | asynchronous reset of the test logic, active low |
| COUNT[9:0] | output | VDDL | loop cycles in eight REF_CLK cycles, valid while DONE is high and TEST_EN stays high; held low while the logic is off |
| DONE | output | VDDL | COUNT is valid |
| VDDL, VDDH, VSS | supply | | 1.08 to 1.32 V, 3.0 to 3.6 V, ground |

With VDDL absent and VDDH present, a detector on VDDH holds the latch toward OUT low, so ng and pg stay high: the n-channel output device holds OUT low and the p-channel device stays off until VDDL returns. When VDDL is lost with OUT high, OUT goes low only after a delay, so a short loss can leave it high (datasheet, "Power-up and loss of VDDL"). VDDH above 3.3 V exceeds the kit's stated gate rating for sg13_hv devices.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block (the always-on power cell of the logic among them), the top `spals` with its wire loads, the d_cosim wrapper of the logic, and the logic as the kit's cells (generated from the flow's netlist by `make logic-netlist`) |
| layout/ | the Magic Tcl script that draws the core; `make layout` writes build/layout/spals_core.gds |
| rtl/ | the test counter in SystemVerilog, its synchroniser, its counter bench and its reset test |
| model/ | the Verilog-A model of the macro, which `make model` compiles with OpenVAF, and a parameter card for each corner (generated by the model bench, `make model-cards`) |
| flow/ | the stock OpenROAD flow settings, constraints and script for the test logic; `make flow` |
| benches/ | ngspice decks: chain, idle, powerup, testmode, pulses, pulses_samples, exits, exits_grid, pulse_one, slow, slow_one (with the generated noise of `slow_stimulus.inc`), wake, testcurrent, and core for the drawn core; each but powerup, which ramps VDDH over 1 us itself, includes `supplies.inc`, which ramps VDDH and then VDDL from 0 so that every run starts from its own power-up |
| spals/ | measurements of the bench waveforms (Python, numpy and scipy), the model's fit and bench, the logic and flow benches, the pulse sweep of `make pulses`, the exit grid of `make exits`, the layout-rules script (KLayout's Python module), and the datasheet's plots and tables |
| signoff/ | the two sign-off configurations (the macro, kind models; the drawn core, kind analog), their locked limits and the pending list |
| tests/ | tests of the measurements, the fit, the parsers, the rules script and the counter; planted faults in tests/faults |
| doc/ | the datasheet and its plots, design notes and the design review |

## Set-up and use

The project needs the `signoff` command, ngspice with its `d_cosim` Icarus libraries, Icarus Verilog, Magic, OpenVAF, the stock OpenROAD flow under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD, Yosys and OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `/usr/bin/python3` with its venv module. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh machine with those tools:

```
git clone <this repository> spals && cd spals
make
make test
```

`make` creates the Python environment `build/venv` from `requirements.txt` (numpy, scipy, pytest, klayout, matplotlib) with `/usr/bin/python3`, builds the RTL, the drawn core's GDS and the compiled model, then simulates the chain at typical and prints its table. Every make target puts `build/venv/bin` first on the PATH, since the benches' scripts run `python3 -m spals...`. `make test` is the test command: the Python tests (`make pytest` alone), then `signoff run` on each configuration in `signoff/`, side by side, about 34 minutes on eight cores and about 11,000 CPU-s in all (the `flow` bench runs the stock flow inside it); a machine of two cores needs about 95 minutes. `.ci/run` installs make and python3-venv where they are missing, checks the tools, and runs `make test`.

While designing, `signoff sim signoff/spals.toml BENCH --corner CORNER` runs one bench at one corner; run it from a shell with `build/venv/bin` first on the PATH, and after a change to the RTL, the core's script or the model run `make rtl layout model` first, since signoff simulates what they built. Other targets:

| Target | What it does |
|---|---|
| `make -k -j3 crossings` | `chain`, `testmode`, `pulses`, `exits` and `slow` at the three crossings outside CI, into `build/crossings/NAME` |
| `make pulses` | the dense sweep of IN pulse widths at each corner, the runt band by bisection and OUT's dwell at its bounds, into `build/pulse_sweep` |
| `make exits` | 82 TEST_EN exits from 1.5 ns before IN's edge to 0.5 ns after in 50 ps steps, both directions, at each corner, with a table of every exit in `build/exits_grid/table.md` |
| `make -j2 testcurrent` | the `testcurrent` bench at tt and at the fast cold crossing, into `build/testcurrent/NAME` |
| `make model-cards` | the `model` bench at each corner, and its parameter cards copied to `model/spals_CORNER.mod` |
| `make datasheet` | the datasheet's runs under `build/datasheet/` and its plots under `doc/` |
| `make datasheet-table` | the datasheet's tables from CI's run (`DATASHEET_RUN`, default `build/signoff/spals`), the crossings and the test-mode current; names what is missing and exits 1 if anything is |
| `make flow logic-netlist` | the stock flow, then the committed netlist that `idle` simulates; the `flow` bench's netlist_drift row fails until it is renewed |
