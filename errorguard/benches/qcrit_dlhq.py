"""Critical charge bench qcrit_dlhq, run by signoff once per corner: python -m errorguard.benches.qcrit_dlhq."""

import argparse
import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

from errorguard import qcrit, template
from errorguard.benches import setting
from errorguard.characterise import ngspice
from errorguard.errors import shown

CELL = qcrit.CELLS["eghv_dlhq_1"]
NAME = "qcrit_dlhq"
FIGURES = {"storage": "storage_min_fc", "clock": "clock_min_fc", "pair": "pair_min_fc"}
TABLE = "qcrit.csv"


class BenchError(RuntimeError):
    pass


def from_environment(environ):
    corner, header, netlist, folder, supply = (setting(environ, name, BenchError)
                                               for name in ("CORNER", "HEADER", "NETLIST", "DIR", "VDD"))
    try:
        volts = float(supply)
    except ValueError:
        volts = math.nan
    if not math.isfinite(volts) or volts <= 0:
        raise BenchError(f"SIGNOFF_VDD is not a positive number: {supply!r}")
    return corner, qcrit.Setup(Path(header), Path(netlist), Path(folder), volts)


def listed_pairs(cell, path=template.DEFAULT):
    """The cell's charge-sharing pairs from the rule table's hardening.pairs."""
    pairs = template.load(path).raw["hardening"]["pairs"].get(cell.name)
    if not pairs:
        raise BenchError(f"{shown(path)}: hardening.pairs lists no pair for {cell.name}")
    return pairs


def lowest(rows, group, figures=FIGURES):
    """The row of the lowest figure among the strikes of one group of qcrit.GROUPS, the first of equals."""
    found = [row for row in rows if row.strike.kind in qcrit.GROUPS[group]]
    if not found:
        raise BenchError(f"no {group} strike was run, so {figures[group]} has no figure")
    return min(found, key=lambda row: row.figure.fc)


def condition(strike):
    return (f"with {strike.stored} stored" + (" and the latch open" if strike.phase == "open" else "")
            + ("" if strike.load is None else f" and the load holding {strike.load}"))


def report(cell, corner, rows, figures=FIGURES):
    """The figure lines and, for each figure that is a bound, a note."""
    lines, notes = [], []
    verb = "upsets" if cell.output else "flips"
    for group, name in figures.items():
        row = lowest(rows, group, figures)
        figure = row.figure
        lines.append(f"{name} = {figure.fc:.6g}")
        kinds = " or ".join(kind for kind in qcrit.GROUPS[group] if any(item.strike.kind == kind for item in rows))

        # no '=' in a note, so that it never reads as a second value of the figure
        if figure.bound == "no upset":
            notes.append(f"note: {name} of {figure.fc:g} fC is a bound and not a measured critical charge, because "
                         f"no {kinds} strike {verb} {cell.name} at {corner} up to {qcrit.HIGH_FC:g} fC")
        elif figure.bound == "upset":
            notes.append(f"note: {name} of {figure.fc:g} fC is a bound and not a measured critical charge, because "
                         f"{' and '.join(row.strike.nodes)} {condition(row.strike)} {verb} {cell.name} at "
                         f"{corner} already at {qcrit.LOW_FC:g} fC")
    return lines + notes


def main(argv=None, environ=None, run=ngspice.run):
    return bench(CELL, NAME, FIGURES, argv, environ, run)


def bench(cell, name, figures, argv=None, environ=None, run=ngspice.run, load=None):
    """Run one critical charge bench: cell at signoff's corner, its listed pairs too, and figures, the group of
    each printed figure with its name. A clock gate's load netlist is load."""
    parser = argparse.ArgumentParser(prog=f"python -m errorguard.benches.{name}",
                                     description=f"Critical charge bench {name}, run by signoff once per corner.")
    parser.add_argument("--rules", type=Path, default=template.DEFAULT, help="rule table with hardening.pairs")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one for each CPU)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers takes a whole number of at least 1")

    started, before = time.monotonic(), dict(ngspice.counts)
    try:
        corner, setup = from_environment(os.environ if environ is None else environ)
        if cell.output:
            if load is None or not Path(load).is_file():
                raise BenchError(f"{shown(load) if load else cell.name}: no netlist of the load {cell.load}, which "
                                 "make extract writes")
            setup = replace(setup, load=Path(load))
        pairs = listed_pairs(cell, args.rules)
        rows = qcrit.study(cell, {corner: setup}, run, args.workers, pairs)
        lines = report(cell, corner, rows, figures)
        qcrit.write_table(cell, rows, setup.folder / TABLE)
    except (BenchError, qcrit.QcritError, template.TemplateError, ngspice.SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    simulated, reused = (ngspice.counts[kind] - before[kind] for kind in ("simulated", "reused"))
    runs = sum(row.figure.runs for row in rows) + len(qcrit.scenarios(cell))
    print(f"{name}: {corner}, {len(rows)} strikes, {runs} ngspice runs "
          f"({simulated} simulated, {reused} reused) on {args.workers or ngspice.workers()} workers in "
          f"{time.monotonic() - started:.0f} s; table {setup.folder / TABLE}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
