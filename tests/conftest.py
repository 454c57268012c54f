"""One fresh build of the library for the whole session: cells, extraction, characterization."""
import os
from pathlib import Path

import pytest
import yaml

os.environ["PDK"] = "ihp-sg13g2"

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def damages():
    return yaml.safe_load((CASES / "damages.yaml").read_text())


def characterized_now() -> dict:
    """cell -> the corners the test run characterizes it at afresh: every combinational cell at every corner,
    and verification.flops_per_run flops, each at one corner, drawn with the fixed seed (GRPADFF_FLOPS=name or
    name:corner,... picks them): a full flop characterization costs 6 to 20 CPU-minutes per corner
    (reports/flops.md), too long for CI on two cores; the views check compares these cells' Liberty groups (and
    Verilog modules, from tt) at these corners, and every flop's committed tables, constraints and pulse widths
    are re-simulated at a drawn point"""
    from grpadff import seeds
    from grpadff.library import generators
    from grpadff.logic import function, sequential
    from grpadff.template import value
    names = [n for n in generators() if function(n)]
    corners = list(value("corners"))
    flops = [n for n in names if sequential(n)]
    picked = os.environ.get("GRPADFF_FLOPS")
    if picked:
        chosen = {p.split(":")[0]: (p.split(":")[1:] or [seeds.rng("corner", p).choice(corners)])[0] for p in picked.split(",")}
    else:
        chosen = {n: seeds.rng("corner", n).choice(corners) for n in seeds.rng("flops").sample(flops, value("verification.flops_per_run"))}
    print(f"[fresh] seed {seeds.seed()}: flops characterized in this run: "
          f"{', '.join(f'{n} at {c}' for n, c in chosen.items())}{' (GRPADFF_FLOPS)' if picked else ''}")
    return {n: ([chosen[n]] if n in chosen else corners) for n in names if not sequential(n) or n in chosen}


@pytest.fixture(scope="session")
def gds():
    """the cells' GDS built afresh (the flow block places them; extraction starts from them)"""
    from grpadff import build_cells
    build_cells.build()


@pytest.fixture(scope="session")
def extracted(gds):
    """every cell extracted afresh (build/pex)"""
    from grpadff import pex
    pex.main()


@pytest.fixture(scope="session")
def fresh(extracted):
    """cell -> corners characterized in this run (characterized_now)"""
    from grpadff.char.__main__ import main
    plan = characterized_now()
    main(jobs=[(n, c) for n, cs in plan.items() for c in cs])
    return plan


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """a missing tool (grpadff.tools.Missing) is reported in its one line, not as a traceback"""
    from grpadff.tools import Missing
    report = (yield).get_result()
    if call.excinfo is not None and call.excinfo.errisinstance(Missing):
        report.longrepr = str(call.excinfo.value)


@pytest.fixture
def damaged_dir(tmp_path):
    return tmp_path / "damaged"


FLOW_WORK = Path(__file__).parent.parent / "build" / "flow"
NO_X_SERVER = ":4242"  # a display number no X server listens on


@pytest.fixture(scope="session")
def routed(gds):
    """the flow block placed and routed (tests/test_flow.py, tests/test_flow_spec.py): ORFS and the kit DRC with
    the machine's real CPU budget, stdin closed (nothing may wait for a terminal) and DISPLAY naming an X
    server that is not there (the flow must render its pictures offscreen whatever the caller's environment
    holds); each stage has its own timeout in flow/Makefile, so a hang fails naming the stage"""
    from grpadff import procs, tools
    from grpadff.machine import cpus
    tools.need("orfs", "openroad", "kit_python")
    cores = int(os.environ.get("NUM_CORES") or min(cpus(), 4))  # NUM_CORES: a share of a shared machine
    FLOW_WORK.mkdir(parents=True, exist_ok=True)
    log = FLOW_WORK / "test_flow.log"
    res = procs.run(["make", "-C", FLOW_WORK.parent.parent / "flow", "orfs", "kit-drc", f"NUM_CORES={cores}",
                     "STAGE_TIMEOUT=600"], n_slots=cores, env={"DISPLAY": NO_X_SERVER}, log=log, own=False)
    text = log.read_text()
    print(text)
    assert res.returncode == 0, text[-3000:]
    return FLOW_WORK
