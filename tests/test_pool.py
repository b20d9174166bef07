"""Tests of the benches' bounded run pool (model/kniq/pool.py), with short Python processes in
place of ngspice: order kept whatever ends first, the bound on processes at once, a failed run
that stops the batch, cancelling, CPU against wall time, and the pool's size from $KNIQ_JOBS."""

import sys
import threading
import time

import pytest

from kniq.pool import (DEFAULT_JOBS, MAX_JOBS, Cancelled, Pool, PoolError, Ticket, jobs_from_env,
                        machine_has_room, runnable_tasks)

PY = sys.executable


def sleeper(seconds, code=0, text=""):
    """A process that sleeps, prints text and exits with code."""
    return [PY, "-c", f"import time, sys; time.sleep({seconds}); print({text!r}); sys.exit({code})"]


@pytest.mark.parametrize("value,want", [(None, DEFAULT_JOBS), ("", DEFAULT_JOBS), ("  ", DEFAULT_JOBS), ("1", 1),
                                        ("2", 2), (" 5 ", 5), (str(MAX_JOBS), MAX_JOBS)])
def test_jobs_from_the_environment(value, want):
    env = {} if value is None else {"KNIQ_JOBS": value}
    assert jobs_from_env(env) == want


@pytest.mark.parametrize("value", ["0", "-1", str(MAX_JOBS + 1), "three", "2.5", "3 4"])
def test_a_garbled_pool_size_fails(value):
    with pytest.raises(PoolError):
        jobs_from_env({"KNIQ_JOBS": value})


@pytest.mark.parametrize("jobs", [0, -2, MAX_JOBS + 1, 2.0, "3", True])
def test_a_pool_of_a_wrong_size_is_refused(jobs):
    with pytest.raises(PoolError):
        Pool(jobs)


def test_results_come_in_the_order_asked_not_the_order_ended(tmp_path):
    # the first item sleeps longest: it ends last, yet comes back first
    delays = [0.6, 0.05, 0.3, 0.0]
    with Pool(4) as pool:
        out = pool.map(lambda k: pool.run(sleeper(delays[k], text=f"item {k}"), tmp_path).stdout.strip(),
                       range(len(delays)))
    assert out == [f"item {k}" for k in range(len(delays))]


def test_no_more_processes_at_once_than_the_pool_allows(tmp_path):
    # each process writes when it started and ended (its own clock readings): at no instant do
    # more than 2 overlap, and 2 do
    def one(k):
        note = tmp_path / f"span{k}.txt"
        pool.run([PY, "-c", f"import time; s = time.time(); time.sleep(0.3); "
                  f"open({str(note)!r}, 'w').write(f'{{s}} {{time.time()}}')"], tmp_path)
        return tuple(float(x) for x in note.read_text().split())
    with Pool(2) as pool:
        spans = pool.map(one, range(6))
    assert pool.peak == 2
    assert pool.runs == 6
    events = sorted([(s, 1) for s, _ in spans] + [(e, -1) for _, e in spans], key=lambda x: (x[0], x[1]))
    at_once, most = 0, 0
    for _, step in events:
        at_once += step
        most = max(most, at_once)
    assert most == 2


def test_a_failed_run_stops_the_batch_and_is_raised(tmp_path):
    class Failed(Exception):
        pass

    started = []

    def one(k):
        started.append(k)
        if k == 1:
            done = pool.run(sleeper(0.05, code=3), tmp_path)
            raise Failed(f"run {k} exit {done.returncode}")
        pool.run(sleeper(5.0), tmp_path)
        return k
    t0 = time.monotonic()
    with pytest.raises(Failed, match="run 1 exit 3"):
        with Pool(2) as pool:
            pool.map(one, range(5))
    # the 5 s run that was going was ended, and the items not yet started were refused
    assert time.monotonic() - t0 < 3.0
    assert pool.stopped
    with pytest.raises(PoolError):
        pool.run(sleeper(0.0), tmp_path)


def test_the_exit_code_and_output_of_a_run_are_kept(tmp_path):
    with Pool(1) as pool:
        done = pool.run([PY, "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(7)"],
                        tmp_path)
    assert done.returncode == 7
    assert done.stdout.strip() == "out" and done.stderr.strip() == "err"


def test_cpu_time_is_the_process_own_not_its_wall_time(tmp_path):
    busy = [PY, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass"]
    idle = sleeper(0.4)
    with Pool(2) as pool:
        b, i = pool.map(lambda args: pool.run(args, tmp_path), [busy, idle])
    assert b.cpu_s > 0.3 and b.wall_s >= b.cpu_s * 0.9
    assert i.cpu_s < 0.2 and i.wall_s > 0.35
    assert pool.cpu_s == pytest.approx(b.cpu_s + i.cpu_s)


def test_cancel_ends_a_running_run_and_refuses_one_not_started(tmp_path):
    running, waiting = Ticket(), Ticket()
    with Pool(1) as pool:
        first = pool.submit(pool.run, sleeper(5.0), tmp_path, ticket=running)
        second = pool.submit(pool.run, sleeper(0.0), tmp_path, ticket=waiting)
        while running.pid is None:
            time.sleep(0.01)
        t0 = time.monotonic()
        pool.cancel(waiting)
        pool.cancel(running)
        with pytest.raises(Cancelled):
            first.result()
        with pytest.raises(Cancelled):
            second.result()
        assert time.monotonic() - t0 < 2.0
        # the pool itself goes on
        assert pool.run(sleeper(0.0, text="after"), tmp_path).stdout.strip() == "after"
    assert pool.cancelled == 1


def test_a_lower_priority_number_gets_the_next_slot(tmp_path):
    order = []
    lock = threading.Lock()

    def one(name, priority):
        pool.run(sleeper(0.0), tmp_path, priority=priority)
        with lock:
            order.append(name)
    with Pool(1) as pool:
        blocker = pool.submit(pool.run, sleeper(0.4), tmp_path)
        time.sleep(0.1)                       # the blocker holds the only slot
        late = pool.submit(one, "late", 5)
        time.sleep(0.05)
        early = pool.submit(one, "early", -1)
        time.sleep(0.05)
        middle = pool.submit(one, "middle", 0)
        for f in (blocker, late, early, middle):
            f.result()
    assert order == ["early", "middle", "late"]


def test_a_held_slot_counts_against_the_pool(tmp_path):
    with Pool(1) as pool:
        with pool.slot():
            f = pool.submit(pool.run, sleeper(0.0, text="ran"), tmp_path)
            time.sleep(0.2)
            assert not f.done()             # waits for the slot
        assert f.result().stdout.strip() == "ran"
        pool.stop()
        with pytest.raises(PoolError):
            with pool.slot():
                pass


def test_a_signal_to_the_bench_ends_the_runs_of_its_pool(tmp_path):
    # a bench-like process: a pool of two long runs, each writing its process id; SIGTERM to the
    # bench ends them both and the bench exits with 128 + 15
    import os
    import signal
    import subprocess
    script = tmp_path / "bench.py"
    script.write_text(
        "import sys, time\n"
        f"sys.path.insert(0, {str(__import__('kniq').__path__[0] + '/..')!r})\n"
        "from kniq.pool import Pool\n"
        "pool = Pool(2)\n"
        "pool.stop_on_signals()\n"
        "with pool:\n"
        f"    cmd = [{PY!r}, '-c', 'import os, time, sys; open(sys.argv[1], \"w\").write(str(os.getpid())); time.sleep(60)']\n"
        f"    fs = [pool.submit(pool.run, cmd + [{str(tmp_path)!r} + f'/pid{{k}}'], {str(tmp_path)!r}) for k in range(2)]\n"
        "    [f.result() for f in fs]\n")
    bench = subprocess.Popen([PY, str(script)])
    pids = []
    t0 = time.monotonic()
    while len(pids) < 2 and time.monotonic() - t0 < 30:
        pids = [int(p.read_text()) for p in tmp_path.glob("pid*") if p.read_text()]
        time.sleep(0.05)
    assert len(pids) == 2
    bench.send_signal(signal.SIGTERM)
    assert bench.wait(timeout=30) == 128 + signal.SIGTERM
    for pid in pids:
        try:
            os.kill(pid, 0)
            alive = True
        except ProcessLookupError:
            alive = False
        assert not alive


# ---- the machine's room: a run beyond the first starts only while a core stands idle

STAT = "cpu  1 2 3 4\nctxt 99\nbtime 1\nprocesses 7\nprocs_running {r}\nprocs_blocked 0\n"


@pytest.mark.parametrize("running,cores,room", [(1, 8, True), (8, 8, True), (9, 8, False), (12, 8, False),
                                                (2, 1, False), (1, 1, True)])
def test_the_room_is_the_runnable_tasks_less_the_one_asking_against_the_cores(tmp_path, running, cores, room):
    stat = tmp_path / "stat"
    stat.write_text(STAT.format(r=running))
    assert machine_has_room(stat, cores) is room


def test_the_runnable_count_is_read_from_its_line():
    assert runnable_tasks(STAT.format(r=5)) == 5
    assert runnable_tasks(STAT.format(r=13)) == 13


@pytest.mark.parametrize("text", ["cpu 1 2 3\nprocs_blocked 0\n", STAT.format(r="x"), STAT.format(r="-1"),
                                  STAT.format(r=3) + "procs_running 4\n", ""])
def test_a_stat_without_one_runnable_count_fails(text):
    with pytest.raises(PoolError):
        runnable_tasks(text)


def test_a_missing_stat_file_fails(tmp_path):
    with pytest.raises(OSError):
        machine_has_room(tmp_path / "none", 8)


@pytest.mark.parametrize("room,most", [(lambda: False, 1), (lambda: True, 3)])
def test_runs_beyond_the_first_wait_for_room(tmp_path, room, most):
    # with no room the pool of 3 runs one at a time (the first always starts); with room, 3 at once
    with Pool(3, room=room) as pool:
        pool.map(lambda k: pool.run(sleeper(0.2), tmp_path), range(4))
    assert pool.peak == most
    assert pool.runs == 4


def test_a_held_run_starts_once_room_comes(tmp_path):
    # room comes 0.5 s in: the second run waits until then, then runs beside the first
    t0 = time.monotonic()
    with Pool(2, room=lambda: time.monotonic() - t0 > 0.5) as pool:
        pool.map(lambda k: pool.run(sleeper(2.0 if k == 0 else 0.1), tmp_path), range(2))
    assert pool.peak == 2
    assert time.monotonic() - t0 < 2.8
