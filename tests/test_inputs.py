"""Generator input cases of tests/cases/inputs/, and SPICE numbers."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from errorguard import build, template as rules
from errorguard.schematic import SchematicError, length, read

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "inputs"
CELL = "eghv_case"
STALE = ("gds/eghv_case.gds", "lef/eghv_case.lef", "verilog/eghv_case.v", "extracted/eghv_case.spice", "lib/eghv_tt.lib")


def rule_table(case, folder):
    text = rules.DEFAULT.read_text()
    for old, new in case.get("template", {}).items():
        assert text.count(old) == 1, f"{old!r} is not on exactly one line of the rule table"
        text = text.replace(old, new)
    path = folder / "template.toml"
    path.write_text(text)
    return path


def run(name, tmp_path, capsys):
    """(case, exit status, lines on standard error, output folder) of one case, built over stale views.

    case.toml holds 'builds = true', or 'says' with the text that the one error line must hold. Its [template] table
    replaces lines of the committed rule table.
    """
    case = tomllib.loads((CASES / name / "case.toml").read_text())
    assert set(case) <= {"builds", "says", "template"} and ("says" in case) != ("builds" in case), name
    out = tmp_path / "out"
    for stale in STALE:
        (out / stale).parent.mkdir(parents=True, exist_ok=True)
        (out / stale).write_text("from an earlier build\n")
    status = build.main(["--folder", str(CASES / name), "--rules", str(rule_table(case, tmp_path)),
                         "--out", str(out), CELL])
    return case, status, capsys.readouterr().err.splitlines(), out


@pytest.mark.parametrize("name", sorted(path.name for path in CASES.iterdir()))
def test_case(name, tmp_path, capsys):
    case, status, errors, out = run(name, tmp_path, capsys)
    if case.get("builds"):
        assert (status, errors) == (0, [])
        assert (out / "gds" / f"{CELL}.gds").is_file() and (out / "lef" / f"{CELL}.lef").is_file()
        return
    assert status == 1
    assert len(errors) == 1, errors
    assert case["says"] in errors[0], errors[0]
    assert "Traceback" not in errors[0]
    assert [stale for stale in STALE if (out / stale).exists()] == []


def test_every_case_is_listed_in_the_readme():
    readme = (ROOT / "README.md").read_text()
    missing = [path.name for path in CASES.iterdir() if f"`{path.name}`" not in readme]
    assert missing == []


# SPICE numbers, read as ngspice reads them (checked against ngspice 45's 'show r' for k, u, um, meg, MEG, mil and 1e3u)
@pytest.mark.parametrize("text, um", [
    ("0.45u", 0.45), ("0.45U", 0.45), ("0.45um", 0.45), ("450n", 0.45), ("450nm", 0.45), ("450000p", 0.45),
    ("0.00045m", 0.45), ("0.45e-6", 0.45), ("4.5e-7", 0.45), ("4.5E-7", 0.45), (".45u", 0.45), ("1e-12meg", 1.0),
    ("1e-12MEG", 1.0), ("1e-9k", 1.0), ("1e-18t", 1.0), ("1e-15g", 1.0), ("1mil", 25.4), ("1e3f", 1e-6),
    ("1", 1e6), ("0.45", 0.45e6), ("1e3u", 1e3),
])
def test_spice_numbers(text, um):
    assert length(text) == pytest.approx(um, rel=1e-9)


@pytest.mark.parametrize("text", ["u0.45", "0.45u2", "", "1..2u", "{wn}", "'wn*2'", "0.45 u", "e-6"])
def test_not_a_number(text):
    assert length(text) is None


def test_missing_and_undecodable_schematic(tmp_path):
    with pytest.raises(SchematicError, match="cannot read"):
        read(tmp_path / "none.spice")
    path = tmp_path / "latin.spice"
    path.write_bytes(b"* \xe9\n.subckt x A\n.ends\n")
    with pytest.raises(SchematicError, match="cannot read"):
        read(path)


def test_command_line_prints_one_line(tmp_path):
    """The module as make runs it: one line, exit status 1, no traceback."""
    command = [sys.executable, "-m", "errorguard.build", "--folder", str(CASES / "l_metres"), "--out", str(tmp_path),
               CELL]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.splitlines() == [
        "eghv_case: tests/cases/inputs/l_metres/eghv_case.spice:4: XMN: l=450000 um is over 0.58 um, the longest gate "
        "that the 0.48 um gate pitch holds (Cnt.f); a SPICE number without a scale factor is in metres, so write u "
        "after it"]


def test_bad_rule_table_builds_nothing(tmp_path):
    """A rule table that is refused fails every cell asked for, and leaves none of their views or the site."""
    out = tmp_path / "out"
    assert build.main(["--out", str(out)]) == 0
    path = tmp_path / "template.toml"
    path.write_text(rules.DEFAULT.read_text().replace('"Cnt.a" = 0.16', '"Cnt.a" = 0.163'))
    assert build.main(["--out", str(out), "--rules", str(path)]) == 1
    assert sorted(str(file.relative_to(out)) for file in out.rglob("*") if file.is_file()) == []
