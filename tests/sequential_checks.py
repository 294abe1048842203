"""Deck readers, a stand-in ngspice and tool runs that the latch and clock gate tests share."""

import re
import subprocess
from pathlib import Path

import pytest

from errorguard.characterise import ngspice, sequential, tables

ROOT = Path(__file__).resolve().parent.parent


def pwl(deck, source):
    """(time in ns, level) of a source's PWL, with {vdd} as 1."""
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    return [(float(time.rstrip("n")), 1 if level == "{vdd}" else int(level)) for time, level in
            zip(words[::2], words[1::2])]


def middle(points, before):
    """The middle of the one edge that leaves level before."""
    for (start, first), (stop, second) in zip(points, points[1:]):
        if first == before and second != before:
            return (start + stop) / 2
    raise AssertionError(f"no edge from {before} in {points}")


# decks

def trial(search, gap):
    """One trial's deck with the timing of both pins checked: the related pin takes its closing edge once, the
    constrained pin moves once, gap ns before the related pin's middle for setup and after it for hold, and neither
    moves before the run's start. Returns the deck, the measure names, the delay's origin and both pins' PWLs."""
    related, constrained = search.pins()
    deck, names, origin = search.deck(gap)
    closing, moving = pwl(deck, f"V{related}"), pwl(deck, f"V{constrained}")
    start = 1 if search.closing == "fall" else 0
    before = 0 if search.edge == "rise" else 1
    assert [level for _, level in closing] == [start, start, 1 - start]
    assert [level for _, level in moving] == [before, before, 1 - before]
    related_slew, constrained_slew = (sequential.CONSTRAINT_SLEWS[index] for index in (search.column, search.row))
    assert closing[2][0] - closing[1][0] == pytest.approx(related_slew / 0.6, abs=1e-4)
    assert moving[2][0] - moving[1][0] == pytest.approx(constrained_slew / 0.6, abs=1e-4)
    offset = middle(closing, start) - middle(moving, before)
    assert offset == pytest.approx(gap if search.kind == "setup" else -gap, abs=1e-4)
    assert min(closing[1][0], moving[1][0]) >= tables.START_NS - 1e-9
    return deck, names, origin, closing, moving


# searches on stubs

class Stub:
    """Stands in for ngspice.run: a trial works from a threshold gap on. A captured output crosses its middle 0.3 ns
    after the middle of source's edge from 0, and one that fails is lost; a held output that fails ends at VDD. Its
    output goes through ngspice.parse, as a real run's does."""

    def __init__(self, output, source, threshold, text=None):
        self.output, self.source, self.threshold, self.text, self.gaps = output, source, threshold, text, []

    def __call__(self, deck, folder, names):
        gap = float(re.search(r", (\S+) ns$", deck.splitlines()[0]).group(1))
        self.gaps.append(gap)
        works = self.threshold is not None and gap >= self.threshold
        origin = middle(pwl(deck, self.source), 0)
        name = self.output
        if self.text is not None:
            text = self.text
        elif f"cross_{name}" in names:
            text = f"cross_{name} = {(origin + 0.3) * 1e-9 if works else 1e-7}\nfinal_{name} = {3.3 if works else 0}\n"
        else:
            text = f"peak_{name} = {0.01 if works else 3.3}\nfinal_{name} = {0.0 if works else 3.3}\n"
        return ngspice.parse(text, names, folder)


def finds_threshold(monkeypatch, search, stub):
    """Both ends of the span are simulated first, then STEPS bisections end within one step above the stub's
    threshold."""
    monkeypatch.setattr(ngspice, "run", stub)
    value, runs = search.run()
    low, high = sequential.span(search.kind, 0.02, 0.02)
    step = (high - low) / 2 ** sequential.STEPS
    assert sorted(stub.gaps[:2]) == pytest.approx([low, high], abs=1e-5)
    assert runs == len(stub.gaps) == 2 + sequential.STEPS
    assert stub.threshold <= value < stub.threshold + step


def fails(monkeypatch, search, stub, error, says):
    monkeypatch.setattr(ngspice, "run", stub)
    with pytest.raises(error, match=says):
        search.run()


def leakage_runs(cell, state, opened, odd, level=None):
    """Fake leakage runs with the latch open (the related pin at opened) and holding, each output at its stored
    level but in the held run odd, (constrained level, stored), where it is at level if given."""
    output = f"level_{cell.outputs[0].lower()}"
    runs = []
    for constrained in (0, 1):
        runs.append((("leakage", state(cell, constrained, opened, constrained)), Path(f"open{constrained}"),
                     {"leakage": 1e-12}))
        for stored in (0, 1):
            measured = level if (constrained, stored) == odd and level is not None else stored * 3.3
            runs.append((("leakage", state(cell, constrained, 1 - opened, stored)), Path(f"held{constrained}{stored}"),
                         {"leakage": 1e-12, output: measured}))
    return runs


def constraints(kinds, setup, hold):
    """Searched constraints of every table point, unequal along rows and columns."""
    return {(kind, edge, row, column): 0.1 * row - 0.05 * column + (setup if kind == "setup" else hold)
            for kind, _ in kinds for edge in ("rise", "fall")
            for row in range(3) for column in range(3)}


# tools on the committed views

def committed(corner):
    return ROOT / "lib" / f"eghv_{corner}.lib"


def sta(tmp_path, corner, module, commands):
    """OpenSTA on the committed Liberty with a one-cell design; it must give no error or warning."""
    netlist = tmp_path / "one.v"
    netlist.write_text(module)
    script = tmp_path / "one.tcl"
    script.write_text(f"read_liberty {committed(corner)}\nread_verilog {netlist}\nlink_design one\n{commands}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"error|warning|critical", output, re.IGNORECASE), output
    return output


def dcalc(output):
    """{(arc type, from, edge, to, edge): ns} of report_dcalc's output."""
    values, kind, arc = {}, None, None
    for line in output.splitlines():
        if found := re.match(r"Arc type: (.+)$", line):
            kind = found.group(1)
        elif found := re.match(r"(\w+) ([v^]) -> (\w+) ([v^])$", line):
            arc = found.groups()
        elif found := re.match(r"(?:Delay|Check) = (\S+)$", line):
            values[(kind, *arc)] = float(found.group(1))
    return values


def icarus(tmp_path, bench, model):
    """Compile the bench with the model and run it; the only messages allowed are that the timing checks are not
    supported, because Icarus parses $setuphold and does not check it. Returns the run's output."""
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    messages = (compiled.stdout + compiled.stderr).splitlines()
    warning = re.compile(r"\.v:\d+: warning: Timing checks are not supported\.")
    assert messages and all(warning.search(line) for line in messages)

    ran = subprocess.run(["vvp", "-N", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0 and ran.stderr == "", ran.stderr
    return ran.stdout


def setuphold_follows(model, table, related, closing, constrained):
    """The model's $setuphold limits of both constrained edges are OpenSTA's checks at the table's middle."""
    limits = re.findall(rf"\$setuphold\({closing}edge {related}, (pos|neg)edge {constrained}, (\S+), (\S+), "
                        r"notifier\);", model.read_text())
    stated = {edge: (float(setup), float(hold)) for edge, setup, hold in limits}
    arrow = "^" if closing == "pos" else "v"
    assert stated == {edge: pytest.approx(tuple(table[(kind, related, arrow, constrained, mark)]
                                                for kind in ("setup", "hold")), abs=1e-4)
                      for edge, mark in (("pos", "^"), ("neg", "v"))}


# one figure against a plain ngspice sweep

def setup_agrees_with_a_sweep(search, folder, sweep):
    """The search's setup beside a row of setups 5 ps apart around it, each simulated in one ngspice session of the
    sweep deck."""
    related, constrained = search.pins()
    cell, corner, edge = search.cell, search.corner, search.edge
    value, _ = search.run()
    before, after = (0, 1) if edge == "rise" else (1, 0)
    step, count = 0.005, 25
    first = round(value, 3) + step * (count // 2)
    deck = (f"* {cell.name} setup of {constrained} {edge}, a row of trials\n{ngspice.header(corner)}"
            f".include {cell.netlist}\n.param before={before} after={after} first={first} step={-step} count={count}\n"
            + sweep.read_text())
    swept = ngspice.run(deck, folder / "sweep", ["sweep_trials", "sweep_working", "sweep_last", "sweep_gaps"])
    assert swept["sweep_trials"] == count and swept["sweep_gaps"] == 0
    assert 0 < swept["sweep_working"] < count, swept
    low, high = sequential.span("setup", 0.02, 0.02)
    assert abs(value - swept["sweep_last"]) <= step + (high - low) / 2 ** sequential.STEPS, (value, swept)
