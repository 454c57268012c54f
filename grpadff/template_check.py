"""The template table against the kit: routing pitches from the tech LEF, rule values from the rule
json, latch-up distances LU.a/LU.b. Returns readable errors, one per broken relation."""
import sys

import yaml

from grpadff import kit
from grpadff.template import REPO


BRIDGE_KEYS = ("m3_track", "m3_track_2", "m3_track_3")


def errors(t: dict) -> list:
    r, pitch = kit.rule, kit.routing_pitch()
    s, d, w, tp, p = t["site"], t["devices"], t["wells"], t["taps"], t["pins"]
    h, rw = s["height"], t["rails"]["width"]
    checks = [
        (abs(s["width"] - pitch["Metal2"]) < 1e-9, f"site width {s['width']} != Metal2 pitch {pitch['Metal2']}"),
        (abs(h - s["m1_tracks"] * pitch["Metal1"]) < 1e-9, f"site height {h} != {s['m1_tracks']} x Metal1 pitch {pitch['Metal1']}"),
        (rw >= r("M1_a"), f"rail width {rw} < M1.a {r('M1_a')}"),
        (rw / 2 >= r("Cnt_a") / 2 + r("M1_c1"), "rails do not cover the tie contacts with M1.c1"),
        (w["psd_bottom"] == w["nwell_bottom"], "pSD and NWell edges differ"),
        (w["nwell_bottom"] - r("NW_d") > d["nmos_bottom"], "no room for NMOS below NWell minus NW.d"),
        (d["pmos_top"] - r("NW_c") > w["nwell_bottom"], "no room for PMOS above NWell plus NW.c"),
        (w["nwell_overhang"] >= tp["tie_half_height"] + r("NW_e"), "NWell overhang does not enclose the ntap by NW.e"),
        (d["pmos_top"] + r("pSD_c") <= h - tp["tie_half_height"] - r("pSD_d1"), "pSD band cannot enclose PMOS (pSD.c) and clear the ntap (pSD.d1)"),
        (d["activ_edge_inset"] >= max(r("pSD_c"), r("Act_b") / 2), "Activ edge inset < max(pSD.c, Act.b/2)"),
        (d["poly_edge_inset"] >= r("Gat_b") / 2, "GatPoly edge inset < Gat.b/2"),
        (d["m1_edge_inset"] >= r("M1_b") / 2, "Metal1 edge inset < M1.b/2"),
        (d["l"] >= r("Gat_a"), "channel length below Gat.a"),
        (tp["pitch"] / 2 <= min(r("LU_a"), r("LU_b")), f"tap pitch {tp['pitch']} leaves more than LU.a/LU.b = {r('LU_a')} um to a tie"),
        (2 * tp["tie_half_height"] >= r("Act_a"), "tie Activ narrower than Act.a"),
        (p["width"] >= max(r("M2_a"), r("V1_a") + 2 * r("M2_c")), "pin width below M2.a or Via1 + 2 M2.c"),
        (p["via_bar_height"] >= r("V1_a") + 2 * r("V1_c"), "Via1 bar below Via1 + 2 V1.c"),
        (p["width"] * p["length"] >= r("M2_d"), "pin area below M2.d"),
        (0 <= t["receiver"]["strap_track"] < s["m1_tracks"], "receiver strap track outside the site"),
        (all(0 <= t["bridges"][k] < s["m1_tracks"] and t["bridges"][k] != t["receiver"]["strap_track"] for k in BRIDGE_KEYS)
         and len({t["bridges"][k] for k in BRIDGE_KEYS}) == len(BRIDGE_KEYS),
         "flop Metal3 bridge track outside the site, on the receiver strap track, or two bridge tracks the same"),
    ]
    return [msg for ok, msg in checks if not ok]


def main(path=None):
    t = yaml.safe_load(open(path or REPO / "template" / "grpadff.yaml"))
    errs = errors(t)
    for e in errs:
        print(f"[template] {e}")
    print(f"[template] {len(errs)} broken relations")
    return len(errs)


if __name__ == "__main__":
    sys.exit(1 if main(*sys.argv[1:]) else 0)
