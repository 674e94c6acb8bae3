#!/usr/bin/env python3
"""Real-number model of the channel against the transistors.

usage: model.py [--typical]

At the corner of $SIGNOFF_HEADER, on the netlists of $SIGNOFF_NETLIST, in $SIGNOFF_DIR:
  1. sweeps every f0 and Q code of the DACs (benches/dac_codes.sp) and prints the INL of both
     DACs and their currents, as measure.py dac does,
  2. characterises the VDTA stage at five bias currents, the capacitor and the buffer
     (benches/model_blocks.sp), and reads the wire loads of lp and bp from the channel's
     netlist and the source resistance of VCM from the benches' fixture,
  3. writes the model's parameters to alpiq_parameters.svh,
  4. finds the BP f0, Q and peak gain of model/alpiq_channel.sv in Icarus Verilog, from its
     response to a small input step with VCM through the fixture's resistance, and of the
     transistors, from the AC of benches/tune.sp, at F = 0, 3, 9, 21, 42 and 63 with Q code 7
     and at Q codes 0 and 15 with F = 9, every operating point by benches/continuation.py,
  5. finds the model's input at 1 % THD at 2 kHz, F = 9 and Q code 7, and the channel's
     integrated noise from benches/noise.sp.
Prints the DAC figures, f0_err_pct, q_err_pct, gain_err_db, f0_model_hz, q_model,
thd_limit_mvpp, out_rms_mv_at_limit, noise_uvrms and dr_db.

With --typical it takes the DAC currents at F = 9 and Q code 7 only, characterises the stage
at the biases of that code pair (IBF1, IBF2 and the damping stage's, those that differ),
writes parameters that define only that pair, and prints f0_model_hz and q_model of the
model there.
Any failure exits 1.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

BENCHES = Path(__file__).resolve().parent
MODEL = BENCHES.parent / "model"
CHANNEL = BENCHES.parent / "ip" / "alpiq_channel.spice"
sys.path.insert(0, str(BENCHES))

import continuation  # noqa: E402
import measure  # noqa: E402
import thd  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
REFERENCE_CURRENT = 50e-9
STAGES = 5
SWEEP_TO_BUFFER = 0.3333333
ADMITTANCE_HZ = 1e3
BELOW_CLIP = 0.9
F_CASES = [0, 3, 9, 21, 42, 63]
Q_CASES = [0, 15]
STEP_MV = 1.0
POINTS_PER_PERIOD = 500
RESPONSE_POINTS = 2000
RESPONSE_SPAN = 4.0
SETTLE_TAUS = 25
RECORD_TAUS = 40
LIMIT_PCT = 1.0
SEARCH_STEPS = 6
THD_GRID_MVPP = [5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0, 60.0, 80.0, 100.0, 140.0]
# Live DACs: the buffer's output sits 0.14 to 0.23 V below common mode over the corners.
DAC_ALIVE = [("v(vcm)-v(out)", 0.05, 0.4)]
BLOCKS_ALIVE = [("v(ibf)", 0.03, 1.0)]
WIRE = re.compile(r"^\s*X\S+\s+(\S+)\s+VSS\s+cparasitic\s+c=(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# Block simulations

def run_cases(deck, cases, folder, header, netlist, checks, chain=True):
    """Each case of a deck by continuation; with chain, each from the last case's solution."""
    title, circuit, control = continuation.split_deck(deck)
    last = None
    for case in cases:
        solved = continuation.solve(title, header, netlist, circuit, control, folder, case, checks, last)
        last = solved if chain else None


def dac_tables(folder, header, netlist):
    """Output currents of every f0 code at Q code 7 and every Q code at F = 9.

    Also the Q DAC's ratio at Q code 7 for each f0 code, from the f0 codes' runs, which
    feed it IFQ of that code.
    """
    cases = [(f"fcode{code}", {"fcode": str(code)}) for code in range(measure.F_CODES)]
    cases += [(f"qcode{code}", {"qcode": str(code)}) for code in range(measure.Q_CODES)]
    run_cases(BENCHES / "dac_codes.sp", cases, folder, header, netlist, DAC_ALIVE)
    f_path, q_path = str(folder / "dac_codes_f0_fcode{code}.txt"), str(folder / "dac_codes_q_qcode{code}.txt")
    f_table = measure.by_code(measure.read_codes(f_path, measure.F_CODES), measure.F_COLUMNS, measure.F_CODES, f_path)
    q_table = measure.by_code(measure.read_codes(q_path, measure.Q_CODES), measure.Q_COLUMNS, measure.Q_CODES, q_path)
    ratio_by_f = []
    for code in range(measure.F_CODES):
        path = folder / f"dac_codes_q_fcode{code}.txt"
        row = measure.read_table(path, points=1)
        found, iin, iout = (float(numpy.real(value[0])) for value in measure.pick(row, ["code", "iin", "iout"], path))
        if found != measure.Q_REFERENCE_CODE or not (iin > 0 and iout > 0):
            raise BenchError(f"{path}: Q code {found:g}, IIN {iin:.4g} A, IOUT {iout:.4g} A")
        ratio_by_f.append(iout / iin)
    return f_table, q_table, numpy.array(ratio_by_f)


def dac_pair(folder, header, netlist, fcode, qcode):
    """Output currents of one code pair, as one-row tables keyed by code."""
    label = f"f{fcode}_q{qcode}"
    run_cases(BENCHES / "dac_codes.sp", [(label, {"fcode": str(fcode), "qcode": str(qcode)})],
              folder, header, netlist, DAC_ALIVE)
    tables = []
    for name, names, code in [("f0", measure.F_COLUMNS, fcode), ("q", measure.Q_COLUMNS, qcode)]:
        path = folder / f"dac_codes_{name}_{label}.txt"
        row = measure.read_table(path, points=1)
        found, *values = measure.pick(row, ["code"] + names, path)
        if len(found) != 1 or found[0] != code:
            raise BenchError(f"{path}: holds code {' '.join(map(str, numpy.real(found)))}, not {code}")
        table = {}
        for column_name, value in zip(names, values):
            value = float(numpy.real(value[0]))
            if not value > 0:
                raise BenchError(f"{path}: {column_name} is {value:.4g} A, not above zero")
            table[column_name] = {code: value}
        tables.append(table)
    return tables


def by_code(values):
    """A DAC table's column as a mapping from code to value."""
    return {code: float(value) for code, value in enumerate(values)}


def stage_biases(f_table, q_table):
    """Five bias currents that span every stage of every code pair, in rising order."""
    ratio = q_table["iout"] / q_table["iin"]
    lowest = f_table["ifq"][0] * ratio.min()
    highest = f_table["ifq"][-1] * ratio.max()
    return [lowest, f_table["ibf1"][0], f_table["ibf1"][measure.F_REFERENCE_CODE], f_table["ibf1"][-1], highest]


def thermal_voltage(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError("the header has no .temp line")
    return BOLTZMANN_OVER_CHARGE * (float(match.group(1)) + 273.15)


def column(table, name, path):
    if name not in table:
        raise BenchError(f"{path}: no column {name}")
    return table[name]


def admittance(folder, name, vectors):
    """Admittance into each pin from the current of its 1 V AC source, Y = -i."""
    path = folder / name
    table = measure.read_table(path, points=1)
    return [-complex(column(table, vector, path)[0]) for vector in vectors]


def curves(folder, label):
    """The DC sweep of both halves, in rising input."""
    halves = [measure.read_table(folder / f"model_{half}_{label}.txt") for half in ("fall", "rise")]
    joined = {}
    for name in halves[0]:
        fall, rise = halves[0][name][::-1], halves[1][name]
        joined[name] = numpy.real(numpy.concatenate([fall[:-1], rise]))
    return joined


def stage_curve(v, amplitude, slope, offset, limit, ut):
    """The model's stage: IB tanh((v - offset)/(2 n UT)), clipped at IL."""
    bound = abs(limit)
    return numpy.clip(amplitude * numpy.tanh((v - offset) / (2 * slope * ut)), -bound, bound)


def fit_stage(sweep, current, gm, ut):
    """IB, n, offset and limit IL of the stage's curve.

    A pair gives IB tanh(v/(2 n UT)), and the fold sources clip the output at IL, about half
    of IB. n follows from the transconductance at balance, gm = IB/(2 n UT), so that the
    model's small-signal gm is the stage's own; IL is the end of the sweep, and IB the value
    that best fits the points below the clip.
    """
    crossings = numpy.nonzero(numpy.diff(numpy.sign(current)))[0]
    if len(crossings) != 1:
        raise BenchError(f"the stage's curve crosses zero {len(crossings)} times")
    k = crossings[0]
    offset = sweep[k] - current[k] * (sweep[k + 1] - sweep[k]) / (current[k + 1] - current[k])
    limit = (current[-1] - current[0]) / 2
    if limit * gm <= 0:
        raise BenchError("the stage's curve and its transconductance disagree in sign")
    below = numpy.abs(current) < BELOW_CLIP * abs(limit)
    if numpy.count_nonzero(below) < 4:
        raise BenchError("fewer than four points of the stage's curve lie below its clip")

    def misfit(amplitude):
        model = stage_curve(sweep[below], amplitude, amplitude / (2 * ut * gm), offset, limit, ut)
        return float(numpy.sum((model - current[below]) ** 2))

    # Golden-section search of IB between IL and 4 IL
    low, high = 1.0, 4.0
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(a * limit) < misfit(b * limit):
            high = b
        else:
            low = a
    amplitude = (low + high) / 2 * limit
    if min(low, 4.0 - high) < 1e-3:
        raise BenchError(f"the stage's IB fits at the end of its range, {amplitude / limit:.4g} IL")
    return amplitude, amplitude / (2 * ut * gm), offset, limit


def characterise(folder, header, netlist, biases, middle, buffer_bias):
    """The stage's rows at each of the rising biases, and the capacitances and the buffer at biases[middle].

    Every parameter of the model at this corner but the DAC currents.
    """
    cases = [(f"stage{k}", {"bias": f"{bias:.6g}", "buffer_bias": f"{buffer_bias:.6g}"})
             for k, bias in enumerate(biases)]

    # Solve the stage from the 2 kHz code's bias down, then up
    # A chain across the whole 1000:1 range of bias does not converge at ss and 0 C.
    run_cases(BENCHES / "model_blocks.sp", cases[middle::-1], folder, header, netlist, BLOCKS_ALIVE)
    run_cases(BENCHES / "model_blocks.sp", cases[middle + 1:], folder, header, netlist, BLOCKS_ALIVE)
    ut = thermal_voltage(header)
    omega = 2 * math.pi * ADMITTANCE_HZ
    stage = {"zp": [], "zn": []}
    for k, bias in enumerate(biases):
        label = f"stage{k}"
        swept = curves(folder, label)
        sweep = column(swept, "v-sweep", label)
        gm_table = measure.read_table(folder / f"model_gm_{label}.txt", points=1)
        for output in ("zp", "zn"):
            name = f"i(v{output})"
            gm = float(numpy.real(column(gm_table, name, label)[0]))
            amplitude, slope, offset, limit = fit_stage(sweep, column(swept, name, label), gm, ut)
            conductance = admittance(folder, f"model_{output}_{label}.txt", [name])[0].real
            stage[output].append({"bias": bias, "ratio": amplitude / bias, "slope": slope, "offset": offset,
                                  "limit": limit / bias, "conductance": conductance / bias})

    # Take the pin capacitances and transcapacitances at the 2 kHz code's bias
    # An output's current is the negative of its pin's admittance; each transcapacitance
    # changes by under 4 % from 0.2 to 108 nA at tt.
    label = f"stage{middle}"
    zp = admittance(folder, f"model_zp_{label}.txt", ["i(vzp)"])[0]
    zn = admittance(folder, f"model_zn_{label}.txt", ["i(vzn)"])[0]
    vp, vp_zp, vp_zn = admittance(folder, f"model_vp_{label}.txt", ["i(vp)", "i(vzp)", "i(vzn)"])
    vn, cint, buffer, vn_zp, _ = admittance(folder, f"model_vn_{label}.txt",
                                            ["i(vn)", "i(vcap)", "i(vbuffer)", "i(vzp)", "i(vzn)"])
    capacitance = {name: value.imag / omega for name, value in [
        ("zp", zp), ("zn", zn), ("vp", vp), ("vn", vn), ("cint", cint), ("buffer", buffer)]}
    transcapacitance = {name: -value.imag / omega for name, value in [
        ("vp_zp", vp_zp), ("vn_zp", vn_zp), ("vp_zn", vp_zn)]}
    if not 17e-12 < capacitance["cint"] < 29e-12:
        raise BenchError(f"the capacitor reads {capacitance['cint'] * 1e12:.4g} pF")
    wires = wire_loads()

    # Fit the buffer
    swept = curves(folder, label)
    x = column(swept, "v-sweep", label) * SWEEP_TO_BUFFER
    y = column(swept, "v(buffer_out)", label) - column(swept, "v(cm)", label)
    cube, square, gain, level = numpy.polyfit(x, y, 3)
    return {
        "ut": ut, "stage": stage, "capacitance": capacitance,
        "zp_offset": stage["zp"][middle]["offset"], "zn_offset": stage["zn"][middle]["offset"],
        "c_lp": capacitance["cint"] + capacitance["zp"] + capacitance["vp"] + wires["lp"],
        "c_bp": (capacitance["cint"] + capacitance["zp"] + capacitance["zn"] + capacitance["vn"]
                 + capacitance["vp"] + capacitance["buffer"] + wires["bp"]),
        "transcapacitance": transcapacitance,
        "buffer": (level, gain, square, cube),
    }


def spice_number(text, where):
    """A SPICE value with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"{where}: cannot read the value {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def wire_loads():
    """The estimated wire capacitances on lp and bp in the channel's netlist."""
    loads = {"lp": 0.0, "bp": 0.0}
    for number, line in enumerate(CHANNEL.read_text().splitlines(), 1):
        match = WIRE.match(line)
        if match and match.group(1).lower() in loads:
            loads[match.group(1).lower()] += spice_number(match.group(2), f"{CHANNEL.name}:{number}")
    return loads


# Parameter file

def code_function(name, width, values):
    """A DAC quantity at each code that the mapping holds; the model checks the code first."""
    lines = [f"function automatic real {name}(input logic [{width - 1}:0] code);", "    case (code)"]
    lines += [f"        {width}'d{code}: {name} = {value:.9e};" for code, value in sorted(values.items())]
    lines += [f"        default: {name} = 0.0;", "    endcase", "endfunction", ""]
    return lines


def defined_function(name, width, codes):
    """Whether the parameters hold a code; an unknown bit matches no case."""
    lines = [f"function automatic bit {name}(input logic [{width - 1}:0] code);", "    case (code)"]
    lines.append("        " + ", ".join(f"{width}'d{code}" for code in sorted(codes)) + f": {name} = 1'b1;")
    lines += [f"        default: {name} = 1'b0;", "    endcase", "endfunction", ""]
    return lines


def bias_function(name, rows, key):
    """A quantity of the stage against its bias, straight in log current between the points."""
    lines = [f"function automatic real {name}(input real current);"]
    first, last = rows[0], rows[-1]
    lines.append(f"    if (current <= {first['bias']:.9e}) {name} = {first[key]:.9e};")
    for low, high in zip(rows, rows[1:]):
        lines.append(f"    else if (current <= {high['bias']:.9e}) {name} = {low[key]:.9e} + "
                     f"({high[key] - low[key]:.9e}) * $ln(current / {low['bias']:.9e}) / "
                     f"{math.log(high['bias'] / low['bias']):.9e};")
    lines += [f"    else {name} = {last[key]:.9e};", "endfunction", ""]
    return lines


def write_parameters(path, parameters, corner):
    level, gain, square, cube = parameters["buffer"]
    f_codes, q_codes = set(parameters["ibf1"]), set(parameters["qdac_ratio"])
    if any(set(parameters[name]) != f_codes for name in ("ibf2", "ifq", "qdac_scale")):
        raise BenchError("the f0 DAC's outputs and the Q DAC's scale hold different codes")

    def listed(codes, count):
        return "every code" if codes == set(range(count)) else " ".join(map(str, sorted(codes))) + " only"

    lines = [
        f"// ALPIQ model parameters at {corner}",
        "// Written by benches/model.py from block simulations at this corner; run it, do not edit this file.",
        f"// f0 codes: {listed(f_codes, measure.F_CODES)}; Q codes: {listed(q_codes, measure.Q_CODES)}.",
        "",
        f"localparam real REFERENCE_CURRENT = {REFERENCE_CURRENT:.9e};",
        f"localparam real UT = {parameters['ut']:.9e};",
        f"localparam real C_LP = {parameters['c_lp']:.9e};",
        f"localparam real C_BP = {parameters['c_bp']:.9e};",
        f"localparam real ZP_OFFSET = {parameters['zp_offset']:.9e};",
        f"localparam real ZN_OFFSET = {parameters['zn_offset']:.9e};",
        f"localparam real VP_TO_ZP = {parameters['transcapacitance']['vp_zp']:.9e};",
        f"localparam real VN_TO_ZP = {parameters['transcapacitance']['vn_zp']:.9e};",
        f"localparam real VP_TO_ZN = {parameters['transcapacitance']['vp_zn']:.9e};",
        f"localparam real BUFFER_LEVEL = {level:.9e};",
        f"localparam real BUFFER_GAIN = {gain:.9e};",
        f"localparam real BUFFER_SQUARE = {square:.9e};",
        f"localparam real BUFFER_CUBE = {cube:.9e};",
        "",
    ]
    lines += defined_function("fcode_defined", 6, f_codes)
    lines += defined_function("qcode_defined", 4, q_codes)
    lines += code_function("ibf1_of", 6, parameters["ibf1"])
    lines += code_function("ibf2_of", 6, parameters["ibf2"])
    lines += code_function("ifq_of", 6, parameters["ifq"])
    lines += code_function("qdac_ratio_of", 4, parameters["qdac_ratio"])
    lines += code_function("qdac_scale_of", 6, parameters["qdac_scale"])
    for output in ("zp", "zn"):
        rows = parameters["stage"][output]
        lines += bias_function(f"{output}_ratio_at", rows, "ratio")
        lines += bias_function(f"{output}_limit_at", rows, "limit")
        lines += bias_function(f"{output}_slope_at", rows, "slope")
        lines += bias_function(f"{output}_conductance_at", rows, "conductance")
    path.write_text("\n".join(lines))


# Model runs

def between(rows, key, current):
    biases = numpy.log([row["bias"] for row in rows])
    return float(numpy.interp(math.log(current), biases, [row[key] for row in rows]))


def expected(parameters, fcode, qcode):
    """f0 and Q of the model's linear equations, for its run length and step."""
    ut, zp, zn = parameters["ut"], parameters["stage"]["zp"], parameters["stage"]["zn"]

    def gm(rows, bias):
        return abs(between(rows, "ratio", bias) * bias / (2 * between(rows, "slope", bias) * ut))

    ib1, ib2 = parameters["ibf1"][fcode], parameters["ibf2"][fcode]
    ibq = parameters["ifq"][fcode] * parameters["qdac_ratio"][qcode] * parameters["qdac_scale"][fcode]
    g1, g2, gq = gm(zp, ib1), gm(zp, ib2), gm(zn, ibq)
    f0 = math.sqrt(g1 * g2 / (parameters["c_lp"] * parameters["c_bp"])) / (2 * math.pi)
    q = math.sqrt(g1 * g2 * parameters["c_bp"] / parameters["c_lp"]) / gq
    return f0, q


def run_model(folder, parameters, step_ns, label, arguments):
    """One run of the model bench; its log, time and VOUT."""
    binary = folder / f"model_{step_ns}.vvp"
    if not binary.exists():
        result = subprocess.run(
            ["iverilog", "-g2012", "-I", str(folder), f"-Palpiq_channel_tb.STEP_NS={step_ns}",
             "-o", str(binary),
             str(MODEL / "alpiq_channel.sv"), str(MODEL / "alpiq_channel_tb.sv")],
            capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-800:]}")
    table = folder / f"model_{label}.txt"
    if table.exists():
        table.unlink()
    result = subprocess.run(["vvp", "-n", str(binary), f"+out={table}", *arguments],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / f"model_{label}.log").write_text(output)
    if result.returncode != 0 or "error:" in output:
        raise BenchError(f"the model run {label} failed: {output.strip()[-800:]}")
    try:
        time, value = thd.read_waveform(table)
    except (OSError, ValueError) as error:
        raise BenchError(f"the model run {label}: {error}") from None
    return output, time, value


def simulate_model(folder, parameters, step_ns, label, arguments):
    """One run of the model bench that raises no warning; time and VOUT."""
    output, time, value = run_model(folder, parameters, step_ns, label, arguments)
    if "warning" in output.lower():
        raise BenchError(f"the model run {label} warned: {output.strip()[-800:]}")
    return time, value


def model_response(folder, parameters, vdd, fcode, qcode):
    """Magnitude in dB of the model's response from VIN to VOUT, from a small step.

    The response is evaluated on a grid of RESPONSE_POINTS a decade within a factor
    RESPONSE_SPAN of the expected f0, fine enough that the -3 dB search adds under 0.01 %.
    """
    f0, q = expected(parameters, fcode, qcode)
    tau = 2 * max(q, 0.5) / (2 * math.pi * f0)
    step_ns = max(1, int(round(1e9 / (f0 * POINTS_PER_PERIOD))))
    settle_ns = int(SETTLE_TAUS * tau * 1e9)
    stop_ns = settle_ns + int(RECORD_TAUS * tau * 1e9)
    common = [f"+fcode={fcode}", f"+qcode={qcode}", f"+vdd={vdd}", f"+settle_ns={settle_ns}", f"+stop_ns={stop_ns}"]
    label = f"f{fcode}_q{qcode}"
    time, stepped = simulate_model(folder, parameters, step_ns, f"{label}_step", common + [f"+step_mv={STEP_MV}"])
    reference_time, rest = simulate_model(folder, parameters, step_ns, f"{label}_rest", common)
    if len(time) != len(reference_time) or not numpy.allclose(time, reference_time):
        raise BenchError(f"the model runs {label} do not share their time steps")

    # Impulse response from the step response, without the settling from rest
    impulse = numpy.diff(stepped - rest, prepend=0.0) / (STEP_MV * 1e-3)
    if not numpy.all(numpy.isfinite(impulse)) or abs(impulse[-50:]).max() > 1e-4 * abs(impulse).max():
        raise BenchError(f"the model's step response {label} has not died away by the end of its run")
    elapsed = time - time[0]
    frequency = f0 * 10 ** numpy.arange(-math.log10(RESPONSE_SPAN), math.log10(RESPONSE_SPAN), 1 / RESPONSE_POINTS)
    gain = numpy.array([abs(numpy.sum(impulse * numpy.exp(-2j * math.pi * f * elapsed))) for f in frequency])
    return frequency, 20 * numpy.log10(gain)


def model_thd(folder, parameters, vdd, mvpp):
    """THD in percent and output fundamental in mVrms at the 2 kHz code, Q code 7."""
    fcode, qcode = measure.F_REFERENCE_CODE, measure.Q_REFERENCE_CODE
    f0, q = expected(parameters, fcode, qcode)
    tau = 2 * max(q, 0.5) / (2 * math.pi * f0)
    step_ns = max(1, int(round(1e9 / (thd.FUNDAMENTAL_HZ * POINTS_PER_PERIOD))))
    settle_ns = int(SETTLE_TAUS * tau * 1e9)
    stop_ns = 2 * settle_ns + int(thd.PERIODS / thd.FUNDAMENTAL_HZ * 1e9)
    time, value = simulate_model(folder, parameters, step_ns, f"thd_{mvpp:.4f}".replace(".", "p"), [
        f"+fcode={fcode}", f"+qcode={qcode}", f"+vdd={vdd}", f"+settle_ns={settle_ns}", f"+stop_ns={stop_ns}",
        f"+sine_hz={thd.FUNDAMENTAL_HZ}", f"+sine_mvpp={mvpp}"])
    try:
        amplitudes = thd.harmonic_amplitudes(time, value, thd.FUNDAMENTAL_HZ, thd.PERIODS)
        percent = thd.thd_percent(time, value)
    except ValueError as error:
        raise BenchError(f"model THD at {mvpp:.4g} mVpp: {error}") from None
    print(f"model: {mvpp:8.3f} mVpp in, THD {percent:.4f} %, {amplitudes[1] / math.sqrt(2) * 1e3:.4f} mVrms out",
          file=sys.stderr)
    return percent, amplitudes[1] / math.sqrt(2) * 1e3


def thd_limit(folder, parameters, vdd):
    """Input and output at 1 % THD, by steps in log THD against log amplitude inside a bracket.

    The bracket comes from a grid of inputs, whose THD is also the datasheet's curve.
    """
    grid = [(mvpp, *model_thd(folder, parameters, vdd, mvpp)) for mvpp in THD_GRID_MVPP]
    below = max((point for point in grid if point[1] < LIMIT_PCT), default=None)
    above = min((point for point in grid if point[1] >= LIMIT_PCT), default=None)
    if below is None or above is None or below[0] > above[0]:
        found = ", ".join(f"{mvpp:g} mVpp: {percent:.4g} %" for mvpp, percent, _ in grid)
        raise BenchError(f"1 % THD is not bracketed by the grid ({found})")

    def crossing(a, b):
        share = (math.log(LIMIT_PCT) - math.log(a[1])) / (math.log(b[1]) - math.log(a[1]))
        return share, math.exp(math.log(a[0]) + share * (math.log(b[0]) - math.log(a[0])))

    for _ in range(SEARCH_STEPS):
        mvpp = crossing(below, above)[1]
        point = (mvpp, *model_thd(folder, parameters, vdd, mvpp))
        if point[1] < LIMIT_PCT:
            below = point
        else:
            above = point
    share, mvpp = crossing(below, above)
    out = math.exp(math.log(below[2]) + share * (math.log(above[2]) - math.log(below[2])))
    return mvpp, out


# Transistor side

def transistor_responses(folder, header, netlist, cases):
    """Band-pass figures of the channel's AC at each case, from benches/tune.sp.

    Each case starts from 27 C again. At ss_cold the channel does not converge from another
    f0 code's solution, nor from Q code 7's solution at Q codes 0 and 15 (each failed try costs
    about 27 s), and at tt a start from Q code 7 takes 17 s against 11 s from the deck's own.
    """
    labels = [(f"f{fcode}_q{qcode}", {"fcode": str(fcode), "qcode": str(qcode)}) for fcode, qcode in cases]
    run_cases(BENCHES / "tune.sp", labels, folder, header, netlist, continuation.CHANNEL_ALIVE, chain=False)
    return [measure.read_response(str(folder / f"tune_{label}.txt")) for label, _ in labels]


def noise_uvrms(folder):
    """Integrated output noise of the channel by continuation."""
    result = subprocess.run([sys.executable, str(BENCHES / "continuation.py"), str(BENCHES / "noise.sp")],
                            env=os.environ, capture_output=True, text=True)
    (folder / "noise_continuation.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the noise run failed with exit {result.returncode}: {result.stderr.strip()[-500:]}")
    figures = dict(match.groups() for match in map(continuation.FIGURE.match, result.stdout.splitlines()) if match)
    value = float(figures.get("vn_uvrms", "nan"))
    if not (math.isfinite(value) and value > 0):
        raise BenchError("the noise run printed no vn_uvrms")
    return value


def full_parameters(folder, header, netlist):
    """The DAC figures and the model's parameters at every code."""
    f_table, q_table, ratio_by_f = dac_tables(folder, header, netlist)
    figures = measure.dac(f_table, q_table)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}", flush=True)
    biases = stage_biases(f_table, q_table)
    parameters = characterise(folder, header, netlist, biases, STAGES // 2,
                              f_table["ibuf"][measure.F_REFERENCE_CODE])
    parameters.update({name: by_code(f_table[name]) for name in ("ibf1", "ibf2", "ifq")})
    parameters["qdac_ratio"] = by_code(q_table["iout"] / q_table["iin"])
    parameters["qdac_scale"] = by_code(ratio_by_f / ratio_by_f[measure.F_REFERENCE_CODE])
    return parameters


def typical_parameters(folder, header, netlist):
    """The model's parameters at the 2 kHz code and Q code 7 only."""
    fcode, qcode = measure.F_REFERENCE_CODE, measure.Q_REFERENCE_CODE
    f_table, q_table = dac_pair(folder, header, netlist, fcode, qcode)
    ratio = q_table["iout"][qcode] / q_table["iin"][qcode]
    reference = f_table["ibf1"][fcode]
    biases = sorted({reference, f_table["ibf2"][fcode], f_table["ifq"][fcode] * ratio})
    parameters = characterise(folder, header, netlist, biases, biases.index(reference), f_table["ibuf"][fcode])
    parameters.update({name: f_table[name] for name in ("ibf1", "ibf2", "ifq")})
    parameters["qdac_ratio"] = {qcode: ratio}
    parameters["qdac_scale"] = {fcode: 1.0}
    return parameters


def compare(folder, header, netlist, parameters, vdd):
    """Largest errors of f0, Q and peak gain of the model against the transistors, and the model at 2 kHz."""
    cases = [(fcode, measure.Q_REFERENCE_CODE) for fcode in F_CASES]
    cases += [(measure.F_REFERENCE_CODE, qcode) for qcode in Q_CASES]
    model = {case: measure.bandpass(*model_response(folder, parameters, vdd, *case)) for case in cases}
    transistors = transistor_responses(folder, header, netlist, cases)
    f0_errors, q_errors, gain_errors = [], [], []
    for case, measured in zip(cases, transistors):
        modelled = model[case]
        f0_errors.append(100 * (modelled["f0_hz"] / measured["f0_hz"] - 1))
        q_errors.append(100 * (modelled["q"] / measured["q"] - 1))
        gain_errors.append(modelled["peak_gain_db"] - measured["peak_gain_db"])
        print(f"F {case[0]:2d}, Q code {case[1]:2d}: f0 model {modelled['f0_hz']:9.2f} Hz, transistors "
              f"{measured['f0_hz']:9.2f} Hz, {f0_errors[-1]:+.3f} %; Q {modelled['q']:.4f} against "
              f"{measured['q']:.4f}, {q_errors[-1]:+.3f} %; peak {modelled['peak_gain_db']:+.3f} dB against "
              f"{measured['peak_gain_db']:+.3f} dB, {gain_errors[-1]:+.3f} dB", file=sys.stderr)
    return {"f0_err_pct": max(map(abs, f0_errors)), "q_err_pct": max(map(abs, q_errors)),
            "gain_err_db": max(map(abs, gain_errors)),
            "reference": model[measure.F_REFERENCE_CODE, measure.Q_REFERENCE_CODE]}


def main(arguments):
    if arguments not in ([], ["--typical"]):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    typical = arguments == ["--typical"]
    try:
        folder = Path(continuation.environment("SIGNOFF_DIR"))
        header = continuation.text_of(continuation.environment("SIGNOFF_HEADER"))
        netlist = continuation.text_of(continuation.environment("SIGNOFF_NETLIST"))
        vdd = float(continuation.environment("SIGNOFF_VDD"))
        corner = os.environ.get("SIGNOFF_CORNER", "this corner")

        # Characterise the blocks
        if typical:
            parameters = typical_parameters(folder, header, netlist)
        else:
            parameters = full_parameters(folder, header, netlist)
        write_parameters(folder / "alpiq_parameters.svh", parameters, corner)
        biases = ", ".join(f"{row['bias'] * 1e9:.4g}" for row in parameters["stage"]["zp"])
        print(f"model: C_LP {parameters['c_lp'] * 1e12:.4f} pF, C_BP {parameters['c_bp'] * 1e12:.4f} pF, "
              f"stage at {biases} nA", file=sys.stderr)

        # Run the model at the 2 kHz code alone
        if typical:
            reference = measure.bandpass(*model_response(
                folder, parameters, vdd, measure.F_REFERENCE_CODE, measure.Q_REFERENCE_CODE))
            print(f"f0_model_hz = {reference['f0_hz']:.6g}")
            print(f"q_model = {reference['q']:.5g}")
            return 0

        # Compare f0, Q and peak gain
        errors = compare(folder, header, netlist, parameters, vdd)
        print(f"f0_err_pct = {errors['f0_err_pct']:.5g}")
        print(f"q_err_pct = {errors['q_err_pct']:.5g}")
        print(f"gain_err_db = {errors['gain_err_db']:.4g}")
        print(f"f0_model_hz = {errors['reference']['f0_hz']:.6g}")
        print(f"q_model = {errors['reference']['q']:.5g}", flush=True)

        # Find the dynamic range
        limit_mvpp, out_mvrms = thd_limit(folder, parameters, vdd)
        print(f"thd_limit_mvpp = {limit_mvpp:.5g}")
        print(f"out_rms_mv_at_limit = {out_mvrms:.5g}", flush=True)
        noise = noise_uvrms(folder)
    except (BenchError, continuation.ContinuationError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_uvrms = {noise:.5g}")
    print(f"dr_db = {20 * math.log10(out_mvrms * 1e3 / noise):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
