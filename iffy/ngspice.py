# ------------------------------------------------------------------------------
#  ngspice.py    batch ngspice runs and the worker pool
# ------------------------------------------------------------------------------

import ctypes.util
import dataclasses
import functools
import numbers
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iffy import kit, raw

# ngspice exits 0 after most of these, and goes on with the wrong circuit or
# with the previous point's parameters.
FAILURE_LINES = re.compile(r"timestep too small|aborted|^\s*error\b|\berror:|no such command|"
                           r"is not a valid|ignored!|could not find|unknown (subckt|model|parameter)",
                           re.IGNORECASE | re.MULTILINE)


SHOWN = ("slew", "load", "state", "tree")
QUITS = re.compile(r"^\s*quit\b", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclass
class Point:
    """One point of a deck: runs transients of stop seconds each, read as one record."""
    name:   str
    stop:   float | None
    params: dict = field(default_factory=dict)
    runs:   int = 1

    @property
    def raws(self):
        if self.runs == 1:
            return [f"{self.name}.raw"]
        return [f"{self.name}_run{index}.raw" for index in range(self.runs)]


def workers():
    return int(os.environ.get("IFFY_WORKERS", len(os.sched_getaffinity(0))))


def spiceinit():
    # One thread a run, so a pool of runs shares the cores evenly.
    return kit.model_init().read_text() + "set num_threads=1\n"


# ngspice spends much of its time in malloc, and jemalloc's is quicker: the
# arc of inv_1 at tt took 55.4 s with it and 60.5 s without, one worker each
# with the corner's model section inline (iffy.kit.model_section), and a load
# through the kit's .lib line took 5.5 s with it and 10.3 s without
# (2026-12-21). The three-corner build with jemalloc wrote Liberty files and
# driver tables equal byte for byte to those committed from builds without it.
ALLOCATOR = "jemalloc"


@functools.cache
def allocator():
    """The shared library that every ngspice run preloads for its malloc."""
    found = ctypes.util.find_library(ALLOCATOR)
    if not found:
        raise SimulationError(f"lib{ALLOCATOR} not found: install Debian's package libjemalloc2")
    return found


def environment():
    preload = " ".join(filter(None, [allocator(), os.environ.get("LD_PRELOAD", "")]))
    return dict(os.environ, OMP_NUM_THREADS="1", LD_PRELOAD=preload)


def prepare(deck_text, run_dir):
    """A fresh run folder holding the deck and its .spiceinit; the deck's path."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    (run_dir / ".spiceinit").write_text(spiceinit())
    return deck


def check_log(deck, text):
    failure = FAILURE_LINES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise SimulationError(f"{deck}: ngspice log says {line.strip()!r}")


def collect(deck, raws):
    """Paths of the raw files, each read far enough to know it reaches its stop time."""
    # An operating point has no time axis and comes with stop None.
    paths = []
    for name, stop in raws:
        path = deck.parent / name
        try:
            traces = raw.read(path, [] if stop is None else ["time"])
        except raw.RawError as error:
            raise SimulationError(f"{deck}: {error}") from error
        if stop is not None and traces["time"][-1] < stop * (1.0 - 1e-6):
            raise SimulationError(f"{deck}: {name} ends at {traces['time'][-1]:.4g} s, "
                                  f"before its stop time {stop:.4g} s")
        paths.append(path)
    return paths


def run(deck_text, run_dir, raws):
    """Run one deck in batch mode; raws pairs each raw file name with its stop time."""
    deck = prepare(deck_text, run_dir)
    with open(deck.parent / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment())
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}")
    check_log(deck, (deck.parent / "ngspice.log").read_text(errors="replace"))
    return collect(deck, raws)


# ------------------------------------------------------------------------------
#  Sessions
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, holding its circuit and models between batches.

    Loading the combined sky130 library takes most of a small run's time, so an
    arc or a search keeps one session for all its rounds. Each batch of commands
    ends with an echoed mark, and the output up to the mark is that batch's log.
    """

    def __init__(self, deck_text, run_dir):
        if QUITS.search(deck_text):
            raise SimulationError(f"{run_dir}: a session deck must not quit in its control block")
        self.deck = prepare(deck_text, run_dir)
        self.log = open(self.deck.parent / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env=environment(), text=True,
                                        errors="replace", bufsize=1)
        self.batches = 0
        try:
            self.batch(["set noaskquit"])
        except SimulationError:
            self.close()
            raise

    def batch(self, commands):
        """Send commands and wait for their mark; the batch's output."""
        self.batches += 1
        mark = f"@@ batch {self.batches} done @@"
        text = "\n".join([*commands, f"echo {mark}"]) + "\n"
        broken = []

        # ngspice answers while it reads, so a batch longer than the pipe would
        # block both sides if it were written before the answers are read. The
        # commands therefore go in from a thread of their own.
        def send():
            try:
                self.process.stdin.write(text)
                self.process.stdin.flush()
            except BrokenPipeError:
                broken.append(True)

        writer = threading.Thread(target=send, daemon=True)
        writer.start()
        lines = []
        for line in iter(self.process.stdout.readline, ""):
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            code = self.process.wait()
            writer.join()
            raise SimulationError(f"{self.deck}: ngspice exited with {code} in batch {self.batches}")
        writer.join()
        if broken:
            raise SimulationError(f"{self.deck}: ngspice exited before batch {self.batches}")
        self.log.flush()
        text = "".join(lines)
        check_log(self.deck, text)
        return text

    def run(self, commands, raws):
        for name, _ in raws:
            (self.deck.parent / name).unlink(missing_ok=True)
        self.batch(commands)
        return collect(self.deck, raws)

    def run_points(self, commands, points, reduce, keep=False):
        paths = self.run(commands, [(name, point.stop) for point in points for name in point.raws])
        return reduce_points(self.deck, points, paths, reduce, keep)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
        self.process.stdout.close()
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        code = self.close()
        if kind is None and code != 0:
            raise SimulationError(f"{self.deck}: ngspice exited with {code}")


def thread_map(function, jobs):
    """Apply function to each job's arguments in threads, for work that waits on ngspice."""
    jobs = list(jobs)
    if len(jobs) <= 1:
        return [function(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=len(jobs)) as executor:
        futures = [executor.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]


def not_finite(value, key=""):
    """Key and value of the first number in a row that is not finite, or None."""
    if isinstance(value, dict):
        items = ((f"{key}.{name}" if key else str(name), item) for name, item in value.items())
    elif dataclasses.is_dataclass(value) and not isinstance(value, type):
        items = ((f"{key}.{entry.name}" if key else entry.name, getattr(value, entry.name))
                 for entry in dataclasses.fields(value))
    elif isinstance(value, (list, tuple)):
        items = ((f"{key or 'row'}[{index}]", item) for index, item in enumerate(value))
    elif isinstance(value, np.ndarray) and value.dtype.kind in "biufc":
        flat = value.ravel()
        bad = np.flatnonzero(~np.isfinite(flat))
        return (f"{key or 'row'}[{int(bad[0])}]", flat[bad[0]]) if bad.size else None
    elif isinstance(value, numbers.Number) and not np.isfinite(value):
        return key or "row", value
    else:
        return None
    for name, item in items:
        found = not_finite(item, name)
        if found:
            return found
    return None


def reduce_points(deck, points, paths, reduce, keep):
    """Each point's raw files, joined into one record and reduced to a row."""
    if len(paths) != sum(point.runs for point in points):
        raise SimulationError(f"{deck}: {len(paths)} raw files for {sum(point.runs for point in points)} runs")
    rows, paths = [], list(paths)
    for point in points:
        files, paths = paths[:point.runs], paths[point.runs:]
        where = {key: value for key, value in point.params.items() if key in SHOWN}
        try:
            records = [raw.read(path) for path in files]
            row = reduce(point, records[0] if len(records) == 1 else raw.join(records))
        except Exception as error:
            raise SimulationError(f"{deck}: point {point.name} {where}: {error}") from error

        # no row goes on with a NaN or an infinity in it
        bad = not_finite(row)
        if bad:
            raise SimulationError(f"{deck}: point {point.name} {where}: {bad[0]} is {bad[1]}, not finite")
        rows.append(row)
        if not keep:
            for path in files:
                path.unlink()
    return rows


def run_points(deck_text, run_dir, points, reduce, keep=False):
    """Run a many-point deck and reduce each raw file to a row, deleting it."""
    paths = run(deck_text, run_dir, [(name, point.stop) for point in points for name in point.raws])
    return reduce_points(Path(run_dir) / "deck.sp", points, paths, reduce, keep)


def pool_map(function, jobs, count=None):
    """Apply function to each job's arguments, one run folder a worker."""
    jobs = list(jobs)
    count = min(count or workers(), len(jobs)) or 1
    if count == 1:
        return [function(*job) for job in jobs]
    with ProcessPoolExecutor(max_workers=count) as executor:
        futures = [executor.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]
