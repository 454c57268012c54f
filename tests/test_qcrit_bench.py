"""The independent critical-charge bench (grpadff/verify/qcrit.py): its strike pulse, its search, one real run.
Needs build/pex (make pex)."""
import math
import os
import time

import pytest

os.environ["PDK"] = "ihp-sg13g2"

from grpadff.template import value  # noqa: E402
from grpadff.verify import qcrit  # noqa: E402

CELL = "grpadff_dfrbp_1"


@pytest.mark.parametrize("tau_fall", [0.02, 0.05, 0.2])
def test_pulse_delivers_the_charge(tau_fall, extracted):
    q = 10.0
    got = qcrit.pulse_charge(CELL, "tt", "m1", 1, 1.0, q, tau_fall)
    print(f"tau_f {tau_fall} ns: asked {q} fC, delivered {got:.4f} fC")
    assert abs(got - q) <= 0.01 * q


def bound() -> float:
    return value("seu.first_bound") * 2 ** value("seu.bound_doublings")


@pytest.mark.parametrize("threshold", [0.05, 0.73, 5.0, 6.1, 18.47, 333.3, 2047.0])
def test_search_finds_a_fake_threshold(threshold):
    lower, upper, trials = qcrit.search(lambda q: q >= threshold, f"{CELL} node m1")
    resolution = threshold / 2 ** value("seu.steps")
    print(f"threshold {threshold}: [{lower:.6g}, {upper:.6g}] in {len(trials)} trials")
    assert lower < threshold <= upper
    assert upper - lower <= resolution
    assert (upper - threshold) / threshold < 0.01


def test_search_bound():
    inside = bound() * 0.999
    _, upper, _ = qcrit.search(lambda q: q >= inside, f"{CELL} node m1")
    assert inside <= upper <= bound()
    with pytest.raises(SystemExit, match=f"{CELL} node m1.*no upset up to the bound"):
        qcrit.search(lambda q: q >= bound() * 1.001, f"{CELL} node m1")
    with pytest.raises(SystemExit, match=f"{CELL} node m2.*upset even at"):
        qcrit.search(lambda q: True, f"{CELL} node m2")


def test_unknown_node_is_named(extracted):
    with pytest.raises(SystemExit, match=f"{CELL}: node 'nosuch'"):
        qcrit.critical_charge(CELL, "tt", "nosuch", 1, 1.0)
    with pytest.raises(SystemExit, match=f"{CELL}: node 'c'.*no storage node"):
        qcrit.critical_charge(CELL, "tt", "c", 1, 1.0)


def test_real_run_settled_master(extracted):
    start = time.monotonic()
    r = qcrit.measure(CELL, "tt", "m1", 1, 1.0)
    wall = time.monotonic() - start
    print(f"{CELL} tt m1 level 1 offset 1.0: {r.qcrit:.4g} fC (no upset at {r.lower:.4g}), {r.runs} ngspice runs, "
          f"{r.cpu_s:.1f} CPU s, {wall:.1f} s wall")
    assert math.isfinite(r.qcrit) and r.qcrit > 0
    assert r.lower < r.qcrit and (r.qcrit - r.lower) / r.qcrit < 0.01
