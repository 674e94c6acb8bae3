"""Tests of the settling measurement."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import settling  # noqa: E402

SCRIPT = pathlib.Path(__file__).parents[1] / "benches" / "settling.py"


def ringing(duration=18e-3, amplitude=0.2, tau=1.27e-3, level=0.41):
    time = numpy.arange(0, duration, 1e-6)
    value = level + amplitude * numpy.exp(-time / tau) * numpy.cos(2 * numpy.pi * 2000 * time)
    value[time < 0.2e-3] = 0.0
    return time, value


def test_decay_settles_where_its_envelope_enters_the_band():
    time, value = ringing()
    settled, final, swing = settling.settling_time(time, value)
    assert final == pytest.approx(0.41, abs=1e-6)
    assert 1.27e-3 * math.log(0.2 / 1e-3) - 0.5e-3 < settled <= 1.27e-3 * math.log(0.2 / 1e-3)
    reached = numpy.argmax(value >= final)
    assert swing == pytest.approx(numpy.ptp(value[reached:]), rel=1e-9)


def test_twice_the_time_constant_doubles_the_settling_time():
    short = settling.settling_time(*ringing(tau=1e-3))[0]
    long = settling.settling_time(*ringing(duration=30e-3, tau=2e-3))[0]
    assert long == pytest.approx(2 * short, rel=0.1)


def test_run_that_ends_unsettled_fails():
    time, value = ringing(duration=5e-3)
    with pytest.raises(ValueError):
        settling.settling_time(time, value)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_both_codes(tmp_path):
    for name, tau in [("settling_q7.txt", 0.16e-3), ("settling_q0.txt", 1.27e-3)]:
        numpy.savetxt(tmp_path / name, numpy.column_stack(ringing(tau=tau)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["settle_q7_ms"] < figures["settle_q0_ms"]
    assert figures["vout_q0_v"] == pytest.approx(0.41, abs=1e-6)


def test_script_fails_without_the_second_run(tmp_path):
    numpy.savetxt(tmp_path / "settling_q7.txt", numpy.column_stack(ringing(tau=0.16e-3)))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "settle_q0_ms" not in result.stdout
