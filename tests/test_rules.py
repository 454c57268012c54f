"""The verification rules on the project's own sources (grpadff.audit): fixed seeds only, every test
run, every tool process through grpadff.procs; the seed drawn is the template's and a draw repeats;
and the process slots and run folders of grpadff.procs hold."""
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from grpadff import audit, procs, seeds
from grpadff.template import value


def test_the_sources_keep_the_rules():
    assert audit.findings() == []


W = audit.WORDS   # the forbidden names, put together from parts (no source line spells one out)


@pytest.mark.parametrize("line, rule", [
    (f"x = random.{W['entropy']}().sample(flops, 1)", "a draw from an unfixed seed"),
    ("pick = random." + "choice(cells)", "a draw from an unfixed seed"),
    ("rng = Random(time.time())", "a seed from the time or the pid"),
    ("rng = np.random.default_rng(os.getpid())", "a draw from an unfixed seed"),
    (f"pytestmark = pytest.mark.{W['leave_out']}if(True, reason='')", "a test left out or expected to fail"),
    (f"    pytest.{W['leave_out']}('no tool')", "a test left out or expected to fail"),
    (f"@pytest.mark.{W['expect_fail']}", "a test left out or expected to fail"),
    ("res = subprocess.run(['ngspice', '-b', deck])", "a process started outside grpadff.procs"),
    ("os.system('magic -dnull')", "a process started outside grpadff.procs"),
])
def test_a_broken_rule_is_found(tmp_path, line, rule):
    """damaged copies: one offending line in a source file of a copy of the tree is found, naming the rule"""
    (tmp_path / "grpadff").mkdir()
    (tmp_path / "grpadff" / "bad.py").write_text(f"import random\n{line}\n")
    found = audit.findings(tmp_path, ("grpadff",))
    assert found and all(rule in f for f in found) and found[0].startswith("grpadff/bad.py:2:"), found


def test_a_seeded_draw_and_a_comment_are_not_findings(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "ok.py").write_text("rng = seeds.rng('flops')  # not random." + "choice(x)\n"
                                              "r = random.Random(f'{seed}-{cell}')\n")
    assert audit.findings(tmp_path, ("tests",)) == []


def test_the_seed_is_the_templates_and_a_draw_repeats():
    print(f"seed {seeds.seed()}")
    assert seeds.seed() == value("verification.seed")
    a = seeds.rng("flops").sample(range(100), 5)
    assert a == seeds.rng("flops").sample(range(100), 5)
    assert a != seeds.rng("another draw").sample(range(100), 5)


def test_a_busy_run_folder_is_refused(tmp_path):
    """two runs in one folder: the second is refused, naming the folder; the folder is free again after"""
    with procs.own_folder(tmp_path):
        with pytest.raises(RuntimeError, match=f"run folder {tmp_path} is in use"):
            with procs.own_folder(tmp_path):
                pass
    with procs.own_folder(tmp_path):
        pass


def test_a_run_folder_held_by_another_process_is_refused(tmp_path):
    """another process (flock(1)) holds the folder's lock: the run is refused, naming the folder"""
    import fcntl
    import os
    lock = tmp_path / procs.BUSY
    lock.touch()
    with ThreadPoolExecutor(1) as pool:
        holder = pool.submit(procs.run, ["flock", lock, "sleep", "4"], n_slots=0, own=False)
        probe = os.open(lock, os.O_RDWR)
        for _ in range(400):   # until flock(1) holds it
            if not procs._try_lock(probe):
                break
            fcntl.flock(probe, fcntl.LOCK_UN)
            time.sleep(0.01)
        os.close(probe)
        with pytest.raises(RuntimeError, match=f"run folder {tmp_path} is in use by another process"):
            with procs.own_folder(tmp_path):
                pass
        assert holder.result().returncode == 0


def held_at_once(budget, workers, monkeypatch, tmp_path):
    """the most slots held at once by `workers` threads, each taking one slot for a moment"""
    monkeypatch.setenv("GRPADFF_JOBS", str(budget))
    monkeypatch.setenv("GRPADFF_SLOTS", str(tmp_path / "slots"))
    lock, now, peak = threading.Lock(), [0], [0]

    def work():
        with procs.slots(1):
            with lock:
                now[0] += 1
                peak[0] = max(peak[0], now[0])
            time.sleep(0.05)
            with lock:
                now[0] -= 1
    threads = [threading.Thread(target=work) for _ in range(workers)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    return peak[0]


@pytest.mark.parametrize("budget", [1, 2, 3])
def test_slots_never_exceed_the_budget(monkeypatch, tmp_path, budget):
    assert held_at_once(budget, 8, monkeypatch, tmp_path) == budget


def test_a_nested_tool_run_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("GRPADFF_SLOTS", str(tmp_path / "slots"))
    with procs.slots(1):
        with pytest.raises(RuntimeError, match="already holds a process slot"):
            with procs.slots(1):
                pass


def test_no_import_cycle_in_the_package():
    """one measurement one module: the old char.py, flopchar.py and seqchar.py imported each other in a circle"""
    graph = audit.imports()
    assert "grpadff.char.constraint" in graph and "grpadff.char.bench" in graph["grpadff.char.constraint"]
    assert audit.import_cycles(graph) == []


def test_a_planted_import_cycle_is_named(tmp_path):
    """a chain a -> b -> c is no cycle; closing it through a function's late import is, named once"""
    pkg = tmp_path / "grpadff"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "a.py").write_text("from grpadff import b\n")
    (pkg / "b.py").write_text("import grpadff.c\n")
    (pkg / "c.py").write_text("def f():\n    return 1\n")
    assert audit.import_cycles(audit.imports(tmp_path)) == []
    (pkg / "c.py").write_text("def f():\n    from grpadff.a import x\n    return x\n")
    assert audit.import_cycles(audit.imports(tmp_path)) == ["grpadff.a -> grpadff.b -> grpadff.c -> grpadff.a"]
