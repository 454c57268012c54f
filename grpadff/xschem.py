"""make schematics: every hand-drawn xschem schematic against its hand-written CDL subcircuit.

Each cells/*/xschem/<cell>.sch is netlisted by xschem in batch mode (project rcfile cells/xschem/xschemrc,
which sources the kit's) into build/xschem/<cell>.spice, then compared with the CDL subcircuit read at run
time (so a later size change in a .cdl is reported as drift) by netgen with the kit's setup file
(cells/xschem/netgen_setup.tcl sources it).  Both sides are written in one SPICE form for netgen:
X-prefixed device calls (the CDL's M/R/Q lines become X lines, pins unchanged) and the sizes the kit
setup ignores (npn13G2 Nx, resistor b, MOS ng) renamed so netgen compares them exactly.
A cell passes only when netgen says "Netlists match uniquely" without property errors, the port
lists are equal in order, and a device-by-name diff (same names, nets and exact sizes; drain/source
and resistor ends may be exchanged) is empty: netgen's kit tolerance on w/l is 1 %, the diff is exact.

Every subcircuit of a CDL in a COVERED folder (cells/inv, cells/buf, cells/dff, cells/dff_h) must have its schematic:
one without is reported MISSING and fails the run.

    python -m grpadff.xschem [cell ...]        exit status 1 when any cell fails or a schematic is missing
"""
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from grpadff import procs
from grpadff.spice import logical_lines
from grpadff.tools import need

ROOT = Path(__file__).resolve().parent.parent
RCFILE = ROOT / "cells/xschem/xschemrc"
NETGEN_SETUP = ROOT / "cells/xschem/netgen_setup.tcl"
BUILD = ROOT / "build/xschem"
HANG_GUARD_S = 600   # xschem and netgen take about a second per cell
# xschem's HOME: its own, with .xschem made before any run (xschem runs that start together exit 1,
# netlist unwritten, when HOME has no .xschem yet); no user's ~/.xschem enters a netlist
HOME = BUILD / "home"

# folders whose every CDL subcircuit must have a schematic <folder>/xschem/<cell>.sch
COVERED = ("cells/inv", "cells/buf", "cells/dff", "cells/dff_h")


def subckt_names(cdl_text: str) -> list:
    """the .subckt names of a CDL, in order"""
    return [w[1] for w in (line.split() for line in logical_lines(cdl_text)) if w[0].lower() == ".subckt" and len(w) > 1]


def schematics(root: Path = None) -> dict:
    """cell -> (schematic, CDL holding the reference subcircuit): every cells/<family>/xschem/<cell>.sch,
    with the CDL of its family folder that defines the cell; a drawing whose cell no CDL defines is refused"""
    root = Path(root) if root else ROOT
    out = {}
    for sch in sorted(root.glob("cells/*/xschem/*.sch")):
        folder = sch.parent.parent
        cdl = next((c for c in sorted(folder.glob("*.cdl")) if sch.stem in subckt_names(c.read_text())), None)
        if cdl is None:
            raise SystemExit(f"[schematics] {sch.stem}: drawn in {sch.relative_to(root)}, but no CDL of "
                             f"{folder.relative_to(root)} defines it")
        out[sch.stem] = (str(sch.relative_to(root)), str(cdl.relative_to(root)))
    return out


def missing(root: Path = None, folders=COVERED, cells: dict = None) -> list:
    """(cell, CDL) for every .subckt in <folder>/*.cdl without a checked schematic: not in CELLS, or
    its <folder>/xschem/<cell>.sch absent"""
    root = Path(root) if root else ROOT
    cells = CELLS if cells is None else cells
    out = []
    for folder in folders:
        for cdl in sorted((root / folder).glob("*.cdl")):
            for name in subckt_names(cdl.read_text()):
                if name not in cells or not (root / folder / "xschem" / f"{name}.sch").exists():
                    out.append((name, f"{folder}/{cdl.name}"))
    return out


# property renames so the kit netgen setup (which deletes Nx, b, ng) still lets netgen compare them
RENAME = {"nx": "nx_", "b": "bends", "ng": "fingers"}
# defaults written when a side omits the property (CDL MOS lines carry no ng/m)
DEFAULTS = {"mos": {"ng": "1", "m": "1"}, "res": {"m": "1", "b": "0"}, "npn": {"nx": "1", "m": "1"}}
KIND = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos",
        "rppd": "res", "rhigh": "res", "rsil": "res", "npn13G2": "npn"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    name: str          # without the X/M/R/Q prefix letter the netlist adds
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        return KIND.get(self.model, "other")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def env() -> dict:
    (HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"
    e["HOME"] = str(HOME)
    if not e.get("PDK_ROOT"):
        raise SystemExit("grpadff: PDK_ROOT is not set (the kit lives in $PDK_ROOT/ihp-sg13g2)")
    return e


def number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def parse_subckt(text: str, cell: str) -> Subckt:
    """the named .subckt of a CDL or xschem SPICE netlist.  Device names as the CDL writes them (MN0, R1,
    Q1); xschem's spiceprefix X is dropped (XMN0 -> MN0), so the schematic's instance names are the CDL's."""
    inside, ports, devices = False, None, []
    for line in logical_lines(text):
        words = line.split()
        low = words[0].lower()
        if low == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            return Subckt(cell, ports, devices)
        if low.startswith("."):
            continue
        params = {}
        pos = []
        for w in words[1:]:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = v
            else:
                pos.append(w)
        model, nets = pos[-1], pos[:-1]
        name = words[0]
        # xschem writes spiceprefix 'X' before the instance name; the CDL writes the element letter
        # as the first letter of the name itself (MN0, R1, Q1)
        if name[0] in "xX" and model in KIND:
            name = name[1:]
        kind = KIND.get(model, "other")
        for k, v in DEFAULTS.get(kind, {}).items():
            params.setdefault(k, v)
        devices.append(Device(name, model, nets, params))
    raise SystemExit(f"grpadff: no complete .subckt {cell} in the netlist")


def export(sch: Path, outdir: Path) -> Path:
    """xschem batch netlist of one schematic -> outdir/<cell>.spice"""
    outdir.mkdir(parents=True, exist_ok=True)
    cell = sch.stem
    target = outdir / f"{cell}.spice"
    target.unlink(missing_ok=True)
    cmd = [need("xschem")["xschem"], "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "-o", str(outdir), str(sch)]
    run = procs.run(cmd, ROOT, env=env(), timeout=HANG_GUARD_S, own=False)   # outdir is the run's own output
    if not target.exists():
        raise RuntimeError(f"xschem wrote no netlist for {sch}:\n{run.stdout}\n{run.stderr}")
    text = target.read_text()
    if "IS MISSING" in text:
        missing = [l for l in text.splitlines() if "IS MISSING" in l]
        raise RuntimeError(f"xschem could not find symbols for {sch}:\n" + "\n".join(missing))
    return target


def netgen_text(sub: Subckt) -> str:
    """one SPICE form for both sides: X device calls, sizes the kit setup ignores renamed"""
    out = [f".subckt {sub.name} " + " ".join(sub.ports)]
    for d in sub.devices:
        props = []
        for k, v in d.params.items():
            if d.kind == "npn" and k in ("le", "we"):
                continue     # the kit symbol does not write them (fixed by rule); not compared
            props.append(f"{RENAME.get(k, k)}={v}")
        out.append(f"X{d.name} " + " ".join(d.nets) + f" {d.model} " + " ".join(props))
    out.append(".ends")
    return "\n".join(out) + "\n.end\n"


def netgen(sch_sub: Subckt, cdl_sub: Subckt, workdir: Path) -> tuple:
    """(passed, verdict line, report path)"""
    workdir.mkdir(parents=True, exist_ok=True)
    a, b = workdir / f"{sch_sub.name}.sch.spice", workdir / f"{cdl_sub.name}.cdl.spice"
    a.write_text(netgen_text(sch_sub))
    b.write_text(netgen_text(cdl_sub))
    report = workdir / f"{sch_sub.name}.netgen.out"
    cmd = [need("netgen")["netgen"], "-batch", "lvs", f"{a.name} {sch_sub.name}", f"{b.name} {cdl_sub.name}",
           str(NETGEN_SETUP), report.name]
    run = procs.run(cmd, workdir, env=env(), timeout=HANG_GUARD_S)
    log = run.stdout + run.stderr
    (workdir / f"{sch_sub.name}.netgen.log").write_text(log)
    log += report.read_text() if report.exists() else ""      # the "Netlists ..." verdict is in the report
    finals = [l.strip() for l in log.splitlines() if l.strip().startswith("Netlists ")]
    verdict = finals[-1] if finals else "netgen gave no verdict"
    ok = (bool(re.match(r"Netlists match (uniquely|with \d+ symmetr)", verdict))
          and "property errors" not in verdict and "failed pin matching" not in log)
    return ok, verdict, report


def _same_value(x: str, y: str) -> bool:
    try:
        return abs(number(x) - number(y)) <= 1e-9 * max(abs(number(x)), abs(number(y)), 1e-30)
    except ValueError:
        return x == y


def device_diff(sch_sub: Subckt, cdl_sub: Subckt) -> list:
    """differences by device name: missing devices, nets, exact sizes"""
    lines = []
    s = {d.name: d for d in sch_sub.devices}
    c = {d.name: d for d in cdl_sub.devices}
    for name in sorted(set(c) - set(s)):
        lines.append(f"  {name}: in the CDL only ({c[name].model} {' '.join(c[name].nets)})")
    for name in sorted(set(s) - set(c)):
        lines.append(f"  {name}: in the schematic only ({s[name].model} {' '.join(s[name].nets)})")
    for name in sorted(set(s) & set(c)):
        ds, dc = s[name], c[name]
        if ds.model != dc.model:
            lines.append(f"  {name}: model {ds.model} in the schematic, {dc.model} in the CDL")
            continue
        ns, nc = list(ds.nets), list(dc.nets)
        if ds.kind == "mos" and ns != nc and [ns[2], ns[1], ns[0], ns[3]] == nc:
            ns = nc    # drain/source exchanged: same device
        if ds.kind == "res" and ns != nc and [ns[1], ns[0], ns[2]] == nc:
            ns = nc
        if ns != nc:
            lines.append(f"  {name}: nets {' '.join(ds.nets)} in the schematic, {' '.join(dc.nets)} in the CDL")
        for k in sorted(set(ds.params) | set(dc.params)):
            if ds.kind == "npn" and k in ("le", "we"):
                continue
            vs, vc = ds.params.get(k), dc.params.get(k)
            if vs is None or vc is None or not _same_value(vs, vc):
                lines.append(f"  {name}: {k}={vs} in the schematic, {k}={vc} in the CDL")
    return lines


@dataclass
class Result:
    cell: str
    ok: bool
    verdict: str
    details: list
    report: Path


def check(cell: str, sch: Path = None, cdl: Path = None, outdir: Path = None) -> Result:
    """schematic vs CDL for one cell; sch/cdl/outdir default to the project's files and build/xschem"""
    sch_default, cdl_default = CELLS[cell]
    sch = Path(sch) if sch else ROOT / sch_default
    cdl = Path(cdl) if cdl else ROOT / cdl_default
    outdir = Path(outdir) if outdir else BUILD
    spice = export(sch, outdir)
    sch_sub = parse_subckt(spice.read_text(), cell)
    cdl_sub = parse_subckt(cdl.read_text(), cell)      # read now: later CDL edits are seen
    ok, verdict, report = netgen(sch_sub, cdl_sub, outdir / "lvs")
    details = []
    if sch_sub.ports != cdl_sub.ports:
        ok = False
        details.append(f"  ports: schematic {' '.join(sch_sub.ports)} / CDL {' '.join(cdl_sub.ports)}")
    diff = device_diff(sch_sub, cdl_sub)
    if diff:
        ok = False          # exact, by name: also a size drift below the kit setup's 1 % tolerance
        details += diff
    return Result(cell, ok, verdict, details, report)


CELLS = schematics()  # every drawn schematic is checked


def main(argv=None) -> int:
    cells = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    need("xschem", "netgen")
    failed = 0
    absent = missing()
    for name, cdl in absent:
        print(f"[schematics] {name}: MISSING (subcircuit in {cdl}, no checked schematic)")
    for cell in cells:
        r = check(cell)
        rel = r.report.relative_to(ROOT) if r.report.is_relative_to(ROOT) else r.report
        print(f"[schematics] {cell}: {'MATCH' if r.ok else 'MISMATCH'}  (netgen: {r.verdict}; report {rel})")
        for line in r.details:
            print(line)
        failed += not r.ok
    print(f"[schematics] {len(cells) - failed}/{len(cells)} schematics match their CDL"
          + (f"; {len(absent)} subcircuit(s) without a schematic" if absent else ""))
    return 1 if failed or absent else 0


if __name__ == "__main__":
    sys.exit(main())
