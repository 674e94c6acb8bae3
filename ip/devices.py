"""Device lines for the DAC netlist writers."""


def geometry(w):
    """Junction areas and perimeters of a single-finger device of width w um."""
    return f"as={w*0.34:.3g}p ad={w*0.34:.3g}p ps={2*(w+0.34):.3g}u pd={2*(w+0.34):.3g}u"


def mos(name, d, g, s, b, typ, w, l, m=1, note="", fingers=1):
    mm = f" m={m}" if m != 1 else ""
    ng = f" ng={fingers}" if fingers != 1 else ""
    line = f"X{name} {d} {g} {s} {b} sg13_lv_{typ} w={w:g}u l={l:g}u{ng}{mm} {geometry(w / fingers)}"
    return line + (f" ; {note}" if note else "")


def nstack(prefix, top, gate, n, w, l, m, note):
    """NMOS series stack of n segments from top down to VSS."""
    out = []
    nodes = [top] + [f"{prefix}{i}" for i in range(1, n)] + ["VSS"]
    for i in range(n):
        out.append(mos(f"{prefix.upper()}{i+1}", nodes[i], gate, nodes[i+1], "VSS", "nmos", w, l, m, note if i == 0 else ""))
    return out
