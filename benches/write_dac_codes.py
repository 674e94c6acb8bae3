#!/usr/bin/env python3
"""DAC code bench writer."""

import pathlib
import sys

F_BITS = 6
Q_BITS = 4
F_START = 9
Q_START = 7

# Outputs, read through 0 V sources, and the channel input each one drives
LOADS = [
    ("ibf1", "Xvdta1 vcm vcm vcm vcm load_ibf1 vdd 0 vdta_first", "First integrator"),
    ("ibf2", "Xvdta2 vcm vcm vcm vcm load_ibf2 vdd 0 vdta_first", "Second integrator"),
    ("iout", "Xdamping vcm vcm vcm vcm load_iout vdd 0 vdta_first", "Damping stage"),
    ("ibuf", "Xbuffer vcm out load_ibuf xd xd vdd 0 fvf_buffer", "Output buffer"),
]


def bit(code, k):
    return (code >> k) & 1


def code_pins(letter, bits, start):
    """Code pin sources through 1 kohm, at the start code."""
    lines = []
    for k in range(bits - 1, -1, -1):
        level = "{vdd}" if bit(start, k) else "0"
        lines.append(f"V{letter}{k} {letter}{k}_src 0 dc {level}")
        lines.append(f"R{letter}{k} {letter}{k}_src {letter}{k} 1k")
    return lines


def set_code(letter, bits):
    """Control lines that set each code pin from the count n."""
    lines = []
    for k in range(bits - 1, -1, -1):
        lines.append(f"  let level = vhigh*(floor(n/{2 ** k}) - 2*floor(n/{2 ** (k + 1)}))")
        lines.append(f"  alter v{letter}{k} dc = $&level")
    return lines


def hold_code(letter, bits, code):
    return [f"alter v{letter}{k} dc = " + ("$&vhigh" if bit(code, k) else "0") for k in range(bits - 1, -1, -1)]


lines = [
    "ALPIQ DAC code linearity",
    "* Written by benches/write_dac_codes.py; change the script, not this file",
    "",
    "* Plain Newton fails from any start on the segmented stacks, so go straight to source stepping",
    ".options gminsteps=0",
    "",
    "* Supply each DAC on its own, so that each draw can be read",
    "Vdd vdd 0 {vdd}",
    "Vdd_f0 vdd_f0 0 {vdd}",
    "Vdd_q vdd_q 0 {vdd}",
    "",
    "* Hold common mode",
    "Vcm vcm 0 {vdd/2}",
    "",
    "* Feed the reference current",
    "Iref vdd iref dc 50n",
    "Rref vdd iref 1g",
    "Cref vdd iref 1p",
    "",
    f"* Drive the codes through 1 kohm, F = {F_START} and Q = {Q_START} to start",
]
lines += code_pins("f", F_BITS, F_START)
lines += code_pins("q", Q_BITS, Q_START)
lines += [
    "",
    "* Place the DACs as in the channel",
    "Xf0dac iref f5 f4 f3 f2 f1 f0 ibf1 ibf2 ifq ibuf vdd_f0 0 f0dac",
    "Vmeter_ifq ifq iin 0",
    "Xqdac iin q3 q2 q1 q0 iout vdd_q 0 qdac",
    "",
    "* Load each output with the input it drives in the channel",
    "* Each current is read through a 0 V source, and the signal pins sit at common mode.",
]
for output, instance, label in LOADS:
    lines += [f"* {label}", f"Vmeter_{output} {output} load_{output} 0", instance]

f_outputs = ["ibf1", "ibf2", "ifq", "ibuf"]
lines += [
    "",
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "",
    "* Start every reading below zero",
    "* An unsolved code then fails the post script. A failed analysis leaves the earlier plot",
    "* current, so every plot goes first, and the readings live in the constants plot, which",
    "* destroy leaves alone.",
    "setplot const",
    "let vhigh = @vdd[dc]",
]
lines += [f"let f_sweep_{output} = 0*vector({2 ** F_BITS}) - 1" for output in f_outputs]
lines.append(f"let f_sweep_idd = 0*vector({2 ** F_BITS}) - 1")
lines += [f"let q_sweep_{name} = 0*vector({2 ** Q_BITS}) - 1" for name in ("iin", "iout", "idd")]
lines += [
    "",
    f"* Step every F code at Q = {Q_START}",
    "let n = 0",
    f"while n lt {2 ** F_BITS}",
]
lines += set_code("f", F_BITS)
lines += ["  destroy all", "  op"]
lines += [f"  let f_sweep_{output}[n] = i(vmeter_{output})" for output in f_outputs]
lines += ["  let f_sweep_idd[n] = -i(vdd_f0)", "  setplot const", "  let n = n + 1", "end"]
lines += ["", f"* Step every Q code at F = {F_START}"]
lines += hold_code("f", F_BITS, F_START)
lines += ["let n = 0", f"while n lt {2 ** Q_BITS}"]
lines += set_code("q", Q_BITS)
lines += [
    "  destroy all",
    "  op",
    "  let q_sweep_iin[n] = i(vmeter_ifq)",
    "  let q_sweep_iout[n] = i(vmeter_iout)",
    "  let q_sweep_idd[n] = -i(vdd_q)",
    "  setplot const",
    "  let n = n + 1",
    "end",
    "",
    "* Write the tables for the post script",
    "setplot new",
    f"let code = vector({2 ** F_BITS})",
    "setscale code",
]
lines += [f"let {output} = const.f_sweep_{output}" for output in f_outputs]
lines += [
    "let f0dac_idd = const.f_sweep_idd",
    "wrdata dac_codes_f0.txt " + " ".join(f_outputs) + " f0dac_idd",
    "setplot new",
    f"let code = vector({2 ** Q_BITS})",
    "setscale code",
    "let iin = const.q_sweep_iin",
    "let iout = const.q_sweep_iout",
    "let qdac_idd = const.q_sweep_idd",
    "wrdata dac_codes_q.txt iin iout qdac_idd",
    ".endc",
    "",
    ".end",
]
# Write beside this script, or into the folder given
folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
folder.mkdir(parents=True, exist_ok=True)
(folder / "dac_codes.sp").write_text("\n".join(lines) + "\n")
print(f"Wrote {len(lines)} lines")
