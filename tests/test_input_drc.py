"""The largest devices that the generator accepts, odd steps, the narrowest rail, gates on diffusion nets and pads
on neighbouring levels, in the kit's DRC."""

import tomllib
from pathlib import Path

import pytest

from errorguard import build
from kitdrc import need_deck, start, violations
from test_inputs import rule_table

CASES = Path(__file__).resolve().parent / "cases" / "inputs"
CELL = "eghv_case"
BUILT = ("l_longest", "l_odd_step", "w_widest", "w_odd_step", "w_odd_step_fingers", "rail_narrowest",
         "nmos_source_on_gate", "pmos_source_on_gate", "diode_pair", "buffer_gate_notch", "aoi21_via_notch",
         "w_unequal_neighbours", "w_unequal_neighbours_pmos")
MISSES = ()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    need_deck()
    started = {}
    for name in BUILT + MISSES:
        folder = tmp_path_factory.mktemp(name)
        case = tomllib.loads((CASES / name / "case.toml").read_text())
        assert case.get("builds"), name
        table = rule_table(case, folder)
        assert build.main(["--folder", str(CASES / name), "--rules", str(table), "--out", str(folder), CELL]) == 0
        started[name] = start(folder / "gds" / f"{CELL}.gds", CELL, folder)
    yield started
    for process, _, output in started.values():
        process.wait()
        output.close()


@pytest.mark.parametrize("name", BUILT + tuple(pytest.param(name, marks=pytest.mark.xfail(strict=True))
                                               for name in MISSES))
def test_clean_in_the_kit_drc(runs, name):
    process, run_dir, output = runs[name]
    code = process.wait()
    found = violations(run_dir, CELL)
    assert not found, dict(found)
    assert code == 0, Path(output.name).read_text()[-2000:]
