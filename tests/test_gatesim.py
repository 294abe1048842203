import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from errorguard.gatesim import (Gate, GateSimError, Latch, arrivals, chain, drivers, judge, main, path_delay,
                                read_model, read_models, read_run, simulate)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gatesim"
BLOCK = ROOT / "block" / "block.v"
BENCH = ROOT / "block" / "block_tb.v"
MODELS = ROOT / "verilog"
LATCH = "eghv_dlhq_1.v"
GATE = "eghv_lgcp_1.v"
# Made-up delays and limits for the latch, written over those of its committed model, so that the figures of these
# tests do not move with each characterisation.
STAND_IN = (
    (r"\(D => Q\) = \([\d.]+, [\d.]+\);", "(D => Q) = (0.1875, 0.2101);"),
    (r"\(posedge GATE => \(Q \+: D\)\) = \([\d.]+, [\d.]+\);", "(posedge GATE => (Q +: D)) = (0.2504, 0.2306);"),
    (r"\$setuphold\(negedge GATE, posedge D, [-\d.]+, [-\d.]+, notifier\);",
     "$setuphold(negedge GATE, posedge D, 0.1, -0.05, notifier);"),
    (r"\$setuphold\(negedge GATE, negedge D, [-\d.]+, [-\d.]+, notifier\);",
     "$setuphold(negedge GATE, negedge D, 0.12, -0.06, notifier);"),
)


def _stand_in_text():
    text = (MODELS / LATCH).read_text()
    for pattern, new in STAND_IN:
        text, count = re.subn(pattern, lambda match, new=new: new, text)
        assert count == 1, f"{pattern!r} is not in {LATCH} exactly once"
    return text


def _stand_in(folder):
    """The committed models, the latch's with made-up delays and limits, and the clock gate's compact stand-in."""
    folder.mkdir(parents=True, exist_ok=True)
    for model in MODELS.glob("*.v"):
        shutil.copy(model, folder)
    (folder / LATCH).write_text(_stand_in_text())
    shutil.copy(CASES / GATE, folder / GATE)
    return folder


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return _stand_in(tmp_path_factory.mktemp("models"))


def _main(capsys, tmp_path, netlist=BLOCK, bench=BENCH, models=MODELS):
    status = main(["--netlist", str(netlist), "--bench", str(bench), "--models", str(models),
                   "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def _models(tmp_path, name, change, pin=r"\w+"):
    """The models, with the delays of one path rewritten by change(rise, fall)."""
    folder = _stand_in(tmp_path / "models")
    model = folder / name
    delays = re.compile(rf"(\(\s*(?:posedge\s+)?{pin}\s*=>\s*(?:\w+|\(\s*\w+\s*\+:\s*\w+\s*\))\s*\)\s*=\s*\()\s*"
                        r"([\d.]+)\s*,\s*([\d.]+)\s*\)")
    text, count = delays.subn(lambda match: match.group(1) + "{:g}, {:g})".format(
        *change(float(match.group(2)), float(match.group(3)))), model.read_text())
    assert count == 1, f"{model}: {count} path delays"
    model.write_text(text)
    return folder


def _block(tmp_path, changes):
    """A copy of the block's netlist with each old text, found exactly once, replaced by its new text."""
    text = BLOCK.read_text()
    for old, new in changes.items():
        assert text.count(old) == 1, f"{old!r} is not in {BLOCK.name} exactly once"
        text = text.replace(old, new)
    path = tmp_path / "block.v"
    path.write_text(text)
    return path


# a fifth inverter in the east0 chain, so east0 is inverted
EXTRA_INVERTER = {
    "wire a0, a1, a2, a3;": "wire a0, a1, a2, a3, a4;",
    "eghv_inv_1 ua3 (.A(a3), .Y(east0));": "eghv_inv_1 ua3 (.A(a3), .Y(a4));\n    eghv_inv_1 ua4 (.A(a4), .Y(east0));",
}

# two more inverters in one chain, which becomes the slowest
LONG_EAST0 = {
    "wire a0, a1, a2, a3;": "wire a0, a1, a2, a3, a4, a5;",
    "eghv_inv_1 ua3 (.A(a3), .Y(east0));": "eghv_inv_1 ua3 (.A(a3), .Y(a4));\n    eghv_inv_1 ua4 (.A(a4), .Y(a5));\n"
                                          "    eghv_inv_1 ua5 (.A(a5), .Y(east0));",
}
LONG_NORTH3 = {
    "wire d0, d1, d2, d3, d4;": "wire d0, d1, d2, d3, d4, d5, d6;",
    "eghv_inv_1 ud6 (.A(d3), .Y(north3));": "eghv_inv_1 ud6 (.A(d3), .Y(d5));\n    eghv_inv_1 ud8 (.A(d5), .Y(d6));\n"
                                           "    eghv_inv_1 ud9 (.A(d6), .Y(north3));",
}


@pytest.fixture(scope="module")
def lines(tmp_path_factory, models):
    return simulate(BLOCK, BENCH, models, tmp_path_factory.mktemp("gatesim"))


# whole runs

@pytest.mark.parametrize("netlist", [BLOCK, CASES / "block_final_style.v"])
def test_block_passes(capsys, tmp_path, models, netlist):
    status, text = _main(capsys, tmp_path, netlist, models=models)
    assert status == 0, text
    assert "gatesim: pass (36 steps, 134 output changes, slowest 1.563 ns from west0 to east0)" in text
    assert "121 arrivals agree" in text and "west0 rise to east0 1083 ps" in text
    assert "through latches: 8 arrivals from a data edge while open and 3 from an enable edge that opens" in text
    assert "through clock gates: 6 arrivals from a clock edge at the gated clock and 6 at latches that it opens" in text
    assert (tmp_path / "out" / "block_tb" / "vvp.log").read_text().endswith("done 720000\n")


def test_block_passes_with_committed_models(capsys, tmp_path):
    status, text = _main(capsys, tmp_path)
    assert status == 0, text
    assert "gatesim: pass (36 steps, 134 output changes, slowest" in text and "121 arrivals agree" in text
    assert "through latches: 8 arrivals from a data edge while open and 3 from an enable edge that opens" in text
    assert "through clock gates: 6 arrivals from a clock edge at the gated clock and 6 at latches that it opens" in text


def test_extra_inverter_fails(capsys, tmp_path, models):
    status, text = _main(capsys, tmp_path, _block(tmp_path, EXTRA_INVERTER), models=models)
    assert status == 1
    assert "gatesim: FAIL (37 problems in east0)" in text
    assert "east0 ends step 1 at 0, expected 1" in text
    assert "east0 is inverted from west0 in the netlist" in text


# East0 and north3 tie in the block, so each case lengthens one of them.
@pytest.mark.parametrize("changes, path", [
    (LONG_EAST0, "west0 to east0"),
    (LONG_NORTH3, "south0 to north3"),
])
def test_slowest(capsys, tmp_path, models, changes, path):
    status, text = _main(capsys, tmp_path, _block(tmp_path, changes), models=models)
    assert status == 0, text
    assert f"slowest 1.840 ns from {path})" in text


def test_unknown_cell_fails(capsys, tmp_path, models):
    status, text = _main(capsys, tmp_path, _block(tmp_path, {"eghv_inv_1 ub1 ": "eghv_inv_2 ub1 "}), models=models)
    assert status == 1
    assert "gatesim: FAIL (iverilog exit" in text and "eghv_inv_2" in text


# path delays

def test_delay_sum():
    driven = drivers(CASES / "chain.v", read_models(MODELS))
    source, cells = chain(driven, "out")
    assert source == "in"
    assert [cell.name for cell in cells] == ["eghv_lsup_adapt_1"] + ["eghv_inv_1"] * 3

    # rise 529.1 + 124.4 + 153.2 + 124.4 ps, fall 1008.7 + 153.2 + 124.4 + 153.2 ps, each rounded to 1 ps
    assert path_delay(cells, True) == (Fraction("931.1"), 930)
    assert path_delay(cells, False) == (Fraction("1439.5"), 1439)


# The level shifter's rise is below its fall and the inverter's above, so the two swaps cover both orders, and
# the same holds for the stand-in latch's data and enable paths. The stand-in gate's clock rise is above its fall.
def _swapped(rise, fall):
    return fall, rise


def _doubled(rise, fall):
    return 2 * rise, 2 * fall


@pytest.mark.parametrize("name, change, pin, output", [
    ("eghv_inv_1.v", _swapped, "A", "north1"),
    ("eghv_lsup_adapt_1.v", _swapped, "A", "east0"),
    ("eghv_inv_1.v", _doubled, "A", "east0"),
    (LATCH, _swapped, "D", "east3"),
    (LATCH, _swapped, "GATE", "east3"),
    (GATE, _swapped, "CLK", "north4"),
    (GATE, _doubled, "CLK", "east4"),
])
def test_models_differ_from_simulated(tmp_path, models, name, change, pin, output):
    simulated = _models(tmp_path, name, change, pin)
    run = read_run(simulate(BLOCK, BENCH, simulated, tmp_path / "out"))
    assert judge(run) == []

    _, problems = arrivals(run, drivers(BLOCK, read_models(models)))
    assert output in {name for name, _ in problems}
    _, problems = arrivals(run, drivers(BLOCK, read_models(simulated)))
    assert problems == []


@pytest.mark.parametrize("late, agree", [(1, True), (2, False)])
def test_arrival_limit(lines, models, late, agree):
    edited = [line.replace("change 21083 east0 1", f"change {21083 + late} east0 1") for line in lines]
    assert edited != lines
    _, problems = arrivals(read_run(edited), drivers(BLOCK, read_models(models)))
    assert (problems == []) == agree
    if not agree:
        assert problems == [("east0", "west0 rise to east0 in step 1: 1085 ps simulated, 1083 ps from the models")]


# judgement

def test_glitch_fails(lines):
    at = lines.index("change 20994 east3 1")
    edited = lines[:at] + ["change 20900 east0 1", "change 20950 east0 0"] + lines[at:]
    assert ("east0", "east0 changes 3 times in step 1, a glitch") in judge(read_run(edited))


def test_change_with_input_held_fails(lines):
    at = lines.index("change 21083 east0 1") + 1
    edited = lines[:at] + ["change 21100 east1 1", "change 21200 east1 0"] + lines[at:]
    assert ("east1", "east1 changes to 1 at 21100 ps in step 1, with west1 held") in judge(read_run(edited))


def test_change_at_edge_fails(lines):
    edited = [line for line in lines if line != "change 21083 east0 1"]
    edited.insert(edited.index("change 20994 east3 1"), "change 20000 east0 1")
    assert judge(read_run(edited)) == [("east0", "east0 changes at 20000 ps in step 1, not after the west0 edge "
                                                 "at 20000 ps")]


# latches

# two inverters after the latch, so east3 keeps its polarity and its arrivals grow
AFTER_LATCH = {
    "wire d0, d1, d2, d3, d4;": "wire d0, d1, d2, d3, d4;\n    wire l0, l1;",
    "eghv_dlhq_1 ul0 (.D(a2), .GATE(b1), .Q(east3));": "eghv_dlhq_1 ul0 (.D(a2), .GATE(b1), .Q(l0));\n"
                                                       "    eghv_inv_1 uq0 (.A(l0), .Y(l1));\n"
                                                       "    eghv_inv_1 uq1 (.A(l1), .Y(east3));",
}


def test_latch_follows_while_open_and_holds_while_closed(lines):
    run = read_run(lines)
    assert run.latches == {"east3": Latch("west0", False, "west1", True),
                           "east4": Latch("west0", True, "north4", False),
                           "south4": Latch("south0", True, "north4", False)}
    assert judge(run) == []
    changed = sorted({step.number for step in run.steps for _, output, _ in step.changes if output == "east3"})
    assert changed == [0, 1, 2, 11, 14, 16, 17, 22, 23, 28, 35]
    closed = [step.number for step in run.steps
              if list(step.edges) == ["west0"] and step.before["west1"] == step.after["west1"] == "1"]
    assert closed == [10, 13, 20]


def test_latch_change_while_closed_fails(lines):
    edited = [line for line in lines if line != "change 221412 east3 1"]
    edited.insert(edited.index("edge 200000 west0 1") + 1, "change 200994 east3 1")
    assert judge(read_run(edited)) == [
        ("east3", "east3 changes to 1 at 200994 ps in step 10, with its latch closed by west1"),
        ("east3", "east3 ends step 10 at 1, expected 0"),
    ]


@pytest.mark.parametrize("old, new, message", [
    ("expect 10 east3 0", "expect 10 east3 1", "expects east3 at 1 with west0 at 1 and west1 at 1, where its own "
                                               "table keeps 0"),
    ("expect 1 east3 1", "expect 1 east3 0", "expects east3 at 0 with west0 at 1 and west1 at 0, where its own "
                                             "table keeps 1"),
])
def test_latch_wrong_expected_value_fails(lines, old, new, message):
    assert lines.count(old) == 1
    with pytest.raises(GateSimError, match=message):
        read_run([new if line == old else line for line in lines])


# Data edge while open: 806 ps to D and 188 ps through the stand-in. Enable edge: 1097 ps to GATE and 250 ps.
@pytest.mark.parametrize("line, offset, problem", [
    ("change 20994 east3 1", 1, None),
    ("change 20994 east3 1", 2, "west0 rise to east3 in step 1: 996 ps simulated, 994 ps from the models"),
    ("change 20994 east3 1", -2, "west0 rise to east3 in step 1: 992 ps simulated, 994 ps from the models"),
    ("change 221412 east3 1", 1, None),
    ("change 221412 east3 1", 2, "west1 fall to east3 in step 11: 1414 ps simulated, 1412 ps from the models"),
    ("change 221412 east3 1", -2, "west1 fall to east3 in step 11: 1410 ps simulated, 1412 ps from the models"),
])
def test_latch_arrival_limit(lines, models, line, offset, problem):
    time, rest = line.split()[1], " ".join(line.split()[2:])
    edited = [f"change {int(time) + offset} {rest}" if entry == line else entry for entry in lines]
    assert edited != lines
    found, problems = arrivals(read_run(edited), drivers(BLOCK, read_models(models)))
    assert problems == ([] if problem is None else [("east3", problem)])
    assert [(arrival.through, arrival.step) for arrival in found if arrival.output == "east3"] == [
        ("data", 1), ("data", 2), ("enable", 11), ("enable", 14), ("data", 17), ("enable", 22), ("data", 23),
        ("data", 28), ("data", 35)]


def test_latch_with_cells_after_it(capsys, tmp_path, models):
    status, text = _main(capsys, tmp_path, _block(tmp_path, AFTER_LATCH), models=models)
    assert status == 0, text
    # west0 fall: 1009 + 153 + 124 ps to D, 210 ps through the latch, then 153 + 124 ps
    assert "slowest 1.773 ns from west0 to east3)" in text
    assert "through latches: 8 arrivals from a data edge while open and 3 from an enable edge that opens" in text


@pytest.mark.parametrize("changes, problem", [
    ({".D(a2)": ".D(a1)"}, "east3 is inverted from west0 in the netlist, the bench has the opposite"),
    ({".GATE(b1)": ".GATE(b2)"}, "GATE of ul0 is not inverted from west1 in the netlist, the bench has the opposite"),
    ({".D(a2)": ".D(c1)"}, "D of ul0 comes from north0 in the netlist, the bench has west0"),
    ({".GATE(b1)": ".GATE(a1)"}, "GATE of ul0 comes from west0 in the netlist, the bench has west1"),
])
def test_latch_netlist_differs_from_bench(lines, models, tmp_path, changes, problem):
    _, problems = arrivals(read_run(lines), drivers(_block(tmp_path, changes), read_models(models)))
    assert ("east3", problem) in problems


def test_latch_pin_missing_fails(models, tmp_path):
    netlist = _block(tmp_path, {".GATE(b1), ": ""})
    with pytest.raises(GateSimError, match="instance ul0: expected pins D, GATE and Q of eghv_dlhq_1, found D, Q"):
        drivers(netlist, read_models(models))


def test_follows_row_through_latch_fails(lines, models, tmp_path):
    netlist = _block(tmp_path, {"eghv_inv_1 ua3 (.A(a3), .Y(east0));":
                                "eghv_dlhq_1 ua3 (.D(a3), .GATE(b1), .Q(east0));"})
    _, problems = arrivals(read_run(lines), drivers(netlist, read_models(models)))
    assert ("east0", "east0 comes through latch ua3 in the netlist, the bench has it follow west0") in problems


# A small run of one latch q with data d and enable g, both the same polarity.
OPENED = ["latches q d same g same", "step 0 0", "edge 0 d 0", "edge 0 g 1", "change 300 q 0", "expect 0 q 0"]


@pytest.mark.parametrize("run_lines, message", [
    (OPENED + ["step 1 20000", "edge 20000 d 1", "edge 20000 g 0", "expect 1 q 0", "done 40000"],
     "step 1 closes the latch of q while d changes, so the value it keeps is a race"),
    (["latches q d same g same", "step 0 0", "edge 0 d 0", "edge 0 g 0", "expect 0 q 0", "done 20000"],
     "the bench expects q in step 0, before its latch has taken a known value"),
    (["latches q d same d same"], "q has d as both its data and its enable"),
    (["latches q d same g"], "cannot read 'latches q d same g'"),
    (["follows q d same", "latches q d same g same"], "a second table row for q"),
])
def test_latch_rows_garbled_fail(run_lines, message):
    with pytest.raises(GateSimError, match=message):
        read_run(run_lines)


def test_latch_row_opens_and_holds():
    run = read_run(OPENED + ["step 1 20000", "edge 20000 g 0", "expect 1 q 0",
                             "step 2 40000", "edge 40000 d 1", "expect 2 q 0",
                             "step 3 60000", "edge 60000 g 1", "change 60400 q 1", "expect 3 q 1", "done 80000"])
    assert judge(run) == []


# latch models

def _latch_model(tmp_path, changes):
    text = _stand_in_text()
    for old, new in changes.items():
        assert text.count(old) == 1, f"{old!r} is not in the stand-in {LATCH} exactly once"
        text = text.replace(old, new)
    path = tmp_path / LATCH
    path.write_text(text)
    return path


CHECKS = ("    $setuphold(negedge GATE, posedge D, 0.1, -0.05, notifier);\n"
          "    $setuphold(negedge GATE, negedge D, 0.12, -0.06, notifier);\n")
VIOLATION = "  // a setup or hold violation leaves the state unknown\n  always @(notifier)\n    IQ = 1'bx;\n"
STAND_IN_CHECKS = (("negedge", "0.12", "-0.06"), ("posedge", "0.1", "-0.05"))


@pytest.mark.parametrize("changes, enable, checks", [
    ({}, ("0.2504", "0.2306"), STAND_IN_CHECKS),
    ({"(posedge GATE => (Q +: D))": "(GATE => Q)"}, ("0.2504", "0.2306"), STAND_IN_CHECKS),
    ({CHECKS: "    $setuphold(negedge GATE, D, 0.1, 0.05);\n", "  reg notifier;\n": "", VIOLATION: ""},
     ("0.2504", "0.2306"), (("", "0.1", "0.05"),)),
    ({CHECKS: "", "  reg notifier;\n": "", VIOLATION: ""}, ("0.2504", "0.2306"), ()),
    ({"output Q;": "output reg Q;", "  reg IQ;\n": "", "  assign Q = IQ;\n": "", "      IQ = D;": "      Q <= D;",
      "    IQ = 1'bx;": "    Q = 1'bx;", "always @(D or GATE)": "always @*"}, ("0.2504", "0.2306"), STAND_IN_CHECKS),
    ({"    if (GATE)\n      IQ = D;": "  begin\n    if (GATE) IQ <= D;\n  end", "assign Q = IQ;": "buf (Q, IQ);",
      "(D or GATE)": "(GATE, D, notifier)"}, ("0.2504", "0.2306"), STAND_IN_CHECKS),
])
def test_latch_model_forms(tmp_path, changes, enable, checks):
    cell = read_model(_latch_model(tmp_path, changes))
    assert (cell.name, cell.input, cell.enable, cell.output, cell.inverting) == ("eghv_dlhq_1", "D", "GATE", "Q", False)
    assert (cell.rise, cell.fall) == (Fraction("0.1875"), Fraction("0.2101"))
    assert (cell.enable_rise, cell.enable_fall) == tuple(map(Fraction, enable))
    assert cell.checks == tuple((edge, Fraction(setup), Fraction(hold)) for edge, setup, hold in checks)
    assert cell.pins == ("D", "GATE", "Q")


@pytest.mark.parametrize("old, new, message", [
    ("if (GATE)\n", "if (!GATE)\n", r"expected one 'always @\(D or GATE\) if \(GATE\) IQ = D;'"),
    ("      IQ = D;", "      IQ = GATE;", r"must test one input and copy the other"),
    ("      IQ = D;", "      IQ = D;\n    else IQ = 1'bx;", r"cannot read \"else IQ = 1'bx;\" in a latch model"),
    ("assign Q = IQ;", "assign Q = ~IQ;", r"expected 'reg IQ;' and 'assign Q = IQ;'"),
    ("always @(D or GATE)", "always @(D)", r"must wait on D and GATE, not D$"),
    ("  reg notifier;\n", "", r"notifier notifier is not a reg"),
    ("    IQ = 1'bx;", "    IQ = 1'b0;", r"cannot read \"always @\(notifier\) IQ = 1'b0;\""),
    ("always @(notifier)", "always @(D)", r"expected at most one 'always @\(notifier\) IQ = 1'bx;'"),
    ("(D => Q) = (0.1875, 0.2101);", "(D => Q) = (0.1875 0.2101);",
     r"cannot read specify statement '\(D => Q\) = \(0.1875 0.2101\)'"),
    ("(D => Q)", "(D => IQ)", r"cannot read specify statement '\(D => IQ\)"),
    ("(D => Q) = (0.1875, 0.2101);", "(D => Q) = (0.1875, 0.2101);\n    (D => Q) = (0.18, 0.21);",
     r"cannot read specify statement '\(D => Q\) = \(0.18, 0.21\)', or it is a second one"),
    ("$setuphold(negedge GATE, posedge D", "$setuphold(posedge GATE, posedge D",
     r"cannot read specify statement '\$setuphold\(posedge"),
    ("negedge D, 0.12", "posedge D, 0.12", r"cannot read specify statement '\$setuphold\(negedge GATE, posedge D, "
                                           r"0.12"),
    ("negedge D, 0.12", "D, 0.12", r"cannot read specify statement '\$setuphold\(negedge GATE, D, 0.12"),
    ("posedge D, 0.1,", "D, 0.1,", r"cannot read specify statement '\$setuphold\(negedge GATE, negedge D"),
    ("0.12, -0.06, notifier", "0.12, -0.06, other", r"the checks name notifiers notifier, other, expected one"),
    ("`timescale 1ns/1ps\n", "", r"expected one `timescale"),
])
def test_garbled_latch_model_fails(tmp_path, old, new, message):
    with pytest.raises(GateSimError, match=message):
        read_model(_latch_model(tmp_path, {old: new}))


@pytest.mark.parametrize("old, new, message", [
    ("(D => Q) = (0.1875, 0.2101);", "(D => Q) = (0.1875);", r"cannot read specify statement '\(D => Q\) = "
                                                             r"\(0.1875\)'"),
    ("(posedge GATE => (Q +: D)) = (0.2504, 0.2306);", "(posedge GATE => (Q +: D)) = (, 0.2306);",
     r"cannot read specify statement '\(posedge GATE"),
    ("    (D => Q) = (0.1875, 0.2101);\n", "", r"no data path '\(D => Q\) = \(rise, fall\);'"),
    ("    (posedge GATE => (Q +: D)) = (0.2504, 0.2306);\n", "",
     r"no enable path '\(GATE => Q\) = \(rise, fall\);' or '\(posedge GATE => \(Q \+: D\)\) = \(rise, fall\);'"),
])
def test_latch_model_missing_delay_fails(tmp_path, old, new, message):
    with pytest.raises(GateSimError, match=message):
        read_model(_latch_model(tmp_path, {old: new}))


# clock gates

def test_gate_arrivals(lines, models):
    found, problems = arrivals(read_run(lines), drivers(BLOCK, read_models(models)))
    assert problems == []
    gated = [(arrival.through, arrival.step, arrival.name, arrival.simulated, arrival.summed, arrival.exact)
             for arrival in found if arrival.through in ("gate", "gated")]

    # West1 rise: 529.1 + 124.4 + 153.2 ps to CLK, 300 ps through the stand-in gate, and 250.4 ps (Q rising) or
    # 230.6 ps (Q falling) through the stand-in latch. Fall: 1008.7 + 153.2 + 124.4 ps and 250 ps.
    def rise(step):
        return [("gate", step, "west1 rise to north4", 1106, 1106, Fraction("1106.7"))]

    def fall(step):
        return [("gate", step, "west1 fall to north4", 1536, 1536, Fraction("1536.3"))]

    def opened(step, ps, exact):
        return [("gated", step, f"west1 rise to {output}", ps, ps, Fraction(exact)) for output in ("east4", "south4")]

    assert gated == [*rise(19), *opened(19, 1356, "1357.1"), *fall(22), *rise(25), *opened(25, 1356, "1357.1"),
                     *fall(27), *rise(33), *opened(33, 1337, "1337.3"), *fall(34)]


@pytest.mark.parametrize("line, offset, problem", [
    ("change 501106 north4 1", 1, None),
    ("change 501106 north4 1", 2, "west1 rise to north4 in step 25: 1108 ps simulated, 1106 ps from the models"),
    ("change 501106 north4 1", -2, "west1 rise to north4 in step 25: 1104 ps simulated, 1106 ps from the models"),
    ("change 441536 north4 0", -1, None),
    ("change 441536 north4 0", 2, "west1 fall to north4 in step 22: 1538 ps simulated, 1536 ps from the models"),
    ("change 501356 east4 1", 1, None),
    ("change 501356 east4 1", 2, "west1 rise to east4 in step 25: 1358 ps simulated, 1356 ps from the models"),
    ("change 501356 south4 1", -1, None),
    ("change 501356 south4 1", -2, "west1 rise to south4 in step 25: 1354 ps simulated, 1356 ps from the models"),
])
def test_gate_arrival_limit(lines, models, line, offset, problem):
    assert lines.count(line) == 1
    time, rest = line.split()[1], " ".join(line.split()[2:])
    edited = [f"change {int(time) + offset} {rest}" if entry == line else entry for entry in lines]
    _, problems = arrivals(read_run(edited), drivers(BLOCK, read_models(models)))
    assert problems == ([] if problem is None else [(line.split()[2], problem)])


def test_gate_passes_and_holds(lines):
    run = read_run(lines)
    assert run.gates == {"north4": Gate("west1", False, "north0", False)}
    assert judge(run) == []

    # West1 rises in steps 19, 25, 30 and 33, with north0 taken low only before step 30.
    rises = [step.number for step in run.steps if step.edges.get("west1", (0, "", ""))[1:] == ("0", "1")]
    assert rises == [3, 9, 12, 15, 19, 25, 30, 33]
    changed = {output: sorted({step.number for step in run.steps for _, name, _ in step.changes if name == output})
               for output in ("north4", "east4", "south4")}
    assert changed == {"north4": [0, 19, 22, 25, 27, 33, 34], "east4": [19, 20, 25, 33], "south4": [19, 21, 25, 33]}
    assert [step.expected["east4"] for step in run.steps[18:20]] == ["x", "1"]


def _inserted(lines, after, new):
    at = lines.index(after) + 1
    return lines[:at] + new + lines[at:]


@pytest.mark.parametrize("after, new, problems", [
    ("change 600930 north1 0", ["change 601106 north4 1", "change 601200 north4 0"], [
        ("north4", "north4 changes to 1 at 601106 ps in step 30, with its gate off by north0"),
        ("north4", "north4 changes to 0 at 601200 ps in step 30, with its gate off by north0"),
        ("north4", "north4 changes 2 times in step 30, a glitch")]),
    ("edge 520000 north0 0", ["change 520500 north4 0", "change 520600 north4 1"], [
        ("north4", "north4 changes to 0 at 520500 ps in step 26, with west1 held"),
        ("north4", "north4 changes to 1 at 520600 ps in step 26, with west1 held"),
        ("north4", "north4 changes 2 times in step 26, a glitch")]),
    ("edge 460000 west0 0", ["change 460100 east4 1", "change 460200 east4 0"], [
        ("east4", "east4 changes to 1 at 460100 ps in step 23, with its latch closed by north4"),
        ("east4", "east4 changes to 0 at 460200 ps in step 23, with its latch closed by north4"),
        ("east4", "east4 changes 2 times in step 23, a glitch")]),
])
def test_gate_wrong_changes_fail(lines, after, new, problems):
    assert judge(read_run(_inserted(lines, after, new))) == problems


@pytest.mark.parametrize("old, new, message", [
    ("expect 19 north4 1", "expect 19 north4 0", "expects north4 at 0 with west1 at 1 and north0 at 1, where its own "
                                                 "table gives 1"),
    ("expect 30 north4 0", "expect 30 north4 1", "expects north4 at 1 with west1 at 1 and north0 at 0, where its own "
                                                 "table gives 0"),
    ("expect 23 east4 0", "expect 23 east4 1", "expects east4 at 1 with west0 at 0 and north4 at 0, where its own "
                                               "table keeps 0"),
    ("expect 19 east4 1", "expect 19 east4 x", "expects east4 at x with west0 at 0 and north4 at 1, where its own "
                                               "table keeps 1"),
    ("expect 18 east4 x", "expect 18 east4 0", "the bench expects east4 in step 18, before its latch has taken a "
                                               "known value"),
    ("expect 1 east0 1", "expect 1 east0 x", "the bench expects east0 at x with west0 at 1, against its own table"),
])
def test_gate_wrong_expected_value_fails(lines, old, new, message):
    assert lines.count(old) == 1
    with pytest.raises(GateSimError, match=message):
        read_run([new if line == old else line for line in lines])


# A small run of one clock gate q with clock c and enable e, both the same polarity, enabled with c low.
ENABLED = ["gates q c same e same", "step 0 0", "edge 0 c 0", "edge 0 e 1", "change 250 q 0", "expect 0 q 0"]


def test_gate_row_passes_and_stops():
    run = read_run(ENABLED + ["step 1 20000", "edge 20000 c 1", "change 20300 q 1", "expect 1 q 1",
                              "step 2 40000", "edge 40000 e 0", "expect 2 q 1",
                              "step 3 60000", "edge 60000 c 0", "edge 60000 e 1", "change 60250 q 0", "expect 3 q 0",
                              "step 4 80000", "edge 80000 e 0", "expect 4 q 0",
                              "step 5 100000", "edge 100000 c 1", "expect 5 q 0", "done 120000"])
    assert judge(run) == []
    assert [step.kept["q"] for step in run.steps] == ["x", "1", "1", "1", "1", "0"]


@pytest.mark.parametrize("run_lines, message", [
    (ENABLED + ["step 1 20000", "edge 20000 c 1", "edge 20000 e 0", "expect 1 q 1", "done 40000"],
     "step 1 changes e as c raises the clock of q, so the enable that its gate keeps is a race"),
    (["gates q c same e same", "step 0 0", "edge 0 c 1", "edge 0 e 1", "expect 0 q 1", "done 20000"],
     "the bench expects q in step 0, before its clock gate has taken a known enable"),
    (["gates q c same e same", "step 0 0", "edge 0 c 1", "edge 0 e 1", "expect 0 q x", "done 20000"],
     "the bench never expects q at a known value"),
    (["gates g c same e same", "latches q d same g same", "step 0 0", "edge 0 c 0", "edge 0 e 1", "edge 0 d 0",
      "expect 0 g 0", "expect 0 q x", "step 1 20000", "edge 20000 c 1", "change 20300 g 1", "change 20600 q 0",
      "expect 1 g 1", "expect 1 q 0", "step 2 40000", "edge 40000 c 0", "edge 40000 d 1", "expect 2 g 0",
      "expect 2 q 1", "done 60000"],
     "step 2 closes the latch of q while d changes, so the value it keeps is a race"),
    (["gates q c same c same"], "q has c as both its clock and its enable"),
    (["gates q c same e"], "cannot read 'gates q c same e'"),
    (["follows q d same", "gates q c same e same"], "a second table row for q"),
    (["follows p d same", "latches q d same p same"], "p is an output of an earlier row, and only a clock gate's "
                                                       "output may open a latch"),
    (["gates p c same e same", "latches q p same e same"], "p is an output of an earlier row"),
    (["follows p d same", "gates q p same e same"], "p is an output of an earlier row"),
    (["latches q d same p same", "gates p c same e same"], "p is an input of an earlier row"),
])
def test_gate_rows_garbled_fail(run_lines, message):
    with pytest.raises(GateSimError, match=message):
        read_run(run_lines)


# a gated clock inverted on its way to north4, and so to the latches that it opens
INVERTED_GCLK = {
    "wire d0, d1, d2, d3, d4;": "wire d0, d1, d2, d3, d4, g0;",
    ".GCLK(north4)": ".GCLK(g0)",
    "endmodule": "    eghv_inv_1 ug0 (.A(g0), .Y(north4));\nendmodule",
}


@pytest.mark.parametrize("changes, found", [
    ({".CLK(b2)": ".CLK(b1)"}, [("north4", "CLK of ucg is inverted from west1 in the netlist, the bench has the "
                                           "opposite")]),
    ({".GATE(c2)": ".GATE(c1)"}, [("north4", "GATE of ucg is inverted from north0 in the netlist, the bench has the "
                                             "opposite")]),
    ({".CLK(b2)": ".CLK(a2)"}, [("north4", "CLK of ucg comes from west0 in the netlist, the bench has west1")]),
    ({".GATE(c2)": ".GATE(d2)"}, [("north4", "GATE of ucg comes from south0 in the netlist, the bench has north0")]),
    ({"ul1 (.D(a3), .GATE(north4)": "ul1 (.D(a3), .GATE(b2)"},
     [("east4", "GATE of ul1 comes from west1 in the netlist, the bench has the clock gate ucg of north4")]),
    (INVERTED_GCLK, [("north4", "north4 is inverted from GCLK of ucg in the netlist, the bench has it not inverted"),
                     ("east4", "GATE of ul1 is inverted from north4 in the netlist, the bench has the opposite"),
                     ("south4", "GATE of ul2 is inverted from north4 in the netlist, the bench has the opposite")]),
    ({"eghv_lgcp_1 ucg (.CLK(b2), .GATE(c2), .GCLK(north4));": "eghv_dlhq_1 ucg (.D(c2), .GATE(b2), .Q(north4));"},
     [("north4", "north4 comes through latch ucg in the netlist, the bench has a clock gate on west1 and north0"),
      ("east4", "GATE of ul1 is opened by north4, whose clock gate is not found"),
      ("south4", "GATE of ul2 is opened by north4, whose clock gate is not found")]),
    ({"eghv_inv_1 ub3 (.A(b2), .Y(north1));": "eghv_lgcp_1 ub3 (.CLK(b2), .GATE(c2), .GCLK(north1));"},
     [("north1", "north1 comes through clock gate ub3 in the netlist, the bench has it follow west1")]),
    ({"eghv_dlhq_1 ul0 (.D(a2), .GATE(b1), .Q(east3));": "eghv_lgcp_1 ul0 (.CLK(b1), .GATE(a2), .GCLK(east3));"},
     [("east3", "east3 comes through clock gate ul0 in the netlist, the bench has a latch between west0 and it")]),
])
def test_gate_netlist_differs_from_bench(lines, models, tmp_path, changes, found):
    _, problems = arrivals(read_run(lines), drivers(_block(tmp_path, changes), read_models(models)))
    assert [problem for problem in problems if problem in found] == found


def test_gate_pin_missing_fails(models, tmp_path):
    netlist = _block(tmp_path, {".GATE(c2), ": ""})
    with pytest.raises(GateSimError, match="instance ucg: expected pins CLK, GATE and GCLK of eghv_lgcp_1, found "
                                           "CLK, GCLK"):
        drivers(netlist, read_models(models))


def test_gate_model_missing_fails(capsys, tmp_path, models):
    folder = tmp_path / "models"
    shutil.copytree(models, folder)
    (folder / GATE).unlink()
    status, text = _main(capsys, tmp_path, models=folder)
    assert status == 1
    assert "gatesim: FAIL (iverilog exit" in text and "Unknown module type: eghv_lgcp_1" in text


# clock gate models

def _gate_model(tmp_path, changes):
    text = (CASES / GATE).read_text()
    for old, new in changes.items():
        assert text.count(old) == 1, f"{old!r} is not in the stand-in {GATE} exactly once"
        text = text.replace(old, new)
    path = tmp_path / GATE
    path.write_text(text)
    return path


GATE_CHECKS = ("        $setuphold(posedge CLK, posedge GATE, 0.2, -0.1, notifier);\n"
               "        $setuphold(posedge CLK, negedge GATE, 0.25, -0.12, notifier);\n")
NO_NOTIFIER = {"reg IQ, notifier;": "reg IQ;", "    always @(notifier) IQ = 1'bx;\n": ""}


@pytest.mark.parametrize("changes, checks", [
    ({}, (("negedge", "0.25", "-0.12"), ("posedge", "0.2", "-0.1"))),
    ({"assign GCLK = CLK & IQ;": "and (GCLK, CLK, IQ);"}, (("negedge", "0.25", "-0.12"), ("posedge", "0.2", "-0.1"))),
    ({"assign GCLK = CLK & IQ;": "and g0 (GCLK, IQ, CLK);", "always @(CLK or GATE)": "always @*"},
     (("negedge", "0.25", "-0.12"), ("posedge", "0.2", "-0.1"))),
    ({"assign GCLK = CLK & IQ;": "assign GCLK = IQ & CLK;",
      "always @(CLK or GATE) if (!CLK) IQ = GATE;": "always @(GATE, CLK, notifier) begin if (~CLK) IQ <= GATE; end"},
     (("negedge", "0.25", "-0.12"), ("posedge", "0.2", "-0.1"))),
    ({GATE_CHECKS: "        $setuphold(posedge CLK, GATE, 0.2, -0.1);\n", **NO_NOTIFIER}, (("", "0.2", "-0.1"),)),
    ({GATE_CHECKS: "", **NO_NOTIFIER}, ()),
])
def test_gate_model_forms(tmp_path, changes, checks):
    cell = read_model(_gate_model(tmp_path, changes))
    assert (cell.name, cell.input, cell.enable, cell.output, cell.gate, cell.kind) == (
        "eghv_lgcp_1", "CLK", "GATE", "GCLK", True, "clock gate")
    assert (cell.rise, cell.fall, cell.inverting) == (Fraction("0.30"), Fraction("0.25"), False)
    assert cell.checks == tuple((edge, Fraction(setup), Fraction(hold)) for edge, setup, hold in checks)
    assert cell.pins == ("CLK", "GATE", "GCLK")


@pytest.mark.parametrize("old, new, message", [
    ("if (!CLK)", "if (CLK)", r"expected one 'always @\(CLK or GATE\) if \(!CLK\) IQ = GATE;'"),
    ("IQ = GATE;", "IQ = CLK;", r"the clock gate's if must test one input and copy the other, not "
                                r"'if \(!CLK\) IQ = CLK;'"),
    ("CLK & IQ", "CLK | IQ", r"expected 'reg IQ;' and 'assign GCLK = CLK & IQ;' or 'and \(GCLK, CLK, IQ\);'"),
    ("CLK & IQ", "GATE & IQ", r"expected 'reg IQ;' and 'assign GCLK = CLK & IQ;'"),
    ("reg IQ, notifier;", "reg notifier;", r"expected 'reg IQ;' and 'assign GCLK = CLK & IQ;'"),
    ("assign GCLK = CLK & IQ;", "assign GCLK = CLK & IQ;\n    initial IQ = 0;",
     r"cannot read 'initial IQ = 0;' in a clock gate model"),
    ("always @(CLK or GATE)", "always @(CLK)", r"must wait on CLK and GATE, not CLK$"),
    ("IQ = 1'bx;", "IQ = 1'b0;", r"cannot read \"always @\(notifier\) IQ = 1'b0;\" in a clock gate model"),
    ("(CLK => GCLK) = (0.30, 0.25);", "(CLK => GCLK) = (0.30);",
     r"cannot read specify statement '\(CLK => GCLK\) = \(0.30\)'"),
    ("        (CLK => GCLK) = (0.30, 0.25);\n", "", r"no clock path '\(CLK => GCLK\) = \(rise, fall\);'"),
    ("(CLK => GCLK) = (0.30, 0.25);", "(CLK => GCLK) = (0.30, 0.25);\n        (GATE => GCLK) = (0.1, 0.1);",
     r"cannot read specify statement '\(GATE => GCLK\) = \(0.1, 0.1\)'"),
    ("(CLK => GCLK)", "(posedge CLK => (GCLK +: GATE))", r"cannot read specify statement '\(posedge CLK"),
    ("$setuphold(posedge CLK, posedge GATE", "$setuphold(negedge CLK, posedge GATE",
     r"cannot read specify statement '\$setuphold\(negedge CLK"),
    ("negedge GATE, 0.25", "posedge GATE, 0.25",
     r"cannot read specify statement '\$setuphold\(posedge CLK, posedge GATE, 0.25, -0.12, notifier\)', or it is a "
     r"second one"),
    ("0.25, -0.12, notifier", "0.25, -0.12, other", r"the checks name notifiers notifier, other, expected one"),
    ("`timescale 1ns/1ps\n", "", r"expected one `timescale"),
])
def test_garbled_gate_model_fails(tmp_path, old, new, message):
    with pytest.raises(GateSimError, match=message):
        read_model(_gate_model(tmp_path, {old: new}))


def test_timing_check_outside_models_fails(capsys, tmp_path, models):
    netlist = _block(tmp_path, {"endmodule": "    specify\n        $setuphold(negedge west1, west0, 0.1, 0.05);\n"
                                             "    endspecify\nendmodule"})
    status, text = _main(capsys, tmp_path, netlist, models=models)
    assert status == 1
    assert "gatesim: FAIL (iverilog exit 0: " in text and "block.v:" in text
    assert "warning: Timing checks are not supported." in text


# simulator output

@pytest.mark.parametrize("old, new, message", [
    ("change 21083 east0 1", "change 21083 east0 one", "cannot read 'change 21083 east0 one'"),
    ("expect 1 east0 1", "expect 1 east0 0", "the bench expects east0 at 0 with west0 at 1"),
    ("done 720000", "", "cannot read ''"),
])
def test_garbled_output_fails(lines, old, new, message):
    assert lines.count(old) == 1
    with pytest.raises(GateSimError, match=message):
        read_run([new if line == old else line for line in lines])


def test_missing_final_line_fails(lines):
    assert lines[-1] == "done 720000"
    with pytest.raises(GateSimError, match="no final 'done' line"):
        read_run(lines[:-1])


# missing inputs and tools

@pytest.mark.parametrize("argument, message", [
    ("netlist", "nonexistent.v: no such file"),
    ("bench", "nonexistent.v: no such file"),
    ("models", "nonexistent.v: no such model folder"),
])
def test_missing_input_fails(capsys, tmp_path, argument, message):
    status, text = _main(capsys, tmp_path, **{argument: tmp_path / "nonexistent.v"})
    assert status == 1
    assert "gatesim: FAIL" in text and message in text


def test_garbled_model_fails(tmp_path):
    path = tmp_path / "eghv_inv_1.v"
    path.write_text((MODELS / "eghv_inv_1.v").read_text().replace("(0.1532, 0.1244)", "(0.1532)"))
    with pytest.raises(GateSimError, match=r"expected one specify path '\(A => Y\) = \(rise, fall\);'"):
        read_model(path)


def test_characterised_latch_model_is_read():
    cell = read_model(MODELS / "eghv_dlhq_1.v")
    assert (cell.input, cell.enable, cell.output) == ("D", "GATE", "Q")
    assert len(cell.checks) == 2


def test_characterised_clock_gate_model_is_read():
    cell = read_model(MODELS / GATE)
    assert (cell.input, cell.enable, cell.output, cell.kind) == ("CLK", "GATE", "GCLK", "clock gate")
    assert len(cell.checks) == 2


@pytest.mark.parametrize("tools, missing", [((), "iverilog"), (("iverilog",), "vvp")])
def test_missing_tool_fails(capsys, tmp_path, monkeypatch, tools, missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(folder))
    status, text = _main(capsys, tmp_path)
    assert status == 1
    assert f"gatesim: FAIL ({missing} is not on PATH)" in text
