import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from errorguard.gatesim import (GateSimError, arrivals, chain, drivers, judge, main, path_delay, read_model,
                                read_models, read_run, simulate)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gatesim"
BLOCK = ROOT / "block" / "block.v"
BENCH = ROOT / "block" / "block_tb.v"
MODELS = ROOT / "verilog"


def _main(capsys, tmp_path, netlist=BLOCK, bench=BENCH, models=MODELS):
    status = main(["--netlist", str(netlist), "--bench", str(bench), "--models", str(models),
                   "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def _models(tmp_path, name, change):
    """The committed models, with the path delays of one rewritten by change(rise, fall)."""
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    model = folder / name
    delays = re.compile(r"(=>\s*\w+\s*\)\s*=\s*\()\s*([\d.]+)\s*,\s*([\d.]+)\s*\)")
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
def lines(tmp_path_factory):
    return simulate(BLOCK, BENCH, MODELS, tmp_path_factory.mktemp("gatesim"))


# whole runs

@pytest.mark.parametrize("netlist", [BLOCK, CASES / "block_final_style.v"])
def test_block_passes(capsys, tmp_path, netlist):
    status, text = _main(capsys, tmp_path, netlist)
    assert status == 0, text
    assert "gatesim: pass (11 steps, 50 output changes, slowest 1.498 ns from west0 to east0)" in text
    assert "40 arrivals agree" in text and "west0 rise to east0 1083 ps" in text
    assert (tmp_path / "out" / "block_tb" / "vvp.log").read_text().endswith("done 220000\n")


def test_extra_inverter_fails(capsys, tmp_path):
    status, text = _main(capsys, tmp_path, _block(tmp_path, EXTRA_INVERTER))
    assert status == 1
    assert "gatesim: FAIL (12 problems in east0)" in text
    assert "east0 ends step 1 at 0, expected 1" in text
    assert "east0 is inverted from west0 in the netlist" in text


# East0 and north3 tie in the block, so each case lengthens one of them.
@pytest.mark.parametrize("changes, path", [
    (LONG_EAST0, "west0 to east0"),
    (LONG_NORTH3, "south0 to north3"),
])
def test_slowest(capsys, tmp_path, changes, path):
    status, text = _main(capsys, tmp_path, _block(tmp_path, changes))
    assert status == 0, text
    assert f"slowest 1.775 ns from {path})" in text


def test_unknown_cell_fails(capsys, tmp_path):
    status, text = _main(capsys, tmp_path, _block(tmp_path, {"eghv_inv_1 ub1 ": "eghv_inv_2 ub1 "}))
    assert status == 1
    assert "gatesim: FAIL (iverilog exit" in text and "eghv_inv_2" in text


# path delays

def test_delay_sum():
    driven = drivers(CASES / "chain.v", read_models(MODELS))
    source, cells = chain(driven, "out")
    assert source == "in"
    assert [cell.name for cell in cells] == ["eghv_lsup_adapt_1"] + ["eghv_inv_1"] * 3

    # rise 529.1 + 124.4 + 153.2 + 124.4 ps, fall 943.8 + 153.2 + 124.4 + 153.2 ps, each rounded to 1 ps
    assert path_delay(cells, True) == (Fraction("931.1"), 930)
    assert path_delay(cells, False) == (Fraction("1374.6"), 1374)


# The level shifter's rise is below its fall and the inverter's above, so the two swaps cover both orders.
def _swapped(rise, fall):
    return fall, rise


def _doubled(rise, fall):
    return 2 * rise, 2 * fall


@pytest.mark.parametrize("name, change, output", [
    ("eghv_inv_1.v", _swapped, "north1"),
    ("eghv_lsup_adapt_1.v", _swapped, "east0"),
    ("eghv_inv_1.v", _doubled, "east0"),
])
def test_models_differ_from_simulated(tmp_path, name, change, output):
    simulated = _models(tmp_path, name, change)
    run = read_run(simulate(BLOCK, BENCH, simulated, tmp_path / "out"))
    assert judge(run) == []

    _, problems = arrivals(run, drivers(BLOCK, read_models(MODELS)))
    assert output in {name for name, _ in problems}
    _, problems = arrivals(run, drivers(BLOCK, read_models(simulated)))
    assert problems == []


@pytest.mark.parametrize("late, agree", [(1, True), (2, False)])
def test_arrival_limit(lines, late, agree):
    edited = [line.replace("change 21083 east0 1", f"change {21083 + late} east0 1") for line in lines]
    assert edited != lines
    _, problems = arrivals(read_run(edited), drivers(BLOCK, read_models(MODELS)))
    assert (problems == []) == agree
    if not agree:
        assert problems == [("east0", "west0 rise to east0 in step 1: 1085 ps simulated, 1083 ps from the models")]


# judgement

def test_glitch_fails(lines):
    at = lines.index("change 21083 east0 1")
    edited = lines[:at] + ["change 20900 east0 1", "change 21000 east0 0"] + lines[at:]
    assert ("east0", "east0 changes 3 times in step 1, a glitch") in judge(read_run(edited))


def test_change_with_input_held_fails(lines):
    at = lines.index("change 21083 east0 1") + 1
    edited = lines[:at] + ["change 21100 east1 1", "change 21200 east1 0"] + lines[at:]
    assert ("east1", "east1 changes to 1 at 21100 ps in step 1, with west1 held") in judge(read_run(edited))


def test_change_at_edge_fails(lines):
    edited = [line.replace("change 21083 east0 1", "change 20000 east0 1") for line in lines]
    assert judge(read_run(edited)) == [("east0", "east0 changes at 20000 ps in step 1, not after the west0 edge "
                                                 "at 20000 ps")]


# simulator output

@pytest.mark.parametrize("old, new, message", [
    ("change 21083 east0 1", "change 21083 east0 one", "cannot read 'change 21083 east0 one'"),
    ("expect 1 east0 1", "expect 1 east0 0", "the bench expects east0 at 0 with west0 at 1"),
    ("done 220000", "", "cannot read ''"),
])
def test_garbled_output_fails(lines, old, new, message):
    assert lines.count(old) == 1
    with pytest.raises(GateSimError, match=message):
        read_run([new if line == old else line for line in lines])


def test_missing_final_line_fails(lines):
    assert lines[-1] == "done 220000"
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


def test_latch_model_is_read_and_refused_on_a_path(tmp_path):
    assert read_model(MODELS / "eghv_dlhq_1.v").storage
    netlist = tmp_path / "latched.v"
    netlist.write_text("module latched (d, g, q);\n  input d, g;\n  output q;\n"
                       "  eghv_dlhq_1 u0 (.D(d), .GATE(g), .Q(q));\nendmodule\n")
    with pytest.raises(GateSimError, match="eghv_dlhq_1 stores a level"):
        drivers(netlist, read_models(MODELS))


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
