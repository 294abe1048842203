"""Critical charge tables of doc/hardening.rst from signoff's report and the strike tables: python doc/study.py"""

import argparse
import csv
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from errorguard.qcrit import FIELDS  # noqa: E402
from template_tables import table  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff" / "hvrows"
LIMITS = ROOT / "signoff" / "hvrows.limits.toml"
BENCH = "qcrit_dlhq"
ROWS = {"storage": "dlhq_storage_qcrit", "clock": "dlhq_clock_qcrit", "pair": "dlhq_pair_qcrit"}
KIT_TABLE = ROOT / "build" / "qcrit" / "sg13g2_dlhq_1" / "qcrit.csv"
OUT = ROOT / "doc" / "hardening_tables.rst"
CORNERS = ("tt", "ss")
RESULTS = ("figure", "no upset", "upset")


class StudyError(RuntimeError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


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
        if row["strike"] not in ROWS:
            raise StudyError(f"{where}: strike {row['strike']!r} is none of {', '.join(ROWS)}")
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
    found = {}
    for row in rows:
        key = (row["corner"], row["strike"], row["nodes"], row["stored"])
        if key in found:
            raise StudyError(f"{row['cell']} {' '.join(map(str, key))}: struck twice")
        found[key] = row
    return found


def node_table(rows, corners):
    found = by_key(rows)
    roles = {row["nodes"]: row["roles"] or row["strike"] for row in rows}
    keys = sorted({key[1:] for key in found}, key=lambda key: (list(ROWS).index(key[0]), key[1], key[2]))
    lines = []
    for kind, nodes, stored in keys:
        if kind == "pair":
            continue
        lines.append([nodes, roles[nodes], stored] + [charge(found.get((corner, kind, nodes, stored)))
                                                                 for corner in corners])
    return table(["node", "role", "stored"] + list(corners), lines)


def pair_table(rows, corners):
    found = by_key(rows)
    keys = sorted({key[2:] for key in found if key[1] == "pair"})
    lines = []
    for nodes, stored in keys:
        line = [nodes.replace(" ", " and "), stored]
        for corner in corners:
            row = found.get((corner, "pair", nodes, stored))
            line += [charge(row), "" if row is None else row["charge_sharing"]]
        lines.append(line)
    if not lines:
        return "No two storage nodes hold the same level.\n"
    return table(["pair", "stored"] + [f"{corner} {what}" for corner in corners for what in ("joint", "listed")],
                 lines)


def least(rows, kind, corner):
    """The lowest figure of one kind of strike at one corner, pairs only where listed, or None."""
    found = [row for row in rows if row["corner"] == corner and row["strike"] == kind
             and (kind != "pair" or row["charge_sharing"] == "yes")]
    return min(found, key=lambda row: row["qcrit_fc"], default=None)


def agree(rows, values, spec, stretch, corner):
    """The least of the bench's own table at one corner is the figure that signoff judged."""
    for kind, name in ROWS.items():
        row = least(rows, kind, corner)
        judged = values.get((name, corner))
        if name not in spec and name not in stretch:
            raise StudyError(f"signoff's report has no row {name}")
        if judged is None:
            raise StudyError(f"signoff's values have no {name} at {corner}")
        mine = row["qcrit_fc"] if row is not None else None
        if mine is None or abs(mine - judged) > 0.05:
            raise StudyError(f"{name} at {corner}: signoff judged {judged:g} fC, the bench's table gives "
                             f"{'nothing' if mine is None else f'{mine:g} fC'}")


def summary(ours, kit, spec, stretch, kit_corners):
    lines = []
    for kind, name in ROWS.items():
        status = "stretch, not judged" if name in stretch else spec[name].get("status", "")
        found = [least(ours, kind, corner) for corner in CORNERS] + [least(kit, kind, corner) for corner in kit_corners]
        line = [kind] + [charge(row) if row or kind != "pair" else "none listed" for row in found] + [status]
        lines.append(line)
    return table(["strike", "eghv_dlhq_1 tt", "eghv_dlhq_1 ss"] + [f"sg13g2_dlhq_1 {corner}" for corner in kit_corners]
                 + ["signoff"], lines)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit ({error})") from None
    return head + (" with uncommitted changes" if dirty else "")


def write(args):
    spec = read_report(args.report)
    values = read_values(args.values)
    stretch = read_stretch(args.limits)
    ours = []
    for corner in CORNERS:
        rows = read_strikes(args.bench / corner / "qcrit.csv", (corner,))
        agree(rows, values, spec, stretch, corner)
        ours += rows
    kit = read_strikes(args.kit)
    kit_corners = list(dict.fromkeys(row["corner"] for row in kit))
    supplies = {row["corner"]: row["supply_v"] for row in kit}
    made = commit()

    text = [f".. Generated by make study (python doc/study.py) from {shown(args.report)} and the strike tables; "
            "do not edit.", "",
            f"From signoff's bench {BENCH} (signoff run of commit {made}) at tt (3.3 V, 25 C) and ss (3.0 V, 125 C), "
            f"and from ``python -m errorguard.qcrit sg13g2_dlhq_1`` on the kit's extracted latch at "
            + " and ".join(f"{corner} ({supplies[corner]} V)" for corner in kit_corners) + ".", "",
            "Least critical charge of each kind of strike:", "",
            summary(ours, kit, spec, stretch, kit_corners),
            "eghv_dlhq_1, single strikes with the latch closed and D opposite to the stored bit:", "",
            node_table(ours, CORNERS),
            "eghv_dlhq_1, pairs of storage nodes at one level, struck at once with the charge split equally "
            "(total charge):", "",
            pair_table(ours, CORNERS),
            "sg13g2_dlhq_1, single strikes:", "",
            node_table(kit, kit_corners),
            "sg13g2_dlhq_1, pairs:", "",
            pair_table(kit, kit_corners)]
    args.out.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", type=Path, default=SIGNOFF / "report.json")
    parser.add_argument("--values", type=Path, default=SIGNOFF / "spec" / "values.csv")
    parser.add_argument("--bench", type=Path, default=SIGNOFF / "spec" / BENCH,
                        help="the bench's run folder, with CORNER/qcrit.csv")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--kit", type=Path, default=KIT_TABLE)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        write(args)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
