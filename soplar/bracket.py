"""Bisection for the least level that passes, shared by the model and the transistor searches."""


def least_passing(passes, start, bracket, resolution, widenings):
    """Least level that passes, to the resolution. passes(level) returns the level that was
    reached and whether it passed. The bracket starts about the start level and widens while
    both ends agree."""
    low, low_ok = passes(start - bracket)
    high, high_ok = passes(start + bracket)
    for _ in range(widenings):
        if low_ok and high_ok:
            high = low
            low, low_ok = passes(high - 2 * bracket)
        elif not low_ok and not high_ok:
            low = high
            high, high_ok = passes(low + 2 * bracket)
        else:
            break
    if low_ok or not high_ok:
        raise ValueError(f"no bracket after {widenings} widenings from {start * 1e3:.2f} mV")
    # the slack keeps rounding from adding a run when the bracket halves onto the resolution
    while high - low > resolution * (1 + 1e-9):
        level, ok = passes((high + low) / 2)
        if ok:
            high = level
        else:
            low = level
    return high
