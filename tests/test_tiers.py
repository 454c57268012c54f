"""The four-tier generator refuses cell data that disagrees with the hand schematic, naming the cell
and the device (a wrong net beside a gate, a device left out)."""
import copy

import pytest

from grpadff.draw import new_layout
from grpadff.library import tier_specs
from grpadff.tiers import TierCell


def first_spec():
    return copy.deepcopy(tier_specs()[0])


def test_the_data_as_committed_draws():
    TierCell(new_layout(), first_spec()).draw()


def test_a_wrong_diffusion_net_is_refused():
    spec = first_spec()
    chain, rows = next((n, ch["rows"]) for n, ch in spec["chains"].items() if len(next(iter(ch["rows"].values()))) > 2)
    tier, row = next(iter(rows.items()))
    row[0] = "not_a_net"
    with pytest.raises(SystemExit, match=rf"{chain}/{tier}: {row[1]} sits between"):
        TierCell(new_layout(), spec)


def test_a_missing_device_is_refused():
    spec = first_spec()
    name, ch = next(iter(spec["chains"].items()))
    spec["chains"] = {k: v for k, v in spec["chains"].items() if k != name}
    with pytest.raises(SystemExit, match=rf"{spec['name']}: devices missing"):
        TierCell(new_layout(), spec)
