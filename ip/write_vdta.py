#!/usr/bin/env python3
"""VDTA stage netlist writer."""

import pathlib
import sys

from devices import mos, strip

# Strips of series NMOS segments: name, segments, width in um, reason
STRIPS = [
    ("nstrip64", 64, 2.0, "IB/4, the unit of every NMOS mirror on IBF"),
    ("nstrip32_wide", 32, 2.0, "IB/2, half the unit's length at its width, for the reference copy"),
    ("nstrip24", 24, 0.5, "NMOS cascode diode"),
]


def strips(name, d, g, s, count, note="", strip_name="nstrip64"):
    """Repeated strips, so that every mirror is made of units of one width."""
    lines = []
    for k in range(1, count + 1):
        label = f"{name}_{k}" if count > 1 else name
        line = f"X{label} {d} {g} {s} VSS {strip_name}"
        lines.append(line + (f" ; {note}" if note and k == 1 else ""))
    return lines


L = []
L.append("* VDTA stage")
L.append("* Written by ip/write_vdta.py; change the script, not this file")
L.append("")
L.append("* NMOS strips")
L.append("* Each NMOS mirror is made of strips of 0.13 um segments in series. Their short-channel")
L.append("* threshold is about 0.2 V above a long device's, so the nanoampere diodes stay above 5 UT at")
L.append("* ff_hot. Strips of unequal width do not mirror by their width ratio (a 1 um strip of 32")
L.append("* copies 0.72 to 0.89 of a 2 um strip of 64 over the corners), so every strip on IBF is 2 um")
L.append("* wide. Strips of one width mirror by their segment count within 0.7 %.")
for item in STRIPS:
    L += strip(*item)
    L.append("")

L.append(".subckt vdta_first VP VN ZP ZN IBF VDD VSS")
L.append("")
L.append("* Bias diode")
L += strips("diode", "IBF", "IBF", "VSS", 4, "IB")
L.append("")
L.append("* PMOS reference")
L.append("* Only the PMOS side copies this branch, so its noise reaches the outputs uncancelled.")
L.append("* It runs at 2 IB to keep that share small.")
L.append(mos("ref_casc", "bias_p", "casc_n", "ref_mid", "VSS", "nmos", 16, 0.13, 1, "holds the copy at the tail's VDS"))
L += strips("ref", "ref_mid", "IBF", "VSS", 4, "2 IB into the PMOS diode", "nstrip32_wide")
L.append(mos("diode_p", "bias_p", "bias_p", "VDD", "VDD", "pmos", 3.2, 10, 1, "eight 0.4/10 fingers, narrow for 5 UT at ff_hot", fingers=8))
L.append("")
L.append("* Cascode bias")
L += strips("casc_p_feed", "casc_p", "IBF", "VSS", 1, "IB/4")
L.append(mos("casc_p_diode", "casc_p", "casc_p", "VDD", "VDD", "pmos", 0.5, 20, 1, "1/400 of the cascode, 5 UT across the fold source"))
L.append(mos("casc_n_feed", "casc_n", "bias_p", "VDD", "VDD", "pmos", 0.4, 10, 1, "IB/4"))
L += strips("casc_n_diode", "casc_n", "casc_n", "VSS", 1, "1/100 of the cascode, 5 UT across the fold sink", "nstrip24")
L.append("")
L.append("* NMOS pair and tail")
L.append("* Each side is two devices, drawn as a common-centroid quad.")
for side, drain, gate in [("plus", "fold_high_minus", "VP"), ("minus", "fold_high_plus", "VN")]:
    for half in ("a", "b"):
        note = "10 um2 a side, weak inversion at 55 nA at ss_cold" if (side, half) == ("plus", "a") else ""
        L.append(mos(f"pair_n_{side}_{half}", drain, gate, "tail_n", "VSS", "nmos", 5, 1, 1, note))
L.append(mos("tail_n_casc", "tail_n", "casc_n", "tail_mid_n", "VSS", "nmos", 8, 0.13, 1, "same density as the output cascodes"))
L += strips("tail_n", "tail_mid_n", "IBF", "VSS", 4, "IB")
L.append("")
L.append("* PMOS pair and tail")
L.append("* The pair sits in a well of its own at its source. The tail has no cascode, because at")
L.append("* ss_cold and 110 nA the pair leaves it only about 0.24 V.")
for side, drain, gate in [("plus", "fold_low_minus", "VP"), ("minus", "fold_low_plus", "VN")]:
    for half in ("a", "b"):
        note = "15 um2 a side, VGS 0.29 V at 55 nA at ss_cold" if (side, half) == ("plus", "a") else ""
        L.append(mos(f"pair_p_{side}_{half}", drain, gate, "tail_p", "tail_p", "pmos", 15, 0.5, 1, note, fingers=2))
L.append(mos("tail_p", "tail_p", "bias_p", "VDD", "VDD", "pmos", 1.6, 10, 1, "IB", fingers=4))
L.append("")
for side, output in [("plus", "ZP"), ("minus", "ZN")]:
    L.append(f"* Fold the {side} output")
    L.append(mos(f"fold_p_{side}", f"fold_high_{side}", "bias_p", "VDD", "VDD", "pmos", 1.2, 10, 1, "0.75 IB", fingers=3))
    L.append(mos(f"casc_p_{side}", output, "casc_p", f"fold_high_{side}", "VDD", "pmos", 10, 1))
    L.append(mos(f"casc_n_{side}", output, "casc_n", f"fold_low_{side}", "VSS", "nmos", 2, 0.13))
    L += strips(f"fold_n_{side}_half", f"fold_low_{side}", "IBF", "VSS", 1, "0.75 IB as IB/2 and IB/4", "nstrip32_wide")
    L += strips(f"fold_n_{side}_quarter", f"fold_low_{side}", "IBF", "VSS", 1)
    L.append("")
L.append(".ends vdta_first")
# Write beside this script, or into the folder given
folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
folder.mkdir(parents=True, exist_ok=True)
(folder / "vdta_first.spice").write_text("\n".join(L) + "\n")
print(f"Wrote {len(L)} lines")
