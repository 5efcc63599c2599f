import numpy as np
import pytest

from spals import wake
from spals.data import MeasureError, write

VDDL = 1.2
STEP = 0.05e-9
TEST_EN, LOGIC_EN = 5e-9, 15e-9
CLOCK = [50e-9, 150e-9, 250e-9, 350e-9]
OPENING = 350.3e-9
STOP = 353e-9

FLOPS = {
    "carry": "carry",
    "count_low_0_": "net3",
    "done": "net13",
    "enable_synchroniser_first_stage": "enable_synchroniser_first_stage",
    "enable_synchroniser_synchronised": "enable",
    "phase_0_": "phase_0_",
    "phase_1_": "phase_1_",
    "window": "window",
}
# RTL: first stage at edge 1, enable at edge 2, phase 0 at edge 3, window at edge 4
RISES = {"enable_synchroniser_first_stage": 50.3e-9, "enable_synchroniser_synchronised": 150.3e-9,
         "phase_0_": 250.3e-9, "window": OPENING}
SUFFIX = {"carry": "DFF_PN0_", "enable_synchroniser_first_stage": "DFF_PN0_",
          "enable_synchroniser_synchronised": "DFF_PN0_"}


def netlist(flops=FLOPS, cell="sg13g2_dfrbpq_1", extra=""):
    lines = [".subckt spals_testctl REF_CLK RST_N TEST_EN LOOP_CLK VDDL VSS",
             "x_36_ clear_n RST_N TEST_EN VDDL VSS sg13g2_and2_1"]
    for register, net in flops.items():
        lines.append(f"x{register}__{SUFFIX.get(register, 'DFFE_PN0P_')} {net} clk d clear_n VDDL VSS {cell}")
    return "\n".join([*lines, extra, ".ends"]) + "\n"


def step(time, at, low=0.0, high=VDDL):
    return np.where(time < at, low, high)


def build(stuck=(), rises=None, glitch=0.0, early_clocks=0, rail_settle=3e-9):
    time = np.arange(0, STOP, STEP)
    rises = {**RISES, **(rises or {})}
    clock = np.zeros_like(time)
    for edge in CLOCK:
        clock[(time >= edge) & (time < edge + 50e-9)] = VDDL
    loop = np.zeros_like(time)
    starts = [TEST_EN + 1e-9 + 2e-9 * index for index in range(early_clocks)]
    starts += list(np.arange(LOGIC_EN + 1e-9, STOP, 3e-9))
    for start in starts:
        loop[(time >= start) & (time < start + 1e-9)] = VDDL
    # rail: linear from TEST_EN to 99.9% at TEST_EN + rail_settle
    rail = np.clip((time - TEST_EN) / rail_settle, 0, 1) * VDDL * 0.999 + (time >= LOGIC_EN) * 0.001 * VDDL
    columns = {"time": time, "v(test_en)": step(time, TEST_EN), "v(ref_clk)": clock,
               "v(vddl)": np.full(time.size, VDDL), "v(xdut.logic_en)": step(time, LOGIC_EN),
               "v(xdut.vddl_logic)": rail, "v(xdut.loop_clk)": loop}
    for name in wake.OUTPUTS:
        columns[name] = np.zeros(time.size)
    columns["v(c3)"] = np.where((time > 9e-9) & (time < 10e-9), glitch, 0.0)
    for register, net in FLOPS.items():
        # preset at 1, cleared once the rail is up, then as the RTL moves it
        values = np.where(time < TEST_EN + 1e-9, VDDL, 0.0)
        if register in rises:
            values = np.where(time >= rises[register], VDDL, values)
        if register in stuck:
            values = np.full(time.size, VDDL)
        columns[f"v(xdut.xtestctl.{net})"] = values
    return columns


@pytest.fixture
def measure(tmp_path, run):
    def measure(columns, text=None):
        (tmp_path / "netlist.sp").write_text(text or netlist())
        write(tmp_path / "wake.dat", columns)
        return run(wake.main, tmp_path, "--netlist", str(tmp_path / "netlist.sp"))

    return measure


def test_cleared_wake(measure):
    code, figures, errors = measure(build())
    assert code == 0, errors
    assert figures["flops_not_cleared"] == 0
    assert figures["flops"] == len(FLOPS)
    assert figures["enable_delay_ns"] == pytest.approx(10.0, abs=0.06)
    assert figures["rail_settle_ns"] == pytest.approx(3.0 * 0.99 / 0.999, abs=0.06)
    assert figures["rail_at_enable_pct"] == pytest.approx(99.95, abs=0.06)
    assert figures["loop_clock_early"] == 0
    assert figures["outputs_peak_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["preset_at_enable_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("name, column, values, expected", [
    ("LOGIC_EN", "v(xdut.logic_en)", lambda time: step(time, TEST_EN - 1e-9), "LOGIC_EN is at 1.2 V when TEST_EN rises"),
    ("VDDL", "v(vddl)", lambda time: step(time, TEST_EN + 1e-9, 0.6), "VDDL is at 0.6 V when TEST_EN rises"),
])
def test_start_state_fails(measure, name, column, values, expected):
    columns = build()
    columns[column] = values(columns["time"])
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert expected in errors


@pytest.mark.parametrize("stuck, count", [(("carry",), 1), (("count_low_0_", "done"), 2)])
def test_flops_left_at_one(measure, stuck, count):
    code, figures, errors = measure(build(stuck=stuck))
    assert code == 0, errors
    assert figures["flops_not_cleared"] == count
    assert all(register in errors for register in stuck)


def test_phase_one_is_not_counted(measure):
    # phase 1 rises only after the opening edge; phase 0 is 1 then by the RTL
    figures = measure(build(rises={"phase_1_": 350.4e-9}))[1]
    assert figures["flops_not_cleared"] == 0


def test_early_window_fails(measure):
    code, figures, errors = measure(build(rises={"window": 250.4e-9}))
    assert code != 0 and not figures
    assert "REF_CLK edge 3" in errors


def test_enable_low_at_opening_fails(measure):
    code, figures, errors = measure(build(rises={"enable_synchroniser_synchronised": 351e-9}))
    assert "flops_not_cleared" not in figures
    assert "enable_synchroniser_synchronised at 0" in errors


def test_window_never_opens(measure):
    code, figures, errors = measure(build(rises={"window": 400e-9}))
    assert code != 0 and not figures
    assert "the window never rises" in errors


def test_flop_not_preset(measure):
    columns = build()
    columns["v(xdut.xtestctl.carry)"] = np.where(columns["time"] < TEST_EN + 0.5e-9, 0.0, VDDL)
    code, figures, errors = measure(columns)
    assert code != 0 and "carry is at 0 V when TEST_EN rises" in errors and "not preset to 1" in errors


def test_early_loop_clock_and_output_glitch(measure):
    figures = measure(build(early_clocks=2, glitch=0.3))[1]
    assert figures["loop_clock_early"] == 2
    assert figures["outputs_peak_pct"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("settle, expected", [(3e-9, 2.973), (6e-9, 5.946)])
def test_rail_settle_scales(measure, settle, expected):
    figures = measure(build(rail_settle=settle))[1]
    assert figures["rail_settle_ns"] == pytest.approx(expected, abs=0.06)


def test_missing_flop_column(measure):
    columns = build()
    del columns["v(xdut.xtestctl.window)"]
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert "no column v(xdut.xtestctl.window)" in errors


def test_missing_file(tmp_path, run):
    (tmp_path / "netlist.sp").write_text(netlist())
    code, figures, errors = run(wake.main, tmp_path, "--netlist", str(tmp_path / "netlist.sp"))
    assert code != 0 and not figures


def test_unknown_register_fails():
    with pytest.raises(MeasureError, match="no register of the RTL"):
        wake.flops(netlist(flops={**FLOPS, "spare": "net99"}))


def test_other_sequential_cell_fails():
    with pytest.raises(MeasureError, match="only sg13g2_dfrbpq"):
        wake.flops(netlist(extra="xlatch q d en VDDL VSS sg13g2_dlhq_1"))


def test_netlist_without_window_fails():
    flops = {register: net for register, net in FLOPS.items() if register != "window"}
    with pytest.raises(MeasureError, match="no window flop"):
        wake.flops(netlist(flops=flops))


def test_committed_deck_presets_every_flop():
    deck = (wake.ROOT / "benches/wake.sp").read_text().lower()
    for register, net in wake.flops(wake.NETLIST.read_text()):
        assert f"v(xdut.xtestctl.{net.lower()})={{vdd}}" in deck, register
        assert f"v(xdut.xtestctl.{net.lower()})" in deck.split("wrdata", 1)[1], register
