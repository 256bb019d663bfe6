# ------------------------------------------------------------------------------
# clock_gen.py    writes xschem/clock_gen.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402

# delays: rppd lengths in um (0.5 um wide), cap_cmim sides in um
SIZES = {
    "gap2_r": 19, "gap2_c": 8,
    "ramp_r": 56, "ramp_fast_r": 59, "ramp_c": 17,
    "gap1_r": 16, "gap1_c": 8,
}


def kohm(length):
    return (140 + 513.8 * length) / 1000


def build(sizes=SIZES):
    sheet = Schematic("clock_gen", "non-overlapping phases and comparator strobe")
    sheet.pins("in", "clk")
    sheet.pins("out", "phi1", "phi1e", "phi2", "phi2d", "strobe")
    sheet.pins("inout", "vddd", "vss")

    def delay(name, source, node, length, side, why):
        sheet.resistor(f"R{name}", source, node, 0.5, length, f"{kohm(length):.1f} kohm: {why}")
        sheet.cap(f"C{name}", node, "vss", side, side, f"about {1.5 * side * side:.0f} fF with R{name}")

    sheet.section("CLK input")
    sheet.inverter("CK", "clk", "clkb", 1.5, 3, "1.5u: clkb edge about 50 ps into two gates",
                   why_p="3u: one inverter on the 50 ohm CLK line")

    sheet.section("phase 1: phi1e = CLK and not gap1, then strobe and phi1")
    sheet.nor("P1E", ["clkb", "gap1"], "phi1e", 2, 8,
              "2u: phi1e falls about 0.15 ns after CLK, so the top plates open first",
              why_p="8u: two in series, about 20 um of gate and RRAMP on phi1e")
    sheet.inverter("ST", "phi1e", "strobe", 2, 4, "2u: strobe falls as phi1e rises",
                   why_p="4u: seven slice strobe buffers, RGAP2 and MNFAST")
    sheet.inverter("P1B", "phi1e", "phi1b", 1, 2, "1u/0.3u: same lag on both edges",
                   why_p="2u/0.3u: phi1 trails phi1e by 0.15 to 0.35 ns", ln=0.3, lp=0.3)
    sheet.inverter("P1", "phi1b", "phi1", 4, 8, "4u: edge about 0.15 ns",
                   why_p="8u: about 35 um of switch-driver and flash gate")

    sheet.section("phase 2: phi2 = not CLK and gap2")
    delay("GAP2", "strobe", "gap2", sizes["gap2_r"], sizes["gap2_c"],
          "phi2 rises 0.6 to 1.4 ns after phi1 falls")
    sheet.nand("P2B", ["clkb", "gap2"], "phi2b", 2, 2, "2u: series pair, phi2 falls 0.2 ns after CLK rises",
               why_p="2u: one inverter load")
    sheet.inverter("P2", "phi2b", "phi2", 4, 8, "4u: edge about 0.1 ns",
                   why_p="8u: about 30 um of switch-driver and flash gate")

    # The ramp falls fast through both resistors and recovers slowly through RRAMP alone. At the
    # slow corner it is left lower after phase 1 and so reaches the threshold sooner, which
    # cancels most of the rppd and MIM spread between the ss and ff corners.
    sheet.section("phase 2 late: phi2d = phi2 and ramp fallen")
    sheet.resistor("RRAMP", "phi1e", "ramp", 0.5, sizes["ramp_r"],
                   f"{kohm(sizes['ramp_r']):.1f} kohm: ramp recovery in phase 1")
    sheet.cap("CRAMP", "ramp", "vss", sizes["ramp_c"], sizes["ramp_c"],
              f"about {1.5 * sizes['ramp_c'] ** 2:.0f} fF: phi2d 3.5 to 4.1 ns after strobe")
    sheet.nmos("MNFAST", "fast", "strobe", "vss", 2, 0.13, "2u: on-resistance small beside RFAST")
    sheet.resistor("RFAST", "ramp", "fast", 0.5, sizes["ramp_fast_r"],
                   f"{kohm(sizes['ramp_fast_r']):.1f} kohm: speeds the ramp fall while strobe is high")
    sheet.inverter("LATE", "ramp", "late", 3, 2,
                   "3u: NMOS-heavy threshold, which moves the ramp delay against the passives",
                   why_p="2u: late rises once the ramp is below the threshold")
    sheet.nand("P2DB", ["phi2", "late"], "phi2db", 2, 2, "2u: series pair, phi2 ends phi2d, late starts it",
               why_p="2u: one inverter load")
    sheet.inverter("P2D", "phi2db", "phi2d", 3, 6, "3u: phi2d falls one stage after phi2",
                   why_p="6u: DAC phase buffer, seven slice resets and RGAP1")

    sheet.section("phase 1 release: gap1 falls after phi2d")
    delay("GAP1", "phi2d", "gap1", sizes["gap1_r"], sizes["gap1_c"],
          "phi1e rises 0.7 to 1.3 ns after phi2d falls")
    return sheet


if __name__ == "__main__":
    build().write()
