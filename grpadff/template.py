"""The template table (template/grpadff.yaml), loaded once for every generator, view writer and test."""
import functools
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


@functools.cache
def table() -> dict:
    return yaml.safe_load((REPO / "template" / "grpadff.yaml").read_text())


def site() -> dict:
    return table()["site"]


def value(path: str):
    """table value by dotted path, e.g. value('rails.width')."""
    node = table()
    for key in path.split("."):
        if key not in node:
            raise SystemExit(f"grpadff: template table has no {path}")
        node = node[key]
    return node


def track_x(i: int) -> float:
    """x of Metal2 vertical track i of a cell (site centres)."""
    w = site()["width"]
    return round(w / 2 + i * w, 4)


def m2_tracks(width: float) -> list:
    """x of the Metal2 vertical tracks inside a cell of this width."""
    return [track_x(i) for i in range(round(width / site()["width"]))]
