"""The hand-written schematics (cells/<family>/*.cdl) and lib/grpadff.cdl made from them."""
import re

from grpadff.template import REPO

CDL = REPO / "lib" / "grpadff.cdl"


def sources() -> list:
    from grpadff.library import DESIGN, FAMILIES
    undrawn = {REPO / "cells" / d for d in DESIGN}
    return sorted(p for fam in FAMILIES for p in (REPO / "cells" / fam).glob("*.cdl") if p not in undrawn)


def library_text() -> str:
    parts = ["* grpadff schematic netlist: the hand-written cells/<family>/*.cdl, concatenated\n"]
    parts += [f"\n* ---- {p.relative_to(REPO)}\n" + p.read_text() for p in sources()]
    return "".join(parts)


def all_text() -> str:
    """the library's schematics and those of the cells not drawn yet (library.DESIGN)"""
    from grpadff.library import DESIGN
    extra = sorted(REPO / "cells" / d for d in DESIGN)
    return library_text() + "".join(f"\n* ---- {p.relative_to(REPO)}\n" + p.read_text() for p in extra)


def subckt_pins(text: str) -> dict:
    """cell -> pin list"""
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)}


def wrapper(cell: str, text: str, right: str = "grpadff_tap", tap: str = "grpadff_tap") -> str:
    """the LVS top as grpadff.lvs draws it: tap | cell | right (a tap, or an inverter probe whose
    pins become ports of the top)"""
    pins = subckt_pins(text)
    ports = list(pins[cell])
    if right == tap:
        rline = f"XR VDD VSS {tap}"
    else:
        rpins = list(pins[right])  # the probe's labels become top ports under their own names
        if set(rpins) & set(ports) - {"VDD", "VSS"}:
            raise SystemExit(f"{cell}: shares a pin name with the LVS probe {right}")
        ports += [p for p in rpins if p not in ports]
        rline = f"XR {' '.join(rpins)} {right}"
    return (f".subckt lvs_{cell} {' '.join(ports)}\n"
            f"XL VDD VSS {tap}\nXC {' '.join(pins[cell])} {cell}\n{rline}\n.ends lvs_{cell}\n")
