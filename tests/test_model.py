"""Tests of the model's characterisation and of the model against its own equations."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

UT = 0.025865
BIASES = [0.2e-9, 1.7e-9, 17e-9, 108e-9, 216e-9]


def test_stage_fit_recovers_a_clipped_tanh():
    sweep = numpy.arange(-0.3, 0.3001, 0.01)
    amplitude, slope, offset, limit = 15.3e-9, 1.155, 0.4e-3, 8.4e-9
    current = model.stage_curve(sweep, amplitude, slope, offset, limit, UT)
    gm = amplitude / (2 * slope * UT)
    fitted = model.fit_stage(sweep, current, gm, UT)
    assert fitted[0] == pytest.approx(amplitude, rel=1e-3)
    assert fitted[1] == pytest.approx(slope, rel=1e-3)
    assert fitted[2] == pytest.approx(offset, abs=2e-5)
    assert fitted[3] == pytest.approx(limit, rel=1e-6)


def test_stage_fit_of_the_falling_output():
    sweep = numpy.arange(-0.3, 0.3001, 0.01)
    current = -model.stage_curve(sweep, 15e-9, 1.2, 0.0, 7.5e-9, UT)
    fitted = model.fit_stage(sweep, current, -15e-9 / (2 * 1.2 * UT), UT)
    assert fitted[0] == pytest.approx(-15e-9, rel=1e-3) and fitted[3] == pytest.approx(-7.5e-9, rel=1e-3)


def test_stage_fit_without_a_single_crossing_fails():
    sweep = numpy.arange(-0.3, 0.3001, 0.01)
    with pytest.raises(model.BenchError):
        model.fit_stage(sweep, numpy.full_like(sweep, 1e-9), 1e-7, UT)


@pytest.mark.parametrize("text, value", [("30f", 30e-15), ("10k", 1e4), ("1.5meg", 1.5e6), ("2e-12", 2e-12)])
def test_spice_values_read_with_their_suffix(text, value):
    assert model.spice_number(text, "a test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["10 k", "ten", "3x"])
def test_unreadable_spice_value_fails(text):
    with pytest.raises(model.BenchError):
        model.spice_number(text, "a test")


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the path")


def ideal_parameters(ratio_f=1.0, conductance=0.0):
    """A channel of ideal stages: IB = IBF, n = 1.2, no offset, C = 20 pF."""
    rows = [{"bias": bias, "ratio": ratio_f, "slope": 1.2, "offset": 0.0, "limit": 0.5,
             "conductance": conductance} for bias in BIASES]
    falling = [dict(row, ratio=-ratio_f, limit=-0.5) for row in rows]
    unit = 1.7e-9
    return {"ut": UT, "stage": {"zp": rows, "zn": falling}, "zp_offset": 0.0, "zn_offset": 0.0,
            "c_lp": 20e-12, "c_bp": 20e-12, "transcapacitance": {"vp_zp": 0.0, "vn_zp": 0.0, "vp_zn": 0.0},
            "buffer": (-0.19, 0.88, 0.0, 0.0),
            "ibf1": {code: (code + 1) * unit for code in range(64)},
            "ibf2": {code: (code + 1) * unit for code in range(64)},
            "ifq": {code: (code + 1) * unit for code in range(64)},
            "qdac_ratio": {code: (code + 1) / 8 for code in range(16)}, "qdac_scale": {code: 1.0 for code in range(64)}}


def unequal_parameters(codes=None):
    """A channel whose every pair of like quantities differs, so that a swap of any two shows.

    The capacitors differ by half, IBF2 and IFQ differ from IBF1, the stages' ratio, slope and
    output conductance change with bias and between ZP and ZN, both offsets are millivolts, the
    three transcapacitances differ, the Q DAC's ratio changes with
    the f0 code and the buffer has a square and a cube. codes, if given, keeps only those f0 and
    Q codes.
    """
    zp = [{"bias": bias, "ratio": 1.02 - 0.01 * k, "slope": 1.18 + 0.02 * k, "offset": 0.0, "limit": 0.5,
           "conductance": 0.9 + 0.1 * k} for k, bias in enumerate(BIASES)]
    zn = [{"bias": bias, "ratio": -0.95 + 0.01 * k, "slope": 1.30 - 0.01 * k, "offset": 0.0, "limit": -0.45,
           "conductance": 0.6 + 0.05 * k} for k, bias in enumerate(BIASES)]
    unit = 1.7e-9
    parameters = {"ut": UT, "stage": {"zp": zp, "zn": zn}, "zp_offset": 2.5e-3, "zn_offset": -4.0e-3,
                  "c_lp": 16e-12, "c_bp": 24e-12,
                  "transcapacitance": {"vp_zp": -60e-15, "vn_zp": 110e-15, "vp_zn": 170e-15},
                  "buffer": (-0.19, 0.88, 0.3, -0.5),
                  "ibf1": {code: (code + 1) * unit for code in range(64)},
                  "ibf2": {code: (code + 1) * unit * 1.3 for code in range(64)},
                  "ifq": {code: (code + 1) * unit * 0.85 for code in range(64)},
                  "qdac_ratio": {code: (code + 1) / 8 for code in range(16)},
                  "qdac_scale": {code: 1.03 - 0.004 * code for code in range(64)}}
    if codes:
        fcode, qcode = codes
        for name in ("ibf1", "ibf2", "ifq", "qdac_scale"):
            parameters[name] = {fcode: parameters[name][fcode]}
        parameters["qdac_ratio"] = {qcode: parameters["qdac_ratio"][qcode]}
    return parameters


def at_bias(rows, key, bias):
    """A stage quantity at a bias, straight in log current between the rows, held beyond them."""
    return float(numpy.interp(math.log(bias), [math.log(row["bias"]) for row in rows], [row[key] for row in rows]))


def closed_form(parameters, fcode, qcode, frequency):
    """VIN to VOUT in dB of the model's own equations, linear about their operating point.

    The unknowns are lp and bp, each against VCM.
    """
    ut, rows = parameters["ut"], parameters["stage"]
    bias = {"1": parameters["ibf1"][fcode], "2": parameters["ibf2"][fcode],
            "q": parameters["ifq"][fcode] * parameters["qdac_ratio"][qcode] * parameters["qdac_scale"][fcode]}
    offset = {"zp": parameters["zp_offset"], "zn": parameters["zn_offset"]}

    # Amplitude and width of each stage's used output
    into = {("1", "zp"): 0, ("2", "zp"): 1, ("q", "zn"): 1}
    curve = {(name, output): (at_bias(rows[output], "ratio", bias[name]) * bias[name],
                              2 * at_bias(rows[output], "slope", bias[name]) * ut)
             for name, output in into}
    g1 = at_bias(rows["zp"], "conductance", bias["1"]) * bias["1"]
    g2 = at_bias(rows["zp"], "conductance", bias["2"]) * bias["2"]
    gq = at_bias(rows["zn"], "conductance", bias["q"]) * bias["q"]

    # Stage inputs: VDTA1 sees VCM - bp, VDTA2 lp - VIN, the damping stage bp - VCM
    def inputs(u, w):
        return {"1": -w, "2": u, "q": w}

    def residual(point):
        u, w = point
        total = numpy.zeros(2)
        for (name, output), node in into.items():
            amplitude, width = curve[name, output]
            total[node] += amplitude * math.tanh((inputs(u, w)[name] - offset[output]) / width)
        return numpy.array([total[0] - g1 * u, total[1] - (g2 + gq) * w])

    # Operating point by Newton's method
    point = numpy.zeros(2)
    for _ in range(50):
        jacobian = numpy.array([(residual(point + step) - residual(point - step)) / 2e-7
                                for step in numpy.eye(2) * 1e-7]).T
        point = point - numpy.linalg.solve(jacobian, residual(point))
    assert numpy.max(numpy.abs(residual(point))) < 1e-15, "no operating point"
    u, w = point

    # Small signal: each output's slope at the operating point
    slope = {}
    for (name, output) in into:
        amplitude, width = curve[name, output]
        slope[name, output] = amplitude / width / math.cosh((inputs(u, w)[name] - offset[output]) / width) ** 2
    k = parameters["transcapacitance"]
    gain = []
    for f in frequency:
        s = 2j * math.pi * f
        matrix = numpy.zeros((2, 2), dtype=complex)
        source = numpy.zeros(2, dtype=complex)
        # lp: s C_LP lp = -k1 bp - g1 lp + s K_NZ bp
        matrix[0] = [s * parameters["c_lp"] + g1, slope["1", "zp"] - s * k["vn_zp"]]
        # bp: s C_BP bp = k2 (lp - VIN) + kq bp - (g2 + gq) bp + s (K_PZ lp + K_NZ VIN + K_PN bp)
        matrix[1] = [-slope["2", "zp"] - s * k["vp_zp"],
                     s * parameters["c_bp"] - slope["q", "zn"] + g2 + gq - s * k["vp_zn"]]
        source[1] = -slope["2", "zp"] + s * k["vn_zp"]
        gain.append(numpy.linalg.solve(matrix, source)[1])
    _, linear, square, cube = parameters["buffer"]
    to_out = numpy.array(gain) * (linear + 2 * square * w + 3 * cube * w ** 2)
    return 20 * numpy.log10(numpy.abs(to_out))


@pytest.mark.parametrize("fcode, qcode", [(9, 7), (63, 7), (9, 0)])
def test_model_peak_follows_its_equations(tmp_path, fcode, qcode):
    icarus()
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    result = measure.bandpass(*model.model_response(tmp_path, parameters, 1.2, fcode, qcode))
    gm = (fcode + 1) * 1.7e-9 / (2 * 1.2 * UT)
    gq = gm * (qcode + 1) / 8
    assert result["f0_hz"] == pytest.approx(gm / 20e-12 / (2 * math.pi), rel=2e-3)
    assert result["q"] == pytest.approx(gm / gq, rel=5e-3)
    assert result["peak_gain_db"] == pytest.approx(20 * math.log10(0.88 * gm / gq), abs=0.05)


@pytest.mark.parametrize("fcode, qcode, only", [(9, 7, False), (0, 7, False), (9, 15, False), (9, 7, True)])
def test_model_with_unequal_values_follows_its_equations(tmp_path, fcode, qcode, only):
    icarus()
    parameters = unequal_parameters((fcode, qcode) if only else None)
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    frequency, gain_db = model.model_response(tmp_path, parameters, 1.2, fcode, qcode)
    result = measure.bandpass(frequency, gain_db)
    equations = measure.bandpass(frequency, closed_form(parameters, fcode, qcode, frequency))
    print(f"F {fcode}, Q code {qcode}: model f0 {result['f0_hz']:.2f} Hz, Q {result['q']:.4f}, "
          f"peak {result['peak_gain_db']:.3f} dB; equations {equations['f0_hz']:.2f} Hz, {equations['q']:.4f}, "
          f"{equations['peak_gain_db']:.3f} dB")
    assert result["f0_hz"] == pytest.approx(equations["f0_hz"], rel=2e-3)
    assert result["q"] == pytest.approx(equations["q"], rel=5e-3)
    assert result["peak_gain_db"] == pytest.approx(equations["peak_gain_db"], abs=0.05)


def test_model_distortion_grows_as_the_square_of_the_input(tmp_path):
    icarus()
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    small, _ = model.model_thd(tmp_path, parameters, 1.2, 5.0)
    large, _ = model.model_thd(tmp_path, parameters, 1.2, 10.0)
    assert large / small == pytest.approx(4.0, rel=0.05)


def warnings_of(output):
    return [line for line in output.splitlines() if "warning" in line.lower()]


def test_model_outside_its_supply_holds_its_output_low_and_warns_once(tmp_path):
    icarus()
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    output, time, value = model.run_model(tmp_path, parameters, 1000, "dead", ["+vdd=0.9", "+stop_ns=100000"])
    assert numpy.all(value == 0.0)
    assert len(warnings_of(output)) == 1 and "supply" in warnings_of(output)[0], output
    with pytest.raises(model.BenchError):
        model.simulate_model(tmp_path, parameters, 1000, "dead", ["+vdd=0.9", "+stop_ns=100000"])


def test_model_at_a_code_outside_its_parameters_warns_once(tmp_path):
    icarus()
    parameters = unequal_parameters((9, 7))
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    output, _, value = model.run_model(tmp_path, parameters, 1000, "f9_q7", ["+fcode=9", "+qcode=7", "+stop_ns=100000"])
    assert not warnings_of(output) and numpy.all(value[1:] > 0.3), output
    for arguments in (["+fcode=10", "+qcode=7"], ["+fcode=9", "+qcode=6"]):
        output, _, value = model.run_model(tmp_path, parameters, 1000, "outside", arguments + ["+stop_ns=100000"])
        assert numpy.all(value == 0.0)
        assert len(warnings_of(output)) == 1 and "code" in warnings_of(output)[0], output


UNKNOWN_CODE_BENCH = """
module unknown_code_tb;
    timeunit 1ns;
    timeprecision 1ns;
    real vout;
    logic [5:0] fcode = 6'bx;
    logic [3:0] qcode = 4'd7;
    alpiq_channel #(.STEP_NS(1000)) channel (
        .VIN(0.6), .VCM(0.6), .IREF(50e-9), .VDD(1.2), .VSS(0.0), .F(fcode), .Q(qcode), .VOUT(vout));
    initial begin
        #20500 $display("unknown %.6f", vout);
        fcode = 6'b00100z;
        #20000 $display("unknown %.6f", vout);
        fcode = 6'd9;
        #20000 $display("known %.6f", vout);
        $finish;
    end
endmodule
"""


def test_model_at_an_unknown_code_warns_once_a_change(tmp_path):
    icarus()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", ideal_parameters(), "a test")
    bench = tmp_path / "unknown_code_tb.sv"
    bench.write_text(UNKNOWN_CODE_BENCH)
    binary = tmp_path / "unknown_code.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                    str(ROOT / "model" / "alpiq_channel.sv"), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    print(output)
    assert len(warnings_of(output)) == 2 and all("code" in line for line in warnings_of(output)), output
    values = [line.split() for line in output.splitlines() if line.startswith(("unknown", "known"))]
    assert [(kind, float(value) == 0.0) for kind, value in values] == [
        ("unknown", True), ("unknown", True), ("known", False)], output
