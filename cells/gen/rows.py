# ----------------------------------------------------------------------
# rows.py  shared device rows and writer of the ota and cmfb schematics
# ----------------------------------------------------------------------

PIN_OFFSETS = {
    "nmos": {"G": (-20, 0), "D": (20, -30), "S": (20, 30), "B": (20, 0)},
    "pmos": {"G": (-20, 0), "S": (20, -30), "D": (20, 30), "B": (20, 0)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "cpar": {"P": (0, -30), "M": (0, 30)},
}

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpar": "sg13g2_pr/cap_cpara.sym",
}


def nmos(name, d, g, s, w, l, ng, note, b="VSS"):
    return ("nmos", name, {"D": d, "G": g, "S": s, "B": b},
            f"l={l}u w={w:g}u ng={ng} m=1 model=sg13_hv_nmos spiceprefix=X", note)


def pmos(name, d, g, s, w, l, ng, note, b=None):
    return ("pmos", name, {"D": d, "G": g, "S": s, "B": b or s},
            f"l={l}u w={w:g}u ng={ng} m=1 model=sg13_hv_pmos spiceprefix=X", note)


def cmim(name, top, bottom, side, note):
    return ("cmim", name, {"P": top, "M": bottom},
            f"model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X", note)


def cpar(name, net, value, note):
    return ("cpar", name, {"P": net, "M": "VSS"},
            f"model=cparasitic C={value} spiceprefix=X", note)


def write(path, title, ports, rows):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} -400 -400 0 0 0.4 0.4 {{}}")
    for index, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    label = 0
    for row_index, row in enumerate(rows):
        for col_index, (kind, name, pins, params, note) in enumerate(row):
            x, y = col_index * 360, row_index * 300
            lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} {params}}}")
            for pin, (dx, dy) in PIN_OFFSETS[kind].items():
                label += 1
                flip = 0 if dx < 0 else 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={pins[pin]}}}")
            lines.append(f"T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
