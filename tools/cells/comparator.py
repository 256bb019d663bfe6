# ------------------------------------------------------------------------------
# comparator.py    writes xschem/comparator.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402

# widths and lengths in um
SIZES = {
    "tail_m": 4,
    "pair_w": 16, "pair_l": 0.5, "pair_ng": 2,
    "diode_w": 2.4, "cross_w": 1.44, "load_l": 4,
    "latch_in_w": 8, "latch_in_l": 0.75,
    "regen_n_w": 2, "regen_n_l": 0.25, "regen_p_w": 3, "regen_p_l": 0.5,
    "reset_w": 0.3, "reset_l": 0.13,
}


def build(sizes=SIZES):
    sheet = Schematic("comparator", "preamplifier and clocked latch", supply="vdd")
    sheet.pins("in", "inp", "inn", "strobe")
    sheet.pins("out", "outp", "outn")
    sheet.pins("in", "bias_p")
    sheet.pins("inout", "vdd", "vss")

    sheet.section("preamplifier")
    sheet.pmos("MTAIL", "tail", "bias_p", "vdd", 2, 1, "four bias diodes, 40 uA for the pair",
               m=sizes["tail_m"])
    sheet.pmos("MINP", "amp_p", "inp", "tail", sizes["pair_w"], sizes["pair_l"],
               "8 um2 each, 0.8 mV pair offset at 0.52 C_in share", body="tail", ng=sizes["pair_ng"])
    sheet.pmos("MINN", "amp_n", "inn", "tail", sizes["pair_w"], sizes["pair_l"],
               "well tied to the tail for headroom at vcmi", body="tail", ng=sizes["pair_ng"])
    sheet.nmos("MDP", "amp_p", "amp_p", "vss", sizes["diode_w"], sizes["load_l"],
               "long diode, low gm against the pair, Vgs near 0.56 V")
    sheet.nmos("MDN", "amp_n", "amp_n", "vss", sizes["diode_w"], sizes["load_l"], "matched to MDP")
    sheet.nmos("MXP", "amp_p", "amp_n", "vss", sizes["cross_w"], sizes["load_l"],
               "0.6 of the diode, gain 6.6 without hysteresis")
    sheet.nmos("MXN", "amp_n", "amp_p", "vss", sizes["cross_w"], sizes["load_l"], "matched to MXP")

    sheet.section("strobe buffer")
    sheet.inverter("S1", "strobe", "strobe_b", 0.5, 1, "local strobe buffer")
    sheet.inverter("S2", "strobe_b", "release", 1, 2, "drives the four resets")
    sheet.inverter("S3", "release", "release_b", 0.5, 1, "long channel, resets open before the tail closes",
                   ln=0.4, lp=0.4)
    sheet.inverter("S4", "release_b", "clock", 1, 2, "drives the tail")

    sheet.section("latch")
    sheet.nmos("MCLK", "latch_tail", "clock", "vss", 4, 0.13, "tail switch, fast pull-down")
    sheet.nmos("MLP", "node_p", "amp_p", "latch_tail", sizes["latch_in_w"], sizes["latch_in_l"],
               "6 um2 at the load Vgs, offset divided by the preamp gain")
    sheet.nmos("MLN", "node_n", "amp_n", "latch_tail", sizes["latch_in_w"], sizes["latch_in_l"],
               "matched to MLP")
    sheet.nmos("MRP", "regen_p", "regen_n", "node_p", sizes["regen_n_w"], sizes["regen_n_l"],
               "regenerative pair, 0.5 um2 against offset")
    sheet.nmos("MRN", "regen_n", "regen_p", "node_n", sizes["regen_n_w"], sizes["regen_n_l"],
               "matched to MRP")
    sheet.pmos("MUP", "regen_p", "regen_n", "vdd", sizes["regen_p_w"], sizes["regen_p_l"],
               "regenerative pull-up, 1.5 um2 against offset")
    sheet.pmos("MUN", "regen_n", "regen_p", "vdd", sizes["regen_p_w"], sizes["regen_p_l"], "matched to MUP")
    sheet.pmos("MSP", "regen_p", "release", "vdd", sizes["reset_w"], sizes["reset_l"],
               "minimum reset, little charge dumped at release")
    sheet.pmos("MSN", "regen_n", "release", "vdd", sizes["reset_w"], sizes["reset_l"], "matched to MSP")
    sheet.pmos("MSXP", "node_p", "release", "vdd", sizes["reset_w"], sizes["reset_l"],
               "reset inner nodes high")
    sheet.pmos("MSXN", "node_n", "release", "vdd", sizes["reset_w"], sizes["reset_l"], "matched to MSXP")

    sheet.section("output buffers")
    sheet.inverter("BP", "regen_p", "buffer_p", 0.5, 1, "equal loads on the latch whatever the SR state")
    sheet.inverter("BN", "regen_n", "buffer_n", 0.5, 1, "as BP, equal loads on the latch")
    sheet.inverter("OP", "buffer_p", "outp", 1, 2, "drives the SR latch")
    sheet.inverter("ON", "buffer_n", "outn", 1, 2, "as OP, drives the SR latch")
    return sheet


if __name__ == "__main__":
    build().write()
