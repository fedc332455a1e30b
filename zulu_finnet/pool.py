import hashlib
import os
import pickle
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from .paths import BUILD

ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|no such command", re.I)
NGSPICE = "ngspice"
# Errors after which a job's second deck, where it has one, is run once.
RETRIED = ("too small", "singular matrix")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    files: tuple = ()
    outputs: tuple = ()
    name: str = ""
    osdi: tuple = ()
    keep: tuple = ()
    retry: str = ""


class Plot:
    """The vectors of one raw file, kept as one array so that results pickle quickly."""

    def __init__(self, names, values):
        self.names = list(names)
        self.values = values
        self._index = {name: i for i, name in enumerate(self.names)}

    def __getitem__(self, name):
        try:
            return self.values[:, self._index[name.lower()]]
        except KeyError:
            raise SimulationError(f"no vector {name} in the plot") from None

    def columns(self, names):
        """The column of each vector in an array of names, in the array's shape."""
        names = np.asarray(names)
        try:
            found = [self._index[name.lower()] for name in names.ravel().tolist()]
        except KeyError as error:
            raise SimulationError(f"no vector {error.args[0]} in the plot") from None
        return np.array(found, dtype=np.intp).reshape(names.shape)

    def reduced(self, keep):
        """A plot of the kept vectors only, with the lowest and highest node voltage of the others."""
        kept = [name.lower() for name in keep]
        plot = Plot(kept, np.stack([self[name] for name in kept], axis=1))
        nodes = [i for i, name in enumerate(self.names)
                 if name.startswith("v(") and "#" not in name]
        values = self.values[:, nodes].real
        low = np.unravel_index(np.argmin(values), values.shape)[1]
        high = np.unravel_index(np.argmax(values), values.shape)[1]
        plot.extremes = {"low": (float(values[:, low].min()), self.names[nodes[low]]),
                         "high": (float(values[:, high].max()), self.names[nodes[high]])}
        return plot

    def __contains__(self, name):
        return name.lower() in self._index

    def __len__(self):
        return self.values.shape[0]

    def __getstate__(self):
        return {"names": self.names, "values": self.values, "extremes": getattr(self, "extremes", None)}

    def __setstate__(self, state):
        self.__init__(state["names"], state["values"])
        if state.get("extremes") is not None:
            self.extremes = state["extremes"]


@dataclass
class Result:
    key: str
    plots: dict = field(default_factory=dict)
    stdout: str = ""
    retried: bool = False
    seconds: float = 0.0
    cached: bool = False

    def __getitem__(self, name):
        return self.plots[name]


def job_key(job, digests=None):
    """SHA-256 of the deck text and of the name, length and SHA-256 of every file it loads, so that a changed
    byte of any of them gives another key. `digests` holds the files already read by the caller."""
    digests = {} if digests is None else digests
    digest = hashlib.sha256()
    digest.update(b"deck\0" + job.deck.encode() + b"\0")
    for kind, paths in (("file", job.files), ("osdi", job.osdi)):
        for path in paths:
            path = os.fspath(path)
            if path not in digests:
                with open(path, "rb") as handle:
                    data = handle.read()
                digests[path] = (len(data), hashlib.sha256(data).digest())
            length, content = digests[path]
            digest.update(f"{kind}\0{os.path.basename(path)}\0{length}\0".encode())
            digest.update(content)
    for name in job.outputs:
        digest.update(f"output\0{name}\0".encode())
    for name in job.keep:
        digest.update(f"keep\0{name}\0".encode())
    digest.update(b"retry\0" + job.retry.encode())
    return digest.hexdigest()


def job_keys(jobs):
    """job_key of every job, each loaded file read and hashed once for the whole list."""
    digests = {}
    return [job_key(job, digests) for job in jobs]


def workers():
    value = os.environ.get("ZULU_JOBS")
    return int(value) if value else len(os.sched_getaffinity(0))


# RAW FILES
def read_raw(path):
    """Vectors of an ngspice binary raw file with one plot, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: garbled raw header") from error
    if len(names) != count:
        raise SimulationError(f"{path}: header lists {len(names)} of {count} variables")
    complex_data = "complex" in fields.get("flags", "")
    width = 2 if complex_data else 1
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * width * 8
    if len(body) != expected:
        raise SimulationError(f"{path}: {len(body)} data bytes where {expected} were expected (short run)")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: non-finite values")
    return Plot(names, values)


# ONE RUN
def simulate(job, key=None):
    key = key or job_key(job)
    folder = BUILD / "run" / f"{key[:24]}-{os.getpid()}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in (*job.files, *job.osdi):
        target = folder / Path(path).name
        if target.exists():
            raise SimulationError(f"{job.name}: two loaded files named {target.name}")
        target.symlink_to(Path(path).resolve())
    init = ["set num_threads=1"] + [f"osdi {Path(path).name}" for path in job.osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    began = time.perf_counter()
    try:
        stdout = _ngspice(job, job.deck, folder)
        retried = False
    except SimulationError as error:
        # A transient that stalls at a breakpoint, or whose matrix the solver finds singular, is run once
        # more with the job's own second deck.
        if not job.retry or not any(text in str(error).lower() for text in RETRIED):
            raise
        stdout = _ngspice(job, job.retry, folder)
        retried = True
    result = Result(key=key, stdout=stdout, retried=retried, seconds=time.perf_counter() - began)
    for name in job.outputs:
        path = folder / name
        if not path.is_file():
            raise SimulationError(f"{job.name}: no output {name} in {folder}")
        plot = read_raw(path)
        result.plots[name] = plot.reduced(job.keep) if job.keep else plot
    shutil.rmtree(folder)
    return result


def _ngspice(job, deck, folder):
    (folder / "deck.sp").write_text(deck)
    process = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    # The echoed title line is skipped, so that a deck titled with one of the words still runs.
    bad = [line for line in log.splitlines()
           if ERROR_PATTERN.search(line) and not line.startswith("Circuit:")]
    if bad:
        raise SimulationError(f"{job.name}: ngspice reported '{bad[0].strip()}' in {folder}")
    if process.returncode != 0:
        raise SimulationError(f"{job.name}: ngspice exit {process.returncode} in {folder}")
    return process.stdout


# POOL AND CACHE
def stored_path(key):
    """Where the result of the run with job_key `key` is kept."""
    return BUILD / "cache" / "runs" / key[:2] / f"{key}.pickle"


def load_stored(key):
    """The kept result of the run with job_key `key`, or None when there is none. A file that does not
    unpickle into that run's result raises."""
    path = stored_path(key)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        return None
    try:
        result = pickle.loads(data)
    except Exception as error:  # noqa: BLE001 -- any unpickling failure is a garbled file
        raise SimulationError(f"{path}: garbled cached result ({type(error).__name__}: {error})") from error
    if not isinstance(result, Result) or result.key != key:
        raise SimulationError(f"{path}: not the cached result of run {key}")
    result.cached = True
    return result


def _simulate_and_store(key, job, path):
    """One run, kept at `path` (its stored_path, named by the caller's process) when it passes; the file
    appears whole or not at all."""
    result = simulate(job, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f"{path.name}.{os.getpid()}.partial")
    part.write_bytes(pickle.dumps(result, protocol=pickle.HIGHEST_PROTOCOL))
    part.replace(path)
    return result


def run(deck, files=(), outputs=(), name="", osdi=()):
    return run_all([Job(deck, tuple(files), tuple(outputs), name, tuple(osdi))])[0]


def _kept_failure(key, job, path):
    try:
        return _simulate_and_store(key, job, path)
    except SimulationError as error:
        return error


def run_all(jobs, progress=None, group=1, keep_failures=False, keys=None):
    """Run every job through the cache in a pool; results keep the order of jobs. `keys` are the jobs'
    job_key values where the caller has them already. Results already in the cache are read here, and only
    the others go to the pool.

    A failed job raises, or with keep_failures its SimulationError takes its place in the results.
    Nothing is cached for a failed job either way.
    """
    keys = keys or job_keys(jobs)
    results = [load_stored(key) for key in keys]
    fresh = [index for index, result in enumerate(results) if result is None]
    done = len(jobs) - len(fresh)
    if progress and done and (done % group == 0 or done == len(jobs)):
        print(f"{progress} {done}/{len(jobs)}", flush=True)
    call = delayed(_kept_failure if keep_failures else _simulate_and_store)
    if fresh:
        with Parallel(n_jobs=min(workers(), len(fresh)), return_as="generator") as parallel:
            calls = (call(keys[index], jobs[index], stored_path(keys[index])) for index in fresh)
            for index, result in zip(fresh, parallel(calls)):
                results[index] = result
                done += 1
                if progress and (done % group == 0 or done == len(jobs)):
                    print(f"{progress} {done}/{len(jobs)}", flush=True)
    return results


# TASKS AND SHARED ROUNDS
@dataclass
class Batch:
    """The runs a task asks for at once; it is sent back their results in order."""
    jobs: list
    progress: str = None
    group: int = 1
    keep_failures: bool = False


def runs(jobs, progress=None, group=1, keep_failures=False):
    """Inside a task (a generator): yields the jobs and returns their results. Without keep_failures the
    first failed run is raised here; with it, its SimulationError takes its place."""
    results = yield Batch(list(jobs), progress, group, keep_failures)
    if len(results) != len(jobs):
        raise ValueError(f"{len(results)} results for {len(jobs)} runs")
    if not keep_failures:
        for result in results:
            if isinstance(result, Exception):
                raise result
    return results


def drive(task):
    """Runs one task alone: each batch it yields goes to the pool as it comes, and its value is returned."""
    try:
        batch = next(task)
        while True:
            results = run_all(batch.jobs, progress=batch.progress, group=batch.group,
                              keep_failures=batch.keep_failures) if batch.jobs else []
            if batch.progress:
                print(f"{batch.progress}: {describe(results)}", flush=True)
            batch = task.send(results)
    except StopIteration as stop:
        return stop.value


def next_batch(task, results):
    """The task's next batch that holds a run, after sending it `results` (None to start it); an empty batch
    is answered at once. StopIteration carries the task's value when it ends."""
    batch = next(task) if results is None else task.send(results)
    while not batch.jobs:
        batch = task.send([])
    return batch


def gather(tasks):
    """A task that advances several tasks together, each round yielding all their runs as one batch.
    Returns {name: value}; a task that raises ends the gathering with its exception."""
    waiting, values = {}, {}

    def advance(name, task, results):
        try:
            waiting[name] = (task, next_batch(task, results))
        except StopIteration as stop:
            values[name] = stop.value

    for name, task in tasks.items():
        advance(name, task, None)
    while waiting:
        names = list(waiting)
        results = yield Batch([one for name in names for one in waiting[name][1].jobs], keep_failures=True)
        offset = 0
        for name in names:
            task, batch = waiting.pop(name)
            advance(name, task, results[offset:offset + len(batch.jobs)])
            offset += len(batch.jobs)
    return values


class Rounds:
    """Many tasks advanced together: each round hands the pool every run that any task is waiting for, so
    that a task that needs few runs never holds the workers idle. Tasks join with add(), also from the
    `then` callback of a task that ends; a task that raises is recorded as failed with its exception."""

    def __init__(self, label):
        self.label = label
        self.waiting = {}
        self.values, self.errors = {}, {}
        self.callbacks = {}
        self.rounds = 0
        self.fresh_seconds = 0.0
        self.fresh_runs = self.cached_runs = 0
        self.wall = 0.0

    def add(self, name, task, then=None):
        if name in self.waiting or name in self.values or name in self.errors:
            raise ValueError(f"{self.label}: task {name} added twice")
        self.callbacks[name] = then
        self._advance(name, task, None)

    def cancel(self, name, reason):
        """Stops a waiting task; it counts as failed with `reason`."""
        task, _ = self.waiting.pop(name)
        task.close()
        self.errors[name] = reason

    def _advance(self, name, task, results):
        try:
            batch = next_batch(task, results)
        except StopIteration as stop:
            self.values[name] = stop.value
            self._ended(name)
            return
        except Exception as error:  # noqa: BLE001 -- a failed task is named, and the others go on
            self.errors[name] = error
            self._ended(name)
            return
        self.waiting[name] = (task, batch)

    def _ended(self, name):
        then = self.callbacks.pop(name, None)
        if then is not None:
            then(name)

    def run(self):
        """Rounds until no task waits; returns (values, errors) by task name."""
        began = time.perf_counter()
        while self.waiting:
            self.rounds += 1
            names = list(self.waiting)
            unique, order, digests = {}, [], {}
            for name in names:
                keys = []
                for one in self.waiting[name][1].jobs:
                    key = job_key(one, digests)
                    unique.setdefault(key, one)
                    keys.append(key)
                order.append(keys)
            started = time.perf_counter()
            results = run_all(list(unique.values()), keep_failures=True, keys=list(unique))
            by_key = dict(zip(unique, results))
            done = [result for result in results if isinstance(result, Result)]
            fresh = [result.seconds for result in done if not result.cached]
            self.fresh_seconds += sum(fresh)
            self.fresh_runs += len(fresh)
            self.cached_runs += len(done) - len(fresh)
            print(f"{self.label} round {self.rounds}: {len(names)} tasks, {describe(results)}, "
                  f"{time.perf_counter() - started:.0f} s", flush=True)
            for name, keys in zip(names, order):
                # A task that ended earlier in this loop may have cancelled this one.
                if name not in self.waiting:
                    continue
                task, batch = self.waiting.pop(name)
                answer = [by_key[key] for key in keys]
                if batch.progress:
                    print(f"{batch.progress}: {describe(answer)}", flush=True)
                self._advance(name, task, answer)
        self.wall += time.perf_counter() - began
        return self.values, self.errors

    def utilisation(self, count=None):
        """The fresh runs' ngspice seconds over the wall time of the rounds times the workers."""
        count = count or workers()
        return self.fresh_seconds / (self.wall * count) if self.wall > 0 else float("nan")

    def summary(self):
        return (f"{self.label}: {self.rounds} rounds, {self.fresh_runs} runs now and {self.cached_runs} from the "
                f"cache, {self.fresh_seconds:.0f} s in ngspice over {self.wall:.0f} s on {workers()} workers, "
                f"utilisation {100 * self.utilisation():.0f}%")


def describe(results):
    """How many runs came from the cache, and the ngspice seconds of the ones that ran now."""
    done = [result for result in results if isinstance(result, Result)]
    fresh = [result.seconds for result in done if not result.cached]
    failed = len(results) - len(done)
    text = f"{len(results)} runs, {len(done) - len(fresh)} from the cache"
    if fresh:
        text += f", {len(fresh)} run now in {min(fresh):.1f} to {max(fresh):.1f} s each ({sum(fresh):.0f} s in ngspice)"
    if failed:
        text += f", {failed} failed"
    return text
