"""The ngspice run cache: keys by content, reuse, and entries that are damaged."""

import json

import pytest

from errorguard.characterise import ngspice

NETLIST = ".subckt divider top middle\nR1 top middle 1k\nR2 middle 0 {rlow}\n.ends divider\n"
MODELS = ".lib typical\n.include low.inc\n.endl typical\n"
LOW = ".param rlow=1k\n"


def deck(folder, source=2):
    return (f"* divider\n.lib {folder / 'models.lib'} typical\n.include {folder / 'divider.sp'}\n"
            f"V1 top 0 {source}\nX1 top middle divider\n.control\nop\nlet half = v(middle)\nprint half\n.endc\n.end\n")


@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "project"
    folder.mkdir()
    (folder / "divider.sp").write_text(NETLIST)
    (folder / "models.lib").write_text(MODELS)
    (folder / "low.inc").write_text(LOW)
    return folder


class Runs:
    """One cache folder, and a run that reports whether ngspice was started."""

    def __init__(self, folder):
        self.cache, self.number = folder / "cache", 0

    def __call__(self, text, base):
        self.number += 1
        before = dict(ngspice.counts)
        values = ngspice.run(text, base / f"run{self.number}", ["half"], cache=self.cache)
        simulated = ngspice.counts["simulated"] - before["simulated"]
        reused = ngspice.counts["reused"] - before["reused"]
        assert simulated + reused == 1
        return values["half"], "simulated" if simulated else "reused"

    def entries(self):
        return sorted(self.cache.glob("*/*.json"))


def test_an_unchanged_run_is_reused(project, tmp_path):
    runs = Runs(tmp_path)
    assert runs(deck(project), tmp_path) == (pytest.approx(1.0), "simulated")
    assert runs(deck(project), tmp_path) == (pytest.approx(1.0), "reused")
    assert (tmp_path / "run2" / "reused").is_file() and "half" in (tmp_path / "run2" / "ngspice.log").read_text()


def test_a_copy_of_the_project_reuses_its_runs(project, tmp_path):
    runs = Runs(tmp_path)
    runs(deck(project), tmp_path)
    copy = tmp_path / "copy"
    copy.mkdir()
    for path in project.iterdir():
        (copy / path.name).write_text(path.read_text())
    assert runs(deck(copy), tmp_path) == (pytest.approx(1.0), "reused")


@pytest.mark.parametrize("change", ["netlist", "deck", "nested model file"])
def test_a_change_misses(project, tmp_path, change):
    runs = Runs(tmp_path)
    runs(deck(project), tmp_path)
    text = deck(project)
    if change == "netlist":
        (project / "divider.sp").write_text(NETLIST.replace("R1 top middle 1k", "R1 top middle 3k"))
        expected = 0.5
    elif change == "deck":
        text = deck(project, source=4)
        expected = 2.0
    else:
        (project / "low.inc").write_text(".param rlow=3k\n")
        expected = 1.5
    assert runs(text, tmp_path) == (pytest.approx(expected), "simulated")
    assert len(runs.entries()) == 2


@pytest.mark.parametrize("damage", ["truncated", "figure changed", "not JSON", "key of another run", "empty"])
def test_a_damaged_entry_is_simulated_again(project, tmp_path, damage):
    runs = Runs(tmp_path)
    runs(deck(project), tmp_path)
    [entry] = runs.entries()
    text = entry.read_text()
    if damage == "truncated":
        entry.write_text(text[:len(text) // 2])
    elif damage == "figure changed":
        data = json.loads(text)
        assert data["output"].count("half = 1.000000e+00") == 1
        data["output"] = data["output"].replace("half = 1.000000e+00", "half = 9.000000e+00")
        entry.write_text(json.dumps(data))
    elif damage == "not JSON":
        entry.write_text("half = 9\n")
    elif damage == "key of another run":
        entry.write_text(text.replace(json.loads(text)["key"], "0" * 64))
    else:
        entry.write_text("")
    assert runs(deck(project), tmp_path) == (pytest.approx(1.0), "simulated")
    assert json.loads(entry.read_text())["key"] == entry.stem


def test_a_failed_run_is_not_kept(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice"):
        ngspice.run("* broken\nX1 a b nocell\n.tran 1n 2n\n.end\n", tmp_path / "broken", ["never"],
                    cache=tmp_path / "cache")
    assert not list((tmp_path / "cache").glob("*/*.json"))


def test_a_missing_include_fails(project, tmp_path):
    (project / "low.inc").unlink()
    with pytest.raises(ngspice.SimulationError, match="low.inc: cannot read"):
        ngspice.run(deck(project), tmp_path / "run", ["half"], cache=tmp_path / "cache")


def test_the_kit_models_are_in_the_key(tmp_path):
    corner = ngspice.corner("tt")
    one = ngspice.key(ngspice.header(corner) + ".end\n", tmp_path)
    other = ngspice.key(ngspice.header(corner).replace("mos_tt", "mos_ss") + ".end\n", tmp_path)
    assert one != other


# ledger

def test_ledger_counts_both_kinds(tmp_path):
    path = tmp_path / "ledger"
    path.write_text(f"simulated {'a' * 64}\nreused {'b' * 64}\nreused {'c' * 64}\n")
    assert ngspice.tally(path) == (1, 2)
    path.write_text(f"reused {'b' * 64}\nsimulated {'a' * 64}\nsimulated {'c' * 64}\n")
    assert ngspice.tally(path) == (2, 1)


@pytest.mark.parametrize("text", [f"copied {'a' * 64}\n", "simulated\n", f"reused {'a' * 63}\n",
                                  f"simulated {'a' * 64} extra\n"])
def test_ledger_refuses_a_garbled_line(tmp_path, text):
    path = tmp_path / "ledger"
    path.write_text(f"simulated {'d' * 64}\n" + text)
    with pytest.raises(ngspice.SimulationError, match="ledger:2: not a ledger line"):
        ngspice.tally(path)


def test_ledger_missing_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot read the ledger"):
        ngspice.tally(tmp_path / "absent")
