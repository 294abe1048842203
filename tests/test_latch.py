"""The latch's characterisation: decks, searches, pass criteria, assembly, Liberty and Verilog views."""

import json
import re
import subprocess
from pathlib import Path

import pytest

from errorguard.characterise import latch, logic, ngspice, sequential, tables
from errorguard.views import liberty, verilog
from sequential_checks import (ROOT, Stub, committed, constraints, dcalc, fails, finds_threshold, icarus, leakage_runs,
                               middle, pwl, setup_agrees_with_a_sweep, setuphold_follows, sta, trial)

CASES = ROOT / "tests" / "cases" / "latch"
CELL = "eghv_dlhq_1"


def _cell(netlist=Path("probe_latch.spice"), function="IQ"):
    return tables.Cell("probe_latch", ("D", "GATE", "Q", "VDD", "VSS"), ("D", "GATE"), ("Q",),
                       {"Q": (function, logic.parse(function))}, 198.3744, netlist,
                       latch={"enable": "GATE", "data_in": "D"})


# decks

@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_constraint_deck_times_d_against_gate_falling(kind, edge):
    search = latch.Search(_cell(), ngspice.corner("tt"), kind, edge, 0, 1, Path())
    low, high = sequential.span(kind, 0.02, 0.25)
    ends = set()
    for gap in (low, 0.3, high):
        deck, names, moved, _, data = trial(search, gap)
        before = 0 if edge == "rise" else 1
        assert moved == pytest.approx(middle(data, before), abs=1e-4)
        ends.add(re.search(r"^\.tran \S+ (\S+)n$", deck, re.MULTILINE).group(1))
        if kind == "setup":
            target = "{vdd}" if edge == "rise" else "0"
            assert re.search(rf"^Bjudge_q judge_q 0 v=time < \S+n \? v\(q\) : {re.escape(target)}$", deck, re.M)
            assert f"{edge}=last" in deck and names == ["cross_q", "final_q"]
        else:
            assert f"peak_q {'max' if edge == 'rise' else 'min'} v(q)" in deck and names == ["peak_q", "final_q"]
    # one end for every trial of a search, and D's edge at the far end starts with the run
    assert len(ends) == 1
    far = search.deck(high if kind == "setup" else low)[0]
    assert pwl(far, "VD")[1][0] == pytest.approx(tables.START_NS, abs=1e-4)


def test_clock_deck_moves_d_only_while_gate_is_low():
    deck, ((open1, end1), (open2, end2)) = latch.clock_deck(_cell(), ngspice.corner("tt"), "Q", 0.25, 0.015)
    clock, data = pwl(deck, "VGATE"), pwl(deck, "VD")
    assert [level for _, level in clock] == [1, 1, 0, 0, 1, 1, 0, 0, 1]
    assert [level for _, level in data] == [0, 0, 1, 1, 0]
    low_phases = [(clock[2][0], clock[3][0]), (clock[6][0], clock[7][0])]
    for (start, stop), moved in zip(low_phases, (data[1:3], data[3:5])):
        assert start < moved[0][0] < moved[1][0] < stop
    assert (open1, end1, open2) == pytest.approx((clock[3][0], clock[5][0], clock[7][0]), abs=1e-4)
    assert end1 < open2 < end2
    assert ".meas tran delay1 trig v(gate) val=1.65 rise=1 targ v(q) val=1.65 rise=1" in deck
    assert ".meas tran delay2 trig v(gate) val=1.65 rise=2 targ v(q) val=1.65 fall=1" in deck


def test_clock_deck_of_an_inverted_output_swaps_its_edges():
    deck, _ = latch.clock_deck(_cell(function="IQN"), ngspice.corner("tt"), "Q", 0.25, 0.015)
    assert "targ v(q) val=1.65 fall=1" in deck.split(".meas tran delay2")[0]


def test_held_leakage_deck_sweeps_into_the_stored_state():
    cell = _cell()
    deck = sequential.held_leakage_deck(cell, ngspice.corner("ss"), *latch.pins(cell), latch.CLOSING, 0, 1)
    lines = deck.splitlines()
    assert ".option abstol=1e-15" in lines and "dc Vsweep 0 2 0.02" in lines
    assert "BGATE gate 0 v={vdd}*max(0, min(1, 1 - v(sweep)))" in lines
    assert "BD d 0 v={vdd}*(1 - 1*max(0, min(1, v(sweep) - 1)))" in lines
    assert {"print leakage", "print level_q"} <= set(lines)


# searches on stubs

def _search(kind="setup", edge="rise", folder=Path()):
    return latch.Search(_cell(), ngspice.corner("tt"), kind, edge, 0, 0, folder)


@pytest.mark.parametrize("kind, threshold", [("setup", 0.4137), ("hold", -0.2513)])
def test_search_simulates_both_ends_first_and_finds_the_threshold(monkeypatch, tmp_path, kind, threshold):
    finds_threshold(monkeypatch, _search(kind, folder=tmp_path), Stub("q", "VD", threshold))


@pytest.mark.parametrize("threshold, says", [(None, "fails up to the ceiling"), (-100.0, "works down to the floor")])
def test_a_bound_is_an_error_and_never_a_figure(monkeypatch, tmp_path, threshold, says):
    fails(monkeypatch, _search(folder=tmp_path), Stub("q", "VD", threshold), tables.CharacterisationError,
          f"{says}.*gives no figure")


@pytest.mark.parametrize("text, says", [("cross_q = 1.2e-9\n", "no value for final_q"),
                                        ("cross_q = 1.2e-9\nfinal_q = 3.3e\n", "final_q is not a number"),
                                        ("cross_q = failed\nfinal_q = 3.3\n", "cross_q is not a number")])
def test_a_missing_or_garbled_measure_fails(monkeypatch, tmp_path, text, says):
    fails(monkeypatch, _search(folder=tmp_path), Stub("q", "VD", 0.4, text), ngspice.SimulationError, says)


# pass criteria, just inside and just past each limit

def _judge(kind, edge, result, reference=None):
    return _search(kind, edge).works(result, 5.0, reference)


@pytest.mark.parametrize("edge, held", [("rise", 0.0), ("fall", 3.3)])
def test_held_output_moves_by_at_most_a_tenth_of_vdd(edge, held):
    away = 1 if edge == "rise" else -1
    for step, works in ((0.329, True), (0.331, False)):
        assert _judge("hold", edge, {"peak_q": held + away * step, "final_q": held}) is works
        assert _judge("hold", edge, {"peak_q": held, "final_q": held + away * step}) is works


@pytest.mark.parametrize("edge, target", [("rise", 3.3), ("fall", 0.0)])
def test_captured_output_may_be_a_tenth_late_and_a_tenth_short(edge, target):
    reference = {"Q": 0.5}
    short = -1 if edge == "rise" else 1
    for delay, works in ((0.549, True), (0.551, False)):
        assert _judge("setup", edge, {"cross_q": (5.0 + delay) * 1e-9, "final_q": target}, reference) is works
    for step, works in ((0.329, True), (0.331, False)):
        assert _judge("setup", edge, {"cross_q": 5.5e-9, "final_q": target + short * step}, reference) is works


# assembly

def _runs(rising=(2e-14, 3e-14), closing=(-1e-14, -4e-14), held=(0.0, 3.3), level=None):
    """Fake runs of every deck of a latch at tt, each grid point alike; level is Q's while holding 0 with D low."""
    runs = []
    for row in range(len(tables.SLEWS)):
        for column in range(len(tables.LOADS)):
            runs.append((("arc", "Q", "D", "positive_unate", 0, row, column, ("rise", "fall"), (0.2, 5.0, 10.0)),
                         Path(f"arc{row}{column}"),
                         {"delay1": 4e-10, "slew1": 2e-10, "supply1": -1e-14, "input1": 2e-14, "final1": 3.3,
                          "delay2": 9e-10, "slew2": 3e-10, "supply2": -3e-14, "input2": -2e-14, "final2": 0.0}))
            runs.append((("clock", "Q", "GATE", row, column, ((3.0, 8.0), (12.0, 17.0))), Path(f"clock{row}{column}"),
                         {"delay1": 5e-10, "slew1": 2e-10, "supply1": -2e-14, "input1": rising[0],
                          "closing1": closing[0], "held1": held[0], "final1": 3.3,
                          "delay2": 8e-10, "slew2": 3e-10, "supply2": -4e-14, "input2": rising[1],
                          "closing2": closing[1], "held2": held[1], "final2": 0.0}))
    return runs + leakage_runs(_cell(), latch.leakage_state, 1, (0, 0), level)


def _constraints():
    return constraints(latch.KINDS, 0.3, -0.2)


def test_gate_capacitance_is_the_worst_edge_in_either_order():
    corner = ngspice.corner("tt")
    for rising, closing in (((2e-14, 3e-14), (-1e-14, -4e-14)), ((3e-14, 2e-14), (-4e-14, -1e-14))):
        timing = latch.assemble(_cell(), corner, _runs(rising, closing), _constraints())
        assert timing.capacitance["GATE"] == pytest.approx((3e-14 / 3.3 * 1e12, 4e-14 / 3.3 * 1e12))


def test_assembly_gives_both_arcs_six_leakage_states_and_both_constraints():
    timing = latch.assemble(_cell(), ngspice.corner("tt"), _runs(), _constraints())
    assert [(arc.pin, arc.sense, arc.timing_type) for arc in timing.arcs] == [
        ("D", "positive_unate", "combinational"), ("GATE", "non_unate", "rising_edge")]
    clock = timing.arcs[1]
    assert clock.cell_rise[2][2] == pytest.approx(0.5) and clock.cell_fall[2][2] == pytest.approx(0.8)
    # rising Q less the load's C V^2, falling Q without it, both less leakage over the window
    leak = 1e-12 * 3.3 * 5e-9
    assert clock.rise_power[0][4] == pytest.approx((3.3 * 2e-14 - leak) * 1e12 - tables.LOADS[4] * 3.3 ** 2)
    assert clock.fall_power[0][0] == pytest.approx((3.3 * 4e-14 - leak) * 1e12)
    assert sorted(liberty._when(state) for state, _ in timing.leakage) == sorted(
        ["!D&GATE&!Q", "D&GATE&Q", "!D&!GATE&!Q", "!D&!GATE&Q", "D&!GATE&!Q", "D&!GATE&Q"])
    assert [(item.timing_type, item.rise_constraint[2][0]) for item in timing.constraints] == [
        ("setup_falling", pytest.approx(0.5)), ("hold_falling", pytest.approx(0.0))]


def test_a_state_that_is_not_held_fails():
    latch.assemble(_cell(), ngspice.corner("tt"), _runs(level=0.032), _constraints())
    with pytest.raises(tables.CharacterisationError, match="held00: Q is at 0.034 V, not holding 0"):
        latch.assemble(_cell(), ngspice.corner("tt"), _runs(level=0.034), _constraints())


def test_an_output_that_moves_while_gate_is_low_fails():
    latch.assemble(_cell(), ngspice.corner("tt"), _runs(held=(0.0, 3.268)), _constraints())
    with pytest.raises(tables.CharacterisationError, match="Q is at 3.266 V before the enable opens, not at 1"):
        latch.assemble(_cell(), ngspice.corner("tt"), _runs(held=(0.0, 3.266)), _constraints())


# Liberty

def test_liberty_writes_the_latch_group_and_constraints():
    corner = ngspice.corner("tt")
    text = liberty.library(corner, [latch.assemble(_cell(), corner, _runs(), _constraints())], [])
    assert "lu_table_template (constraint_3x3) {\n    variable_1 : constrained_pin_transition;\n" \
           "    variable_2 : related_pin_transition;" in text
    assert '    latch (IQ, IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }' in text
    assert text.count("clock : true;") == 1 and re.search(r"pin \(GATE\) \{[^}]*clock : true;", text)
    assert re.search(r'pin \(D\) \{.*?related_pin : "GATE";\s+timing_type : setup_falling;\s+'
                     r'rise_constraint \(constraint_3x3\)', text, re.S)
    assert re.search(r'related_pin : "GATE";\s+timing_sense : non_unate;\s+timing_type : rising_edge;', text)
    assert 'function : "IQ";' in text


def test_liberty_without_a_latch_has_no_constraint_template():
    corner = ngspice.corner("tt")
    text = liberty.library(corner, [], [("probe_tap", 4.8384)])
    assert "constraint_3x3" not in text and "latch" not in text


def test_liberty_refuses_a_gate_arc_of_another_type():
    corner = ngspice.corner("tt")
    timing = latch.assemble(_cell(), corner, _runs(), _constraints())
    timing.arcs[1].timing_type = "combinational"
    with pytest.raises(liberty.LibertyError, match="no combinational arc from GATE"):
        liberty.library(corner, [timing], [])


def _sta(tmp_path, corner, commands):
    return sta(tmp_path, corner, "module one (d, g, q);\n input d, g;\n output q;\n"
               f" {CELL} u (.D(d), .GATE(g), .Q(q));\nendmodule\n", commands)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_the_latch(tmp_path, corner):
    output = _sta(tmp_path, corner, f"report_lib_cell eghv_{corner}/{CELL}")
    for line in (" Q output function=IQ", " IQ internal", " IQN internal", "  Latch D to Q", "  Latch En to Q",
                 "  setup", "  hold"):
        assert line in output.splitlines(), output


def _dcalc(tmp_path, corner="tt"):
    """OpenSTA's table values at a transition of 0.25 ns on D and GATE and 15 fF on Q: {(arc type, from, edge, to,
    edge): ns}."""
    return dcalc(_sta(tmp_path, corner, "create_clock -name gate -period 20 [get_ports g]\n"
                      "set_clock_transition 0.25 [get_clocks gate]\nset_input_transition 0.25 [get_ports {d g}]\n"
                      "set_load 0.015 [get_ports q]\n"
                      + "\n".join(f"report_dcalc -from [get_pins u/{start}] -to [get_pins u/{end}] -digits 4{extra}"
                                  for start, end, extra in (("D", "Q", ""), ("GATE", "Q", ""), ("GATE", "D", ""),
                                                            ("GATE", "D", " -min")))))


def test_yosys_reads_the_latch():
    """Yosys builds no logic from the clock gate's statetable and would stop at it, so it is told to leave out cells
    with an output of no function."""
    script = f"read_liberty -ignore_miss_func {committed('tt')}; write_json /dev/stdout"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    modules = json.loads(done.stdout)["modules"]
    assert "eghv_lgcp_1" not in modules and "eghv_inv_1" in modules
    module = modules[CELL]
    bits = {name: port["bits"] for name, port in module["ports"].items()}
    latches = [cell["connections"] for cell in module["cells"].values() if cell["type"] == "$_DLATCH_P_"]
    assert {"D": bits["D"], "E": bits["GATE"], "Q": bits["Q"]} in latches


# Verilog

def test_verilog_model_in_icarus_follows_the_liberty_middle(tmp_path):
    table = _dcalc(tmp_path)
    model = ROOT / "verilog" / f"{CELL}.v"
    output = icarus(tmp_path, CASES / "latch_tb.v", model)
    changes = [(float(time), int(level)) for time, level in re.findall(r"^q ([\d.]+) ([01x])$", output, re.M)]
    # transparent: D at 10 and 20 ns; held: D at 40 and 70 ns with GATE low; opening: GATE at 50 and 80 ns
    expected = [(10 + table[("Latch D to Q", "D", "^", "Q", "^")], 1),
                (20 + table[("Latch D to Q", "D", "v", "Q", "v")], 0),
                (50 + table[("Latch En to Q", "GATE", "^", "Q", "^")], 1),
                (80 + table[("Latch En to Q", "GATE", "^", "Q", "v")], 0)]
    assert changes[1:] == [(pytest.approx(time, abs=1e-3), level) for time, level in expected], output

    setuphold_follows(model, table, "GATE", "neg", "D")


def test_verilog_refuses_setup_without_hold():
    timing = latch.assemble(_cell(), ngspice.corner("tt"), _runs(), _constraints())
    timing.constraints = timing.constraints[:1]
    with pytest.raises(ValueError, match="D to GATE has setup only"):
        verilog.model(timing, "tt")


# one figure against a plain ngspice sweep

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_agrees_with_a_plain_sweep(edge):
    """The search at tt and the fastest slews, beside a row of setups 5 ps apart around it, each simulated in one
    ngspice session and judged by Q's end alone. A setup of the other D edge, or against GATE rising, lies hundreds
    of ps away."""
    folder = ROOT / "build" / "char" / "tests" / f"setup_{edge}"
    search = latch.Search(tables.describe(CELL), ngspice.corner("tt"), "setup", edge, 0, 0, folder / "search")
    setup_agrees_with_a_sweep(search, folder, CASES / "setup_sweep.sp")
