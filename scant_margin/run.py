"""ngspice runs and their cache."""
from __future__ import annotations

import atexit
import contextlib
import contextvars
import functools
import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, measure
from .errors import RunError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUNS = BUILD / "runs"
CACHE = BUILD / "cache"
FAILED = RUNS / "failed"
_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)
# Lines of ngspice output that mean the run is void. A stop by 'stop when' is not one of them, nor is
# "singular matrix": ngspice warns so during gmin stepping that then completes.
# A deck names its convergence aid on a line of its own
_AID_LINE = re.compile(r"^\* convergence aid: (.+)$", re.MULTILINE)
_FATAL = re.compile(r"(^error\b(?!: measure)|simulation interrupted due to error|timestep too small|"
                    r"no such (?:vector|device)|could not find|unknown subckt|"
                    r"incomplete or empty netlist)", re.IGNORECASE | re.MULTILINE)


# Jobs asked for, ngspice runs made (cache misses) and their summed wall seconds, for reports/runs.md.
STATS = {"jobs": 0, "simulated": 0, "seconds": 0.0}
_STATS_LOCK = threading.Lock()


@dataclass(frozen=True)
class Job:
    """One ngspice run: a deck made from a template, and the measures it must print."""

    deck: str  # template name, for messages
    text: str
    measures: tuple
    optional: tuple = ()  # measures read only where they triggered (clock-to-Q of a capture probe)
    files: tuple = ()  # files the deck writes in its run folder, returned as "file:NAME" text


def spiceinit_text() -> str:
    osdi = kit.kit_path("osdi")
    return ("* scant-margin run folder: one ngspice thread a run, the kit's BSIM-CMG as OSDI\n"
            "set num_threads=1\n"
            f"osdi {osdi}\n")


@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise RunError(f"E301 ngspice cannot be started: {exc}") from exc
    match = re.search(r"ngspice-\S+", out)
    if not match:
        raise RunError(f"E302 'ngspice -v' printed no version: {out[:200]!r}")
    return match.group(0)


@functools.lru_cache(maxsize=None)
def _file_hash(path: str, mtime_ns: int, ctime_ns: int, size: int, inode: int) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def file_hash(path: Path) -> str:
    try:
        st = path.stat()
    except OSError as exc:
        raise RunError(f"E303 included file {path} is missing") from exc
    # Key the memo on ctime too: it moves on every write and cannot be set back, so a rewritten file is
    # hashed again
    return _file_hash(str(path), st.st_mtime_ns, st.st_ctime_ns, st.st_size, st.st_ino)


def includes(text: str) -> list[Path]:
    return [Path(p) for p in _INCLUDE.findall(text)]


def cache_key(job: Job) -> str:
    """The deck text (project root written as $ROOT), the content of every file it includes, the run
    folder's .spiceinit, the OSDI model and the ngspice version: a patched netlist, deck or model never
    reads a stale result."""
    init = spiceinit_text()
    digest = hashlib.sha256()
    digest.update(job.text.replace(str(ROOT), "$ROOT").encode())
    for path in includes(job.text):
        digest.update(file_hash(path).encode())
    digest.update(init.replace(str(ROOT), "$ROOT").encode())
    digest.update(file_hash(kit.kit_path("osdi")).encode())
    digest.update(ngspice_version().encode())
    digest.update(",".join(job.measures).encode())
    digest.update(("optional:" + ",".join(job.optional)).encode())
    if job.files:
        digest.update(("files:" + ",".join(job.files)).encode())
    return digest.hexdigest()


def _valid(result, job: Job) -> bool:
    if not isinstance(result, dict):
        return False
    if any(not isinstance(result.get(f"file:{name}"), str) for name in job.files):
        return False
    for name in list(job.measures) + [n for n in job.optional if n in result]:
        value = result.get(name)
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            return False
    return True


def _cache_path(key: str) -> Path:
    return CACHE / key[:2] / f"{key}.json"


def _run_in(folder: Path, job: Job, key: str) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / "deck.sp"
    deck.write_text(job.text)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    except subprocess.TimeoutExpired as exc:
        raise RunError(_fail(folder, job, key, "ngspice ran past 600 s")) from exc
    output = proc.stdout + proc.stderr
    (folder / "ngspice.out").write_text(output)
    fatal = _FATAL.search(output)
    if proc.returncode != 0 or fatal:
        why = output[fatal.start():].splitlines()[0].strip() if fatal else f"exit code {proc.returncode}"
        raise RunError(_fail(folder, job, key, f"ngspice failed ({why})"))
    try:
        result = measure.read_measures(output, job.measures, job.optional)
    except measure.MeasureError as exc:
        raise measure.MeasureError(_fail(folder, job, key, str(exc))) from exc

    # Read the files the deck wrote, and remove them so the next run cannot read them
    for name in job.files:
        path = folder / name
        try:
            result[f"file:{name}"] = path.read_text()
        except OSError as exc:
            raise RunError(_fail(folder, job, key, f"ngspice wrote no file {name}")) from exc
        path.unlink()
    return result


def _fail(folder: Path, job: Job, key: str, why: str) -> str:
    """Keep the failed deck and its output, and say where they are."""
    keep = FAILED / key[:16]
    keep.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "ngspice.out", ".spiceinit"):
        if (folder / name).exists():
            shutil.copy(folder / name, keep / name)
    return f"E304 {why}: deck '{job.deck}' in run folder {folder}, kept in {keep}"


_KEY_LOCKS: dict = {}


def _key_lock(key: str) -> threading.Lock:
    """One lock a cache key: two searches that need the same run (a shared relaxed run) make it once."""
    with _STATS_LOCK:
        return _KEY_LOCKS.setdefault(key, threading.Lock())


def run_one(job: Job, folder: Path) -> dict:
    key = cache_key(job)
    with _key_lock(key):
        return _run_or_read(job, folder, key)


# Runs that ngspice stopped in this process, by cache key: the same deck stops the same way, so it is not
# simulated again (a start state that fails at its first rshunt is asked by every probe of its entry).
# They are never cached on disk: a new process runs them again.
_STOPPED: dict = {}


def _run_or_read(job: Job, folder: Path, key: str) -> dict:
    cached = _cache_path(key)
    with _STATS_LOCK:
        STATS["jobs"] += 1
    if cached.exists():
        try:
            result = json.loads(cached.read_text())
        except json.JSONDecodeError:
            result = None
        if _valid(result, job):
            return result
        # Run again an entry that lacks a measure or holds a non-finite one
    if key in _STOPPED:
        raise RunError(f"{_STOPPED[key]} (stopped the same way earlier in this process, not simulated again)")
    t0 = time.perf_counter()
    try:
        result = _run_in(folder, job, key)
    except RunError as exc:
        _STOPPED[key] = str(exc)
        raise
    with _STATS_LOCK:
        STATS["simulated"] += 1
        STATS["seconds"] += time.perf_counter() - t0
        STATS[f"simulated:{job.deck}"] = STATS.get(f"simulated:{job.deck}", 0) + 1
    cached.parent.mkdir(parents=True, exist_ok=True)
    tmp = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(json.dumps(result))
    tmp.replace(cached)
    return result


def workers() -> int:
    value = os.environ.get("SCANT_WORKERS")
    if value is None:  # the cores this process may run on (taskset), not all the machine's
        return len(os.sched_getaffinity(0)) or 1
    if not value.isdigit() or int(value) < 1:
        raise RunError(f"E305 SCANT_WORKERS='{value}' is not a positive count")
    return int(value)


_POOL: dict = {}
_POOL_LOCK = threading.Lock()


def _folders(runs_dir: Path) -> tuple:
    """The worker folders of a runs directory, as a queue shared by every caller in this process."""
    with _POOL_LOCK:
        if runs_dir not in _POOL:
            free: queue.Queue = queue.Queue()
            count = workers()

            # Give each worker of this process a folder, so two processes never share one
            own = runs_dir / f"p{os.getpid()}"
            for k in range(count):
                free.put(own / f"worker{k}")
            atexit.register(shutil.rmtree, own, True)
            _POOL[runs_dir] = (free, count)
        return _POOL[runs_dir]


_AIDS_USED: contextvars.ContextVar = contextvars.ContextVar("aids_used", default=None)


@contextlib.contextmanager
def recording_aids():
    """Collect the convergence aid of every run that finishes in this context (and in `carried`
    threads started from it): the set of aid names yielded."""
    used: set = set()
    token = _AIDS_USED.set(used)
    try:
        yield used
    finally:
        _AIDS_USED.reset(token)


def carried(fn):
    """`fn` to run in a pool thread within the calling thread's context: its forced aid and the aids
    it records."""
    context = contextvars.copy_context()
    return lambda *args: context.copy().run(fn, *args)


def aid_names(text: str) -> list[str]:
    """The convergence aids that a deck names."""
    return _AID_LINE.findall(text)


def run_single(job: Job, runs_dir: Path = RUNS) -> dict:
    """One job in the first free worker folder; at most workers() ngspice runs at once."""
    folders, _ = _folders(runs_dir)
    folder = folders.get()
    try:
        result = run_one(job, folder)
    finally:
        folders.put(folder)
    used = _AIDS_USED.get()
    if used is not None:
        used.update(aid_names(job.text))
    return result


def run_jobs(jobs: list[Job], n_workers: int | None = None, runs_dir: Path = RUNS) -> list[dict]:
    """Run every job (or read it from the cache); results in job order. The first failure stops."""
    _, n = _folders(runs_dir)
    n = min(n_workers or n, max(1, len(jobs)))
    with ThreadPoolExecutor(max_workers=n) as pool:
        futures = [pool.submit(carried(run_single), job, runs_dir) for job in jobs]
        try:
            return [f.result() for f in futures]
        except Exception:
            for f in futures:
                f.cancel()
            raise
