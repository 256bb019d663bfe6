# ------------------------------------------------------------------------------
# range.py    input range of the ideal loop
# ------------------------------------------------------------------------------
"""Sweeps the ideal loop over +-1.0 FS and prints its range figures.

The figures come from the loop equations alone (no circuit, no mismatch).
"""

import sys

from . import loop, word

POINTS = 20001
LIMIT_LSB = 2.0


def sweep(top=1.0, points=POINTS):
    for n in range(points):
        u = loop.FULL_SCALE * top * (-1 + 2 * n / (points - 1))
        conversion = loop.convert(u)
        yield u, conversion, word.dout_from_k(conversion.k) - word.ideal_dout(u)


def main():
    worst_error, first_overflow, residue_peak, y_peak = 0.0, None, 0.0, 0.0
    for u, conversion, error in sweep():
        worst_error = max(worst_error, abs(error))
        if abs(error) > LIMIT_LSB:
            fraction = abs(u) / loop.FULL_SCALE
            first_overflow = fraction if first_overflow is None else min(first_overflow, fraction)
        if abs(u) <= 0.9 * loop.FULL_SCALE:
            residue_peak = max(residue_peak, abs(conversion.residue) / loop.DELTA)
            y_peak = max(y_peak, conversion.y_peak)
    print(f"max_error_lsb = {worst_error:.3f}")
    print(f"overflow_fs = {first_overflow if first_overflow is not None else 1.0:.4f}")
    print(f"residue_peak_delta = {residue_peak:.4f}")
    print(f"y_peak_v = {y_peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
