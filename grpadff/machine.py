"""How many CPUs this process may really use: the affinity mask, a cgroup CPU quota (v2 cpu.max or
v1 cpu.cfs_quota_us), and GRPADFF_JOBS if set. os.cpu_count() counts the host's CPUs, which on a
two-core CI slot of a large host starts dozens of threads on two cores."""
import math
import os
from pathlib import Path

QUOTA_FILES = (("cpu.max", None), ("cpu/cpu.cfs_quota_us", "cpu/cpu.cfs_period_us"))  # cgroup v2, v1


def cgroup_quota(root=Path("/sys/fs/cgroup")):
    """CPUs allowed by the cgroup quota, or None when there is no quota"""
    for quota_file, period_file in QUOTA_FILES:
        try:
            fields = (root / quota_file).read_text().split()
            quota = fields[0]
            period = fields[1] if period_file is None else (root / period_file).read_text().strip()
        except (OSError, IndexError):
            continue
        if quota not in ("max", "-1"):
            return max(1, math.ceil(int(quota) / int(period)))
    return None


def cpus() -> int:
    """the CPU budget for parallel jobs and tool threads"""
    if os.environ.get("GRPADFF_JOBS"):
        return max(1, int(os.environ["GRPADFF_JOBS"]))
    n = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 2)
    quota = cgroup_quota()
    return min(n, quota) if quota else n


if __name__ == "__main__":
    print(cpus())
