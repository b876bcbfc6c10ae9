"""ngspice jobs, their cache and the process pool."""

import dataclasses
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from tqdm import tqdm

from reflop.errors import ReflopError
from reflop.files import write_atomic

RESULT_TAG = "@reflop"
GMIN_STEPS = (None, 50, 200)    # first run, then two retries
# a transient that stops on "timestep too small" is run again at half its step, then with gear as well
FALLBACKS = ("half step", "gear")
LOST_RERUNS = 2
INCLUDE = re.compile(r'^[ \t]*\.include[ \t]+"?([^\s"]+)', re.IGNORECASE | re.MULTILINE)
LIBRARY = re.compile(r'^[ \t]*\.lib[ \t]+"?([^\s"]+)"?[ \t]+\w', re.IGNORECASE | re.MULTILINE)
LOG_TAIL_LINES = 30
# the kit's ngspice settings for sky130, which signoff's decks use as well
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class JobError(ReflopError):
    """A job failed; the message holds the reason."""

    cpu_seconds = 0.0


class DeckFailure(JobError):
    """ngspice ran to its end and the deck failed; only this failure is cached."""


class NgspiceError(DeckFailure):
    """ngspice printed an error, often solver trouble that tighter gmin stepping cures."""


class ResultError(DeckFailure):
    """A value the deck should echo is missing, unparsed or not finite; a retry would not help."""


class LostRunError(JobError):
    """The run says nothing about the deck: it is run again, and never cached."""


class KilledError(LostRunError):
    """ngspice ended by a signal."""

    def __init__(self, number):
        super().__init__(f"ngspice was killed by signal {number}")
        self.number = number


class ResourceError(LostRunError):
    """ngspice, or the launch of it, ran short of memory, disk or another resource of the machine."""


# ngspice's own messages when an allocation fails, and the system's for a short resource
RESOURCE_MESSAGES = re.compile(
    r"can't allocate|can't reallocate|out of memory|no memory|memory exhausted|memory allocation error"
    r"|cannot allocate memory|no space left on device|too many open files|resource temporarily unavailable",
    re.IGNORECASE)


@dataclass
class Job:
    name: str
    deck: str
    expect: list = field(default_factory=list)
    kind: str = ""          # deck kind of the tally where it is not that of its run_jobs call
    points: str = ""        # the points the deck runs, named where a fallback is recorded

    def key(self):
        return job_key(self.deck)


@dataclass
class Result:
    name: str
    key: str
    ok: bool
    values: dict
    reason: str = ""
    log_tail: str = ""
    retries: int = 0
    cached: bool = False
    wall_seconds: float = 0.0
    cpu_seconds: float = 0.0        # user plus system time of the ngspice processes
    cacheable: bool = True
    fallback: str = ""              # the one of FALLBACKS that every point of the deck was run with

    def require(self):
        if not self.ok:
            raise JobError(f"{self.name}: {self.reason}")
        return self.values


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        raise JobError(f"ngspice cannot be run: {error}") from error
    match = re.search(r"ngspice-\S+", run.stdout + run.stderr)
    if not match:
        raise JobError("ngspice -v printed no version")
    return match.group(0)


def included_names(text):
    """Files named by .include and by .lib FILE SECTION; a lone .lib NAME opens a section."""
    return INCLUDE.findall(text) + LIBRARY.findall(text)


def _included_files(path, seen):
    path = Path(path).resolve()
    if path in seen:
        return
    if not path.is_file():
        raise JobError(f"included file not found: {path}")
    seen[path] = None
    text = path.read_text(errors="replace")
    for name in included_names(text):
        _included_files(path.parent / name, seen)


def included_files(path):
    """The file and every file it includes, in the order ngspice reads them."""
    seen = {}
    _included_files(path, seen)
    return list(seen)


def _file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def job_key(deck):
    """SHA-256 of the deck, the text of every file it includes, .spiceinit and the ngspice version."""
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(b"\0")
    digest.update(SPICEINIT.encode())
    digest.update(b"\0")
    digest.update(deck.encode())
    seen = {}
    for name in included_names(deck):
        _included_files(name, seen)
    for path in seen:
        digest.update(str(path).encode())
        digest.update(_file_digest(path).encode())
    return digest.hexdigest()


def parse_results(log, expect):
    """Values that the deck echoed as '@reflop NAME VALUE'; a missing or non-finite one fails."""
    values = {}
    for line in log.splitlines():
        if not line.startswith(RESULT_TAG):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise ResultError(f"unparsed result line: {line.strip()!r}")
        try:
            value = float(parts[2])
        except ValueError:
            raise ResultError(f"unparsed result line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ResultError(f"{parts[1]} is not finite")
        values[parts[1]] = value
    missing = [name for name in expect if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise ResultError(f"{len(missing)} measure(s) missing: {shown}")
    return values


def _with_gmin_steps(deck, steps):
    if steps is None:
        return deck
    lines = deck.splitlines(keepends=True)
    return lines[0] + f".option gminsteps={steps}\n" + "".join(lines[1:])


def _timestep_too_small(error):
    return isinstance(error, NgspiceError) and "timestep too small" in str(error).lower()


def _half_step(deck):
    """The deck with the step and the largest step of every transient halved."""
    lines = []
    for line in deck.splitlines(keepends=True):
        fields = line.split()
        if fields and fields[0] == "tran":
            if len(fields) != 5:
                raise ValueError(f"transient line not understood for a smaller step: {line.strip()!r}")
            step, stop, start, largest = (float(value) for value in fields[1:])
            line = f"tran {step / 2:.4e} {stop:.6e} {start:g} {largest / 2:.4e}\n"
        lines.append(line)
    return "".join(lines)


def fallback_deck(deck, fallback):
    """The deck of a fallback: half the step, then gear integration at half the step."""
    if fallback not in FALLBACKS:
        raise ValueError(f"unknown fallback {fallback!r}")
    halved = _half_step(deck)
    if fallback == "half step":
        return halved
    lines = halved.splitlines(keepends=True)
    return lines[0] + ".option method=gear\n" + "".join(lines[1:])


def _resource_error(log):
    for line in log.splitlines():
        if not line.startswith(RESULT_TAG) and RESOURCE_MESSAGES.search(line):
            return line.strip()
    return ""


def _ngspice_error(log):
    for line in log.splitlines():
        if line.startswith(RESULT_TAG):
            continue
        lowered = line.lower()
        if "error" in lowered or "timestep too small" in lowered or "singular matrix" in lowered:
            return line.strip()
    return ""


def _judge(returncode, log, expect):
    if returncode < 0:
        raise KilledError(-returncode)
    short = _resource_error(log)
    if short:
        raise ResourceError(short)
    error = _ngspice_error(log)
    if error:
        raise NgspiceError(error)
    if returncode != 0:
        raise JobError(f"ngspice exited with {returncode} and no error message")
    return parse_results(log, expect)


def run_deck(deck, folder, expect, max_log_characters=2_000_000):
    """Run one deck in its own folder; returns values, log and the CPU seconds of ngspice, or raises JobError.

    A JobError carries the CPU seconds of the run in cpu_seconds.
    """
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # output goes to files, so that os.wait4 can reap ngspice and read its resource usage
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text(SPICEINIT)
        with open(folder / "deck.out", "w") as out, open(folder / "deck.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=out, stderr=err, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log = ((folder / "deck.out").read_text(errors="replace")
               + (folder / "deck.err").read_text(errors="replace"))
        (folder / "deck.log").write_text(log[-max_log_characters:])
    except OSError as error:
        # a fork or a write that fails for want of memory or disk says nothing about the deck
        lost = ResourceError(f"ngspice could not be run: {error}")
        lost.cpu_seconds = 0.0
        raise lost from error

    cpu_seconds = usage.ru_utime + usage.ru_stime
    try:
        return _judge(process.returncode, log, expect), log, cpu_seconds
    except JobError as error:
        error.cpu_seconds = cpu_seconds
        raise


def _tail(log):
    return "\n".join(log.splitlines()[-LOG_TAIL_LINES:])


def _keep_failed(folder, kept):
    kept.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "deck.log"):
        if (folder / name).exists():
            os.replace(folder / name, kept / name)
    shutil.rmtree(folder, ignore_errors=True)


def execute(job, work):
    """Run a job in the worker's own folder under WORK/runs; keep a failed one in WORK/failed/KEY.

    An ngspice error is retried at tighter gmin stepping, and a run that was killed or ran
    short of a resource is run again with the same deck; a missing or garbled value is final.
    """
    start = time.monotonic()
    key = job.key()
    work = Path(work)
    folder = work / "runs" / f"worker{os.getpid()}"
    kept = work / "failed" / key
    decks = [_with_gmin_steps(job.deck, steps) for steps in GMIN_STEPS]
    fallbacks = list(FALLBACKS)
    fallback = ""
    lost = 0
    cpu_seconds = 0.0
    for attempt in itertools.count():
        try:
            values, log, used = run_deck(decks[0], folder, job.expect)
            cpu_seconds += used
        except JobError as error:
            cpu_seconds += error.cpu_seconds
            if isinstance(error, LostRunError) and lost < LOST_RERUNS:
                lost += 1
                continue
            # gmin stepping does not cure a step that collapses, so such a run takes the fallbacks instead
            if _timestep_too_small(error) and fallbacks:
                fallback = fallbacks.pop(0)
                decks = [fallback_deck(job.deck, fallback)]
                continue
            if isinstance(error, NgspiceError) and len(decks) > 1:
                decks.pop(0)
                continue
            _keep_failed(folder, kept)
            log_path = kept / "deck.log"
            log = log_path.read_text() if log_path.exists() else ""
            reason = str(error) + (f" (after the {fallback} fallback)" if fallback else "")
            return Result(job.name, key, False, {}, reason, _tail(log), attempt, False,
                          time.monotonic() - start, cpu_seconds, cacheable=isinstance(error, DeckFailure),
                          fallback=fallback)

        shutil.rmtree(folder, ignore_errors=True)
        shutil.rmtree(kept, ignore_errors=True)
        return Result(job.name, key, True, values, "", _tail(log), attempt, False,
                      time.monotonic() - start, cpu_seconds, fallback=fallback)


class Cache:
    """Measured values and log tails by job key; never waveforms."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            values = {name: float(value) for name, value in entry["values"].items()}
            if entry["ok"] and not all(math.isfinite(value) for value in values.values()):
                raise ValueError("non-finite value")
            # entries written before the fallbacks existed carry none
            fallback = entry.get("fallback", "")
            if fallback not in ("", *FALLBACKS):
                raise ValueError(f"unknown fallback {fallback!r}")
            return Result(entry["name"], key, bool(entry["ok"]), values, entry["reason"],
                          entry["log_tail"], int(entry["retries"]), True, float(entry["wall_seconds"]),
                          float(entry["cpu_seconds"]), fallback=fallback)
        except (ValueError, KeyError, TypeError, AttributeError):
            # a garbled entry is dropped and the job runs again
            path.unlink()
            return None

    def put(self, result):
        path = self.path(result.key)
        path.parent.mkdir(parents=True, exist_ok=True)
        entry = {
            "name": result.name, "ok": result.ok, "values": result.values,
            "reason": result.reason, "log_tail": result.log_tail,
            "retries": result.retries, "wall_seconds": result.wall_seconds, "cpu_seconds": result.cpu_seconds,
            "fallback": result.fallback,
        }
        write_atomic(path, json.dumps(entry))


# deck kinds, in the order a characterisation runs them
KINDS = {
    "screen": "side-state screens",
    "grid": "grid",
    "refinement": "refinement probes",
    "step_check": "quarter-step check",
    "pins": "pins",
    "leakage": "leakage",
    "energy": "energy",
    "cycle": "whole cycles",
}


@dataclass
class Work:
    """ngspice work of one deck kind: jobs run and read from the cache, transients, CPU and wall seconds.

    CPU seconds are those of the ngspice processes; wall seconds are the time run_jobs spent on the
    kind, which grows when jobs share cores.
    """
    jobs: int = 0
    cached: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    def add(self, other):
        for item in dataclasses.fields(self):
            setattr(self, item.name, getattr(self, item.name) + getattr(other, item.name))


class Tally:
    """ngspice work of run_jobs since the last reset, by deck kind."""

    def __init__(self):
        self.kinds = {}
        self.fallbacks = []

    def of(self, kind):
        if kind not in KINDS:
            raise ValueError(f"unknown deck kind {kind!r}")
        return self.kinds.setdefault(kind, Work())

    def add(self, kind, job, result):
        work = self.of(job.kind or kind)
        if result.fallback:
            self.fallbacks.append({"job": job.name, "points": job.points, "fallback": result.fallback,
                                   "ok": result.ok})
        if result.cached:
            work.cached += 1
            return
        work.jobs += 1
        work.cpu_seconds += result.cpu_seconds
        work.transients += sum(1 for line in job.deck.splitlines() if line.startswith("tran "))

    def total(self):
        whole = Work()
        for work in self.kinds.values():
            whole.add(work)
        return whole

    def stored(self):
        """The tally as stored with a characterisation: totals, each kind in KINDS order, and every job
        that needed a fallback."""
        kinds = {kind: dataclasses.asdict(self.kinds[kind]) for kind in KINDS if kind in self.kinds}
        return dict(dataclasses.asdict(self.total()), kinds=kinds, fallbacks=list(self.fallbacks))


TALLY = Tally()
# jobs at once where a call names none; a sweep's worker processes run one each
LIMIT = None


def workers():
    return LIMIT or len(os.sched_getaffinity(0))


def run_jobs(jobs, work, *, kind, progress=None, jobs_at_once=None):
    """Run jobs through the cache and a process pool; results in the order of the jobs.

    kind is the deck kind that the jobs are tallied under (KINDS).
    """
    started = time.monotonic()
    TALLY.of(kind)
    try:
        return _run_jobs(jobs, work, progress, jobs_at_once, kind)
    finally:
        TALLY.of(kind).wall_seconds += time.monotonic() - started


def _run_jobs(jobs, work, progress, jobs_at_once, kind):
    work = Path(work)
    cache = Cache(work / "cache")
    results = [None] * len(jobs)
    pending = []
    for index, job in enumerate(jobs):
        cached = cache.get(job.key())
        if cached is None or (cached.ok and any(name not in cached.values for name in job.expect)):
            pending.append(index)
            continue
        cached.name = job.name
        results[index] = cached
        TALLY.add(kind, job, cached)
    if not pending:
        return results

    count = jobs_at_once or workers()
    with tqdm(total=len(pending), desc=progress or "ngspice", unit="job",
              disable=None if progress else True, leave=False) as bar:

        def finish(index, result):
            results[index] = result
            TALLY.add(kind, jobs[index], result)
            if result.cacheable:
                cache.put(result)
            bar.update()

        if count == 1 or len(pending) == 1:
            for index in pending:
                finish(index, execute(jobs[index], work))
            return results

        lost = []
        with ProcessPoolExecutor(max_workers=min(count, len(pending))) as pool:
            futures = {index: pool.submit(execute, jobs[index], work) for index in pending}
            for index, future in futures.items():
                try:
                    finish(index, future.result())
                except BrokenProcessPool:
                    lost.append(jobs[index].name)

    if lost:
        shown = ", ".join(lost[:5]) + (" ..." if len(lost) > 5 else "")
        raise JobError(f"a worker process died; {len(lost)} job(s) not run and not cached: {shown}")
    return results
