"""The clock gate's GCLK judge with ngspice: the GCLK pulses of the runner's bracket, replayed into the load alone."""

from pathlib import Path

import pytest

from errorguard import qcrit
from errorguard.characterise import ngspice

ROOT = Path(__file__).resolve().parent.parent
GATE = qcrit.CELLS["eghv_lgcp_1"]
NETLIST = ROOT / "build" / "extracted" / "eghv_lgcp_1.spice"
LOAD = ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"
CORNER = "tt"

# GN struck with CLK high and 0 latched, the load holding 0 with D at 1
STRIKE = qcrit.Strike("output", ("gn",), 0, "closed", 0)


@pytest.fixture(scope="module")
def bracket(tmp_path_factory):
    """The runner's figure of the strike, with the GCLK and load D waveforms of both ends of its last bracket."""
    cell = qcrit.find_nodes(GATE, NETLIST, LOAD)
    folder = tmp_path_factory.mktemp("judge")
    setup = qcrit.corner_setups(cell, [CORNER], NETLIST, folder, LOAD)[CORNER]
    text, names = qcrit.deck(cell, setup, 0, phase="closed", load=0)
    levels = qcrit.read_levels(cell, ngspice.run(text, folder / "state", names), setup.supply, "state")
    figure = qcrit.critical(cell, setup, STRIKE, levels, ngspice.run)

    waves = {}
    for end, charge in (("safe", figure.safe_fc), ("upset", figure.upset_fc)):
        text, names = qcrit.deck(cell, setup, 0, STRIKE, charge, levels)
        where = folder / end
        recorded = text.replace(".end\n", ".control\nrun\nwrdata waves.txt v(gclk) v(load_d)\nquit\n.endc\n.end\n")
        values = ngspice.run(recorded, where, names, cache=folder / "cache")
        rows = [[float(word) for word in line.split()] for line in (where / "waves.txt").read_text().splitlines()]
        waves[end] = ([(row[0], row[1]) for row in rows], [(row[0], row[3]) for row in rows],
                      qcrit.upset(cell, STRIKE, values, levels, setup.supply, where))
    return cell, setup, figure, waves


def replay(setup, gate, data, folder):
    """The load alone, its GATE and D driven by recorded waveforms, judged from Q."""
    def source(name, net, points):
        numbers = [f"{moment:.6g} {level:.6g}" for moment, level in points]
        return f"{name} {net} 0 PWL(\n" + "".join(f"+ {' '.join(numbers[at:at + 8])}\n"
                                                   for at in range(0, len(numbers), 8)) + "+ )\n"

    _, before, judge, stop = qcrit.moments(GATE)
    deck = (f"* eghv_dlhq_1 alone, GATE replayed from the clock gate's GCLK\n.include {setup.header}\n"
            f".include {LOAD}\nVVDD vdd 0 {setup.supply:g}\nVVSS vss 0 0\n"
            + source("VGATE", "gate", gate) + source("VD", "d", data)
            + f"XLATCH d gate q vdd vss eghv_dlhq_1\n.tran 1p {stop:g} 0 {qcrit.MAX_STEP:g}\n"
            f".meas tran q_before find v(q) at={before:g}\n.meas tran q_after find v(q) at={judge:g}\n.end\n")
    values = ngspice.run(deck, folder, ["q_before", "q_after"])
    return (qcrit.level(values["q_before"], setup.supply, "Q before the pulse"),
            qcrit.level(values["q_after"], setup.supply, "Q after the pulse"))


def width(points, supply):
    """Time that GCLK spends above half the supply after the strike."""
    moment = qcrit.moments(GATE)[0]
    high = [time for time, level in points if time > moment and level > supply / 2]
    return max(high) - min(high) if high else 0.0


def test_bracket_is_a_figure(bracket):
    _, _, figure, waves = bracket
    assert figure.bound is None, str(figure)
    assert figure.upset_fc / figure.safe_fc < 1.01
    assert (waves["safe"][2], waves["upset"][2]) == (False, True)


@pytest.mark.parametrize("end", ["safe", "upset"])
def test_judge_agrees_with_the_load_alone(bracket, tmp_path, end):
    _, setup, figure, waves = bracket
    gate, data, judged = waves[end]
    pulse = width(gate, setup.supply)
    assert pulse > 0, f"no GCLK pulse at {end} {figure}"
    before, after = replay(setup, gate, data, tmp_path / end)
    assert before == STRIKE.load
    assert (after != before) == judged, f"{end} end of {figure}: GCLK pulse {pulse * 1e12:.0f} ps"


def test_longer_pulse_writes(bracket):
    _, setup, _, waves = bracket
    assert width(waves["safe"][0], setup.supply) < width(waves["upset"][0], setup.supply)
