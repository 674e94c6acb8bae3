#!/usr/bin/env python3
"""Q DAC netlist writer."""

import pathlib
import sys

from devices import mos, nstack

NSEG = 12
NW = 0.25
DIODE_W = 0.585

def pstack(prefix, bottom, gate, m, note="", w=0.6):
    # four 0.6/10 segments from VDD down to bottom
    nodes = ["VDD"] + [f"{prefix}_stack{i}" for i in range(1, 4)] + [bottom]
    out = []
    for i in range(4):
        out.append(mos(f"{prefix.upper()}_{i+1}", nodes[i+1], gate, nodes[i], "VDD", "pmos", w, 10, m, note if i == 0 else ""))
    return out

L = []
L.append("* Damping code current DAC")
L.append("* Written by ip/write_qdac.py; change the script, not this file")
L.append("")
L.append(".subckt qdac IIN Q3 Q2 Q1 Q0 IOUT VDD VSS")
L.append("")
L.append("* Input diode")
L.append(f"* {NSEG} narrow segments of {NW:g}/10 hold VGS at 5.2 UT at ff_hot at 1.94 nA (F = 0). A longer stack")
L.append("* lifts the diode so far at F = 63 (124 nA) that IFQ's source leaves saturation at ss_hot, and")
L.append("* wider or longer stacks lose more IIN to gate tunnelling, the gain error of this DAC at ff_hot.")
L += nstack("input", "IIN", "IIN", NSEG, NW, 10, 1, "W/L = 1/%d" % round(NSEG*10/NW))
L.append("")
L.append("* Input copy")
L += nstack("copy", "qbias", "IIN", NSEG, NW, 10, 1, "same stack, copies IIN")
L.append("")
L.append("* Unit bias diode")
L.append("* Each unit is four 0.6/10 segments, so a unit at 0.19 nA keeps VSG near 5.6 UT at ff_hot.")
L.append(f"* The diode is drawn {DIODE_W:g} wide against 0.6 for the units, which centres the gain")
L.append("* between the tunnelling loss at ff_hot and none at ss_cold.")
L += pstack("unit_diode", "qbias", "qbias", 8, "eight units, IIN/8 each", DIODE_W)
L.append("")
L.append("* Code input buffers")
for k in range(3, -1, -1):
    L.append(mos(f"INV{k}_N", f"select{k}_n", f"Q{k}", "VSS", "VSS", "nmos", 0.15, 0.13))
    L.append(mos(f"INV{k}_P", f"select{k}_n", f"Q{k}", "VDD", "VDD", "pmos", 0.15, 0.13))
    L.append(mos(f"BUF{k}_N", f"select{k}", f"select{k}_n", "VSS", "VSS", "nmos", 0.15, 0.13))
    L.append(mos(f"BUF{k}_P", f"select{k}", f"select{k}_n", "VDD", "VDD", "pmos", 0.15, 0.13))
L.append("")
L.append("* Each drain switch is a tee of two PMOS with a PMOS clamp on its middle, which")
L.append("* keeps an unselected group to about 1 pA at ff_hot.")
L.append("")
L.append("* Always-on unit")
L += pstack("unit0", "drain0", "qbias", 1)
L.append(mos("TEE0_A", "tee0", "VSS", "drain0", "VDD", "pmos", 0.3, 0.13, 1, "matches the switched drains"))
L.append(mos("TEE0_B", "IOUT", "VSS", "tee0", "VDD", "pmos", 0.3, 0.13))
for k in range(4):
    n = 2**k
    L.append("")
    L.append(f"* Bit {k}, {n} unit{'s' if n>1 else ''}")
    L += pstack(f"unit{n}", f"drain{n}", "qbias", n)
    L.append(mos(f"TEE{n}_A", f"tee{n}", f"select{k}_n", f"drain{n}", "VDD", "pmos", 0.3, 0.13))
    L.append(mos(f"TEE{n}_B", "IOUT", f"select{k}_n", f"tee{n}", "VDD", "pmos", 0.3, 0.13))
    L.append(mos(f"CLAMP{n}", "VSS", f"select{k}", f"tee{n}", "VDD", "pmos", 0.15, 0.13))
L.append("")
L.append("* Estimate the wire loads")
L.append("* The unit gate line at 0.1 fF/um from the ALPIQ floor plan, until the DAC is drawn.")
L.append("XWqbias qbias VSS cparasitic c=8f")
L.append("")
L.append(".ends qdac")
# Write beside this script, or into the folder given
folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
folder.mkdir(parents=True, exist_ok=True)
(folder / "qdac.spice").write_text("\n".join(L) + "\n")
print(f"Wrote {len(L)} lines")
