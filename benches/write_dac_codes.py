#!/usr/bin/env python3
"""DAC code bench writer."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "ip"))
from devices import strip  # noqa: E402

F_BITS = 6
Q_BITS = 4
F_START = 9
Q_START = 7

# Outputs, read through 0 V sources, and the channel input each one drives
LOADS = [
    ("ibf1", "Xvdta1 load_ibf1 0 vdta_bias_input", "First integrator"),
    ("ibf2", "Xvdta2 load_ibf2 0 vdta_bias_input", "Second integrator"),
    ("iout", "Xdamping load_iout 0 vdta_bias_input", "Damping stage"),
    ("ibuf", "Xbuffer vcm out load_ibuf xd xd vdd 0 fvf_buffer", "Output buffer"),
    ("ihold", "Xhold vcm hold load_ihold xd_hold xd_hold vdd 0 fvf_buffer", "Hold stage"),
]


def code_pins(letter, bits):
    """Code pin sources through 1 kohm, set by the code parameter."""
    lines = []
    for k in range(bits - 1, -1, -1):
        lines.append(f"V{letter}{k} {letter}{k}_src 0 {{vdd*bit({letter}code, {k})}}")
        lines.append(f"R{letter}{k} {letter}{k}_src {letter}{k} 1k")
    return lines


lines = [
    "ALPIQ DAC output currents at one code",
    "* Written by benches/write_dac_codes.py; change the script, not this file",
    "* benches/continuation.py runs it once for each code, each from the last code's solution,",
    "* and benches/measure.py dac reads the tables of all codes.",
    f".param fcode={F_START} qcode={Q_START}",
    ".func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}",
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
    "* Drive the codes through 1 kohm",
    "* The codes also sit on two unloaded nodes, so that the tables can name them.",
    "Vfcode fcode_level 0 {fcode}",
    "Vqcode qcode_level 0 {qcode}",
]
lines += code_pins("f", F_BITS)
lines += code_pins("q", Q_BITS)
lines += [
    "",
    "* Place the DACs as in the channel",
    "Xf0dac iref f5 f4 f3 f2 f1 f0 ibf1 ibf2 ifq ibuf ihold vdd_f0 0 f0dac",
    "Vmeter_ifq ifq iin 0",
    "Xqdac iin q3 q2 q1 q0 iout vdd_q 0 qdac",
    "",
    "* Load each output with the input it drives in the channel",
    "* Each current is read through a 0 V source, and the signal pins sit at common mode.",
    "* A VDTA stage's IBF pin is its four diode strips, beside picoamperes of gate leakage into its",
    "* other strips. The rest of the stage is left out, because with it every code fell to source",
    "* stepping (6 minutes a corner) and at ss, 0 C and 1.32 V did not finish.",
]
lines += strip("vdta_bias_strip", 64, 2.0, "The diode strip of ip/vdta_first.spice, 64 segments of 2/0.13 um")
lines += [
    ".subckt vdta_bias_input IBF VSS",
    *[f"Xdiode_{k} IBF IBF VSS VSS vdta_bias_strip" for k in range(1, 5)],
    ".ends vdta_bias_input",
]
for output, instance, label in LOADS:
    lines += [f"* {label}", f"Vmeter_{output} {output} load_{output} 0", instance]

f_readings = [(output, f"i(vmeter_{output})") for output in ("ibf1", "ibf2", "ifq", "ibuf")]
f_readings.append(("f0dac_idd", "-i(vdd_f0)"))
q_readings = [("iin", "i(vmeter_ifq)"), ("iout", "i(vmeter_iout)"), ("qdac_idd", "-i(vdd_q)")]


def table(name, readings, level):
    """Control lines that write one row of a code table from the operating point."""
    lines = ["setplot new", f"let code = const.reading_{level}", "setscale code"]
    lines += [f"let {reading} = const.reading_{reading}" for reading, _ in readings]
    lines.append(f"wrdata {name}_{{$case}}.txt " + " ".join(reading for reading, _ in readings))
    return lines


readings = [("fcode", "v(fcode_level)"), ("qcode", "v(qcode_level)")] + f_readings + q_readings
lines += [
    "",
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "",
    "* Start every reading below zero",
    "* An unsolved code then fails the post script. The readings live in the constants plot.",
    "setplot const",
]
lines += [f"let reading_{reading} = 0*vector(1) - 1" for reading, _ in readings]
lines += [
    "",
    "* Read the operating point",
    "* The continuation's check of the solution leaves it as the first plot. A second op here",
    "* would start over and, at ss and 0 C, fail at some codes.",
    "setplot op1",
]
lines += [f"let reading_{reading}[0] = {expression}" for reading, expression in readings]
lines += ["", "* Write the tables for the post script"]
lines += table("dac_codes_f0", f_readings, "fcode")
lines += table("dac_codes_q", q_readings, "qcode")
lines += [".endc", "", ".end"]
# Write beside this script, or into the folder given
folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
folder.mkdir(parents=True, exist_ok=True)
(folder / "dac_codes.sp").write_text("\n".join(lines) + "\n")
print(f"Wrote {len(lines)} lines")
