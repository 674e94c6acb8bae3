"""Tests of the model's characterisation and of the model against its own equations."""

import math
import pathlib
import shutil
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


def ideal_parameters(ratio_f=1.0, conductance=0.0):
    """A channel of ideal stages: IB = IBF, n = 1.2, no offset, C = 20 pF."""
    rows = [{"bias": bias, "ratio": ratio_f, "slope": 1.2, "offset": 0.0, "limit": 0.5,
             "conductance": conductance} for bias in BIASES]
    falling = [dict(row, ratio=-ratio_f, limit=-0.5) for row in rows]
    unit = 1.7e-9
    return {"ut": UT, "stage": {"zp": rows, "zn": falling}, "c_lp": 20e-12, "c_bp": 20e-12,
            "buffer": (-0.19, 0.88, 0.0, 0.0),
            "ibf1": [(code + 1) * unit for code in range(64)], "ibf2": [(code + 1) * unit for code in range(64)],
            "ifq": [(code + 1) * unit for code in range(64)], "qdac_ratio": [(code + 1) / 8 for code in range(16)]}


@pytest.mark.parametrize("fcode, qcode", [(9, 7), (63, 7), (9, 0)])
def test_model_peak_follows_its_equations(tmp_path, fcode, qcode):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the path")
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    result = measure.bandpass(*model.model_response(tmp_path, parameters, 1.2, fcode, qcode))
    gm = (fcode + 1) * 1.7e-9 / (2 * 1.2 * UT)
    gq = gm * (qcode + 1) / 8
    assert result["f0_hz"] == pytest.approx(gm / 20e-12 / (2 * math.pi), rel=2e-3)
    assert result["q"] == pytest.approx(gm / gq, rel=5e-3)
    assert result["peak_gain_db"] == pytest.approx(20 * math.log10(0.88 * gm / gq), abs=0.05)


def test_model_distortion_grows_as_the_square_of_the_input(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the path")
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    small, _ = model.model_thd(tmp_path, parameters, 1.2, 5.0)
    large, _ = model.model_thd(tmp_path, parameters, 1.2, 10.0)
    assert large / small == pytest.approx(4.0, rel=0.05)


def test_model_without_supply_holds_its_output_low(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the path")
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "alpiq_parameters.svh", parameters, "a test")
    time, value = model.simulate_model(tmp_path, 1000, "dead", ["+vdd=0.9", "+stop_ns=100000"])
    assert numpy.all(value == 0.0)
