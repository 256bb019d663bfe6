# ------------------------------------------------------------------------------
# loop.py    ideal loop equations of the incremental modulator
# ------------------------------------------------------------------------------
"""Ideal second-order CIFF incremental loop with residue extension.

Voltages are differential. The flash compares y against j*DELTA (coarse),
j*DELTA/4 (residue) and (j +- 4)*DELTA/4 (shifted), j = -3..3.
"""

from dataclasses import dataclass, field

# ==== coefficients ====
VREF = 0.8                      # VREFP - VREFN, so full scale is +-0.8 V
FULL_SCALE = 0.8
A1, A2 = 0.5, 0.5
B1, B2 = 0.25, 1.0
CYCLES = 20
DELTA = A1 * A2 * 2 * VREF / 7  # coarse step at y, 57.14 mV
SLICES = range(-3, 4)


@dataclass
class Conversion:
    counts: list                # coarse thermometer counts m_1..m_20
    first: int                  # residue count c
    second: int                 # shifted count c2 (None when not used)
    residue: float              # y[21], volts
    k: int
    ovr: bool
    w_peak: float = 0.0
    y_peak: float = 0.0
    y_trace: list = field(default_factory=list)


def count_above(y, thresholds):
    return sum(1 for t in thresholds if y > t)


def convert(u, offsets=(0.0,) * 7):
    """One frame from the reset state; offsets are per slice, at y."""
    coarse = [j * DELTA + o for j, o in zip(SLICES, offsets)]
    residue = [j * DELTA / 4 + o for j, o in zip(SLICES, offsets)]
    shifted_up = [(j + 4) * DELTA / 4 + o for j, o in zip(SLICES, offsets)]
    shifted_down = [(j - 4) * DELTA / 4 + o for j, o in zip(SLICES, offsets)]

    w = 0.0
    y = B1 * u
    counts = []
    trace = [y]
    w_peak, y_peak = 0.0, abs(y)

    # integrate n = 1..20
    for _ in range(CYCLES):
        m = count_above(y, coarse)
        counts.append(m)
        w_next = w + A1 * (u - VREF * (2 * m - 7) / 7)
        y = y + A2 * w + B2 * (w_next - w)
        w = w_next
        trace.append(y)
        w_peak, y_peak = max(w_peak, abs(w)), max(y_peak, abs(y))

    # feed-forward open: residue
    y = y + A2 * w - B1 * u - B2 * w
    trace.append(y)
    y_peak = max(y_peak, abs(y))

    first = count_above(y, residue)
    second = None
    if first == 7:
        second = count_above(y, shifted_up)
        r = 4 + second
    elif first == 0:
        second = count_above(y, shifted_down)
        r = second - 4
    else:
        r = first
    ovr = (first == 7 and second == 7) or (first == 0 and second == 0)

    s = sum((CYCLES + 1 - i) * m for i, m in enumerate(counts, start=1))
    return Conversion(counts, first, second, y, 4 * s + r, ovr, w_peak, y_peak, trace)


def residue_closed_form(u, counts):
    """y[21] = a1*a2 * sum (21 - i)(u - Vref*d_i)."""
    return A1 * A2 * sum((CYCLES + 1 - i) * (u - VREF * (2 * m - 7) / 7)
                         for i, m in enumerate(counts, start=1))


def bin_edges(u, k=None, tolerance=1e-9):
    """Edges of the ideal code bin that holds u (the loop is monotonic)."""
    k = convert(u).k if k is None else k

    def edge(step):
        inside, outside = u, u + step
        while convert(outside).k == k:
            inside, outside = outside, outside + step
        while abs(outside - inside) > tolerance:
            middle = (inside + outside) / 2
            if convert(middle).k == k:
                inside = middle
            else:
                outside = middle
        return (inside + outside) / 2

    return edge(-1e-5), edge(1e-5)


def bin_centre(u):
    low, high = bin_edges(u)
    return (low + high) / 2
