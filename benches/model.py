#!/usr/bin/env python3
"""Real-number model of the channel against the transistors.

usage: model.py

At the corner of $SIGNOFF_HEADER, on the netlists of $SIGNOFF_NETLIST, in $SIGNOFF_DIR:
  1. sweeps every f0 and Q code of the DACs (benches/dac_codes.sp),
  2. characterises the VDTA stage at five bias currents, the capacitor and the buffer
     (benches/model_blocks.sp),
  3. writes the model's parameters to alpiq_parameters.svh,
  4. finds the BP peak frequency of model/alpiq_channel.sv in Icarus Verilog, from its
     response to a small input step, and of the transistors, from the AC of
     benches/tune.sp, at F = 0, 3, 9, 21, 42 and 63 with Q code 7 and at Q codes 0 and 15
     with F = 9, every operating point by benches/continuation.py,
  5. finds the model's input at 1 % THD at 2 kHz, F = 9 and Q code 7, and the channel's
     integrated noise from benches/noise.sp.
Prints f0_err_pct, f0_model_hz, q_model, thd_limit_mvpp, out_rms_mv_at_limit, noise_uvrms
and dr_db; any failure exits 1.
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
DAC_ALIVE = [("v(out)", 0.05, 1.2)]
BLOCKS_ALIVE = [("v(ibf)", 0.03, 1.0)]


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
    """Output currents of every f0 code at Q code 7 and every Q code at F = 9."""
    cases = [(f"fcode{code}", {"fcode": str(code)}) for code in range(measure.F_CODES)]
    cases += [(f"qcode{code}", {"qcode": str(code)}) for code in range(measure.Q_CODES)]
    run_cases(BENCHES / "dac_codes.sp", cases, folder, header, netlist, DAC_ALIVE)
    f_path, q_path = str(folder / "dac_codes_f0_fcode{code}.txt"), str(folder / "dac_codes_q_qcode{code}.txt")
    f_table = measure.by_code(measure.read_codes(f_path, measure.F_CODES), measure.F_COLUMNS, measure.F_CODES, f_path)
    q_table = measure.by_code(measure.read_codes(q_path, measure.Q_CODES), measure.Q_COLUMNS, measure.Q_CODES, q_path)
    return f_table, q_table


def stage_biases(f_table, q_table):
    """Five bias currents that span every stage of every code pair."""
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


def characterise(folder, header, netlist, f_table, q_table):
    """Every parameter of the model at this corner."""
    biases = stage_biases(f_table, q_table)
    buffer_bias = f"{f_table['ibuf'][measure.F_REFERENCE_CODE]:.6g}"
    cases = [(f"stage{k}", {"bias": f"{bias:.6g}", "buffer_bias": buffer_bias}) for k, bias in enumerate(biases)]

    # Solve the stage from the 2 kHz code's bias down, then up
    # A chain across the whole 1000:1 range of bias does not converge at ss and 0 C.
    middle = STAGES // 2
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

    # Take the pin capacitances at the 2 kHz code's bias
    label = f"stage{middle}"
    zp = admittance(folder, f"model_zp_{label}.txt", ["i(vzp)"])[0]
    zn = admittance(folder, f"model_zn_{label}.txt", ["i(vzn)"])[0]
    vp = admittance(folder, f"model_vp_{label}.txt", ["i(vp)"])[0]
    vn, cint, buffer = admittance(folder, f"model_vn_{label}.txt", ["i(vn)", "i(vcap)", "i(vbuffer)"])
    capacitance = {name: value.imag / omega for name, value in [
        ("zp", zp), ("zn", zn), ("vp", vp), ("vn", vn), ("cint", cint), ("buffer", buffer)]}
    if not 15e-12 < capacitance["cint"] < 25e-12:
        raise BenchError(f"the capacitor reads {capacitance['cint'] * 1e12:.4g} pF")

    # Fit the buffer
    swept = curves(folder, label)
    x = column(swept, "v-sweep", label) * SWEEP_TO_BUFFER
    y = column(swept, "v(buffer_out)", label) - column(swept, "v(cm)", label)
    cube, square, gain, level = numpy.polyfit(x, y, 3)
    return {
        "ut": ut, "stage": stage, "capacitance": capacitance,
        "c_lp": capacitance["cint"] + capacitance["zp"] + capacitance["vp"],
        "c_bp": (capacitance["cint"] + capacitance["zp"] + capacitance["zn"] + capacitance["vn"]
                 + capacitance["vp"] + capacitance["buffer"]),
        "buffer": (level, gain, square, cube),
        "ibf1": f_table["ibf1"], "ibf2": f_table["ibf2"], "ifq": f_table["ifq"],
        "qdac_ratio": q_table["iout"] / q_table["iin"],
    }


# Parameter file

def code_function(name, width, values):
    lines = [f"function automatic real {name}(input logic [{width - 1}:0] code);", "    case (code)"]
    lines += [f"        {width}'d{code}: {name} = {value:.9e};" for code, value in enumerate(values)]
    lines += [f"        default: {name} = 0.0;", "    endcase", "endfunction", ""]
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
    lines = [
        f"// ALPIQ model parameters at {corner}",
        "// Written by benches/model.py from block simulations at this corner; run it, do not edit this file.",
        "",
        f"localparam real REFERENCE_CURRENT = {REFERENCE_CURRENT:.9e};",
        f"localparam real UT = {parameters['ut']:.9e};",
        f"localparam real C_LP = {parameters['c_lp']:.9e};",
        f"localparam real C_BP = {parameters['c_bp']:.9e};",
        f"localparam real ZP_OFFSET = {parameters['stage']['zp'][2]['offset']:.9e};",
        f"localparam real ZN_OFFSET = {parameters['stage']['zn'][2]['offset']:.9e};",
        f"localparam real BUFFER_LEVEL = {level:.9e};",
        f"localparam real BUFFER_GAIN = {gain:.9e};",
        f"localparam real BUFFER_SQUARE = {square:.9e};",
        f"localparam real BUFFER_CUBE = {cube:.9e};",
        "",
    ]
    lines += code_function("ibf1_of", 6, parameters["ibf1"])
    lines += code_function("ibf2_of", 6, parameters["ibf2"])
    lines += code_function("ifq_of", 6, parameters["ifq"])
    lines += code_function("qdac_ratio_of", 4, parameters["qdac_ratio"])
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
    ibq = parameters["ifq"][fcode] * parameters["qdac_ratio"][qcode]
    g1, g2, gq = gm(zp, ib1), gm(zp, ib2), gm(zn, ibq)
    f0 = math.sqrt(g1 * g2 / (parameters["c_lp"] * parameters["c_bp"])) / (2 * math.pi)
    q = math.sqrt(g1 * g2 * parameters["c_bp"] / parameters["c_lp"]) / gq
    return f0, q


def simulate_model(folder, step_ns, label, arguments):
    """One run of the model bench; time and VOUT."""
    binary = folder / f"model_{step_ns}.vvp"
    if not binary.exists():
        result = subprocess.run(
            ["iverilog", "-g2012", "-I", str(folder), f"-Palpiq_channel_tb.STEP_NS={step_ns}", "-o", str(binary),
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
        return thd.read_waveform(table)
    except (OSError, ValueError) as error:
        raise BenchError(f"the model run {label}: {error}") from None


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
    time, stepped = simulate_model(folder, step_ns, f"{label}_step", common + [f"+step_mv={STEP_MV}"])
    reference_time, rest = simulate_model(folder, step_ns, f"{label}_rest", common)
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
    time, value = simulate_model(folder, step_ns, f"thd_{mvpp:.4f}".replace(".", "p"), [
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

def transistor_f0(folder, header, netlist, cases):
    """f0 of the channel's AC at each case, from benches/tune.sp."""
    labels = [(f"f{fcode}_q{qcode}", {"fcode": str(fcode), "qcode": str(qcode)}) for fcode, qcode in cases]
    # Each code from 27 C again: at ss_cold the channel does not converge from another code's solution.
    run_cases(BENCHES / "tune.sp", labels, folder, header, netlist, continuation.CHANNEL_ALIVE, chain=False)
    return [measure.read_response(str(folder / f"tune_{label}.txt"))["f0_hz"] for label, _ in labels]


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


def main():
    try:
        folder = Path(continuation.environment("SIGNOFF_DIR"))
        header = continuation.text_of(continuation.environment("SIGNOFF_HEADER"))
        netlist = continuation.text_of(continuation.environment("SIGNOFF_NETLIST"))
        vdd = float(continuation.environment("SIGNOFF_VDD"))
        corner = os.environ.get("SIGNOFF_CORNER", "this corner")

        # Characterise the blocks
        f_table, q_table = dac_tables(folder, header, netlist)
        parameters = characterise(folder, header, netlist, f_table, q_table)
        write_parameters(folder / "alpiq_parameters.svh", parameters, corner)
        print(f"model: C_LP {parameters['c_lp'] * 1e12:.4f} pF, C_BP {parameters['c_bp'] * 1e12:.4f} pF, "
              f"n {parameters['stage']['zp'][2]['slope']:.4f} at {parameters['stage']['zp'][2]['bias'] * 1e9:.4g} nA",
              file=sys.stderr)

        # Compare the peak frequencies
        cases = [(fcode, measure.Q_REFERENCE_CODE) for fcode in F_CASES]
        cases += [(measure.F_REFERENCE_CODE, qcode) for qcode in Q_CASES]
        model = {}
        for fcode, qcode in cases:
            model[fcode, qcode] = measure.bandpass(*model_response(folder, parameters, vdd, fcode, qcode))
        transistors = transistor_f0(folder, header, netlist, cases)
        errors = []
        for (fcode, qcode), f0 in zip(cases, transistors):
            error = 100 * (model[fcode, qcode]["f0_hz"] / f0 - 1)
            errors.append(abs(error))
            print(f"F {fcode:2d}, Q code {qcode:2d}: model {model[fcode, qcode]['f0_hz']:9.2f} Hz, "
                  f"transistors {f0:9.2f} Hz, {error:+.3f} %", file=sys.stderr)
        reference = model[measure.F_REFERENCE_CODE, measure.Q_REFERENCE_CODE]
        print(f"f0_err_pct = {max(errors):.5g}")
        print(f"f0_model_hz = {reference['f0_hz']:.6g}")
        print(f"q_model = {reference['q']:.5g}", flush=True)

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
    sys.exit(main())
