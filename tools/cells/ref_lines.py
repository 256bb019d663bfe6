# ------------------------------------------------------------------------------
# ref_lines.py    writes xschem/ref_lines.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402

MODES = "crud"



def build():
    sheet = Schematic("ref_lines", "reference lines of the flash thresholds")
    sheet.pins("in", *[f"mode_{mode}" for mode in MODES], "phi2d")
    sheet.pins("out", *[f"{mode}_{end}" for mode in MODES for end in ("lo", "hi")])
    sheet.pins("inout", "vrefp", "vrefn", "vddd", "vss")

    sheet.section("phase buffer")
    sheet.inverter("PH", "phi2d", "phi2d_b", 1, 2, "shared by four gates")

    for mode in MODES:
        tag, active = mode.upper(), f"{mode}_active"
        sheet.section(f"mode {mode}")
        sheet.nand2(f"DEC{tag}", f"mode_{mode}", "phi2d_b", f"{active}_b", 1, 1, "decode on vddd")
        sheet.inverter(f"ACT{tag}", f"{active}_b", active, 1, 2, f"drives the {mode}_lo driver gates")
        sheet.nmos(f"MNL{tag}", f"{mode}_lo", active, "vrefn", 2, 0.13,
                   "about 1 kohm into 70 fF of units and wire")
        sheet.pmos(f"MPL{tag}", f"{mode}_lo", active, "vrefp", 4, 0.13,
                   "twice the NMOS, same resistance to vrefp")
        sheet.nmos(f"MNH{tag}", f"{mode}_hi", f"{active}_b", "vrefn", 2, 0.13, "same driver, opposite sense")
        sheet.pmos(f"MPH{tag}", f"{mode}_hi", f"{active}_b", "vrefp", 4, 0.13,
                   f"as MPL{tag}, opposite sense")
    return sheet


if __name__ == "__main__":
    build().write()
