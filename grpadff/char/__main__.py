"""python -m grpadff.char [cell...]: every logic cell (or the named ones) at every template corner
(CORNERS=tt,ss in the environment narrows it; PROCEDURES=constraint,... re-runs only those measurements of the
registry, put into the cell's existing JSON); one line per cell and corner with its ngspice runs and CPU time."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from grpadff.char.procedures import REGISTRY, characterize, load, out_path, save
from grpadff.library import generators
from grpadff.logic import function
from grpadff.machine import cpus
from grpadff.template import REPO, value


def one(job, only=None):
    cell, corner = job
    t0 = time.monotonic()
    res = characterize(cell, corner, only=only)
    if only and out_path(cell, corner).exists():
        res = updated(load(cell, corner), res)
    path = save(res)
    runs = sum(c["runs"] for c in res["cost"].values())
    cpu = sum(c["cpu_s"] for c in res["cost"].values())
    print(f"[char] {cell:20s} {corner}: {runs} ngspice runs, {cpu / 60:.1f} CPU-minutes, "
          f"{time.monotonic() - t0:.0f} s -> {path.relative_to(REPO)}", flush=True)


def updated(old: dict, new: dict) -> dict:
    """a cell's JSON with some procedures re-run: their keys replace the old ones; of the keys several procedures
    fill, the entries they measured (pins, pin power, arcs by from/to) replace the old entries and the rest stay"""
    out = dict(old)
    for k, v in new.items():
        if k == "arcs":   # each re-measured arc in its old place (the Liberty keeps its order), new ones last
            fresh = {(a["from"], a["to"]): a for a in v}
            kept = [fresh.pop((a["from"], a["to"]), a) for a in old.get(k, [])]
            out[k] = kept + list(fresh.values())
        elif k in ("pins", "pin_power", "cost"):
            out[k] = {**old.get(k, {}), **v}
        else:
            out[k] = v
    return out


def main(names=None, corners=None, jobs=None, only=None):
    """every (cell, corner) of names x corners (default: every logic cell, every template corner), or jobs;
    only: the names of the procedures to run (default: all of the cell's)"""
    unknown = sorted(set(only or ()) - {p.name for p in REGISTRY})
    if unknown:
        raise SystemExit(f"[char] no procedure {', '.join(unknown)} (the registry has {', '.join(p.name for p in REGISTRY)})")
    names = [n for n in (names or generators()) if function(n)]
    jobs = jobs or [(n, c) for n in names for c in (corners or value("corners"))]
    print(f"[char] {len(jobs)} cell-corner jobs, {cpus()} simulator slots", flush=True)
    with ThreadPoolExecutor(min(len(jobs), cpus())) as pool:
        list(pool.map(lambda j: one(j, only), jobs))


if __name__ == "__main__":
    main(sys.argv[1:] or None, [c for c in os.environ.get("CORNERS", "").split(",") if c] or None,
         only=[p for p in os.environ.get("PROCEDURES", "").split(",") if p] or None)
