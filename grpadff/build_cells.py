"""make cells: GDS of every cell into build/gds/<cell>.gds and the library build/gds/grpadff.gds."""
import sys

from grpadff.draw import new_layout
from grpadff.library import generators
from grpadff.template import BUILD, site


def build(selected=None):
    out = BUILD / "gds"
    out.mkdir(parents=True, exist_ok=True)
    lib = new_layout()
    for name, gen in generators().items():
        if selected and name not in selected:
            continue
        ly = new_layout()
        d = gen(ly)
        ly.write(str(out / f"{name}.gds"))
        gen(lib)
        print(f"[cells] {name:20s} {d.width:5.2f} x {site()['height']} um  -> build/gds/{name}.gds", flush=True)
    lib.write(str(out / "grpadff.gds"))
    print("[cells] library -> build/gds/grpadff.gds")


if __name__ == "__main__":
    build(sys.argv[1:] or None)
