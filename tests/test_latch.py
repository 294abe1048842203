"""The latch's characterisation: decks, searches, pass criteria, assembly, Liberty and Verilog views."""

import json
import re
import subprocess
from pathlib import Path

import pytest

from errorguard.characterise import latch, logic, ngspice, tables
from errorguard.views import liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "latch"
CELL = "eghv_dlhq_1"


def _cell(netlist=Path("probe_latch.spice"), function="IQ"):
    return tables.Cell("probe_latch", ("D", "GATE", "Q", "VDD", "VSS"), ("D", "GATE"), ("Q",),
                       {"Q": (function, logic.parse(function))}, 198.3744, netlist,
                       latch={"enable": "GATE", "data_in": "D"})


def _pwl(deck, source):
    """(time in ns, level) of a source's PWL, with {vdd} as 1."""
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    return [(float(time.rstrip("n")), 1 if level == "{vdd}" else int(level)) for time, level in
            zip(words[::2], words[1::2])]


def _middle(points, before):
    """The middle of the one edge that leaves level before."""
    for (start, first), (stop, second) in zip(points, points[1:]):
        if first == before and second != before:
            return (start + stop) / 2
    raise AssertionError(f"no edge from {before} in {points}")


# decks

@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_constraint_deck_times_d_against_gate_falling(kind, edge):
    corner = ngspice.corner("tt")
    low, high = latch.span(kind, 0.02, 0.25)
    ends = set()
    for gap in (low, 0.3, high):
        deck, names, moved = latch.constraint_deck(_cell(), corner, kind, edge, 0.02, 0.25, gap)
        clock, data = _pwl(deck, "VGATE"), _pwl(deck, "VD")
        before = 0 if edge == "rise" else 1
        assert [level for _, level in clock] == [1, 1, 0]
        assert [level for _, level in data] == [before, before, 1 - before]
        assert clock[2][0] - clock[1][0] == pytest.approx(0.25 / 0.6, abs=1e-4)
        assert data[2][0] - data[1][0] == pytest.approx(0.02 / 0.6, abs=1e-4)
        # setup: D's middle before GATE's; hold: after it
        offset = _middle(clock, 1) - _middle(data, before)
        assert offset == pytest.approx(gap if kind == "setup" else -gap, abs=1e-4)
        assert moved == pytest.approx(_middle(data, before), abs=1e-4)
        assert min(clock[1][0], data[1][0]) >= tables.START_NS - 1e-9
        ends.add(re.search(r"^\.tran \S+ (\S+)n$", deck, re.MULTILINE).group(1))
        if kind == "setup":
            target = "{vdd}" if edge == "rise" else "0"
            assert re.search(rf"^Bjudge_q judge_q 0 v=time < \S+n \? v\(q\) : {re.escape(target)}$", deck, re.M)
            assert f"{edge}=last" in deck and names == ["cross_q", "final_q"]
        else:
            assert f"peak_q {'max' if edge == 'rise' else 'min'} v(q)" in deck and names == ["peak_q", "final_q"]
    # one end for every trial of a search, and D's edge at the far end starts with the run
    assert len(ends) == 1
    far = latch.constraint_deck(_cell(), corner, kind, edge, 0.02, 0.25, high if kind == "setup" else low)[0]
    assert _pwl(far, "VD")[1][0] == pytest.approx(tables.START_NS, abs=1e-4)


def test_clock_deck_moves_d_only_while_gate_is_low():
    deck, ((open1, end1), (open2, end2)) = latch.clock_deck(_cell(), ngspice.corner("tt"), "Q", 0.25, 0.015)
    clock, data = _pwl(deck, "VGATE"), _pwl(deck, "VD")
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
    deck = latch.held_leakage_deck(_cell(), ngspice.corner("ss"), 0, 1)
    lines = deck.splitlines()
    assert ".option abstol=1e-15" in lines and "dc Vsweep 0 2 0.02" in lines
    assert "BGATE gate 0 v={vdd}*max(0, min(1, 1 - v(sweep)))" in lines
    assert "BD d 0 v={vdd}*(1 - 1*max(0, min(1, v(sweep) - 1)))" in lines
    assert {"print leakage", "print level_q"} <= set(lines)


# searches on stubs

class Stub:
    """Stands in for ngspice.run: a setup or hold trial works from a threshold gap on, and the delay of a captured
    output is 0.3 ns. Its output goes through ngspice.parse, as a real run's does."""

    def __init__(self, threshold, text=None):
        self.threshold, self.text, self.gaps = threshold, text, []

    def __call__(self, deck, folder, names):
        title = deck.splitlines()[0]
        gap = float(re.search(r", (\S+) ns$", title).group(1))
        self.gaps.append(gap)
        works = self.threshold is not None and gap >= self.threshold
        moved = _middle(_pwl(deck, "VD"), 0)
        if self.text is not None:
            text = self.text
        elif "setup" in title:
            text = f"cross_q = {(moved + 0.3) * 1e-9 if works else 1e-7}\nfinal_q = {3.3 if works else 0}\n"
        else:
            text = f"peak_q = {0.01 if works else 3.0}\nfinal_q = {0.0 if works else 3.3}\n"
        return ngspice.parse(text, names, folder)


def _search(monkeypatch, tmp_path, stub, kind="setup"):
    monkeypatch.setattr(latch.ngspice, "run", stub)
    return latch.Search(_cell(), ngspice.corner("tt"), kind, "rise", 0, 0, tmp_path)


@pytest.mark.parametrize("kind, threshold", [("setup", 0.4137), ("hold", -0.2513)])
def test_search_simulates_both_ends_first_and_finds_the_threshold(monkeypatch, tmp_path, kind, threshold):
    stub = Stub(threshold)
    value, runs = _search(monkeypatch, tmp_path, stub, kind).run()
    low, high = latch.span(kind, 0.02, 0.02)
    step = (high - low) / 2 ** latch.STEPS
    assert sorted(stub.gaps[:2]) == pytest.approx([low, high], abs=1e-5)
    assert runs == len(stub.gaps) == 2 + latch.STEPS
    assert threshold <= value < threshold + step


@pytest.mark.parametrize("threshold, says", [(None, "fails up to the ceiling"), (-100.0, "works down to the floor")])
def test_a_bound_is_an_error_and_never_a_figure(monkeypatch, tmp_path, threshold, says):
    with pytest.raises(tables.CharacterisationError, match=f"{says}.*gives no figure"):
        _search(monkeypatch, tmp_path, Stub(threshold)).run()


@pytest.mark.parametrize("text, says", [("cross_q = 1.2e-9\n", "no value for final_q"),
                                        ("cross_q = 1.2e-9\nfinal_q = 3.3e\n", "final_q is not a number"),
                                        ("cross_q = failed\nfinal_q = 3.3\n", "cross_q is not a number")])
def test_a_missing_or_garbled_measure_fails(monkeypatch, tmp_path, text, says):
    with pytest.raises(ngspice.SimulationError, match=says):
        _search(monkeypatch, tmp_path, Stub(0.4, text)).run()


# pass criteria, just inside and just past each limit

def _judge(kind, edge, result, reference=None):
    return latch.Search(_cell(), ngspice.corner("tt"), kind, edge, 0, 0, Path()).works(result, 5.0, reference)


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
    cell = _cell()
    for data in (0, 1):
        runs.append((("leakage", latch.leakage_state(cell, data, 1, data)), Path(f"open{data}"), {"leakage": 1e-12}))
        for stored in (0, 1):
            measured = level if (data, stored) == (0, 0) and level is not None else stored * 3.3
            runs.append((("leakage", latch.leakage_state(cell, data, 0, stored)), Path(f"held{data}{stored}"),
                         {"leakage": 1e-12, "level_q": measured}))
    return runs


def _constraints():
    return {(kind, edge, row, column): 0.1 * row - 0.05 * column + (0.3 if kind == "setup" else -0.2)
            for kind, _ in latch.KINDS for edge in ("rise", "fall")
            for row in range(3) for column in range(3)}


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

def _committed(corner):
    return ROOT / "lib" / f"eghv_{corner}.lib"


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
    netlist = tmp_path / "one.v"
    netlist.write_text("module one (d, g, q);\n input d, g;\n output q;\n"
                       f" {CELL} u (.D(d), .GATE(g), .Q(q));\nendmodule\n")
    script = tmp_path / "one.tcl"
    script.write_text(f"read_liberty {_committed(corner)}\nread_verilog {netlist}\nlink_design one\n{commands}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"error|warning|critical", output, re.IGNORECASE), output
    return output


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_the_latch(tmp_path, corner):
    output = _sta(tmp_path, corner, f"report_lib_cell eghv_{corner}/{CELL}")
    for line in (" Q output function=IQ", " IQ internal", " IQN internal", "  Latch D to Q", "  Latch En to Q",
                 "  setup", "  hold"):
        assert line in output.splitlines(), output


def _dcalc(tmp_path, corner="tt"):
    """OpenSTA's table values at a transition of 0.25 ns on D and GATE and 15 fF on Q: {(arc type, from, edge, to,
    edge): ns}."""
    output = _sta(tmp_path, corner, "create_clock -name gate -period 20 [get_ports g]\n"
                  "set_clock_transition 0.25 [get_clocks gate]\nset_input_transition 0.25 [get_ports {d g}]\n"
                  "set_load 0.015 [get_ports q]\n"
                  + "\n".join(f"report_dcalc -from [get_pins u/{start}] -to [get_pins u/{end}] -digits 4{extra}"
                              for start, end, extra in (("D", "Q", ""), ("GATE", "Q", ""), ("GATE", "D", ""),
                                                        ("GATE", "D", " -min"))))
    values, kind, arc = {}, None, None
    for line in output.splitlines():
        if found := re.match(r"Arc type: (.+)$", line):
            kind = found.group(1)
        elif found := re.match(r"(\w+) ([v^]) -> (\w+) ([v^])$", line):
            arc = found.groups()
        elif found := re.match(r"(?:Delay|Check) = (\S+)$", line):
            values[(kind, *arc)] = float(found.group(1))
    return values


def test_yosys_reads_the_latch():
    """Yosys builds no logic from the clock gate's statetable and would stop at it, so it is told to leave out cells
    with an output of no function."""
    script = f"read_liberty -ignore_miss_func {_committed('tt')}; write_json /dev/stdout"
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
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(CASES / "latch_tb.v"),
                               str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    # Icarus parses $setuphold and does not check it
    messages = (compiled.stdout + compiled.stderr).splitlines()
    warning = re.compile(r"\.v:\d+: warning: Timing checks are not supported\.")
    assert messages and all(warning.search(line) for line in messages)

    ran = subprocess.run(["vvp", "-N", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0 and ran.stderr == "", ran.stderr
    changes = [(float(time), int(level)) for time, level in re.findall(r"^q ([\d.]+) ([01x])$", ran.stdout, re.M)]
    # transparent: D at 10 and 20 ns; held: D at 40 and 70 ns with GATE low; opening: GATE at 50 and 80 ns
    expected = [(10 + table[("Latch D to Q", "D", "^", "Q", "^")], 1),
                (20 + table[("Latch D to Q", "D", "v", "Q", "v")], 0),
                (50 + table[("Latch En to Q", "GATE", "^", "Q", "^")], 1),
                (80 + table[("Latch En to Q", "GATE", "^", "Q", "v")], 0)]
    assert changes[1:] == [(pytest.approx(time, abs=1e-3), level) for time, level in expected], ran.stdout

    limits = re.findall(r"\$setuphold\(negedge GATE, (pos|neg)edge D, (\S+), (\S+), notifier\);", model.read_text())
    stated = {edge: (float(setup), float(hold)) for edge, setup, hold in limits}
    assert stated == {"pos": pytest.approx((table[("setup", "GATE", "v", "D", "^")],
                                            table[("hold", "GATE", "v", "D", "^")]), abs=1e-4),
                      "neg": pytest.approx((table[("setup", "GATE", "v", "D", "v")],
                                            table[("hold", "GATE", "v", "D", "v")]), abs=1e-4)}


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
    corner = ngspice.corner("tt")
    cell = tables.describe(CELL)
    folder = ROOT / "build" / "char" / "tests" / f"setup_{edge}"
    value, _ = latch.Search(cell, corner, "setup", edge, 0, 0, folder / "search").run()
    before, after = (0, 1) if edge == "rise" else (1, 0)
    step, count = 0.005, 25
    first = round(value, 3) + step * (count // 2)
    deck = (f"* {CELL} setup of D {edge}, a row of trials\n{ngspice.header(corner)}.include {cell.netlist}\n"
            f".param before={before} after={after} first={first} step={-step} count={count}\n"
            + (CASES / "setup_sweep.sp").read_text())
    swept = ngspice.run(deck, folder / "sweep", ["sweep_trials", "sweep_working", "sweep_last", "sweep_gaps"])
    assert swept["sweep_trials"] == count and swept["sweep_gaps"] == 0
    assert 0 < swept["sweep_working"] < count, swept
    low, high = latch.span("setup", 0.02, 0.02)
    assert abs(value - swept["sweep_last"]) <= step + (high - low) / 2 ** latch.STEPS, (value, swept)
