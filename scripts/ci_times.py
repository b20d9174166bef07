#!/usr/bin/env python3
"""Where a sign-off run's time went: a Markdown table of every bench run that it made, from the
run's own folder (default build/signoff/kniq).

    python3 scripts/ci_times.py [OUT]

Each run of a command bench leaves, in its folder under OUT/spec/BENCH/POINT (and, for the
planted faults' reruns, under OUT/faults/FAULT/run/spec/BENCH/POINT), command.log.cmd, written
as the run starts, and command.log, its output, last written as it ends: the wall time is the
span between the two files' modification times. The CPU time is the `bench_cpu_s = N` line that
each of KNIQ's command benches prints as it ends (model/kniq/benchcpu.py: the bench and every
process it waited for). Each fault's whole rerun (OUT/faults/FAULT/run.log.cmd to run.log) gives
a line of its own. The table is printed on stdout; the README copies it with the run it names.
Exits 1 where the folder holds no run, or a run's files are missing, out of order or garbled.
"""

import pathlib
import re
import sys

CPU = re.compile(r"(?m)^bench_cpu_s = (\S+)\s*$")


class TimesError(RuntimeError):
    """A run folder that cannot be read."""


def span(start_file, end_file):
    """(start, end) in s since the epoch from the two files' modification times."""
    for f in (start_file, end_file):
        if not f.is_file():
            raise TimesError(f"{f} is missing")
    start, end = start_file.stat().st_mtime, end_file.stat().st_mtime
    if end < start:
        raise TimesError(f"{end_file} is older than {start_file}")
    return start, end


def cpu_of(log_text, where):
    """The bench's printed CPU time (s), or None where it printed none; garbled or repeated fails."""
    found = CPU.findall(log_text)
    if not found:
        return None
    if len(found) > 1:
        raise TimesError(f"{where}: {len(found)} bench_cpu_s lines")
    try:
        value = float(found[0])
    except ValueError:
        raise TimesError(f"{where}: bench_cpu_s is {found[0]!r}") from None
    if value < 0:
        raise TimesError(f"{where}: a negative CPU time")
    return value


def runs(out):
    """[(phase, bench, point, wall_s, cpu_s or None)] of every bench run under out, phase "spec"
    or "fault FAULT", sorted; each fault's whole rerun as (phase, "(whole rerun)", "", wall_s, None)."""
    out = pathlib.Path(out)
    rows = []

    def bench_runs(spec_dir, phase):
        for log in sorted(spec_dir.glob("*/*/command.log")):
            point, bench = log.parent.name, log.parent.parent.name
            start, end = span(log.with_name("command.log.cmd"), log)
            rows.append((phase, bench, point, end - start, cpu_of(log.read_text(errors="replace"), log)))

    if (out / "spec").is_dir():
        bench_runs(out / "spec", "spec")
    for fault in sorted(p for p in (out / "faults").glob("*") if p.is_dir()):
        start, end = span(fault / "run.log.cmd", fault / "run.log")
        rows.append((f"fault {fault.name}", "(whole rerun)", "", end - start, None))
        bench_runs(fault / "run" / "spec", f"fault {fault.name}")
    if not rows:
        raise TimesError(f"{out} holds no bench run")
    return rows


def table(rows):
    """The Markdown table of runs()."""
    lines = ["| phase | bench | corner | wall min | CPU min |", "|---|---|---|---|---|"]
    for phase, bench, point, wall, cpu in rows:
        cpu_text = "not printed" if cpu is None else f"{cpu / 60:.1f}"
        if bench == "(whole rerun)":
            cpu_text = ""
        lines.append(f"| {phase} | {bench} | {point} | {wall / 60:.1f} | {cpu_text} |")
    return "\n".join(lines)


def main(argv):
    out = argv[0] if argv else "build/signoff/kniq"
    try:
        print(table(runs(out)))
    except TimesError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
