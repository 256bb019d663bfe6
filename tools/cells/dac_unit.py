# ------------------------------------------------------------------------------
# dac_unit.py    writes xschem/dac_unit.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402


def build():
    sheet = Schematic("dac_unit", "one DAC and input sampling unit", supply="vddd")
    sheet.pins("inout", "inp", "inn", "vrefp", "vrefn", "topp", "topn")
    sheet.pins("in", "sel", "phi1", "phi1b", "phi2d")
    sheet.pins("inout", "vddd", "vdd", "vss")

    sheet.section("unit capacitors")
    sheet.cap("CP", "topp", "botp", 9.71, 9.71,
              "143 fF with the kit perimeter term, top plate to the summing node")
    sheet.cap("CN", "topn", "botn", 9.71, 9.71, "matched to CP")

    sheet.section("input sampling")
    for side in "pn":
        sheet.nmos(f"MIN{side}", f"bot{side}", "phi1", f"in{side}", 2, 0.13,
                   "with the PMOS 0.5 to 2.5 kohm over 0.2 to 1.0 V at tt, 0.4 ns with the unit"
                   if side == "p" else "matched to MINp")
        sheet.pmos(f"MIP{side}", f"in{side}", "phi1b", f"bot{side}", 4, 0.13,
                   "twice the NMOS, passes the upper inputs" if side == "p" else "matched to MIPp",
                   body="vdd")

    sheet.section("reference switches")
    sheet.pmos("MRPP", "vrefp", "selpb", "botp", 4, 0.13,
               "PMOS alone passes vrefp, 0.1 ns with the unit", body="vdd")
    sheet.nmos("MRNP", "botp", "seln", "vrefn", 2, 0.13, "NMOS alone passes vrefn")
    sheet.pmos("MRPN", "vrefp", "selnb", "botn", 4, 0.13, "as MRPP", body="vdd")
    sheet.nmos("MRNN", "botn", "selp", "vrefn", 2, 0.13, "as MRNP")

    sheet.section("break-before-make gating on vddd\n"
                  "selp = phi2d and sel, seln = phi2d and not sel, each waits for the other to fall")
    sheet.pmos("MISP", "selb", "sel", "vddd", 1, 0.13, "minimum inverters")
    sheet.nmos("MISN", "selb", "sel", "vss", 0.5, 0.13, "minimum inverter, half the PMOS")
    sheet.pmos("MIDP", "phi2db", "phi2d", "vddd", 1, 0.13, "as MISP")
    sheet.nmos("MIDN", "phi2db", "phi2d", "vss", 0.5, 0.13, "as MISN")

    # selp = nor(phi2db, selb, seln)
    sheet.pmos("MAP1", "a1", "phi2db", "vddd", 3, 0.13, "three in series, so three times wider")
    sheet.pmos("MAP2", "a2", "selb", "a1", 3, 0.13, "same stack and width as MAP1")
    sheet.pmos("MAP3", "selp", "seln", "a2", 3, 0.13, "same stack and width as MAP1")
    sheet.nmos("MAN1", "selp", "phi2db", "vss", 0.5, 0.13, "parallel pull-down, inverter NMOS size")
    sheet.nmos("MAN2", "selp", "selb", "vss", 0.5, 0.13, "as MAN1")
    sheet.nmos("MAN3", "selp", "seln", "vss", 0.5, 0.13, "as MAN1")

    # seln = nor(phi2db, sel, selp)
    sheet.pmos("MBP1", "b1", "phi2db", "vddd", 3, 0.13, "as the selp gate")
    sheet.pmos("MBP2", "b2", "sel", "b1", 3, 0.13, "as MAP2")
    sheet.pmos("MBP3", "seln", "selp", "b2", 3, 0.13, "as MAP3")
    sheet.nmos("MBN1", "seln", "phi2db", "vss", 0.5, 0.13, "as MAN1")
    sheet.nmos("MBN2", "seln", "sel", "vss", 0.5, 0.13, "as MAN2")
    sheet.nmos("MBN3", "seln", "selp", "vss", 0.5, 0.13, "as MAN3")

    sheet.pmos("MCPP", "selpb", "selp", "vddd", 1, 0.13, "drives the PMOS switch gate")
    sheet.nmos("MCPN", "selpb", "selp", "vss", 0.5, 0.13, "half of MCPP, closes MRPP")
    sheet.pmos("MCNP", "selnb", "seln", "vddd", 1, 0.13, "as MCPP")
    sheet.nmos("MCNN", "selnb", "seln", "vss", 0.5, 0.13, "as MCPN")
    return sheet


if __name__ == "__main__":
    build().write()
