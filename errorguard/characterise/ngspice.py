"""ngspice runs for characterisation: corners, model header, one run per folder, a worker pool."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "hvrows.limits.toml"
RUNS = ROOT / "build" / "runs"
SEED = 1

# the kit's ngspice set-up, as signoff's own header has it
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(?:\*\*\s*)?(?:error|fatal)\b|\berror:", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]*\"|'[^']*'|\S+)(?=\s+\S|\s*$)", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+\S+\s*$", re.IGNORECASE)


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


# run cache

_digests, _lock = {}, threading.Lock()
counts = {"simulated": 0, "reused": 0}


def _file_digest(path, chain=()):
    """sha256 of a file with every file that it includes, by content, so that moving a file keeps its digest."""
    path = Path(path).resolve()
    if path in chain:
        raise SimulationError(f"{path}: includes itself")
    own, included = _read_once(path)
    digest = hashlib.sha256(own.encode())
    for name in included:
        digest.update(_file_digest(name, chain + (path,)).encode())
    return digest.hexdigest()


def _read_once(path):
    """A file's own digest and the files it names, read again only when its time or size changes."""
    try:
        status = path.stat()
        stamp = (path, status.st_mtime_ns, status.st_ctime_ns, status.st_size)
        with _lock:
            if stamp in _digests:
                return _digests[stamp]
        data = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror})") from error
    included = []
    if path.suffix != ".osdi" and b"\0" not in data:
        included = _includes(data.decode("utf-8", "replace"), path.parent)
    found = (hashlib.sha256(data).hexdigest(), included)
    with _lock:
        _digests[stamp] = found
    return found


def _included(line, folder):
    """(match, path) of a line that includes a file, else None. A .lib line with one word opens a section."""
    match = INCLUDE.match(line)
    if match and not SECTION.match(line):
        return match, Path(folder) / match.group(2).strip("\"'")
    return None


def _includes(text, folder):
    return [found[1] for found in (_included(line, folder) for line in text.splitlines()) if found]


def key(deck, folder):
    """The cache key of a run: the deck with each included file replaced by its digest, the models, the
    simulator's own settings and the ngspice program."""
    lines = []
    for line in deck.splitlines():
        found = _included(line, folder)
        if found:
            match, name = found
            line = match.group(1) + _file_digest(name) + line[match.end():]
        lines.append(line)
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    parts = ["\n".join(lines), spiceinit(), *(_file_digest(osdi / name) for name in OSDI), _file_digest(program)]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def _cached(path, digest, names, where):
    """The values of a kept run, or None when it is missing, truncated or garbled."""
    try:
        entry = json.loads(path.read_text())
        output = entry["output"]
        if entry["key"] != digest or entry["sha256"] != hashlib.sha256(output.encode()).hexdigest():
            return None
        return output, parse(output, names, where)
    except (OSError, ValueError, KeyError, TypeError, SimulationError):
        return None


def _keep(path, digest, output):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"key": digest, "sha256": hashlib.sha256(output.encode()).hexdigest(), "output": output})
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".run-")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def _count(kind, digest):
    with _lock:
        counts[kind] += 1
        ledger = os.environ.get("HVROWS_LEDGER")
        if ledger:
            with open(ledger, "a") as stream:
                stream.write(f"{kind} {digest}\n")


def tally(path):
    """(simulated, reused) from a ledger file; a line that is neither fails."""
    totals = {"simulated": 0, "reused": 0}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read the ledger ({error.strerror})") from error
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2 or words[0] not in totals or not re.fullmatch(r"[0-9a-f]{64}", words[1]):
            raise SimulationError(f"{path}:{number}: not a ledger line: {line!r}")
        totals[words[0]] += 1
    return totals["simulated"], totals["reused"]


def run(deck, folder, names, cache=None):
    """Run one deck in its own folder and return the named measures (lower case). A run whose key is kept in the
    cache folder is read from there and not simulated again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    names = [name.lower() for name in names]
    cache = RUNS if cache is None else Path(cache)
    digest = key(deck, folder)
    kept = cache / digest[:2] / f"{digest}.json"
    found = _cached(kept, digest, names, folder)
    if found is not None:
        (folder / "ngspice.log").write_text(found[0])
        (folder / "reused").write_text(f"{kept}\n")
        _count("reused", digest)
        return found[1]

    (folder / "reused").unlink(missing_ok=True)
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
    values = parse(output, names, folder)
    _keep(kept, digest, output)
    _count("simulated", digest)
    return values


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def pool(tasks):
    """Call each task, a function without arguments that runs ngspice, on the worker pool; results in the tasks'
    order. A task may run several decks one after the other, as a search does."""
    tasks = list(tasks)
    with ThreadPoolExecutor(max_workers=workers()) as executor:
        return list(executor.map(lambda task: task(), tasks))


def run_all(jobs):
    """Run (deck, folder, names) jobs on the worker pool; results in the jobs' order."""
    return pool([lambda job=job: run(*job) for job in jobs])


if __name__ == "__main__":
    # python -m errorguard.characterise.ngspice LEDGER: the runs that a ledger counts
    try:
        simulated, reused = tally(sys.argv[1])
    except (IndexError, SimulationError) as error:
        print(f"ngspice: {error if isinstance(error, SimulationError) else 'give a ledger file'}", file=sys.stderr)
        sys.exit(1)
    print(f"ngspice: {simulated + reused} runs, {simulated} simulated and {reused} reused")
