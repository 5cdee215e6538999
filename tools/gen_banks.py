#!/usr/bin/env python3
"""Tuning bank netlist generator."""

import math
import pathlib

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"

# nominal capacitance per node at ctune 3'b011, fF
CAPACITORS = {
    "capbank_s1c": 394.6,
    "capbank_s2c1": 128.5,
    "capbank_s2c2": 439.9,
    "capbank_s3c1": 139.9,
    "capbank_s3c2": 297.7,
    "capbank_s4c1": 295.5,
    "capbank_s4c2": 60.0,
}

# fixed part and binary units, as shares of the nominal value
CAP_FIXED = 0.795
CAP_UNITS = (0.068, 0.137, 0.273)

# resistor banks: (bank, first resistor ohm, second resistor ohm, switch kind of each)
# rtune spans 0.886 to 1.086 of the nominal value, linear in conductance
RESISTORS = {
    "rbank_s1": ("rl", 2000.0, "n", "r1", 1230.0, "n"),
    "rbank_s2": ("r4", 2000.0, "p", "r1", 1050.0, "n"),
    "rbank_s3": ("r4", 2000.0, "p", "r1", 1050.0, "n"),
    "rbank_s4": ("r4", 2000.0, "p", "r1", 1100.0, "n"),
}
SCALE_LOW = 0.886
SCALE_HIGH = 1.086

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


def resistor(prefix, nominal, kind, bits):
    width = 1.0
    base, steps = branches(nominal)
    lines = [f"* {prefix}: {nominal:.0f} ohm nominal",
             f"x{prefix}0 {prefix}a {prefix}b vss rppd w={width}u l={rppd_length(1 / base, width)}u"]
    for bit, conductance in enumerate(steps):
        narrow = 0.5
        length = rppd_length(1 / conductance, narrow)
        if kind == "p":
            # on at bit 0: the node sits near 0.65 V, so only a PMOS can pass it
            switch = f"xs{prefix}{bit} {prefix}s{bit} {bits[0]}{bit} {prefix}b vdd sg13_lv_pmos w=4u l=0.13u ng=1"
        else:
            switch = f"xs{prefix}{bit} {prefix}s{bit} {bits[1]}{bit} {prefix}b vss sg13_lv_nmos w=2u l=0.13u ng=1"
        lines += [f"x{prefix}{bit + 1} {prefix}a {prefix}s{bit} vss rppd w={narrow}u l={length}u", switch]
    return lines


def rbank(name, spec):
    first, first_value, first_kind, second, second_value, second_kind = spec
    lines = [f"* {name}: rtune resistor pair, written by tools/gen_banks.py",
             f".subckt {name} {first}a {first}b {second}a {second}b t0 t1 t2 tb0 tb1 tb2 vdd vss",
             "* each branch is on at a 0 bit, so R rises with the code"]
    lines += resistor(first, first_value, first_kind, ("t", "tb"))
    lines += [""]
    lines += resistor(second, second_value, second_kind, ("t", "tb"))
    lines += [f".ends {name}"]
    return "\n".join(lines) + "\n"


def main():
    for name, nominal in CAPACITORS.items():
        path = CELLS / f"{name}.spice"
        path.write_text(capbank(name, nominal))
        print(f"wrote {path.name}")
    for name, spec in RESISTORS.items():
        path = CELLS / f"{name}.spice"
        path.write_text(rbank(name, spec))
        print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
