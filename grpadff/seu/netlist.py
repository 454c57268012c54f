"""Transistor netlists as data: one subcircuit's pins and MOS devices, read from a hand CDL (M lines),
the kit's SPICE (X lines) or a Magic extraction (X lines with coupling capacitors, which are skipped)."""
import re
from dataclasses import dataclass, field, replace

from grpadff.spice import logical_lines

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}   # -> um


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # 'n' or 'p'
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float         # um
    l: float         # um

    def terminals(self):
        return (self.d, self.s)


@dataclass
class Circuit:
    name: str
    pins: list
    devices: list = field(default_factory=list)

    def nets(self) -> set:
        return {n for d in self.devices for n in (d.d, d.g, d.s)} | set(self.pins)

    def without(self, device: str) -> "Circuit":
        """a copy with one device removed (a damaged schematic); refused when the device is absent"""
        if device not in {d.name for d in self.devices}:
            raise SystemExit(f"{self.name}: no device {device} to remove")
        return Circuit(self.name, list(self.pins), [d for d in self.devices if d.name != device])

    def scaled(self, device: str, factor: float) -> "Circuit":
        """a copy with one device's width scaled"""
        if device not in {d.name for d in self.devices}:
            raise SystemExit(f"{self.name}: no device {device} to scale")
        return Circuit(self.name, list(self.pins),
                       [replace(d, w=d.w * factor) if d.name == device else d for d in self.devices])


def length_um(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a length: {text}")
    return float(m.group(1)) * SCALE[m.group(2)]


def _device(tokens):
    """a MOS device from an M or X line, or None (capacitors, other instances)"""
    name = tokens[0]
    if name[0].upper() not in "MX":
        return None
    plain = [t for t in tokens[1:] if "=" not in t]
    params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
    models = [i for i, t in enumerate(plain) if re.search(r"(n|p)mos", t, re.I)]
    if not models or len(plain[:models[0]]) != 4:
        return None
    model = plain[models[0]]
    d, g, s, b = plain[:4]
    kind = "p" if "pmos" in model.lower() else "n"
    width = length_um(params["w"]) * float(params.get("m", "1"))   # m parallel copies: one device of m times the width
    return Device(name, kind, model, d, g, s, b, width, length_um(params["l"]))


def read(text: str, cell: str) -> Circuit:
    """subcircuit `cell` of a SPICE/CDL text; refused, naming the cell, when it is missing or has no MOS device"""
    circuit = None
    for line in logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if tok[1] == cell:
                circuit = Circuit(cell, [t for t in tok[2:] if "=" not in t])
            continue
        if circuit is None:
            continue
        if head.startswith(".ends"):
            break
        dev = _device(tok)
        if dev:
            circuit.devices.append(dev)
    if circuit is None:
        raise SystemExit(f"{cell}: no .subckt {cell} in the netlist")
    if not circuit.devices:
        raise SystemExit(f"{cell}: the subcircuit holds no MOS device")
    return circuit


def read_file(path, cell: str) -> Circuit:
    from pathlib import Path
    return read(Path(path).read_text(), cell)
