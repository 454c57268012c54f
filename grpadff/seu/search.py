"""The critical charge of one strike point, by count: a bound that first proves an upset (a start,
doubled at most seu.bound_doublings times), then seu.steps halvings between 0 and that bound."""
from dataclasses import dataclass

from grpadff.template import value


class NoUpset(Exception):
    """the state held up to the largest bound the doublings reach"""

    def __init__(self, what, bound):
        super().__init__(f"{what}: no upset up to {bound:g} fC ({value('seu.bound_doublings')} doublings of the start)")
        self.bound = bound


@dataclass
class Found:
    charge: float     # fC: the smallest charge proven to upset (the bracket's top)
    below: float      # fC: the largest charge proven to hold (the bracket's bottom)
    bound: float
    runs: int


def critical_charge(upsets, what, start=None) -> Found:
    """upsets(q fC) -> bool. The bound: `start` (default seu.first_bound) doubled until it upsets, at most
    seu.bound_doublings doublings (NoUpset past them); then seu.steps halvings of [0, bound]."""
    q = start or value("seu.first_bound")
    runs = 0
    for k in range(value("seu.bound_doublings") + 1):
        runs += 1
        if upsets(q):
            break
        if k == value("seu.bound_doublings"):
            raise NoUpset(what, q)
        q *= 2
    lo, hi = 0.0, q
    for _ in range(value("seu.steps")):
        mid = (lo + hi) / 2
        runs += 1
        lo, hi = (lo, mid) if upsets(mid) else (mid, hi)
    return Found(hi, lo, q, runs)
