#!/usr/bin/env python3
"""Writes spice/ambsar_iunit.spice: the unit-current mirror with its trim, and the bias lines.

The trim mirror is 40 reference units against 16 output units of one geometry, so that the ratio is exact
across the kit's width and length bins. Units in parallel on the same nets are one instance with m (the
simulator's multiplier) and mult (the kit's mismatch area), so that a group of n units draws one mismatch of
1/sqrt(n) of a unit's, as n separate units would on average, at one device's cost in the transient.
"""
import pathlib
import sys

UNIT_N = "sky130_fd_pr__nfet_01v8"
UNIT_P = "sky130_fd_pr__pfet_01v8_lvt"


def junctions(width):
    diffusion = 0.29
    area = round(diffusion * width, 4)
    perimeter = round(2 * (width + diffusion), 4)
    squares = round(diffusion / width, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter} nrd={squares} nrs={squares}"


def device(name, drain, gate, source, bulk, model, width, length, count=1):
    line = f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} {junctions(width)}"
    return line if count == 1 else f"{line} mult={count} m={count}"


def stack(name, drain, source, width, count=1):
    """Three 20 um devices in series on the reference gate. Stacks in parallel on the same nets share their
    middle nodes, which hold by symmetry, so a group is three instances."""
    nodes = [drain, f"{name}_m1", f"{name}_m2", source]
    return "\n".join(device(f"{name}_{k + 1}", nodes[k], "iref", nodes[k + 1], "vss", UNIT_N, width, 20, count)
                      for k in range(3))


def unit(name, drain, source, count=1):
    """A matched unit: a stack of three 1/20 um devices, 50 nA."""
    return stack(name, drain, source, 1, count)


def netlist():
    out = [".subckt ambsar_iunit vdda vddd vss iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn", ""]

    out.append("* reference: iref through ten cascodes into 40 units of 50 nA, gates on iref; a unit of three 1/20 um")
    out.append("* devices in series runs at gm/I 10.7 (tt), against 23.6 for a 2/8 um device at 12.5 nA, so its")
    out.append("* current noise and its current error per millivolt of threshold are less than half")
    out.append(device("xrc", "iref", "vcasn", "gr", "vss", UNIT_N, 0.5, 8, 10))
    out.append(unit("xr", "gr", "vss", 40))
    out.append("")

    out.append("* itr = 50 nA x (15 + t/16), 800 nA at word 16, four stage-1 units of the dac: a base of 15 units")
    out.append(unit("xo", "ns", "vss", 15))
    out.append("* every bit from one unit split in sixteenths by a second mirror of parallel units, bit 4 too:")
    out.append("* series stacks of units ran 10-23 % strong in the kit's models against single devices, and the")
    out.append("* split's gain moves 2-3 % over temperature, which a whole unit for bit 4 turned into the step at")
    out.append("* the carry")
    out.append(unit("xf", "nfm", "vss"))
    out.append(device("xfc", "nf", "vcasn", "nfm", "vss", UNIT_N, 0.5, 8))
    out.append("* long standard pmos: lvt at l = 8 copied 10 % strong across 0.9 v of drain difference")
    out.append(device("xpf", "nf", "nf", "vdda", "vdda", "sky130_fd_pr__pfet_01v8", 2, 20))
    out.append(device("xps", "gs", "nf", "vdda", "vdda", "sky130_fd_pr__pfet_01v8", 2, 20))
    out.append("* split mirror: small units at 3.1 nA; the step's spread allows them, and the gate line gs then")
    out.append("* charges in microseconds")
    out.append(device("xsd", "gs", "gs", "vss", "vss", UNIT_N, 2, 8, 16))
    for bit in range(5):
        out.append(device(f"xt{bit}", f"ts{bit}", "gs", "vss", "vss", UNIT_N, 2, 8, 2 ** bit))
    out.append("* trim steering: an unused bit runs into nd, held near ns by a cascode of its own, so its devices")
    out.append("* stay saturated; a bit switched off to ground took back its channel charge from gs")
    for bit in range(5):
        out.append(device(f"xs{bit}", "ns", f"trim{bit}", f"ts{bit}", "vss", UNIT_N, 0.42, 0.5))
        out.append(device(f"xsb{bit}", "nd", f"trimn{bit}", f"ts{bit}", "vss", UNIT_N, 0.42, 0.5))
    out.append("* nd carries a standing 800 nA beside the unused bits, as ns carries itr, so both sit within about")
    out.append("* 30 mv: with the unused bits alone nd sat 0.18 v above ns, and each write swung a bit's drain")
    out.append("* by that much and kicked gs through its overlap capacitance")
    out.append(stack("xdd", "nd", "vss", 16))
    out.append(device("xdc", "vdda", "vcasn", "nd", "vss", UNIT_N, 0.5, 8, 4))
    out.append("* trim word inverters, static, on the trim pins' own supply: on vdda, a pin at a lower vddd left")
    out.append("* their pmos conducting at fast and hot")
    for bit in range(5):
        out.append(device(f"xin{bit}", f"trimn{bit}", f"trim{bit}", "vss", "vss", UNIT_N, 0.42, 0.15))
        out.append(device(f"xip{bit}", f"trimn{bit}", f"trim{bit}", "vddd", "vddd", "sky130_fd_pr__pfet_01v8", 0.84, 0.15))
    out.append("* output cascode at the reference cascode's density")
    out.append(device("xoc", "itr", "vcasn", "ns", "vss", UNIT_N, 0.5, 8, 4))
    out.append("")

    out.append("* start-up and bias: an uncascoded copy of four units' width runs before vcasn exists")
    out.append(stack("xk", "np", "vss", 4))
    out.append("* lvt diode at 200 nA, ten-unit copies of 2 uA for vbn and vcasn")
    out.append(device("xpd", "np", "np", "vdda", "vdda", UNIT_P, 1, 4))
    out.append(device("xpb", "vbn", "np", "vdda", "vdda", UNIT_P, 1, 4, 10))
    out.append(device("xpc", "vcasn", "np", "vdda", "vdda", UNIT_P, 1, 4, 10))
    out.append("")

    out.append("* bias unit diode: vbn at its gate, 2 uA")
    out.append(device("xbc", "vbn", "vcasn", "nbm", "vss", UNIT_N, 2, 1))
    out.append(device("xbd", "nbm", "vbn", "vss", "vss", UNIT_N, 2, 4))
    out.append("* cascode gate: a weak diode at 2 uA leaves the bias unit 0.25 V of drain")
    out.append(device("xbk", "vcasn", "vcasn", "vss", "vss", UNIT_N, 0.5, 4))
    out.append(".ends ambsar_iunit")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_suffix(".spice"))
    target.write_text("* written by spice/ambsar_iunit.py; edit that script, not this file\n" + netlist())
