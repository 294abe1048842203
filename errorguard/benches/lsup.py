"""Level shifter bench lsup_adapt, run by signoff once per corner: python -m errorguard.benches.lsup.
With --compare OUT.csv it runs the same code on eghv_lsup_adapt_1 and the kit's sg13g2_LevelUp at every corner."""

import argparse
import csv
import itertools
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from errorguard.benches import setting
from errorguard.characterise import ngspice, tables
from errorguard.errors import shown
from errorguard.characterise.search import Result, search

ROOT = ngspice.ROOT
RUNS = ROOT / "build" / "char" / "lsup"
KIT_IO = Path("libs.ref") / "sg13g2_io"

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
FIGURES = ("delay_rise_ns", "delay_fall_ns", "vdd_static_x_low_na", "vdd_static_x_high_na", "vddl_static_na",
           "lv_stress_v", "lowest_vddl_v")

# switching runs
LOAD = 10e-15
# A takes 100 ps from 10 % to 90 % of VDDL, which is 125 ps rail to rail on a linear ramp
RAMP = 0.1e-9 / 0.8
EDGE = 1e-9
SETTLE = 10e-9
MAX_STEP = 5e-12
RAIL = 0.1

# lowest VDDL
FLOOR = 0.30
STEPS = 7
WINDOW = 20e-9
SEARCH_STEP = 20e-12

TRANSIENT_OP = "Transient op finished"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    nodes: tuple


ADAPT = Cell("eghv_lsup_adapt_1", ("A", "X", "VDDL", "VDD", "VSS"), ("a", "x", "vddl", "vdd", "vss"))
LEVEL_UP = Cell("sg13g2_LevelUp", ("vdd", "iovdd", "vss", "i", "o"), ("vddl", "vdd", "vss", "a", "x"))


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddl: float


@dataclass(frozen=True)
class Outcome:
    figures: dict
    note: str | None
    search: Result


# netlist

def cards(text):
    """The netlist's lines with continuations joined, comments dropped and no spaces around '='."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", card) for card in joined]


def subcircuit(path, cell):
    """The ports and the element lines of .subckt cell in the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the netlist ({error.strerror})") from error
    ports, body, inside = None, [], False
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.name.lower():
            if ports is not None:
                raise BenchError(f"{path}: {cell.name} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word and word.lower() != "params:"], True
        elif inside and keyword == ".subckt":
            raise BenchError(f"{path}: a .subckt inside {cell.name}, where the bench needs a flat cell")
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise BenchError(f"{path}: no .subckt {cell.name}")
    if inside:
        raise BenchError(f"{path}: {cell.name} has no .ends")
    if [port.lower() for port in ports] != [port.lower() for port in cell.ports]:
        raise BenchError(f"{path}: {cell.name} has the ports {' '.join(ports)}, not {' '.join(cell.ports)}")
    return ports, body


def thin_oxide_devices(path, cell):
    """(instance, (d, g, s, b)) of every sg13_lv device in the cell, each net named as the bench probes it."""
    ports, body = subcircuit(path, cell)
    outside = {port.lower(): node for port, node in zip(ports, cell.nodes)}

    def node(net):
        net = net.lower()
        return "0" if net in ("0", "gnd") else outside.get(net, f"x1.{net}")

    devices = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2 or plain[-1].lower() not in THIN_OXIDE:
            continue
        if len(plain) != 5:
            raise BenchError(f"{path}: {words[0]} has {len(plain) - 1} terminals, not d g s b")
        devices.append((words[0], tuple(node(net) for net in plain[:-1])))
    if not devices:
        raise BenchError(f"{path}: {cell.name} holds no sg13_lv_nmos or sg13_lv_pmos, so it has no thin-oxide "
                         "stress to measure")
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def stress_measures(devices):
    """One measure for each pair of distinct nets that share a thin-oxide device."""
    pairs = sorted({tuple(sorted(pair)) for _, nets in devices for pair in itertools.combinations(nets, 2)
                    if pair[0] != pair[1]})
    return {f"stress_{n}": f"max par('abs({voltage(a)}-{voltage(b)})')" for n, (a, b) in enumerate(pairs)}


# decks

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {level:.9g}" for time, level in points) + ")"


def circuit(cell, setup, vddl, source):
    return f"""\
* {cell.name}
.include {Path(setup.header).resolve()}
.include {Path(setup.netlist).resolve()}
VVDD vdd 0 {setup.vdd:.9g}
VVDDL vddl 0 {vddl:.9g}
VVSS vss 0 0
VA a 0 {source}
X1 {' '.join(cell.nodes)} {cell.name}
CX x 0 {LOAD:g}
"""


def transient(text, stop, step, measures):
    lines = [f".tran 1p {stop:.6g} 0 {step:g}\n"] + [f".meas tran {name} {body}\n" for name, body in measures.items()]
    return text + "".join(lines) + ".end\n", list(measures)


def edge_deck(cell, setup, rising, stress):
    # Each edge starts from the operating point: NHH and NLL settle over microseconds, and an edge that follows
    # a short hold is up to a tenth faster than one from the settled state.
    start, end = (0.0, setup.vddl) if rising else (setup.vddl, 0.0)
    stop = EDGE + RAMP + SETTLE
    sense = "rise" if rising else "fall"
    measures = {"delay": f"trig v(a) val={setup.vddl / 2:.9g} {sense}=1 targ v(x) val={setup.vdd / 2:.9g} {sense}=1",
                "x_before": f"find v(x) at={EDGE:.6g}", "x_after": f"find v(x) at={stop:.6g}", **stress}
    source = pwl([(0, start), (EDGE, start), (EDGE + RAMP, end)])
    return transient(circuit(cell, setup, setup.vddl, source), stop, MAX_STEP, measures)


def static_deck(cell, setup, high):
    level = setup.vddl if high else 0.0
    text = circuit(cell, setup, setup.vddl, f"{level:.9g}") + f"""\
.nodeset v(x)={setup.vdd if high else 0:.9g}
.control
op
let vdd_current = -i(vvdd)
let vddl_current = -i(vvddl)
let x_level = v(x)
print vdd_current vddl_current x_level
.endc
.end
"""
    return text, ["vdd_current", "vddl_current", "x_level"]


def follow_deck(cell, setup, vddl):
    """A rises, falls and rises again, and X is read 20 ns after each edge of A passes 50 %, as the next one starts.
    The second and third edges start from a state that the cell made itself, whatever the operating point held."""
    fall = EDGE + RAMP / 2 + WINDOW
    rise = fall + RAMP / 2 + WINDOW
    stop = rise + RAMP / 2 + WINDOW
    source = pwl([(0, 0), (EDGE, 0), (EDGE + RAMP, vddl), (fall, vddl), (fall + RAMP, 0), (rise, 0),
                  (rise + RAMP, vddl)])
    measures = {"x_first": f"find v(x) at={fall:.6g}", "x_second": f"find v(x) at={rise:.6g}",
                "x_third": f"find v(x) at={stop:.6g}"}
    return transient(circuit(cell, setup, vddl, source), stop, SEARCH_STEP, measures)


def follows(values, vdd):
    high, low = (1 - RAIL) * vdd, RAIL * vdd
    return values["x_first"] > high and values["x_second"] < low and values["x_third"] > high


# the bench

def run_jobs(run, jobs, folder, workers):
    count = max(1, min(workers or ngspice.workers(), len(jobs)))
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {name: pool.submit(run, deck, folder / name, names) for name, (deck, names) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def trial(vddl):
    return f"follow_{vddl:.4f}"


def settled(level, high, vdd):
    return level > (1 - RAIL) * vdd if high else level < RAIL * vdd


def measure(cell, setup, run=ngspice.run, workers=None):
    for path, what in ((setup.header, "header"), (setup.netlist, "netlist")):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no {what} file")
    if not FLOOR < setup.vddl:
        raise BenchError(f"VDDL {setup.vddl:g} V is not above the sweep floor of {FLOOR:.2f} V")
    stress = stress_measures(thin_oxide_devices(setup.netlist, cell))
    folder = Path(setup.folder)

    jobs = {"rise": edge_deck(cell, setup, True, stress), "fall": edge_deck(cell, setup, False, stress),
            "static_low": static_deck(cell, setup, False), "static_high": static_deck(cell, setup, True),
            trial(FLOOR): follow_deck(cell, setup, FLOOR), trial(setup.vddl): follow_deck(cell, setup, setup.vddl)}
    results = run_jobs(run, jobs, folder, workers)

    # states
    for name, high in (("static_low", False), ("static_high", True)):
        level = results[name]["x_level"]
        if not settled(level, high, setup.vdd):
            raise BenchError(f"{folder / name}: X is {level:.4g} V with A {'high' if high else 'low'}, not within "
                             f"{RAIL:.0%} of the rail")
        log = folder / name / "ngspice.log"
        if log.is_file() and TRANSIENT_OP in log.read_text():
            raise BenchError(f"{folder / name}: the operating point needed ngspice's transient fallback")
    for name, rising in (("rise", True), ("fall", False)):
        before, after = results[name]["x_before"], results[name]["x_after"]
        if not (settled(before, not rising, setup.vdd) and settled(after, rising, setup.vdd)):
            raise BenchError(f"{folder / name}: X goes from {before:.4g} V to {after:.4g} V, not from rail to rail")

    # lowest VDDL
    known = {FLOOR: follows(results[trial(FLOOR)], setup.vdd),
             setup.vddl: follows(results[trial(setup.vddl)], setup.vdd)}

    def works(vddl):
        if vddl in known:
            return known[vddl]
        deck, names = follow_deck(cell, setup, vddl)
        return follows(run(deck, folder / trial(vddl), names), setup.vdd)

    try:
        found = search(works, FLOOR, setup.vddl, STEPS, unit="V")
    except ValueError as error:
        raise BenchError(f"lowest VDDL: {error}") from error
    if found.bound == "fails":
        raise BenchError(f"X does not follow A within {WINDOW * 1e9:g} ns at the corner's VDDL of {setup.vddl:g} V")
    note = None
    if found.bound == "works":
        note = f"works down to the sweep floor of {FLOOR:.2f} V, a bound, not a measured figure"

    figures = {"delay_rise_ns": results["rise"]["delay"] * 1e9,
               "delay_fall_ns": results["fall"]["delay"] * 1e9,
               "vdd_static_x_low_na": results["static_low"]["vdd_current"] * 1e9,
               "vdd_static_x_high_na": results["static_high"]["vdd_current"] * 1e9,
               "vddl_static_na": max(results[name]["vddl_current"] for name in ("static_low", "static_high")) * 1e9,
               "lv_stress_v": max(results[name][label] for name in ("rise", "fall") for label in stress),
               "lowest_vddl_v": found.value}
    return Outcome(figures, note, found)


def from_environment(environ):
    def word(name):
        return setting(environ, name, BenchError)

    def number(name):
        text = word(name)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"SIGNOFF_{name} is not a number: {text!r}")
        return value

    return Setup(Path(word("HEADER")), Path(word("NETLIST")), Path(word("DIR")), number("VDD"), number("VDDL"))


# kit comparison

def kit_area(kit, macro):
    """The kit's I/O LEF has no macro for its level shifters, so the drawn extent of the cell in its GDS stands in."""
    import gdstk

    gds = kit / "gds" / "sg13g2_io.gds"
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise BenchError(f"{gds}: cannot read ({error})") from error
    found = [cell for cell in library.cells if cell.name == macro]
    if not found or found[0].bounding_box() is None:
        raise BenchError(f"{gds}: no {macro}")
    (left, bottom), (right, top) = found[0].bounding_box()
    return round((right - left) * (top - bottom), 4), f"bounding box in {gds} (no LEF macro)"


def compare(out, netlist, lef, runs, workers, run=ngspice.run):
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist}: no netlist of {ADAPT.name}")
    kit = ngspice.kit_root() / KIT_IO
    if lef is None:
        ours = None, "no layout yet"
    else:
        try:
            ours = tables.lef_area(Path(lef)), f"{shown(lef)} SIZE"
        except tables.CharacterisationError as error:
            raise BenchError(str(error)) from None
    areas = {ADAPT.name: ours, LEVEL_UP.name: kit_area(kit, LEVEL_UP.name)}

    rows, corners = [], ngspice.corners()
    for cell, path in ((ADAPT, Path(netlist)), (LEVEL_UP, kit / "spice" / "sg13g2_io.spi")):
        for corner in corners:
            if "vddl" not in corner.params:
                raise BenchError(f"corner {corner.name} has no vddl")
            folder = Path(runs) / cell.name / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(ngspice.header(corner))
            setup = Setup(header, path, folder, corner.vdd, float(corner.params["vddl"]))
            outcome = measure(cell, setup, run, workers)
            area, source = areas[cell.name]
            rows.append({"cell": cell.name, "corner": corner.name,
                         **{name: f"{outcome.figures[name]:.6g}" for name in FIGURES},
                         "lowest_vddl_bound": "yes" if outcome.note else "no", "netlist": shown(path),
                         "area_um2": "" if area is None else f"{area:g}", "area_from": source})

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


def main(argv=None, environ=None, run=ngspice.run):
    parser = argparse.ArgumentParser(prog="python -m errorguard.benches.lsup", description=__doc__)
    parser.add_argument("--compare", type=Path, metavar="OUT.csv", help="write the comparison with sg13g2_LevelUp")
    parser.add_argument("--netlist", type=Path, help=f"netlist of {ADAPT.name} for --compare "
                        f"(default build/extracted/{ADAPT.name}.spice)")
    parser.add_argument("--lef", type=Path, help=f"LEF of {ADAPT.name} for --compare (default lef/{ADAPT.name}.lef)")
    parser.add_argument("--no-layout", action="store_true", help=f"--compare leaves the area of {ADAPT.name} blank")
    parser.add_argument("--runs", type=Path, help="run folders of --compare (default build/char/lsup)")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one for each CPU)")
    args = parser.parse_args(argv)
    if not args.compare and (args.netlist or args.lef or args.no_layout or args.runs):
        parser.error("--netlist, --lef, --no-layout and --runs go with --compare")
    if args.lef and args.no_layout:
        parser.error("--lef and --no-layout exclude each other")
    if args.workers is not None and args.workers < 1:
        parser.error("--workers takes a whole number of at least 1")

    try:
        if args.compare:
            netlist = args.netlist or ROOT / "build" / "extracted" / f"{ADAPT.name}.spice"
            lef = None if args.no_layout else args.lef or ROOT / "lef" / f"{ADAPT.name}.lef"
            rows = compare(args.compare, netlist, lef, args.runs or RUNS, args.workers, run)
            print(f"{args.compare}: {len(rows)} rows")
            for row in rows:
                if row["lowest_vddl_bound"] == "yes":
                    print(f"note: {row['cell']} at {row['corner']} works down to the sweep floor of {FLOOR:.2f} V")
            return 0
        outcome = measure(ADAPT, from_environment(os.environ if environ is None else environ), run, args.workers)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"lsup: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {outcome.figures[name]:.6g}")
    if outcome.note:
        print(f"note: {outcome.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
