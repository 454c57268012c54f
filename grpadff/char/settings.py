"""The data settings of a flop that next_state allows, read from its Liberty function (grpadff.logic):
which levels load a stored value, under which levels of the other inputs (and the stored state) a pin
decides the next state, and what the edge must then store."""
import itertools
from dataclasses import dataclass

from grpadff.logic import STATE, asynchronous_pins, data_pins, evaluate, sequential


def next_state(ff, levels, q):
    return evaluate(ff["next_state"], {STATE: q, **levels})


def reads_state(ff) -> bool:
    return STATE in ff["next_state"]


def loading(cell, v) -> dict:
    """levels of the data pins under which an edge stores v whatever the state (the first such, in pin
    order): how a deck puts a known value into the flop"""
    ff, pins = sequential(cell), data_pins(cell)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, bits))
        if all(next_state(ff, levels, q) == v for q in (0, 1)):
            return levels
    raise SystemExit(f"{cell}: no data levels store {v} at an edge")


@dataclass(frozen=True)
class Setting:
    """one measurement condition of pin `pin`: the other data pins' levels, the state stored before the
    measured edge, the level the edge must store (target), and whether that is a Q transition (visible)
    or Q keeping its level"""
    pin: str
    levels: tuple            # ((pin, level), ...) of the other data pins
    state: int
    target: int

    @property
    def visible(self) -> bool:
        return self.target != self.state

    def label(self) -> str:
        return ",".join(f"{p}={v}" for p, v in self.levels) + f",{STATE}={self.state}"


def constraint_settings(cell, pin, edge, kind) -> list:
    """every setting of data pin `pin` for its `edge` (rise: 0 -> 1) under a setup or hold check: the
    other data pins (and the state, when next_state reads it) at levels where pin decides next_state.
    Setup: the edge must store next_state after the pin's move (the state is the value before it, so the
    capture shows). Hold: the edge must store next_state before the move (the state the value after it)."""
    ff = sequential(cell)
    a = 0 if edge == "rise" else 1
    others = [p for p in data_pins(cell) if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        for q in ((0, 1) if reads_state(ff) else (None,)):
            before, after = next_state(ff, {**levels, pin: a}, q or 0), next_state(ff, {**levels, pin: 1 - a}, q or 0)
            if before == after:
                continue
            target = after if kind == "setup" else before
            state = q if q is not None else 1 - target
            s = Setting(pin, tuple(levels.items()), state, target)
            if s not in out:
                out.append(s)
    if not out:
        raise SystemExit(f"{cell}: {pin} never decides next_state")
    return out


def release_settings(cell, forced) -> list:
    """settings of the recovery/removal checks of a clear (preset) pin: the data levels under which the
    edge after the release stores the level the pin does not force, from the forced state"""
    ff, pins = sequential(cell), data_pins(cell)
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, bits))
        if next_state(ff, levels, forced) == 1 - forced:
            out.append(Setting("", tuple(levels.items()), forced, 1 - forced))
    return out


def async_pins(cell) -> list:
    return asynchronous_pins(sequential(cell))
