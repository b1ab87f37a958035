# ----------------------------------------------------------------------
# ota.py  generator of the class-AB ota schematic
# ----------------------------------------------------------------------
import os

from rows import cmim, cpar, nmos, pmos, write

HERE = os.path.dirname(os.path.abspath(__file__))
TARGET = os.path.join(HERE, "..", "ota.sch")

PORTS = [
    ("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"),
    ("ipin", "VCTRL"), ("opin", "VCMREF"), ("iopin", "IBN"), ("iopin", "IBNC"),
    ("iopin", "IBP"), ("iopin", "IBPC"), ("iopin", "IBST"), ("ipin", "EN_H"),
    ("ipin", "ENB_H"), ("iopin", "VDDA"), ("iopin", "VDDO"), ("iopin", "VSS"),
]

# Core sizes
NUNIT_W, NUNIT_L = 3.0, 2.0
PUNIT_W, PUNIT_L = 2.0, 1.0
CC_SIDE          = 20.7


def devices():
    rows = []

    # Bias terminations
    rows.append([
        nmos("MNB", "IBN", "IBN", "VSS", 2 * NUNIT_W, NUNIT_L, 2, "IBN diode, 2 unit fingers"),
        nmos("MNCB", "IBNC", "IBNC", "VSS", 0.5, 2.6, 1, "IBNC diode, weak so sinks get 0.3 V"),
        pmos("MPB", "IBP", "IBP", "VDDA", 2 * PUNIT_W, PUNIT_L, 2, "IBP diode, 2 unit fingers"),
        pmos("MPCB", "IBPC", "IBPC", "VDDA", 0.6, 1.1, 1, "IBPC diode, weak so sources get 0.3 V"),
        pmos("MSTB", "IBST", "IBST", "VDDA", 4.0, 1.0, 2, "IBST diode, 2 fingers of IB/2"),
    ])

    # Input pair and tail
    rows.append([
        nmos("MTAIL", "TAIL", "IBN", "VSS", 14 * NUNIT_W, NUNIT_L, 14, "tail 35 uA, 14 unit fingers"),
        nmos("MINP", "FOLDP", "INP", "TAIL", 20, 0.5, 4, "input, 17.5 uA near weak inversion"),
        nmos("MINN", "FOLDN", "INN", "TAIL", 20, 0.5, 4, "input, 17.5 uA near weak inversion"),
    ])

    # Low-input escape
    # With both inputs near VSS (unity feedback at power-up) the pair is off and GATEP/GATEN stick
    # high. These take the tail current instead. Gated at IBN, they stay off above 1.05 V of input CM.
    rows.append([
        nmos("MESP", "FOLDP", "IBN", "TAIL", 20, 0.5, 4, "escape half, wide for a low VGS"),
        nmos("MESN", "FOLDN", "IBN", "TAIL", 20, 0.5, 4, "escape half, wide for a low VGS"),
    ])

    # Folding sources and cascodes
    rows.append([
        pmos("MFSP", "FOLDP", "IBP", "VDDA", 13 * PUNIT_W, PUNIT_L, 13, "folding source 32.5 uA, 13 units"),
        pmos("MFSN", "FOLDN", "IBP", "VDDA", 13 * PUNIT_W, PUNIT_L, 13, "folding source 32.5 uA, 13 units"),
        pmos("MPCP", "GATEP", "IBPC", "FOLDP", 60, 0.5, 12, "PMOS cascode, wide for gm, damps Cc pair", b="VDDA"),
        pmos("MPCN", "GATEN", "IBPC", "FOLDN", 60, 0.5, 12, "PMOS cascode, wide for gm, damps Cc pair", b="VDDA"),
    ])

    # Cascoded sinks
    rows.append([
        nmos("MNCP", "GATEP", "IBNC", "SINKP", 30, 0.5, 6, "NMOS cascode 20 uA, wide for gm"),
        nmos("MNCN", "GATEN", "IBNC", "SINKN", 30, 0.5, 6, "NMOS cascode 20 uA, wide for gm"),
        nmos("MNSP", "SINKP", "IBN", "VSS", 8 * NUNIT_W, NUNIT_L, 8, "sink 20 uA, 8 unit fingers"),
        nmos("MNSN", "SINKN", "IBN", "VSS", 8 * NUNIT_W, NUNIT_L, 8, "sink 20 uA, 8 unit fingers"),
    ])

    # Common-mode control and replica
    # MREP is 11 % wider than one MCTL finger. That moves VCMREF down 9 mV to cancel the mean
    # mirror error of the folding sums, so the output CM lands within 6 mV of VCM at the corners.
    rows.append([
        nmos("MCTL", "CMD", "VCTRL", "VSS", 12.0, 2.0, 2, "CMFB control 5 uA, 2 fingers"),
        pmos("MCMD", "CMD", "CMD", "VDDA", 2 * PUNIT_W, PUNIT_L, 2, "CMFB mirror diode, 2 units"),
        pmos("MCMP", "FOLDP", "CMD", "VDDA", 2 * PUNIT_W, PUNIT_L, 2, "adds control current to FOLDP"),
        pmos("MCMN", "FOLDN", "CMD", "VDDA", 2 * PUNIT_W, PUNIT_L, 2, "adds control current to FOLDN"),
        nmos("MREP", "VCMREF", "VCMREF", "VSS", 6.7, 2.0, 1, "one MCTL finger, 11 % wider"),
        pmos("MRPS", "VCMREF", "IBP", "VDDA", PUNIT_W, PUNIT_L, 1, "replica feed 2.5 uA, 1 unit"),
    ])

    # Output stage, OUTP side
    # Mb sits 0.2 V above VDSsat and n = 10 rather than 8. With Mb deeper in triode the boosted m
    # reaches n, and a second operating point near 2 mA a side holds at ff_hot and at IB 5.6 uA.
    rows.append([
        pmos("MOPP", "OUTP", "GATEP", "VDDO", 14, 0.6, 8, "output PMOS 32 uA, 8 fingers, GATE near 2.3 V"),
        pmos("MCPP", "XN", "GATEP", "VDDO", 1.4, 0.6, 1, "1:10 copy into opposite FVF, n = 10"),
        nmos("MONP", "OUTP", "YP", "VSS", 8, 1.0, 4, "output NMOS, 4 fingers of 2u"),
        nmos("MBP", "XP", "YP", "VSS", 2.1, 1.0, 1, "FVF bias, m = 3.8, sets IQ 32 uA"),
        nmos("MFP", "YP", "IBNC", "XP", 1.6, 0.5, 1, "FVF follower, X near 0.44 V"),
        pmos("MIBP", "YP", "IBST", "VDDA", 4.0, 1.0, 2, "IB into YP, copy of IBST"),
    ])

    # Output stage, OUTN side
    rows.append([
        pmos("MOPN", "OUTN", "GATEN", "VDDO", 14, 0.6, 8, "output PMOS 32 uA, 8 fingers, GATE near 2.3 V"),
        pmos("MCPN", "XP", "GATEN", "VDDO", 1.4, 0.6, 1, "1:10 copy into opposite FVF, n = 10"),
        nmos("MONN", "OUTN", "YN", "VSS", 8, 1.0, 4, "output NMOS, 4 fingers of 2u"),
        nmos("MBN", "XN", "YN", "VSS", 2.1, 1.0, 1, "FVF bias, m = 3.8, sets IQ 32 uA"),
        nmos("MFN", "YN", "IBNC", "XN", 1.6, 0.5, 1, "FVF follower, X near 0.44 V"),
        pmos("MIBN", "YN", "IBST", "VDDA", 4.0, 1.0, 2, "IB into YN, copy of IBST"),
    ])

    # Compensation and wire loads
    rows.append([
        cmim("CCFP", "FOLDP", "OUTP", CC_SIDE, "Cc half 0.65 pF into PMOS cascode"),
        cmim("CCSP", "SINKP", "OUTP", CC_SIDE, "Cc half 0.65 pF into NMOS cascode"),
        cmim("CCFN", "FOLDN", "OUTN", CC_SIDE, "Cc half 0.65 pF into PMOS cascode"),
        cmim("CCSN", "SINKN", "OUTN", CC_SIDE, "Cc half 0.65 pF into NMOS cascode"),
        cpar("CBOP", "OUTP", "130f", "Cc bottom plates, 10 %"),
        cpar("CBON", "OUTN", "130f", "Cc bottom plates, 10 %"),
        cpar("CWGP", "GATEP", "10f", "GATEP route to output stage"),
        cpar("CWGN", "GATEN", "10f", "GATEN route to output stage"),
        cpar("CWOP", "OUTP", "20f", "OUTP route"),
        cpar("CWON", "OUTN", "20f", "OUTN route"),
    ])

    # Output-stage parking
    # EN_H low parks only the output devices, so the first stage and the
    # VCMREF replica keep running while INIT holds the outputs at VCM. Power
    # down comes from the bias cell, whose currents feed every other branch.
    off = []
    for index, net in enumerate(["YP", "YN"]):
        off.append(nmos(f"MOFFN{index}", net, "ENB_H", "VSS", 0.5, 0.45, 1, "gate park, minimum"))
    for index, net in enumerate(["GATEP", "GATEN"]):
        off.append(pmos(f"MOFFO{index}", net, "EN_H", "VDDO", 0.5, 0.4, 1, "output gate park to VDDO"))
    rows.append(off)
    return rows


if __name__ == "__main__":
    write(TARGET, "ota.sch - class-AB ota, generated by gen/ota.py", PORTS, devices())
