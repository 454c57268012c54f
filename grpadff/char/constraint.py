"""Setup, hold, recovery and removal of a flop as tables over (constrained pin slew, clock slew), the
kit's CONSTRAINT template shape (index_1 the constrained pin's transition, index_2 the clock's), each
entry the worst over the data settings that next_state allows (grpadff.char.settings).

Liberty's rise_constraint is the constrained pin's rising edge: for setup and recovery the edge before
the clock edge, for hold and removal the edge after it. A setup (recovery) passes when the clock edge
stores the new level within char.pushout of its clk->Q with the pin settled long before; a hold passes
when the edge stores the old level so, the pin's move after it changing nothing; a removal when the
clock edge inside the clear (preset) stores nothing."""
from concurrent.futures import ThreadPoolExecutor
from functools import partial

from grpadff.char import axes, search
from grpadff.char.bench import MARGIN, Wave, capture_measures, capture_result, judged, settle, tran, waves_text
from grpadff.char.settings import async_pins, constraint_settings, loading, release_settings
from grpadff.logic import data_pins
from grpadff.template import value

PROCEDURE = "constraint"


def window(dut, slew, clock_slew):
    """how far (ns) before or after the clock edge a deck can move the constrained pin: at the window's end the
    pin's ramp and the clock's are char.settle apart"""
    return settle() + (dut.ramp(slew) + dut.ramp(clock_slew)) / 2


def _outputs():
    """the load on each output while constraints are measured"""
    return {"Q": value("char.constraint_load"), "Q_N": value("char.constraint_load")}


def data_deck(dut, s, kind, edge, sd, sc, x):
    """setup (kind 'setup') or hold of data pin s.pin making `edge` x ns before (after) the measured edge"""
    rc, rd, f = dut.ramp(sc), dut.ramp(sd), dut.fast
    clk, a = dut.ff["clocked_on"], 0 if edge == "rise" else 1
    xmax = window(dut, sd, sc)
    t1 = MARGIN + rc / 2
    t2 = t1 + rc + settle()
    t_set = t2 + rc / 2 + MARGIN
    T = t_set + f + xmax + rd / 2 + MARGIN
    end = T + max(xmax + rd / 2, rc / 2) + settle()
    load = loading(dut.model, s.state)
    waves = {p: Wave(p, v) for p, v in load.items()}
    for p, v in (*s.levels, (s.pin, a)):
        if v != load[p]:
            waves[p].edge(t_set, v, f)
    waves[s.pin].edge(T - x if kind == "setup" else T + x, 1 - a, rd)
    waves[clk] = Wave(clk, 0).edge(t1, 1, rc).edge(t2, 0, rc).edge(T, 1, rc)
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in async_pins(dut.model)]
    control = [tran(end)] + capture_measures(dut, "Q", (f"v({clk})", "rise=2"), t_set + f, end)
    return dut.deck(f"{kind} of {s.pin} {edge} ({s.label()}) x={x:.4f} ns, slews {sd}/{sc}", sources,
                    _outputs(), control)


def release_deck(dut, pin, s, kind, sr, sc, x):
    """recovery (kind 'recovery') or removal of clear/preset `pin`: its release (rise) x ns before (after)
    the only clock edge, from the forced state, the data at s's levels"""
    rc, rr, f = dut.ramp(sc), dut.ramp(sr), dut.fast
    clk = dut.ff["clocked_on"]
    xmax = window(dut, sr, sc)
    T = MARGIN + f + xmax + rr / 2 + MARGIN
    end = T + max(xmax + rr / 2, rc / 2) + settle()
    waves = {p: Wave(p, v) for p, v in s.levels}
    waves[pin] = Wave(pin, 0).edge(T - x if kind == "recovery" else T + x, 1, rr)
    waves[clk] = Wave(clk, 0).edge(T, 1, rc)
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in async_pins(dut.model) if p != pin]
    control = [tran(end)] + capture_measures(dut, "Q", (f"v({clk})", "rise=1"), MARGIN, end)
    return dut.deck(f"{kind} of {pin} ({s.label()}) x={x:.4f} ns, slews {sr}/{sc}", sources, _outputs(), control)


class Check:
    """one constraint of one pin and edge: passes(setting, slews, x), each setting's nominal clk->Q kept"""

    def __init__(self, dut, pin, kind, edge):
        self.dut, self.pin, self.kind, self.edge = dut, pin, kind, edge
        self.forced = dict(async_pins(dut.model)).get(pin)
        self._nominal, self._seen = {}, {}

    def settings(self):
        if self.forced is None:
            return constraint_settings(self.dut.model, self.pin, self.edge, self.kind)
        return release_settings(self.dut.model, self.forced)

    def target(self, s):
        return self.forced if self.kind == "removal" else s.target

    def deck(self, s, sd, sc, x):
        if self.forced is None:
            return data_deck(self.dut, s, self.kind, self.edge, sd, sc, x)
        return release_deck(self.dut, self.pin, s, self.kind, sd, sc, x)

    def verdict(self, s, sd, sc, x, nominal=None):
        out = self.dut.run(PROCEDURE, self.deck(s, sd, sc, x), f"{self.pin}_{self.kind}_{self.edge}")
        return judged(self.dut, capture_result(out), s.state, self.target(s), nominal)

    def nominal(self, s, sd, sc):
        """clk->Q of the capture with the pin's move far from the edge (None for a kept level)"""
        if self.target(s) == s.state:
            return None
        key = (s, sc)
        if key not in self._nominal:
            t = self.verdict(s, sd, sc, window(self.dut, sd, sc))
            if t is None:
                raise RuntimeError(f"{self.dut.cell} {self.dut.corner}: {self.kind} of {self.pin} {self.edge}: no capture "
                                   f"with the pin far from the edge ({s.label()}, clock slew {sc}); see {self.dut.run_dir}")
            self._nominal[key] = t
        return self._nominal[key]

    def passes(self, s, sd, sc, x) -> bool:
        key = (s, sd, sc, round(x, 9))
        if key not in self._seen:   # a search may ask again for a point it has (worst() then bracket())
            self._seen[key] = self.verdict(s, sd, sc, x, self.nominal(s, sd, sc)) is not None
        return self._seen[key]

    def limit(self, sd, sc, guesses, first=None):
        """the worst limit over the settings at one table point: (ns, worst setting, {setting: its own limit
        where searched}); guesses: setting -> where its limit should lie (from its neighbours); first: the
        setting searched first (the worst at the neighbouring point); another one is tried at the worst so
        far, and searched above it only when it fails there"""
        xmax = window(self.dut, sd, sc)
        what = f"{self.dut.cell} {self.dut.corner} {self.kind} of {self.pin} {self.edge} at slews {sd}/{sc}"
        found = {}

        def limit_of(s, at):
            ok = partial(self.passes, s, sd, sc)
            if at is None:
                found[s] = search.bracket(ok, guesses.get(s, 0.0), -xmax, xmax, what)
            else:   # fails at `at`: its limit lies above
                found[s] = search.bracket(ok, max(guesses.get(s, at), at + search.params()["resolution"]), at, xmax, what)
            return found[s]
        order = sorted(self.settings(), key=lambda s: s != first)
        v, worst = search.worst(order, limit_of, lambda s, x: self.passes(s, sd, sc, x), what)
        return v, worst, found

    @staticmethod
    def guess(values, row, j):
        """the limit at the next point, from its neighbours: along the row with the previous row's step (None
        where a neighbour was not searched)"""
        if row and row[-1] is not None:
            step = values[-1][j] - values[-1][j - 1] if values and None not in (values[-1][j], values[-1][j - 1]) else 0.0
            return row[-1] + step
        if values and values[-1][0] is not None:
            back = values[-1][0] - values[-2][0] if len(values) > 1 and values[-2][0] is not None else 0.0
            return values[-1][0] + back
        return None

    def table(self):
        """values[i][j] at (constrained pin slew i, clock slew j), and the worst setting of each; every setting
        searched from its own neighbours (the settings' limits differ by up to 80 ps and swap places)"""
        slews = axes.constraint_slews(self.dut.corner)
        settings = self.settings()
        own = {s: [] for s in settings}        # each setting's limits where searched, None elsewhere
        values, which, last = [], [], None
        for i, sd in enumerate(slews):
            row, names = [], []
            for s in settings:
                own[s].append([])
            for j, sc in enumerate(slews):
                worst_guess = self.guess(values, row, j)
                guesses = {}
                for s in settings:
                    g = self.guess(own[s][:-1], own[s][-1], j)
                    guesses[s] = g if g is not None else (worst_guess if worst_guess is not None else 0.0)
                v, last, found = self.limit(sd, sc, guesses, last)
                for s in settings:
                    own[s][-1].append(found.get(s))
                row.append(v)
                names.append(last.label())
            values.append(row)
            which.append(names)
        return values, which


KINDS = {"data": (("setup", "setup_rising"), ("hold", "hold_rising")),
         "async": (("recovery", "recovery_rising"), ("removal", "removal_rising"))}


def measure(dut, result):
    """{'constraints': {pin: [{type, related, index_1, index_2, rise, fall, worst_setting}]}}"""
    slews = axes.constraint_slews(dut.corner)
    jobs = [(p, kind, lib, edge) for p in data_pins(dut.model) for kind, lib in KINDS["data"] for edge in ("rise", "fall")]
    jobs += [(p, kind, lib, "rise") for p, _ in async_pins(dut.model) for kind, lib in KINDS["async"]]
    with ThreadPoolExecutor(len(jobs)) as pool:
        tables = list(pool.map(lambda j: Check(dut, j[0], j[1], j[3]).table(), jobs))
    out = {}
    for (pin, kind, lib, edge), (values, which) in zip(jobs, tables):
        groups = out.setdefault(pin, [])
        group = next((g for g in groups if g["type"] == lib), None)
        if group is None:
            group = {"type": lib, "related": dut.ff["clocked_on"], "index_1": slews, "index_2": slews, "worst_setting": {}}
            groups.append(group)
        group[edge] = values
        group["worst_setting"][edge] = which
    return {"constraints": out}
