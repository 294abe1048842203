"""The signoff bench qcrit_dlhq on stub runs, with one real ngspice run that does not converge."""

import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from errorguard import qcrit
from errorguard.benches import qcrit_dlhq
from errorguard.characterise import ngspice
from test_inputs import rule_table
from test_qcrit import GRID, SCHEMATIC, SUPPLY, Stub, threshold

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "qcrit"
WORKERS = 4
LISTED = {("x1", "x3"): 150.0, ("x2", "x4"): 98.0}


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* stub header\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(SCHEMATIC),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": f"{SUPPLY:g}"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def bench(tmp_path, capsys, stub, rules=None, **changes):
    """(exit status, stdout lines, stderr) of one run of the bench on stub runs."""
    argv = ["--workers", str(WORKERS)] + (["--rules", str(rules)] if rules else [])
    status = qcrit_dlhq.main(argv, environment(tmp_path, **changes), stub)
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def figures(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            assert match.group(1) not in found
            found[match.group(1)] = float(match.group(2))
    return found


def table(tmp_path):
    with open(tmp_path / "run" / "qcrit.csv", newline="") as stream:
        return list(csv.DictReader(stream))


# figures, notes and the table

def test_three_figures_and_the_table(tmp_path, capsys):
    status, lines, err = bench(tmp_path, capsys, Stub(flips=threshold(LISTED)))
    assert status == 0, err
    assert list(figures(lines)) == ["storage_min_fc", "clock_min_fc", "pair_min_fc"]
    assert lines[:2] == ["storage_min_fc = 500", "clock_min_fc = 500"]
    pair = figures(lines)["pair_min_fc"]
    assert pair < 98.0 <= pair * GRID
    notes = [line for line in lines if line.startswith("note: ")]
    assert len(notes) == 2 and len(lines) == 5
    assert notes[0].startswith("note: storage_min_fc of 500 fC is a bound and not a measured critical charge")
    assert notes[1].startswith("note: clock_min_fc of 500 fC is a bound")
    assert all(" = " not in note for note in notes)

    rows = table(tmp_path)
    assert list(rows[0]) == list(qcrit.FIELDS)
    assert len(rows) == 2 * (4 + 4 + 2)
    assert {row["corner"] for row in rows} == {"tt"} and {row["supply_v"] for row in rows} == {"3.3"}
    assert sorted((row["nodes"], row["stored"]) for row in rows if row["strike"] == "pair") == [
        ("X1 X3", "0"), ("X1 X3", "1"), ("X2 X4", "0"), ("X2 X4", "1")]
    assert re.search(r"qcrit_dlhq: tt, 20 strikes, 82 ngspice runs .* on 4 workers", err)


def test_nothing_flips(tmp_path, capsys):
    status, lines, err = bench(tmp_path, capsys, Stub())
    assert status == 0, err
    assert lines[:3] == ["storage_min_fc = 500", "clock_min_fc = 500", "pair_min_fc = 500"]
    assert [line.split(" of ")[0] for line in lines[3:]] == [f"note: {name}" for name in
                                                             ("storage_min_fc", "clock_min_fc", "pair_min_fc")]
    assert "no pair strike flips eghv_dlhq_1 at tt up to 500 fC" in lines[5]


def test_everything_flips(tmp_path, capsys):
    status, lines, err = bench(tmp_path, capsys, Stub(flips=lambda nodes, charge: True))
    assert status == 0, err
    assert lines[:3] == ["storage_min_fc = 0.1", "clock_min_fc = 0.1", "pair_min_fc = 0.1"]
    assert lines[3] == ("note: storage_min_fc of 0.1 fC is a bound and not a measured critical charge, because X1 "
                        "with 0 stored flips eghv_dlhq_1 at tt already at 0.1 fC")


# least of unequal figures

@pytest.mark.parametrize("name, first, second", [
    ("storage_min_fc", ("x1",), ("x3",)),
    ("clock_min_fc", ("gn1",), ("gp2",)),
    ("pair_min_fc", ("x1", "x3"), ("x2", "x4")),
])
@pytest.mark.parametrize("order", [(300.0, 240.0), (240.0, 300.0)], ids=["lower second", "lower first"])
def test_least_of_unequal_figures(tmp_path, capsys, name, first, second, order):
    thresholds = {first: order[0], second: order[1]}
    status, lines, err = bench(tmp_path, capsys, Stub(flips=threshold(thresholds)))
    assert status == 0, err
    found = figures(lines)[name]
    assert found < 240.0 <= found * GRID
    assert not any(line.startswith(f"note: {name} ") for line in lines)


def test_lowest_takes_the_first_of_equals_and_needs_a_row():
    rows = [qcrit.Row("tt", SUPPLY, qcrit.Strike("clock", (node,), 0), (1,), qcrit.Figure(200.0, 210.0, 12))
            for node in ("GN1", "GP1")]
    assert qcrit_dlhq.lowest(rows, "clock").strike.nodes == ("GN1",)
    with pytest.raises(qcrit_dlhq.BenchError, match="no pair strike was run, so pair_min_fc has no figure"):
        qcrit_dlhq.report(qcrit_dlhq.CELL, "tt", rows + [qcrit.Row("tt", SUPPLY, qcrit.Strike(
            "storage", ("X1",), 0), (1,), qcrit.Figure(200.0, 210.0, 12))])


# runs that fail

def failed(status, lines, err, tmp_path, message):
    assert status == 1
    assert lines == []
    assert re.search(message, err), err
    assert err.startswith("qcrit_dlhq: ") and len(err.splitlines()) == 1
    assert not (tmp_path / "run" / "qcrit.csv").exists()


@pytest.mark.parametrize("stub, message", [
    (Stub(flips=threshold(LISTED), texts={("03", "before_s2"): ""}), "no value for before_s2"),
    (Stub(flips=threshold(LISTED), texts={("05", "after_s0"): "3.3O"}), "after_s0 is not a number"),
    (Stub(flips=threshold(LISTED), texts={"state_d1": "Error: no such vector xcell.x4\n"}), "ngspice error"),
    (Stub(flips=threshold(LISTED), failing="pair_x2_x4_d1/07"), "pair_x2_x4_d1/07: ngspice exited with 1"),
    (Stub(flips=threshold(LISTED), texts={("04", "after_s3"): "1.65"}),
     "X4 after the pulse is at 1.65 V, not within 10% of a rail of 3.3 V"),
    (Stub(flips=threshold(LISTED), texts={("state_d0", "before_c1"): "0.4"}), "GP1 before the pulse is at 0.4 V"),
], ids=["missing measure", "garbled measure", "error line", "failed run", "undecided storage node",
        "undecided clock node"])
def test_bad_run_fails(tmp_path, capsys, stub, message):
    failed(*bench(tmp_path, capsys, stub), tmp_path, message)


def test_non_converging_run_fails(tmp_path, capsys):
    """The one deck that ngspice really runs: its transient stops with 'Timestep too small'."""
    stub = Stub(flips=threshold(LISTED))
    deck = (CASES / "timestep_too_small.sp").read_text()

    def run(text, folder, names):
        if Path(folder).name == "05" and Path(folder).parent.name == "pair_x1_x3_d1":
            return ngspice.run(deck, folder, names, cache=tmp_path / "cache")
        return stub(text, folder, names)

    status, lines, err = bench(tmp_path, capsys, run)
    failed(status, lines, err, tmp_path, "pair_x1_x3_d1/05: ngspice exited with 1")
    assert "Timestep too small" in (tmp_path / "run" / "pair_x1_x3_d1" / "05" / "ngspice.log").read_text()


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_DIR": " "}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD is not a positive number: '3.3V'"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD is not a positive number"),
    ({"SIGNOFF_NETLIST": str(CASES / "no_x4.spice")}, "X4 of the pair X2 and X4 is not one of the storage nodes"),
    ({"SIGNOFF_NETLIST": str(CASES / "missing.spice")}, "no netlist file"),
], ids=["no netlist", "blank folder", "garbled supply", "supply not a number", "netlist without X4",
        "missing netlist"])
def test_bad_setting_fails_before_any_run(tmp_path, capsys, changes, message):
    stub = Stub()
    failed(*bench(tmp_path, capsys, stub, **changes), tmp_path, message)
    assert stub.calls == []


def test_command_exits_non_zero():
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "errorguard.benches.qcrit_dlhq"], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "qcrit_dlhq: SIGNOFF_CORNER is not set\n"


# pairs from the rule table

def test_listed_pairs_on_the_extracted_netlist(tmp_path, capsys):
    """The extraction spells the nets in lower case, and the rule table's pairs still name them."""
    extracted = ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"
    status, lines, err = bench(tmp_path, capsys, Stub(flips=threshold(LISTED)), SIGNOFF_NETLIST=str(extracted))
    assert status == 0, err
    assert sorted({row["nodes"] for row in table(tmp_path) if row["strike"] == "pair"}) == ["x1 x3", "x2 x4"]



def test_committed_pairs():
    assert qcrit_dlhq.listed_pairs(qcrit_dlhq.CELL) == (("X1", "X3"), ("X2", "X4"))


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("pairs_*.toml")))
def test_pair_case(tmp_path, capsys, name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    assert set(case) <= {"says", "strikes", "template"} and ("says" in case) != ("strikes" in case), name
    stub = Stub(flips=threshold(LISTED))
    status, lines, err = bench(tmp_path, capsys, stub, rules=rule_table(case, tmp_path))
    if "says" in case:
        failed(status, lines, err, tmp_path, re.escape(case["says"]))
        assert all("state_d" in str(folder) for folder, _, _, _ in stub.calls)
        return
    assert status == 0, err
    listed = sorted({row["nodes"] for row in table(tmp_path) if row["strike"] == "pair"})
    assert listed == [" ".join(pair) for pair in case["strikes"]]
