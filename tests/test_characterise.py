"""Characteriser: ngspice output, worst-case choice, function parsing and the Liberty and Verilog writers."""

import re
import subprocess
from pathlib import Path

import pytest

from errorguard.characterise import compare, logic, ngspice, tables
from errorguard.characterise.__main__ import main as characterise
from errorguard.views import liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"


# ngspice output

def test_parse_reads_named_values():
    text = "Circuit: * probe\ndelay1              =  6.823525e-11 targ=  1.1e-09 trig=  1.05e-09\nleakage = 1.2e-13\n"
    assert ngspice.parse(text, ["delay1", "leakage"], "probe") == {"delay1": 6.823525e-11, "leakage": 1.2e-13}


@pytest.mark.parametrize("text, message", [
    ("delay1 = 6.8e-11\n", "no value for slew1"),
    ("delay1 = 6.8e-11\nslew1 = 5.7e-1l\n", "slew1 is not a number"),
    ("delay1 = 6.8e-11\nslew1 = nan\n", "slew1 is not a number"),
    ("delay1 = 6.8e-11\nslew1 = failed\n", "slew1 is not a number"),
    ("delay1 = 6.8e-11\nslew1 = 5.7e-11\nslew1 = 5.8e-11\n", "printed twice"),
    ("Error: measure  slew1  trig : out of interval\ndelay1 = 6.8e-11\nslew1 = 5.7e-11\n", "ngspice error"),
    ("delay1 = 6.8e-11\nslew1 = 5.7e-11\nError: incomplete or empty netlist\n", "ngspice error"),
])
def test_parse_refuses(text, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse(text, ["delay1", "slew1"], "probe")


def test_run_names_the_folder_of_a_failed_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(tmp_path / "broken"))):
        ngspice.run("* broken\nX1 a b nocell\n.tran 1n 2n\n.end\n", tmp_path / "broken", ["never"])


def test_run_is_single_threaded(tmp_path):
    deck = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path / "divider", ["half"]) == {"half": pytest.approx(1.0)}
    assert "set num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()


def test_corners_follow_the_limits_file():
    names = {corner.name: corner for corner in ngspice.corners()}
    assert (names["tt"].vdd, names["tt"].temp, names["ss"].vdd, names["ss"].temp) == (3.3, 25, 3.0, 125)
    assert "mos_ss" in ngspice.header(names["ss"]) and ".temp 125" in ngspice.header(names["ss"])


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 3.3\ntemp = 25\n', "unknown process"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "bad corner"),
    ("[[corner]\n", "cannot read"),
])
def test_corners_refuse(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.corners(tmp_path / "none.toml")


# functions

@pytest.mark.parametrize("text, inputs, expected", [
    ("!A", {"A": 0}, True),
    ("!(A&B)", {"A": 1, "B": 1}, False),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("A^B*C", {"A": 1, "B": 1, "C": 1}, False),
    ("!A+B", {"A": 1, "B": 0}, False),
    ("1", {}, True),
])
def test_function_values(text, inputs, expected):
    assert logic.parse(text).value(inputs) is expected


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A B", "A%B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_senses_and_side_states():
    nand = logic.parse("!(A&B)")
    assert logic.side_states(nand, ["A", "B"], "A") == [({"B": 1}, "negative_unate")]
    assert logic.sense(logic.parse("A^B"), ["A", "B"], "A") == "non_unate"
    assert logic.sense(logic.parse("A"), ["A", "B"], "B") is None
    assert logic.parse("!(A&B)|C").verilog() == "(~(A & B) | C)"


# cell descriptions

def _cell_files(tmp_path, function, supply=None):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "probe_inv.spice").write_text((ROOT / "cells" / "eghv_inv_1.spice").read_text()
                                           .replace("eghv_inv_1", "probe_inv"))
    recipe = f"nmos = ['XMN']\npmos = ['XMP:flip']\nfunction = {function!r}\n"
    (cells / "probe_inv.py").write_text(recipe + (f"supply = {supply!r}\n" if supply is not None else ""))
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "probe_inv.spice").write_text("* placeholder\n")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "probe_inv.lef").write_text("MACRO probe_inv\n  SIZE 2.4 BY 10.08 ;\nEND probe_inv\n")
    return {"cells": cells, "extracted": tmp_path / "extracted", "lef": tmp_path / "lef"}


def test_describe_reads_ports_function_and_area(tmp_path):
    cell = tables.describe("probe_inv", **_cell_files(tmp_path, {"Y": "!A"}))
    assert (cell.inputs, cell.outputs, cell.area) == (("A",), ("Y",), 24.192)


@pytest.mark.parametrize("function, message", [
    ({}, "no function for Y"),
    ({"Y": "!A", "A": "1"}, "A is not an output port of probe_inv"),
    ({"Y": "!B"}, "B is not an input port of probe_inv"),
])
def test_describe_refuses(tmp_path, function, message):
    with pytest.raises(tables.CharacterisationError, match=message):
        tables.describe("probe_inv", **_cell_files(tmp_path, function))


@pytest.mark.parametrize("supply, message", [
    ({"A": "VDDL"}, "VDDL is no supply port of probe_inv"),
    ({"A": "VSS"}, "VSS is no supply port of probe_inv other than VDD and VSS"),
    ({"B": "VDD"}, "B is no signal port of probe_inv"),
])
def test_describe_refuses_a_supply_that_is_not_there(tmp_path, supply, message):
    with pytest.raises(tables.CharacterisationError, match=message):
        tables.describe("probe_inv", **_cell_files(tmp_path, {"Y": "!A"}, supply))


def _adapt(tmp_path):
    """The shifter as the characteriser reads it, before its layout exists."""
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "eghv_lsup_adapt_1.spice").write_text("* placeholder\n")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "eghv_lsup_adapt_1.lef").write_text("SIZE 16.32 BY 10.08 ;\n")
    return tables.describe("eghv_lsup_adapt_1", extracted=tmp_path / "extracted", lef=tmp_path / "lef")


def test_describe_reads_a_pin_on_another_supply(tmp_path):
    cell = _adapt(tmp_path)
    assert (cell.inputs, cell.outputs, cell.supply, cell.rails) == (("A",), ("X",), {"A": "VDDL"}, ("VDDL",))


def test_describe_needs_the_extracted_netlist_and_size(tmp_path):
    files = _cell_files(tmp_path, {"Y": "!A"})
    (files["lef"] / "probe_inv.lef").write_text("MACRO probe_inv\nEND probe_inv\n")
    with pytest.raises(tables.CharacterisationError, match="no SIZE"):
        tables.describe("probe_inv", **files)
    (files["extracted"] / "probe_inv.spice").unlink()
    with pytest.raises(tables.CharacterisationError, match="no extracted netlist"):
        tables.describe("probe_inv", **files)


# decks

def _nand():
    return tables.Cell("probe_nand", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",),
                       {"Y": ("!(A&B)", logic.parse("!(A&B)"))}, 4.8384, Path("probe_nand.spice"))


def test_decks_of_a_cell_on_vdd_alone_are_unchanged():
    corner = ngspice.corner("ss")
    header = ngspice.header(corner).rstrip()
    arc = tables.arc_deck(_nand(), corner, "A", {"B": 1}, "negative_unate", "Y", tables.SLEWS[2], tables.LOADS[3])[0]
    leakage = tables.leakage_deck(_nand(), corner, {"A": 1, "B": 0})
    assert arc.replace(header, "* header") == (CASES / "nand_arc_deck.sp").read_text()
    assert leakage.replace(header, "* header") == (CASES / "nand_leakage_deck.sp").read_text()


def test_deck_drives_a_vddl_input_to_vddl_and_ties_vddl(tmp_path):
    cell, corner = _adapt(tmp_path), ngspice.corner("ss")
    deck, edges, _ = tables.arc_deck(cell, corner, "A", {}, "positive_unate", "X", tables.SLEWS[2], tables.LOADS[2])
    lines = deck.splitlines()
    assert edges == ("rise", "fall") and ".param vddl=1.08" in lines
    assert {"X1 a x vddl vdd 0 eghv_lsup_adapt_1", "Vvdd vdd 0 {vdd}", "Vvddl vddl 0 {vddl}"} <= set(lines)
    assert re.search(r"^VA a 0 pwl\(0 0 \S+ 0 \S+ \{vddl\} \S+ \{vddl\} \S+ 0\)$", deck, re.MULTILINE), deck
    # half of 1.08 V on A, half of 3 V on X, and X's slew on 3 V
    delay = re.search(r"^\.meas tran delay2 trig v\(a\) val=(\S+) fall=1 targ v\(x\) val=(\S+) fall=1$", deck, re.M)
    slew = re.search(r"^\.meas tran slew1 trig v\(x\) val=(\S+) rise=1 targ v\(x\) val=(\S+) rise=1$", deck, re.M)
    assert (float(delay[1]), float(delay[2])) == pytest.approx((0.54, 1.5))
    assert (float(slew[1]), float(slew[2])) == pytest.approx((0.6, 2.4))
    assert any(line.startswith(".meas tran supply2_vddl integ i(vvddl) ") for line in lines)
    leakage = set(tables.leakage_deck(cell, corner, {"A": 1}).splitlines())
    assert {"VA a 0 {vddl}", "Vvddl vddl 0 {vddl}", "let leakage_vddl = -i(vvddl)", "print leakage_vddl"} <= leakage


def test_each_edge_of_a_combinational_arc_starts_from_the_operating_point(tmp_path):
    cell, corner = _adapt(tmp_path), ngspice.corner("ss")
    jobs, plan = tables._jobs(cell, corner, tmp_path / "char")
    arcs = [(job, item) for job, item in zip(jobs, plan) if item[0] == "arc"]
    assert len(arcs) == 2 * len(tables.SLEWS) * len(tables.LOADS)
    for (deck, folder, names), item in arcs:
        edges, times = item[7], item[8]
        source = re.search(r"^VA a 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
        assert len(edges) == 1 and len(times) == 2 and folder.name.endswith(f"_{edges[0]}")
        # held at the level before the edge from time 0, so the operating point is the settled state
        before, after = ("0", "{vddl}") if edges[0] == "rise" else ("{vddl}", "0")
        assert source == ["0", before, f"{tables.START_NS}n", before, source[4], after]
        assert "delay2" not in deck and "delay2" not in names


def test_a_supply_with_no_level_at_the_corner_fails(tmp_path):
    with pytest.raises(tables.CharacterisationError, match="sets no vddl for VDDL"):
        tables._jobs(_adapt(tmp_path), ngspice.Corner("tt", "tt", 3.3, 25), tmp_path / "char")


# worst case over side states

def test_worst_is_the_same_in_both_orders():
    assert tables.worst([0.12, 0.31]) == tables.worst([0.31, 0.12]) == 0.31
    assert tables.worst([-0.02, -0.01]) == -0.01
    with pytest.raises(tables.CharacterisationError):
        tables.worst([])


def _runs(delays, final=3.3, leakage=1e-13):
    """Fake runs of one inverter arc, one side state per entry of delays, every grid point alike."""
    runs = []
    for state, delay in enumerate(delays):
        for row in range(len(tables.SLEWS)):
            for column in range(len(tables.LOADS)):
                result = {"delay1": delay, "slew1": 2 * delay, "supply1": -1e-14, "input1": 2e-14, "final1": 0.0,
                          "delay2": delay, "slew2": 2 * delay, "supply2": -3e-14, "input2": -2e-14,
                          "final2": final}
                runs.append((("arc", "Y", "A", "negative_unate", state, row, column, ("fall", "rise"),
                              (0.2, 5.0, 10.0)), Path(f"run{state}{row}{column}"), result))
    runs.append((("leakage", {"A": 0}), Path("leakage0"), {"leakage": leakage}))
    runs.append((("leakage", {"A": 1}), Path("leakage1"), {"leakage": leakage}))
    return runs


def _inverter():
    return tables.Cell("probe_inv", ("A", "Y", "VDD", "VSS"), ("A",), ("Y",), {"Y": ("!A", logic.parse("!A"))},
                       24.192, Path("probe_inv.spice"))


def test_tables_take_the_slowest_side_state_in_either_order():
    corner = ngspice.corner("tt")
    slow_first = tables._assemble(_inverter(), corner, _runs([2e-10, 1e-10]))
    slow_last = tables._assemble(_inverter(), corner, _runs([1e-10, 2e-10]))
    for timing in (slow_first, slow_last):
        arc = timing.arcs[0]
        assert arc.cell_fall[0][0] == pytest.approx(0.2) and arc.rise_transition[4][4] == pytest.approx(0.4)


def test_energy_leaves_out_leakage_and_the_load():
    corner = ngspice.corner("tt")
    arc = tables._assemble(_inverter(), corner, _runs([1e-10], leakage=0.0)).arcs[0]
    # falling Y: 3.3 V times 10 fC; rising Y: 3.3 V times 30 fC less the load's C V^2
    assert arc.fall_power[0][0] == pytest.approx(3.3 * 1e-14 * 1e12)
    assert arc.rise_power[0][0] == pytest.approx((3.3 * 3e-14 - tables.LOADS[0] * 1e-12 * 3.3 ** 2) * 1e12)
    assert arc.rise_power[0][4] == pytest.approx((3.3 * 3e-14 - tables.LOADS[4] * 1e-12 * 3.3 ** 2) * 1e12)


def test_unsettled_output_fails():
    with pytest.raises(tables.CharacterisationError, match="not settled"):
        tables._assemble(_inverter(), ngspice.corner("tt"), _runs([1e-10], final=3.3 * 0.98))


def test_negative_leakage_fails():
    with pytest.raises(tables.CharacterisationError, match="negative leakage"):
        tables._assemble(_inverter(), ngspice.corner("tt"), _runs([1e-10], leakage=-1e-12))


def _level_shifter():
    return tables.Cell("probe_lsup", ("A", "X", "VDDL", "VDD", "VSS"), ("A",), ("X",), {"X": ("A", logic.parse("A"))},
                       164.5056, Path("probe_lsup.spice"), {"A": "VDDL"}, ("VDDL",))


def _shifter_runs(corner, charges=(2e-14,), final=None, leakage=(1e-12, 2e-11)):
    """Fake runs of a VDDL-to-VDD shifter's arc, one side state per input charge, every grid point alike."""
    runs = []
    for state, charge in enumerate(charges):
        for row in range(len(tables.SLEWS)):
            for column in range(len(tables.LOADS)):
                result = {"delay1": 4e-10, "slew1": 3e-10, "supply1": -1e-14, "supply1_vddl": -2e-15,
                          "input1": -charge, "final1": corner.vdd if final is None else final,
                          "delay2": 7e-10, "slew2": 2e-10, "supply2": -3e-14, "supply2_vddl": -4e-15,
                          "input2": charge, "final2": 0.0}
                runs.append((("arc", "X", "A", "positive_unate", state, row, column, ("rise", "fall"),
                              (0.2, 5.0, 10.0)), Path(f"run{state}{row}{column}"), result))
    for level in (0, 1):
        runs.append((("leakage", {"A": level}), Path(f"leakage{level}"),
                     {"leakage": leakage[0], "leakage_vddl": leakage[1]}))
    return runs


def test_shifter_energy_counts_each_supply_at_its_own_level():
    corner = ngspice.corner("tt")
    arc = tables._assemble(_level_shifter(), corner, _shifter_runs(corner, leakage=(0.0, 0.0))).arcs[0]
    # rising X: 3.3 V times 10 fC and 1.2 V times 2 fC, less the load's C VDD^2; falling X: 30 fC and 4 fC
    load = tables.LOADS[4] * 1e-12
    assert arc.rise_power[0][4] == pytest.approx((3.3 * 1e-14 + 1.2 * 2e-15 - load * 3.3 ** 2) * 1e12)
    assert arc.fall_power[0][0] == pytest.approx((3.3 * 3e-14 + 1.2 * 4e-15) * 1e12)


def test_shifter_leakage_is_kept_for_each_supply():
    corner = ngspice.corner("ss")
    timing = tables._assemble(_level_shifter(), corner, _shifter_runs(corner))
    assert [powers for _, powers in timing.leakage] == [pytest.approx({"VDD": 3.0, "VDDL": 21.6})] * 2


def test_shifter_capacitance_is_charge_over_vddl_whichever_state_comes_first():
    corner = ngspice.corner("tt")
    for charges in ((2e-14, 3e-14), (3e-14, 2e-14)):
        timing = tables._assemble(_level_shifter(), corner, _shifter_runs(corner, charges))
        assert timing.capacitance["A"] == pytest.approx((3e-14 / 1.2 * 1e12, 3e-14 / 1.2 * 1e12))


def _one_edge_runs(charges, order):
    """Fake one-edge runs of an inverter at every grid point: the input's rise draws charges[0] and its fall
    charges[1], and the runs come in the given order of input edges."""
    runs = []
    for row in range(len(tables.SLEWS)):
        for column in range(len(tables.LOADS)):
            for input_edge in order:
                output_edge = tables.other_edge("negative_unate", input_edge)
                charge = charges[0] if input_edge == "rise" else -charges[1]
                result = {"delay1": 1e-10, "slew1": 2e-10, "supply1": -1e-14, "input1": charge,
                          "final1": 3.3 if output_edge == "rise" else 0.0}
                runs.append((("arc", "Y", "A", "negative_unate", 0, row, column, (output_edge,), (0.2, 5.0)),
                             Path(f"run{row}{column}{input_edge}"), result))
    runs.append((("leakage", {"A": 0}), Path("leakage0"), {"leakage": 1e-13}))
    return runs


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_capacitance_of_one_edge_runs_follows_the_input_edge(order):
    timing = tables._assemble(_inverter(), ngspice.corner("tt"), _one_edge_runs((2e-14, 3e-14), order))
    assert timing.capacitance["A"] == pytest.approx((2e-14 / 3.3 * 1e12, 3e-14 / 3.3 * 1e12))
    arc = timing.arcs[0]
    assert arc.cell_rise[2][2] == pytest.approx(0.1) and arc.cell_fall[2][2] == pytest.approx(0.1)


def test_shifter_output_settles_at_vdd():
    corner = ngspice.corner("tt")
    with pytest.raises(tables.CharacterisationError, match="not settled"):
        tables._assemble(_level_shifter(), corner, _shifter_runs(corner, final=1.2))


def test_negative_leakage_from_vddl_fails():
    corner = ngspice.corner("tt")
    with pytest.raises(tables.CharacterisationError, match="negative leakage .* from VDDL"):
        tables._assemble(_level_shifter(), corner, _shifter_runs(corner, leakage=(1e-12, -1e-12)))


def test_window_grows_with_slew_and_load():
    short, long = tables._window(tables.SLEWS[0], tables.LOADS[0]), tables._window(tables.SLEWS[-1], tables.LOADS[-1])
    assert short[0] == pytest.approx(tables.SLEWS[0] / 0.6) and long[1] > short[1] + 2 * long[0]


# views

def test_liberty_refuses_a_sense_against_the_function():
    timing = tables._assemble(_inverter(), ngspice.corner("tt"), _runs([1e-10]))
    timing.arcs[0].sense = "positive_unate"
    with pytest.raises(liberty.LibertyError, match="characterised as positive_unate"):
        liberty.library(ngspice.corner("tt"), [timing], [])


def test_liberty_refuses_a_pin_without_capacitance():
    timing = tables._assemble(_inverter(), ngspice.corner("tt"), _runs([1e-10]))
    timing.capacitance["A"] = None
    with pytest.raises(liberty.LibertyError, match="no capacitance for A"):
        liberty.library(ngspice.corner("tt"), [timing], [])


def test_liberty_refuses_another_corner():
    timing = tables._assemble(_inverter(), ngspice.corner("tt"), _runs([1e-10]))
    with pytest.raises(liberty.LibertyError, match="not ss"):
        liberty.library(ngspice.corner("ss"), [timing], [])


def test_liberty_header_names_its_command_and_thresholds():
    text = liberty.library(ngspice.corner("ss"), [], [("probe_tap", 9.6768)])
    assert text.splitlines()[0].startswith("/* Generated by make lib")
    assert "operating_conditions (ss_3p00V_125C)" in text and "voltage_map (VDD, 3);" in text
    assert "slew_lower_threshold_pct_rise : 20;" in text and "input_threshold_pct_fall : 50;" in text
    assert "straight ramps from 0 V to VDD" in text and "divided by 0.6" in text


def _group(text, head):
    """A Liberty group from its head to its closing brace."""
    start = text.index(head)
    depth = 0
    for at in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise AssertionError(f"{head} is not closed")


@pytest.mark.parametrize("name, vddl", [("tt", 1.2), ("ss", 1.08)])
def test_liberty_marks_a_low_to_high_level_shifter(name, vddl):
    corner = ngspice.corner(name)
    timing = tables._assemble(_level_shifter(), corner, _shifter_runs(corner))
    text = liberty.library(corner, [timing], [], ngspice.corners())
    cell = _group(text, "cell (probe_lsup)")
    assert f"  voltage_map (VDDL, {vddl:g});" in text.splitlines()
    assert "is_level_shifter : true;" in cell and "level_shifter_type : LH;" in cell
    assert re.search(r"pg_pin \(VDD\) \{\s+voltage_name : VDD;\s+pg_type : primary_power;\s+std_cell_main_rail : true;",
                     cell)
    assert re.search(r"pg_pin \(VDDL\) \{\s+voltage_name : VDDL;\s+pg_type : primary_power;\s+"
                     r"std_cell_main_rail : false;", cell)
    assert re.search(r"when : \"A\";\s+related_pg_pin : VDDL;", cell)
    pin = _group(cell, "pin (A)")
    for line in ("related_power_pin : VDDL;", "level_shifter_data_pin : true;", "input_voltage_range (0.972, 1.32);"):
        assert line in pin
    output = _group(cell, "pin (X)")
    assert "related_power_pin : VDD;" in output and "output_voltage_range (2.7, 3.63);" in output
    assert "related_power_pin is VDDL swings from 0 V to that supply" in text


def test_liberty_of_cells_on_vdd_alone_names_no_other_supply():
    corner = ngspice.corner("tt")
    timing = tables._assemble(_inverter(), corner, _runs([1e-10]))
    text = liberty.library(corner, [timing], [("probe_tap", 9.6768)], ngspice.corners())
    for word in ("VDDL", "level_shifter", "voltage_range", "std_cell_main_rail"):
        assert word not in text


def test_voltage_ranges_span_the_corners_in_either_order():
    tt, ss = ngspice.corner("tt"), ngspice.corner("ss")
    assert liberty.voltage_range("VDDL", [tt, ss]) == liberty.voltage_range("VDDL", [ss, tt])
    assert liberty.voltage_range("VDDL", [ss, tt]) == pytest.approx((0.9 * 1.08, 1.1 * 1.2))
    assert liberty.voltage_range("VDD", [tt, ss]) == pytest.approx((0.9 * 3.0, 1.1 * 3.3))


def test_verilog_of_the_shifter_is_a_buffer_without_vddl():
    timing = tables._assemble(_level_shifter(), ngspice.corner("tt"), _shifter_runs(ngspice.corner("tt")))
    model = verilog.model(timing, "tt")
    assert "module probe_lsup (A, X);" in model and "  assign X = A;" in model and "VDDL" not in model
    assert "(A => X) = (0.4000, 0.7000);" in model


def _table(text, cell, name):
    block = text[text.index(f"cell ({cell})"):]
    table = block[block.index(f"{name} ("):]
    table = table[table.index("values (") + len("values ("):]
    values = table[:table.index(");")]
    return [[float(number) for number in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]


def test_committed_verilog_delays_are_the_middle_of_the_typical_tables():
    text = (ROOT / "lib" / "eghv_tt.lib").read_text()
    model = (ROOT / "verilog" / "eghv_inv_1.v").read_text()
    rise, fall = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", model).groups()
    assert float(rise) == pytest.approx(_table(text, "eghv_inv_1", "cell_rise")[2][2], abs=5e-5)
    assert float(fall) == pytest.approx(_table(text, "eghv_inv_1", "cell_fall")[2][2], abs=5e-5)
    assert float(rise) != pytest.approx(float(fall), abs=5e-4)


def test_middle_refuses_a_table_of_the_wrong_size():
    with pytest.raises(ValueError):
        verilog.middle([[0.1] * 5] * 4)


def test_characterise_fails_in_one_line_without_extraction(tmp_path, capsys):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "eghv_inv_1.lef").write_text("SIZE 2.4 BY 10.08 ;\n")
    assert characterise(["eghv_inv_1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("characterise: ") and "no extracted netlist" in error and "\n" not in error


# kit comparison

KIT_CELL = """library (probe) {
  nom_voltage : 1.2;
  cell (probe_inv) {
    area : 5.4432;
    cell_leakage_power : 63.0;
    pin (Y) {
      timing () {
        cell_rise (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
        cell_fall (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
      }
      internal_power () {
        rise_power (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
        fall_power (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
      }
    }
    pin (A) { capacitance : 0.0029; }
  }
}
"""


def test_interpolation_by_hand():
    index_1, index_2, rows = compare.table(KIT_CELL, "cell_rise", "probe")
    assert compare.interpolate(index_1, index_2, rows, 0.1, 0.01) == 1
    assert compare.interpolate(index_1, index_2, rows, 0.3, 0.03) == 4
    # a quarter of the way in slew and half way in load: 1 + 0.25 * 2 + 0.5 * 1
    assert compare.interpolate(index_1, index_2, rows, 0.15, 0.02) == pytest.approx(2.0)
    with pytest.raises(compare.CompareError, match="outside"):
        compare.interpolate(index_1, index_2, rows, 0.31, 0.02)


def test_comparison_figures(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(KIT_CELL)
    figures = compare.figures(path, "probe_inv", "A")
    assert figures["input_ff"] == pytest.approx(2.9) and figures["voltage"] == 1.2
    assert figures["delay_rise_ps"] == 1000 and figures["energy_fj"] == 2000


@pytest.mark.parametrize("old, new, message", [
    ('values ("1, 2", "3, 4"); }\n        cell_fall', 'values ("1, 2", "3"); }\n        cell_fall', "3 values"),
    ("cell_leakage_power : 63.0;", "", "no cell_leakage_power"),
    ('"1, 2", "3, 4"', '"1, 2", "3, x4"', "garbled"),
    ("cell (probe_inv)", "cell (other)", "no cell \\(probe_inv\\)"),
])
def test_comparison_refuses(tmp_path, old, new, message):
    assert old in KIT_CELL
    path = tmp_path / "probe.lib"
    path.write_text(KIT_CELL.replace(old, new, 1))
    with pytest.raises(compare.CompareError, match=message):
        compare.figures(path, "probe_inv", "A")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_reads_in_opensta(tmp_path, corner):
    """The committed Liberty through OpenSTA's reader, timing and power: no error and no warning."""
    netlist = tmp_path / "one.v"
    netlist.write_text("module one (a, y);\n input a;\n output y;\n eghv_inv_1 u (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "one.tcl"
    script.write_text(f"read_liberty {ROOT / 'lib' / f'eghv_{corner}.lib'}\nread_verilog {netlist}\nlink_design one\n"
                      "create_clock -name virtual -period 10\nset_input_delay 0 -clock virtual a\n"
                      "set_output_delay 0 -clock virtual y\nset_load 0.01 y\nreport_checks\nreport_power\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=None)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"error|warning|critical", output, re.IGNORECASE), output
    assert "slack (MET)" in output and "Total" in output, output
