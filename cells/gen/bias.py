#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py  generate the bias cell schematic
# ----------------------------------------------------------------------------

import itertools
import sys

import groups

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
SYMBOLS = {
    "rppd":  "sg13g2_pr/rppd.sym",
    "cmim":  "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}

LABELS = itertools.count(1)

PORTS = [
    ("ipin", "EN_H"), ("ipin", "ENB_H"),
    ("ipin", "TRIM0"), ("ipin", "TRIM1"), ("ipin", "TRIM2"), ("ipin", "TRIM3"),
    ("iopin", "VDDA"), ("iopin", "VSS"),
    ("opin", "IBN"), ("opin", "IBNC"), ("opin", "IBP"), ("opin", "IBPC"),
    ("opin", "IBST"), ("opin", "IBCOL"), ("opin", "VCM"),
]

# Each row gives kind, name, size, the pins (drain gate source, or the two
# ends top first) and the sizing reason. A PMOS unit finger of 1u/4u carries
# 0.5 uA and an NMOS core finger of 1u/4u carries 1.25 uA.
GROUPS = [
    ("constant-gm core", [
        ("p", "MP1",  "w=5u l=4u ng=5",   "VNG VPG VDDA",  "core mirror, 5 unit fingers"),
        ("p", "MP2",  "w=5u l=4u ng=5",   "VPG VPG VDDA",  "core diode, 2.5 uA"),
        ("n", "MN1",  "w=2u l=4u ng=2",   "VNG VNG VSS",   "core diode, moderate inversion"),
        ("n", "MN2",  "w=8u l=4u ng=8",   "VPG VNG VR",    "4x MN1 sets the gm ratio"),
        ("rppd", "R1", "w=0.5e-6 l=114e-6 b=0", "VR VSS",  "sets 2.5 uA core current"),
    ]),
    ("start-up  MS2 lifts VST once the core conducts and MS1 stops injecting, so nothing flows at rest", [
        ("p", "MS0",  "w=1u l=0.45u ng=1", "VSE ENB_H VDDA", "cuts the injector when off"),
        ("p", "MS1",  "w=0.3u l=3u ng=1",  "VNG VST VSE",    "weak injector, little overshoot"),
        ("p", "MS2",  "w=4u l=4u ng=4",    "VST VPG VDDA",   "four units, lift VST fast"),
        ("n", "MS3",  "w=1u l=0.45u ng=1", "VST ENB_H VSS",  "resets VST while off"),
        ("cmim", "CS", "w=3e-6 l=3e-6",    "VST VSS",        "holds VST low at power-up"),
    ]),
    ("power-down", [
        ("p", "MD1",  "w=1u l=0.45u ng=1", "VPG EN_H VDDA",  "parks PMOS gates at VDDA"),
        ("n", "MD2",  "w=1u l=0.45u ng=1", "VNG ENB_H VSS",  "parks NMOS gates at VSS"),
        ("n", "MD3",  "w=1u l=0.45u ng=1", "VIR ENB_H VSS",  "parks the DAC gates"),
        ("n", "MD4",  "w=1u l=0.45u ng=1", "VCD ENB_H VSS",  "parks the follower gate"),
        ("p", "MD5",  "w=1u l=0.45u ng=1", "VCE EN_H VDDA",  "parks the CTAT mirror gates"),
        ("n", "MD6",  "w=1u l=0.45u ng=1", "VCM ENB_H VSS",  "drops VCM while off"),
        ("n", "MD7",  "w=1u l=0.45u ng=1", "VVB ENB_H VSS",  "parks the boost gate"),
        ("n", "MD8",  "w=0.5u l=0.45u ng=1", "IBN ENB_H VSS",  "parks the OTA tail and sink gates"),
        ("n", "MD9",  "w=0.5u l=0.45u ng=1", "IBNC ENB_H VSS", "parks the OTA cascode gates"),
        ("p", "MD10", "w=0.5u l=0.4u ng=1",  "IBP EN_H VDDA",  "parks the OTA source gates"),
        ("p", "MD11", "w=0.5u l=0.4u ng=1",  "IBPC EN_H VDDA", "parks the OTA cascode gates"),
        ("p", "MD12", "w=0.5u l=0.4u ng=1",  "IBST EN_H VDDA", "parks the OTA boost bias gates"),
        ("n", "MD13", "w=0.5u l=0.45u ng=1", "IBCOL ENB_H VSS", "parks the column sink gates"),
    ]),
    ("bias outputs", [
        ("p", "MON1", "w=10u l=4u ng=10", "IBN VPG VDDA",  "2x core, 5 uA"),
        ("p", "MON2", "w=10u l=4u ng=10", "IBNC VPG VDDA", "2x core, 5 uA"),
        ("p", "MOC",  "w=4u l=4u ng=4",   "IBCOL VPG VDDA", "0.8x core, 2 uA"),
        ("n", "MOP1", "w=3.88u l=4u ng=4", "IBP VNG VSS",  "2x MN1 less 3 % for its high VDS"),
        ("n", "MOP2", "w=3.88u l=4u ng=4", "IBPC VNG VSS", "2x MN1 less 3 % for its high VDS"),
    ]),
    ("CTAT branch", [
        ("p", "MC1",  "w=1u l=4u ng=1",   "VCD VPG VDDA",  "one unit biases MC2"),
        ("n", "MC2",  "w=4u l=1u ng=1",   "VCD VCA VSS",   "weak inversion for a steep VGS"),
        ("n", "MC3",  "w=2u l=1u ng=1",   "VCE VCD VCA",   "follower drives VGS across R2"),
        ("rppd", "R2", "w=0.5e-6 l=195e-6 b=9", "VCA VSS", "VGS over 1 Mohm, rppd for its flat TC"),
        ("p", "MC4",  "w=2u l=4u ng=2",   "VCE VCE VDDA",  "CTAT current diode"),
    ]),
    ("IB reference  MR4 and MK1 take their gate from VCD, one VGS above R2, so they need no bias branch", [
        ("p", "MR1",  "w=0.58u l=4u ng=1", "VIR VPG VDDA", "PTAT share, 0.3 uA"),
        ("p", "MR2",  "w=1.65u l=4u ng=1", "VIR VCE VDDA", "CTAT share, 0.5 uA"),
        ("n", "MR4",  "w=0.3u l=1u ng=1",  "VIR VCD VBR",   "cascode, 1/5 of MK1 for equal VDS"),
        ("n", "MR3",  "w=7.5u l=2u ng=15", "VBR VIR VSS",  "15 DAC units, 0.8 uA"),
    ]),
    ("IB DAC", [
        ("n", "MB0",  "w=22.5u l=2u ng=45", "VB0 VIR VSS", "45 units, 0.6 share"),
        ("n", "MB1",  "w=2u l=2u ng=4",     "VB1 VIR VSS", "4 units, LSB"),
        ("n", "MB2",  "w=4u l=2u ng=8",     "VB2 VIR VSS", "8 units"),
        ("n", "MB3",  "w=8u l=2u ng=16",    "VB3 VIR VSS", "16 units"),
        ("n", "MB4",  "w=16u l=2u ng=32",   "VB4 VIR VSS", "32 units, MSB"),
        ("n", "MT0",  "w=2u l=0.45u ng=1",  "VBS EN_H VB0",  "matches the bit switches"),
        ("n", "MT1",  "w=2u l=0.45u ng=1",  "VBS TRIM0 VB1", "bit switch"),
        ("n", "MT2",  "w=2u l=0.45u ng=1",  "VBS TRIM1 VB2", "bit switch"),
        ("n", "MT3",  "w=2u l=0.45u ng=1",  "VBS TRIM2 VB3", "bit switch"),
        ("n", "MT4",  "w=2u l=0.45u ng=1",  "VBS TRIM3 VB4", "bit switch"),
        ("n", "MK1",  "w=1.5u l=1u ng=1",   "IBST VCD VBS",  "shared cascode, small gate for a fast VCD"),
    ]),
    ("VCM divider and buffer  the divider switch sits at the top, so VMID rises from VSS and VCM never chases it from above. MV8 sources only while MV6 outruns MV7, for errors beyond about 75 mV", [
        ("p", "MV0",  "w=8u l=0.4u ng=2",   "VTOP ENB_H VDDA", "wide so its drop stays small"),
        ("rppd", "R3", "w=0.5e-6 l=160e-6 b=9", "VTOP VMID", "upper half, 2 uA"),
        ("rppd", "R4", "w=0.5e-6 l=160e-6 b=9", "VMID VSS", "lower half"),
        ("n", "MV1",  "w=20u l=1u ng=4",    "VVX VMID VVT",  "input pair, weak inversion for gm"),
        ("n", "MV2",  "w=20u l=1u ng=4",    "VCM VCM VVT",   "input pair, weak inversion for gm"),
        ("p", "MV3",  "w=4u l=2u ng=2",     "VVX VVX VDDA",  "load, short for a fast mirror pole"),
        ("p", "MV4",  "w=4u l=2u ng=2",     "VCM VVX VDDA",  "load, short for a fast mirror pole"),
        ("n", "MV5",  "w=4u l=4u ng=4",     "VVT VNG VSS",   "5 uA tail sets gm for 7 pF"),
        ("p", "MV6",  "w=1u l=2u ng=1",     "VVB VVX VDDA",  "quarter of MV3 senses the drive"),
        ("n", "MV7",  "w=0.9u l=4u ng=1",   "VVB VNG VSS",   "0.9 of that quarter, dead zone"),
        ("n", "MV8",  "w=2u l=0.45u ng=1",  "VDDA VVB VCM",  "boost follower, off near balance"),
        ("cmim", "CV", "w=26e-6 l=26e-6",   "VCM VSS",       "1 pF reservoir for kicks"),
    ]),
    ("wire loads", [
        ("cpara", "CW1", "C=20f", "VPG VSS", "PMOS gate line across the cell"),
        ("cpara", "CW2", "C=20f", "VNG VSS", "NMOS gate line across the cell"),
        ("cpara", "CW3", "C=10f", "VIR VSS", "DAC gate line"),
        ("cpara", "CW4", "C=10f", "VCD VSS", "cascode gate line"),
    ]),
]


def place(kind, name, size, pins, reason, x, y):
    nets = pins.split()
    out = []
    if kind in ("n", "p"):
        symbol = NMOS if kind == "n" else PMOS
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        body = "VSS" if kind == "n" else "VDDA"
        drain, gate, source = nets
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {size} m=1 model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        points = [(-20, 0, gate), (20, -30, top), (20, 30, bottom), (20, 0, body)]
    elif kind == "rppd":
        out.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} {size} model={kind} body=VSS spiceprefix=X m=1}}")
        points = [(0, -30, nets[0]), (0, 30, nets[1])]
    elif kind == "cpara":
        out.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} model=cparasitic {size} spiceprefix=X}}")
        points = [(0, -30, nets[0]), (0, 30, nets[1])]
    else:
        out.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} model=cap_cmim {size} m=1 spiceprefix=X}}")
        points = [(0, -30, nets[0]), (0, 30, nets[1])]
    for dx, dy, net in points:
        flip = 0 if dx < 0 else 1
        out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{next(LABELS)} lab={net}}}")
    out.append(f"T {{{name} {reason}}} {x - 40} {y + 70} 0 0 0.2 0.2 {{}}")
    return out


def main(path):
    groups.write(path, "bias.sch  constant-gm bias, IB trim DAC, VCM buffer", "bias.py", PORTS, GROUPS, place)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "bias.sch")
