"""Threshold search on the bisection grid, started from a guess."""


def grid_steps(top, resolution):
    """Steps of the grid that halving 0 to top reaches once a step is within resolution."""
    if not top > 0 or not resolution > 0:
        raise ValueError("needs a positive top and resolution")
    steps = 1
    while top / steps > resolution:
        steps *= 2
    return steps


def search(run, sign, top, resolution, guess):
    """Smallest grid offset that flags on one side, found from guess outward. run(offset) gives
    (measured offset, flagged). The grid is the one that bisecting 0 to top at this resolution
    lands on, so for a detector whose flag grows with the offset the last quiet and first
    flagged offsets are those that bisection from 0 and top would end with. Returns every try in
    order, the zero try first."""
    if sign not in (1, -1):
        raise ValueError("sign must be 1 or -1")
    steps = grid_steps(top, resolution)
    size = top / steps
    tries = {}

    def flags(k):
        if k not in tries:
            tries[k] = run(sign * k * size)
        return tries[k][1]

    if flags(0):
        return list(tries.values())

    # gallop away from the guess until a quiet and a flagged point bracket the threshold
    start = min(max(round(guess / size), 1), steps)
    reach = 1
    if flags(start):
        hit, quiet = start, None
        while quiet is None:
            k = max(hit - reach, 0)
            if flags(k):
                hit = k
                reach *= 2
            else:
                quiet = k
    else:
        quiet, hit = start, None
        while hit is None:
            if quiet == steps:
                raise ValueError(f"no flag at the top of the search, {tries[steps][0] * 1e12:.1f} ps")
            k = min(quiet + reach, steps)
            if flags(k):
                hit = k
            else:
                quiet = k
                reach *= 2

    # bisection inside the bracket
    while hit - quiet > 1:
        middle = (quiet + hit) // 2
        if flags(middle):
            hit = middle
        else:
            quiet = middle
    return list(tries.values())
