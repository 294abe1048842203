"""Level shifter bench lsup_adapt: the code on stub runs, then second simulations with ngspice."""

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from errorguard.benches import lsup
from errorguard.characterise import ngspice

CASES = Path(__file__).resolve().parent / "cases" / "lsup"
EXTRACTED = CASES / "extracted.spice"
SCHEMATIC = ngspice.ROOT / "cells" / "eghv_lsup_adapt_1.spice"
VDD, VDDL = 3.3, 1.2
WORKERS = 4


# stub runs

class Stub:
    """Answers each run with the text that ngspice would print, read by the real parser. X follows A where
    works(VDDL) holds."""

    def __init__(self, works=lambda vddl: vddl >= 0.6, texts=None, stress=None, failing=None, logs=None):
        self.works = works
        self.logs = logs or {}
        self.stress = stress or {}
        self.failing = failing
        self.calls = []
        self.texts = {
            "rise": "delay = 3.0e-10\nx_before = 1e-9\nx_after = 3.3\n",
            "fall": "delay = 6.0e-10\nx_before = 3.3\nx_after = 1e-9\n",
            "static_low": "vdd_current = 1.5e-12\nvddl_current = 1.7e-11\nx_level = 1e-9\n",
            "static_high": "vdd_current = 0.9e-12\nvddl_current = 2.3e-11\nx_level = 3.3\n",
        } | (texts or {})

    def __call__(self, deck, folder, names):
        run = Path(folder).name
        self.calls.append(run)
        if run == self.failing:
            raise ngspice.SimulationError(f"{folder}: ngspice exited with 1")
        if run in self.logs:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / "ngspice.log").write_text(self.logs[run])
        if run.startswith("follow_"):
            vddl = float(re.search(r"^VVDDL vddl 0 (\S+)$", deck, re.MULTILINE).group(1))
            high = VDD if self.works(vddl) else 0.0
            text = f"x_first = {high}\nx_second = 0.0\nx_third = {high}\n"
        else:
            text = self.texts[run] + "".join(f"{name} = {self.stress.get((run, name), 1.2)}\n"
                                             for name in names if name.startswith("stress_"))
        return ngspice.parse(text, names, folder)


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* stub header\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(EXTRACTED), "SIGNOFF_DIR": str(tmp_path / "runs"),
            "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDL": str(VDDL)} | changes


def bench(tmp_path, capsys, stub, **changes):
    status = lsup.main([], environment(tmp_path, **changes), stub)
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def test_every_figure_printed_once(tmp_path, capsys):
    status, out, err = bench(tmp_path, capsys, Stub())
    assert status == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == list(lsup.FIGURES)
    values = figures(out)
    assert values["delay_rise_ns"] == pytest.approx(0.3)
    assert values["delay_fall_ns"] == pytest.approx(0.6)
    assert values["vdd_static_x_low_na"] == pytest.approx(0.0015)
    assert values["vdd_static_x_high_na"] == pytest.approx(0.0009)
    assert values["lv_stress_v"] == pytest.approx(1.2)


# parser and failed runs

@pytest.mark.parametrize("run, text, message", [
    ("rise", "x_before = 1e-9\nx_after = 3.3\n", "no value for delay"),
    ("fall", "delay = 6.0e-1O\nx_before = 3.3\nx_after = 1e-9\n", "not a number"),
    ("static_low", "Error: no such vector vvdd#branch\nvdd_current = 1e-12\nvddl_current = 1e-11\nx_level = 0\n",
     "ngspice error"),
], ids=["missing figure", "garbled line", "error line"])
def test_unread_run_fails(tmp_path, capsys, run, text, message):
    status, out, err = bench(tmp_path, capsys, Stub(texts={run: text}))
    assert status == 1 and out == ""
    assert message in err


@pytest.mark.parametrize("run", ["static_high", "follow_0.3000", "follow_0.6023"])
def test_failed_run_fails(tmp_path, capsys, run):
    stub = Stub(failing=run)
    status, out, err = bench(tmp_path, capsys, stub)
    assert status == 1 and out == ""
    assert "exited with 1" in err and run in stub.calls


@pytest.mark.parametrize("run, text", [
    ("static_low", "vdd_current = 1.5e-12\nvddl_current = 1.7e-11\nx_level = 3.3\n"),
    ("static_high", "vdd_current = 0.9e-12\nvddl_current = 2.3e-11\nx_level = 1.7\n"),
    ("rise", "delay = 3.0e-10\nx_before = 1e-9\nx_after = 1e-9\n"),
    ("fall", "delay = 6.0e-10\nx_before = 1e-9\nx_after = 1e-9\n"),
], ids=["low state swapped", "high state half way", "rise stays low", "fall starts low"])
def test_wrong_state_fails(tmp_path, capsys, run, text):
    status, out, err = bench(tmp_path, capsys, Stub(texts={run: text}))
    assert status == 1 and out == ""
    assert run in err


def test_transient_fallback_fails(tmp_path, capsys):
    logs = {"static_high": "Warning: source stepping failed\nTransient op finished successfully\n"}
    status, out, err = bench(tmp_path, capsys, Stub(logs=logs))
    assert status == 1 and out == ""
    assert "transient fallback" in err


# search

def test_search_bisects_a_fixed_number_of_steps(tmp_path, capsys):
    stub = Stub(works=lambda vddl: vddl >= 0.6)
    status, out, err = bench(tmp_path, capsys, stub)
    assert status == 0, err
    assert sum(call.startswith("follow_") for call in stub.calls) == 2 + lsup.STEPS
    step = (VDDL - lsup.FLOOR) / 2 ** lsup.STEPS
    assert 0.6 <= figures(out)["lowest_vddl_v"] < 0.6 + step
    assert "note:" not in out


def test_working_at_the_floor_is_a_bound(tmp_path, capsys):
    stub = Stub(works=lambda vddl: True)
    status, out, err = bench(tmp_path, capsys, stub)
    assert status == 0, err
    assert figures(out)["lowest_vddl_v"] == lsup.FLOOR
    assert out.splitlines()[-1] == "note: works down to the sweep floor of 0.30 V, a bound, not a measured figure"
    assert len(stub.calls) == 6


@pytest.mark.parametrize("works, message", [
    (lambda vddl: False, "does not follow A"),
    (lambda vddl: vddl < 0.6, "works at 0.3 but not at 1.2"),
], ids=["fails at both ends", "works only at the floor"])
def test_failing_at_the_corner_fails(tmp_path, capsys, works, message):
    status, out, err = bench(tmp_path, capsys, Stub(works=works))
    assert status == 1 and out == ""
    assert message in err


# worst of several states

@pytest.mark.parametrize("low, high", [(2e-11, 5e-11), (5e-11, 2e-11)], ids=["high larger", "low larger"])
def test_vddl_static_takes_the_larger_state(tmp_path, capsys, low, high):
    texts = {"static_low": f"vdd_current = 1e-12\nvddl_current = {low}\nx_level = 0\n",
             "static_high": f"vdd_current = 1e-12\nvddl_current = {high}\nx_level = 3.3\n"}
    status, out, err = bench(tmp_path, capsys, Stub(texts=texts))
    assert status == 0, err
    assert figures(out)["vddl_static_na"] == pytest.approx(0.05)


@pytest.mark.parametrize("where", [("rise", "stress_0"), ("fall", "stress_4"), ("rise", "stress_4"),
                                   ("fall", "stress_0")])
def test_lv_stress_takes_the_largest(tmp_path, capsys, where):
    status, out, err = bench(tmp_path, capsys, Stub(stress={where: 1.31}))
    assert status == 0, err
    assert figures(out)["lv_stress_v"] == pytest.approx(1.31)


# inputs

def test_extracted_netlist_read():
    devices = lsup.thin_oxide_devices(EXTRACTED, lsup.ADAPT)
    assert devices == [("X0", ("vddl", "a", "x1.a_n214_318#", "vddl")),
                       ("X1", ("x1.a_n214_318#", "a", "vss", "vss"))]
    assert len(lsup.stress_measures(devices)) == 5


@pytest.mark.parametrize("netlist, message", [
    (CASES / "no_thin_oxide.spice", "holds no sg13_lv_nmos or sg13_lv_pmos"),
    (CASES / "swapped_ports.spice", "has the ports A VDDL X VDD VSS"),
    (CASES / "missing.spice", "no netlist file"),
], ids=["no thin oxide", "swapped ports", "missing netlist"])
def test_netlist_refused_before_any_run(tmp_path, capsys, netlist, message):
    stub = Stub()
    status, out, err = bench(tmp_path, capsys, stub, SIGNOFF_NETLIST=str(netlist))
    assert status == 1 and out == "" and stub.calls == []
    assert message in err


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": "missing.spice"}, "no header file"),
    ({"SIGNOFF_VDDL": ""}, "SIGNOFF_VDDL is not set"),
    ({"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_VDDL": "0.25"}, "not above the sweep floor"),
], ids=["missing header", "no vddl", "garbled vdd", "vddl under the floor"])
def test_environment_refused_before_any_run(tmp_path, capsys, changes, message):
    stub = Stub()
    status, out, err = bench(tmp_path, capsys, stub, **changes)
    assert status == 1 and out == "" and stub.calls == []
    assert message in err


def test_compare_needs_its_netlist(tmp_path, capsys):
    stub = Stub()
    status = lsup.main(["--compare", str(tmp_path / "out.csv"), "--netlist", str(CASES / "missing.spice"),
                        "--no-layout"], {}, stub)
    assert status == 1 and stub.calls == []
    assert "no netlist of eghv_lsup_adapt_1" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_compare_writes_both_cells_at_both_corners(tmp_path, capsys):
    out = tmp_path / "out.csv"
    status = lsup.main(["--compare", str(out), "--netlist", str(EXTRACTED), "--no-layout", "--runs",
                        str(tmp_path / "runs")], {}, Stub())
    assert status == 0, capsys.readouterr().err
    rows = list(csv.DictReader(out.open()))
    assert [(row["cell"], row["corner"]) for row in rows] == [
        ("eghv_lsup_adapt_1", "tt"), ("eghv_lsup_adapt_1", "ss"), ("sg13g2_LevelUp", "tt"), ("sg13g2_LevelUp", "ss")]
    assert all(row[name] for row in rows for name in lsup.FIGURES)
    assert [row["area_um2"] for row in rows[:2]] == ["", ""]
    assert all(float(row["area_um2"]) > 0 for row in rows[2:])
    assert rows[0]["netlist"] == str(EXTRACTED.relative_to(ngspice.ROOT))


def test_compare_needs_our_lef(tmp_path, capsys):
    stub = Stub()
    status = lsup.main(["--compare", str(tmp_path / "out.csv"), "--netlist", str(EXTRACTED), "--lef",
                        str(CASES / "missing.lef")], {}, stub)
    assert status == 1 and stub.calls == []
    assert "cannot read the LEF" in capsys.readouterr().err


# second simulations with ngspice, at tt on the schematic

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lsup_tt")
    header = folder / "header.spice"
    header.write_text(ngspice.header(ngspice.corner("tt")))
    setup = lsup.Setup(header, SCHEMATIC, folder, VDD, VDDL)
    return setup, lsup.measure(lsup.ADAPT, setup, workers=WORKERS)


def test_lowest_vddl_against_a_sweep(typical, tmp_path):
    setup, outcome = typical
    found = outcome.search
    assert found.bound is None, str(found)

    # 10 mV steps from three below the bracket to three above it
    first = round(found.failing, 2) - 0.03
    points = [round(first + 0.01 * k, 2) for k in range(round((found.working + 0.03 - first) / 0.01) + 1)]

    def works(vddl):
        deck, names = lsup.follow_deck(lsup.ADAPT, setup, vddl)
        return lsup.follows(ngspice.run(deck, tmp_path / f"sweep_{vddl:.2f}", names), setup.vdd)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        verdicts = dict(zip(points, pool.map(works, points)))
    assert list(verdicts.values()) == sorted(verdicts.values()), f"not monotonic: {verdicts}"
    assert not any(verdicts[point] for point in points if point <= found.failing), f"{found}: {verdicts}"
    assert all(verdicts[point] for point in points if point >= found.working), f"{found}: {verdicts}"


@pytest.mark.parametrize("high", [False, True], ids=["x low", "x high"])
def test_static_current_against_a_long_hold(typical, tmp_path, high):
    setup, outcome = typical
    deck, names = lsup.static_deck(lsup.ADAPT, setup, high)
    operating = ngspice.run(deck, tmp_path / "operating_point", names)
    assert operating["vdd_current"] * 1e9 == pytest.approx(
        outcome.figures["vdd_static_x_high_na" if high else "vdd_static_x_low_na"])

    # from the other state, 10 ms on
    start, end = (0.0, setup.vddl) if high else (setup.vddl, 0.0)
    source = lsup.pwl([(0, start), (1e-9, start), (1e-9 + lsup.RAMP, end)])
    # Gear: the trapezoidal rule rings on the long steps of a quiet hold and swamps a picoampere current.
    deck = lsup.circuit(lsup.ADAPT, setup, setup.vddl, source) + """\
.option method=gear
.tran 1n 10m 0 20u
.meas tran vdd_current find par('-i(vvdd)') at=10m
.meas tran vddl_current find par('-i(vvddl)') at=10m
.meas tran x_level find v(x) at=10m
.end
"""
    held = ngspice.run(deck, tmp_path / "hold", names)
    assert lsup.settled(held["x_level"], high, setup.vdd)
    for name in ("vdd_current", "vddl_current"):
        assert 0.75 < held[name] / operating[name] < 1.33, f"hold {held}, operating point {operating}"


def test_stress_against_the_input_inverter_at_dc(typical):
    setup, outcome = typical
    # at DC the input inverter holds VDDL between its gate and source, or its drain and bulk
    assert setup.vddl <= outcome.figures["lv_stress_v"] < setup.vddl * 1.05
