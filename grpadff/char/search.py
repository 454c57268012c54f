"""Count-limited searches for a limit x: ok(x) is false below it and true above it (a setup time, a
pulse width, ...). Every loop ends by count (template char.*), never by time. A search that cannot
bracket its limit raises, naming what it searched."""
from grpadff.template import value


def params() -> dict:
    return {k: value(f"char.{k}") for k in ("resolution", "search_steps", "first_step", "expand_steps")}


def bisect(ok, lo, hi, what="limit"):
    """smallest x in [lo, hi] with ok(x), ok false at lo and true at hi (not run: the caller knows),
    halved until the bracket is narrower than char.resolution or char.search_steps halvings are done"""
    p = params()
    for _ in range(p["search_steps"]):
        if hi - lo <= p["resolution"] * (1 + 1e-9):   # the float of a difference may sit a hair above it
            break
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


def bracket(ok, guess, lo_bound, hi_bound, what="limit"):
    """the limit, searched from a guess: ok(guess) says on which side it lies; the bracket grows from
    char.first_step, doubled at most char.expand_steps times and clipped to [lo_bound, hi_bound],
    then bisect(). At the bounds: ok(lo_bound) -> lo_bound; not ok(hi_bound) -> an error naming `what`"""
    p = params()
    guess = min(max(guess, lo_bound), hi_bound)
    step = p["first_step"]
    if ok(guess):
        hi = guess
        for _ in range(p["expand_steps"] + 1):
            lo = max(hi - step, lo_bound)
            if not ok(lo):
                return bisect(ok, lo, hi, what)
            if lo == lo_bound:
                return lo_bound
            hi, step = lo, 2 * step
        raise RuntimeError(f"{what}: passes down to {hi:.4f} ns after {p['expand_steps']} doublings (lower bound {lo_bound})")
    lo = guess
    for _ in range(p["expand_steps"] + 1):
        hi = min(lo + step, hi_bound)
        if ok(hi):
            return bisect(ok, lo, hi, what)
        if hi == hi_bound:
            raise RuntimeError(f"{what}: fails up to the bench's bound {hi_bound:.4f} ns")
        lo, step = hi, 2 * step
    raise RuntimeError(f"{what}: fails up to {lo:.4f} ns after {p['expand_steps']} doublings")


def worst(settings, limit_of, passes_at, what="limit"):
    """the largest limit over the settings: the first setting searched in full (limit_of(setting, None)),
    each other one first tried at the worst so far (passes_at(setting, x)): when it passes there it is no
    worse, else it is searched upward from there (limit_of(setting, x)). Returns (limit, worst setting)."""
    best, which = None, None
    for s in settings:
        if best is None:
            best, which = limit_of(s, None), s
        elif not passes_at(s, best):
            best, which = limit_of(s, best), s
    if best is None:
        raise SystemExit(f"{what}: no setting to measure")
    return best, which
