# ------------------------------------------------------------------------------
# switch.py    writes xschem/switch.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402


def build():
    sheet = Schematic("switch", "transmission-gate analog switch", supply="vdd")
    sheet.pins("inout", "a", "b")
    sheet.pins("in", "on", "onb")
    sheet.pins("inout", "vdd", "vss")

    sheet.nmos("MN", "a", "on", "b", 1, 0.13, "1 um at minimum length: unit switch, scaled by m where used")
    sheet.pmos("MP", "b", "onb", "a", 2, 0.13,
               "2 um: twice the NMOS for a flat on-resistance around mid-rail")
    return sheet


if __name__ == "__main__":
    build().write()
