"""Characterise the row cells and write Liberty and Verilog: python -m errorguard.characterise [CELL ...]."""

import argparse
import sys
import time
from pathlib import Path

from errorguard import library
from errorguard.characterise import clock_gate, latch, ngspice, tables
from errorguard.characterise.logic import FunctionError
from errorguard.place import read_recipe
from errorguard.views import liberty, verilog, write

ROOT = ngspice.ROOT


def _sequential(cell):
    """The module that characterises a latch or a clock gate, or None for a combinational cell."""
    return latch if cell.latch else clock_gate if cell.clock_gate else None


def characterise(cells, corners, folder=ROOT / "build" / "char"):
    """Timing of every cell at every corner, and the number of ngspice runs, all on one worker pool. Each setup or
    hold search is one task that runs its trials one after the other, and the searches go first because they take
    longest."""
    jobs, plans, searches = [], [], []
    for corner in corners:
        for cell in cells:
            where = Path(folder) / corner.name / cell.name
            module = _sequential(cell)
            cell_jobs, plan = (module.jobs if module else tables._jobs)(cell, corner, where)
            jobs += cell_jobs
            plans += [(corner, cell, item, job[1]) for item, job in zip(plan, cell_jobs)]
            searches += module.searches(cell, corner, where) if module else []
    results = ngspice.pool([search.run for search in searches] + [lambda job=job: ngspice.run(*job) for job in jobs])
    found, results = results[:len(searches)], results[len(searches):]

    runs, constraints = {}, {}
    for (corner, cell, item, where), result in zip(plans, results):
        runs.setdefault((corner.name, cell.name), []).append((item, where, result))
    for search, (value, _) in zip(searches, found):
        constraints.setdefault((search.corner.name, search.cell.name), {})[
            (search.kind, search.edge, search.row, search.column)] = value
    timings = []
    for corner in corners:
        for cell in cells:
            cell_runs = runs.get((corner.name, cell.name), [])
            module = _sequential(cell)
            timings.append(module.assemble(cell, corner, cell_runs, constraints[(corner.name, cell.name)])
                           if module else tables._assemble(cell, corner, cell_runs))
    return timings, len(jobs) + sum(count for _, count in found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell of [library] cells in signoff/hvrows.toml")
    parser.add_argument("--out", default=ROOT / "build", type=Path)
    parser.add_argument("--limits", default=ngspice.LIMITS, type=Path)
    parser.add_argument("--typical", default="tt", help="corner whose delays go into the Verilog models")
    args = parser.parse_args(argv)

    started, before = time.monotonic(), dict(ngspice.counts)
    try:
        corners = ngspice.corners(args.limits)
        logic_cells, physical = [], []
        for name in args.cells or library.cells():
            if read_recipe(tables.ROOT / "cells" / f"{name}.py").ties:
                physical.append((name, tables.lef_area(args.out / "lef" / f"{name}.lef")))
            else:
                logic_cells.append(tables.describe(name, extracted=args.out / "extracted", lef=args.out / "lef"))
        timings, runs = characterise(logic_cells, corners, args.out / "char")
        for corner in corners:
            text = liberty.library(corner, [timing for timing in timings if timing.corner == corner], physical,
                                   corners)
            write(text, args.out / "lib" / f"eghv_{corner.name}.lib")
        typical = [timing for timing in timings if timing.corner.name == args.typical]
        if logic_cells and not typical:
            raise tables.CharacterisationError(f"no corner named {args.typical}")
        for timing in typical:
            write(verilog.model(timing, args.typical), args.out / "verilog" / f"{timing.cell.name}.v")
        for name, _ in physical:
            write(verilog.empty(name), args.out / "verilog" / f"{name}.v")
    except (ngspice.SimulationError, tables.CharacterisationError, FunctionError, liberty.LibertyError,
            library.LibraryError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    simulated, reused = (ngspice.counts[kind] - before[kind] for kind in ("simulated", "reused"))
    print(f"characterised {len(logic_cells)} cells at {len(corners)} corners: {runs} ngspice runs ({simulated} "
          f"simulated, {reused} reused) on {ngspice.workers()} workers, {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
