"""Bench lsup_settled: the comparison on stub runs and stub tables, OpenSTA on the committed Liberty, and the
settled falling edge beside the characteriser's run in ngspice."""

from pathlib import Path

import pytest

from errorguard.benches import lsup, lsup_settled
from errorguard.characterise import ngspice, tables
from test_lsup import Stub as LsupStub

ROOT = ngspice.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "eghv_lsup_adapt_1.spice"
VDD, VDDL = 3.0, 1.08
DELAY, TRANSITION = 1.4, 0.19


# stubs

class Stub(LsupStub):
    """lsup_adapt's stub runs, answering every point with a fall of DELAY and TRANSITION ns unless texts says
    otherwise."""

    def __init__(self, texts=None, failing=None, logs=None):
        plain = f"delay = {DELAY}e-9\ntransition = {TRANSITION}e-9\nx_before = {VDD}\nx_after = 1e-6\n"
        points = {f"fall_{row}{column}": plain for row, column in lsup_settled.POINTS}
        super().__init__(texts=points | (texts or {}), failing=failing, logs=logs)


def dcalc_text(changes=None, leave_out=()):
    """report_dcalc's lines that the bench reads, in OpenSTA's layout, at every point."""
    lines = []
    for point in lsup_settled.POINTS:
        if point in leave_out:
            continue
        delay, slew = (changes or {}).get(point, (DELAY, TRANSITION))
        lines += [f"point {point[0]} {point[1]}", "Library: eghv_ss", "Cell: eghv_lsup_adapt_1",
                  "A ^ -> X ^", "Table value = 0.55006", "Delay = 0.55006", "", "Slew = 0.14695",
                  "Driver waveform slew = 0.14695", "", "A v -> X v", f"Table value = {delay}",
                  "PVT scale factor = 1.00000", f"Delay = {delay}", "", f"Slew = {slew}",
                  f"Driver waveform slew = {slew}", ""]
    return "\n".join(lines)


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* stub header\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "lsup" /
                                                                      "extracted.spice"),
            "SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDL": str(VDDL),
            "SIGNOFF_CORNER": "ss"} | changes


def bench(tmp_path, capsys, stub=None, text=None, **changes):
    read = lambda liberty: lsup_settled.read_dcalc(dcalc_text() if text is None else text)
    status = lsup_settled.main([], environment(tmp_path, **changes), stub or Stub(), read)
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


# figures

def test_equal_tables_give_no_error(tmp_path, capsys):
    status, figures, err = bench(tmp_path, capsys)
    assert status == 0, err
    assert figures == {"cell_fall_error_pct": 0.0, "fall_transition_error_pct": 0.0}
    assert len((tmp_path / "runs" / "points.csv").read_text().splitlines()) == 1 + 25


@pytest.mark.parametrize("table, expected", [
    (DELAY * 0.949, 5.1), (DELAY * 1.051, 5.1), (DELAY * 0.951, 4.9),
], ids=["table 5.1 % fast", "table 5.1 % slow", "table 4.9 % fast"])
def test_delay_error_either_side(tmp_path, capsys, table, expected):
    status, figures, err = bench(tmp_path, capsys, text=dcalc_text({(2, 2): (table, TRANSITION)}))
    assert status == 0, err
    assert figures["cell_fall_error_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("simulated, table, expected", [
    (0.030, 0.0321, 5.25), (0.030, 0.0319, 4.75), (0.050, 0.0524, 4.8),
], ids=["2.1 ps under 40 ps", "1.9 ps under 40 ps", "2.4 ps at 50 ps"])
def test_two_picoseconds_count_under_forty(tmp_path, capsys, simulated, table, expected):
    texts = {"fall_00": f"delay = {DELAY}e-9\ntransition = {simulated}e-9\nx_before = {VDD}\nx_after = 0\n"}
    status, figures, err = bench(tmp_path, capsys, Stub(texts), dcalc_text({(0, 0): (DELAY, table)}))
    assert status == 0, err
    assert figures["fall_transition_error_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)], ids=["later worse", "earlier worse"])
def test_worst_point_in_either_order(tmp_path, capsys, first, second):
    changes = {(0, 0): (first, TRANSITION), (4, 4): (second, TRANSITION)}
    status, figures, err = bench(tmp_path, capsys, text=dcalc_text(changes))
    assert status == 0, err
    assert figures["cell_fall_error_pct"] == pytest.approx(100 * 0.2 / DELAY, rel=1e-3)


# what must fail

@pytest.mark.parametrize("text, message", [
    (dcalc_text(leave_out=[(3, 1)]), "no table value at 1 points, the first (3, 1)"),
    (dcalc_text().replace("A v -> X v", "A v -> X ^", 1), "no single falling arc A to X at point 0 0"),
    (dcalc_text().replace("Slew = 0.19", "Slew = nan", 1), "no delay or slew of the falling arc at point 0 0"),
    (dcalc_text() + "\npoint 0 0\nA v -> X v\nDelay = 1\nSlew = 1\n", "no single falling arc A to X at point 0 0"),
    ("Warning: eghv_ss.lib line 5, unknown attribute\n" + dcalc_text(), "OpenSTA: Warning: eghv_ss.lib line 5"),
    ("", "no table value at 25 points"),
], ids=["point missing", "no falling arc", "garbled slew", "point twice", "warning", "empty"])
def test_unread_tables_fail(tmp_path, capsys, text, message):
    stub = Stub()
    status, figures, err = bench(tmp_path, capsys, stub, text)
    assert status == 1 and figures == {} and stub.calls == []
    assert message in err


@pytest.mark.parametrize("stub, message", [
    (Stub(failing="fall_24"), "exited with 1"),
    (Stub({"fall_11": f"delay = 1e-9\nx_before = {VDD}\nx_after = 0\n"}), "no value for transition"),
    (Stub({"fall_30": "delay = 1e-9\ntransition = 1e-10\nx_before = 0.2\nx_after = 0\n"}), "not from VDD to 0 V"),
    (Stub({"fall_40": f"delay = 1e-9\ntransition = 1e-10\nx_before = {VDD}\nx_after = 1.2\n"}),
     "not from VDD to 0 V"),
    (Stub(logs={"fall_02": "Transient op finished successfully\n"}), "transient fallback"),
], ids=["failed run", "missing measure", "starts low", "not settled", "transient op"])
def test_failed_runs_fail(tmp_path, capsys, stub, message):
    status, figures, err = bench(tmp_path, capsys, stub)
    assert status == 1 and figures == {}
    assert message in err


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": ""}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_VDDL": "1.08V"}, "SIGNOFF_VDDL is not a number"),
    ({"SIGNOFF_NETLIST": "missing.spice"}, "no netlist file"),
], ids=["no corner", "garbled vddl", "missing netlist"])
def test_environment_refused(tmp_path, capsys, changes, message):
    status, figures, err = bench(tmp_path, capsys, **changes)
    assert status == 1 and figures == {}
    assert message in err


def test_missing_liberty_fails(tmp_path, capsys):
    stub = Stub()
    status = lsup_settled.main(["--liberty", str(tmp_path / "nokit.lib")], environment(tmp_path), stub)
    assert status == 1 and stub.calls == []
    assert "nokit.lib: no Liberty file" in capsys.readouterr().err


# the real tools

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_every_point_of_the_committed_liberty(corner):
    found = lsup_settled.liberty_values(ROOT / "lib" / f"eghv_{corner}.lib")
    assert sorted(found) == sorted(lsup_settled.POINTS)
    for row in range(len(tables.SLEWS)):
        delays = [found[(row, column)][0] for column in range(len(tables.LOADS))]
        slews = [found[(row, column)][1] for column in range(len(tables.LOADS))]
        assert delays == sorted(delays) and slews == sorted(slews)


def test_settled_fall_agrees_with_the_characterisers_run(tmp_path):
    """At ss, fastest slew and lightest load: the bench's deck and the characteriser's one-edge run give the same
    fall within 1 %, while a fall 3 ns after a rise, as one run with both edges had it, is over 10 % faster."""
    corner = ngspice.corner("ss")
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(corner))
    setup = lsup.Setup(header, EXTRACTED, tmp_path, corner.vdd, float(corner.params["vddl"]))
    slew, load = tables.SLEWS[0], tables.LOADS[0]
    deck, names = lsup_settled.fall_deck(setup, slew, load)
    settled = ngspice.run(deck, tmp_path / "bench", names)

    cell = tables.describe("eghv_lsup_adapt_1")
    one, edges, _ = tables.arc_deck(cell, corner, "A", {}, "positive_unate", "X", slew, load, ("fall",))
    own = ngspice.run(one, tmp_path / "one", ["delay1", "slew1"])
    both, edges, _ = tables.arc_deck(cell, corner, "A", {}, "positive_unate", "X", slew, load)
    after_rise = ngspice.run(both, tmp_path / "both", ["delay2"])

    assert edges == ("rise", "fall")
    assert own["delay1"] == pytest.approx(settled["delay"], rel=0.01)
    assert own["slew1"] == pytest.approx(settled["transition"], rel=0.01)
    assert after_rise["delay2"] < 0.9 * settled["delay"]
