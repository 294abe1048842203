"""Lowest VDD at which eghv_inv_1 still switches."""

import argparse
import itertools
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from errorguard.characterise import ngspice
from errorguard.characterise.search import search

CELL = "eghv_inv_1"
NETLIST = ngspice.ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ngspice.ROOT / "build" / "char" / "supply"

# search range and bench
FLOOR = 0.30
STEPS = 8
LOAD = 10e-15
RAMP = 0.1e-9
WINDOW = 20e-9
TIME_STEP = 10e-12
LOW, HIGH = 0.1, 0.9

# Edges are named after Y: A rises at FALL_EDGE and falls at RISE_EDGE.
FALL_EDGE = 1e-9
RISE_EDGE = FALL_EDGE + RAMP + WINDOW
STOP = RISE_EDGE + RAMP + WINDOW

# Min, max and values at an instant cannot fail in a finished transient, unlike a `when` measure, which
# ngspice reports as an error when it never triggers. Any missing measure is therefore a broken run.
MEASURES = {
    "fall_start": f"find v(y) at={FALL_EDGE:g}",
    "fall_least": f"min v(y) from={FALL_EDGE:g} to={RISE_EDGE:g}",
    "rise_start": f"find v(y) at={RISE_EDGE:g}",
    "rise_most": f"max v(y) from={RISE_EDGE:g} to={STOP:g}",
}


def step(corner):
    return (corner.vdd - FLOOR) / 2 ** STEPS


def bench(corner, supply, netlist):
    return ngspice.header(corner) + f"""\
.include {Path(netlist).resolve()}
.param supply={supply!r}
VDD vdd 0 {{supply}}
VSS vss 0 0
VA a 0 PWL(0 0 {FALL_EDGE:g} 0 {FALL_EDGE + RAMP:g} {{supply}} {RISE_EDGE:g} {{supply}} {RISE_EDGE + RAMP:g} 0 {STOP:g} 0)
X1 a y vdd vss {CELL}
CY y 0 {LOAD:g}
"""


def switched(values, supply):
    low, high = LOW * supply, HIGH * supply
    return (values["fall_start"] > high and values["fall_least"] < low
            and values["rise_start"] < low and values["rise_most"] > high)


def switches(corner, supply, folder, netlist=NETLIST):
    deck = bench(corner, supply, netlist) + f".tran {TIME_STEP:g} {STOP:g}\n"
    deck += "".join(f".meas tran {label} {measure}\n" for label, measure in MEASURES.items()) + ".end\n"
    return switched(ngspice.run(deck, folder, list(MEASURES)), supply)


def lowest_supply(name, netlist=NETLIST, folder=None):
    corner = ngspice.corner(name)
    folder = Path(folder or RUNS / name)
    for old in folder.glob("[0-9][0-9][0-9]"):
        shutil.rmtree(old)
    count = itertools.count()
    return search(lambda supply: switches(corner, supply, folder / f"{next(count):03d}", netlist),
                  FLOOR, corner.vdd, STEPS, works_above=True, unit="V")


@dataclass(frozen=True)
class Sweep:
    first: float | None
    points: int
    gaps: int

    def __str__(self):
        text = f"first switching VDD {self.first:.3f} V" if self.first is not None else "never switches"
        text += f" in {self.points} points"
        if self.gaps:
            text += f", then {self.gaps} points above it that do not switch"
        return text


def sweep(name, netlist=NETLIST, folder=None):
    """One ngspice run that steps VDD from the floor to the corner's VDD and judges each point itself."""
    corner = ngspice.corner(name)
    folder = Path(folder or RUNS / name / "sweep")
    points = 2 ** STEPS + 1
    judge = " and ".join(f"({label} {sense} {fraction} * const.trial)" for label, sense, fraction in (
        ("fall_start", "gt", HIGH), ("fall_least", "lt", LOW), ("rise_start", "lt", LOW), ("rise_most", "gt", HIGH)))
    control = "".join(f"  meas tran {label} {measure}\n" for label, measure in MEASURES.items())
    deck = bench(corner, corner.vdd, netlist) + f"""\
.control
let index = 0
let first = 0
let switching = 0
let gaps = 0
while index lt {points}
  let trial = {FLOOR!r} + index * {step(corner)!r}
  alterparam supply = $&trial
  reset
  tran {TIME_STEP:g} {STOP:g}
{control}  let ok = {judge}
  echo "sweep point $&const.trial $&ok"
  if ok
    let const.switching = const.switching + 1
    if const.first eq 0
      let const.first = const.trial
    end
  else
    if const.first gt 0
      let const.gaps = const.gaps + 1
    end
  end
  destroy all
  let index = index + 1
end
echo "sweep_points = $&index"
echo "sweep_switching = $&switching"
echo "sweep_first = $&first"
echo "sweep_gaps = $&gaps"
.endc
.end
"""
    values = ngspice.run(deck, folder, ["sweep_points", "sweep_switching", "sweep_first", "sweep_gaps"])

    # ngspice reads an `if` on a vector that was never made as false and only warns, so the warning is fatal here
    log = (folder / "ngspice.log").read_text()
    warning = re.search(r"^.*checkvalid.*$", log, re.MULTILINE)
    if warning:
        raise ngspice.SimulationError(f"{folder}: {warning.group(0).strip()}")
    if values["sweep_points"] != points:
        raise ngspice.SimulationError(f"{folder}: {values['sweep_points']:g} of {points} points simulated")
    first = values["sweep_first"] if values["sweep_switching"] else None
    return Sweep(first, points, int(values["sweep_gaps"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m errorguard.characterise.supply",
                                     description=f"Lowest VDD at which {CELL} still switches.")
    parser.add_argument("corners", nargs="+", metavar="corner")
    parser.add_argument("--sweep", action="store_true", help="also run the plain sweep that checks the search")
    arguments = parser.parse_args(argv)
    for name in arguments.corners:
        try:
            result = lowest_supply(name)
            print(f"{name}: lowest VDD {result}, {result.calls} runs", flush=True)
            if arguments.sweep:
                print(f"{name}: sweep {sweep(name)}", flush=True)
        except ngspice.SimulationError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
