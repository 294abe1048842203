"""Critical charge runner on stub runs, and the nodes that it finds in a netlist."""

import csv
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from errorguard import qcrit
from errorguard.characterise import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "qcrit"
SCHEMATIC = ROOT / "cells" / "eghv_dlhq_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"
KIT_EXTRACTED = ROOT / "build" / "kit" / "sg13g2_dlhq_1.spice"
LATCH = qcrit.CELLS["eghv_dlhq_1"]
KIT_LATCH = qcrit.CELLS["sg13g2_dlhq_1"]
SUPPLY = 3.3
WORKERS = 4

# the pulse as the tests read it back
RISE, FALL = 20e-12, 500e-12
GRID = (qcrit.HIGH_FC / qcrit.LOW_FC) ** (1 / 2 ** qcrit.STEPS)


# stub runs

def kit_schematic():
    return ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def latch_levels(stored):
    """The hardened latch closed on a stored bit: X1 = X3 = !D, X2 = X4 = D, GN high and GP low."""
    return {"x1": 1 - stored, "x2": stored, "x3": 1 - stored, "x4": stored,
            "gn1": 1, "gp1": 0, "gn2": 1, "gp2": 0}


def kit_levels(stored):
    """The kit's latch closed on a stored bit: qint = D, GATE_B high and GATE_BB low."""
    return {"qint": stored, "qint_b": 1 - stored, "gate_b": 1, "gate_bb": 0}


class Stub:
    """Answers each run with the text that ngspice would print, read by the real parser. Every storage node
    flips when the charge driven away from the struck nodes' levels reaches flips(nodes, charge)."""

    def __init__(self, flips=lambda nodes, charge: False, levels=latch_levels, texts=None, failing=None,
                 shifted=None):
        self.flips = flips
        self.levels = levels
        self.texts = texts or {}
        self.failing = failing
        self.shifted = shifted
        self.calls = []

    def __call__(self, deck, folder, names):
        folder = Path(folder)
        supply = float(re.search(r"^VVDD vdd 0 (\S+)$", deck, re.MULTILINE).group(1))
        stored = int(float(re.search(r"^VD d 0 PWL\(0 (\S+) ", deck, re.MULTILINE).group(1)) > supply / 2)
        levels = self.levels(stored)
        sources = re.findall(r"^ISTRIKE\d+ (\S+) (\S+) EXP\(0 (\S+) ", deck, re.MULTILINE)
        struck, away = [], True
        for plus, minus, peak in sources:
            node = (plus if minus == "0" else minus).removeprefix("xcell.")
            struck.append(node)
            away = away and levels[node] == (1 if minus == "0" else 0)
        charge = sum(float(peak) for _, _, peak in sources) * (FALL - RISE) * 1e15
        self.calls.append((folder, charge, tuple(struck), deck))
        if self.failing and self.failing in str(folder):
            raise ngspice.SimulationError(f"{folder}: ngspice exited with 1")

        flipped = bool(sources) and away and self.flips(tuple(struck), charge)
        lines = []
        for name, node in re.findall(r"^\.meas tran (\w+) find v\(xcell\.(\w+)\)", deck, re.MULTILINE):
            level = levels[node]
            if name.startswith("after") and flipped:
                level = 1 - level
            if name.startswith("before") and sources and self.shifted == node:
                level = 1 - level
            value = self.texts.get((f"{folder.parent.name}/{folder.name}", name),
                                   self.texts.get((folder.name, name), f"{level * supply:g}"))
            lines.append(f"{name} = {value}")
        return ngspice.parse("\n".join(lines) + "\n" + self.texts.get(folder.name, ""), names, folder)

    def charges(self, label):
        return [charge for folder, charge, _, _ in self.calls if folder.parent.name == label]


def threshold(table):
    return lambda nodes, charge: charge >= table.get(nodes, math.inf)


def setups(tmp_path, netlist=SCHEMATIC, corners=("tt",)):
    header = tmp_path / "header.spice"
    header.write_text("* stub header\n")
    return {name: qcrit.Setup(header, netlist, tmp_path / name, SUPPLY) for name in corners}


def study(tmp_path, stub, cell=LATCH, **changes):
    return qcrit.study(cell, setups(tmp_path, **changes), stub, WORKERS)


def row(rows, kind, nodes, stored):
    found = [item for item in rows if (item.strike.kind, item.strike.nodes, item.strike.stored) == (kind, nodes,
                                                                                                     stored)]
    assert len(found) == 1, found
    return found[0]


# bounds

def test_never_flipping_gives_the_upper_bound(tmp_path):
    stub = Stub()
    rows = study(tmp_path, stub)
    assert len(rows) == 2 * (4 + 4 + 2)
    for item in rows:
        assert (item.figure.bound, item.figure.fc, item.figure.runs) == ("no upset", 500, 2)
        assert str(item.figure) == "no upset up to 500 fC"
        assert stub.charges(item.strike.label) == pytest.approx([500, 0.1])
    assert not any(item.sharing for item in rows)


def test_always_flipping_gives_the_lower_bound(tmp_path):
    stub = Stub(flips=lambda nodes, charge: True)
    rows = study(tmp_path, stub)
    for item in rows:
        assert (item.figure.bound, item.figure.fc, item.figure.runs) == ("upset", 0.1, 2)
        assert str(item.figure) == "upset at 0.1 fC"
    assert not any(item.sharing for item in rows)


# the search

def test_search_simulates_both_ends_then_takes_its_steps(tmp_path):
    stub = Stub(flips=threshold({("x2", "x4"): 98.0}))
    rows = study(tmp_path, stub)
    pair = row(rows, "pair", ("X2", "X4"), 1)
    charges = stub.charges(pair.strike.label)
    assert len(charges) == pair.figure.runs == 2 + qcrit.STEPS
    assert charges[:2] == pytest.approx([500, 0.1])
    for charge in charges:
        steps = math.log(charge / qcrit.LOW_FC) / math.log(GRID)
        assert steps == pytest.approx(round(steps), abs=1e-6)
    assert pair.figure.bound is None
    assert pair.figure.safe_fc < 98.0 <= pair.figure.upset_fc
    assert pair.figure.upset_fc / pair.figure.safe_fc == pytest.approx(GRID)
    assert pair.figure.fc == pair.figure.safe_fc and str(pair.figure) == f"{pair.figure.safe_fc:.1f} fC"


def test_charge_is_split_equally_and_driven_away_from_each_level(tmp_path):
    stub = Stub(flips=threshold({("x1", "x3"): 150.0}))
    rows = study(tmp_path, stub)
    assert row(rows, "pair", ("X1", "X3"), 0).figure.upset_fc >= 150.0
    for folder, charge, nodes, deck in stub.calls:
        if folder.parent.name == "pair_x1_x3_d0" and folder.name == "00":
            peaks = re.findall(r"^ISTRIKE\d (xcell\.x[13]) 0 EXP\(0 (\S+) 4e-09 2e-11 4e-09 5e-10\)$", deck,
                               re.MULTILINE)
            assert [node for node, _ in peaks] == ["xcell.x1", "xcell.x3"]
            assert [float(peak) * (FALL - RISE) for _, peak in peaks] == pytest.approx([250e-15, 250e-15])
        if folder.parent.name == "storage_x2_d0" and folder.name == "00":
            assert re.search(r"^ISTRIKE0 0 xcell\.x2 EXP\(0 ", deck, re.MULTILINE)


def test_flipping_only_at_the_low_end_fails(tmp_path):
    stub = Stub(flips=lambda nodes, charge: charge < 1)
    with pytest.raises(qcrit.QcritError, match="no upset at 500 fC but an upset at 0.1 fC"):
        study(tmp_path, stub)


# levels from the simulation

def test_levels_and_pairs_come_from_the_simulation(tmp_path):
    def levels(stored):
        return {"x1": stored, "x2": stored, "x3": 1 - stored, "x4": 1 - stored,
                "gn1": 0, "gp1": 1, "gn2": 0, "gp2": 1}

    stub = Stub(levels=levels)
    rows = study(tmp_path, stub)
    pairs = sorted((item.strike.nodes, item.strike.stored, item.levels) for item in rows if item.strike.kind == "pair")
    assert pairs == [(("X1", "X2"), 0, (0, 0)), (("X1", "X2"), 1, (1, 1)), (("X3", "X4"), 0, (1, 1)),
                     (("X3", "X4"), 1, (0, 0))]
    decks = {folder.parent.name: deck for folder, _, _, deck in stub.calls if folder.name == "00"}
    assert re.search(r"^ISTRIKE0 xcell\.x1 0 ", decks["storage_x1_d1"], re.MULTILINE)
    assert re.search(r"^ISTRIKE0 0 xcell\.gn1 ", decks["clock_gn1_d0"], re.MULTILINE)


def test_a_strike_run_that_disagrees_with_the_state_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="X3 stands at 0 before the pulse, where the run without a strike had 1"):
        study(tmp_path, Stub(shifted="x3"))


# runs that can't be judged

@pytest.mark.parametrize("texts, message", [
    ({("03", "after_s1"): "1.6"}, "X2 after the pulse is at 1.6 V, not within 10% of a rail of 3.3 V"),
    ({("state_d1", "before_c2"): "0.5"}, "GN2 before the pulse is at 0.5 V"),
    ({("storage_x1_d1/00", "after_s3"): "2.96"}, "X4 after the pulse is at 2.96 V"),
], ids=["storage node half way", "clock node half way", "just inside the 10 % band"])
def test_undecided_run_fails(tmp_path, texts, message):
    stub = Stub(flips=threshold({("x2", "x4"): 98.0}), texts=texts)
    with pytest.raises(qcrit.QcritError, match=re.escape(message)):
        study(tmp_path, stub)


def test_a_node_just_past_the_band_counts(tmp_path):
    # X4 holds 1 and X1 holds 0 with 1 stored
    rows = study(tmp_path, Stub(texts={("storage_x1_d1/00", "after_s3"): "2.98",
                                       ("storage_x1_d1/01", "after_s0"): "0.32"}))
    assert all(item.figure.bound == "no upset" for item in rows)


@pytest.mark.parametrize("texts, message", [
    ({("05", "after_s2"): "3.3O"}, "after_s2 is not a number"),
    ({"state_d0": "Error: no such vector xcell.x4\n"}, "ngspice error"),
    ({("01", "before_s0"): ""}, "before_s0 is not a number|no value for before_s0"),
], ids=["garbled measure", "error line", "empty measure"])
def test_unread_run_fails(tmp_path, texts, message):
    stub = Stub(flips=threshold({("x1", "x3"): 150.0}), texts=texts)
    with pytest.raises(ngspice.SimulationError, match=message):
        study(tmp_path, stub)


@pytest.mark.parametrize("failing", ["state_d1", "pair_x1_x3_d0/04", "clock_gp2_d1/01"])
def test_failed_simulation_fails(tmp_path, failing):
    stub = Stub(flips=threshold({("x1", "x3"): 150.0}), failing=failing)
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        study(tmp_path, stub)


@pytest.mark.parametrize("cell, netlist, message", [
    (replace(LATCH, storage=("X1", "X2", "X3", "X5")), SCHEMATIC, "has no internal node X5"),
    (replace(LATCH, storage=("X1", "X2", "X3", "X4")), CASES / "no_x4.spice", "has no internal node X4"),
    (replace(LATCH, clock=("GN1", "GATE")), SCHEMATIC, "has no internal node GATE"),
    (replace(LATCH, enable="CLK"), SCHEMATIC, "has no port CLK"),
    (replace(LATCH, ports=("GATE", "D", "Q", "VDD", "VSS")), SCHEMATIC, "has the ports D GATE Q VDD VSS"),
    (LATCH, CASES / "missing.spice", "no netlist file"),
    (LATCH, CASES / "no_loop.spice", "has no feedback loop with the latch closed"),
    (LATCH, CASES / "feedback_open_when_closed.spice", "has no feedback loop with the latch closed"),
    (LATCH, CASES / "two_loops.spice", r"has 2 feedback loops with the latch closed \(A1 A2; B1 B2\)"),
    (LATCH, CASES / "no_clock.spice", "has no internal clock node, since GATE drives no inverter"),
    (LATCH, CASES / "resistor.spice", "R1 is neither a MOS device with four terminals nor a capacitor"),
], ids=["named node missing", "named node not in the netlist", "clock node is a port", "no such port",
        "ports swapped", "missing netlist", "no loop", "loop open while closed", "two loops", "no clock node",
        "resistor"])
def test_cell_refused_before_any_run(tmp_path, cell, netlist, message):
    stub = Stub()
    with pytest.raises(qcrit.QcritError, match=message):
        study(tmp_path, stub, cell, netlist=netlist)
    assert stub.calls == []


# nodes from the netlist

@pytest.mark.parametrize("cell, netlist, storage, clock", [
    (LATCH, SCHEMATIC, ("X1", "X2", "X3", "X4"), ("GN1", "GP1", "GN2", "GP2")),
    (LATCH, EXTRACTED, ("x1", "x2", "x3", "x4"), ("gn1", "gp1", "gn2", "gp2")),
    (KIT_LATCH, None, ("qint", "qint_b"), ("GATE_B", "GATE_BB")),
    (KIT_LATCH, KIT_EXTRACTED, ("qint", "qint_b"), ("gate_b", "gate_bb")),
    (LATCH, CASES / "no_x4.spice", ("N4", "X1", "X2", "X3"), ("GN1", "GP1", "GN2", "GP2")),
], ids=["our schematic", "our extracted netlist", "kit schematic", "kit extracted netlist", "renamed node"])
def test_nodes_found_in_the_netlist(cell, netlist, storage, clock):
    found = qcrit.find_nodes(cell, netlist or kit_schematic())
    assert (found.storage, found.clock) == (storage, clock)
    assert [node for node, _ in found.roles] == list(storage + clock)


def test_node_roles():
    roles = dict(qcrit.find_nodes(LATCH, SCHEMATIC).roles)
    assert roles == {"X1": "storage, written, drives Q", "X2": "storage", "X3": "storage, written", "X4": "storage",
                     "GN1": "clock, inverts GATE", "GP1": "clock, inverts GN1", "GN2": "clock, inverts GATE",
                     "GP2": "clock, inverts GN2"}
    roles = dict(qcrit.find_nodes(KIT_LATCH, KIT_EXTRACTED).roles)
    assert roles == {"qint": "storage, written", "qint_b": "storage, drives Q", "gate_b": "clock, inverts GATE",
                     "gate_bb": "clock, inverts gate_b"}


def test_named_nodes_are_kept():
    cell = replace(LATCH, storage=("X2", "X4"), clock=("GP1",))
    found = qcrit.find_nodes(cell, SCHEMATIC)
    assert (found.storage, found.clock) == (("X2", "X4"), ("GP1",))
    assert dict(found.roles) == {"X2": "storage", "X4": "storage", "GP1": "clock, inverts GN1"}


# pair rule and least figures

def figure(fc):
    if fc == "no upset":
        return qcrit.Figure(qcrit.HIGH_FC, None, 2)
    return qcrit.Figure(fc, fc * GRID, 12)


@pytest.mark.parametrize("pair, first, second, expected", [
    (150, 100, 300, False),
    (150, 300, 100, False),
    (80, 100, 300, True),
    (80, 300, 100, True),
    (100, 100, 300, False),
    (400, "no upset", "no upset", True),
    (400, "no upset", 300, False),
    ("no upset", "no upset", "no upset", False),
], ids=["between, lower first", "between, higher first", "below both, lower first", "below both, higher first",
        "equal to the lower", "singles bounded at 500", "one single under it", "pair bounded too"])
def test_pair_rule(pair, first, second, expected):
    assert qcrit.sharing(figure(pair), figure(first), figure(second)) is expected


def rows_of(kind, values, sharing=None):
    return [qcrit.Row("tt", SUPPLY, qcrit.Strike(kind, (f"X{number}",), 0), (1,), figure(value), sharing)
            for number, value in enumerate(values, 1)]


@pytest.mark.parametrize("values, expected", [((120, 80), "X2"), ((80, 120), "X1"), (("no upset", 300), "X2"),
                                               ((300, "no upset"), "X1")])
def test_least_takes_the_lowest_in_either_order(values, expected):
    assert qcrit.least(rows_of("storage", values), "storage", "tt").strike.nodes == (expected,)


def test_least_pair_counts_listed_pairs_only():
    rows = rows_of("pair", (60,), sharing=False) + rows_of("pair", (90,), sharing=True)
    assert qcrit.least(rows, "pair", "tt").figure.fc == 90
    assert qcrit.least(rows_of("pair", (60,), sharing=False), "pair", "tt") is None


# the command

def test_command_writes_the_table(tmp_path, capsys):
    stub = Stub(flips=threshold({("x2", "x4"): 98.0, ("x1", "x3"): 150.0}))
    status = qcrit.main(["eghv_dlhq_1", "--netlist", str(SCHEMATIC), "--corners", "tt", "ss", "--out",
                         str(tmp_path), "--workers", str(WORKERS)], stub)
    out, err = capsys.readouterr()
    assert status == 0, err
    table = list(csv.DictReader((tmp_path / "qcrit.csv").open()))
    assert len(table) == 40 and list(table[0]) == list(qcrit.FIELDS)
    assert {row["supply_v"] for row in table} == {"3.3", "3"}
    pairs = [(row["corner"], row["nodes"], row["stored"], row["charge_sharing"]) for row in table
             if row["strike"] == "pair"]
    assert pairs == [(corner, nodes, stored, "yes") for corner in ("tt", "ss") for stored in "01"
                     for nodes in ("X1 X3", "X2 X4")]
    assert "eghv_dlhq_1 tt storage_min_fc = 500.0 (X1, stored 0, no upset up to 500 fC, a bound)" in out
    assert re.search(r"^eghv_dlhq_1 ss pair_min_fc = 97\.\d \(X2 X4, stored [01]\)$", out, re.MULTILINE)
    assert "qcrit: 40 strikes, 164 runs" in out
    roles = {(row["strike"], row["nodes"]): row["roles"] for row in table}
    assert roles["pair", "X1 X3"] == "storage, written, drives Q; storage, written"
    assert roles["clock", "GP2"] == "clock, inverts GN2"


def test_command_runs_the_kit_latch_at_the_kit_corners(tmp_path, capsys):
    stub = Stub(flips=threshold({("qint",): 30.0, ("gate_b",): 100.0}), levels=kit_levels)
    status = qcrit.main(["sg13g2_dlhq_1", "--netlist", str(kit_schematic()), "--out", str(tmp_path), "--workers",
                         str(WORKERS)], stub)
    out, err = capsys.readouterr()
    assert status == 0, err
    table = list(csv.DictReader((tmp_path / "qcrit.csv").open()))
    assert [(row["corner"], row["supply_v"]) for row in table] == [("kit_tt", "1.2")] * 8 + [("kit_ss", "1.08")] * 8
    assert [(row["nodes"], row["roles"]) for row in table[:4]] == [
        ("qint", "storage, written"), ("qint_b", "storage, drives Q"), ("GATE_B", "clock, inverts GATE"),
        ("GATE_BB", "clock, inverts GATE_B")]
    header = (tmp_path / "runs" / "kit_ss" / "header.spice").read_text()
    assert "cornerMOSlv.lib mos_ss\n" in header and ".temp 125\n" in header and ".param vdd=1.08\n" in header
    assert re.search(r"^sg13g2_dlhq_1 kit_ss storage_min_fc = 29\.\d \(qint, stored 0\)$", out, re.MULTILINE)
    assert re.search(r"^sg13g2_dlhq_1 kit_tt clock_min_fc = 99\.\d \(GATE_B, stored 0\)$", out, re.MULTILINE)


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    stub = Stub(levels=kit_levels)
    status = qcrit.main(["sg13g2_dlhq_1", "--netlist", str(kit_schematic()), "--corners", "kit_tt", "kit_ff",
                         "--out", str(tmp_path)], stub)
    assert status == 1 and "no corner 'kit_ff'" in capsys.readouterr().err
    assert stub.calls == []


def test_command_needs_an_unknown_cell_described(tmp_path, capsys):
    stub = Stub()
    assert qcrit.main(["nokit_dlhq_1", "--out", str(tmp_path)], stub) == 1
    assert "give --ports, --data, --enable" in capsys.readouterr().err
    assert stub.calls == []


def test_command_fails_on_a_failed_run(tmp_path, capsys):
    stub = Stub(failing="state_d0")
    status = qcrit.main(["eghv_dlhq_1", "--netlist", str(SCHEMATIC), "--corners", "tt", "--out", str(tmp_path)],
                        stub)
    out, err = capsys.readouterr()
    assert status == 1 and out == "" and "exited with 1" in err
    assert not (tmp_path / "qcrit.csv").exists()
