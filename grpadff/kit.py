"""Values read from the kit's own files (never retyped in the project)."""
import functools
import json
import os
import re
from pathlib import Path


KIT = "ihp-sg13g2"


def pdk_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2; refuses a PDK naming another kit and a PDK_ROOT without this one"""
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT:
        raise SystemExit(f"grpadff: PDK={pdk}, but grpadff is made for the kit {KIT} only: export PDK={KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit(f"grpadff: PDK_ROOT is not set (the kit lives in $PDK_ROOT/{KIT})")
    if not (Path(root) / KIT / "libs.tech").is_dir():
        raise SystemExit(f"grpadff: no kit {KIT} in PDK_ROOT={root}: {Path(root) / KIT / 'libs.tech'} is missing")
    return Path(root) / KIT


def kit_file(rel: str) -> Path:
    path = pdk_root() / rel
    if not path.exists():
        raise SystemExit(f"grpadff: kit file missing: {rel}")
    return path


@functools.cache
def rules() -> dict:
    """DRC rule values keyed by rule-manual name (Cnt_a, M1_b, ...): the DRC deck's own json first,
    then the PCell tech json, then the value column of the rule docs."""
    out = dict(_rule_doc_values())
    for rel in ("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
                "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"):
        out.update(json.loads(kit_file(rel).read_text())["drc_rules"])
    return out


def _rule_doc_values():
    """Rules the tech json lacks (Metal2..5, Via2..4): the value column of the kit's rule docs."""
    row = re.compile(r"^\|\s*([A-Za-z0-9]+)\.([a-z0-9_]+)\s*\|.*?\|\s*([0-9.]+)\s*\|?\s*$")
    for doc in sorted((pdk_root() / "libs.tech/klayout/tech/drc/docs").glob("*.md")):
        for line in doc.read_text().splitlines():
            m = row.match(line)
            if m:
                yield f"{m.group(1)}_{m.group(2)}", float(m.group(3))


def rule(name: str) -> float:
    try:
        return float(rules()[name])
    except KeyError:
        raise SystemExit(f"grpadff: rule {name} not in the kit tech json") from None


@functools.cache
def layers() -> dict:
    """'Metal1.pin' -> (8, 2), from the kit layer properties file."""
    text = kit_file("libs.tech/klayout/tech/sg13g2.lyp").read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    return {name: (int(l), int(d)) for name, l, d in pairs}


def layer(name: str) -> tuple:
    """Layer by kit name; a bare name means its drawing purpose."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers()[key]
    except KeyError:
        raise SystemExit(f"grpadff: layer {key} not in the kit layer table") from None


def _lef_macro_size(path: Path, macro: str) -> tuple:
    text = path.read_text()
    m = re.search(rf"MACRO {re.escape(macro)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise SystemExit(f"grpadff: MACRO {macro} has no SIZE in {path.name}")
    return float(m.group(1)), float(m.group(2))


@functools.cache
def pad_slice_width() -> float:
    """Width of the kit's sg13g2_IOPadIn, the width of one grpadff pad slice."""
    return _lef_macro_size(kit_file("libs.ref/sg13g2_io/lef/sg13g2_io.lef"), "sg13g2_IOPadIn")[0]


def kit_cell_size(cell: str) -> tuple:
    return _lef_macro_size(kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"), cell)


@functools.cache
def routing_pitch() -> dict:
    """{'Metal1': 0.42, ...} from the kit tech LEF."""
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    out = {}
    for m in re.finditer(r"LAYER (\w+)\s+TYPE\s+ROUTING\s*;(.*?)END \1", text, re.S):
        p = re.search(r"PITCH\s+([\d.]+)", m.group(2))
        if p:
            out[m.group(1)] = float(p.group(1))
    return out


@functools.cache
def via_landing(cut: str, metal: str) -> float:
    """the narrowest side of `metal` in the kit tech LEF's DEFAULT vias through `cut` (the landing a router puts
    on a pin of that metal: 0.21 um of Metal2 for Via2)"""
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    sides = []
    for m in re.finditer(r"Via\s+\S+\s+DEFAULT(.*?)END\s+\S+", text, re.S):
        body = m.group(1)
        if not re.search(rf"LAYER\s+{cut}\s*;", body):
            continue
        r = re.search(rf"LAYER\s+{metal}\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body)
        if r:
            x0, y0, x1, y1 = map(float, r.groups())
            sides.append(min(x1 - x0, y1 - y0))
    if not sides:
        raise SystemExit(f"kit tech LEF: no DEFAULT via through {cut} with {metal}")
    return round(min(sides), 4)


@functools.cache
def manufacturing_grid() -> float:
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    return float(re.search(r"MANUFACTURINGGRID\s+([\d.]+)", text).group(1))
