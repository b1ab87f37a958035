#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# col_isrc.py  generate the column current sink schematic
# ----------------------------------------------------------------------------

import itertools
import sys

import groups

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
RPPD = "sg13g2_pr/rppd.sym"

LABELS = itertools.count(1)

PORTS = [
    ("iopin", "COL"), ("ipin", "IBCOL"),
    ("ipin", "EN_H"), ("ipin", "ENB_H"),
    ("iopin", "VDDA"), ("iopin", "VSS"),
]

# Each row gives kind, name, size, the pins (drain gate source, or the two
# ends top first) and the sizing reason.
GROUPS = [
    ("input side  R1 sets the cascode gates 0.25 V above the mirror gates, so MN1 and MN2 sit near 0.2 V", [
        ("rppd", "R1", "w=0.5e-6 l=49e-6 b=4", "IBCOL VMG", "125 kohm, 0.25 V at 2 uA"),
        ("n", "MN3",  "w=8u l=1u ng=2",    "VMG IBCOL VMX",  "input cascode, long for output resistance"),
        ("n", "MN1",  "w=8u l=1u ng=2",    "VMX VMG VSS",    "input diode, moderate inversion"),
    ]),
    ("output side", [
        ("n", "MN4",  "w=32u l=1u ng=8",   "COL IBCOL VOX",  "4x MN3"),
        ("n", "MN2",  "w=32u l=1u ng=8",   "VOX VMG VSS",    "4x MN1, 8 uA"),
    ]),
    ("power-down", [
        ("n", "MD1",  "w=1u l=0.45u ng=1", "IBCOL ENB_H VSS", "parks the cascode gates"),
        ("n", "MD2",  "w=1u l=0.45u ng=1", "VMG ENB_H VSS",   "parks the mirror gates"),
    ]),
]


def place(kind, name, size, pins, reason, x, y):
    nets = pins.split()
    out = []
    if kind == "n":
        drain, gate, source = nets
        out.append(f"C {{{NMOS}}} {x} {y} 0 0 {{name={name} {size} m=1 model=sg13_hv_nmos spiceprefix=X}}")
        points = [(-20, 0, gate), (20, -30, drain), (20, 30, source), (20, 0, "VSS")]
    else:
        out.append(f"C {{{RPPD}}} {x} {y} 0 0 {{name={name} {size} model=rppd body=VSS spiceprefix=X m=1}}")
        points = [(0, -30, nets[0]), (0, 30, nets[1])]
    for dx, dy, net in points:
        flip = 0 if dx < 0 else 1
        out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{next(LABELS)} lab={net}}}")
    out.append(f"T {{{name} {reason}}} {x - 40} {y + 70} 0 0 0.2 0.2 {{}}")
    return out


def main(path):
    groups.write(path, "col_isrc.sch  cascoded 8 uA column current sink", "col_isrc.py", PORTS, GROUPS, place)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "col_isrc.sch")
