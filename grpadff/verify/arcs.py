"""The asynchronous arcs of the flops (clear / preset pin -> Q, Q_N), checked two ways: a Liberty lint of
their timing_type against the tables they carry, and OpenSTA, which must time a path through each one.

    python -m grpadff.verify.arcs [lib files]   (default: every lib/grpadff_*.lib)
                                                prints every error and untimed arc; exit 1 when any

OpenSTA builds no edge for a `clear` group holding only rise tables or a `preset` group holding only fall
tables (a clear drives its output low, a preset high), so such a path goes untimed without a word."""
import os
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from grpadff import procs
from grpadff.template import BUILD, REPO
from grpadff.tools import need

RUN_ROOT = BUILD / "verify_arcs"
ASYNC_TYPES = ("clear", "preset")     # the timing_type of an asynchronous arc
EDGE = {"clear": "fall", "preset": "rise"}  # the output edge each drives (Liberty: clear low, preset high)
LEVEL = {"clear": "low", "preset": "high"}
OTHER = {"clear": "preset", "preset": "clear"}
PERIOD_NS = 10.0                      # clock of the SDC: long enough that no path fails on time
IO_DELAY_NS = 0.1                     # set_input_delay / set_output_delay against that clock
INSTANCE = "u"
NO_PATH = "No paths found."           # what OpenSTA (report_checks) prints when no path joins -from and -to
DONE = "@@ done"                      # last line of the STA script: the run reached its end


def unquoted(v) -> str:
    return str(v).strip('"')


def table_names(edge: str) -> tuple:
    return f"cell_{edge}", f"{edge}_transition"


def flops(lib_text: str, cells=None) -> dict:
    """cell -> {'clock', 'clear', 'preset' (pins named in those expressions), 'inputs', 'outputs'} of every cell with an
    ff group (cells: only these, each of which must be a flop of the Liberty)"""
    out = {}
    for cell in parse_liberty(lib_text).get_groups("cell"):
        name, ff = unquoted(cell.args[0]), cell.get_groups("ff")
        if not ff or (cells is not None and name not in cells):
            continue
        named = lambda attr: re.findall(r"\w+", unquoted(ff[0][attr] or ""))
        pins = {unquoted(p.args[0]): unquoted(p["direction"]) for p in cell.get_groups("pin")}
        out[name] = {"clock": named("clocked_on")[0], "clear": named("clear"), "preset": named("preset"),
                     "inputs": [p for p, d in pins.items() if d == "input"],
                     "outputs": [p for p, d in pins.items() if d == "output"]}
    absent = sorted(set(cells or ()) - set(out))
    if absent:
        raise ValueError(f"grpadff: no flop {', '.join(absent)} in this Liberty")
    return out


# ---- Liberty lint

def arc_type_errors(lib_text: str) -> list:
    """one line per clear / preset timing group that holds a table of the other output edge, or lacks the
    cell table of its own: the cell, output pin, related pin and what is wrong"""
    errors = []
    for cell in parse_liberty(lib_text).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = unquoted(timing["timing_type"])
                if kind not in ASYNC_TYPES:
                    continue
                held = [g.group_name for g in timing.groups]
                wrong = [t for t in table_names(EDGE[OTHER[kind]]) if t in held]
                own = table_names(EDGE[kind])[0]
                what = ([f"with {', '.join(wrong)}"] if wrong else []) + ([f"no {own}"] if own not in held else [])
                if what:
                    why = f"a {kind} arc drives the output {LEVEL[kind]}" + (f": {OTHER[kind]}" if wrong else "")
                    errors.append(f"{unquoted(cell.args[0])} {unquoted(pin.args[0])} <- {unquoted(timing['related_pin'])}: "
                                  f"timing_type {kind} {' and '.join(what)} ({why})")
    return errors


# ---- OpenSTA

def top_verilog(cell: str, flop: dict) -> str:
    """a top of one instance of the cell, each pin on a top port of its name"""
    ins, outs = flop["inputs"], flop["outputs"]
    return (f"module {cell}_top ({', '.join(ins + outs)});\n  input {', '.join(ins)};\n  output {', '.join(outs)};\n"
            f"  {cell} {INSTANCE} ({', '.join(f'.{p}({p})' for p in ins + outs)});\nendmodule\n")


def top_sdc(flop: dict) -> str:
    others = [p for p in flop["inputs"] if p != flop["clock"]]
    return (f"create_clock -name clk -period {PERIOD_NS} [get_ports {flop['clock']}]\n"
            f"set_input_delay {IO_DELAY_NS} -clock clk [get_ports {{{' '.join(others)}}}]\n"
            f"set_output_delay {IO_DELAY_NS} -clock clk [get_ports {{{' '.join(flop['outputs'])}}}]\n")


def arcs_of(flop: dict) -> list:
    """(asynchronous pin, output) of every asynchronous arc of a flop"""
    return [(pin, out) for pin in flop["clear"] + flop["preset"] for out in flop["outputs"]]


def async_reports(lib_path: Path, cells=None, run_dir: Path = None) -> dict:
    """(cell, async pin, output) -> what OpenSTA's report_checks -from pin -to output prints, for every flop
    of the Liberty (cells: only these); one sta run in run_dir (default build/verify_arcs/<Liberty name>)"""
    lib_path = Path(lib_path).resolve()
    run_dir = Path(run_dir or RUN_ROOT / lib_path.stem)
    run_dir.mkdir(parents=True, exist_ok=True)
    found = flops(lib_path.read_text(), cells)
    # OpenSTA searches no clear/preset arc unless told to (sta_preset_clear_arcs_enabled, default 0)
    tcl = [f"read_liberty {os.path.relpath(lib_path, run_dir)}", "set sta_preset_clear_arcs_enabled 1"]
    for cell, flop in found.items():
        (run_dir / f"{cell}.v").write_text(top_verilog(cell, flop))
        (run_dir / f"{cell}.sdc").write_text(top_sdc(flop))
        tcl += [f"read_verilog {cell}.v", f"link_design {cell}_top", f"read_sdc {cell}.sdc"]
        for pin, out in arcs_of(flop):
            tcl += [f'puts "@@ {cell} {pin} {out}"',
                    f"report_checks -path_delay max -from [get_ports {pin}] -to [get_ports {out}]"]
    (run_dir / "arcs.tcl").write_text("\n".join(tcl + [f'puts "{DONE}"', ""]))
    res = procs.run([need("sta")["sta"], "-no_splash", "-exit", "arcs.tcl"], run_dir, log=run_dir / "arcs.log")
    text = res.stdout + res.stderr
    if res.returncode != 0 or DONE not in text:
        raise RuntimeError(f"grpadff: OpenSTA stopped before the end of {run_dir / 'arcs.tcl'}:\n{text[-2000:]}")
    parts = re.split(r"^@@ (\S+) (\S+) (\S+)\n", text.split(DONE)[0], flags=re.M)[1:]
    return {tuple(parts[i:i + 3]): parts[i + 3] for i in range(0, len(parts), 4)}


def verdict(pin: str, out: str, report: str):
    """None when the report is a path from the port pin to the port out, else why not"""
    if NO_PATH in report:
        return "no path in OpenSTA"
    if not (re.search(rf"^Startpoint: {pin} ", report, re.M) and re.search(rf"^Endpoint: {out} ", report, re.M)):
        return f"OpenSTA printed no path from {pin} to {out} ({report.strip()[:80]!r})"
    return None


def untimed_async_arcs(lib_path: Path, cells=None, run_dir: Path = None) -> list:
    """'cell pin -> output: why' for every asynchronous arc (clear/preset pin of the ff group -> each output of
    a flop) that OpenSTA does not time; prints a line per cell"""
    reports = async_reports(lib_path, cells, run_dir)
    out = []
    for cell in dict.fromkeys(c for c, _, _ in reports):
        arcs = [(p, o, verdict(p, o, r)) for (c, p, o), r in reports.items() if c == cell]
        bad = [f"{cell} {p} -> {o}: {why}" for p, o, why in arcs if why]
        print(f"[arcs] {Path(lib_path).name} {cell}: {len(arcs)} asynchronous arcs, {len(bad)} untimed")
        out += bad
    return out


def main(paths=None) -> int:
    paths = paths or sorted((REPO / "lib").glob("grpadff_*.lib"))
    failed = False
    for path in map(Path, paths):
        errors, untimed = arc_type_errors(path.read_text()), untimed_async_arcs(path)
        print(f"{path.name}: {len(errors)} arc type errors, {len(untimed)} untimed asynchronous arcs")
        for line in errors + untimed:
            print(f"  {line}")
        failed |= bool(errors or untimed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
