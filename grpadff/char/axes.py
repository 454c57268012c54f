"""The kit's table axes and thresholds of a corner, read from the kit stdcell Liberty of that corner:
delay slews and loads (TIMING_DELAY_7x7ds1), the constraint index (CONSTRAINT_4x4) and the points of it
the template keeps (char.constraint_points), the slew thresholds."""
import re
from functools import cache

from grpadff import kit
from grpadff.template import value


def kit_lib_path(corner):
    """the kit's Liberty of the corner: grpadff_<suffix> (template corners.<c>.lib) is sg13g2_stdcell_<suffix>"""
    suffix = value("corners")[corner]["lib"].removeprefix(value("library") + "_")
    return kit.kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{suffix}.lib")


def _template_index(text, name, which):
    m = re.search(rf"_template \({name}\) \{{.*?{which} \(\"([^\"]+)\"\);", text, re.S)
    if not m:
        raise SystemExit(f"grpadff: the kit Liberty has no template {name} with {which}")
    return [float(x) for x in m.group(1).split(",")]


@cache
def kit_axes(corner) -> dict:
    """slews (ns), loads (pF) and thresholds (%) of the kit's delay tables for this corner, and its
    constraint index (ns)"""
    text = kit_lib_path(corner).read_text()
    th = {k: float(v) for k, v in re.findall(r"^\s*(\w+_threshold_pct_\w+) : ([\d.]+);", text, re.M)}
    return {"slews": _template_index(text, "TIMING_DELAY_7x7ds1", "index_1"),
            "loads": _template_index(text, "TIMING_DELAY_7x7ds1", "index_2"),
            "constraint_index": _template_index(text, "CONSTRAINT_4x4", "index_1"),
            "thresholds": th}


def constraint_slews(corner) -> list:
    """the slews (ns) of the constraint and pulse-width tables: the points of the kit's CONSTRAINT_4x4
    index named by the template (char.constraint_points), first and last included (the kit's whole range)"""
    kit_index = kit_axes(corner)["constraint_index"]
    points = value("char.constraint_points")
    if points[0] != 0 or points[-1] != len(kit_index) - 1 or sorted(set(points)) != points:
        raise SystemExit(f"template/grpadff.yaml: char.constraint_points = {points}: must rise from 0 to "
                         f"{len(kit_index) - 1} (the kit's constraint index has {len(kit_index)} points)")
    return [kit_index[i] for i in points]


def slew_fraction(corner) -> float:
    """the part of a full 0-100 % ramp between the kit's slew thresholds (0.6 for 20-80 %)"""
    th = kit_axes(corner)["thresholds"]
    return (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100


def ramp(corner, slew) -> float:
    """full 0-100 % duration (ns) of a linear input ramp whose Liberty slew is `slew`"""
    return slew / slew_fraction(corner)
