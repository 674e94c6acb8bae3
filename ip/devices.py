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


def strip(name, segments, width, reason, length=0.13):
    """One active strip with its gates in series and no contacts between them."""
    lines = [f"* {reason}", f".subckt {name} D G S B"]
    nodes = ["D"] + [f"n{k}" for k in range(1, segments)] + ["S"]
    inner = f"as={width*0.18:.3g}p ad={width*0.18:.3g}p ps=0.36u pd=0.36u"
    for k in range(segments):
        source_drain = geometry(width) if k in (0, segments - 1) else inner
        lines.append(f"XM{k+1} {nodes[k]} G {nodes[k+1]} B sg13_lv_nmos w={width:g}u l={length:g}u {source_drain}")
    lines.append(f".ends {name}")
    return lines
