import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from spals import edges, logic, model_fit
from spals.data import MeasureError, read
from spals.edges import FALLING, RISING
from spals.report import Report

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "spals.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LOAD = 2e-12
SUFFIX = {RISING: "rise", FALLING: "fall"}

# block runs: source edges at 2 ns (rising) and 7 ns (falling)
FIRST = (1.5e-9, 6.9e-9)
SECOND = (6.5e-9, 12e-9)

BLOCKS = """\
SPALS blocks, each alone from 50 ohm sources with 100 ps edges
.include "{header}"
.include "{netlist}"

vvddl vddl 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vlow  low  0 0
vlsrc  lsrc  0 pulse(0 {{vdd}} 2n 100p 100p 4.9n 10n)
vlsrcn lsrcn 0 pulse({{vdd}} 0 2n 100p 100p 4.9n 10n)
vhsrc  hsrc  0 pulse(0 {{vddh}} 2n 100p 100p 4.9n 10n)
vdc    dcsrc 0 0

* TEST GATE, NORMAL MODE, INTO THE INPUT BUFFER
* LOOP follows IN half a period later, as OUT does in normal mode
vloop loopsrc 0 pulse(0 {{vdd}} 4.5n 100p 100p 4.9n 10n)
rtg  lsrc tg_in 50
rtgl loopsrc tg_loop 50
xtg  tg_in low low tg_loop tg_sel tg_clk vddl 0 spals_testgate
xtgl tg_sel tg_a tg_ab vddl 0 spals_inbuf
ctg1 tg_in  0 2f
ctg2 tg_sel 0 0.5f
ctg3 tg_a   0 2f
ctg4 tg_ab  0 2f
ctg5 tg_clk 0 10f
ctg6 tg_loop 0 10f

* CORE INTO THE BBM
rcoa lsrc  co_a  50
rcob lsrcn co_ab 50
xco  co_a co_ab co_x1 co_xb2 co_ngoff co_pgoff vddl vddh 0 spals_core
xcol co_x1 co_xb2 co_ngoff co_pgoff co_ng co_pg vddh 0 spals_bbm
cco1 co_a     0 2f
cco2 co_ab    0 2f
cco3 co_x1    0 1.5f
cco4 co_xb2   0 1.5f
cco5 co_ngoff 0 1.5f
cco6 co_pgoff 0 1.5f
cco7 co_ng    0 4f
cco8 co_pg    0 8f

* DOWN-SHIFTER INTO THE TEST GATE
rdn  hsrc dn_out 50
xdn  dn_out dn_loop vddl 0 spals_dnshift
xdnl low low low dn_loop dn_sel dn_clk vddl 0 spals_testgate
cdn1 dn_out  0 5f
cdn2 dn_loop 0 10f
cdn3 dn_sel  0 0.5f
cdn4 dn_clk  0 10f

* DOWN-SHIFTER THRESHOLD
xdc  dcsrc dc_loop vddl 0 spals_dnshift
cdc  dc_loop 0 10f

* IN starts low, so both latches hold x high
.nodeset v(xco.x)={{vddh}} v(xco.xb)=0

"""

CHAIN = """\
SPALS transistor chain: IN at 100 MHz from 50 ohm, OUT into 2 pF
.include "{header}"
.include "{netlist}"
.include "{root}/cells/spals.sp"
.include "testctl.sp"

* from power-up, as the chain bench
.include "{root}/benches/supplies.inc"
vsrc  src 0 pulse(0 {{vdd}} {first} 100p 100p 4.9n 10n)
rsrc  src in 50
ven   ensrc 0 0
ren   ensrc test_en 50
vref  refsrc 0 0
rref  refsrc ref_clk 50
vrst  rstsrc 0 pwl(0 0 {{vddl_on}} 0 {{vddl_up}} {{vdd}})
rrst  rstsrc rst_n 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 {load}

"""

MODEL_CHAIN = """\
SPALS model chain and records: IN from 50 ohm with 100 ps edges, OUT into 2 pF
.include "{header}"

{card}

vvddl vddl 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vlow  low 0 0

* CHAIN STIMULUS
vsrc  src 0 pulse(0 {{vdd}} {first} 100p 100p 4.9n 10n)
rsrc  src in 50
ren   low test_en 50
nchain in test_en out clk vddl vddh 0 spals_fitted dnshift_threshold={threshold}
cload out 0 {load}

"""

RING = """\
SPALS transistor ring: TEST_EN high from {start}, IN low, OUT into 2 pF
.include "{header}"
.include "{netlist}"
.include "{root}/cells/spals.sp"
.include "testctl.sp"

* from power-up, as the chain bench
.include "{root}/benches/supplies.inc"
vlow  low 0 0
rsrc  low in 50
ven   ensrc 0 pwl(0 0 {start} 0 {enabled} {{vdd}})
ren   ensrc test_en 50
rref  low ref_clk 50
vrst  rstsrc 0 pwl(0 0 {{vddl_on}} 0 {{vddl_up}} {{vdd}})
rrst  rstsrc rst_n 50

xdut in out test_en ref_clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vddl vddh 0 spals
cload out 0 {load}

"""

MODEL_RING = """\
SPALS model ring: TEST_EN high from {start}, IN low, OUT into 2 pF
.include "{header}"

{card}

vvddl vddl 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vlow  low 0 0
rsrc  low in 50
ven   ensrc 0 pwl(0 0 {start} 0 {enabled} {{vdd}})
ren   ensrc test_en 50
nring in test_en out clk vddl vddh 0 spals_fitted dnshift_threshold={threshold}
cload out 0 {load}

"""

DRIVEN = """\
SPALS input buffer, loop select and bbm alone, each input from 50 ohm ramping as the block before delivers it
.include "{header}"
.include "{netlist}"

vvddl vddl 0 {{vdd}}
vvddh vddh 0 {{vddh}}

* INPUT BUFFER INTO THE CORE
vsel sel_src 0 pwl({select})
rib  sel_src ib_sel 50
xib  ib_sel ib_a ib_ab vddl 0 spals_inbuf
xibl ib_a ib_ab ib_x1 ib_xb2 ib_ngoff ib_pgoff vddl vddh 0 spals_core
cib1 ib_sel   0 0.5f
cib2 ib_a     0 2f
cib3 ib_ab    0 2f
cib4 ib_x1    0 1.5f
cib5 ib_xb2   0 1.5f
cib6 ib_ngoff 0 1.5f
cib7 ib_pgoff 0 1.5f

* TEST GATE, LOOP WITH TEST_EN HIGH
vloop loop_src 0 pwl({loop})
rtll loop_src tl_loop 50
rtle vddl tl_en 50
xtl  0 tl_en tl_en tl_loop tl_sel tl_clk vddl 0 spals_testgate
xtll tl_sel tl_a tl_ab vddl 0 spals_inbuf
ctl1 tl_loop 0 10f
ctl2 tl_sel  0 0.5f
ctl3 tl_a    0 2f
ctl4 tl_ab   0 2f
ctl5 tl_clk  0 10f
ctl6 tl_en   0 3f

* BBM INTO THE OUTPUT PAIR
{sources}
xbb  bb_x1 bb_xb2 bb_ngoff bb_pgoff bb_ng bb_pg vddh 0 spals_bbm
xbbl bb_ng bb_pg bb_out vddh 0 spals_output
cbb1 bb_x1    0 1.5f
cbb2 bb_xb2   0 1.5f
cbb3 bb_ngoff 0 1.5f
cbb4 bb_pgoff 0 1.5f
cbb5 bb_ng    0 4f
cbb6 bb_pg    0 8f
cbb7 bb_out   0 {load}
cbb8 bb_out   0 5f

* SEL starts high, so the latch holds x high
.nodeset v(xibl.x)={{vddh}} v(xibl.xb)=0

"""

OUTPUT = """\
SPALS output pair alone, each gate from its own 50 ohm source ramping as the bbm delivers it; the down-shifter
* on OUT is fitted here, where it sees the output pair's own edges and drives the test gate with TEST_EN high
.include "{header}"
.include "{netlist}"

vvddl vddl 0 {{vdd}}
vvddh vddh 0 {{vddh}}
{sources}
xop  op_ng op_pg op_out vddh 0 spals_output
xopl op_out op_loop vddl 0 spals_dnshift
xopt 0 vddl vddl op_loop op_sel op_clk vddl 0 spals_testgate
cop1 op_ng   0 4f
cop2 op_pg   0 8f
cop3 op_out  0 {load}
cop4 op_out  0 5f
cop5 op_loop 0 10f
cop6 op_sel  0 0.5f
cop7 op_clk  0 10f

"""

RECORDS = """\
SPALS model records: PRBS-11 at 200 MHz and 100 MHz, IN from 50 ohm with 100 ps edges, OUT into 2 pF
.include "{header}"

{card}

vvddl vddl 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vlow  low 0 0

vfast fast_src 0 pwl({fast})
rfast fast_src fast_in 50
rfen  low fast_en 50
nfast fast_in fast_en fast_out fast_clk vddl vddh 0 spals_fitted dnshift_threshold={threshold}
cfast fast_out 0 {load}

vslow slow_src 0 pwl({slow})
rslow slow_src slow_in 50
rsen  low slow_en 50
nslow slow_in slow_en slow_out slow_clk vddl vddh 0 spals_fitted dnshift_threshold={threshold}
cslow slow_out 0 {load}

"""

BLOCK_COLUMNS = ("tg_in", "tg_sel", "co_a", "co_x1", "co_xb2", "co_ngoff", "co_pgoff", "dn_out", "dn_loop")
OUTPUT_COLUMNS = ("op_ng", "op_pg", "op_out", "op_loop")
BBM_INPUTS = ("x1", "xb2", "ngoff", "pgoff")
DRIVEN_COLUMNS = (("ib_sel", "ib_a", "ib_ab", "tl_loop", "tl_sel", "tl_clk")
                  + tuple(f"bb_{name}" for name in BBM_INPUTS) + ("bb_ng", "bb_pg"))
SOURCE_EDGES = (2e-9, 7e-9)

# the transistor decks start from power-up, settled by 4 ns; the model decks follow their timing
FIRST_EDGE = 4e-9
CHAIN_STOP = 54e-9
RECORD_BITS = 2047
RECORD_START = 5e-9
EDGE = 100e-12
LONGEST_LAG = 10e-9  # an OUT edge later than this has lost its pairing with IN
RING_START = 4e-9
RING_PERIODS = 12
RING_SETTLING = 2  # periods after TEST_EN rises before the period is read
RING_GUESS = 2.7  # ring period against the mean chain delay, 2.5 to 2.7 over the corners


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddh = float(os.environ["SIGNOFF_VDDH"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set; run under signoff sim") from None
        except ValueError as error:
            raise MeasureError(f"corner from the environment: {error}") from None


def prbs11(bits):
    """x^11 + x^9 + 1 from all ones."""
    register = [1] * 11
    result = []
    for _ in range(bits):
        bit = register[10] ^ register[8]
        result.append(register[10])
        register = [bit] + register[:10]
    return result


def pwl(bits, period, high, start=RECORD_START, edge=EDGE):
    points = [(0.0, 0.0)]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            at = start + k * period
            points += [(at, level * high), (at + edge, bit * high)]
            level = bit
    return "\n+ ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def transient(data, saved, step, stop, digits=7, before="", uic=False):
    """Control block: one transient, its saved vectors written to data with their names."""
    start = " uic" if uic else ""
    return (f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt={digits}\n{before}"
            f"save {saved}\ntran {step} {stop}{start}\nwrdata {data} {saved}\n.endc\n.end\n")


# SIMULATION
def spiceinit(corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        if not (kit / name).is_file():
            raise MeasureError(f"{kit / name}: no such kit model")
        lines.append(f"osdi {kit / name}")
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL}: no compiled model; run make model")
    lines.append(f"osdi {MODEL}")
    (corner.folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(corner, name, text, outputs):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    for line in log.read_text().splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered
                or "mismatched xspice/co-simulator" in lowered):
            raise MeasureError(f"{deck}: {line.strip()}; see {log}")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise MeasureError(f"{deck} wrote no {output}; see {log}")


def card(parameters):
    lines = [".model spals_fitted spals_model", f"+ threshold_width={model_fit.THRESHOLD_WIDTH}"]
    lines += [f"+ {name}={value:.6g}" for name, value in parameters.items() if name != "dnshift_threshold"]
    return "\n".join(lines)


# FIT
def threshold_of(path, vdd):
    """Share of VDDL on OUT at which LOOP crosses VDDL/2, from the DC sweep."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:2] != ["v-sweep", "v(dc_loop)"]:
        raise MeasureError(f"{path}: columns {' '.join(header)}, not v-sweep v(dc_loop)")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 10:
        raise MeasureError(f"{path}: {len(table)} rows of the sweep")
    found = edges.first_crossing(table[:, 0], table[:, 1], vdd / 2, -np.inf, np.inf)
    if found is None or found[1] != RISING:
        raise MeasureError(f"{path}: LOOP does not rise through VDDL/2 over the sweep")
    return found[0] / vdd


def load(path, names):
    columns = read(path, [f"v({name})" for name in names])
    return columns["time"], {name: columns[f"v({name})"] for name in names}


def turn_on(x1, xb2, window):
    """pg turns on once both x1 and xb2 are high, ng once x1 is low."""
    return np.minimum(x1, xb2) if window is FIRST else x1


def edge_of(time, values, direction, window, name):
    """50% time and 10-90% slew of one edge of a normalised waveform."""
    low, high = (0.1, 0.9) if direction == RISING else (0.9, 0.1)
    middle = edges.edge(time, values, 0.5, direction, *window, name)
    first = edges.edge(time, values, low, direction, window[0], middle, name)
    last = edges.edge(time, values, high, direction, middle, window[1], name)
    return middle, last - first


def ramps(steps, high):
    """Full-swing ramps, each given as (50% time, 10-90% slew, direction), for a pwl source."""
    level = 0.0 if steps[0][2] == RISING else high
    points = [(0.0, level)]
    for middle, slew, direction in steps:
        ramp = slew / 0.8
        after = high if direction == RISING else 0.0
        points += [(middle - ramp / 2, level), (middle + ramp / 2, after)]
        level = after
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def select_ramps(path, vdd):
    """SEL falling, then rising, each as the test gate's block run delivers it."""
    time, wave = load(path, BLOCK_COLUMNS)
    steps = []
    for base, window, direction in zip(SOURCE_EDGES, (FIRST, SECOND), (FALLING, RISING)):
        slew = edge_of(time, wave["tg_sel"] / vdd, direction, window, "test gate SEL")[1]
        steps.append((base, slew, direction))
    return ramps(steps, vdd)


def loop_ramps(path, vdd):
    """LOOP rising, then falling, each as the down-shifter's block run delivers it."""
    time, wave = load(path, BLOCK_COLUMNS)
    steps = []
    for base, window, direction in zip(SOURCE_EDGES, (FIRST, SECOND), (RISING, FALLING)):
        slew = edge_of(time, wave["dn_loop"] / vdd, direction, window, "down-shifter LOOP")[1]
        steps.append((base, slew, direction))
    return ramps(steps, vdd)


def bbm_sources(path, vddh):
    """Each bbm input at its time against the core's turn-on output and with its edge, from the core's run."""
    time, wave = load(path, BLOCK_COLUMNS)
    steps = {name: [] for name in BBM_INPUTS}
    for base, window, direction in zip(SOURCE_EDGES, (FIRST, SECOND), (RISING, FALLING)):
        reference = edges.edge(time, turn_on(wave["co_x1"], wave["co_xb2"], window) / vddh, 0.5, direction,
                               *window, "core turn-on output")
        for name in BBM_INPUTS:
            middle, slew = edge_of(time, wave[f"co_{name}"] / vddh, direction, window, f"core output {name}")
            steps[name].append((base + middle - reference, slew, direction))
    lines = []
    for name in BBM_INPUTS:
        lines += [f"v{name} src_{name} 0 pwl({ramps(steps[name], vddh)})", f"r{name} src_{name} bb_{name} 50"]
    return "\n".join(lines)


def gate_sources(path, vddh):
    """Both gates rising, then falling, each timed against the arriving gate and with its edge from the bbm run."""
    time, wave = load(path, DRIVEN_COLUMNS)
    steps = {"ng": [], "pg": []}
    # gates rise first, which turns OUT low with ng arriving
    for base, window, arriving, direction in zip(SOURCE_EDGES, (SECOND, FIRST), ("ng", "pg"), (RISING, FALLING)):
        reference = edges.edge(time, wave[f"bb_{arriving}"] / vddh, 0.5, direction, *window, f"bbm {arriving}")
        for gate in steps:
            middle, slew = edge_of(time, wave[f"bb_{gate}"] / vddh, direction, window, f"bbm {gate}")
            steps[gate].append((base + middle - reference, slew, direction))
    lines = []
    for gate in steps:
        lines += [f"v{gate} {gate}_src 0 pwl({ramps(steps[gate], vddh)})", f"r{gate} {gate}_src op_{gate} 50"]
    return "\n".join(lines)


def fit(blocks_path, driven_path, output_path, dc_path, vdd, vddh, report):
    """Model parameters from the block runs only."""
    time, wave = load(blocks_path, BLOCK_COLUMNS)
    driven_time, driven_wave = load(driven_path, DRIVEN_COLUMNS)
    output_time, output_wave = load(output_path, OUTPUT_COLUMNS)
    output_low = {name: values / vdd for name, values in output_wave.items()}
    output_high = {name: values / vddh for name, values in output_wave.items()}
    low = {name: values / vdd for name, values in wave.items()}
    high = {name: values / vddh for name, values in wave.items()}
    driven_low = {name: values / vdd for name, values in driven_wave.items()}
    driven_high = {name: values / vddh for name, values in driven_wave.items()}
    parameters = {}
    measured = {}

    def response(name, window, drive, output, at=time, **options):
        inside = (at >= window[0]) & (at <= window[1])
        result = model_fit.Response(at[inside], drive[inside], output[inside], name=name, **options)
        measured[f"{name}_delay_{SUFFIX[result.direction]}"] = result.delay
        measured[f"{name}_slew_{SUFFIX[result.direction]}"] = result.slew
        return result

    def pair(name, result, inner_stages=1):
        inner, edge = model_fit.fit_pair(result, inner_stages)
        parameters[f"{name}_inner_tau_{SUFFIX[result.direction]}"] = inner
        parameters[f"{name}_edge_tau_{SUFFIX[result.direction]}"] = edge

    threshold = threshold_of(dc_path, vdd)
    parameters["dnshift_threshold"] = threshold

    for window in (FIRST, SECOND):
        # IN rising turns SEL low; SEL falling raises a, SEL rising raises ab
        pair("select", response("select", window, low["tg_in"], 1 - low["tg_sel"]))
        rising_input = driven_low["ib_a"] if window is FIRST else 1 - driven_low["ib_ab"]
        pair("inbuf", response("inbuf", window, 1 - driven_low["ib_sel"], rising_input, at=driven_time))
        # OUT rises once both turn-on inputs of pg are high, falls once x1 lets ng rise
        pair("core", response("core", window, low["co_a"], turn_on(high["co_x1"], high["co_xb2"], window)),
             model_fit.CORE_INNER_STAGES)
        # the arriving gate: pg for a rising OUT, ng for a falling one
        arriving = 1 - driven_high["bb_pg"] if window is FIRST else 1 - driven_high["bb_ng"]
        pair("bbm", response("bbm", window, turn_on(driven_high["bb_x1"], driven_high["bb_xb2"], window), arriving,
                             at=driven_time))
        pair("clock", response("clock", window, driven_low["tl_loop"], driven_low["tl_clk"], at=driven_time))

    # loop inverter ahead of the fitted select: LOOP rising leads OUT low
    for window in (FIRST, SECOND):
        result = response("loop", window, driven_low["tl_loop"], 1 - driven_low["tl_sel"], at=driven_time,
                          inverted=True)
        edge = SUFFIX[result.direction]
        later = (parameters[f"select_inner_tau_{edge}"], parameters[f"select_edge_tau_{edge}"])
        parameters[f"loop_inverter_tau_{edge}"] = model_fit.fit_lead(result, later)

    # output pair: each edge's fit needs the other device's resistance, so go round twice
    # from the arriving gate, as the bbm's delay counts to it
    rising = response("output", SECOND, 1 - output_high["op_pg"], output_high["op_out"], at=output_time)
    falling = response("output", FIRST, 1 - output_high["op_ng"], output_high["op_out"], at=output_time)
    pullup = rising.slew / (np.log(9) * LOAD)
    pulldown = falling.slew / (np.log(9) * LOAD)
    for _ in range(2):
        parameters["output_inner_tau_rise"], pullup = model_fit.fit_output(rising, pulldown, LOAD)
        parameters["output_inner_tau_fall"], pulldown = model_fit.fit_output(falling, pullup, LOAD)
    parameters["output_pullup_resistance"] = pullup
    parameters["output_pulldown_resistance"] = pulldown

    # down-shifter on the model's own OUT edge, placed at the pair's 50% time: the model's resistive edge passes
    # the trip level at another time than the pair's, and the ring needs the delay from OUT's 50% level
    for result, window in ((rising, SECOND), (falling, FIRST)):
        edge = SUFFIX[result.direction]
        model_out = model_fit.output_stage(result, parameters[f"output_inner_tau_{edge}"],
                                           pullup if result is rising else pulldown,
                                           pulldown if result is rising else pullup, LOAD)
        pair_out = np.interp(result.time, output_time, output_high["op_out"])
        shift = (edges.edge(result.time, pair_out, 0.5, result.direction, *window, "output pair OUT")
                 - edges.edge(result.time, model_out, 0.5, result.direction, *window, "model OUT"))
        placed = np.interp(result.time - shift, result.time, model_out)
        loop = np.interp(result.time, output_time, output_low["op_loop"])
        pair("dnshift", response("dnshift", window, placed * vddh / vdd, loop, at=result.time,
                                 reference=vddh / (2 * vdd), threshold=threshold))

    for name, value in sorted(measured.items()):
        report.figure(f"block_{name}_ps", lambda value=value: 1e12 * value)
    return parameters


# COMPARISON
def chain_delays(path, vdd, vddh, skip=2):
    columns = read(path, ["v(in)", "v(out)"])
    time, signal, out = columns["time"], columns["v(in)"], columns["v(out)"]
    stimulus = edges.Stimulus(time, signal, vdd / 2, skip, f"{path.name} IN")
    if stimulus.directions[0] != RISING:
        raise MeasureError(f"{path.name}: IN does not rest low before its first edge")
    edges.start_state(time, {f"{path.name} OUT": (out, 0.0, vddh)}, stimulus.times[0])
    delays = {RISING: [], FALLING: []}
    for k in stimulus.measured:
        start, stop = stimulus.times[k], stimulus.times[k + 1]
        direction = stimulus.directions[k]
        at = edges.edge(time, out, vddh / 2, direction, start, stop, f"{path.name} OUT after {start * 1e9:.4f} ns")
        delays[direction].append(at - start)
    return {direction: float(np.mean(values)) for direction, values in delays.items()}


def duties(time, signal, out, vdd, vddh, period, name):
    """Each pulse's duty: 50% plus half its width change over the bit time, low pulses with the opposite sign."""
    in_times, in_directions = edges.crossings(time, signal, vdd / 2)
    out_times, out_directions = edges.crossings(time, out, vddh / 2)
    if len(in_times) < 3:
        raise MeasureError(f"{name}: IN has {len(in_times)} edges")
    if len(out_times) != len(in_times) or np.any(out_directions != in_directions):
        raise MeasureError(f"{name}: OUT has {len(out_times)} edges against {len(in_times)} on IN")
    lag = out_times - in_times
    if np.any(lag <= 0) or np.any(lag > LONGEST_LAG):
        worst = lag[np.argmax(np.abs(lag))]
        raise MeasureError(f"{name}: OUT follows IN by {worst * 1e9:.4g} ns, outside 0 to {LONGEST_LAG * 1e9:.4g} ns")
    change = np.diff(out_times) - np.diff(in_times)
    signs = in_directions[:-1]  # a rising edge starts a high pulse
    return 50 + 50 * signs * change / period


def records(path, vdd, vddh):
    columns = read(path, ["v(fast_in)", "v(fast_out)", "v(slow_in)", "v(slow_out)"])
    time = columns["time"]
    result = {}
    for name, period in (("fast", 2.5e-9), ("slow", 5e-9)):
        result[name] = duties(time, columns[f"v({name}_in)"], columns[f"v({name}_out)"], vdd, vddh, period,
                              f"{name} record")
    return result


def ring_period(path, vddh, start=RING_START):
    """Mean period of OUT's rising edges after the ring settles; OUT must rest low until TEST_EN rises at start."""
    columns = read(path, ["v(out)"])
    edges.start_state(columns["time"], {f"{path.name} OUT": (columns["v(out)"], 0.0, vddh)}, start)
    times, directions = edges.crossings(columns["time"], columns["v(out)"], vddh / 2)
    rising = times[directions == RISING]
    if len(rising) < RING_SETTLING + 4:
        raise MeasureError(f"{path.name}: OUT rises {len(rising)} times, too few for a ring period")
    return float(np.mean(np.diff(rising[RING_SETTLING:])))


# PARAMETER CARD
SOURCE = ROOT / "model" / "spals.va"
CARD = "spals_card.mod"


def declared_parameters(source=SOURCE):
    """Parameter names of the Verilog-A model, in the order of its declarations."""
    if not source.is_file():
        raise MeasureError(f"{source}: no such file")
    names = []
    for line in source.read_text().splitlines():
        words = line.split("//")[0].replace("*)", " ").split()
        if "parameter" in words and words[words.index("parameter") + 1:][:1] == ["real"]:
            names.append(words[words.index("parameter") + 2])
    if not names:
        raise MeasureError(f"{source}: no parameter declarations")
    return names


def corner_card(parameters, corner, source=SOURCE):
    """The fitted parameters of one corner as a model card, in the model's own names and units (s, ohm,
    share of VDDL)."""
    declared = declared_parameters(source)
    fitted = {"threshold_width": model_fit.THRESHOLD_WIDTH, **parameters}
    unknown = sorted(set(fitted) - set(declared))
    if unknown:
        raise MeasureError(f"{source} declares no parameter {', '.join(unknown)}")
    lines = [f"* Generated by the model bench (python3 -m spals.model) at corner {corner.name} and copied by "
             "make model-cards; do not edit.",
             f"* Process {corner.process}, VDDL {corner.vdd:g} V, VDDH {corner.vddh:g} V, {corner.temp:g} C; "
             "fitted on the extracted core and the other blocks on schematic.",
             f".model spals_{corner.name} spals_model"]
    lines += [f"+ {name}={fitted[name]:.6g}" for name in declared if name in fitted]
    return "\n".join(lines) + "\n"


def measure(corner, report):
    spiceinit(corner)
    substitutions = dict(header=corner.header, netlist=corner.netlist, root=ROOT, load="2p")

    # blocks and fit
    sweep = f"dc vdc 0 {1.1 * corner.vdd:.4g} 2m\nwrdata dnshift_dc.dat v(dc_loop)\n"
    simulate(corner, "blocks", BLOCKS.format(**substitutions)
             + transient("blocks.dat", " ".join(f"v({name})" for name in BLOCK_COLUMNS), "2p", "12n", before=sweep),
             ["blocks.dat", "dnshift_dc.dat"])
    blocks = corner.folder / "blocks.dat"
    simulate(corner, "driven", DRIVEN.format(select=select_ramps(blocks, corner.vdd),
                                             loop=loop_ramps(blocks, corner.vdd),
                                             sources=bbm_sources(blocks, corner.vddh), **substitutions)
             + transient("driven.dat", " ".join(f"v({name})" for name in DRIVEN_COLUMNS), "2p", "12n"),
             ["driven.dat"])
    simulate(corner, "output", OUTPUT.format(sources=gate_sources(corner.folder / "driven.dat", corner.vddh),
                                             **substitutions)
             + transient("output.dat", " ".join(f"v({name})" for name in OUTPUT_COLUMNS), "2p", "12n"),
             ["output.dat"])
    parameters = fit(blocks, corner.folder / "driven.dat", corner.folder / "output.dat",
                     corner.folder / "dnshift_dc.dat", corner.vdd, corner.vddh, report)
    for name, value in parameters.items():
        report.figure(name, lambda value=value: value)
    (corner.folder / CARD).write_text(corner_card(parameters, corner))

    # transistor chain, the top with its wire loads
    (corner.folder / "testctl.sp").write_text(logic.counter_wrapper())
    logic.copy_counter_image(corner.folder)
    first = f"{FIRST_EDGE:.4g}"
    simulate(corner, "transistor_chain", CHAIN.format(first=first, **substitutions)
             + transient("transistor_chain.dat", "v(in) v(out)", "5p", f"{CHAIN_STOP:.4g}", uic=True),
             ["transistor_chain.dat"])

    # model chain and records
    model = dict(header=corner.header, card=card(parameters), load="2p",
                 threshold=f"{parameters['dnshift_threshold']:.6g}")
    simulate(corner, "model_chain", MODEL_CHAIN.format(first=first, **model)
             + transient("model_chain.dat", "v(in) v(out)", "5p", f"{CHAIN_STOP:.4g}"), ["model_chain.dat"])
    bits = prbs11(RECORD_BITS)
    fast = pwl(bits, 2.5e-9, corner.vdd)
    slow = pwl(bits, 5e-9, corner.vdd)
    stop = RECORD_START + RECORD_BITS * 5e-9 + 5e-9
    simulate(corner, "records", RECORDS.format(fast=fast, slow=slow, **model)
             + transient("records.dat", "v(fast_in) v(fast_out) v(slow_in) v(slow_out)", "10p", f"{stop:.6g}",
                         digits=9), ["records.dat"])

    transistor = chain_delays(corner.folder / "transistor_chain.dat", corner.vdd, corner.vddh)
    fitted = chain_delays(corner.folder / "model_chain.dat", corner.vdd, corner.vddh)
    for direction in (RISING, FALLING):
        edge = SUFFIX[direction]
        report.figure(f"transistor_{edge}_ns", lambda direction=direction: 1e9 * transistor[direction])
        report.figure(f"model_{edge}_ns", lambda direction=direction: 1e9 * fitted[direction])
        report.figure(f"delay_error_{edge}_pct",
                      lambda direction=direction: 100 * (fitted[direction] / transistor[direction] - 1))
    report.figure("delay_error_pct", lambda: max(100 * abs(fitted[d] / transistor[d] - 1) for d in (RISING, FALLING)))
    report.figure("tpd_ns", lambda: 1e9 * max(fitted.values()))

    duty = records(corner.folder / "records.dat", corner.vdd, corner.vddh)
    for name, label in (("fast", "200"), ("slow", "100")):
        values = duty[name]
        report.figure(f"duty{label}_pct", lambda values=values: float(values[np.argmax(np.abs(values - 50))]))
        report.figure(f"duty{label}_mean_pct", lambda values=values: float(np.mean(values)))

    # rings, each long enough for about ten periods
    ring = dict(start=f"{RING_START:.4g}", enabled=f"{RING_START + EDGE:.4g}", load="2p")
    ring_stop = f"{RING_START + RING_PERIODS * RING_GUESS * np.mean(list(transistor.values())):.4g}"
    simulate(corner, "transistor_ring", RING.format(**substitutions | ring)
             + transient("transistor_ring.dat", "v(out)", "5p", ring_stop, uic=True), ["transistor_ring.dat"])
    simulate(corner, "model_ring", MODEL_RING.format(**model | ring)
             + transient("model_ring.dat", "v(out)", "5p", ring_stop), ["model_ring.dat"])
    transistor_period = ring_period(corner.folder / "transistor_ring.dat", corner.vddh)
    model_period = ring_period(corner.folder / "model_ring.dat", corner.vddh)
    report.figure("transistor_loop_period_ns", lambda: 1e9 * transistor_period)
    report.figure("loop_period_ns", lambda: 1e9 * model_period)
    report.figure("loop_period_error_pct", lambda: 100 * abs(model_period / transistor_period - 1))


def main(argv=None):
    command = argparse.ArgumentParser(
        prog="python3 -m spals.model",
        description="Simulates each block alone at the corner of $SIGNOFF_CORNER, fits the Verilog-A model, "
                    "and compares the model chain with the transistor chain; prints delay error, delay and "
                    "duty of PRBS-11 records at 200 MHz and 100 MHz, and the model's ring period against the "
                    "transistor ring's. Writes the fitted parameters as a model card, spals_card.mod.")
    command.parse_args(argv)
    report = Report()
    try:
        measure(Corner(), report)
    except MeasureError as error:
        report.fail(str(error))
    for failure in report.failures:
        print(f"spals.model: error: {failure}", file=sys.stderr)
    # every simulation and every fit must succeed
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
