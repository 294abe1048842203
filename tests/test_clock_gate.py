"""The clock gate's characterisation: decks, searches, pass criteria, assembly, Liberty and Verilog views."""

import json
import re
import subprocess
from pathlib import Path

import pytest

from errorguard.characterise import clock_gate, logic, ngspice, sequential, tables
from errorguard.gatesim import GateSimError, read_model
from errorguard.views import liberty, verilog
from sequential_checks import (ROOT, Stub, committed, constraints, dcalc, fails, finds_threshold, icarus, leakage_runs,
                               middle, pwl, setup_agrees_with_a_sweep, setuphold_follows, sta, trial)
CASES = ROOT / "tests" / "cases" / "clock_gate"
CELL = "eghv_lgcp_1"


def _cell(netlist=Path("probe_gate.spice")):
    return tables.Cell("probe_gate", ("CLK", "GATE", "GCLK", "VDD", "VSS"), ("CLK", "GATE"), ("GCLK",),
                       {"GCLK": ("CLK & IQ", logic.parse("CLK & IQ"))}, 270.9504, netlist,
                       clock_gate={"clock": "CLK", "enable": "GATE"})


# decks

@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_constraint_deck_times_gate_against_clk_rising(kind, edge):
    search = clock_gate.Search(_cell(), ngspice.corner("tt"), kind, edge, 0, 1, Path())
    low, high = sequential.span(kind, 0.02, 0.25)
    ends = set()
    for gap in (low, 0.3, high):
        # CLK rises once and stays high to the end of the trial
        deck, names, rising, clock, enable = trial(search, gap)
        assert rising == pytest.approx(middle(clock, 0), abs=1e-4)
        end = float(re.search(r"final_gclk find v\(gclk\) at=(\S+)n$", deck, re.MULTILINE).group(1))
        assert end > max(clock[2][0], enable[2][0]) + sequential.SETTLE_NS - 1e-6
        ends.add(end)
        if clock_gate.pulses(kind, edge):
            assert re.search(r"^Bjudge_gclk judge_gclk 0 v=time < \S+n \? v\(gclk\) : \{vdd\}$", deck, re.M)
            assert ".meas tran cross_gclk when v(judge_gclk)=1.65 rise=last" in deck
            assert names == ["cross_gclk", "final_gclk"]
        else:
            assert f".meas tran peak_gclk max v(gclk) from=0 to={end:.5f}n" in deck
            assert names == ["peak_gclk", "final_gclk"]
    # one end for every trial of a search
    assert len(ends) == 1


def test_setup_pulses_on_a_rising_gate_and_hold_on_a_falling_one():
    assert [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")
            if clock_gate.pulses(kind, edge)] == [("setup", "rise"), ("hold", "fall")]


def test_clock_arcs_hold_gate_high_and_move_clk():
    jobs, plan = clock_gate.jobs(_cell(), ngspice.corner("tt"), Path("probe"))
    arcs = [(job, item) for job, item in zip(jobs, plan) if item[0] == "arc"]
    assert len(arcs) == len(tables.SLEWS) * len(tables.LOADS)
    for (deck, _, _), item in arcs:
        assert item[1:4] == ("GCLK", "CLK", "positive_unate")
        assert "VGATE gate 0 {vdd}" in deck.splitlines()
        assert [level for _, level in pwl(deck, "VCLK")] == [0, 0, 1, 1, 0]
    assert sorted(item[0] for item in plan).count("leakage") == 6
    assert [item for item in plan if item[0] == "enable"] == [("enable", 0), ("enable", 1)]


@pytest.mark.parametrize("level", [0, 1])
def test_enable_deck_holds_clk_and_moves_gate(level):
    deck = clock_gate.enable_deck(_cell(), ngspice.corner("tt"), level)
    assert f"VCLK clk 0 {'{vdd}' if level else 0}" in deck.splitlines()
    enable = pwl(deck, "VGATE")
    assert [value for _, value in enable] == [0, 0, 1, 1, 0]
    assert enable[2][0] - enable[1][0] == pytest.approx(0.25 / 0.6, abs=1e-4)
    for name in clock_gate.enable_measures(_cell()):
        assert f".meas tran {name} " in deck


def test_held_leakage_deck_closes_the_latch_then_moves_gate():
    cell = _cell()
    deck = sequential.held_leakage_deck(cell, ngspice.corner("ss"), *clock_gate.pins(cell), clock_gate.CLOSING, 0, 1)
    lines = deck.splitlines()
    assert ".option abstol=1e-15" in lines and "dc Vsweep 0 2 0.02" in lines
    assert "BCLK clk 0 v={vdd}*max(0, min(1, v(sweep)))" in lines
    assert "BGATE gate 0 v={vdd}*(1 - 1*max(0, min(1, v(sweep) - 1)))" in lines
    assert {"print leakage", "print level_gclk"} <= set(lines)


# searches on stubs

def _search(kind="setup", edge="rise", folder=Path()):
    return clock_gate.Search(_cell(), ngspice.corner("tt"), kind, edge, 0, 0, folder)


@pytest.mark.parametrize("kind, edge, threshold", [("setup", "rise", 0.8137), ("setup", "fall", 0.6021),
                                                   ("hold", "rise", -0.2513), ("hold", "fall", -0.5402)])
def test_search_simulates_both_ends_first_and_finds_the_threshold(monkeypatch, tmp_path, kind, edge, threshold):
    finds_threshold(monkeypatch, _search(kind, edge, tmp_path), Stub("gclk", "VCLK", threshold))


@pytest.mark.parametrize("threshold, says", [(None, "fails up to the ceiling"), (-100.0, "works down to the floor")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_bound_is_an_error_and_never_a_figure(monkeypatch, tmp_path, threshold, says, edge):
    fails(monkeypatch, _search(edge=edge, folder=tmp_path), Stub("gclk", "VCLK", threshold),
          tables.CharacterisationError, f"setup of GATE {edge} to CLK rise.*{says}.*gives no figure")


@pytest.mark.parametrize("edge, text, says", [
    ("rise", "cross_gclk = 1.2e-9\n", "no value for final_gclk"),
    ("rise", "cross_gclk = failed\nfinal_gclk = 3.3\n", "cross_gclk is not a number"),
    ("fall", "peak_gclk = 0.01\nfinal_gclk = 0.0e\n", "final_gclk is not a number"),
    ("fall", "final_gclk = 0.0\n", "no value for peak_gclk")])
def test_a_missing_or_garbled_measure_fails(monkeypatch, tmp_path, edge, text, says):
    fails(monkeypatch, _search(edge=edge, folder=tmp_path), Stub("gclk", "VCLK", 0.4, text), ngspice.SimulationError,
          says)


# pass criteria, just inside and just past each limit

def _judge(kind, edge, result, reference=None):
    return _search(kind, edge).works(result, 5.0, reference)


@pytest.mark.parametrize("kind, edge", [("setup", "fall"), ("hold", "rise")])
def test_no_pulse_means_gclk_stays_within_a_tenth_of_vdd(kind, edge):
    for step, works in ((0.329, True), (0.331, False)):
        assert _judge(kind, edge, {"peak_gclk": step, "final_gclk": 0.0}) is works
        assert _judge(kind, edge, {"peak_gclk": 0.0, "final_gclk": step}) is works


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_a_pulse_may_be_a_tenth_late_and_a_tenth_short(kind, edge):
    reference = {"GCLK": 0.5}
    for delay, works in ((0.549, True), (0.551, False)):
        assert _judge(kind, edge, {"cross_gclk": (5.0 + delay) * 1e-9, "final_gclk": 3.3}, reference) is works
    for step, works in ((0.329, True), (0.331, False)):
        assert _judge(kind, edge, {"cross_gclk": 5.5e-9, "final_gclk": 3.3 - step}, reference) is works


# assembly

def _runs(rising=(2e-14, 3e-14), falling=(-1e-14, -4e-14), level=None, gclk=(0.0, 0.02)):
    """Fake runs of every deck of a clock gate at tt, each grid point alike; level is GCLK's while holding 1 with
    GATE low, and gclk its lowest and highest while GATE moves with CLK low."""
    runs = []
    for row in range(len(tables.SLEWS)):
        for column in range(len(tables.LOADS)):
            runs.append((("arc", "GCLK", "CLK", "positive_unate", 0, row, column, ("rise", "fall"), (0.2, 5.0, 10.0)),
                         Path(f"arc{row}{column}"),
                         {"delay1": 4e-10, "slew1": 2e-10, "supply1": -3e-14, "input1": 2e-14, "final1": 3.3,
                          "delay2": 2e-10, "slew2": 1e-10, "supply2": -2e-14, "input2": -2e-14, "final2": 0.0}))
    for clock_level, (up, down) in enumerate(zip(rising, falling)):
        low, high = gclk if clock_level == 0 else (3.29, 3.3)
        runs.append((("enable", clock_level), Path(f"enable{clock_level}"),
                     {"input1": up, "input2": down, "low_gclk": low, "high_gclk": high}))
    return runs + leakage_runs(_cell(), clock_gate.leakage_state, 0, (0, 1), level)


def _constraints():
    return constraints(clock_gate.KINDS, 0.9, -0.4)


def test_gate_capacitance_is_the_worst_clock_level_in_either_order():
    corner = ngspice.corner("tt")
    for rising, falling in (((2e-14, 3e-14), (-1e-14, -4e-14)), ((3e-14, 2e-14), (-4e-14, -1e-14))):
        timing = clock_gate.assemble(_cell(), corner, _runs(rising, falling), _constraints())
        assert timing.capacitance["GATE"] == pytest.approx((3e-14 / 3.3 * 1e12, 4e-14 / 3.3 * 1e12))
        assert timing.capacitance["CLK"] == pytest.approx((2e-14 / 3.3 * 1e12, 2e-14 / 3.3 * 1e12))


def test_assembly_gives_the_clock_arc_six_leakage_states_and_both_constraints():
    timing = clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(), _constraints())
    assert [(arc.pin, arc.output, arc.sense, arc.timing_type) for arc in timing.arcs] == [
        ("CLK", "GCLK", "positive_unate", "combinational")]
    arc = timing.arcs[0]
    assert arc.cell_rise[2][2] == pytest.approx(0.4) and arc.cell_fall[2][2] == pytest.approx(0.2)
    leak = 1e-12 * 3.3 * 4.8e-9
    assert arc.rise_power[0][4] == pytest.approx((3.3 * 3e-14 - leak) * 1e12 - tables.LOADS[4] * 3.3 ** 2)
    assert sorted(liberty._when(state) for state, _ in timing.leakage) == sorted(
        ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK", "CLK&GATE&!GCLK",
         "CLK&GATE&GCLK"])
    assert [(item.pin, item.related, item.timing_type, item.rise_constraint[2][0]) for item in timing.constraints] \
        == [("GATE", "CLK", "setup_rising", pytest.approx(1.1)), ("GATE", "CLK", "hold_rising", pytest.approx(-0.2))]


def test_a_state_that_is_not_held_fails():
    clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(level=3.268), _constraints())
    with pytest.raises(tables.CharacterisationError, match="held01: GCLK is at 3.266 V, not holding 1"):
        clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(level=3.266), _constraints())


def test_gclk_that_moves_while_gate_moves_fails():
    clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(gclk=(-0.1, 0.229)), _constraints())
    with pytest.raises(tables.CharacterisationError, match="enable0: GCLK went from -0.100 to 0.231 V"):
        clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(gclk=(-0.1, 0.231)), _constraints())
    with pytest.raises(tables.CharacterisationError, match="enable0: GCLK went from 0.300 to 0.331 V"):
        clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(gclk=(0.3, 0.331)), _constraints())


# Liberty

def test_liberty_writes_the_clock_gating_group():
    corner = ngspice.corner("tt")
    text = liberty.library(corner, [clock_gate.assemble(_cell(), corner, _runs(), _constraints())], [])
    cell = text[text.index("cell (probe_gate)"):]
    assert 'clock_gating_integrated_cell : "latch_posedge";' in cell
    assert ('    statetable ("CLK GATE", "IQ") {\n      table : "L L : - : L, L H : - : H, H - : - : N";\n    }\n'
            '    pin (IQ) {\n      direction : internal;\n      internal_node : IQ;\n    }') in cell
    assert re.search(r"pin \(CLK\) \{[^}]*clock : true;\s+clock_gate_clock_pin : true;", cell)
    assert re.search(r"pin \(GATE\) \{[^}]*clock_gate_enable_pin : true;", cell)
    assert re.search(r'pin \(GCLK\) \{\s+direction : output;\s+clock_gate_out_pin : true;\s+'
                     r'state_function : "CLK & IQ";', cell)
    assert "function : " not in cell.replace("state_function", "")
    for timing_type in ("setup_rising", "hold_rising"):
        assert re.search(rf'pin \(GATE\) \{{.*?related_pin : "CLK";\s+timing_type : {timing_type};\s+'
                         r'rise_constraint \(constraint_3x3\)', cell, re.S)
    assert re.search(r'related_pin : "CLK";\s+timing_sense : positive_unate;\s+timing_type : combinational;', cell)


def test_liberty_refuses_an_arc_from_the_enable():
    corner = ngspice.corner("tt")
    timing = clock_gate.assemble(_cell(), corner, _runs(), _constraints())
    timing.arcs[0].pin = "GATE"
    with pytest.raises(liberty.LibertyError, match="no combinational arc from GATE in a clock gate"):
        liberty.library(corner, [timing], [])


def _sta(tmp_path, corner, commands):
    return sta(tmp_path, corner, "module one (c, g, q);\n input c, g;\n output q;\n"
               f" {CELL} u (.CLK(c), .GATE(g), .GCLK(q));\nendmodule\n", commands)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_the_clock_gate(tmp_path, corner):
    """OpenSTA's Tcl gives the instance's is_clock_gate, which it takes from clock_gating_integrated_cell, and the
    statetable's internal node; it has no property for the three clock gate pins, which the Liberty test reads."""
    output = _sta(tmp_path, corner, f"report_lib_cell eghv_{corner}/{CELL}\n"
                  "puts \"clock gate [get_property [get_cells u] is_clock_gate]\"\n"
                  "foreach pin {CLK GATE} {\n"
                  f"  puts \"$pin clock [get_property [get_lib_pins eghv_{corner}/{CELL}/$pin] is_clock]\"\n}}")
    lines = output.splitlines()
    for line in (" IQ internal", " GCLK output", " CLK -> GATE", "  setup", "  hold",
                 " CLK -> GCLK", "  combinational", "clock gate 1", "CLK clock 1", "GATE clock 0"):
        assert line in lines, output


def _dcalc(tmp_path, corner="tt"):
    """OpenSTA's table values at a transition of 0.25 ns on CLK and GATE and 15 fF on GCLK: {(arc type, from, edge,
    to, edge): ns}."""
    return dcalc(_sta(tmp_path, corner, "create_clock -name clk -period 20 [get_ports c]\n"
                      "set_clock_transition 0.25 [get_clocks clk]\nset_input_transition 0.25 [get_ports {c g}]\n"
                      "set_load 0.015 [get_ports q]\n"
                      + "\n".join(f"report_dcalc -from [get_pins u/{start}] -to [get_pins u/{end}] -digits 4{extra}"
                                  for start, end, extra in (("CLK", "GCLK", ""), ("CLK", "GATE", ""),
                                                            ("CLK", "GATE", " -min")))))


def test_yosys_reads_the_clock_gate_as_a_black_box():
    """Yosys builds no logic from a statetable and refuses an internal pin without a function, as it does the kit's
    sg13g2_lgcp_1, so it reads the library with -lib, which gives the ports."""
    script = f"read_liberty -lib {committed('tt')}; write_json /dev/stdout"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    module = json.loads(done.stdout)["modules"][CELL]
    assert {name: port["direction"] for name, port in module["ports"].items()} == {
        "CLK": "input", "GATE": "input", "GCLK": "output"}


# Verilog

def test_verilog_model_in_icarus_gates_the_clock_with_the_liberty_delays(tmp_path):
    table = _dcalc(tmp_path)
    model = ROOT / "verilog" / f"{CELL}.v"
    output = icarus(tmp_path, CASES / "clock_gate_tb.v", model)
    changes = [(float(time), int(level)) for time, level in re.findall(r"^gclk ([\d.]+) ([01x])$", output, re.M)]
    # enabled at 10 and 20 ns; gated at 30 ns while GATE rises with CLK high; enabled at 50 ns while GATE falls
    # with CLK high; gated at 70 ns
    rise, fall = (table[("combinational", "CLK", edge, "GCLK", edge)] for edge in "^v")
    expected = [(10 + rise, 1), (20 + fall, 0), (50 + rise, 1), (60 + fall, 0)]
    assert changes[1:] == [(pytest.approx(time, abs=1e-3), level) for time, level in expected], output

    setuphold_follows(model, table, "CLK", "pos", "GATE")


def test_verilog_model_writes_the_latch_open_while_the_clock_is_low():
    text = verilog.model(clock_gate.assemble(_cell(), ngspice.corner("tt"), _runs(), _constraints()), "tt")
    assert "  always @(CLK or GATE)\n    if (!CLK)\n      IQ = GATE;" in text
    assert "  assign GCLK = CLK & IQ;" in text
    assert "    (CLK => GCLK) = (0.4000, 0.2000);" in text
    assert "    $setuphold(posedge CLK, posedge GATE, 0.9500, -0.3500, notifier);" in text


def test_an_and_gate_model_is_no_clock_gate(tmp_path):
    path = tmp_path / "probe_and2.v"
    path.write_text("`timescale 1ns/1ps\nmodule probe_and2 (A, B, X);\n  input A;\n  input B;\n  output X;\n"
                    "  assign X = A & B;\n  specify\n    (A => X) = (0.1, 0.1);\n  endspecify\nendmodule\n")
    with pytest.raises(GateSimError, match="expected one 'always"):
        read_model(path)


# one figure against a plain ngspice sweep

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_agrees_with_a_plain_sweep(edge):
    """The search at tt and the fastest slews, beside a row of setups 5 ps apart around it, each simulated in one
    ngspice session and judged by GCLK in the high phase. The other GATE edge's setup lies over 100 ps away, and a
    setup taken against CLK falling would have no pulse to judge."""
    folder = ROOT / "build" / "char" / "tests" / f"gate_setup_{edge}"
    search = clock_gate.Search(tables.describe(CELL), ngspice.corner("tt"), "setup", edge, 0, 0, folder / "search")
    setup_agrees_with_a_sweep(search, folder, CASES / "setup_sweep.sp")
