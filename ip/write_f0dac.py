#!/usr/bin/env python3
"""f0 DAC netlist writer."""

import pathlib
import sys

from devices import mos, nstack


def pstack(prefix, bottom, gate, m, note="", w=1, l=10):
    mid = f"{prefix}_stack"
    return [mos(f"{prefix.upper()}_TOP", mid, gate, "VDD", "VDD", "pmos", w, l, m, note),
            mos(f"{prefix.upper()}_BOTTOM", bottom, gate, mid, "VDD", "pmos", w, l, m)]

L = []
L.append("* Frequency code current DAC")
L.append("* Written by ip/write_f0dac.py; change the script, not this file")
L.append("")
L.append(".subckt f0dac IREF F5 F4 F3 F2 F1 F0 IBF1 IBF2 IFQ IBUF IHOLD VDD VSS")
L.append("")
L.append("* Reference diode")
L.append("* Each NMOS stack is twelve 1.5/10 segments, so W/L = 1/80 keeps VGS near 6.5 UT at ff_hot.")
L += nstack("ref", "IREF", "IREF", 12, 1.5, 10, 4, "four stacks at 12.5 nA each")
L.append("")
L.append("* Divider branch")
L += nstack("div", "pbias", "IREF", 12, 1.5, 10, 3, "three stacks, 37.5 nA")
L.append("")
L.append("* Unit bias diode")
L.append("* Iu is IREF x 3/4 divided by the m of this pair. The 20 gives 1.94 nA at tt, 23/20 of the unit")
L.append("* of 23 stacks that suited 20 pF, so the 2 kHz code stays near 2 kHz on 23 pF. Retune by this")
L.append("* count (5 % a step).")
L += pstack("unit_diode", "pbias", "pbias", 20, "sets the unit current")
L.append("")
L.append("* Buffer bias branch")
L += nstack("bufn", "buf_bias", "IREF", 12, 1.5, 10, 1, "one stack, 12.5 nA")
L += pstack("buf_diode", "buf_bias", "buf_bias", 8)
L += pstack("buf_source", "IBUF", "buf_bias", 16, "25 nA, twice the diode")
L += pstack("hold_source", "IHOLD", "buf_bias", 16, "25 nA for the hold stage's follower")
L.append("")
L.append("* Code input buffers")
for k in range(5, -1, -1):
    L.append(mos(f"INV{k}_N", f"select{k}_n", f"F{k}", "VSS", "VSS", "nmos", 0.15, 0.13))
    L.append(mos(f"INV{k}_P", f"select{k}_n", f"F{k}", "VDD", "VDD", "pmos", 0.15, 0.13))
    L.append(mos(f"BUF{k}_N", f"select{k}", f"select{k}_n", "VSS", "VSS", "nmos", 0.15, 0.13))
    L.append(mos(f"BUF{k}_P", f"select{k}", f"select{k}_n", "VDD", "VDD", "pmos", 0.15, 0.13))
L.append("")
L.append("* A min-length PMOS drain switch alone leaks about 0.3 nA at ff_hot, so each switch is a tee:")
L.append("* two series PMOS with their middle pulled low by a PMOS clamp while the bit is off.")
L.append("* The output-side device then sits at VSG near -1 V and leaks about 1 pA.")
for out in ["IBF1", "IBF2", "IFQ"]:
    o = out.lower()
    L.append("")
    L.append(f"* {out} always-on unit")
    L += pstack(f"{o}_unit0", f"{o}_drain0", "pbias", 1)
    L.append(mos(f"{o.upper()}_TEE0_A", f"{o}_tee0", "VSS", f"{o}_drain0", "VDD", "pmos", 0.3, 0.13, 1, "matches the switched drains"))
    L.append(mos(f"{o.upper()}_TEE0_B", out, "VSS", f"{o}_tee0", "VDD", "pmos", 0.3, 0.13))
    for k in range(6):
        n = 2**k
        L.append(f"* {out} bit {k}, {n} unit{'s' if n>1 else ''}")
        L += pstack(f"{o}_unit{n}", f"{o}_drain{n}", "pbias", n)
        L.append(mos(f"{o.upper()}_TEE{n}_A", f"{o}_tee{n}", f"select{k}_n", f"{o}_drain{n}", "VDD", "pmos", 0.3, 0.13))
        L.append(mos(f"{o.upper()}_TEE{n}_B", out, f"select{k}_n", f"{o}_tee{n}", "VDD", "pmos", 0.3, 0.13))
        L.append(mos(f"{o.upper()}_CLAMP{n}", "VSS", f"select{k}", f"{o}_tee{n}", "VDD", "pmos", 0.15, 0.13))
L.append("")
L.append("* Estimate the wire loads")
L.append("* Routes inside the block at 0.1 fF/um from the ALPIQ floor plan, until the DAC is drawn.")
L.append("XWpbias pbias VSS cparasitic c=25f")
L.append("XWiref IREF VSS cparasitic c=10f")
L.append("XWbuf_bias buf_bias VSS cparasitic c=5f")
L.append("")
L.append(".ends f0dac")
# Write beside this script, or into the folder given
folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
folder.mkdir(parents=True, exist_ok=True)
(folder / "f0dac.spice").write_text("\n".join(L) + "\n")
print(f"Wrote {len(L)} lines")
