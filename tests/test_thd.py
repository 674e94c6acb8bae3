"""Tests of the distortion measurement."""

import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import thd  # noqa: E402

SCRIPT = pathlib.Path(__file__).parents[1] / "benches" / "thd.py"


def waveform(harmonics, duration=4e-3, step=1e-6, offset=0.35):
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
    value = value + numpy.where(time < 1e-3, 0.01 * numpy.sin(2 * numpy.pi * 6000 * time), 0)
    assert thd.thd_percent(time, value) < 1e-3


def test_too_short_fails():
    time, value = waveform({1: 15e-3}, duration=2e-3)
    with pytest.raises(ValueError):
        thd.thd_percent(time, value)


def test_missing_fundamental_fails():
    time, value = waveform({})
    with pytest.raises(ValueError):
        thd.thd_percent(time, value)


def test_settled_tone_passes():
    time, value = waveform({1: 15e-3, 3: 0.15e-3})
    change_pct, drift = thd.check_settled(time, value)
    assert change_pct < 0.01 and drift < 1e-6


@pytest.mark.parametrize("envelope, level", [(0.1, 0.0), (0.0, 2e-3)])
def test_ringing_or_drifting_tone_fails_the_settle_check(envelope, level):
    time, value = waveform({1: 15e-3})
    value = value + envelope * 15e-3 * numpy.exp(-time / 1.3e-3) * numpy.sin(2 * numpy.pi * 2001 * time)
    value = value + level * numpy.exp(-time / 1.3e-3) * 20
    with pytest.raises(ValueError, match="not settled"):
        thd.check_settled(time, value)


def test_settle_check_of_a_short_waveform_fails():
    time, value = waveform({1: 15e-3}, duration=1.5e-3)
    with pytest.raises(ValueError):
        thd.check_settled(time, value)


def write_wave(folder, time, value, reference=0.55):
    numpy.savetxt(folder / "thd_wave.txt", numpy.column_stack([time, value, numpy.full_like(time, reference)]))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    time, value = waveform({1: 15e-3, 3: 0.15e-3})
    write_wave(tmp_path, time, value)
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["thd_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["fundamental_mv"]) == pytest.approx(15.0, rel=1e-3)
    assert float(figures["vout_level_v"]) == pytest.approx(-0.2, abs=1e-6)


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
    write_wave(tmp_path, time, value)
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_script_fails_on_transient_cut_short(tmp_path):
    time, value = waveform({1: 15e-3}, duration=3.5e-3)
    write_wave(tmp_path, time, value)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "thd_pct" not in result.stdout


@pytest.mark.parametrize("harmonics, offset, reference", [
    ({1: 0.1e-3, 3: 1e-6}, 0.35, 0.55),
    ({1: 60e-3, 3: 0.6e-3}, 0.35, 0.55),
    ({1: 15e-3, 3: 0.15e-3}, 1.2, 0.6),
    ({1: 15e-3, 3: 0.15e-3}, 0.6, 0.6),
])
def test_script_fails_on_a_dead_channel(tmp_path, harmonics, offset, reference):
    time, value = waveform(harmonics, offset=offset)
    write_wave(tmp_path, time, value, reference)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "thd_pct" not in result.stdout


def test_script_fails_without_the_common_mode_column(tmp_path):
    time, value = waveform({1: 15e-3, 3: 0.15e-3})
    numpy.savetxt(tmp_path / "thd_wave.txt", numpy.column_stack([time, value]))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "thd_pct" not in result.stdout


def test_script_fails_on_a_tone_that_has_not_settled(tmp_path):
    time, value = waveform({1: 15e-3, 3: 0.15e-3})
    value = value + 5e-3 * numpy.exp(-time / 1.3e-3) * numpy.sin(2 * numpy.pi * 2001 * time)
    write_wave(tmp_path, time, value)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "not settled" in result.stderr and "thd_pct" not in result.stdout
