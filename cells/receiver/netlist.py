"""receiver.cdl (kit LVS device lines) -> ngspice subcircuits (X instances of the kit models)."""
import re
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
CDL = HERE / "receiver.cdl"
CELLS = ("grpadff_drecl", "grpadff_vbb", "grpadff_ecl2cmos")


def design() -> dict:
    return yaml.safe_load((HERE / "receiver.yaml").read_text())


def cdl_text(path: Path = CDL) -> str:
    return Path(path).read_text()


def _params(tokens):
    return " ".join(t.lower() if not t.lower().startswith("nx") else "Nx=" + t.split("=")[1] for t in tokens)


def to_ngspice(text: str) -> str:
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        t = s.split()
        k = t[0][0].upper()
        if k == "R":      # Rn a b sub model w l b m
            out.append(f"X{t[0]} {t[1]} {t[2]} {t[3]} {t[4]} {_params(t[5:])}")
        elif k == "Q":    # Qn c b e s npn13G2 Nx
            keep = [x for x in t[6:] if x.split("=")[0].lower() not in ("we", "le")]   # layout-only (DRC) values
            out.append(f"X{t[0]} {' '.join(t[1:5])} {t[5]} {' '.join(keep)}")
        elif k == "M":    # Mn d g s b model W L
            out.append(f"X{t[0]} {' '.join(t[1:5])} {t[5]} {_params(t[6:])}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt(text: str, cell: str) -> list:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"receiver: no .subckt {cell}")
    return m.group(1).split(), [ln.split() for ln in m.group(2).splitlines() if ln.strip() and not ln.startswith("*")]


def bjts(text: str, cell: str) -> dict:
    """Q name -> (collector, base, emitter) subcircuit nodes"""
    _, lines = subckt(text, cell)
    return {t[0]: (t[1], t[2], t[3]) for t in lines if t[0][0].upper() == "Q"}


def resistors(text: str, cell: str) -> dict:
    """R name -> (a, b, model, w_um, l_um)"""
    _, lines = subckt(text, cell)
    out = {}
    for t in lines:
        if t[0][0].upper() == "R":
            kv = dict(x.lower().split("=") for x in t[5:])
            out[t[0]] = (t[1], t[2], t[4], float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u")))
    return out
