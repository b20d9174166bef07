"""The CPU time a command bench used, printed when it ends, for the record of where CI's time goes.

A bench calls report_at_exit() once at its start; when the process ends (normally, by sys.exit
or by a failure) it prints `bench_cpu_s = N` on stderr: the user and system time of the bench
itself and of every process it started and waited for (ngspice, Icarus, the flow's tools), from
the kernel's accounting (getrusage of the process and of its waited-for children). No row reads it;
scripts/ci_times.py gathers it from a sign-off run's logs.
"""

import atexit
import resource
import sys

NAME = "bench_cpu_s"


def cpu_seconds() -> float:
    """User and system time (s) of this process and of its waited-for children so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_at_exit(stream=None):
    """Print `bench_cpu_s = N` on stream (default stderr) when the process ends."""
    def report():
        print(f"{NAME} = {cpu_seconds():.1f}", file=stream or sys.stderr, flush=True)
    atexit.register(report)
