# SPALS

SPALS is a level shifter and gate driver hard macro for the IHP SG13G2 kit. It takes a 1.2 V logic input and drives a 2 pF gate between 0 and 3.3 V in under 2 ns, with rising and falling edges matched. A loop-back test mode closes the chain into a ring and returns its cycle count over 800 ns, so a production tester can screen the delay without fast probing.

The chain is a core-domain input buffer, a cross-coupled DCVS level shifter with a pull-up assist, a tapered driver with a separate light copy chain for each turn-off device, break-before-make gates with an interlock, and the output pair. The level shifter and the driver's first two stages form the drawn core, with mirrored halves. A down-shifter and a small select close the test loop, and synthesised logic counts it. OUT follows IN.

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

Figures from one `signoff run signoff/spals.toml` of the schematic with estimated wire loads, at the five corners (tt, ss_hot, ff_hot, sf_cold, fs_hot) and 30 fixed-seed mismatch samples at tt. The rows that the specification judges on the extracted core are judged on the schematic until the core is drawn. The test-mode rows run the RTL in ngspice through d_cosim.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Propagation delay into 2 pF | at most 2.0 ns | 1.969 ns | ss_hot | met on the schematic |
| Duty cycle at 100 MHz | 45 to 55% | 49.40% | sf_cold | met on the schematic |
| Duty cycle, 30 mismatch samples | 45 to 55% | 49.75% | tt | met on the schematic |
| OUT rise time, 10 to 90% | at most 0.8 ns | 0.475 ns | ss_hot | met on the schematic |
| OUT fall time, 90 to 10% | at most 0.8 ns | 0.468 ns | ss_hot | met on the schematic |
| Static current | at most 5 uA | 1.77 uA | ff_hot | met on the schematic |
| Power at 100 MHz into 2 pF | at most 7 mW | 4.15 mW | tt | met on the schematic |
| Ring start after TEST_EN | at most 20 ns | 1.97 ns | ss_hot | met on the schematic with the RTL |
| Count error | within ±1 count | −0.58 | ss_hot | met on the schematic with the RTL |
| OUT swings rail to rail and follows IN, typical | at least 90% | 100% | tt | met on the schematic |
| OUT swings rail to rail and follows IN | at least 90% | 99.99% | ss_hot | met on the schematic |
| OUT during the VDDH ramp with VDDL at 0 | at most 10% of VDDH | 1.53% | ss_hot | met on the schematic (project row) |
| ng and pg after the ramp, and after VDDL is lost | at least 90% of VDDH | 100% | every corner | met on the schematic (project rows) |
| Dead time at the output gates | at least 50 ps | −27 ps | sf_cold | missed on the schematic (project row, pending) |
| Dead time, 30 mismatch samples | at least 50 ps | 23 ps | tt | missed on the schematic (project row, pending) |
| Crowbar charge per edge | under 5% of 2 pF × VDDH | 3.91% | ff_hot | met on the schematic (project row) |
| Crowbar charge, 30 mismatch samples | under 5% | 3.34% | tt | met on the schematic (project row) |
| Delay at typical (stretch) | at most 1.2 ns | 1.253 ns | tt | missed on the schematic |
| Model delay error, logic bench, reset test, slack, routing, duty at 200 MHz | | | | not built yet |

The rows still open, with their best figures and reasons, are listed in `signoff/pending`.

## Ports

| Pin | Direction | Supply | Function |
|---|---|---|---|
| IN | input | VDDL | logic input; OUT follows it |
| OUT | output | VDDH | gate drive into 2 pF |
| TEST_EN | input | VDDL | high closes the ring and starts one count; low clears the count |
| REF_CLK | input | VDDL | 10 MHz reference |
| RST_N | input | VDDL | asynchronous reset of the test logic, active low |
| COUNT[9:0] | output | VDDL | loop cycles in eight REF_CLK cycles, valid while DONE is high and TEST_EN stays high |
| DONE | output | VDDL | COUNT is valid |
| VDDL, VDDH, VSS | supply | | 1.08 to 1.32 V, 3.0 to 3.6 V, ground |

With VDDL absent and VDDH present, a detector on VDDH holds the latch toward OUT low, so ng and pg stay high: the n-channel output device holds OUT low and the p-channel device stays off until VDDL returns. VDDH above 3.3 V exceeds the kit's stated gate rating for sg13_hv devices.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top `spals` with its wire loads |
| layout/ | the Magic Tcl script that draws the core; `make layout` writes build/layout/spals_core.gds |
| rtl/ | the test counter in SystemVerilog and its self-checking bench |
| benches/ | ngspice decks: chain, idle, powerup, testmode, and core for the drawn core |
| spals/ | measurements of the bench waveforms (Python, numpy and scipy), and the layout-rules script (KLayout's Python module) |
| signoff/ | the two sign-off configurations (the macro, kind models; the drawn core, kind analog), their locked limits and the pending list |
| tests/ | tests of the measurements, the rules script and the counter; planted faults in tests/faults |
| doc/ | design notes and the design review |

## Set-up and use

The project needs the `signoff` command, ngspice with its `d_cosim` Icarus libraries, Icarus Verilog, Magic and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh machine with those tools:

```
git clone <this repository> spals && cd spals
.ci/run
```

`.ci/run` installs the Python packages (numpy, scipy, pytest, klayout) into `build/venv` and runs the test command, `make test`: the Python tests, then the RTL and the core's GDS, then `signoff run` on each configuration in `signoff/`. While designing, `make` simulates the chain at typical and prints its table, and `signoff sim signoff/spals.toml BENCH --corner CORNER` runs one bench at one corner. `make -k -j3 crossings` runs `chain` and `testmode` at the three crossings outside CI; their figures are in the design notes.
