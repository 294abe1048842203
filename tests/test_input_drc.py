"""The largest devices that the generator accepts, and an odd-step gate, in the kit's DRC."""

from pathlib import Path

import pytest

from errorguard import build
from kitdrc import need_deck, start, violations

CASES = Path(__file__).resolve().parent / "cases" / "inputs"
CELL = "eghv_case"
BUILT = ("l_longest", "l_odd_step", "w_widest", "w_odd_step", "w_odd_step_fingers")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    need_deck()
    started = {}
    for name in BUILT:
        folder = tmp_path_factory.mktemp(name)
        assert build.main(["--folder", str(CASES / name), "--out", str(folder), CELL]) == 0
        started[name] = start(folder / "gds" / f"{CELL}.gds", CELL, folder)
    yield started
    for process, _, output in started.values():
        process.wait()
        output.close()


@pytest.mark.parametrize("name", BUILT)
def test_clean_in_the_kit_drc(runs, name):
    process, run_dir, output = runs[name]
    code = process.wait()
    found = violations(run_dir, CELL)
    assert not found, dict(found)
    assert code == 0, Path(output.name).read_text()[-2000:]
