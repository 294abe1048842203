"""Critical charge of the clock gate on stub runs: its nodes, its scenarios, the load's judge and the bench
qcrit_lgcp."""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from errorguard import qcrit
from errorguard.benches import qcrit_dlhq, qcrit_lgcp
from errorguard.characterise import ngspice
from test_qcrit import GRID, kit_schematic, threshold

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "eghv_lgcp_1.spice"
LOAD = ROOT / "cells" / "eghv_dlhq_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "eghv_lgcp_1.spice"
EXTRACTED_LOAD = ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"
KIT_EXTRACTED = ROOT / "build" / "kit" / "sg13g2_lgcp_1.spice"
KIT_LOAD = ROOT / "build" / "kit" / "sg13g2_dlhq_1.spice"
GATE = qcrit.CELLS["eghv_lgcp_1"]
SUPPLY = 3.3
WORKERS = 4
STAGE = ("gn", "gclk")


# stub runs

def gate_levels(stored, phase, load):
    """The clock gate in one scenario: X2 = X4 = the latched enable, GCLK high only with 1 latched and CLK high, and
    the load's X1 = X3 = !Q."""
    closed = phase == "closed"
    gclk = int(closed and stored == 1)
    held = load or 0
    return {"x1": 1 - stored, "x2": stored, "x3": 1 - stored, "x4": stored,
            "cn1": 1 - closed, "cp1": int(closed), "cn2": 1 - closed, "cp2": int(closed), "gn": 1 - gclk, "gclk": gclk,
            "xload.x1": 1 - held, "xload.x2": held, "xload.x3": 1 - held, "xload.x4": held, "load_q": held}


class GateStub:
    """Answers each run of the clock gate's deck with the text that ngspice would print. A strike whose charge,
    driven away from the struck nodes' levels, reaches flips(nodes, charge) turns the load over when it hits a clock
    or output stage node, and the gate's storage nodes otherwise."""

    def __init__(self, flips=lambda nodes, charge: False, texts=None, failing=None):
        self.flips = flips
        self.texts = texts or {}
        self.failing = failing
        self.calls = []

    def __call__(self, deck, folder, names):
        folder = Path(folder)
        supply = float(re.search(r"^VVDD vdd 0 (\S+)$", deck, re.MULTILINE).group(1))
        stored, opened, load = re.match(r"\* \S+ d(\d)(_open)?(?:_q(\d))? ", deck).groups()
        levels = gate_levels(int(stored), "open" if opened else "closed", None if load is None else int(load))
        sources = re.findall(r"^ISTRIKE\d+ (\S+) (\S+) EXP\(0 (\S+) ", deck, re.MULTILINE)
        struck, away = [], True
        for plus, minus, peak in sources:
            node = (plus if minus == "0" else minus).removeprefix("xcell.")
            struck.append(node)
            away = away and levels[node] == (1 if minus == "0" else 0)
        charge = sum(float(peak) for _, _, peak in sources) * (qcrit.TAU_FALL - qcrit.TAU_RISE) * 1e15
        self.calls.append((folder, charge, tuple(struck), deck))
        if self.failing and self.failing in str(folder):
            raise ngspice.SimulationError(f"{folder}: ngspice exited with 1")

        flipped = bool(sources) and away and self.flips(tuple(struck), charge)
        through_clock = any(node in STAGE or node.startswith("c") for node in struck)
        lines = []
        for name, net in re.findall(r"^\.meas tran (\w+) find v\(([\w.]+)\)", deck, re.MULTILINE):
            node = net.removeprefix("xcell.")
            level = levels[node]
            if name.startswith("after") and flipped and node.startswith("xload.") == through_clock:
                level = 1 - level
            value = self.texts.get((f"{folder.parent.name}/{folder.name}", name),
                                   self.texts.get((folder.name, name), f"{level * supply:g}"))
            lines.append(f"{name} = {value}")
        return ngspice.parse("\n".join(lines) + "\n" + self.texts.get(folder.name, ""), names, folder)


def setups(tmp_path, netlist=SCHEMATIC, load=LOAD):
    header = tmp_path / "header.spice"
    header.write_text("* stub header\n")
    return {"tt": qcrit.Setup(header, netlist, tmp_path / "tt", SUPPLY, load)}


def study(tmp_path, stub, pairs=None, **changes):
    return qcrit.study(GATE, setups(tmp_path, **changes), stub, WORKERS, pairs)


def rows_of(rows, kind):
    return [row for row in rows if row.strike.kind == kind]


# nodes

@pytest.mark.parametrize("cell, netlist, load, storage, clock, stage, loaded", [
    (GATE, SCHEMATIC, LOAD, ("X1", "X2", "X3", "X4"), ("CN1", "CP1", "CN2", "CP2"), ("GN", "GCLK"),
     ("X1", "X2", "X3", "X4")),
    (GATE, EXTRACTED, EXTRACTED_LOAD, ("x1", "x2", "x3", "x4"), ("cn1", "cp1", "cn2", "cp2"), ("gn", "GCLK"),
     ("x1", "x2", "x3", "x4")),
    (qcrit.CELLS["sg13g2_lgcp_1"], KIT_EXTRACTED, KIT_LOAD, ("int_gate", "net1"), ("clkb", "clkbb"),
     ("net3", "GCLK"), ("qint", "qint_b")),
], ids=["our schematic", "our extracted netlist", "kit extracted netlist"])
def test_nodes_of_the_clock_gate(cell, netlist, load, storage, clock, stage, loaded):
    found = qcrit.find_nodes(cell, netlist, load)
    assert (found.storage, found.clock, found.stage, found.loaded.storage) == (storage, clock, stage, loaded)


def test_roles_of_the_clock_gate():
    roles = dict(qcrit.find_nodes(GATE, EXTRACTED, EXTRACTED_LOAD).roles)
    assert roles == {"x1": "storage, written", "x2": "storage", "x3": "storage, written", "x4": "storage",
                     "cn1": "clock, inverts CLK", "cp1": "clock, inverts cn1", "cn2": "clock, inverts CLK",
                     "cp2": "clock, inverts cn2", "gn": "output stage, switched by CLK x2 x4",
                     "GCLK": "output stage, inverts gn"}
    roles = dict(qcrit.find_nodes(qcrit.CELLS["sg13g2_lgcp_1"], kit_schematic(), kit_schematic()).roles)
    assert roles["net3"] == "output stage, switched by CLK int_GATE"


@pytest.mark.parametrize("cell, load, message", [
    (GATE, None, "no netlist of the load eghv_dlhq_1"),
    (GATE, ROOT / "tests" / "cases" / "qcrit" / "missing.spice", "missing.spice: no netlist of the load"),
    (replace(GATE, load="eghv_lgcp_1"), LOAD, "its load eghv_lgcp_1 is not one of the latches"),
    (replace(GATE, enable_high=True), LOAD, "a clock gate's latch must be open while CLK is low"),
    (replace(GATE, output="Q"), LOAD, "has no port Q"),
], ids=["no load netlist", "missing load netlist", "load not a latch", "gate open while CLK is high", "no such output"])
def test_gate_refused_before_any_run(tmp_path, cell, load, message):
    stub = GateStub()
    with pytest.raises(qcrit.QcritError, match=message):
        qcrit.study(cell, setups(tmp_path, load=load), stub, WORKERS)
    assert stub.calls == []


# scenarios and strikes

def test_output_stage_struck_in_both_phases_and_no_storage_strike_while_open(tmp_path):
    stub = GateStub()
    rows = study(tmp_path, stub)
    assert len(rows) == 12 + 12 + 8 + 6
    assert {(row.strike.kind, row.strike.phase) for row in rows} == {
        ("storage", "closed"), ("clock", "closed"), ("pair", "closed"), ("output", "closed"), ("output", "open")}
    assert sorted(row.strike.label for row in rows_of(rows, "output")) == sorted(
        f"output_{node}_{tag}" for node in STAGE for tag in ("d0_q0", "d0_q1", "d1_open_q0", "d1_open_q1"))

    # GCLK at 0 before every output strike, so charge goes into it and out of GN
    for row in rows_of(rows, "output"):
        assert row.levels == ((1,) if row.strike.nodes == ("GN",) else (0,))
    decks = {folder.parent.name: deck for folder, _, _, deck in stub.calls if folder.name == "00"}
    assert re.search(r"^ISTRIKE0 0 gclk EXP\(0 \S+ 1\.05e-08 ", decks["output_gclk_d1_open_q0"], re.MULTILINE)
    assert re.search(r"^ISTRIKE0 xcell\.gn 0 ", decks["output_gn_d0_q1"], re.MULTILINE)

    # CLK stays low in the open phase, and rises to close the latch otherwise
    enable = re.search(r"^VENABLE enable 0 (.*)$", decks["output_gn_d1_open_q0"], re.MULTILINE).group(1)
    assert enable.endswith("4.1e-09 0)")
    enable = re.search(r"^VENABLE enable 0 (.*)$", decks["output_gn_d0_q0"], re.MULTILINE).group(1)
    assert enable.endswith("8.1e-09 3.3)")


@pytest.mark.parametrize("kind, nodes", [("storage", ("X1",)), ("pair", ("X1", "X3"))])
def test_storage_strike_while_open_is_refused(tmp_path, kind, nodes):
    cell = qcrit.find_nodes(GATE, SCHEMATIC, LOAD)
    setup = setups(tmp_path)["tt"]
    strike = qcrit.Strike(kind, nodes, 1, "open", 0)
    levels = {node: 0 for node in nodes}
    with pytest.raises(qcrit.QcritError, match=f"{strike.label}: no storage node is struck while the latch is open"):
        qcrit.deck(cell, setup, 1, strike, 100.0, levels)
    stub = GateStub()
    with pytest.raises(qcrit.QcritError, match="while the latch is open"):
        qcrit.critical(cell, setup, strike, levels, stub)
    assert stub.calls == []


def test_latch_has_no_open_phase(tmp_path):
    setup = setups(tmp_path)["tt"]
    with pytest.raises(qcrit.QcritError, match="no deck for the latch open"):
        qcrit.deck(qcrit.CELLS["eghv_dlhq_1"], setup, 1, phase="open")


# the load's judge

def test_a_load_that_turns_over_is_an_upset(tmp_path):
    stub = GateStub(flips=threshold({("gclk",): 150.0}))
    rows = study(tmp_path, stub)
    for row in rows:
        if row.strike.nodes == ("GCLK",):
            assert row.figure.safe_fc < 150.0 <= row.figure.upset_fc
        else:
            assert row.figure.bound == "no upset"
    assert qcrit.least(rows, "clock", "tt").strike.nodes == ("GCLK",)
    assert qcrit.least(rows, "storage", "tt").figure.bound == "no upset"


def test_upset_reads_every_load_node():
    cell = qcrit.find_nodes(GATE, SCHEMATIC, LOAD)
    strike = qcrit.Strike("output", ("GN",), 0, "closed", 1)
    levels = gate_levels(0, "closed", 1)
    state = {node: levels[node.lower()] for _, nodes, _ in qcrit.watched(cell) for node in nodes}
    assert state["xload.X2"] == 1 and state["GCLK"] == 0
    values = {}
    for group, nodes, judged in qcrit.watched(cell):
        for number, node in enumerate(nodes):
            values[f"before_{group}{number}"] = state[node] * SUPPLY
            if judged:
                values[f"after_{group}{number}"] = state[node] * SUPPLY
    assert not qcrit.upset(cell, strike, values, state, SUPPLY, "run")
    for number, node in enumerate(qcrit.load_nodes(cell)):
        turned = dict(values, **{f"after_l{number}": (1 - state[node]) * SUPPLY})
        assert qcrit.upset(cell, strike, turned, state, SUPPLY, "run"), node


@pytest.mark.parametrize("texts, message", [
    ({("state_d0_q1", "before_q"): "0"}, "GCLK and the load's Q stand at 0 and 0 before the pulse, where eghv_lgcp_1 "
                                         "stored 0, load holds 1 needs 0 and 1"),
    ({("state_d1", "before_o1"): "0"}, "GCLK and the load's Q stand at 0 and 0 before the pulse, where eghv_lgcp_1 "
                                       "stored 1 needs 1 and 0"),
    ({("state_d1_open_q0", "before_o1"): "3.3"}, "stored 1, latch open, load holds 0 needs 0 and 0"),
    ({("state_d0_q0", "before_l2"): "1.6"}, "xload.X3 before the pulse is at 1.6 V"),
], ids=["load not written", "GCLK low with 1 latched", "GCLK high while open", "load node undecided"])
def test_state_not_set_up_fails(tmp_path, texts, message):
    stub = GateStub(texts=texts)
    with pytest.raises(qcrit.QcritError, match=re.escape(message)):
        study(tmp_path, stub)
    assert all(folder.parent.name == "tt" for folder, _, _, _ in stub.calls)


# least of the clock nodes and the output stage

@pytest.mark.parametrize("order", [(300.0, 240.0), (240.0, 300.0)], ids=["output stage lower", "clock node lower"])
@pytest.mark.parametrize("clock", [("cn1",), ("cp2",)])
@pytest.mark.parametrize("stage", [("gn",), ("gclk",)])
def test_clock_figure_is_the_least_of_clock_nodes_and_output_stage(tmp_path, capsys, order, clock, stage):
    thresholds = {clock: order[0], stage: order[1]}
    rows = study(tmp_path, GateStub(flips=threshold(thresholds)), pairs=[("X1", "X3"), ("X2", "X4")])
    found = qcrit.least(rows, "clock", "tt")
    assert found.strike.nodes[0].lower() == (stage if order[1] < order[0] else clock)[0]
    assert found.figure.safe_fc < 240.0 <= found.figure.upset_fc
    assert qcrit_dlhq.lowest(rows, "clock", qcrit_lgcp.FIGURES) == found

    status, lines, err = bench(tmp_path / "bench", capsys, GateStub(flips=threshold(thresholds)))
    assert status == 0, err
    assert lines[0] == "storage_min_fc = 500"
    figure = float(lines[1].removeprefix("clock_min_fc = "))
    assert figure < 240.0 <= figure * GRID


def test_lowest_needs_a_clock_or_output_row():
    rows = [qcrit.Row("tt", SUPPLY, qcrit.Strike("storage", ("X1",), 0, "closed", 0), (1,),
                      qcrit.Figure(200.0, 210.0, 12))]
    with pytest.raises(qcrit_dlhq.BenchError, match="no clock strike was run, so clock_min_fc has no figure"):
        qcrit_dlhq.report(GATE, "tt", rows, qcrit_lgcp.FIGURES)


# the bench

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    tmp_path.mkdir(parents=True, exist_ok=True)
    header.write_text("* stub header\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(SCHEMATIC),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": f"{SUPPLY:g}"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def bench(tmp_path, capsys, stub, load=LOAD, **changes):
    """(exit status, stdout lines, stderr) of one run of qcrit_lgcp on stub runs."""
    status = qcrit_lgcp.main(["--workers", str(WORKERS)], environment(tmp_path, **changes), stub, load)
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def test_bench_prints_two_figures_and_writes_the_table(tmp_path, capsys):
    stub = GateStub(flips=threshold({("gn",): 180.0, ("x1", "x3"): 120.0}))
    status, lines, err = bench(tmp_path, capsys, stub)
    assert status == 0, err
    assert lines[0] == "storage_min_fc = 500"
    clock = float(lines[1].removeprefix("clock_min_fc = "))
    assert clock < 180.0 <= clock * GRID
    assert lines[2:] == ["note: storage_min_fc of 500 fC is a bound and not a measured critical charge, because no "
                         "storage strike upsets eghv_lgcp_1 at tt up to 500 fC"]
    with open(tmp_path / "run" / "qcrit.csv", newline="") as stream:
        table = list(csv.DictReader(stream))
    assert len(table) == 12 + 12 + 8 + 6
    assert {(row["strike"], row["phase"], row["load"]) for row in table if row["nodes"] == "GN"} == {
        ("output", "closed", "0"), ("output", "closed", "1"), ("output", "open", "0"), ("output", "open", "1")}
    pairs = {(row["nodes"], row["stored"], row["load"]): row["charge_sharing"] for row in table
             if row["strike"] == "pair"}
    assert pairs[("X1 X3", "0", "1")] == "yes" and pairs[("X2 X4", "1", "")] == "no"
    assert re.search(r"qcrit_lgcp: tt, 38 strikes, \d+ ngspice runs .* on 4 workers", err)


def test_bench_notes_a_bound_of_the_output_stage(tmp_path, capsys):
    status, lines, err = bench(tmp_path, capsys, GateStub(flips=lambda nodes, charge: nodes == ("gclk",)))
    assert status == 0, err
    assert lines[:2] == ["storage_min_fc = 500", "clock_min_fc = 0.1"]
    assert lines[3] == ("note: clock_min_fc of 0.1 fC is a bound and not a measured critical charge, because GCLK "
                        "with 0 stored and the load holding 0 upsets eghv_lgcp_1 at tt already at 0.1 fC")


def failed(status, lines, err, tmp_path, message):
    assert status == 1
    assert lines == []
    assert re.search(message, err), err
    assert err.startswith("qcrit_lgcp: ") and len(err.splitlines()) == 1
    assert not (tmp_path / "run" / "qcrit.csv").exists()


@pytest.mark.parametrize("stub, message", [
    (GateStub(texts={("01", "after_l1"): ""}), "no value for after_l1"),
    (GateStub(texts={("01", "before_o0"): "3.3O"}), "before_o0 is not a number"),
    (GateStub(texts={"state_d1_open_q1": "Error: no such vector xload.x4\n"}), "ngspice error"),
    (GateStub(failing="output_gclk_d1_open_q0/01"), "output_gclk_d1_open_q0/01: ngspice exited with 1"),
    (GateStub(texts={("output_gn_d0_q1/01", "after_l3"): "1.65"}),
     "xload.X4 after the pulse is at 1.65 V, not within 10% of a rail of 3.3 V"),
    (GateStub(texts={("state_d0_q0", "before_q"): "garbled"}), "before_q is not a number"),
], ids=["missing measure", "garbled measure", "error line", "failed run", "undecided load node", "garbled load Q"])
def test_bench_fails_on_a_bad_run(tmp_path, capsys, stub, message):
    failed(*bench(tmp_path, capsys, stub), tmp_path, message)


@pytest.mark.parametrize("load, changes, message", [
    (ROOT / "build" / "extracted" / "nokit_dlhq_1.spice", {}, "nokit_dlhq_1.spice: no netlist of the load eghv_dlhq_1, "
                                                              "which make extract writes"),
    (None, {}, "eghv_lgcp_1: no netlist of the load eghv_dlhq_1"),
    (LOAD, {"SIGNOFF_NETLIST": str(LOAD)}, "eghv_dlhq_1.spice: no .subckt eghv_lgcp_1"),
    (LOAD, {"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD is not a positive number"),
], ids=["missing load", "no load", "latch for gate", "garbled supply"])
def test_bench_fails_before_any_run(tmp_path, capsys, load, changes, message):
    stub = GateStub()
    failed(*bench(tmp_path, capsys, stub, load, **changes), tmp_path, message)
    assert stub.calls == []


def test_bench_command_exits_non_zero():
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "errorguard.benches.qcrit_lgcp"], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "qcrit_lgcp: SIGNOFF_CORNER is not set\n"


def test_committed_pairs():
    assert qcrit_dlhq.listed_pairs(GATE) == (("X1", "X3"), ("X2", "X4"))


def test_bench_default_load_is_the_built_latch():
    assert qcrit_lgcp.LOAD == ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"
    assert math.isclose(qcrit.GATE_STRIKE - qcrit.moments(GATE)[1], qcrit.STRIKE - qcrit.BEFORE)
