# ------------------------------------------------------------------------------
# frame.py    decisions of a recorded frame and its word
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from .loop import CYCLES
from .word import dout_from_k

FRAME = 24


@dataclass
class Frame:
    counts: list        # m_1..m_20
    first: int          # c
    second: int         # c2
    k: int
    ovr: bool

    @property
    def coarse_k(self):
        """K from the coarse counts alone, residue taken at mid-range."""
        return 4 * sum((CYCLES + 1 - i) * m for i, m in enumerate(self.counts, start=1)) + 3.5

    @property
    def dout(self):
        return dout_from_k(self.k)


def word(counts, first, second):
    """K = 4 * sum (21 - i) m_i + r, as the controller forms it."""
    if len(counts) != CYCLES:
        raise ValueError(f"{len(counts)} coarse counts, {CYCLES} expected")
    for value in [*counts, first, second]:
        if not 0 <= value <= 7:
            raise ValueError(f"count {value} outside 0..7")
    if first == 7:
        r = 4 + second
    elif first == 0:
        r = second - 4
    else:
        r = first
    ovr = (first == 7 and second == 7) or (first == 0 and second == 0)
    s = sum((CYCLES + 1 - i) * m for i, m in enumerate(counts, start=1))
    return Frame(list(counts), first, second, 4 * s + r, ovr)


def frame_from_edges(counts_at_edges, start):
    """Frame whose cycle 0 begins at edge index start.

    counts_at_edges[e] is the thermometer count registered at edge e, the
    decision of the cycle that edge ends. Decision m_i is registered at the
    edge that starts cycle i + 1, c at cycle 23 and c2 at the next cycle 0.
    """
    last = start + FRAME
    if start < 0 or last >= len(counts_at_edges):
        raise ValueError(f"frame from edge {start} runs past the record")
    counts = [counts_at_edges[start + i + 1] for i in range(1, CYCLES + 1)]
    return word(counts, counts_at_edges[start + 23], counts_at_edges[last])
