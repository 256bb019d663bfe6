# ------------------------------------------------------------------------------
# ota.py    writes xschem/ota.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402


def build():
    sheet = Schematic("ota", "folded-cascode OTA with gain boost and SC CMFB", supply="vdd")
    sheet.pins("in", "inp", "inn")
    sheet.pins("out", "outp", "outn")
    sheet.pins("in", "vcmi", "vcm", "cf1", "cf1b", "cf2", "cf2b")
    sheet.pins("inout", "bias", "vdd", "vss")

    sheet.section("local bias")
    sheet.pmos("MREF", "bias", "bias", "vdd", 15, 1,
               "reference diode for the 10 uA drawn by the bias block, 5 um fingers at 1 um for every mirror",
               ng=3)
    sheet.pmos("MRT", "reptail", "bias", "vdd", 7.4, 1,
               "sink replica, tail half: 1.45 tail fingers and 2 % for the sinks' lower drain voltage")
    sheet.pmos("MRI", "vbnr", "vcmi", "reptail", 7.4, 0.2,
               "input-pair density at vcmi, so MRT sees the tail voltage", body="reptail")
    sheet.pmos("MRS", "reptop", "bias", "vdd", 7.65, 1,
               "sink replica, branch half: 1.5 top fingers and the same 2 %")
    sheet.pmos("MRC", "vbnr", "vbpc", "reptop", 9.2, 1.5,
               "cascode at MCP density, so MRS sees the top-source voltage")
    sheet.nmos("MRN", "vbnr", "vbnr", "vss", 4, 1,
               "1/20 of the sink, gate of the fixed sinks and CMFB reference")
    sheet.nmos("MGN", "vbpc", "vbnr", "vss", 2, 1, "5 uA for the cascode bias")
    sheet.pmos("MGP", "vbpc", "vbpc", "vdd", 0.5, 0.6,
               "narrow diode sets about 0.22 V across the top sources")

    sheet.section("input pair")
    sheet.pmos("MTAIL", "tail", "bias", "vdd", 290, 1,
               "193 uA tail, wide for 0.18 V headroom at 1.08 V", ng=58)
    sheet.pmos("M1P", "foldn", "inp", "tail", 150, 0.2,
               "gm/Id about 20 at vcmi, bulk on source for headroom, 0.2 um for output resistance",
               body="tail", ng=30)
    sheet.pmos("M1N", "foldp", "inn", "tail", 150, 0.2, "matched to M1P", body="tail", ng=30)

    sheet.section("NMOS sinks and boosted cascodes")
    sheet.nmos("MSP", "foldp", "vbnr", "vss", 64, 1,
               "16 of the 20 sink fingers (200 uA) on the replica, 1 um for output resistance", ng=16)
    sheet.nmos("MSN", "foldn", "vbnr", "vss", 64, 1, "matched to MSP", ng=16)
    sheet.nmos("MQP", "foldp", "vcmfb", "vss", 16, 1,
               "4 sink fingers on the CMFB line, few so its gate load stays small "
               "against the sense capacitors", ng=4)
    sheet.nmos("MQN", "foldn", "vcmfb", "vss", 16, 1, "matched to MQP", ng=4)
    sheet.nmos("MKP", "outp", "gatep", "foldp", 24, 0.3,
               "cascode, short enough to keep the fold pole near 1 GHz", ng=6)
    sheet.nmos("MKN", "outn", "gaten", "foldn", 24, 0.3, "matched to MKP", ng=6)
    sheet.nmos("MBP", "gatep", "foldp", "vss", 5, 1,
               "common-source booster, its Vgs sets the fold node near 0.3 V")
    sheet.nmos("MBN", "gaten", "foldn", "vss", 5, 1, "matched to MBP")
    sheet.pmos("MLP", "gatep", "bias", "vdd", 10, 1,
               "6.7 uA booster load, for a booster well faster than the loop", ng=2)
    sheet.pmos("MLN", "gaten", "bias", "vdd", 10, 1, "matched to MLP", ng=2)

    sheet.section("PMOS sources and cascodes")
    sheet.pmos("MTP", "topp", "bias", "vdd", 150, 1,
               "100 uA, at least half the tail so no cascode cuts off while slewing", ng=30)
    sheet.pmos("MTN", "topn", "bias", "vdd", 150, 1, "matched to MTP", ng=30)
    sheet.pmos("MCP", "outp", "vbpc", "topp", 180, 1.5,
               "wide for a 0.12 V saturation voltage at 1.08 V, 1.5 um for output resistance", ng=36)
    sheet.pmos("MCN", "outn", "vbpc", "topn", 180, 1.5, "matched to MCP", ng=36)

    sheet.section("switched-capacitor CMFB")
    sense, refresh = 7, 11.5
    sheet.cap("CCP", "outp", "vcmfb", sense, sense,
              "75 fF sense capacitor, near the gate load of the CMFB line")
    sheet.cap("CCN", "outn", "vcmfb", sense, sense, "matched to CCP")
    sheet.cap("CSP", "refp", "botp", refresh, refresh,
              "200 fF refresh capacitor, also the phase 1 output load that holds the sampling-phase margin")
    sheet.cap("CSN", "refn", "botn", refresh, refresh, "matched to CSP")

    # the n side repeats the p side
    def why(side, text, device):
        return text if side == "p" else f"matched to {device}p"

    for side in "pn":
        sheet.nmos(f"MON{side}", f"ref{side}", "cf1", f"out{side}", 4, 0.13,
                   why(side, "refresh capacitor onto the output in phase 1 only, wide so it loads the output "
                       "up to 500 MHz", "MON"))
        sheet.pmos(f"MOP{side}", f"out{side}", "cf1b", f"ref{side}", 8, 0.13,
                   why(side, "twice the NMOS for mid-rail on-resistance", "MOP"))
        sheet.nmos(f"MVN{side}", f"ref{side}", "cf2", "vcm", 1, 0.13,
                   why(side, "refresh capacitor to vcm in phase 2", "MVN"))
        sheet.pmos(f"MVP{side}", "vcm", "cf2b", f"ref{side}", 2, 0.13,
                   why(side, "twice the NMOS, vcm is mid-rail", "MVP"))
        sheet.nmos(f"MFB{side}", f"bot{side}", "cf1", "vcmfb", 4, 0.13,
                   why(side, "low-side plate onto the sink gates in phase 1", "MFB"))
        sheet.nmos(f"MRF{side}", f"bot{side}", "cf2", "vbnr", 1, 0.13,
                   why(side, "low-side plate to the replica in phase 2", "MRF"))
        sheet.nmos(f"MDM{side}", "vcmfb", "cf1b", "vcmfb", 2, 0.13,
                   why(side, "half-size dummy, takes back the channel charge MFB leaves on vcmfb", "MDM"))
    return sheet


if __name__ == "__main__":
    build().write()
