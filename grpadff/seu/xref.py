"""Schematic net -> net of another netlist of the same cell (an extraction, a layout's own connectivity),
by KLayout's netlist comparer (the engine of the kit's LVS deck) on the pin-and-device structure:
MOS devices with W and L, parallel fingers combined, the pins paired by name."""
import klayout.db as db

from grpadff.seu.netlist import Circuit

W_TOLERANCE = 0.01     # relative: an extracted width is the drawn one (the same layout)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def device_classes(netlist) -> dict:
    out = {}
    for name in MODELS:
        dc = db.DeviceClassMOS3Transistor()
        dc.name = name
        dc.equal_parameters = (db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_W, 0.0, W_TOLERANCE) +
                               db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_L, 0.0, W_TOLERANCE))
        netlist.add(dc)
        out[name] = dc
    return out


def to_klayout(circuit: Circuit) -> db.Netlist:
    """a KLayout netlist of the circuit (bulk terminals dropped: the rails in every cell here)"""
    nl = db.Netlist()
    classes = device_classes(nl)
    top = db.Circuit()
    top.name = circuit.name
    nl.add(top)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = top.create_net(name)
        return nets[name]

    for p in circuit.pins:
        top.connect_pin(top.create_pin(p), net(p))
    for d in circuit.devices:
        if d.model not in classes:
            raise SystemExit(f"{circuit.name}: device {d.name} has model {d.model}, not one of {', '.join(MODELS)}")
        dev = top.create_device(classes[d.model], d.name)
        for term, n in (("S", d.s), ("G", d.g), ("D", d.d)):
            dev.connect_terminal(term, net(n))
        dev.set_parameter("W", d.w)
        dev.set_parameter("L", d.l)
    nl.combine_devices()
    return nl


def compare(a: db.Netlist, b: db.Netlist, what: str) -> dict:
    """net name of a -> net name of b; refused, naming the cell and the first unmatched nets, unless the
    two netlists match"""
    cmp = db.NetlistComparer()
    xref = db.NetlistCrossReference()
    ok = cmp.compare(a, b, xref)
    pairs, bad = {}, []
    for cp in xref.each_circuit_pair():
        for np in xref.each_net_pair(cp):
            first, second = np.first(), np.second()
            if first is None or second is None or np.status() not in (db.NetlistCrossReference.Match,
                                                                     db.NetlistCrossReference.MatchWithWarning):
                bad.append(f"{first.name if first else '-'}/{second.expanded_name() if second else '-'}")
            else:
                pairs[first.name] = second.expanded_name()
    if not ok or bad:
        raise SystemExit(f"{what}: the netlists do not match ({', '.join(bad[:6]) or 'devices differ'})")
    return pairs


def net_map(schematic: Circuit, other: Circuit, what: str = "") -> dict:
    return compare(to_klayout(schematic), to_klayout(other), what or f"{schematic.name}: schematic against extraction")
