"""Where each flop of the upset table comes from: a grpadff flop's hand schematic (lib CDL) and its
Magic extraction (build/pex); a kit flop's schematic SPICE and CDL, and its own layout from the kit GDS
extracted by the same Magic flow (measurement only, build/report/kitpex). A kit flop takes the function
(pins, clock, loading levels) of the grpadff flop it is the twin of (template kit_twins.flops)."""
from pathlib import Path

from grpadff import kit
from grpadff.logic import asynchronous_pins, sequential
from grpadff.seu.netlist import Circuit, read, read_file
from grpadff.template import BUILD, value

KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_PEX = BUILD / "report" / "kitpex"
VIEWS = ("schematic", "extracted")


def is_kit(cell: str) -> bool:
    return cell.startswith("sg13g2_")


def model(cell: str) -> str:
    """the grpadff flop whose function applies"""
    if not is_kit(cell):
        if not sequential(cell):
            raise SystemExit(f"{cell}: not a grpadff flop")
        return cell
    for ours, twin in value("kit_twins.flops").items():
        if twin == cell:
            return ours
    raise SystemExit(f"{cell}: no grpadff flop names it as its kit twin (template kit_twins.flops)")


def clock_pin(cell: str) -> str:
    return sequential(model(cell))["clocked_on"]


def quiet(cell: str) -> dict:
    """the asynchronous inputs at their inactive (high) levels"""
    return {p: 1 for p, _ in asynchronous_pins(sequential(model(cell)))}


def schematic(cell: str) -> Circuit:
    """the hand schematic (grpadff) or the kit's schematic SPICE"""
    if is_kit(cell):
        return read_file(kit.kit_file(KIT_SPICE), cell)
    from grpadff.schematic import all_text
    return read(all_text(), cell)


def schematic_cdl(cell: str) -> Circuit:
    """the netlist a layout is compared with: the hand CDL (grpadff) or the kit CDL"""
    return read_file(kit.kit_file(KIT_CDL), cell) if is_kit(cell) else schematic(cell)


def kit_extracted(cell: str) -> Path:
    """a kit cell's own layout extracted by our Magic flow"""
    from grpadff import pex
    path = KIT_PEX / f"{cell}.spice"
    if not path.exists():
        pex.extract(cell, gds=kit.kit_file(KIT_GDS), out_dir=KIT_PEX)
    return path


def drawn(cell: str) -> bool:
    """a library cell (drawn, extracted); else a cell of library.DESIGN measured from its schematic"""
    from grpadff.library import generators
    return cell in generators()


def extracted_path(cell: str) -> Path:
    if is_kit(cell):
        return kit_extracted(cell)
    path = BUILD / "pex" / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"{cell}: no extracted netlist {path.relative_to(BUILD.parent)} (make pex)")
    return path


def netlist_path(cell: str, view: str) -> Path:
    """the netlist simulated for a view: 'extracted' (every drawn cell) or 'schematic' (kit cells, and grpadff
    cells not drawn yet: a drawn grpadff cell is measured after extraction)"""
    if view == "extracted":
        return extracted_path(cell)
    if view == "schematic" and is_kit(cell):
        return kit.kit_file(KIT_SPICE)
    if view == "schematic" and not drawn(cell):
        from grpadff.seqbench import schematic_spice
        path = BUILD / "seu" / "schematic" / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.exists() or path.read_text() != schematic_spice(cell):
            path.write_text(schematic_spice(cell))
        return path
    raise SystemExit(f"{cell}: no {view} view in the upset table ({', '.join(VIEWS)}; schematic for kit cells)")


def gds_path(cell: str) -> tuple:
    """(GDS file, top cell) of the cell's layout"""
    if is_kit(cell):
        return kit.kit_file(KIT_GDS), cell
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.exists():
        raise SystemExit(f"{cell}: no layout {path.relative_to(BUILD.parent)} (make cells)")
    return path, cell
