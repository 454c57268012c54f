"""ngspice runs with the kit models: corner header, the kit .spiceinit (one thread), measures."""
import re
from pathlib import Path

from grpadff import kit, procs
from grpadff.template import value
from grpadff.tools import need

HANG_GUARD_S = 900   # one deck: the longest (a flop table point) takes well under a minute


def corner(name: str) -> dict:
    c = value("corners").get(name)
    if c is None:
        raise SystemExit(f"grpadff: unknown corner {name} (template table: corners)")
    return c


def header(corner_name: str) -> str:
    c = corner(corner_name)
    return (f"* corner {corner_name}: {c['mos']} {c['hbt']} {c['res']} {c['vdd']} V {c['temp']} C\n"
            f".lib cornerMOSlv.lib {c['mos']}\n.lib cornerHBT.lib {c['hbt']}\n.lib cornerRES.lib {c['res']}\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.options savecurrents=0\n")


def prepare(folder: Path):
    """the kit .spiceinit with one simulator thread, in the run's own folder"""
    init = kit.kit_file("libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    target = folder / ".spiceinit"
    if not target.exists() or target.read_text() != init:
        target.write_text(init)


def folder(run_dir: Path, name: str) -> Path:
    """the run folder of deck `name`: its own subfolder of run_dir (no two ngspice runs share one)"""
    return Path(run_dir) / name


def run(deck: str, run_dir: Path, name: str) -> str:
    """run one deck in batch mode in run_dir/name, a folder of its own (refused while another run holds
    it), under one of the machine's process slots; returns stdout (measures print there)"""
    return run_timed(deck, run_dir, name)[0]


def run_timed(deck: str, run_dir: Path, name: str) -> tuple:
    """run(), and the CPU seconds ngspice took"""
    where = folder(run_dir, name)
    with procs.own_folder(where):
        prepare(where)
        path = where / f"{name}.cir"
        path.write_text(deck)
        res = procs.run([need("ngspice")["ngspice"], "-b", path.name], where, log=where / f"{name}.log", env={"OMP_NUM_THREADS": "1"},
                        timeout=HANG_GUARD_S, own=False)
    if res.returncode != 0:
        tail = "\n".join((res.stdout + res.stderr).splitlines()[-15:])
        raise RuntimeError(f"ngspice failed on {path}:\n{tail}")
    return res.stdout, res.cpu_s


def measures(stdout: str) -> dict:
    """name = value lines printed by .meas / print"""
    out = {}
    for m in re.finditer(r"^\s*([-\w()]+)\s*=\s*([-+0-9.eE]+)", stdout, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def logical_lines(text: str) -> list:
    """SPICE logical lines: '+' continuations joined, comments dropped"""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(netlist: str, cell: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist, re.M | re.I)
    if not m:
        raise SystemExit(f"grpadff: no .subckt {cell} in the netlist")
    return m.group(1).split()

