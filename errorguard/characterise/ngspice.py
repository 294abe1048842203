"""ngspice runs for characterisation: corners, model header, one run per folder, a worker pool."""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "hvrows.limits.toml"
SEED = 1

# the kit's ngspice set-up, as signoff's own header has it
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(?:\*\*\s*)?(?:error|fatal)\b|\berror:", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models").is_dir():
        raise SimulationError(f"{kit}: no ngspice models")
    return kit


def corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: cannot read the corners ({error})") from error
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            dict(entry.get("params", {})), entry.get("res", "typ"), entry.get("cap", "typ"),
                            entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: bad corner {entry!r}") from error
        if corner.process not in MOS:
            raise SimulationError(f"{path}: corner {corner.name} has an unknown process {corner.process!r}")
        found.append(corner)
    if not found:
        raise SimulationError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for item in corners(path):
        if item.name == name:
            return item
    raise SimulationError(f"{path}: no corner {name!r}")


def header(corner):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner.name}",
             f".lib {models}/cornerMOSlv.lib {MOS[corner.process]}",
             f".lib {models}/cornerMOShv.lib {MOS[corner.process]}",
             f".lib {models}/cornerRES.lib res_{corner.res}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
             f".lib {models}/cornerDIO.lib {DIODES[corner.process]}",
             f".option seed={SEED}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in sorted(corner.params.items())]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    return "set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in OSDI)


def parse(text, names, where):
    """Measured values by name from ngspice's output. Anything missing, failed or garbled raises."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{where}: ngspice error: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            name, word = match.group(1).lower(), match.group(2)
            if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
                raise SimulationError(f"{where}: {name} is not a number: {line.strip()}")
            if name in values:
                raise SimulationError(f"{where}: {name} is printed twice")
            values[name] = float(word)
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return values


def run(deck, folder, names):
    """Run one deck in its own folder and return the named measures (lower case)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True)
    except OSError as error:
        raise SimulationError(f"{folder}: cannot start ngspice ({error.strerror})") from error
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {done.returncode}")
    return parse(output, [name.lower() for name in names], folder)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs):
    """Run (deck, folder, names) jobs on the worker pool; results in the jobs' order."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
