"""Every simulator and tool process of grpadff starts through run(): at most machine.cpus() of them
at once, however the thread pools above them nest, and across every Python process of one checkout
(a slot is a lock file under build/.slots, held with flock while the process runs); each run in a
folder of its own (a folder lock refuses a second run in a busy folder, naming it). A timeout is a
hang guard far above the normal run time, never a verdict."""
import fcntl
import os
import shutil
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from grpadff.machine import cpus
from grpadff.template import BUILD

HANG_GUARD_S = 3600   # no single tool run of the project comes near this (ngspice decks < 2 min, kit DRC < 3 min)
POLL_S = 0.02         # wait between two looks for a free slot (a wait, not a limit)
BUSY = ".grpadff_busy"

LOCK_TRIES = 100      # looks at a run folder's lock before another process is taken to hold it
_held = threading.local()
_gate, _gate_lock = {}, threading.Lock()   # budget -> semaphore: threads of this process beyond the budget wait here


def gate(budget: int) -> threading.BoundedSemaphore:
    """the in-process gate in front of the slot files: at most `budget` threads of this process look for a free
    slot at once; the others block on the semaphore instead of polling the lock files (hundreds of threads
    polling starved the simulators of CPU: measured 2 ngspice runs for 8 slots, the Python process at 200 %)"""
    with _gate_lock:
        return _gate.setdefault(budget, threading.BoundedSemaphore(budget))
_busy, _busy_lock = set(), threading.Lock()


def slot_dir() -> Path:
    return Path(os.environ.get("GRPADFF_SLOTS") or BUILD / ".slots")


def _open(i: int) -> int:
    d = slot_dir()
    d.mkdir(parents=True, exist_ok=True)
    return os.open(d / f"slot{i}", os.O_CREAT | os.O_RDWR, 0o644)


def _try_lock(fd: int) -> bool:
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return True
    except BlockingIOError:
        return False


@contextmanager
def slots(n: int = 1):
    """hold n of the machine's cpus() process slots (0: none, for a driver such as make that starts its
    tools itself); n is capped at the budget. One slot: the first free one. Several: taken in slot order,
    so two holders of several slots never wait on each other (no deadlock)."""
    if n <= 0:
        yield 0
        return
    if getattr(_held, "n", 0):
        raise RuntimeError("grpadff.procs: a tool run started while this thread already holds a process slot "
                           "(a nested run would wait on itself)")
    budget = cpus()
    n = min(n, budget)
    fds = []
    try:
        if n == 1:
            gated = gate(budget)
            gated.acquire()
            try:
                while not fds:
                    for i in range(budget):
                        fd = _open(i)
                        if _try_lock(fd):
                            fds.append(fd)
                            break
                        os.close(fd)
                    else:
                        time.sleep(POLL_S)
            except BaseException:
                gated.release()
                raise
            _held.gate = gated
        else:
            for i in range(n):
                fd = _open(i)
                fds.append(fd)
                fcntl.flock(fd, fcntl.LOCK_EX)
        _held.n = n
        yield n
    finally:
        _held.n = 0
        for fd in fds:
            os.close(fd)   # closing the descriptor releases its lock
        if getattr(_held, "gate", None) is not None:
            _held.gate.release()
            _held.gate = None


@contextmanager
def own_folder(run_dir: Path):
    """the run's folder, held by this run alone: a second run in it is refused, naming the folder. Within
    this process a set of busy folders decides; a flock on the folder's lock file keeps other processes out
    (looked at up to LOCK_TRIES times: a tool just forked by another thread holds a copy of the lock for a
    moment, until it closes its inherited descriptors)"""
    run_dir = Path(run_dir).resolve()
    with _busy_lock:
        if run_dir in _busy:
            raise RuntimeError(f"grpadff: run folder {run_dir} is in use by another run (every run needs a folder of its own)")
        _busy.add(run_dir)
    fd = None
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        fd = os.open(run_dir / BUSY, os.O_CREAT | os.O_RDWR, 0o644)
        for _ in range(LOCK_TRIES):
            if _try_lock(fd):
                break
            time.sleep(POLL_S)
        else:
            raise RuntimeError(f"grpadff: run folder {run_dir} is in use by another process (every run needs a folder of its own)")
        yield run_dir
    finally:
        if fd is not None:
            os.close(fd)
        with _busy_lock:
            _busy.discard(run_dir)


def run(cmd, cwd=None, *, n_slots: int = 1, log: Path = None, env: dict = None, timeout: float = HANG_GUARD_S,
        own: bool = True, drop=()) -> subprocess.CompletedProcess:
    """cmd (a list) in cwd, stdin closed, output captured (and written to log if given), holding n_slots
    process slots; own: cwd is this run's folder alone. PDK=ihp-sg13g2 whatever the caller's environment
    holds (env may set another: a test of a wrong kit); drop: environment variables the process must not see.
    A process that holds slots and starts grpadff tools itself (make flow, a Python step) gets a budget of
    exactly the slots it holds, in a slot folder of its own: its tools never wait on their parent's slots."""
    environment = {k: v for k, v in {**os.environ, "PDK": "ihp-sg13g2", **(env or {})}.items() if k not in drop}
    folder = own_folder(cwd) if (own and cwd is not None) else _nothing()
    with folder, slots(n_slots) as held:
        sub = None
        if held:
            slot_dir().mkdir(parents=True, exist_ok=True)
            sub = tempfile.mkdtemp(prefix="sub", dir=slot_dir())
            environment.update(GRPADFF_JOBS=str(held), GRPADFF_SLOTS=sub)
        try:
            res = _run(cmd, cwd, environment, timeout)
        finally:
            if sub:
                shutil.rmtree(sub, ignore_errors=True)
    if log is not None:
        Path(log).write_text(res.stdout + res.stderr)
    return res


def _run(cmd, cwd, environment, timeout) -> subprocess.CompletedProcess:
    """subprocess.run with the child's own CPU time (user + system, s) as .cpu_s: the process is reaped by
    os.wait4, which reports its resource use; past the hang guard it is killed and the run refused"""
    hung = threading.Event()
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        proc = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdin=subprocess.DEVNULL, stdout=out, stderr=err,
                                env=environment)
        timer = threading.Timer(timeout, lambda: (hung.set(), proc.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        if hung.is_set():
            raise RuntimeError(f"grpadff: {Path(str(cmd[0])).name} ran past the hang guard of {timeout:.0f} s "
                               f"in {cwd or os.getcwd()}: it hung")
        out.seek(0)
        err.seek(0)
        res = subprocess.CompletedProcess(cmd, proc.returncode, out.read().decode(errors="replace"),
                                          err.read().decode(errors="replace"))
    res.cpu_s = usage.ru_utime + usage.ru_stime
    return res


@contextmanager
def _nothing():
    yield None
