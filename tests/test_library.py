"""The library's one cell list: signoff's [library] cells, read by the Makefile and the generator."""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from errorguard import build, hardening, library
from errorguard.characterise import __main__ as characterise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "library"
GARBLED = sorted(path.name for path in CASES.glob("*.toml") if path.name != "two_cells.toml")


def says(name):
    return (CASES / name).read_text().splitlines()[0].removeprefix("# says: ")


def make_cells(config=None):
    command = ["make", "--no-print-directory", "--eval", "show-cells: ; @echo $(CELLS)", "show-cells"]
    if config:
        command.insert(1, f"CONFIG={config}")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_makefile_generator_and_signoff_read_one_list():
    listed = tomllib.loads((ROOT / "signoff" / "hvrows.toml").read_text())["library"]["cells"]
    made = make_cells()
    assert made.returncode == 0, made.stderr
    assert made.stdout.split() == list(library.cells()) == listed
    assert not hasattr(build, "CELLS")
    for name in listed:
        assert (ROOT / "cells" / f"{name}.spice").is_file() and (ROOT / "cells" / f"{name}.py").is_file()


def test_the_makefile_names_no_cell_of_its_own():
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("CELLS ")]
    assert lines == ["CELLS := $(shell $(PYTHON3) -m errorguard.library $(CONFIG))"]


def test_a_list_is_read_in_its_order():
    assert library.cells(CASES / "two_cells.toml") == ("eghv_tap", "eghv_inv_1")
    made = make_cells(CASES / "two_cells.toml")
    assert (made.returncode, made.stdout.split()) == (0, ["eghv_tap", "eghv_inv_1"])


@pytest.mark.parametrize("name", GARBLED + ["missing.toml"])
def test_a_garbled_or_missing_list_fails_in_one_line(name):
    path = CASES / name
    text = says(name) if path.exists() else "cannot read the cell list (No such file or directory)"
    with pytest.raises(library.LibraryError) as error:
        library.cells(path)
    assert text in str(error.value) and "\n" not in str(error.value)

    done = subprocess.run([sys.executable, "-m", "errorguard.library", str(path)], cwd=ROOT, capture_output=True,
                          text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.count("\n") == 1 and text in done.stderr

    made = make_cells(path)
    assert made.returncode != 0 and made.stdout == ""
    assert text in made.stderr and f"no cell list in {path}" in made.stderr


@pytest.mark.parametrize("name", ["cell_twice.toml", "missing.toml"])
def test_every_tool_without_cells_named_stops_on_a_garbled_list(monkeypatch, tmp_path, capsys, name):
    monkeypatch.setattr(library, "CONFIG", CASES / name)
    for main in (build.main, hardening.main, characterise.main):
        assert main(["--out" if main is not hardening.main else "--gds", str(tmp_path)]) == 1
        errors = capsys.readouterr().err.splitlines()
        assert len(errors) == 1 and str(CASES / name).split("/")[-1] in errors[0], errors
    assert list(tmp_path.iterdir()) == []
