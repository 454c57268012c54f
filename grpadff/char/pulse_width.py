"""Minimum pulse widths as tables over the pin's own slew (the constraint axis): CLK high and low, each
the worse of storing a 0 and storing a 1; each clear/preset pin low. A CLK pulse passes when the edge
it belongs to stores the new level within char.pushout of its clk->Q with a wide pulse; a clear/preset
pulse passes when Q takes the forced level and keeps it after the release."""
from concurrent.futures import ThreadPoolExecutor
from functools import partial

from grpadff.char import axes, search
from grpadff.char.bench import MARGIN, Wave, capture_measures, capture_result, judged, settle, tran, waves_text
from grpadff.char.settings import async_pins, loading
from grpadff.template import value

PROCEDURE = "pulse_width"
NARROWEST = 1.05   # x the pin's own ramp: a pulse narrower than its edges is not a pulse
WIDE = 3.0         # ns beyond the ramp and settle time: the reference (nominal) pulse


def clock_deck(dut, level, v, slew, w):
    """CLK high (level 1) or low (level 0) for w ns (50 %-50 %) around the edge that stores v, from !v"""
    clk, rc, f = dut.ff["clocked_on"], dut.ramp(slew), dut.fast
    t1 = MARGIN + rc / 2
    t_set = t1 + rc / 2 + settle()
    waves = {p: Wave(p, x) for p, x in loading(dut.model, 1 - v).items()}
    for p, x in loading(dut.model, v).items():
        if x != waves[p].start:
            waves[p].edge(t_set, x, f)
    if level == 1:   # stores !v at t1, falls; the pulse: rises at T (stores v), falls at T + w
        t2 = t1 + rc + settle()
        T = max(t2, t_set) + rc + settle()
        waves[clk] = Wave(clk, 0).edge(t1, 1, rc).edge(t2, 0, rc).edge(T, 1, rc).edge(T + w, 0, rc)
        end = T + w + rc / 2 + settle() + 1.0
    else:            # stores !v at t1 and stays high; the pulse: falls at T - w, rises at T (stores v)
        T = t_set + f + rc + w + settle()
        waves[clk] = Wave(clk, 0).edge(t1, 1, rc).edge(T - w, 0, rc).edge(T, 1, rc)
        end = T + rc / 2 + settle() + 1.0
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in async_pins(dut.model)]
    control = [tran(end)] + capture_measures(dut, "Q", (f"v({clk})", "rise=2"), t_set, end)
    load = value("char.constraint_load")
    return dut.deck(f"CLK {'high' if level else 'low'} for {w:.4f} ns storing {v}, slew {slew}", sources,
                    {"Q": load, "Q_N": load}, control)


def pin_deck(dut, pin, forced, slew, w):
    """`pin` low for w ns with CLK low, the free level stored before"""
    clk, rp, f = dut.ff["clocked_on"], dut.ramp(slew), dut.fast
    t1 = MARGIN + f / 2
    t2 = t1 + f + settle()
    T = t2 + f / 2 + rp / 2 + settle()
    end = T + w + rp / 2 + settle() + 2.0
    waves = {p: Wave(p, x) for p, x in loading(dut.model, 1 - forced).items()}
    waves[clk] = Wave(clk, 0).edge(t1, 1, f).edge(t2, 0, f)
    waves[pin] = Wave(pin, 1).edge(T, 0, rp).edge(T + w, 1, rp)
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in async_pins(dut.model) if p != pin]
    control = [tran(end)] + capture_measures(dut, "Q", (f"v({pin})", "fall=1"), t2 + f, end)
    load = value("char.constraint_load")
    return dut.deck(f"{pin} low for {w:.4f} ns, slew {slew}", sources, {"Q": load, "Q_N": load}, control)


class Width:
    """one pulse (CLK high/low storing v, or a clear/preset pin low): passes(slew, w)"""

    def __init__(self, dut, pin, level, v=None, forced=None):
        self.dut, self.pin, self.level, self.v, self.forced = dut, pin, level, v, forced
        self._nominal = {}

    def name(self):
        return f"{self.pin}_{'high' if self.level else 'low'}" + (f"_store{self.v}" if self.v is not None else "")

    def verdict(self, slew, w, nominal=None):
        d = self.dut
        if self.forced is None:
            text, state, target = clock_deck(d, self.level, self.v, slew, w), 1 - self.v, self.v
        else:
            text, state, target = pin_deck(d, self.pin, self.forced, slew, w), 1 - self.forced, self.forced
        return judged(d, capture_result(d.run(PROCEDURE, text, self.name())), state, target, nominal)

    def wide(self, slew):
        return self.dut.ramp(slew) + settle() + WIDE

    def nominal(self, slew):
        if slew not in self._nominal:
            t = self.verdict(slew, self.wide(slew))
            if t is None:
                raise RuntimeError(f"{self.dut.cell} {self.dut.corner}: {self.name()} fails with a wide pulse at slew "
                                   f"{slew}; see {self.dut.run_dir}")
            self._nominal[slew] = t
        return self._nominal[slew]

    def passes(self, slew, w):
        return self.verdict(slew, w, self.nominal(slew)) is not None

    def limit(self, slew, guess):
        narrowest = NARROWEST * self.dut.ramp(slew)
        return search.bracket(partial(self.passes, slew), max(guess, narrowest), narrowest, self.wide(slew),
                              f"{self.dut.cell} {self.dut.corner} {self.name()} at slew {slew}")


def table(widths, slews):
    """the worst over the widths (one per stored value) at each slew, each searched from the last"""
    out, guess = [], 0.0
    for s in slews:
        v, _ = search.worst(widths, lambda wd, at: wd.limit(s, guess if at is None else at),
                            lambda wd, x: wd.passes(s, x), f"pulse width at slew {s}")
        out.append(v)
        guess = v
    return out


def measure(dut, result):
    """{'min_pulse_width': {CLK: {index, high, low}, <clear/preset pin>: {index, low}}}"""
    slews = axes.constraint_slews(dut.corner)
    clk = dut.ff["clocked_on"]
    jobs = {(clk, "high"): [Width(dut, clk, 1, v) for v in (0, 1)], (clk, "low"): [Width(dut, clk, 0, v) for v in (0, 1)]}
    jobs.update({(p, "low"): [Width(dut, p, 0, forced=f)] for p, f in async_pins(dut.model)})
    with ThreadPoolExecutor(len(jobs)) as pool:
        got = dict(zip(jobs, pool.map(lambda k: table(jobs[k], slews), jobs)))
    out = {}
    for (pin, level), values in got.items():
        out.setdefault(pin, {"index": slews})[level] = values
    return {"min_pulse_width": out}
