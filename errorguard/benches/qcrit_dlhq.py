"""Critical charge bench qcrit_dlhq, run by signoff once per corner: python -m errorguard.benches.qcrit_dlhq."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

from errorguard import qcrit, template
from errorguard.characterise import ngspice
from errorguard.errors import shown

CELL = qcrit.CELLS["eghv_dlhq_1"]
NAME = "qcrit_dlhq"
FIGURES = {"storage": "storage_min_fc", "clock": "clock_min_fc", "pair": "pair_min_fc"}
TABLE = "qcrit.csv"


class BenchError(RuntimeError):
    pass


def from_environment(environ):
    def word(name):
        text = environ.get(f"SIGNOFF_{name}", "").strip()
        if not text:
            raise BenchError(f"SIGNOFF_{name} is not set")
        return text

    corner, header, netlist, folder, supply = (word(name) for name in ("CORNER", "HEADER", "NETLIST", "DIR", "VDD"))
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


def lowest(rows, kind):
    """The row of the lowest figure among one kind of strike, the first of equals."""
    found = [row for row in rows if row.strike.kind == kind]
    if not found:
        raise BenchError(f"no {kind} strike was run, so {FIGURES[kind]} has no figure")
    return min(found, key=lambda row: row.figure.fc)


def report(cell, corner, rows):
    """The figure lines and, for each figure that is a bound, a note."""
    lines, notes = [], []
    for kind, name in FIGURES.items():
        row = lowest(rows, kind)
        figure = row.figure
        lines.append(f"{name} = {figure.fc:.6g}")
        # no '=' in a note, so that it never reads as a second value of the figure
        if figure.bound == "no upset":
            notes.append(f"note: {name} of {figure.fc:g} fC is a bound and not a measured critical charge, because "
                         f"no {kind} strike flips {cell.name} at {corner} up to {qcrit.HIGH_FC:g} fC")
        elif figure.bound == "upset":
            notes.append(f"note: {name} of {figure.fc:g} fC is a bound and not a measured critical charge, because "
                         f"{' and '.join(row.strike.nodes)} with {row.strike.stored} stored flips {cell.name} at "
                         f"{corner} already at {qcrit.LOW_FC:g} fC")
    return lines + notes


def main(argv=None, environ=None, run=ngspice.run):
    parser = argparse.ArgumentParser(prog=f"python -m errorguard.benches.{NAME}", description=__doc__)
    parser.add_argument("--rules", type=Path, default=template.DEFAULT, help="rule table with hardening.pairs")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one for each CPU)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers takes a whole number of at least 1")

    started, before = time.monotonic(), dict(ngspice.counts)
    try:
        corner, setup = from_environment(os.environ if environ is None else environ)
        pairs = listed_pairs(CELL, args.rules)
        rows = qcrit.study(CELL, {corner: setup}, run, args.workers, pairs)
        lines = report(CELL, corner, rows)
        qcrit.write_table(CELL, rows, setup.folder / TABLE)
    except (BenchError, qcrit.QcritError, template.TemplateError, ngspice.SimulationError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    simulated, reused = (ngspice.counts[kind] - before[kind] for kind in ("simulated", "reused"))
    print(f"{NAME}: {corner}, {len(rows)} strikes, {sum(row.figure.runs for row in rows) + 2} ngspice runs "
          f"({simulated} simulated, {reused} reused) on {args.workers or ngspice.workers()} workers in "
          f"{time.monotonic() - started:.0f} s; table {setup.folder / TABLE}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
