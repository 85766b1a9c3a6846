"""Deck templates, ngspice runs, the result cache and the worker pool."""

import concurrent.futures
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
DECK = "deck.sp"
LOG = "ngspice.log"
DONE = "done"
LEDGER = "ledger.jsonl"
LOG_TAIL = 30
_RESERVED = {DECK, LOG, DONE, ".spiceinit"}


class SpiceError(RuntimeError):
    pass


# Templates

_PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def render_text(text, values, source="<text>"):
    def fill(match):
        name = match.group(1)
        line = text.count("\n", 0, match.start()) + 1
        if not _NAME.fullmatch(name):
            raise SpiceError(f"{source}:{line}: placeholder {{{{{name}}}}} is not a name")
        if name not in values:
            raise SpiceError(f"{source}:{line}: placeholder {{{{{name}}}}} has no value")
        return str(values[name])

    return _PLACEHOLDER.sub(fill, text)


def render(template_path, values):
    path = Path(template_path)
    if not path.is_file():
        raise SpiceError(f"{path}: template missing")
    return render_text(path.read_text(), values, str(path))


# ngspice itself

_VERSIONS = {}


def _executable():
    found = shutil.which("ngspice")
    if found is None:
        raise SpiceError("ngspice is not on PATH")
    return str(Path(found).resolve())


def ngspice_version():
    executable = _executable()
    if executable not in _VERSIONS:
        try:
            result = subprocess.run([executable, "-v"], stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise SpiceError(f"{executable}: cannot start ({error})") from None
        lines = [line.strip(" *") for line in (result.stdout + result.stderr).splitlines()
                 if "ngspice-" in line]
        if not lines:
            raise SpiceError(f"{executable} -v printed no ngspice- version line")
        _VERSIONS[executable] = lines[0]
    return _VERSIONS[executable]


# Includes and the cache key

_INCLUDE = re.compile(r"""^[ \t]*\.(?:include|inc)[ \t]+("[^"]*"|'[^']*'|\S+)""",
                      re.I | re.M)
_LIBRARY = re.compile(r"""^[ \t]*\.lib[ \t]+("[^"]*"|'[^']*'|\S+)[ \t]+\S+""", re.I | re.M)


def _include_matches(text, folder, source):
    """Each include line with the file that it names, which must exist."""
    folder = Path(folder)
    matches = sorted(itertools.chain(_INCLUDE.finditer(text), _LIBRARY.finditer(text)),
                     key=lambda match: match.start())
    found = []
    for match in matches:
        path = Path(match.group(1).strip("\"'")).expanduser()
        if not path.is_absolute():
            path = folder / path
        if not path.is_file():
            line = text.count("\n", 0, match.start()) + 1
            raise SpiceError(f"{source}:{line}: included file {path} does not exist")
        found.append((match, path))
    return found


def _includes(text, folder, source):
    return [path for _, path in _include_matches(text, folder, source)]


def included_files(deck_text, folder):
    return _includes(deck_text, folder, "deck")


def _feed(digest, label, data):
    if isinstance(data, str):
        data = data.encode()
    digest.update(f"{label} {len(data)}\n".encode())
    digest.update(data)


def _key_text(text, base, kit, source):
    """The deck text with the path of every include that is not a kit file replaced by its
    order, and the files whose content enters the key in its place."""
    pieces, files, last = [], [], 0
    for match, path in _include_matches(text, base, source):
        if kit.holds(path):
            continue
        files.append(path.resolve())
        pieces += [text[last:match.start(1)], f"<include {len(files)}>"]
        last = match.end(1)
    return "".join(pieces) + text[last:], files


def cache_key(deck_text, folder, kit, extra_files=None):
    """Hash of a run: deck text and included content, not the paths that they lie under.

    Kit files enter by path and by the kit's version record, the rest by content, so the
    same deck staged under two folders (a fault's copy of the project) hits one entry.
    """
    folder = Path(folder).resolve()
    digest = hashlib.sha256()
    text, files = _key_text(deck_text, folder, kit, "deck")
    _feed(digest, "deck", text)
    _feed(digest, "spiceinit", SPICEINIT)
    _feed(digest, "ngspice", ngspice_version())
    _feed(digest, "kit", kit.version_record)
    for name, content in sorted((extra_files or {}).items()):
        _feed(digest, "extra", f"{name}\n{content}")

    # Nested includes too, since ngspice reads those relative to the including file
    seen = set()
    pending = list(files)
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        content = path.read_bytes().decode(errors="replace")
        nested_text, nested = _key_text(content, path.parent, kit, str(path))
        _feed(digest, "include", nested_text)
        pending += nested
    return digest.hexdigest()


# Results

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise SpiceError(f"{path}:1: no header of vector names")

    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise SpiceError(f"{path}:1: header holds the number {name}, so wr_vecnames was not set")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpiceError(f"{path}:1: vector {repeated[0]} appears twice in the header")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != len(names):
            raise SpiceError(f"{path}:{number}: {len(cells)} values for {len(names)} vectors")
        row = []
        for cell in cells:
            try:
                value = float(cell)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"{path}:{number}: {cell!r} is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise SpiceError(f"{path}: no data rows")

    columns = np.array(rows).T
    return {name: columns[index] for index, name in enumerate(names)}


@dataclass(frozen=True)
class Run:
    folder: Path
    key: str
    cached: bool
    cpu_seconds: float
    log_text: str

    def path(self, name):
        path = self.folder / name
        if not path.is_file():
            raise SpiceError(f"{path}: missing")
        return path

    def table(self, name):
        return read_table(self.path(name))


# Runs

_ERROR_STARTS = ("Error", "ERROR", "error:")
# ngspice only warns for a dropped instance line or a missing vector, and the run
# exits 0, so these count as errors too
_ERROR_PARTS = ("simulation(s) aborted", "Timestep too small", "doAnalyses", "no such vector",
                "fatal", "instance line, ignored", "is not available or has zero length")
_counter = itertools.count()
_ledger_lock = threading.Lock()


def _error_lines(log_text):
    found = []
    for line in log_text.splitlines():
        stripped = line.strip()
        if stripped.startswith(_ERROR_STARTS) or any(part in stripped for part in _ERROR_PARTS):
            found.append(stripped)
    return found


def _plain_name(kind, name):
    if not name or name in (".", "..") or "/" in name or "\0" in name:
        raise SpiceError(f"{kind} {name!r} is not a plain file name")
    return name


def _fresh_folder(run_root, name):
    while True:
        folder = run_root / f"{name}.{os.getpid()}.{next(_counter)}"
        try:
            folder.mkdir(parents=True)
            return folder
        except FileExistsError:
            continue


def _missing_outputs(folder, outputs):
    return [output for output in outputs
            if not (folder / output).is_file() or (folder / output).stat().st_size == 0]


def _record(root, name, key, cached, cpu_seconds, wall_seconds, failed):
    entry = {"name": name, "key": key, "cached": cached, "cpu_seconds": cpu_seconds,
             "wall_seconds": wall_seconds, "failed": failed}
    path = Path(root) / "run" / LEDGER
    with _ledger_lock:
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("a") as handle:
            handle.write(json.dumps(entry) + "\n")


def record_work(root, name, cpu_seconds, wall_seconds):
    """A ledger entry for work that is not an ngspice run, such as a fit."""
    _record(root, name, "-", False, cpu_seconds, wall_seconds, False)


def read_ledger(root):
    path = Path(root) / "run" / LEDGER
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            entry = None
        if not isinstance(entry, dict):
            raise SpiceError(f"{path}:{number}: not a JSON object")
        entries.append(entry)
    return entries


def _simulate(executable, folder):
    with (folder / LOG).open("wb") as log:
        try:
            process = subprocess.Popen([executable, "-b", DECK], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=log,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpiceError(f"{executable}: cannot start ({error})") from None
        # Reap the child ourselves, because the usage of this one process is wanted
        # and the children's total of the whole process mixes in the other workers
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck_text, name, kit, outputs, root="build", extra_files=None):
    start = time.monotonic()
    root = Path(root)
    _plain_name("deck name", name)
    extra_files = dict(extra_files or {})
    for file_name in list(extra_files) + list(outputs):
        if _plain_name("file", file_name) in _RESERVED:
            raise SpiceError(f"deck {name}: file name {file_name} is reserved")

    # Stage the deck
    folder = _fresh_folder(root / "run", name)
    (folder / DECK).write_text(deck_text)
    for file_name, text in extra_files.items():
        (folder / file_name).write_text(text)
    try:
        key = cache_key(deck_text, folder, kit, extra_files)
        executable = _executable()
    except SpiceError as error:
        shutil.rmtree(folder)
        raise SpiceError(f"deck {name}: {error}") from None
    entry = root / "cache" / key

    # Cache hit
    if (entry / DONE).is_file():
        shutil.rmtree(folder)
        missing = _missing_outputs(entry, outputs)
        if missing:
            raise SpiceError(f"deck {name}: cache entry {entry} lacks {', '.join(missing)}")
        _record(root, name, key, True, 0.0, time.monotonic() - start, False)
        return Run(entry, key, True, 0.0, (entry / LOG).read_text(errors="replace"))

    # Simulate and judge the log
    (folder / ".spiceinit").write_text(SPICEINIT)
    code, cpu_seconds = _simulate(executable, folder)
    log_text = (folder / LOG).read_text(errors="replace")
    problems = []
    if code != 0:
        problems.append(f"ngspice exit code {code}")
    problems += _error_lines(log_text)
    missing = _missing_outputs(folder, outputs)
    if missing:
        problems.append(f"missing or empty output {', '.join(missing)}")
    if problems:
        _record(root, name, key, False, cpu_seconds, time.monotonic() - start, True)
        tail = "\n".join(log_text.splitlines()[-LOG_TAIL:])
        raise SpiceError(f"deck {name} failed in {folder}: {problems[0]}\n"
                         f"last {LOG_TAIL} lines of {LOG}:\n{tail}")

    # Publish
    (folder / DONE).write_text(key + "\n")
    entry.parent.mkdir(parents=True, exist_ok=True)
    try:
        folder.rename(entry)
    except OSError:
        if not (entry / DONE).is_file():
            raise SpiceError(f"deck {name}: {entry} exists without a {DONE} marker") from None
        shutil.rmtree(folder)
    _record(root, name, key, False, cpu_seconds, time.monotonic() - start, False)
    return Run(entry, key, False, cpu_seconds, log_text)


def run_here(deck_text, folder, outputs, name, root="build", extra_files=None):
    """Run a deck once in a given folder, with no cache: the benches that signoff starts."""
    start = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _plain_name("deck name", name)
    for file_name in list(extra_files or {}) + list(outputs):
        if _plain_name("file", file_name) in _RESERVED:
            raise SpiceError(f"deck {name}: file name {file_name} is reserved")
        (folder / file_name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck_text)
    for file_name, text in (extra_files or {}).items():
        (folder / file_name).write_text(text)
    included_files(deck_text, folder)
    (folder / ".spiceinit").write_text(SPICEINIT)

    code, cpu_seconds = _simulate(_executable(), folder)
    log_text = (folder / LOG).read_text(errors="replace")
    problems = ([f"ngspice exit code {code}"] if code != 0 else []) + _error_lines(log_text)
    missing = _missing_outputs(folder, outputs)
    if missing:
        problems.append(f"missing or empty output {', '.join(missing)}")
    _record(Path(root), name, "-", False, cpu_seconds, time.monotonic() - start, bool(problems))
    if problems:
        tail = "\n".join(log_text.splitlines()[-LOG_TAIL:])
        raise SpiceError(f"deck {name} failed in {folder}: {problems[0]}\n"
                         f"last {LOG_TAIL} lines of {LOG}:\n{tail}")
    return Run(folder, "-", False, cpu_seconds, log_text)


# Worker pool

def jobs():
    text = os.environ.get("WAVESTC_JOBS")
    if text is None:
        return len(os.sched_getaffinity(0))
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise SpiceError(f"WAVESTC_JOBS={text!r} is not a positive integer")
    return int(text)


def pool_map(function, items, workers=None):
    items = list(items)
    if workers is None:
        workers = jobs()
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SpiceError(f"workers={workers!r} is not a positive integer")
    if not items:
        return []

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, len(items))) as pool:
        futures = [pool.submit(function, item) for item in items]
    for future in futures:
        if future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]
