# ------------------------------------------------------------------------------
# sr_latch.py    writes xschem/sr_latch.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402



def build():
    sheet = Schematic("sr_latch", "NAND set-reset latch with output buffer")
    sheet.pins("in", "sb", "rb")
    sheet.pins("out", "q", "qb")
    sheet.pins("inout", "vddd", "vss")

    sheet.section("latch")
    sheet.nand2("SET", "sb", "state_b", "state", 1, 1, "set side, minimum logic")
    sheet.nand2("RESET", "rb", "state", "state_b", 1, 1, "reset side, same as the set side")

    sheet.section("output buffer")
    sheet.inverter("Q", "state_b", "q", 1, 2, "output buffer, equal loads on the latch")
    sheet.inverter("QB", "state", "qb", 1, 2, "as Q, equal loads on the latch")
    return sheet


if __name__ == "__main__":
    build().write()
