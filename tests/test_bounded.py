"""Bounded runs: make char on one flip-flop (three of its procedures) with a CPU budget of 2 never has more than 2 tool processes
(ngspice, and Magic for the extraction it depends on) at once, however the characterizer's thread pools
nest: counted by a stand-in linked under each tool's name in front of the real one
(tests/cases/count_tools.sh); the counter itself sees 3 runs started at once outside the slots."""
import os
from concurrent.futures import ThreadPoolExecutor

from grpadff import procs
from grpadff.library import generators
from grpadff.template import REPO

STAND_IN = REPO / "tests" / "cases" / "count_tools.sh"
BUDGET = 2
CELL, CORNER = "grpadff_dfrbp_1", "tt"   # a flop: pools over procedures, tables, slews and stored values nest
PROCEDURES = "pulse_width,power,leakage"  # nested pools at a fraction of the flop's cost (the loads search runs first)


def counting_env(tmp_path, tools):
    """PATH with a folder of stand-ins for the tools first, and the folder the stand-ins count in"""
    bin_dir, count_dir = tmp_path / "bin", tmp_path / "count"
    bin_dir.mkdir()
    count_dir.mkdir()
    for tool in tools:
        (bin_dir / tool).symlink_to(STAND_IN)
    return {"PATH": f"{bin_dir}{os.pathsep}{os.environ['PATH']}", "GRPADFF_COUNT_DIR": str(count_dir)}


def counted(tmp_path):
    """(the most runs at once, [tool names in start order])"""
    count_dir = tmp_path / "count"
    starts = [line.split()[0] for line in (count_dir / "starts").read_text().splitlines()]
    return int((count_dir / "peak").read_text()), starts


def test_make_char_of_a_flop_keeps_to_a_budget_of_two(tmp_path):
    env = {**counting_env(tmp_path, ("ngspice", "magic")), "GRPADFF_JOBS": str(BUDGET)}
    res = procs.run(["make", "--no-print-directory", "char", f"CELLS={CELL}", f"CORNERS={CORNER}", f"PROCEDURES={PROCEDURES}"],
                    REPO, n_slots=0,
                    env=env, own=False, log=tmp_path / "make_char.log")
    assert res.returncode == 0, (res.stdout + res.stderr)[-3000:]
    assert f"[char] {CELL}" in res.stdout, res.stdout[-2000:]
    peak, starts = counted(tmp_path)
    print(f"make char CELLS={CELL} CORNERS={CORNER} PROCEDURES={PROCEDURES} GRPADFF_JOBS={BUDGET}: {starts.count('ngspice')} ngspice and "
          f"{starts.count('magic')} Magic runs, at most {peak} at once")
    # the counter saw the runs: every cell extracted (make setup's version query is one Magic run more), decks run
    assert starts.count("magic") == len(generators()) + 1 and starts.count("ngspice") > 0
    assert within_budget(peak)


def within_budget(peak):
    return peak <= BUDGET


def test_the_counter_sees_runs_that_overlap(tmp_path):
    """the gate's just-past case: three stand-ins started together without process slots, each for
    `sleep 1`, count 3 at once, one past the budget"""
    env = counting_env(tmp_path, ("sleep",))
    with ThreadPoolExecutor(3) as pool:
        list(pool.map(lambda _: procs.run(["sleep", "1"], n_slots=0, env=env, own=False), range(3)))
    assert counted(tmp_path) == (BUDGET + 1, ["sleep"] * 3) and not within_budget(BUDGET + 1)
