"""The critical charge runner with ngspice on the extracted kit latch and ours: a figure against a plain sweep,
the injected charge and the sign of a strike."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from errorguard import qcrit
from errorguard.characterise import ngspice

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 2
SWEEP = 20
WIDER = 1.25

# Our latch holds against every single strike up to 500 fC, so its figure comes from a same-level pair.
LATCHES = {
    "kit": ("sg13g2_dlhq_1", "kit_tt", ROOT / "build" / "kit" / "sg13g2_dlhq_1.spice",
            qcrit.Strike("storage", ("qint",), 1)),
    "ours": ("eghv_dlhq_1", "tt", ROOT / "build" / "extracted" / "eghv_dlhq_1.spice",
             qcrit.Strike("pair", ("x2", "x4"), 1)),
}


@dataclass(frozen=True)
class Searched:
    cell: qcrit.Cell
    setup: qcrit.Setup
    strike: qcrit.Strike
    levels: dict
    figure: qcrit.Figure


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """The runner's levels and bisection for each latch's strike, made once for the tests below."""
    found = {}

    def search(name):
        if name not in found:
            cell_name, corner, netlist, strike = LATCHES[name]
            cell = qcrit.find_nodes(qcrit.CELLS[cell_name], netlist)
            setups = qcrit.corner_setups(cell, [corner], netlist, tmp_path_factory.mktemp(name))
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                levels = qcrit.states(cell, setups, ngspice.run, pool)[corner, strike.scenario]
            figure = qcrit.critical(cell, setups[corner], strike, levels, ngspice.run)
            found[name] = Searched(cell, setups[corner], strike, levels, figure)
        return found[name]

    return search


# a plain sweep on a deck of its own

def sweep_deck(searched, charge_fc):
    """The latch written with the stored bit, closed, D turned over, and each node of the strike hit by a
    behavioural source of its share of the charge through a 0 V sense source. Q is judged."""
    cell, setup, strike = searched.cell, searched.setup, searched.strike
    supply, stored = setup.supply, strike.stored
    peak = charge_fc * 1e-15 / len(strike.nodes) / (qcrit.TAU_FALL - qcrit.TAU_RISE)
    pulse = f"{peak:.9g} * (exp(-(time-4n)/500p) - exp(-(time-4n)/20p)) * u(time-4n)"
    pins = {"d": "d", "gate": "gate", "vdd": "vdd", "vss": "vss", "q": "q"}
    lines = [f"* {cell.name}, {' and '.join(strike.nodes)} struck, {charge_fc:.4g} fC",
             f".include {setup.header}", f".include {setup.netlist}",
             f"VVDD vdd 0 {supply:g}", "VVSS vss 0 0",
             f"VGATE gate 0 PWL(0 {supply:g} 1n {supply:g} 1.1n 0)",
             f"VD d 0 PWL(0 {supply * stored:g} 2n {supply * stored:g} 2.1n {supply * (1 - stored):g})",
             f"XCELL {' '.join(pins[port.lower()] for port in cell.ports)} {cell.name}"]
    for number, node in enumerate(strike.nodes):
        ends = f"hit{number} 0" if searched.levels[node] else f"0 hit{number}"
        lines += [f"VSENSE{number} xcell.{node} hit{number} 0", f"BHIT{number} {ends} I = {pulse}",
                  f".meas tran charge{number} integ i(vsense{number}) from=3.9n to=9.5n"]
    lines += [".tran 1p 9.5n 0 5p", ".meas tran q_before find v(q) at=3.9n", ".meas tran q_after find v(q) at=9.5n",
              ".end", ""]
    names = [f"charge{number}" for number in range(len(strike.nodes))] + ["q_before", "q_after"]
    return "\n".join(lines), names


@pytest.mark.parametrize("name", list(LATCHES))
def test_figure_against_a_plain_sweep(name, searched, tmp_path):
    found = searched(name)
    figure, supply, stored = found.figure, found.setup.supply, found.strike.stored
    assert figure.bound is None, str(figure)
    assert figure.runs == 2 + qcrit.STEPS

    # twenty steps from a quarter under the last bracket to a quarter over it
    low, high = figure.safe_fc / WIDER, figure.upset_fc * WIDER
    charges = [low * (high / low) ** (step / (SWEEP - 1)) for step in range(SWEEP)]

    def flips(charge):
        deck, names = sweep_deck(found, charge)
        values = ngspice.run(deck, tmp_path / f"sweep_{charge:.3f}", names)
        injected = sum(abs(values[f"charge{number}"]) for number in range(len(found.strike.nodes)))
        assert injected == pytest.approx(charge * 1e-15, rel=0.02)
        assert qcrit.level(values["q_before"], supply, "Q before the pulse") == stored
        return qcrit.level(values["q_after"], supply, "Q after the pulse") != stored

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        verdicts = list(pool.map(flips, charges))
    holding = [charge for charge, flipped in zip(charges, verdicts) if not flipped]
    flipping = [charge for charge, flipped in zip(charges, verdicts) if flipped]
    shown = f"{figure}, bracket {figure.safe_fc:.2f} to {figure.upset_fc:.2f} fC: " + " ".join(
        f"{charge:.2f}{'F' if flipped else 'h'}" for charge, flipped in zip(charges, verdicts))
    assert holding and flipping and max(holding) < min(flipping), shown
    assert max(holding) < figure.upset_fc and min(flipping) > figure.safe_fc, shown


# the runner's own deck with its current measured

def sensed(text, strike):
    """The deck with a 0 V source between each struck node and its strike source, and the charge that leaves the
    node integrated from just before the pulse to the end."""
    for number, node in enumerate(strike.nodes):
        probe = qcrit.probe(node)
        pattern = rf"^(ISTRIKE{number}) (\S+) (\S+) "
        source = re.search(pattern, text, re.MULTILINE)
        assert source and probe in source.group(2, 3), text
        ends = " ".join(f"sense{number}" if end == probe else end for end in source.group(2, 3))
        text = re.sub(pattern, rf"\1 {ends} ", text, flags=re.MULTILINE)
        text = text.replace(".tran ", f"VSENSE{number} {probe} sense{number} 0\n.tran ", 1)
        text = text.replace(".end\n", f".meas tran charge{number} integ i(vsense{number}) from={qcrit.BEFORE:g} "
                                      f"to={qcrit.STOP:g}\n.end\n")
    return text


@pytest.mark.parametrize("name", list(LATCHES))
def test_injected_charge(name, searched, tmp_path):
    found = searched(name)
    charge = 100.0
    text, names = qcrit.deck(found.cell, found.setup, found.strike.stored, found.strike, charge, found.levels)
    numbers = range(len(found.strike.nodes))
    values = ngspice.run(sensed(text, found.strike), tmp_path / "sensed", names + [f"charge{n}" for n in numbers])

    # out of a node at 1 and into a node at 0, an equal share each
    for number, node in enumerate(found.strike.nodes):
        share = charge * 1e-15 / len(found.strike.nodes) * (1 if found.levels[node] else -1)
        assert values[f"charge{number}"] == pytest.approx(share, rel=0.02), node


def test_strike_sign_on_the_kit_latch(searched, tmp_path):
    found = searched("kit")
    assert found.levels["qint"] == 1

    # charge taken out of qint at 1
    assert found.figure.bound is None and found.figure.upset_fc < qcrit.HIGH_FC / 5, str(found.figure)

    # charge put into it, at the top of the range
    text, names = qcrit.deck(found.cell, found.setup, 1, found.strike, qcrit.HIGH_FC, dict(found.levels, qint=0))
    assert re.search(r"^ISTRIKE0 0 xcell\.qint EXP", text, re.MULTILINE)
    values = ngspice.run(text, tmp_path / "added", names)
    assert not qcrit.upset(found.cell, found.strike, values, found.levels, found.setup.supply, tmp_path / "added")
