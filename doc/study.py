"""Critical charge tables of doc/hardening.rst from signoff's report and the strike tables: python doc/study.py"""

import argparse
import csv
import hashlib
import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from errorguard.errors import shown  # noqa: E402
from errorguard.qcrit import FIELDS, GROUPS  # noqa: E402
from template_tables import table  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff" / "hvrows"
LIMITS = ROOT / "signoff" / "hvrows.limits.toml"
KIT = ROOT / "build" / "qcrit"
OUT = ROOT / "doc"
CORNERS = ("tt", "ss")
RESULTS = ("figure", "no upset", "upset")
KINDS = ("storage", "clock", "output", "pair")
PHASES = ("closed", "open")


@dataclass(frozen=True)
class Subject:
    """One of our cells with its signoff bench, the spec row of each group of strikes, the kit's cell that it is
    compared with, and the file of its tables."""
    cell: str
    bench: str
    rows: dict
    kit: str
    tables: str


SUBJECTS = (
    Subject("eghv_dlhq_1", "qcrit_dlhq",
            {"storage": "dlhq_storage_qcrit", "clock": "dlhq_clock_qcrit", "pair": "dlhq_pair_qcrit"}, "sg13g2_dlhq_1",
            "hardening_tables.rst"),
    Subject("eghv_lgcp_1", "qcrit_lgcp", {"storage": "lgcp_storage_qcrit", "clock": "lgcp_clock_qcrit"},
            "sg13g2_lgcp_1", "hardening_lgcp_tables.rst"),
)


class StudyError(RuntimeError):
    pass


# inputs

def read_report(path):
    """Signoff's report, refused when a file that it judged has changed since."""
    try:
        report = json.loads(Path(path).read_text())
        inputs, checks = report["inputs"], report["checks"]
        spec = checks["spec"]["items"]
    except FileNotFoundError:
        raise StudyError(f"{shown(path)}: no signoff report (run make test first)") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{shown(path)}: cannot read the report ({error})") from None
    for name, digest in inputs.items():
        file = ROOT / name
        if file.is_file() and hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise StudyError(f"{shown(path)}: {name} has changed since signoff judged it; run signoff again")
    try:
        return {item["name"]: item for item in spec}
    except (KeyError, TypeError) as error:
        raise StudyError(f"{shown(path)}: spec items without a name ({error})") from None


def read_values(path):
    """Signoff's figure of each row at each corner."""
    values = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                values[line["row"], line["where"]] = float(line["value"])
    except FileNotFoundError:
        raise StudyError(f"{shown(path)}: no spec values (run make test first)") from None
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{shown(path)}: cannot read the spec values ({error})") from None
    return values


def read_stretch(path):
    """The rows that the limits mark as stretch rows, which signoff notes and does not judge."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        return {row["name"] for row in rows if row.get("stretch")}
    except FileNotFoundError:
        raise StudyError(f"{shown(path)}: no limits file") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{shown(path)}: cannot read the spec rows ({error})") from None


def read_strikes(path, corners=None):
    """Rows of a strike table, each checked for the columns and values that errorguard.qcrit writes."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [field for field in FIELDS if field not in (reader.fieldnames or ())]
            if missing:
                raise StudyError(f"{shown(path)}: no column {', '.join(missing)}")
            rows = list(reader)
    except FileNotFoundError:
        raise StudyError(f"{shown(path)}: no strike table") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise StudyError(f"{shown(path)}: cannot read ({error})") from None
    if not rows:
        raise StudyError(f"{shown(path)}: no strike")
    for number, row in enumerate(rows, 2):
        where = f"{shown(path)}:{number}"
        try:
            row["qcrit_fc"] = float(row["qcrit_fc"])
            row["stored"] = int(row["stored"])
        except (TypeError, ValueError):
            raise StudyError(f"{where}: cannot read the charge or the stored bit") from None
        if row["result"] not in RESULTS:
            raise StudyError(f"{where}: result {row['result']!r} is none of {', '.join(RESULTS)}")
        if row["strike"] not in KINDS:
            raise StudyError(f"{where}: strike {row['strike']!r} is none of {', '.join(KINDS)}")
        if row["phase"] not in PHASES or row["load"] not in ("", "0", "1"):
            raise StudyError(f"{where}: phase {row['phase']!r} or load {row['load']!r} is not one that "
                             "errorguard.qcrit writes")
        if row["phase"] == "open" and row["strike"] not in ("output",):
            raise StudyError(f"{where}: a {row['strike']} strike with the latch open")
        if row["strike"] == "pair" and row["charge_sharing"] not in ("yes", "no"):
            raise StudyError(f"{where}: a pair without yes or no under charge_sharing")
        if corners is not None and row["corner"] not in corners:
            raise StudyError(f"{where}: corner {row['corner']!r}, where {', '.join(corners)} were expected")
    return rows


# tables

def charge(row):
    if row is None:
        return "not struck"
    if row["result"] == "no upset":
        return f"no upset up to {row['qcrit_fc']:g} fC"
    if row["result"] == "upset":
        return f"under {row['qcrit_fc']:g} fC"
    return f"{row['qcrit_fc']:.3g} fC"


def by_key(rows):
    """The strikes by corner, kind, nodes and state, each the least over the bits that a clock gate's load held."""
    seen, found = set(), {}
    for row in rows:
        struck = (row["corner"], row["strike"], row["nodes"], row["stored"], row["phase"])
        if struck + (row["load"],) in seen:
            raise StudyError(f"{row['cell']} {' '.join(map(str, struck + (row['load'],)))}: struck twice")
        seen.add(struck + (row["load"],))
        if struck not in found or row["qcrit_fc"] < found[struck]["qcrit_fc"]:
            found[struck] = row
    return found


def state(stored, phase):
    return f"{stored}" + (", open" if phase == "open" else "")


def node_table(rows, corners):
    found = by_key(rows)
    roles = {row["nodes"]: row["roles"] or row["strike"] for row in rows}
    keys = sorted({key[1:] for key in found}, key=lambda key: (KINDS.index(key[0]), key[1].lower(), key[2], key[3]))
    lines = []
    for kind, nodes, stored, phase in keys:
        if kind == "pair":
            continue
        lines.append([nodes, roles[nodes], state(stored, phase)]
                     + [charge(found.get((corner, kind, nodes, stored, phase))) for corner in corners])
    return table(["node", "role", "stored"] + list(corners), lines)


def pair_table(rows, corners):
    found = by_key(rows)
    keys = sorted({key[2:4] for key in found if key[1] == "pair"})
    lines = []
    for nodes, stored in keys:
        line = [nodes.replace(" ", " and "), stored]
        for corner in corners:
            row = found.get((corner, "pair", nodes, stored, "closed"))
            line += [charge(row), "" if row is None else row["charge_sharing"]]
        lines.append(line)
    if not lines:
        return "No two storage nodes hold the same level.\n"
    return table(["pair", "stored"] + [f"{corner} {what}" for corner in corners for what in ("joint", "listed")],
                 lines)


def least(rows, group, corner):
    """The lowest figure of one group of strikes at one corner (clock nodes and a clock gate's output stage are
    one group), pairs only where listed, or None."""
    found = [row for row in rows if row["corner"] == corner and row["strike"] in GROUPS[group]
             and (row["strike"] != "pair" or row["charge_sharing"] == "yes")]
    return min(found, key=lambda row: row["qcrit_fc"], default=None)


def agree(subject, rows, values, spec, stretch, corner):
    """The least of the bench's own table at one corner is the figure that signoff judged."""
    for group, name in subject.rows.items():
        row = least(rows, group, corner)
        judged = values.get((name, corner))
        if name not in spec and name not in stretch:
            raise StudyError(f"signoff's report has no row {name}")
        if judged is None:
            raise StudyError(f"signoff's values have no {name} at {corner}")
        mine = row["qcrit_fc"] if row is not None else None
        if mine is None or abs(mine - judged) > 0.05:
            raise StudyError(f"{name} at {corner}: signoff judged {judged:g} fC, the bench's table gives "
                             f"{'nothing' if mine is None else f'{mine:g} fC'}")


def summary(subject, ours, kit, spec, stretch, kit_corners):
    lines = []
    for group in GROUPS:
        name = subject.rows.get(group)
        status = ("no spec row" if name is None else "stretch, not judged" if name in stretch
                  else spec[name].get("status", ""))
        found = [least(ours, group, corner) for corner in CORNERS] + [least(kit, group, corner)
                                                                      for corner in kit_corners]
        line = [group] + [charge(row) if row or group != "pair" else "none listed" for row in found] + [status]
        lines.append(line)
    return table(["strike"] + [f"{subject.cell} {corner}" for corner in CORNERS]
                 + [f"{subject.kit} {corner}" for corner in kit_corners] + ["signoff"], lines)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit ({error})") from None
    return head + (" with uncommitted changes" if dirty else "")


SINGLE = {
    "eghv_dlhq_1": "single strikes with the latch closed and D opposite to the stored bit",
    "eghv_lgcp_1": "single strikes with the latch closed and GATE opposite to the latched bit, and on the output "
                   "stage also with CLK low and GATE at 1 (stored 1, open), each the least over the two bits that the "
                   "load held",
}


def section(subject, spec, values, stretch, args, made):
    ours = []
    for corner in CORNERS:
        rows = read_strikes(args.spec / subject.bench / corner / "qcrit.csv", (corner,))
        agree(subject, rows, values, spec, stretch, corner)
        ours += rows
    kit = read_strikes(args.kit / subject.kit / "qcrit.csv")
    kit_corners = list(dict.fromkeys(row["corner"] for row in kit))
    supplies = {row["corner"]: row["supply_v"] for row in kit}
    return [f"From signoff's bench {subject.bench} (signoff run of commit {made}) at tt (3.3 V, 25 C) and ss "
            f"(3.0 V, 125 C), and from ``python -m errorguard.qcrit {subject.kit}`` on the kit's extracted cell at "
            + " and ".join(f"{corner} ({supplies[corner]} V)" for corner in kit_corners) + ".", "",
            f"{subject.cell}, least critical charge of each kind of strike:", "",
            summary(subject, ours, kit, spec, stretch, kit_corners),
            f"{subject.cell}, {SINGLE[subject.cell]}:", "",
            node_table(ours, CORNERS),
            f"{subject.cell}, pairs of storage nodes at one level, struck at once with the charge split equally "
            "(total charge):", "",
            pair_table(ours, CORNERS),
            f"{subject.kit}, single strikes:", "",
            node_table(kit, kit_corners),
            f"{subject.kit}, pairs:", "",
            pair_table(kit, kit_corners)]


def write(args):
    """Every subject's tables, written only once all of them are made."""
    spec = read_report(args.report)
    values = read_values(args.values)
    stretch = read_stretch(args.limits)
    made = commit()
    texts = {}
    for subject in SUBJECTS:
        texts[args.out / subject.tables] = "\n".join(
            [f".. Generated by make study (python doc/study.py) from {shown(args.report)} and the strike tables; "
             "do not edit.", ""] + section(subject, spec, values, stretch, args, made))
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", type=Path, default=SIGNOFF / "report.json")
    parser.add_argument("--values", type=Path, default=SIGNOFF / "spec" / "values.csv")
    parser.add_argument("--spec", type=Path, default=SIGNOFF / "spec",
                        help="signoff's spec folder, with BENCH/CORNER/qcrit.csv")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--kit", type=Path, default=KIT, help="the kit's strike tables, CELL/qcrit.csv")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the tables' files")
    args = parser.parse_args(argv)
    try:
        written = write(args)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote {' and '.join(shown(path) for path in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
