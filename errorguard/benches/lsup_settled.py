"""Falling edge of eghv_lsup_adapt_1 from the settled state against its Liberty, run by signoff once per corner:
python -m errorguard.benches.lsup_settled."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from errorguard.benches import lsup, setting
from errorguard.characterise import ngspice, tables

ROOT = ngspice.ROOT
CELL = lsup.ADAPT
FIGURES = ("cell_fall_error_pct", "fall_transition_error_pct")

# 5 % of 40 ps is 2 ps, so an error over the larger of the two is within 5 % or 2 ps when it is under 5 %
FLOOR_NS = 0.040
EDGE = 1e-9
SETTLE = 10e-9
SETTLE_PER_PF = 50e-9
MAX_STEP = 2e-12
POINTS = tuple((row, column) for row in range(len(tables.SLEWS)) for column in range(len(tables.LOADS)))
NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"


class SettledError(RuntimeError):
    pass


# ngspice

def ramp(slew):
    """Seconds rail to rail of a straight ramp whose 20 to 80 % time is slew ns."""
    return slew * 1e-9 / (tables.SLEW_HIGH - tables.SLEW_LOW)


def fall_deck(setup, slew, load):
    """A held at VDDL from the operating point, then ramped to 0 V."""
    start, stop = EDGE + ramp(slew), EDGE + ramp(slew) + SETTLE + SETTLE_PER_PF * load
    source = lsup.pwl([(0, setup.vddl), (EDGE, setup.vddl), (start, 0.0)])
    low, high = tables.SLEW_LOW * setup.vdd, tables.SLEW_HIGH * setup.vdd
    measures = {"delay": f"trig v(a) val={setup.vddl / 2:.9g} fall=1 targ v(x) val={setup.vdd / 2:.9g} fall=1",
                "transition": f"trig v(x) val={high:.9g} fall=1 targ v(x) val={low:.9g} fall=1",
                "x_before": f"find v(x) at={EDGE:.6g}", "x_after": f"find v(x) at={stop:.6g}"}
    text = f"""\
* {CELL.name} A falling from the settled state, {slew:g} ns, {load:g} pF
.include {Path(setup.header).resolve()}
.include {Path(setup.netlist).resolve()}
VVDD vdd 0 {setup.vdd:.9g}
VVDDL vddl 0 {setup.vddl:.9g}
VVSS vss 0 0
VA a 0 {source}
X1 {' '.join(CELL.nodes)} {CELL.name}
CX x 0 {load:g}p
.tran 1p {stop + 10 * MAX_STEP:.6g} 0 {MAX_STEP:g}
"""
    text += "".join(f".meas tran {name} {body}\n" for name, body in measures.items())
    return text + ".end\n", list(measures)


def simulate(setup, run=ngspice.run, workers=None):
    """{(row, column): (delay ns, transition ns)} of every table point."""
    for path, what in ((setup.header, "header"), (setup.netlist, "netlist")):
        if not Path(path).is_file():
            raise SettledError(f"{path}: no {what} file")
    jobs = {f"fall_{row}{column}": fall_deck(setup, tables.SLEWS[row], tables.LOADS[column])
            for row, column in POINTS}
    results = lsup.run_jobs(run, jobs, Path(setup.folder), workers)

    found = {}
    for row, column in POINTS:
        name = f"fall_{row}{column}"
        values, log = results[name], Path(setup.folder) / name / "ngspice.log"
        if log.is_file() and lsup.TRANSIENT_OP in log.read_text():
            raise SettledError(f"{log.parent}: the operating point needed ngspice's transient fallback, so the "
                               "edge may not start from the settled state")
        if not (lsup.settled(values["x_before"], True, setup.vdd) and lsup.settled(values["x_after"], False,
                                                                                   setup.vdd)):
            raise SettledError(f"{log.parent}: X goes from {values['x_before']:.4g} V to {values['x_after']:.4g} V, "
                               "not from VDD to 0 V")
        found[(row, column)] = (values["delay"] * 1e9, values["transition"] * 1e9)
    return found


# OpenSTA

def sta_script(liberty, netlist):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design one"]
    for row, column in POINTS:
        lines += [f"set_input_transition {tables.SLEWS[row]:g} [get_ports a]",
                  f"set_load {tables.LOADS[column]:g} [get_ports x]", f'puts "point {row} {column}"',
                  "report_dcalc -from [get_pins u/A] -to [get_pins u/X] -digits 5"]
    return "\n".join(lines + ["exit", ""])


def read_dcalc(output):
    """{(row, column): (cell_fall ns, fall_transition ns)} from report_dcalc's falling arc at every point."""
    for line in output.splitlines():
        if re.search(r"\b(error|warning)\b", line, re.IGNORECASE):
            raise SettledError(f"OpenSTA: {line.strip()}")
    found = {}
    blocks = re.split(r"^point (\d+) (\d+)$", output, flags=re.MULTILINE)
    for row, column, text in zip(blocks[1::3], blocks[2::3], blocks[3::3]):
        point = (int(row), int(column))
        arc = re.search(r"^A v -> X v$(.*?)(?:^A \^ -> X \^$|\Z)", text, re.MULTILINE | re.DOTALL)
        if point in found or not arc:
            raise SettledError(f"OpenSTA: no single falling arc A to X at point {row} {column}")
        delay = re.search(rf"^Delay = {NUMBER}$", arc.group(1), re.MULTILINE)
        slew = re.search(rf"^Slew = {NUMBER}$", arc.group(1), re.MULTILINE)
        if not (delay and slew):
            raise SettledError(f"OpenSTA: no delay or slew of the falling arc at point {row} {column}")
        found[point] = (float(delay.group(1)), float(slew.group(1)))
    missing = [point for point in POINTS if point not in found]
    if missing:
        raise SettledError(f"OpenSTA: no table value at {len(missing)} points, the first {missing[0]}")
    return found


def liberty_values(liberty):
    if not Path(liberty).is_file():
        raise SettledError(f"{liberty}: no Liberty file")
    with tempfile.TemporaryDirectory() as folder:
        netlist, script = Path(folder) / "one.v", Path(folder) / "one.tcl"
        netlist.write_text(f"module one (a, x);\n input a;\n output x;\n {CELL.name} u (.A(a), .X(x));\nendmodule\n")
        script.write_text(sta_script(Path(liberty).resolve(), netlist))
        try:
            done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                  text=True)
        except OSError as error:
            raise SettledError(f"cannot start OpenSTA ({error.strerror})") from error
    if done.returncode != 0:
        raise SettledError(f"OpenSTA exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_dcalc(done.stdout + done.stderr)


# comparison

def error_pct(table, simulated):
    return 100 * abs(table - simulated) / max(simulated, FLOOR_NS)


def compare(simulated, table):
    """Rows of every point, and the worst error of each figure."""
    rows, worst = [], {name: 0.0 for name in FIGURES}
    for row, column in POINTS:
        (delay, transition), (table_delay, table_transition) = simulated[(row, column)], table[(row, column)]
        errors = dict(zip(FIGURES, (error_pct(table_delay, delay), error_pct(table_transition, transition))))
        for name, value in errors.items():
            worst[name] = max(worst[name], value)
        rows.append({"slew_ns": tables.SLEWS[row], "load_pf": tables.LOADS[column], "ngspice_fall_ns": delay,
                     "cell_fall_ns": table_delay, "ngspice_transition_ns": transition,
                     "fall_transition_ns": table_transition, **errors})
    return rows, worst


def main(argv=None, environ=None, run=ngspice.run, read=liberty_values):
    parser = argparse.ArgumentParser(prog="python -m errorguard.benches.lsup_settled", description=__doc__)
    parser.add_argument("--liberty", type=Path, help="Liberty to compare (default lib/eghv_CORNER.lib)")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one for each CPU)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers takes a whole number of at least 1")
    environ = os.environ if environ is None else environ

    try:
        setup = lsup.from_environment(environ)
        liberty = args.liberty or ROOT / "lib" / f"eghv_{setting(environ, 'CORNER', SettledError)}.lib"
        table = read(liberty)
        rows, worst = compare(simulate(setup, run, args.workers), table)
        Path(setup.folder).mkdir(parents=True, exist_ok=True)
        with open(Path(setup.folder) / "points.csv", "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    except (SettledError, lsup.BenchError, ngspice.SimulationError) as error:
        print(f"lsup_settled: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {worst[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
