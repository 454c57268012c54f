"""The CPU budget that sizes job pools and tool threads (grpadff/machine.py)."""
import os

from grpadff import machine


def test_quota_v2_rounds_up(tmp_path):
    (tmp_path / "cpu.max").write_text("150000 100000\n")
    assert machine.cgroup_quota(tmp_path) == 2


def test_quota_v1(tmp_path):
    (tmp_path / "cpu").mkdir()
    (tmp_path / "cpu" / "cpu.cfs_quota_us").write_text("200000\n")
    (tmp_path / "cpu" / "cpu.cfs_period_us").write_text("100000\n")
    assert machine.cgroup_quota(tmp_path) == 2


def test_no_quota(tmp_path):
    (tmp_path / "cpu.max").write_text("max 100000\n")
    assert machine.cgroup_quota(tmp_path) is None
    assert machine.cgroup_quota(tmp_path / "absent") is None


def test_budget_never_exceeds_the_affinity_mask(monkeypatch):
    monkeypatch.delenv("GRPADFF_JOBS", raising=False)
    assert 1 <= machine.cpus() <= len(os.sched_getaffinity(0))
    monkeypatch.setenv("GRPADFF_JOBS", "3")
    assert machine.cpus() == 3
