"""Tests of the distortion measurement."""

import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import thd  # noqa: E402

SCRIPT = pathlib.Path(__file__).parents[1] / "benches" / "thd.py"


def waveform(harmonics, duration=9e-3, step=1e-6, offset=0.35):
    time = numpy.arange(0, duration, step)
    value = offset + sum(amplitude * numpy.sin(2 * numpy.pi * 2000 * k * time + 0.3 * k)
                         for k, amplitude in harmonics.items())
    return time, value


def test_known_third_harmonic():
    time, value = waveform({1: 15e-3, 3: 0.15e-3})
    assert thd.thd_percent(time, value) == pytest.approx(1.0, rel=1e-3)


def test_second_and_third_add_in_power():
    time, value = waveform({1: 10e-3, 2: 0.3e-3, 3: 0.4e-3})
    assert thd.thd_percent(time, value) == pytest.approx(5.0, rel=1e-3)


def test_factor_of_two_in_harmonic_shows():
    time, value = waveform({1: 15e-3, 3: 0.3e-3})
    assert thd.thd_percent(time, value) == pytest.approx(2.0, rel=1e-3)


def test_pure_tone_reads_near_zero():
    time, value = waveform({1: 15e-3})
    assert thd.thd_percent(time, value) < 1e-3


def test_uneven_time_steps():
    time, value = waveform({1: 15e-3, 5: 0.15e-3})
    keep = numpy.sort(numpy.random.default_rng(7).choice(len(time), len(time) // 3, replace=False))
    keep = numpy.unique(numpy.concatenate([[0], keep, [len(time) - 1]]))
    assert thd.thd_percent(time[keep], value[keep]) == pytest.approx(1.0, rel=2e-2)


def test_only_last_periods_count():
    time, value = waveform({1: 15e-3})
    value = value + numpy.where(time < 3e-3, 0.01 * numpy.sin(2 * numpy.pi * 6000 * time), 0)
    assert thd.thd_percent(time, value) < 1e-3


def test_too_short_fails():
    time, value = waveform({1: 15e-3}, duration=3e-3)
    with pytest.raises(ValueError):
        thd.thd_percent(time, value)


def test_missing_fundamental_fails():
    time, value = waveform({})
    with pytest.raises(ValueError):
        thd.thd_percent(time, value)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    time, value = waveform({1: 15e-3, 3: 0.15e-3})
    numpy.savetxt(tmp_path / "thd_wave.txt", numpy.column_stack([time, value]))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(1.0, rel=1e-3)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "thd_pct" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("0 0.3\n1e-6 nonsense\n")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "thd_pct" not in result.stdout


def test_script_fails_on_time_that_runs_back(tmp_path):
    time, value = waveform({1: 15e-3})
    time[100], time[101] = time[101], time[100]
    numpy.savetxt(tmp_path / "thd_wave.txt", numpy.column_stack([time, value]))
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_script_fails_on_transient_cut_short(tmp_path):
    time, value = waveform({1: 15e-3}, duration=8.5e-3)
    numpy.savetxt(tmp_path / "thd_wave.txt", numpy.column_stack([time, value]))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "thd_pct" not in result.stdout
