"""grpadff_tap: substrate tie (ptap under VSS) and NWell tie (ntap under VDD), centred on the rails."""
from grpadff import kit
from grpadff.draw import CellDrawing, snap
from grpadff.template import site, value

TAP_SITES = 2


def tie_contacts(d: CellDrawing, x0, x1, yc):
    cnt, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    usable = x1 - x0 - 2 * kit.rule("Cnt_c")
    n = int((usable - cnt) / (cnt + space) + 1e-9) + 1
    first = (x0 + x1) / 2 - (n - 1) * (cnt + space) / 2
    for i in range(n):
        d.square("Cont", snap(first + i * (cnt + space)), yc, cnt)


def tap(layout) -> CellDrawing:
    d = CellDrawing(layout, "grpadff_tap")
    w, h = TAP_SITES * site()["width"], site()["height"]
    d.frame(w)
    half = value("taps.tie_half_height")
    # ptap: P+Activ in the substrate, pSD around it (pSD.c1), under the VSS rail
    px = value("devices.activ_edge_inset")
    d.box("Activ", px, -half, w - px, half)
    enc = max(kit.rule("pSD_c1"), (kit.rule("pSD_a") - 2 * half) / 2)
    d.box("pSD", 0, -half - enc, w, half + enc)
    tie_contacts(d, px, w - px, 0)
    # ntap: N+Activ in the NWell (NW.e enclosure), under the VDD rail
    nx = kit.rule("NW_e")
    d.box("Activ", nx, h - half, w - nx, h + half)
    tie_contacts(d, nx, w - nx, h)
    return d
