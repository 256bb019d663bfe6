# ------------------------------------------------------------------------------
# threshold_gen.py    writes xschem/threshold_gen.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402

UNIT = 1.33  # cap_cmim side in um, about 2.87 fF with its edge term
UNITS = 12   # threshold units a side



def build():
    sheet = Schematic("threshold_gen", "input and threshold capacitors of a slice")
    sheet.pins("in", "yp", "yn", "vcm", "vcmi")
    sheet.pins("out", "outp", "outn")
    sheet.pins("in", "phi1", "phi2", "phi2d")
    for side in "pn":
        sheet.pins("in", *[f"t{side}{k}" for k in range(1, UNITS + 1)])
    sheet.pins("inout", "vddd", "vss")

    sheet.section("phase buffers")
    sheet.inverter("P1A", "phi1", "phi1_b", 0.5, 1, "local phase buffers")
    sheet.inverter("P1B", "phi1_b", "phi1_on", 1, 2, "drives the y NMOS gates")
    sheet.inverter("P2A", "phi2d", "phi2d_b", 0.5, 1, "as P1A")
    sheet.inverter("P2B", "phi2d_b", "phi2d_on", 1, 2, "drives the vcm NMOS gates")
    sheet.nand2("RESET", "phi2", "phi2d", "reset_b", 0.5, 0.5, "top reset opens at the fall of phi2")
    sheet.inverter("R", "reset_b", "reset", 0.5, 1, "drives the two 0.5u top resets")

    for side in "pn":
        tag, top, bottom = side.upper(), f"out{side}", f"bottom_{side}"
        sheet.section(f"{side} side")
        sheet.nmos(f"MTOP{tag}", top, "reset", "vcmi", 0.5, 0.13,
                   "small NMOS at vcmi, little charge to inject")
        sheet.nmos(f"MYN{tag}", f"y{side}", "phi1_on", bottom, 2, 0.13, "y switch, about 1 kohm into 160 fF")
        sheet.pmos(f"MYP{tag}", f"y{side}", "phi1_b", bottom, 4, 0.13,
                   "twice the NMOS for mid-rail on-resistance")
        sheet.nmos(f"MCN{tag}", "vcm", "phi2d_on", bottom, 1, 0.13, "reset to vcm over 19 ns")
        sheet.pmos(f"MCP{tag}", "vcm", "phi2d_b", bottom, 2, 0.13, "twice the NMOS, vcm is mid-rail")
        sheet.cap(f"CIN{tag}", top, bottom, UNIT, UNIT, "C_in, 56 unit cells", m=56)
        for k in range(1, UNITS + 1):
            sheet.cap(f"CT{tag}{k}", top, f"t{side}{k}", UNIT, UNIT,
                      "threshold units, separate cells for mismatch" if k == 1 else f"same unit as CT{tag}1")
    return sheet


if __name__ == "__main__":
    build().write()
