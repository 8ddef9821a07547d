import hashlib
import json
import os
import re
import shutil
import string
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from .kit import Kit

DECKS = Path(__file__).parent / "decks"
BUILD = Path(os.environ.get("ECCAP_BUILD", "build"))

# ngspice exits with 0 after some of these, so the log is searched for them.
FAILURE = re.compile(
    r"\berror\b|timestep too small|iteration limit|singular matrix|no convergence|"
    r"gmin stepping failed|source stepping failed|simulation\(s\) aborted|not found|"
    r"could not find|fatal",
    re.I)
RESULT = re.compile(r"^result\s+(\S+)\s+(\S+)\s*$")
# op ladder, in the order ngspice climbs it
OP_RUNGS = [re.compile(pattern, re.I) for pattern in (
    r"starting (dynamic |spice3 )?gmin stepping",
    r"starting true gmin stepping",
    r"starting source stepping",
    r"transient op started")]
OP_STEP = re.compile(r"gmin stepping failed|source stepping failed|singular matrix", re.I)
OP_DONE = re.compile(r"transient op finished successfully|stepping completed", re.I)


def failures(log):
    """Lines of a log that fail its run. For a hard operating point ngspice tries gmin
    stepping, then source stepping, then a transient op, until one of them completes. The
    point has then converged, so the failed rungs and singular matrices before it fail
    nothing. A rung no higher than the last one starts the next point's ladder, so a ladder
    that never completed keeps its lines. Every other failure fails."""
    found, pending, rung = [], [], None
    for number, line in enumerate(log.splitlines()):
        started = next((index for index, pattern in enumerate(OP_RUNGS) if pattern.search(line)), None)
        if started is not None:
            if rung is not None and started <= rung:
                found, pending = found + pending, []
            rung = started
        elif rung is not None and OP_DONE.search(line):
            rung, pending = None, []
        elif rung is not None and OP_STEP.search(line):
            pending.append((number, line))
        elif FAILURE.search(line):
            found.append((number, line))
    return [line for _, line in sorted(found + pending)]


class SimulationError(RuntimeError):
    def __init__(self, message, folder=None):
        super().__init__(f"{message} (run folder {folder})" if folder else message)
        self.folder = folder


# DECKS

def header(corner, kit=None, section=None):
    # The same lines, in the same order, as the header that signoff writes for its
    # benches, so that a bench deck on $SIGNOFF_HEADER finds the build's cache entry.
    kit = kit or Kit()
    lines = kit.section(section or corner.section)
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


def render(template, **values):
    text = (DECKS / template).read_text()
    try:
        return string.Template(text).substitute(values)
    except KeyError as missing:
        raise SimulationError(f"deck {template} needs a value for {missing}") from None


# CACHE KEY
# The key is taken over the deck as ngspice reads it. Every included file is inlined,
# nested ones too, so a header or netlist in a file of its own gives the same key as
# the same lines in the deck. Comments, blank lines, trailing spaces and the optional
# name after .ends are dropped.

# .include FILE and .lib FILE SECTION read a file. A lone .lib NAME opens a section.
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+(['\"]?)([^'\"\s]+)\1\s*$", re.I)
LIBRARY = re.compile(r"^(\s*\.lib\s+)(['\"]?)([^'\"\s]+)\2(\s+\S.*)$", re.I)
FILE_PARAM = re.compile(r"(\bfile\s*=\s*)(['\"]?)([^'\"\s)]+)\2", re.I)
READS = re.compile(r"^\s*\.inc(?:lude)?\b", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)

_inlined = {}  # path: (stamps of every file it reads, its lines)


def _target(name, base):
    path = Path(name)
    return (path if path.is_absolute() else base / path).resolve()


def _stamp(path):
    try:
        status = path.stat()
    except OSError:
        raise SimulationError(f"deck reads {path}, which does not exist") from None
    if not path.is_file():
        raise SimulationError(f"deck reads {path}, which is not a file")
    return status.st_mtime_ns, status.st_size


def _data_hash(path):
    _stamp(path)
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _file_lines(path, chain):
    if path in chain:
        raise SimulationError(f"{path} includes itself")
    cached = _inlined.get(path)
    if cached and all(_stamp(name) == stamp for name, stamp in cached[0].items()):
        return cached
    stamps = {path: _stamp(path)}
    lines = _lines(path.read_text(errors="replace"), path.parent, chain | {path}, stamps)
    _inlined[path] = (stamps, lines)
    return stamps, lines


def _lines(text, base, chain, stamps):
    lines = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if ENDS.match(line):
            lines.append(".ends")
            continue
        match = INCLUDE.match(line)
        if not match and READS.match(line):
            raise SimulationError(f"cannot read the include line {line.strip()!r}")
        if match:
            inner, included = _file_lines(_target(match.group(2), base), chain)
            stamps.update(inner)
            lines += included
            continue
        match = LIBRARY.match(line)
        if match:
            inner, included = _file_lines(_target(match.group(3), base), chain)
            stamps.update(inner)
            digest = hashlib.sha256("\n".join(included).encode()).hexdigest()
            lines.append(f"{match.group(1)}sha256:{digest}{match.group(4)}")
            continue
        lines.append(FILE_PARAM.sub(
            lambda found: f"{found.group(1)}sha256:{_data_hash(_target(found.group(3), base))}", line))
    return lines


def canonical(deck, base="."):
    return "\n".join(_lines(deck, Path(base).resolve(), frozenset(), {}))


@lru_cache(maxsize=1)
def version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise SimulationError("ngspice is not installed or prints no version")
    return found.group(0)


def model_key(corner, kit=None):
    """Hash of the corner's model header with every file it includes."""
    return hashlib.sha256(canonical(header(corner, kit)).encode()).hexdigest()


def cache_key(deck, base="."):
    return hashlib.sha256((canonical(deck, base) + "\n" + version()).encode()).hexdigest()


# RAW FILES

def read_raw(path):
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise SimulationError(f"{path}: no Binary section")
        text = data[position:end].decode(errors="replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in text:
            if in_variables:
                words = line.split()
                if len(words) >= 3 and words[0].isdigit():
                    names.append(words[1])
                    continue
                in_variables = False
            if line.startswith("Variables:"):
                in_variables = True
            elif ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise SimulationError(f"{path}: garbled raw header") from None
        if len(names) != count:
            raise SimulationError(f"{path}: {len(names)} variables listed, {count} declared")
        complex_data = "complex" in fields.get("Flags", "")
        width = 2 if complex_data else 1
        size = 8 * width * count * points
        block = data[end + 8:end + 8 + size]
        if len(block) != size:
            raise SimulationError(f"{path}: raw data cut short")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
        plot = {}
        for index, name in enumerate(names):
            if complex_data:
                plot[name] = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
            else:
                plot[name] = values[:, index].copy()
        plots.append(plot)
        position = end + 8 + size
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


# RUNS

def _cache_path(key):
    return BUILD / "cache" / key[:2] / f"{key}.npz"


def _load(key):
    path = _cache_path(key)
    if not path.is_file():
        return None
    with np.load(path) as stored:
        names = json.loads(str(stored["names"]))
        return {name: stored[f"v{index}"].astype(float) for index, name in enumerate(names)}


def _store(key, results):
    path = _cache_path(key)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(results)
    arrays = {f"v{index}": np.asarray(results[name], dtype=np.float32) for index, name in enumerate(names)}
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez_compressed(stream, names=json.dumps(names), **arrays)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def worker_folder():
    folder = BUILD / "runs" / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, vectors, base=".", use_cache=True, folder=None, with_log=False):
    # A vector is PLOT/NAME of result.raw, plots counted from 0, or NAME of a printed
    # "result NAME VALUE" line. The log is never cached.
    use_cache = use_cache and not with_log
    key = cache_key(deck, base)
    if use_cache:
        cached = _load(key)
        if cached is not None and all(name in cached for name in vectors):
            return {name: cached[name] for name in vectors}

    folder = Path(folder) if folder else worker_folder()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
        env=environment, check=False)
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)

    def fail(message):
        kept = BUILD / "runs" / f"failed-{key[:16]}"
        if kept.exists():
            shutil.rmtree(kept)
        shutil.move(str(folder), kept)
        raise SimulationError(message, kept)

    bad = failures(log)
    if process.returncode != 0:
        fail(f"ngspice exited with {process.returncode}" + (f": {bad[0].strip()}" if bad else ""))
    if bad:
        fail(f"ngspice reported: {bad[0].strip()}")

    results = {}
    raw = folder / "result.raw"
    if raw.is_file():
        for index, plot in enumerate(read_raw(raw)):
            for name, values in plot.items():
                results[f"{index}/{name}"] = values
                # a vector made by 'let' from a current keeps its type: i(id) is id
                plain = re.fullmatch(r"[iv]\((.+)\)", name)
                if plain and plain.group(1) not in plot:
                    results.setdefault(f"{index}/{plain.group(1)}", values)
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                results[match.group(1)] = np.array([float(match.group(2))])
            except ValueError:
                fail(f"result {match.group(1)} is not a number: {match.group(2)}")

    missing = [name for name in vectors if name not in results]
    if missing:
        fail(f"vectors missing: {', '.join(missing[:5])}")
    for name in vectors:
        if np.iscomplexobj(results[name]):
            # an AC plot writes every vector as complex, real() and imag() too
            if np.any(results[name].imag != 0):
                fail(f"vector {name} is complex; store its parts")
            results[name] = results[name].real
        if not np.all(np.isfinite(results[name])):
            fail(f"vector {name} is not finite")

    # Rounded as stored, so a hit and a fresh run return the same numbers
    chosen = {name: np.asarray(results[name], dtype=np.float32).astype(float) for name in vectors}
    if use_cache:
        _store(key, chosen)
    shutil.rmtree(folder)
    return (chosen, log) if with_log else chosen


def cores():
    # taskset or a container can hold a process below the machine's count
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
