"""Trim search: the 5-bit code whose measured ramp slope is nearest nominal."""

from .ramp import NOMINAL_SLOPE

CODES = range(32)
MAX_MEASURED = 10


def nearest(slopes, target=NOMINAL_SLOPE):
    """The measured code whose slope lies nearest the target; ties go to the lower code."""
    if not slopes:
        raise ValueError("no slope was measured")
    for code, value in slopes.items():
        if code not in CODES:
            raise ValueError(f"trim code {code} out of range")
        if not value > 0:
            raise ValueError(f"code {code} gave a slope of {value}")
    return min(sorted(slopes), key=lambda code: abs(slopes[code] - target))


def predict(slopes, target=NOMINAL_SLOPE):
    """Code at which a straight line through the two end codes reaches the target."""
    low, high = slopes[CODES[0]], slopes[CODES[-1]]
    if not high > low:
        raise ValueError("the slope does not rise with the trim code")
    step = (high - low) / (CODES[-1] - CODES[0])
    guess = round(CODES[0] + (target - low) / step)
    return min(max(guess, CODES[0]), CODES[-1])


def needed_code(low, high, target=NOMINAL_SLOPE):
    """Code, not rounded, at which the line through the end codes' slopes meets the target."""
    if not low > 0:
        raise ValueError(f"code {CODES[0]} gave a slope of {low}")
    if not high > low:
        raise ValueError("the slope does not rise with the trim code")
    return CODES[0] + (target - low) / (high - low) * (CODES[-1] - CODES[0])


def margin(low, high, target=NOMINAL_SLOPE):
    """Codes left between the needed code and the nearer end of the range; negative outside it."""
    needed = needed_code(low, high, target)
    return min(needed - CODES[0], CODES[-1] - needed)


def search(measure, target=NOMINAL_SLOPE):
    """measure(codes) returns {code: slope}; returns the chosen code and every slope seen."""
    slopes = dict(measure([CODES[0], CODES[-1]]))
    guess = predict(slopes, target)
    while len(slopes) < MAX_MEASURED:
        wanted = [code for code in (guess - 1, guess, guess + 1)
                  if code in CODES and code not in slopes]
        if not wanted:
            return guess, slopes
        slopes.update(measure(wanted))
        best = nearest(slopes, target)
        if best == guess:
            return best, slopes
        guess = best
    raise RuntimeError(f"trim search did not settle after {len(slopes)} codes")

# code found at the typical corner, reported at every corner as the untrimmed default
TYPICAL_CODE = 16
