#!/usr/bin/env python3
"""Tuning bank netlist generator."""

import argparse
import math
import pathlib

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"

# nominal capacitance per node at ctune 3'b011, fF
CAPACITORS = {
    "capbank_s1c": 240.6,
    "capbank_s2c1": 101.6,
    "capbank_s2c2": 269.0,
    "capbank_s3c1": 134.0,
    "capbank_s3c2": 131.1,
    "capbank_s4c1": 110.0,
    "capbank_s4c2": 40.0,
}

# fixed part and binary units, as shares of the nominal value; units twice those of the
# first banks, so that the range reaches ff_cold and ss_hot with the parasitics counted;
# the fixed part is 0.540, not 0.592, so that ss_hot, which trims at code 000, keeps margin
CAP_FIXED = 0.540
CAP_UNITS = (0.136, 0.272, 0.544)

# resistor banks: each resistor is (name, ohm, switch kind); the switch sits at the
# resistor's b end, chosen from the level table so that it keeps its overdrive
# rtune spans 0.886 to 1.086 of the nominal value, linear in conductance
RESISTORS = {
    "rbank_s1": (("r", 1045.0, "n"), ("rl", 2000.0, "p")),
    "rbank_s2": (("r4", 2000.0, "n"), ("r1", 1295.0, "n"), ("r3", 1650.0, "n")),
    "rbank_s3": (("r4", 2000.0, "n"), ("r1", 1295.0, "n"), ("r3", 1650.0, "n")),
    "rbank_s4": (("r4", 1500.0, "n"), ("r1", 987.0, "n"), ("r3", 1240.0, "n")),
}
# revision 3, in cells/rev3: S1 at -6.02 dB drives S2's R1 with no follower, its RL switches
# are NMOS at the node's lower level, and every section is refit
# (refit again at tt, codes 011/100, with node 1's loads at 1 um: S4's C2 stays at its 20 fF
# floor, so C1 alone puts S4 at 205 MHz and its Q at 1.03)
REVISION3_CAPACITORS = dict(CAPACITORS, capbank_s1c=1242.6, capbank_s2c1=72.6, capbank_s2c2=145.6,
                            capbank_s3c1=129.9, capbank_s3c2=84.1, capbank_s4c1=308.0, capbank_s4c2=20.0)
# the sections refit at tt in the whole revision-3 filter: R4 for unity gain, S3 and S4 at a
# lower impedance so that C2 keeps a bank beside node 2's own capacitance
REVISION3_RESISTORS = {
    "rbank_s1": (("r", 1085.0, "n"), ("rl", 1598.3, "n")),
    "rbank_s2": (("r4", 1503.7, "n"), ("r1", 1295.0, "n"), ("r3", 1650.0, "n")),
    "rbank_s3": (("r4", 1264.0, "n"), ("r1", 1100.8, "n"), ("r3", 1402.5, "n")),
    "rbank_s4": (("r4", 786.9, "n"), ("r1", 690.9, "n"), ("r3", 868.0, "n")),
}
# r_x of the Gm1 common gate at tt (make gm REV=3: gm1pf_vref_rx_ohm), which rtune does not
# scale; in revision 3 each numerator resistor (R4, S1's RL) carries an unswitched segment
# c = r_x R4/R1 in series with its switched network, so the gain (k R4 + c)/(k R1 + r_x)
# holds for every code k; the segment is 2 um wide so that its bar is about 1 um long
RX_OHM = 87.0
NUMERATOR = {"rbank_s1": ("rl", "r"), "rbank_s2": ("r4", "r1"), "rbank_s3": ("r4", "r1"),
             "rbank_s4": ("r4", "r1")}
SEGMENT_WIDTH = 2.0
RPPD_MIN_LENGTH = 0.5
SCALE_LOW = 0.886
SCALE_HIGH = 1.086

# switch on-resistance times width at ss_cold, ohm um, simulated with the source at the
# switch's end of the level table (NMOS at 0.30 V, PMOS at 0.70 V with its bulk on vdd)
SWITCH_RON = {"n": 3400.0, "p": 15000.0}
# each switch is at most this share of its segment
SWITCH_SHARE = 0.03

# kit figures fitted at tt: cmim 1.5 fF/um2 plus 0.04 fF/um of edge,
# rppd 257 ohm/square plus 70 ohm*um of heads
CMIM_AREA = 1.5
CMIM_EDGE = 0.04
RPPD_SHEET = 257.0
RPPD_HEADS = 70.0


def cmim_side(capacitance_ff):
    """Side of a square cmim, um."""
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE**2 + 4 * CMIM_AREA * capacitance_ff)) / (2 * CMIM_AREA)
    return round(side, 2)


def rppd_length(resistance, width):
    """Length of an rppd bar, um."""
    return round((resistance - RPPD_HEADS / width) * width / RPPD_SHEET, 2)


def capbank(name, nominal):
    lines = [f"* {name}: switched cmim bank, written by tools/gen_banks.py", f".subckt {name} top b0 b1 b2 vss"]
    side = cmim_side(CAP_FIXED * nominal)
    lines += ["* fixed part", f"xc0 top vss cap_cmim w={side}u l={side}u", ""]
    for bit, share in enumerate(CAP_UNITS):
        unit = share * nominal
        side = cmim_side(unit)
        # switch about 60 ohm per 100 fF, so its zero sits near 25 GHz
        width = max(1.0, round(unit / 100.0 * 8.0, 1))
        lines += [f"* unit {bit}, {unit:.1f} fF",
                  f"xc{bit + 1} top p{bit} cap_cmim w={side}u l={side}u",
                  f"xs{bit + 1} p{bit} b{bit} vss vss sg13_lv_nmos w={width}u l=0.13u ng=1", ""]
    lines[-1:] = [f".ends {name}"]
    return "\n".join(lines) + "\n"


def branches(nominal):
    """Base and binary branch conductances for a rtune span linear in conductance."""
    high = 1.0 / (SCALE_LOW * nominal)
    low = 1.0 / (SCALE_HIGH * nominal)
    step = (high - low) / 7.0
    return low, (step, 2 * step, 4 * step)


def resistor(prefix, nominal, kind, segment=None):
    width = 1.0
    base, steps = branches(nominal)
    lines = [f"* {prefix}: {nominal:.0f} ohm nominal"]
    top = f"{prefix}a"
    if segment:
        # unswitched part first, then the switched network from its far end
        top = f"{prefix}m"
        # widen the bar until it is at least the kit's shortest rppd (rule Rppd.e)
        width_c = SEGMENT_WIDTH
        for _ in range(200):
            if rppd_length(segment, width_c) >= RPPD_MIN_LENGTH:
                break
            width_c = round(width_c + 0.01, 2)
        lines += [f"* unswitched part, r_x times the numerator-to-input ratio: {segment:.0f} ohm",
                  f"x{prefix}c {prefix}a {top} vss rppd w={width_c}u "
                  f"l={rppd_length(segment, width_c)}u"]
    lines += [f"x{prefix}0 {top} {prefix}b vss rppd w={width}u l={rppd_length(1 / base, width)}u"]
    for bit, conductance in enumerate(steps):
        narrow = 0.5
        length = rppd_length(1 / conductance, narrow)
        switch_width = max(0.5, round(SWITCH_RON[kind] * conductance / SWITCH_SHARE, 1))
        if kind == "p":
            switch = (f"xs{prefix}{bit} {prefix}s{bit} t{bit} {prefix}b vdd sg13_lv_pmos "
                      f"w={switch_width}u l=0.13u ng=1")
        else:
            switch = (f"xs{prefix}{bit} {prefix}s{bit} tb{bit} {prefix}b vss sg13_lv_nmos "
                      f"w={switch_width}u l=0.13u ng=1")
        lines += [f"x{prefix}{bit + 1} {top} {prefix}s{bit} vss rppd w={narrow}u l={length}u", switch]
    return lines


def rbank(name, spec, segments=False):
    ports = " ".join(f"{prefix}a {prefix}b" for prefix, _, _ in spec)
    lines = [f"* {name}: rtune resistor bank, written by tools/gen_banks.py",
             f".subckt {name} {ports} t0 t1 t2 tb0 tb1 tb2 vdd vss",
             "* each branch is on at a 0 bit, so every resistor rises with the code"]
    values = {prefix: value for prefix, value, _ in spec}
    numerator, denominator = NUMERATOR[name]
    for index, (prefix, value, kind) in enumerate(spec):
        if index:
            lines += [""]
        segment = RX_OHM * value / values[denominator] if segments and prefix == numerator else None
        lines += resistor(prefix, value, kind, segment)
    lines += [f".ends {name}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--revision", choices=["2", "3"], default="2",
                        help="3: the revision-3 banks, into cells/rev3")
    revision3 = parser.parse_args().revision == "3"
    folder = CELLS / "rev3" if revision3 else CELLS
    capacitors = REVISION3_CAPACITORS if revision3 else CAPACITORS
    resistors = REVISION3_RESISTORS if revision3 else RESISTORS
    folder.mkdir(exist_ok=True)
    for name, nominal in capacitors.items():
        # revision 3 keeps the banks that it does not change in cells/
        if revision3 and nominal == CAPACITORS[name]:
            continue
        path = folder / f"{name}.spice"
        path.write_text(capbank(name, nominal))
        print(f"wrote {path.relative_to(CELLS.parent)}")
    for name, spec in resistors.items():
        path = folder / f"{name}.spice"
        path.write_text(rbank(name, spec, segments=revision3))
        print(f"wrote {path.relative_to(CELLS.parent)}")


if __name__ == "__main__":
    main()
