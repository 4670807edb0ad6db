# ----------------------------------------------------------------------------
# search.py    successive-approximation search of the calibration
# ----------------------------------------------------------------------------

MID_CODE    = 0b100000
TRIALS      = 6
TOP_CODE    = 63
RAISE_FROM  = 18
RAISE_EVERY = 6


def search(reads_high):
    """Code that the calibration logic leaves after six trials and its raise."""
    return raised(found(reads_high))


def found(reads_high):
    """Code that the six trials find, before the raise.

    reads_high(code) is the comparator's decision at a trial code, with the
    half-LSB leg off. As in the logic, each trial keeps its bit unless the
    replica reads high, and sets the next bit below.
    """
    code = MID_CODE
    trial = MID_CODE
    for _ in range(TRIALS):
        if reads_high(code):
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def raised(found):
    """One code more for every six codes above 18, as the logic adds after the search."""
    if found > RAISE_FROM:
        found += (found - RAISE_FROM) // RAISE_EVERY
    return min(found, TOP_CODE)


def running_point(code):
    """DAC point in use after calibration: the code and the half-LSB leg."""
    return code + 0.5
