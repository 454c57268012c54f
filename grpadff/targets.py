"""The one not-met list: every target of the template table (targets:, limits from receiver.yaml) against
what was measured (the committed reports, the committed views), and reports/not_met.md written from
the targets not met, one row each: what, target, measured, where the target is written, the command.

  python -m grpadff.targets            # write reports/not_met.md and print it
  python -m grpadff.targets --check    # the committed list against the measured one (exit 1 on a difference)
  python -m grpadff.targets --release  # refuse (exit 1), naming the rows, while the list holds any
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from grpadff import views
from grpadff.schematic import CDL
from grpadff.template import REPO, value

NOT_MET = REPO / "reports" / "not_met.md"
HEADER = ["# Not met", "",
          "Every target of the library that is not met today, one row each; written by `python -m grpadff.targets` "
          "from the targets in `template/grpadff.yaml` (`targets:`) and `cells/receiver/receiver.yaml` against the "
          "committed reports and views; CI prints it; `make release` refuses while it holds a row.", "",
          "| what | target | measured | where the target is written | command |", "|---|---|---|---|---|"]
EMPTY = "Every target is met."


@dataclass(frozen=True)
class Row:
    what: str
    target: str
    measured: str
    written: str
    command: str

    def line(self) -> str:
        return "| " + " | ".join(x.replace("|", "/") for x in (self.what, self.target, self.measured, self.written,
                                                                     f"`{self.command}`")) + " |"


# ---- the gates: measured against a limit

RULES = {
    "at_most": (lambda x, lim: x <= lim, "<="),
    "below": (lambda x, lim: x < lim, "<"),
    "at_least": (lambda x, lim: x >= lim, ">="),
    "magnitude_at_most": (lambda x, lim: abs(x) <= lim, "|x| <="),
}


def meets(rule: str, measured: float, limit: float) -> bool:
    if rule not in RULES:
        raise SystemExit(f"grpadff.targets: unknown rule {rule!r} (one of {', '.join(RULES)})")
    return RULES[rule][0](measured, limit)


# ---- markdown tables of the reports

def sections(text: str) -> dict:
    """heading text (without #) -> the lines under it, for every heading of the report"""
    out, name = {}, ""
    for line in text.splitlines():
        m = re.match(r"^#+\s+(.*)$", line)
        if m:
            name = m.group(1).strip()
            out.setdefault(name, [])
        else:
            out.setdefault(name, []).append(line)
    return out


def table(lines) -> list:
    """the first markdown table in lines: [{header: cell}]"""
    rows = []
    for line in lines:
        if line.strip().startswith("|"):
            rows.append([c.strip() for c in line.strip().strip("|").split("|")])
        elif rows:
            break   # the first table ends at its first line that is not a table row
    if len(rows) < 2:
        return []
    head = rows[0]
    return [dict(zip(head, r)) for r in rows[2:]]


def number(text: str, what: str) -> float:
    m = re.match(r"^\s*([-+]?\d+(\.\d+)?)", text)
    if not m:
        raise SystemExit(f"grpadff.targets: {what}: no number in {text!r}")
    return float(m.group(1))


def report(rel: str) -> str:
    path = REPO / rel
    if not path.exists():
        raise SystemExit(f"grpadff.targets: {rel} is missing (it holds measured figures of the targets)")
    return path.read_text()


# ---- the three kinds of target

def flops_vs_kit(spec: dict) -> list:
    """(met, Row) per flop with a kit twin, corner and column: ours at or below the kit's schematic row"""
    rows = table(next((v for v in sections(report(spec["report"])).values() if any("clk->Q" in x for x in v)), []))
    by = {(r["corner"], r["cell"]): r for r in rows}
    out = []
    for cell, twin in value("kit_twins.flops").items():
        if not twin:
            continue
        for column, c in spec["columns"].items():
            for corner in c["corners"]:
                ours, kit = by.get((corner, cell)), by.get((corner, f"{twin} (schematic)"))
                if ours is None or kit is None:
                    raise SystemExit(f"grpadff.targets: {spec['report']} has no {corner} row of {cell} or of {twin} (schematic)")
                x, lim = number(ours[column], f"{cell} {column}"), number(kit[column], f"{twin} {column}")
                name, unit = column.rsplit(" ", 1)
                out.append((meets("at_most", x, lim),
                            Row(f"{cell} {name}, {corner}", f"<= {lim:g} {unit} ({twin})", f"{x:g} {unit}",
                                c["written"], spec["command"])))
    return out


def receiver(spec: dict) -> list:
    """(met, Row) per receiver row and corner: the report's post-extraction figure against receiver.yaml"""
    from cells.receiver.netlist import design
    limits = design()
    text = report(spec["report"])
    sec = next((v for k, v in sections(text).items() if k.startswith(spec["section"])), None)
    if sec is None:
        raise SystemExit(f"grpadff.targets: {spec['report']} has no section '{spec['section']}'")
    rows = table(sec)
    out = []
    for t in spec["rows"]:
        row = next((r for r in rows if r["quantity"].startswith(t["row"])), None)
        if row is None:
            raise SystemExit(f"grpadff.targets: {spec['report']} ({spec['section']}) has no row '{t['row']}'")
        if t["limit"] not in limits:
            raise SystemExit(f"grpadff.targets: cells/receiver/receiver.yaml has no {t['limit']} (target '{t['row']}')")
        lim = float(limits[t["limit"]])
        for corner in t["corners"]:
            x = number(row[corner], f"{t['row']} {corner}")
            out.append((meets(t["rule"], x, lim),
                        Row(f"{t['row']}, {corner} (extracted)", f"{RULES[t['rule']][1]} {lim:g} ({t['limit']})",
                            f"{x:g}", t["written"], t["command"])))
    return out


def charge_value(text: str, what: str) -> float:
    """a critical charge of reports/seu.md: 'x' or '> bound' (held up to the bound: the bound counts)"""
    return number(text.lstrip("> ").strip(), what)


def lef_area(cell: str):
    """um2 of the cell's MACRO SIZE in the committed LEF, None when the LEF has no such macro"""
    from grpadff.kit import _lef_macro_size
    try:
        w, h = _lef_macro_size(views.LEF, cell)
    except SystemExit:
        return None
    return w * h


def hardened(spec: dict, text: str = None, area=None) -> list:
    """(met, Row) per _h flop and target of issue 12, from reports/seu.md and the LEF: closed guard rings, drain
    spacing of the node pairs that pair strikes upset, critical charge at or above the twin's (every node of a
    phase against the twin's strongest node of that phase), no single-node upset below spec no_upset_fc, area"""
    sec = sections(report(spec["report"]) if text is None else text)
    area = area or lef_area
    nodes = table(sec.get("Every storage node", []))
    pairs = table(sec.get("Pair strikes", []))
    space = table(sec.get("Drain spacing of the storage nodes", []))
    rings = table(sec.get("Guard rings", []))
    out = []
    for cell, twin in spec["twins"].items():
        def row(what, target, measured_, met):
            out.append((met, Row(f"{cell} {what}", target, measured_, spec["written"], spec["command"])))
        drawn = any(r["cell"] == cell for r in nodes)
        view = "extracted" if drawn else "schematic only: not drawn"
        g = next((r for r in rings if r["cell"] == cell), None)
        if g is None:
            row("guard rings", "closed p+ and n+ rings around every storage drain", "no layout", False)
        else:
            bad = [k for k in ("n drains outside", "p drains outside", "other findings") if g[k] != "0"]
            row("guard rings", "closed p+ and n+ rings around every storage drain",
                f"{g['p+ rings']} p+ / {g['n+ rings']} n+ rings" + (f"; {', '.join(f'{k} {g[k]}' for k in bad)}" if bad else ""),
                not bad and g["p+ rings"] != "0" and g["n+ rings"] != "0")
        twin_min = min((number(r["any um"], f"{twin} spacing") for r in space if r["cell"] == twin), default=None)
        floor = max(spec["spacing_factor"] * twin_min, spec["spacing_floor"]) if twin_min is not None else spec["spacing_floor"]
        # the drains that collect for each pair strike that upsets: n of a node at 1, p of a node at 0
        counted = set()
        for r in pairs:
            if r["cell"].split(" (")[0] != cell:
                continue
            if all(r[k].startswith(">") for k in r if k not in ("cell", "latch", "pair", "stored", "levels")):
                continue
            a, b = r["pair"].split(" + ")
            ka, kb = ("n" if lv == "1" else "p" for lv in r["levels"])
            counted.add((a, b, f"{ka}-{kb} um"))
        dist = {}
        for r in space:
            if r["cell"] == cell:
                for k in ("n-n um", "p-p um", "n-p um", "p-n um"):
                    rev = k[2] + "-" + k[0] + " um"
                    dist[(r["node a"], r["node b"], k)] = r[k]
                    dist[(r["node b"], r["node a"], rev)] = r[k]
        target = f">= {floor:g} um (drains of the node pairs one strike upsets)"
        got = [number(dist[c], f"{cell} spacing {c}") for c in counted if dist.get(c, "-") != "-"]
        if not got:
            row("storage-node spacing", target, "no layout" if not drawn else "no pair measured", False)
        else:
            least = min(got)
            row("storage-node spacing", target, f"{least:g} um", least >= floor)
        for corner in spec["corners"]:
            h = [r for r in nodes if r["cell"].split(" (")[0] == cell]
            t = [r for r in nodes if r["cell"] == twin]
            col = f"{corner} min fC"
            def shown(rows):   # the smallest charge as the report writes it ('> bound' where every point held)
                best = min(rows, key=lambda r: charge_value(r[col], cell))
                return charge_value(best[col], cell), best[col].replace(" ", "")
            for latch in sorted({r["latch"] for r in t}):
                mine = [r for r in h if r["latch"] == latch]
                hq, htext = shown(mine) if mine else (None, "")
                tq = max(charge_value(r[col], twin) for r in t if r["latch"] == latch)
                lab = latch.split(" ")[0]
                if hq is None:
                    row(f"critical charge, {lab}, {corner}", f">= {tq:g} fC ({twin})", "not measured", False)
                    continue
                row(f"critical charge, {lab}, {corner}", f">= {tq:g} fC ({twin})",
                    f"{htext} fC ({view})" if not drawn else f"{htext} fC", drawn and hq >= tq)
            hq, htext = shown(h) if h else (None, "")
            row(f"no single-node upset, {corner}", f">= {spec['no_upset_fc']:g} fC", "not measured" if hq is None else
                (f"{htext} fC ({view})" if not drawn else f"{htext} fC"), drawn and hq is not None and hq >= spec["no_upset_fc"])
        a, b = area(cell), area(twin)
        lim = spec["area_factor"] * b
        row("area", f"<= {lim:g} um2 ({spec['area_factor']:g} x {twin})", "no layout" if a is None else f"{a:g} um2",
            a is not None and a <= lim)
    return out


def committed_views() -> dict:
    """the committed views by name: LEF, Verilog, CDL and the Liberty of every corner (paths of grpadff.views)"""
    return {"LEF": views.LEF, "Verilog": views.VERILOG, "CDL": CDL,
            **{f"Liberty {c}": views.liberty_path(c) for c in value("corners")}}


def deliverable(d: dict) -> tuple:
    """(met, measured) of one mission item"""
    if "cell" in d:
        name = d["cell"]
        pattern = {"LEF": rf"^MACRO {name}\b", "Verilog": rf"^module {name}\b", "CDL": rf"^\.subckt {name}\b"}
        found = [v for v, p in committed_views().items()
                 if re.search(pattern.get(v, rf"^  cell \({name}\)"), p.read_text(), re.M | re.I)]
        return len(found) == len(committed_views()), f"in {', '.join(found)}" if found else "in no view"
    if "file" in d:
        path = REPO / d["file"]
        has = path.exists() and any(line.strip() == d["heading"] for line in path.read_text().splitlines())
        return has, f"{d['file']} with '{d['heading']}'" if has else f"no '{d['heading']}' in {d['file']}"
    libs = {k: p.read_text() for k, p in committed_views().items() if k.startswith("Liberty")}
    if "liberty_attribute" in d:
        attr = d["liberty_attribute"]
        cells = {n for t in libs.values() for n in views.cell_blocks(t, "lib")}
        lacking = {n for t in libs.values() for n, g in views.cell_blocks(t, "lib").items() if f"{attr} :" not in g}
        return not lacking, f"{len(cells) - len(lacking)} of {len(cells)} cells"
    if "liberty_pin_power" in d:
        from grpadff.logic import sequential
        flops = [n for n in views.cell_blocks(next(iter(libs.values())), "lib") if sequential(n)]
        with_power = [n for n in flops if all(clock_pin_has_power(views.cell_blocks(t, "lib")[n], sequential(n)["clocked_on"])
                                              for t in libs.values())]
        return len(with_power) == len(flops), f"{len(with_power)} of {len(flops)} flops"
    raise SystemExit(f"grpadff.targets: deliverable '{d.get('what')}' names no cell, file or Liberty check")


def clock_pin_has_power(group: str, clock: str) -> bool:
    m = re.search(rf"\n    pin \({clock}\) \{{(.*?)\n    \}}", group, re.S)
    return bool(m) and "internal_power" in m.group(1)


def deliverables(items: list) -> list:
    out = []
    for d in items:
        met, measured = deliverable(d)
        out.append((met, Row(d["what"], "built", measured, d["written"], "python -m grpadff.targets")))
    return out


def measured() -> list:
    """(met, Row) of every target of the template table"""
    t = value("targets")
    return (flops_vs_kit(t["flops_vs_kit"]) + receiver(t["receiver"]) + hardened(t["hardened"]) +
            deliverables(t["deliverables"]))


# ---- the list

def text(rows: list) -> str:
    body = [r.line() for r in rows] if rows else []
    return "\n".join(HEADER + body + ([] if rows else ["", EMPTY])) + "\n"


def listed(committed: str) -> list:
    """the rows of a not-met list: [(what, measured)]"""
    return [(r["what"], r["measured"]) for r in table(committed.splitlines())]


def differences(committed: str, results: list = None) -> list:
    """errors: a target unmet but not listed, listed but met, or listed with another measured value"""
    results = measured() if results is None else results
    rows = listed(committed)
    whats = {w: m for w, m in rows}
    errs = []
    for met, row in results:
        if not met and row.what not in whats:
            errs.append(f"unmet but not listed: {row.what} (target {row.target}, measured {row.measured})")
        elif met and row.what in whats:
            errs.append(f"listed but met: {row.what} (target {row.target}, measured {row.measured})")
        elif not met and whats[row.what] != row.measured:
            errs.append(f"listed with {whats[row.what]}, measured {row.measured}: {row.what}")
    known = {row.what for _, row in results}
    errs += [f"listed but no such target: {w}" for w, _ in rows if w not in known]
    return errs


def release(committed: str) -> list:
    """the rows that stop a release"""
    return [w for w, _ in listed(committed)]


def main(argv):
    if "--release" in argv:
        rows = release(NOT_MET.read_text())
        if rows:
            print(f"[release] refused: {len(rows)} targets not met (reports/not_met.md):")
            for w in rows:
                print(f"  - {w}")
            return 1
        print("[release] every target met")
        return 0
    if "--check" in argv:
        errs = differences(NOT_MET.read_text())
        for e in errs:
            print(f"[not-met] {e}")
        print(f"[not-met] reports/not_met.md {'differs from' if errs else 'equals'} the measured list")
        return 1 if errs else 0
    new = text([row for met, row in measured() if not met])
    NOT_MET.write_text(new)
    print(new, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
