"""The halving the independent benches share (grpadff/verify): a count of steps, never a time."""


def halve(passes, lo: float, hi: float, steps: int) -> tuple:
    """(lo, hi) after `steps` halvings of a bracket whose pass/fail changes inside it: passes(mid) moves
    hi down to mid, else lo up to mid"""
    for _ in range(steps):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi
