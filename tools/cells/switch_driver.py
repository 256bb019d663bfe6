# ------------------------------------------------------------------------------
# switch_driver.py    writes xschem/switch_driver.sch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Schematic  # noqa: E402

PHASES = ["phi1", "phi1e", "phi2", "phi2d"]
CONTROLS = ["rst", "pre", "ffo", "hold", "res", "shift", "up"]
PAIRS = ["i1_top", "i1_int", "i1_rx", "i1_ro", "i2_smp", "i2_top", "i2_vcm", "i2_int",
         "ff1_in", "ff1_vcm", "ff2_w", "ff2_vcm", "i2_rx", "i2_ro", "cf1", "cf2"]

# final drivers by load: (wn, wp, reason)
INT1 = (2, 4, "about 10 um of INT1 switch gate")
INT2 = (1, 2, "4 to 8 um of INT2, feed-forward or CMFB switch gate")
DAC = (4, 8, "seven DAC units, about 56 um of gate")


def build():
    sheet = Schematic("switch_driver", "latched controls gated into switch drives")
    sheet.pins("in", *PHASES, *CONTROLS)
    for name in PAIRS:
        sheet.pins("out", name, name + "b")
    sheet.pins("out", "dac_phi1", "dac_phi1b", "dac_phi2d", "mode_c", "mode_r", "mode_u", "mode_d")
    sheet.pins("inout", "vddd", "vss")

    def drive(name, source, y, size, why=None):
        wn, wp, load = size
        sheet.inverter(name, source, y, wn, wp, f"{wn}u: edge about 0.1 ns",
                       why_p=f"{wp}u: {why or load}")

    def pair(name, source, size):
        """nameb is one stage from the source, name one stage later"""
        drive(f"{name.upper()}B", source, name + "b", size)
        drive(name.upper(), name + "b", name, size)

    # A stored node (NAME_l) is held by its keeper alone while phi2 is high, so where it drives
    # a gate it sits at the rail end of the stack, on a transistor whose channel does not swing.
    sheet.section("control latches, transparent while phi2 is low")
    for control in CONTROLS:
        stored, strong = f"{control}_l", f"{control}b_l"
        # not res is mode_c itself
        if control == "res":
            strong = "mode_c"
        tag = control.upper()
        sheet.tgate(f"{tag}I", control, stored, "cf2b", "phi2", 0.5, 1,
                    "0.5u: input gate, light load on the controller output",
                    why_p="1u: writes a high through the keeper at 1.08 V and -40 C")
        sheet.inverter(f"{tag}F", stored, strong, 0.5, 1, "0.5u: as the PMOS",
                       why_p="1u: drives up to four gate inputs and mode_c")
        sheet.inverter(f"{tag}K", strong, stored, 0.15, 0.15,
                       "0.15u/0.5u keeper: holds the control while phi2 is high",
                       why_p="0.15u/0.5u keeper: the input gate overrides it many times over",
                       ln=0.5, lp=0.5)

    sheet.section("phase-only drives")
    pair("i1_top", "phi1e", INT1)
    pair("i2_top", "phi1e", INT2)
    pair("i2_smp", "phi1", INT2)
    pair("cf1", "phi1", INT2)
    pair("i2_vcm", "phi2", INT2)
    drive("CF2B", "phi2", "cf2b", (1.5, 3, "CMFB switch gate and the seven latch input gates"))
    drive("CF2", "cf2b", "cf2", INT2)

    sheet.section("INT1 integrate and reset")
    sheet.nand("I1INTB", ["phi2", "rstb_l", "holdb_l"], "i1_intb", 3, 2,
               "3u: three in series, phi2 and not rst and not hold",
               why_p="2u: TG PMOS gate and the i1_int inverter")
    drive("I1INT", "i1_intb", "i1_int", INT1)
    sheet.gate("I1RXB", ("series", ("parallel", "phi1e", "phi2"), "rst_l"), "i1_rxb", 2, 2,
               "2u: two in series, rst and (phi1e or phi2)", why_p="2u: TG PMOS gate and the i1_rx inverter")
    drive("I1RX", "i1_rxb", "i1_rx", INT1)
    sheet.nor("I1ROB", ["rst_l", "i1_rx"], "i1_rob", 1, 4,
              "1u: i1_ro opens only after i1_rx has fallen and rst is low",
              why_p="4u: two in series, TG PMOS gate and the i1_ro inverter")
    drive("I1RO", "i1_rob", "i1_ro", INT1)

    sheet.section("INT2 integrate and reset")
    sheet.nand("I2INTB", ["phi2", "mode_c"], "i2_intb", 1.5, 2,
               "1.5u: two in series, phi2 and not res", why_p="2u: 8 um of PMOS gate")
    drive("I2INT", "i2_intb", "i2_int", INT2)
    sheet.nand("I2RXB", ["phi1e", "pre_l"], "i2_rxb", 1.5, 2,
               "1.5u: two in series, pre and phi1e", why_p="2u: 8 um of PMOS gate")
    drive("I2RX", "i2_rxb", "i2_rx", INT2)
    sheet.nand("I2ROB", ["phi1", "pre_l"], "i2_rob", 1.5, 2,
               "1.5u: two in series, pre and phi1", why_p="2u: 8 um of PMOS gate")
    drive("I2RO", "i2_rob", "i2_ro", INT2)

    # Each plate pair closes only after the other pair's last gate line is off: ff1_in and
    # ff2_w wait for ff1_vcm and ff2_vcm low, ff1_vcmb and ff2_vcmb for ff1_inb and ff2_wb high.
    # The waiting input has the strong device of its gate, so the gate moves only once that
    # line is near its rail, and a long device on the closing side adds a few tenths of a ns.
    sheet.section("feed-forward plates, break before make")
    strong_n = "3u: holds the output until the other pair's line is near 0 V"
    strong_p = "6u: holds the output until the other pair's line is near vddd"
    slow_n = "0.5u/1u: slow to close, the other pair's line reaches vddd first"
    slow_p = "2u/1u: slow to close, the other pair's line reaches 0 V first"
    series = "4u: two in series, opens ff1_vcm fast"
    sheet.nmos("MNFF1VCMB1", "ff1_vcmb", "ff1_inb", "ff1vcmb_n1", 0.5, 1, slow_n)
    sheet.nmos("MNFF1VCMB2", "ff1vcmb_n1", "ffo_l", "vss", 2, 0.13, "2u: ffo closes ff1_vcm")
    sheet.nmos("MNFF1VCMB3", "ff1vcmb_n1", "phi1", "ff1vcmb_n2", 2, 0.13, "2u: pre and phi1 close ff1_vcm")
    sheet.nmos("MNFF1VCMB4", "ff1vcmb_n2", "pre_l", "vss", 2, 0.13, "2u: pre and phi1 close ff1_vcm")
    sheet.pmos("MPFF1VCMB1", "ff1_vcmb", "ff1_inb", "vddd", 6, 0.13, strong_p)
    sheet.pmos("MPFF1VCMB2", "ff1vcmb_p1", "ffo_l", "vddd", 4, 0.13, series)
    sheet.pmos("MPFF1VCMB3", "ff1_vcmb", "pre_l", "ff1vcmb_p1", 4, 0.13, series)
    sheet.pmos("MPFF1VCMB4", "ff1_vcmb", "phi1", "ff1vcmb_p1", 4, 0.13, series)
    drive("FF1VCM", "ff1_vcmb", "ff1_vcm", INT2)

    sheet.nmos("MNFF1IN1", "ff1_in", "ff1_vcm", "vss", 3, 0.13, strong_n)
    sheet.nmos("MNFF1IN2", "ff1_in", "preb_l", "ff1in_n1", 2, 0.13, "2u: (not pre or not phi2)")
    sheet.nmos("MNFF1IN3", "ff1_in", "cf2b", "ff1in_n1", 2, 0.13, "2u: (not pre or not phi2)")
    sheet.nmos("MNFF1IN4", "ff1in_n1", "pre_l", "vss", 2, 0.13, "2u: and (pre or ffo) opens ff1_in")
    sheet.nmos("MNFF1IN5", "ff1in_n1", "ffo_l", "vss", 2, 0.13, "2u: and (pre or ffo) opens ff1_in")
    sheet.pmos("MPFF1IN1", "ff1in_p1", "ff1_vcm", "vddd", 2, 0.5,
               "2u/0.5u: three in series, slow to close, ff1_vcm reaches 0 V first")
    sheet.pmos("MPFF1IN2", "ff1in_p2", "ffo_l", "ff1in_p1", 6, 0.13, "6u: not ffo and not pre")
    sheet.pmos("MPFF1IN3", "ff1_in", "pre_l", "ff1in_p2", 6, 0.13, "6u: not ffo and not pre")
    sheet.pmos("MPFF1IN4", "ff1in_p3", "preb_l", "ff1in_p1", 6, 0.13, "6u: or pre and phi2")
    sheet.pmos("MPFF1IN5", "ff1_in", "cf2b", "ff1in_p3", 6, 0.13, "6u: or pre and phi2")
    drive("FF1INB", "ff1_in", "ff1_inb", INT2)

    sheet.nmos("MNFF2W1", "ff2_w", "ff2_vcm", "vss", 3, 0.13, strong_n)
    sheet.nmos("MNFF2W2", "ff2_w", "ffo_l", "vss", 1, 0.13, "1u: ffo opens ff2_w")
    sheet.pmos("MPFF2W1", "ff2w_p1", "ff2_vcm", "vddd", 2, 1, slow_p)
    sheet.pmos("MPFF2W2", "ff2_w", "ffo_l", "ff2w_p1", 4, 0.13, "4u: two in series, 4 um of NMOS gate")
    drive("FF2WB", "ff2_w", "ff2_wb", INT2)

    sheet.nmos("MNFF2VCMB1", "ff2_vcmb", "ff2_wb", "ff2vcmb_n1", 0.5, 1, slow_n)
    sheet.nmos("MNFF2VCMB2", "ff2vcmb_n1", "ffo_l", "vss", 2, 0.13, "2u: ffo closes ff2_vcm")
    sheet.pmos("MPFF2VCMB1", "ff2_vcmb", "ff2_wb", "vddd", 6, 0.13, strong_p)
    sheet.pmos("MPFF2VCMB2", "ff2_vcmb", "ffo_l", "vddd", 2, 0.13, "2u: opens ff2_vcm, 8 um of PMOS gate")
    drive("FF2VCM", "ff2_vcmb", "ff2_vcm", INT2)

    sheet.section("DAC unit phases")
    drive("DP1B", "phi1", "dac_phi1b", DAC)
    drive("DP1", "dac_phi1b", "dac_phi1", DAC)
    drive("DP2B", "phi2d", "dac_phi2db", (1.5, 3, "one 12 um inverter"))
    drive("DP2", "dac_phi2db", "dac_phi2d", DAC)

    sheet.section("flash modes (mode_c is the res latch output)")
    sheet.nor("MR", ["mode_c", "shift_l"], "mode_r", 0.5, 2, "0.5u: res and not shift, one gate load",
              why_p="2u: two in series")
    sheet.nor("MU", ["shiftb_l", "upb_l"], "mode_u", 0.5, 2, "0.5u: shift and up, one gate load",
              why_p="2u: two in series")
    sheet.nor("MD", ["shiftb_l", "up_l"], "mode_d", 0.5, 2, "0.5u: shift and not up, one gate load",
              why_p="2u: two in series")
    return sheet


if __name__ == "__main__":
    build().write()
