"""Lowest supply of eghv_inv_1: the bounded search against a plain sweep, and broken decks."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from errorguard.characterise import ngspice, supply

CASES = Path(__file__).resolve().parent / "cases" / "supply"


def test_search_and_sweep_agree_within_one_step():
    with ThreadPoolExecutor(max_workers=2) as pool:
        searched = pool.submit(supply.lowest_supply, "tt")
        swept = pool.submit(supply.sweep, "tt")
        result, plain = searched.result(), swept.result()

    # at tt the inverter switches at 3.3 V and not at the 0.30 V floor, so both give a figure
    assert result.bound is None, str(result)
    assert plain.first is not None and plain.gaps == 0, str(plain)
    assert result.calls == 2 + supply.STEPS
    step = supply.step(ngspice.corner("tt"))
    assert result.working - result.failing == pytest.approx(step)

    # the sweep prints six digits
    assert abs(result.value - plain.first) <= step + 1e-6, f"search {result}, sweep {plain}"


@pytest.mark.parametrize("netlist", [CASES / "missing.spice", CASES / "eghv_inv_1.spice"],
                         ids=["missing include", "unknown model"])
def test_ngspice_error_raises(netlist):
    folder = supply.RUNS / "errors" / netlist.stem
    with pytest.raises(ngspice.SimulationError):
        supply.lowest_supply("tt", netlist, folder / "search")
    with pytest.raises(ngspice.SimulationError):
        supply.sweep("tt", netlist, folder / "sweep")
