import ctypes
import hashlib
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PR_SET_PDEATHSIG = 1

DECKS = Path(__file__).resolve().parent.parent / "decks"

# ngspice 45 starts two OpenMP threads for device evaluation unless num_threads says
# otherwise, whatever OMP_NUM_THREADS holds
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

# ngspice keeps going after most of these and still exits 0
FAILURE_PATTERNS = [
    re.compile(p, re.IGNORECASE)
    for p in (
        r"\berror\b",
        r"redefinition",
        r"failed!",
        r"ignored!",
        r"stepping failed",
        r"solution failed",
        r"operating point failed",
        r"timestep too small",
        r"singular matrix",
        r"matrix is singular",
        r"iteration limit",
        r"aborted",
        r"can't find",
        r"could not find",
        r"no such vector",
        r"not available",
        r"\bfatal\b",
        r"^netlist line no\. \d+\b",
    )
]

# decks that load a card of our own must print no warning at all
WARNING_PATTERN = re.compile(r"\bwarning\b", re.IGNORECASE)

# headings of the 'option' listing, whole lines
LISTING_LINES = {"Truncation error correction:", "Iteration limits:"}

REPORTED_LINES = 12
BLOCK_LINES = 8           # a failure line and the lines ngspice prints under it

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
# .lib with one word opens a section; with two it pulls in a file
INCLUDE_LINE = re.compile(r"^\s*\.(?:include\b|inc\b|lib\s+(?=\S+\s+\S))\s*(\S+)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# TEMPLATES

def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {path} is missing")
    return path.read_text()


def render(text, values):
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    if missing:
        raise SpiceError(f"deck template needs {', '.join(sorted(missing))}")
    unused = set(values) - wanted
    if unused:
        raise SpiceError(f"deck template has no place for {', '.join(sorted(unused))}")
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


# CACHE KEY

_version = None
_file_digests = {}


def ngspice_command():
    return os.environ.get("LAVEFF_NGSPICE", "ngspice")


def version_line():
    global _version
    if _version is None:
        exe = ngspice_command()
        if shutil.which(exe) is None:
            raise SpiceError(f"ngspice not found ({exe})")
        out = subprocess.run([exe, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        lines = [l.strip(" *") for l in out.stdout.splitlines() if "ngspice-" in l]
        if out.returncode != 0 or not lines:
            raise SpiceError(f"'{exe} -v' gave no version line")
        _version = lines[0]
    return _version


def model_files(deck_text, base=Path(".")):
    """Every file that the deck pulls in through .include or .lib, recursively."""
    found = []
    pending = [(line, Path(base)) for line in deck_text.splitlines()]
    seen = set()
    while pending:
        line, here = pending.pop(0)
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        path = Path(os.path.expandvars(match.group(1).strip("'\"")))
        if not path.is_absolute():
            path = here / path
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SpiceError(f"model file {path} is missing")
        seen.add(path)
        found.append(path)
        text = path.read_text(errors="replace")
        pending.extend((l, path.parent) for l in text.splitlines())
    return found


def file_digest(path):
    stat = path.stat()
    tag = (str(path), stat.st_size, stat.st_mtime_ns)
    if tag not in _file_digests:
        _file_digests[tag] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[tag]


def cache_key(deck_text, base=Path(".")):
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    digest.update(SPICEINIT.encode())
    digest.update(version_line().encode())
    for path in model_files(deck_text, base):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


# RESULTS

@dataclass
class Table:
    names: list
    data: np.ndarray

    def column(self, name):
        return self.data[:, self.names.index(name)]


@dataclass
class Result:
    tables: dict = field(default_factory=dict)
    measures: dict = field(default_factory=dict)
    key: str = None           # cache key, when a cache was given
    folder: Path = None       # run folder still on disk, until settle()
    cached: bool = False      # served from the cache


@dataclass
class Deck:
    name: str
    text: str
    outputs: dict = field(default_factory=dict)   # file name -> data rows expected (None: a transient)
    measures: tuple = ()
    options: dict = field(default_factory=dict)   # option -> value the listing must show
    strict: bool = False                          # any warning fails (decks with our own cards)


def read_table(path, rows, where):
    if not path.is_file():
        raise SpiceError(f"{where}: result file {path.name} is missing")
    names = None
    data = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            data.append([float(f) for f in fields])
        except ValueError:
            if any(re.fullmatch(NUMBER, f) for f in fields):
                raise SpiceError(f"{where}: {path.name} line {number} is not parsed: {line.strip()}")
            if names is not None and fields != names:
                raise SpiceError(f"{where}: {path.name} line {number} has another header")
            names = fields
            continue
        if names is None or len(data[-1]) != len(names):
            raise SpiceError(f"{where}: {path.name} line {number} does not fit the header")
        if not all(map(math.isfinite, data[-1])):
            raise SpiceError(f"{where}: {path.name} line {number} holds a value that is not finite")
    if names is None:
        raise SpiceError(f"{where}: {path.name} has no header")
    if rows is None:
        # a transient: its length is ngspice's, but a waveform needs two points
        if len(data) < 2:
            raise SpiceError(f"{where}: {path.name} has {len(data)} rows, a waveform needs two")
    elif len(data) != rows:
        raise SpiceError(f"{where}: {path.name} has {len(data)} rows, {rows} expected")
    return Table(names, np.array(data, dtype=float))


def read_measures(log_text, wanted, where):
    values = {}
    for line in log_text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in wanted:
            name = match.group(1).lower()
            if name in values:
                raise SpiceError(f"{where}: measure {name} printed twice")
            values[name] = float(match.group(2))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SpiceError(f"{where}: measure {', '.join(missing)} not printed")
    return values


def failing(line, strict=False):
    line = line.strip()
    if line in LISTING_LINES:
        return False
    patterns = FAILURE_PATTERNS + [WARNING_PATTERN] if strict else FAILURE_PATTERNS
    return any(pattern.search(line) for pattern in patterns)


def failure_blocks(log_text, strict=False):
    """Each failure line joined with the lines below it, up to a blank line or the next failure line."""
    blocks = []
    block = None
    for line in log_text.splitlines():
        line = line.strip()
        if failing(line, strict):
            block = [line]
            blocks.append(block)
        elif not line or block is None or len(block) == BLOCK_LINES:
            block = None
        else:
            block.append(line)

    joined = []
    for block in blocks:
        text = block[0]
        for above, line in zip(block, block[1:]):
            text += (" " if above.endswith(":") else " / ") + line
        joined.append(text)
    return joined


def check_log(log_text, where, strict=False):
    found = []
    for block in failure_blocks(log_text, strict):
        if block not in found:
            found.append(block)
    if found:
        said = " | ".join(found[:REPORTED_LINES])
        if len(found) > REPORTED_LINES:
            said += f" | and {len(found) - REPORTED_LINES} more"
        raise SpiceError(f"{where}: ngspice said: {said}")


# OPTION READBACK

# A misspelled .option is taken silently, so a deck prints the listing of the
# 'option' command after its last analysis (before one it still shows the
# defaults) and echoes front-end variables such as numdgt as "name = value"
# below it. The listing rounds to six digits.
OPTION_BANNER = "Current simulation options"
OPTION_LINE = re.compile(rf"^\s*([A-Za-z]\w*)(?:\s+\([^)]*\))?\s*=\s*({NUMBER})\s*$")
OPTION_TOLERANCE = 1e-5


def printed_options(log_text, where):
    lines = log_text.splitlines()
    starts = [index for index, line in enumerate(lines) if OPTION_BANNER in line]
    if not starts:
        raise SpiceError(f"{where}: no option listing printed")
    values = {}
    for line in lines[starts[-1]:]:
        match = OPTION_LINE.match(line)
        if match:
            values.setdefault(match.group(1).lower(), float(match.group(2)))
    return values


def check_options(log_text, wanted, where):
    """Compare the options that the deck asked for with the last listing ngspice printed."""
    if not wanted:
        return
    printed = printed_options(log_text, where)
    for name, value in wanted.items():
        name, value = name.lower(), float(value)
        if name not in printed:
            raise SpiceError(f"{where}: option {name} not printed")
        if abs(printed[name] - value) > OPTION_TOLERANCE * abs(value):
            raise SpiceError(f"{where}: option {name} is {printed[name]:g}, the deck asked for {value:g}")


# RUN

def _child_setup():
    # ngspice dies with its worker, even on SIGKILL, and gets a process group of its own
    os.setsid()
    try:
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
    except (OSError, AttributeError):
        pass


def run_folder(workdir, deck, key=None):
    """A folder that no other process or deck can share: deck name, deck hash and pid."""
    tag = (key or hashlib.sha256(deck.text.encode()).hexdigest())[:12]
    return Path(workdir) / f"{deck.name}.{tag}.{os.getpid()}"


def run_deck(deck, workdir, cache=None, store=True):
    """Run one deck in its own folder, or take it from the cache.

    With store=False the result is neither cached nor its folder removed: the caller
    checks it further and then calls settle()."""
    key = cache_key(deck.text) if cache is not None else None
    if cache is not None:
        hit = cache.get(key)
        if hit is not None:
            hit.key, hit.cached = key, True
            return hit

    folder = run_folder(workdir, deck, key)
    try:
        if folder.exists():
            # same pid and deck hash: a folder of this process, or of a dead one with our pid
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        deck_path = folder / "deck.sp"
        log_path = folder / "ngspice.log"
        deck_path.write_text(deck.text)
        (folder / ".spiceinit").write_text(SPICEINIT)
    except OSError as exc:
        raise SpiceError(f"run folder {folder}: {exc.strerror or exc}") from None
    where = f"deck {deck_path} (log {log_path})"

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        proc = subprocess.Popen(
            [ngspice_command(), "-b", "deck.sp"],
            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
            text=True, errors="replace", preexec_fn=_child_setup,
        )
        try:
            # ngspice is stopped once the block of its first failure line is read, which
            # names the line and the cause: some failures (a singular matrix with gmin = 0)
            # otherwise leave it stepping gmin for ever. The block ends at a blank line, at
            # the end of output or after BLOCK_LINES lines.
            block = 0
            for line in proc.stdout:
                log.write(line)
                if block and not line.strip():
                    break
                if block or failing(line, deck.strict):
                    block += 1
                    if block == BLOCK_LINES:
                        break
        finally:
            if proc.poll() is None:
                os.killpg(proc.pid, signal.SIGKILL)
            code = proc.wait()
            proc.stdout.close()
    log_text = log_path.read_text(errors="replace")
    check_log(log_text, where, deck.strict)
    if code != 0:
        raise SpiceError(f"{where}: ngspice exited {code}")
    check_options(log_text, deck.options, where)

    result = Result(key=key, folder=folder)
    for name, rows in deck.outputs.items():
        result.tables[name] = read_table(folder / name, rows, where)
    result.measures = read_measures(log_text, [m.lower() for m in deck.measures], where)
    if store:
        settle(result, cache)
    return result


def settle(result, cache=None):
    """Cache a result that passed its checks and remove its run folder."""
    if result.cached:
        return
    if cache is not None:
        try:
            cache.put(result.key, result)
        except SpiceError as exc:
            # the result itself is good, so it is kept; only the next run pays for it
            print(f"{exc}; the result is kept but not cached", file=sys.stderr, flush=True)
    if result.folder is not None:
        shutil.rmtree(result.folder, ignore_errors=True)
        result.folder = None


class Cache:
    """Results by deck hash. An entry counts only with its digest file beside it."""

    def __init__(self, root):
        self.root = Path(root)

    def _paths(self, key):
        return self.root / f"{key}.npz", self.root / f"{key}.sha256"

    def get(self, key):
        data_path, digest_path = self._paths(key)
        if not data_path.exists() and not digest_path.exists():
            return None
        try:
            expected = digest_path.read_text().strip()
            blob = data_path.read_bytes()
            if hashlib.sha256(blob).hexdigest() != expected:
                raise ValueError("digest differs")
            with np.load(data_path, allow_pickle=False) as arrays:
                return _unpack(arrays)
        except Exception as exc:
            # any unreadable entry, a truncated zip with a matching digest too
            print(f"cache: entry {key[:12]} is damaged ({type(exc).__name__}: {exc}), running again")
            data_path.unlink(missing_ok=True)
            digest_path.unlink(missing_ok=True)
            return None

    def put(self, key, result):
        data_path, digest_path = self._paths(key)
        partial = data_path.with_name(f"{key}.{os.getpid()}.partial.npz")
        partial_digest = digest_path.with_name(f"{key}.{os.getpid()}.partial")
        try:
            self.root.mkdir(parents=True, exist_ok=True)
            np.savez(partial, **_pack(result))
            blob = partial.read_bytes()
            partial_digest.write_text(hashlib.sha256(blob).hexdigest() + "\n")
            os.replace(partial, data_path)
            os.replace(partial_digest, digest_path)
        except OSError as exc:
            for leftover in (partial, partial_digest):
                try:
                    leftover.unlink(missing_ok=True)
                except OSError:
                    pass
            raise SpiceError(f"cache {self.root}: cannot write entry {key[:12]}: {exc.strerror or exc}") from None


def _pack(result):
    arrays = {}
    for index, (name, table) in enumerate(result.tables.items()):
        arrays[f"table{index}_file"] = np.array(name)
        arrays[f"table{index}_names"] = np.array(table.names)
        arrays[f"table{index}_data"] = table.data
    arrays["measure_names"] = np.array(list(result.measures), dtype=str)
    arrays["measure_values"] = np.array(list(result.measures.values()), dtype=float)
    return arrays


def _unpack(arrays):
    result = Result()
    index = 0
    while f"table{index}_file" in arrays:
        name = str(arrays[f"table{index}_file"])
        result.tables[name] = Table(
            [str(n) for n in arrays[f"table{index}_names"]], np.array(arrays[f"table{index}_data"])
        )
        index += 1
    names = [str(n) for n in arrays["measure_names"]]
    result.measures = dict(zip(names, arrays["measure_values"].tolist()))
    return result
