# ----------------------------------------------------------------------------
# search.py    successive-approximation search of the calibration
# ----------------------------------------------------------------------------

MID_CODE = 0b100000
TRIALS   = 6


def search(reads_high):
    """Code that the search of the calibration logic leaves after six trials.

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


def running_point(code):
    """DAC point in use after calibration: the code and the half-LSB leg."""
    return code + 0.5
