"""Tests of the band-pass, loop and DAC measurements."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

TWO_PI = 2 * math.pi


def run_ngspice(deck, folder):
    """Run a case deck in folder, where its wrdata files land."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_script(folder, *arguments):
    """measure.py with SIGNOFF_DIR at folder: exit code, figures by name, and stderr."""
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr


def single(figures):
    return {name: values[0] for name, values in figures.items() if len(values) == 1}


def write_table(path, columns):
    """A table in wrdata's layout: names in the first row, a complex vector in two columns."""
    names, data = [], []
    for name, values in columns.items():
        values = numpy.asarray(values)
        if numpy.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in numpy.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")


def bandpass_db(frequency, f0, q):
    ratio = frequency / f0 - f0 / frequency
    return -10 * numpy.log10(1 + q ** 2 * ratio ** 2)


def two_pole(p2, gain=1000.0, p1=100.0):
    """DC gain in dB, crossover and phase margin of gain/((1 + s/p1)(1 + s/p2)), solved exactly."""
    a = 1 / (p1 ** 2 * p2 ** 2)
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 20 * math.log10(gain), fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    return run_ngspice("rlc_bandpass.sp", tmp_path_factory.mktemp("rlc"))


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run_ngspice("two_pole_loop.sp", tmp_path_factory.mktemp("loop"))


# Band-pass

@pytest.mark.parametrize("name, q", [("rlc_q2.txt", 2.0), ("rlc_q8.txt", 8.0), ("rlc_q8_magnitude.txt", 8.0)])
def test_rlc_bandpass_gives_known_f0_and_q(rlc, name, q):
    code, figures, error = run_script(rlc, "bandpass", name)
    assert code == 0, error
    figures = single(figures)
    assert figures["f0_hz"] == pytest.approx(2000, rel=2e-4)
    assert figures["q"] == pytest.approx(q, rel=2e-3)
    assert figures["peak_gain_db"] == pytest.approx(0, abs=0.01)
    assert math.sqrt(figures["f_low"] * figures["f_high"]) == pytest.approx(figures["f0_hz"], rel=1e-6)


def test_labelled_responses_use_the_tune_names(rlc):
    code, figures, error = run_script(rlc, "bandpass", "low=rlc_q2.txt", "high=rlc_q8.txt")
    assert code == 0, error
    figures = single(figures)
    assert figures["f0_low_hz"] == pytest.approx(2000, rel=2e-4)
    assert figures["f0_high_hz"] == pytest.approx(2000, rel=2e-4)
    assert figures["q_high"] == pytest.approx(8, rel=2e-3)
    assert {"peak_low", "fl_low", "fh_low", "peak_high", "fl_high", "fh_high"} <= set(figures)


@pytest.mark.parametrize("points_per_decade", [50, 200])
@pytest.mark.parametrize("f0, q", [(1234.5, 0.5), (2000.0, 1.0), (3100.0, 8.0)])
def test_f0_within_a_fifth_of_a_percent_off_the_grid(points_per_decade, f0, q):
    frequency = 100 * 10 ** (numpy.arange(0, 2.6 * points_per_decade + 1) / points_per_decade)
    result = measure.bandpass(frequency, bandpass_db(frequency, f0, q) - 1.7)
    assert result["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert result["q"] == pytest.approx(q, rel=2e-2 if points_per_decade < 100 else 2e-3)
    assert result["peak_gain_db"] == pytest.approx(-1.7, abs=0.01)


def test_no_lower_half_power_point_fails(rlc, tmp_path):
    lines = (rlc / "rlc_q2.txt").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) > 1700]
    (tmp_path / "cut.txt").write_text("\n".join(kept) + "\n")
    code, figures, error = run_script(tmp_path, "bandpass", "cut.txt")
    assert code != 0 and not figures
    assert "error:" in error and "-3 dB" in error


def test_peak_at_the_sweep_end_fails(tmp_path):
    frequency = numpy.geomspace(100, 1500, 200)
    write_table(tmp_path / "edge.txt", {"frequency": frequency, "vdb(vout)": bandpass_db(frequency, 2000, 2)})
    code, figures, error = run_script(tmp_path, "bandpass", "edge.txt")
    assert code != 0 and not figures and "error:" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run_script(tmp_path, "bandpass", "absent.txt")
    assert code != 0 and not figures
    assert "error:" in error and "absent.txt" in error


def test_unparsed_line_fails(rlc, tmp_path):
    lines = (rlc / "rlc_q2.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_script(tmp_path, "bandpass", "garbled.txt")
    assert code != 0 and not figures and "error:" in error


def test_nan_fails(rlc, tmp_path):
    lines = (rlc / "rlc_q2.txt").read_text().splitlines()
    words = lines[60].split()
    lines[60] = f" {words[0]}  nan"
    (tmp_path / "nan.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_script(tmp_path, "bandpass", "nan.txt")
    assert code != 0 and not figures and "NaN" in error


def test_relative_names_are_read_in_the_run_folder(rlc):
    result = subprocess.run([sys.executable, str(SCRIPT), "bandpass", "rlc_q2.txt"], cwd=rlc, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 0 and "f0_hz = " in result.stdout


# Q sweep

def write_q_sweep(folder, q_at_code, f0_at_code):
    frequency = 100 * 10 ** (numpy.arange(0, 2.6 * 200 + 1) / 200)
    for code in range(16):
        response = bandpass_db(frequency, f0_at_code[code], q_at_code[code]) + 20 * math.log10(q_at_code[code])
        write_table(folder / f"qsweep_code_{code}.txt", {"frequency": frequency, "vdb(vout)": response})


def test_q_sweep_of_the_ideal_law(tmp_path):
    q = [8 / (code + 1) for code in range(16)]
    write_q_sweep(tmp_path, q, [2000.0] * 16)
    code, figures, error = run_script(tmp_path, "qsweep", "qsweep_code_{code}.txt")
    assert code == 0, error
    assert len(figures["f_low"]) == 16 and len(figures["peak"]) == 16
    figures = single(figures)
    assert figures["q_top"] == pytest.approx(8, rel=2e-3)
    assert figures["q_law_error_pct"] < 0.3
    assert figures["f0_shift_pct"] < 0.02


def test_q_sweep_finds_one_code_off_the_law(tmp_path):
    q = [8 / (code + 1) for code in range(16)]
    q[12] *= 1.05
    f0 = [2000.0] * 16
    f0[3] = 2020.0
    write_q_sweep(tmp_path, q, f0)
    code, figures, error = run_script(tmp_path, "qsweep", "qsweep_code_{code}.txt")
    assert code == 0, error
    figures = single(figures)
    assert figures["q_law_error_pct"] == pytest.approx(5, abs=0.3)
    assert figures["f0_shift_pct"] == pytest.approx(1.0, abs=0.02)


def test_q_sweep_gives_f0_at_its_reference_code(tmp_path):
    q = [8 / (code + 1) for code in range(16)]
    f0 = [2000.0] * 16
    f0[7] = 1990.0
    f0[0] = 2010.0
    write_q_sweep(tmp_path, q, f0)
    code, figures, error = run_script(tmp_path, "qsweep", "qsweep_code_{code}.txt")
    assert code == 0, error
    assert single(figures)["f0_reference_hz"] == pytest.approx(1990, rel=2e-4)


def test_shift_over_three_codes(tmp_path):
    q = [8 / (code + 1) for code in range(16)]
    f0 = [2000.0] * 16
    f0[15] = 1980.0
    write_q_sweep(tmp_path, q, f0)
    arguments = [f"{code}=qsweep_code_{code}.txt" for code in (0, 7, 15)]
    code, figures, error = run_script(tmp_path, "shift", "7", *arguments)
    assert code == 0, error
    figures = single(figures)
    assert figures["f0_15_hz"] == pytest.approx(1980, rel=1e-4)
    assert figures["f0_shift_pct"] == pytest.approx(1.0, abs=0.02)


def test_shift_without_its_reference_fails(tmp_path):
    write_q_sweep(tmp_path, [8 / (code + 1) for code in range(16)], [2000.0] * 16)
    code, figures, error = run_script(tmp_path, "shift", "7", "0=qsweep_code_0.txt", "15=qsweep_code_15.txt")
    assert code != 0 and "error:" in error and not figures


def test_q_sweep_needs_every_code(tmp_path):
    write_q_sweep(tmp_path, [8 / (code + 1) for code in range(16)], [2000.0] * 16)
    (tmp_path / "qsweep_code_9.txt").unlink()
    code, figures, error = run_script(tmp_path, "qsweep", "qsweep_code_{code}.txt")
    assert code != 0 and not figures and "qsweep_code_9.txt" in error


# Loop gain

@pytest.mark.parametrize("name, p2", [("two_pole_loop.txt", 100e3), ("two_pole_slow.txt", 30e3)])
def test_two_pole_loop_gives_known_margin(loop, name, p2):
    dc_db, fc, pm = two_pole(p2)
    code, figures, error = run_script(loop, "loop", name)
    assert code == 0, error
    figures = single(figures)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert figures["fc_hz"] == pytest.approx(fc, rel=1e-3)
    assert figures["dc_loop_gain_db"] == pytest.approx(dc_db, abs=0.01)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")], ids=["worst_last", "worst_first"])
def test_loop_steps_report_the_smallest_margin(loop, order):
    files = {"fast": "fast=two_pole_loop.txt", "slow": "slow=two_pole_slow.txt"}
    code, figures, error = run_script(loop, "loop", *(files[label] for label in order))
    assert code == 0, error
    figures = single(figures)
    _, fc_slow, pm_slow = two_pole(30e3)
    _, _, pm_fast = two_pole(100e3)
    assert figures["pm_fast_deg"] == pytest.approx(pm_fast, abs=0.05)
    assert figures["pm_slow_deg"] == pytest.approx(pm_slow, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(pm_slow, abs=0.05)
    assert figures["fc_hz"] == pytest.approx(fc_slow, rel=1e-3)


def write_two_pole(path, gain, p2, p1=100.0):
    """Injections of the loop gain gain/((1 + s/p1)(1 + s/p2)): i_voltage = v_current = 0, v_voltage + i_current = 1/(1 + T)."""
    frequency = numpy.geomspace(1, 1e8, 321)
    loop_gain = gain / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))
    zero = numpy.zeros_like(loop_gain)
    write_table(path, {"frequency": frequency, "v_voltage": 1 / (1 + loop_gain), "i_voltage": zero,
                       "v_current": zero, "i_current": zero})


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")], ids=["lowest_gain_last", "lowest_gain_first"])
def test_loop_steps_report_the_smallest_dc_gain(tmp_path, order):
    # The step with 60 dB has the smaller margin, the step with 40 dB the smaller DC gain
    write_two_pole(tmp_path / "high.txt", 1000.0, 30e3)
    write_two_pole(tmp_path / "low.txt", 100.0, 100e3)
    code, figures, error = run_script(tmp_path, "loop", *(f"{label}={label}.txt" for label in order))
    assert code == 0, error
    figures = single(figures)
    dc_high, fc_high, pm_high = two_pole(30e3, gain=1000.0)
    dc_low, _, pm_low = two_pole(100e3, gain=100.0)
    assert pm_high < pm_low and dc_low < dc_high
    assert figures["dc_loop_gain_high_db"] == pytest.approx(dc_high, abs=0.01)
    assert figures["dc_loop_gain_low_db"] == pytest.approx(dc_low, abs=0.01)
    assert figures["dc_loop_gain_db"] == pytest.approx(dc_low, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(pm_high, abs=0.05)
    assert figures["fc_hz"] == pytest.approx(fc_high, rel=1e-3)


def test_flipped_loop_fails(loop):
    code, figures, error = run_script(loop, "loop", "two_pole_flipped.txt")
    assert code != 0 and not figures
    assert "positive" in error


def test_flipped_step_fails_the_whole_loop(loop):
    code, figures, error = run_script(loop, "loop", "fast=two_pole_loop.txt", "flipped=two_pole_flipped.txt")
    assert code != 0 and not figures


def test_loop_without_crossover_fails(tmp_path):
    frequency = numpy.geomspace(1, 1e8, 321)
    gain = 0.5 / (1 + 1j * frequency / 100)
    # Injections that give this loop gain: i_voltage = v_current = 0, v_voltage + i_current = 1/(1 + gain)
    total = 1 / (1 + gain)
    zero = numpy.zeros_like(gain)
    write_table(tmp_path / "low.txt", {"frequency": frequency, "v_voltage": total, "i_voltage": zero,
                                       "v_current": zero, "i_current": zero})
    assert measure.loop_gain(total, zero, zero, zero) == pytest.approx(gain)
    code, figures, error = run_script(tmp_path, "loop", "low.txt")
    assert code != 0 and not figures and "0 dB" in error


# DAC

@pytest.mark.parametrize("f_table, q_table, f0dac_inl, qdac_inl", [
    ("dac_table_f0_clean.txt", "dac_table_q_clean.txt", 0.0, 0.0),
    ("dac_table_f0_planted.txt", "dac_table_q_clean.txt", 1.0, 0.0),
    ("dac_table_f0_clean.txt", "dac_table_q_planted.txt", 0.0, 1.0),
])
def test_dac_tables_read_their_planted_error(f_table, q_table, f0dac_inl, qdac_inl):
    code, figures, error = run_script(CASES, "dac", f_table, q_table)
    assert code == 0, error
    figures = single(figures)
    assert figures["f0dac_inl_lsb"] == pytest.approx(f0dac_inl, abs=1e-5)
    assert figures["qdac_inl_lsb"] == pytest.approx(qdac_inl, abs=1e-5)
    assert figures["iu_na"] == pytest.approx(1.7, rel=1e-6)
    assert figures["ibf1_f0_ratio"] == pytest.approx(1, rel=1e-6)
    assert figures["ibuf_na"] == pytest.approx(25.9, rel=1e-6)
    assert figures["f0dac_idd_na"] == pytest.approx(129.3, rel=1e-6)
    assert figures["qdac_idd_na"] == pytest.approx(34.3, rel=1e-6)


def plant_error(folder, output, code, lsb):
    """The clean f0 table with one output's current at one code off by lsb of its own unit."""
    columns = measure.read_table(str(CASES / "dac_table_f0_clean.txt"))
    current = columns[output].copy()
    current[code] += lsb * current[measure.F_CODES - 1] / measure.F_CODES
    columns[output] = current
    path = folder / f"dac_table_f0_{output}_planted.txt"
    write_table(path, columns)
    return path


@pytest.mark.parametrize("output", ["ibf1", "ibf2", "ifq"])
def test_dac_inl_reads_an_error_in_each_output(tmp_path, output):
    planted = plant_error(tmp_path, output, 37, 0.75)
    code, figures, error = run_script(tmp_path, "dac", planted.name, str(CASES / "dac_table_q_clean.txt"))
    assert code == 0, error
    figures = single(figures)
    assert figures["f0dac_inl_lsb"] == pytest.approx(0.75, abs=1e-5)
    assert figures["qdac_inl_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert figures["iu_na"] == pytest.approx(1.7, rel=1e-6)


def test_dac_code_missing_fails(tmp_path):
    lines = (CASES / "dac_table_f0_clean.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:20] + lines[21:]) + "\n")
    code, figures, error = run_script(tmp_path, "dac", "short.txt", str(CASES / "dac_table_q_clean.txt"))
    assert code != 0 and not figures and "19" in error


def test_dac_unsolved_code_fails(tmp_path):
    lines = (CASES / "dac_table_q_clean.txt").read_text().splitlines()
    words = lines[5].split()
    words[2] = "-1.00000000e+00"
    lines[5] = " " + "  ".join(words)
    (tmp_path / "unsolved.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_script(tmp_path, "dac", str(CASES / "dac_table_f0_clean.txt"), "unsolved.txt")
    assert code != 0 and not figures and "iout" in error


def test_dac_tables_swapped_fail():
    code, figures, error = run_script(CASES, "dac", "dac_table_q_clean.txt", "dac_table_f0_clean.txt")
    assert code != 0 and not figures and "error:" in error


def test_unknown_kind_fails(tmp_path):
    code, figures, _ = run_script(tmp_path, "peak", "file.txt")
    assert code != 0 and not figures


def split_rows(source, folder, stem):
    """One table a code, as the continuation's code sweep writes them."""
    lines = source.read_text().splitlines()
    for code, row in enumerate(lines[1:]):
        (folder / f"{stem}{code}.txt").write_text(lines[0] + "\n" + row + "\n")


def test_dac_tables_of_one_row_a_code(tmp_path):
    split_rows(CASES / "dac_table_f0_planted.txt", tmp_path, "f_code")
    split_rows(CASES / "dac_table_q_clean.txt", tmp_path, "q_code")
    code, figures, error = run_script(tmp_path, "dac", "f_code{code}.txt", "q_code{code}.txt")
    assert code == 0, error
    figures = single(figures)
    assert figures["f0dac_inl_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert figures["qdac_inl_lsb"] == pytest.approx(0.0, abs=1e-5)


def test_dac_code_table_missing_fails(tmp_path):
    split_rows(CASES / "dac_table_f0_clean.txt", tmp_path, "f_code")
    split_rows(CASES / "dac_table_q_clean.txt", tmp_path, "q_code")
    (tmp_path / "f_code40.txt").unlink()
    code, figures, error = run_script(tmp_path, "dac", "f_code{code}.txt", "q_code{code}.txt")
    assert code != 0 and not figures and "f_code40.txt" in error
