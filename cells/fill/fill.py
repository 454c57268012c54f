"""grpadff_fill_<n>: rails, NWell and the pSD band only, n sites wide."""
from grpadff.draw import CellDrawing
from grpadff.template import site

FILL_SITES = (1, 2, 4)


def fill(layout, sites: int) -> CellDrawing:
    d = CellDrawing(layout, f"grpadff_fill_{sites}")
    d.frame(sites * site()["width"])
    d.psd_band()
    return d
