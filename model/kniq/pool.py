"""A small bounded pool for the benches' independent simulator runs.

Each run is one single-threaded process (ngspice with num_threads=1, or Icarus); at most `jobs` of
them run at once, their number from the environment variable KNIQ_JOBS (default 3: in the spec
phase of sign-off eight benches run side by side already). Python threads only wait on the
processes. What the pool gives back comes in the order it was asked for (map) or through the
future of each request (submit), never in the order the runs happen to end, so what a bench prints
does not depend on the timing.

A run that fails fails its batch: map stops the pool (requests not yet started are refused, the
processes it started are ended by their process id) and raises the failure; a bench that receives
it exits non-zero. A stopped pool refuses every later run.

Slots are handed out in the order they were asked for, a lower `priority` first, so that a bench
can put the run on its critical path ahead of the others.

A bench's pool (Pool() with no size given) also watches the machine: its first run always starts,
but a second or later one starts only while the machine has a core with nothing runnable on it
(machine_has_room: the kernel's count of runnable tasks, /proc/stat's procs_running, less the one
reading it, below the cores this process may use). In sign-off's spec phase eight benches already
keep eight cores busy, and extra runs there would only take time from the longest chain (one
closed-loop transient a corner); where cores stand idle (the faults' reruns, a bench run alone)
the extra runs fill them. The runs and what the bench prints are the same either way: only when
each run starts changes.
"""

from __future__ import annotations

import dataclasses
import heapq
import itertools
import os
import re
import signal
import subprocess
import tempfile
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, Future, ThreadPoolExecutor, wait

JOBS_VARIABLE = "KNIQ_JOBS"
DEFAULT_JOBS = 3
MAX_JOBS = 32
THREADS = 16          # threads that wait on runs (the runs themselves are bounded by the slots)
ROOM_POLL_S = 1.0     # how often a run held back for want of an idle core looks again


class PoolError(RuntimeError):
    """A pool that cannot be set up, or a run refused because the pool was stopped."""


class Cancelled(PoolError):
    """A run whose ticket was cancelled: refused before it started, or ended while it ran."""


class Ticket:
    """A handle on one run: to cancel it (Pool.cancel) where its result is no longer needed, and
    to wait until its process has started (started: set once it has, or once it was refused)."""

    def __init__(self):
        self.cancelled = False
        self.pid = None
        self.started = threading.Event()


def jobs_from_env(environ=None) -> int:
    """The pool's size from KNIQ_JOBS: a whole number from 1 to MAX_JOBS; unset or empty gives
    DEFAULT_JOBS. Anything else raises PoolError (a typo never runs the bench another way)."""
    environ = os.environ if environ is None else environ
    text = environ.get(JOBS_VARIABLE, "").strip()
    if not text:
        return DEFAULT_JOBS
    try:
        jobs = int(text)
    except ValueError:
        raise PoolError(f"${JOBS_VARIABLE} is {text!r}, not a whole number") from None
    if not 1 <= jobs <= MAX_JOBS:
        raise PoolError(f"${JOBS_VARIABLE} is {jobs}: it must lie between 1 and {MAX_JOBS}")
    return jobs


def runnable_tasks(stat_text) -> int:
    """The kernel's count of runnable tasks from the text of /proc/stat (its procs_running line).
    Raises PoolError where the line is missing or not a whole number."""
    found = re.findall(r"(?m)^procs_running\s+(\S+)\s*$", stat_text)
    if len(found) != 1 or not found[0].isdigit():
        raise PoolError("/proc/stat has no single procs_running line with a count")
    return int(found[0])


def machine_has_room(stat_path="/proc/stat", cores=None) -> bool:
    """Whether a core stands idle now: runnable tasks, less the one asking, below the cores this
    process may use."""
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    with open(stat_path) as stat:
        running = runnable_tasks(stat.read())
    return running - 1 < cores


@dataclasses.dataclass(frozen=True)
class ProcessResult:
    """One finished process: its exit code (negative: ended by that signal), its output, the CPU
    time it used (user + system, from the kernel's accounting of that process alone) and its wall
    time (s)."""
    returncode: int
    stdout: str
    stderr: str
    cpu_s: float
    wall_s: float


class _Slots:
    """A counting gate whose waiters are served by (priority, arrival). With `room` (a callable),
    a slot beyond the first one in use is handed out only while room() is true; a waiter held back
    by it looks again every ROOM_POLL_S."""

    def __init__(self, count, room=None):
        self._count = count
        self._free = count
        self._room = room
        self._cond = threading.Condition()
        self._queue = []
        self._order = itertools.count()

    def _may_start(self):
        if self._free == self._count or self._room is None:
            return True
        return bool(self._room())

    def acquire(self, priority=0):
        with self._cond:
            ticket = (priority, next(self._order))
            heapq.heappush(self._queue, ticket)
            while not (self._free > 0 and self._queue[0] == ticket and self._may_start()):
                self._cond.wait(ROOM_POLL_S if self._free > 0 and self._queue[0] == ticket else None)
            heapq.heappop(self._queue)
            self._free -= 1
            self._cond.notify_all()

    def release(self):
        with self._cond:
            self._free += 1
            self._cond.notify_all()


class Pool:
    """At most `jobs` processes at once (default: jobs_from_env(), and then a run beyond the first
    starts only while machine_has_room(); `room` gives another such test, or None for none). Use as
    a context manager: on leaving it through an exception the pool is stopped; it always waits for
    its threads."""

    def __init__(self, jobs=None, room=None):
        if jobs is None:
            jobs = jobs_from_env()
            room = machine_has_room if room is None else room
        if not isinstance(jobs, int) or isinstance(jobs, bool) or not 1 <= jobs <= MAX_JOBS:
            raise PoolError(f"a pool of {jobs!r} jobs: it must be a whole number from 1 to {MAX_JOBS}")
        self.jobs = jobs
        self._slots = _Slots(jobs, room)
        self._lock = threading.Lock()
        self._running = {}            # pid -> Popen, processes started and not yet reaped
        self._stopped = False
        self._executor = ThreadPoolExecutor(max_workers=THREADS, thread_name_prefix="kniq-pool")
        self.cpu_s = 0.0              # CPU time of every process this pool ran
        self.runs = 0                 # processes that ended (normally or not)
        self.peak = 0                 # the most processes that ran at once
        self.cancelled = 0            # processes ended by cancel()

    # ---- processes
    def run(self, args, cwd, priority=0, env=None, ticket=None) -> ProcessResult:
        """Run one process (args: its command line) in cwd once a slot is free; returns its
        ProcessResult whatever its exit code (the caller judges it). Raises PoolError when the
        pool was stopped before the process could start, Cancelled when its ticket was
        cancelled before or while it ran."""
        self._slots.acquire(priority)
        try:
            with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
                with self._lock:
                    if self._stopped:
                        raise PoolError("the pool was stopped (another run failed)")
                    if ticket is not None and ticket.cancelled:
                        raise Cancelled("the run was cancelled before it started")
                    start = time.monotonic()
                    proc = subprocess.Popen(args, cwd=cwd, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                                            env=env)
                    self._running[proc.pid] = proc
                    if ticket is not None:
                        ticket.pid = proc.pid
                        ticket.started.set()
                    self.peak = max(self.peak, len(self._running))
                # wait for the end without reaping: while the process is a zombie its id cannot
                # be reused, so stop() and cancel() never signal another process
                os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)
                with self._lock:
                    del self._running[proc.pid]
                    if ticket is not None:
                        ticket.pid = None
                    _, status, usage = os.wait4(proc.pid, 0)
                    proc.returncode = os.waitstatus_to_exitcode(status)
                    cpu = usage.ru_utime + usage.ru_stime
                    self.cpu_s += cpu
                    self.runs += 1
                    if ticket is not None and ticket.cancelled:
                        self.cancelled += 1
                        raise Cancelled(f"the run was cancelled while it ran (after {cpu:.1f} s of CPU)")
                wall = time.monotonic() - start
                out.seek(0)
                err.seek(0)
                return ProcessResult(proc.returncode, out.read().decode(errors="replace"),
                                     err.read().decode(errors="replace"), cpu, wall)
        finally:
            if ticket is not None:
                ticket.started.set()          # started, or refused: nobody waits for it any longer
            self._slots.release()

    def slot(self, priority=0):
        """A context that holds one slot: for a process started by other code (cocotb's runner)
        that counts against the pool's size. stop() cannot end such a process; a stopped pool
        refuses the slot (PoolError)."""
        pool = self

        class _Held:
            def __enter__(self):
                pool._slots.acquire(priority)
                with pool._lock:
                    stopped = pool._stopped
                if stopped:
                    pool._slots.release()
                    raise PoolError("the pool was stopped (another run failed)")
                return self

            def __exit__(self, *exc):
                pool._slots.release()
                return False
        return _Held()

    # ---- tasks (Python callables that start runs)
    def submit(self, fn, *args, **kwargs) -> Future:
        """fn(*args, **kwargs) on a waiting thread; its Future. Raises PoolError once stopped."""
        with self._lock:
            if self._stopped:
                raise PoolError("the pool was stopped (another run failed)")
        return self._executor.submit(fn, *args, **kwargs)

    def map(self, fn, items):
        """[fn(item) for item in items], side by side, in the items' order. The first call to
        raise stops the pool (the others are refused or ended) and its exception is raised."""
        futures = [self.submit(fn, item) for item in items]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [f for f in futures if f in done and f.exception() is not None]
        if failed:
            first = failed[0]
            self.stop()
            wait(futures)
            raise first.exception()
        return [f.result() for f in futures]

    def cancel(self, ticket):
        """Cancel the run of this ticket: refused if it has not started, ended (SIGTERM to the
        process this pool started for it) if it runs; nothing if it has ended."""
        with self._lock:
            ticket.cancelled = True
            if ticket.pid is not None and ticket.pid in self._running:
                try:
                    os.kill(ticket.pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass

    def stop(self):
        """Refuse every later run and end the processes that are running (SIGTERM, by the id of
        each process this pool started)."""
        with self._lock:
            self._stopped = True
            for pid in list(self._running):
                try:
                    os.kill(pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass

    def stop_on_signals(self, signals=(signal.SIGTERM, signal.SIGINT, signal.SIGHUP)):
        """From now on, such a signal to this process (a time-out that ends the bench) stops the
        pool, which ends the processes it started, and exits with 128 + the signal's number.
        Call from the main thread."""
        def handler(signum, frame):
            self.stop()
            raise SystemExit(128 + signum)
        for sig in signals:
            signal.signal(sig, handler)

    @property
    def stopped(self):
        return self._stopped

    def close(self):
        self._executor.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, tb):
        if kind is not None:
            self.stop()
        self.close()
        return False
