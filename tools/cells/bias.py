# ------------------------------------------------------------------------------
# bias.py    writes xschem/bias.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402


def build():
    sheet = Schematic("bias", "bias currents, vcmi and comparator bias", supply="vdd")
    sheet.pins("inout", "ibias")
    sheet.pins("out", "vcmi")
    sheet.pins("inout", "bias_ota1", "bias_ota2")
    sheet.pins("out", "bias_p")
    sheet.pins("inout", "vdd", "vss")

    sheet.section("reference stack")
    sheet.nmos("MCASC", "ibias", "ibias", "nbias", 10, 0.5,
               "cascode diode on top of the reference, its gate node (ibias) biases every cascode", ng=2)
    sheet.nmos("MREF", "nbias", "nbias", "vss", 20, 2,
               "10 uA at about 0.5 uA/um, long for matching and a low Vgs at 1.08 V", ng=4)

    sheet.section("OTA lines")
    sheet.nmos("MO1", "tap1", "nbias", "vss", 20, 2, "copy of MREF", ng=4)
    sheet.nmos("MO1C", "bias_ota1", "ibias", "tap1", 10, 0.5,
               "copy of MCASC, so MO1 sees the reference drain voltage", ng=2)
    sheet.nmos("MO2", "tap2", "nbias", "vss", 20, 2, "copy of MREF", ng=4)
    sheet.nmos("MO2C", "bias_ota2", "ibias", "tap2", 10, 0.5, "copy of MCASC", ng=2)

    sheet.section("comparator bias and vcmi")
    sheet.nmos("MOP", "bias_p", "nbias", "vss", 20, 2,
               "not cascoded because bias_p sits near 0.3 V at 1.08 V", ng=4)
    sheet.pmos("MPD", "bias_p", "bias_p", "vdd", 2, 1, "diode for the comparator tails, fixed by the flash")
    sheet.pmos("MPV", "vcmi", "bias_p", "vdd", 4, 1, "20 uA into the vcmi diode", ng=2)
    sheet.nmos("MVCM", "vcmi", "vcmi", "vss", 20, 2,
               "1 uA/um at 2 um gives 0.31 V with the least corner spread", ng=4)
    sheet.cap("CVCM", "vcmi", "vss", 30, 30, "2.7 pF decoupling, holds vcmi against switch charge", m=2)
    return sheet


if __name__ == "__main__":
    build().write()
