# ------------------------------------------------------------------------------
# word.py    output word, endpoint fit and code errors
# ------------------------------------------------------------------------------
from .loop import FULL_SCALE

K_OFFSET = 2943.5
K_SPAN = 2940
K_MIN, K_MAX = -4, 4 * 210 * 7 + 11
DOUT_MIN, DOUT_MAX = -8192, 8191
LSB14 = 2 * FULL_SCALE / 16384           # 97.66 uV differential


def dout_from_k(k):
    """DOUT = round(8192 (K - 2943.5) / 2940), clipped; integer only.

    The quotient never lands on a half, so the rounding direction of ties
    does not arise: 1024 (2K - 5887) / 735 has an odd-free denominator.
    """
    numerator = 1024 * (2 * k - 5887)
    quotient, remainder = divmod(numerator, 735)
    if 2 * remainder > 735:
        quotient += 1
    return max(DOUT_MIN, min(DOUT_MAX, quotient))


def ideal_dout(u):
    """Code of an input in volts, unrounded."""
    return u / FULL_SCALE * 8192


def code_errors(levels, codes):
    """Error of each code before any fit, in LSB14."""
    _check(levels, codes)
    return [code - ideal_dout(u) for u, code in zip(levels, codes)]


def endpoint_errors(levels, codes):
    """Error of each code from the line through the two extreme levels, in LSB14."""
    _check(levels, codes)
    order = sorted(range(len(levels)), key=lambda i: levels[i])
    low, high = order[0], order[-1]
    if levels[high] == levels[low]:
        raise ValueError("endpoint fit needs two distinct levels")
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    return [code - (codes[low] + slope * (u - levels[low])) for u, code in zip(levels, codes)]


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise ValueError("no errors to rank")
    return max(errors, key=abs)


def _check(levels, codes):
    if len(levels) != len(codes) or len(levels) < 2:
        raise ValueError("levels and codes must pair up, two at least")
