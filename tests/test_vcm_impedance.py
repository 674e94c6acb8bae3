"""Tests of the VCM source impedance bench and of the decks that set it."""

import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import continuation  # noqa: E402
import vcm_impedance  # noqa: E402

SCRIPT = ROOT / "benches" / "vcm_impedance.py"
SETTING = re.compile(r"^\s*\.param\s+vcm_ohms\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIXTURE_INCLUDE = re.compile(r"^\s*\.include\s+lib/fixture\.spice\s*$", re.IGNORECASE)


@pytest.mark.parametrize("kohm, name", [(10, "10kohm"), (1000, "1000kohm"), (0.5, "0p5kohm")])
def test_impedance_names(kohm, name):
    assert vcm_impedance.impedance_name(kohm) == name


@pytest.mark.parametrize("code, end", [(7, "4m"), (0, "10m")])
def test_distortion_case_runs_its_own_length_and_file(code, end):
    _, circuit, control = continuation.split_deck(vcm_impedance.DISTORTION_DECK)
    label, wave, lines, body = vcm_impedance.distortion_case(circuit, control, 300, code)
    assert label == f"distortion_300kohm_code_{code}" and wave == f"thd_wave_{label}.txt"
    assert [line.split()[2] for line in body if line.strip().startswith("tran ")] == [end]
    assert [line for line in body if line.strip().startswith("wrdata")] == [f"wrdata {wave} vout vcm"]
    values = vcm_impedance.parameters(300, code)
    settings = [SETTING.match(line).group(1) for line in continuation.with_parameters(lines, values)
                if SETTING.match(line)]
    assert settings and set(settings) == {"300k"}


@pytest.mark.parametrize("arguments", [[], ["response"], ["other", "10"], ["response", "ten"],
                                       ["distortion", "0"], ["response", "10", "10"]])
def test_script_fails_on_bad_arguments(arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode != 0 and " = " not in result.stdout


def test_script_fails_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "response", "10"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def deck_setting(path):
    """The value of vcm_ohms that a deck sets, which must follow the fixture's include to win."""
    lines = path.read_text().splitlines()
    includes = [number for number, line in enumerate(lines) if FIXTURE_INCLUDE.match(line)]
    settings = [(number, SETTING.match(line).group(1)) for number, line in enumerate(lines) if SETTING.match(line)]
    assert len(includes) == 1, f"{path.name}: includes the fixture {len(includes)} times"
    assert len(settings) == 1, f"{path.name}: sets vcm_ohms {len(settings)} times"
    assert settings[0][0] > includes[0], f"{path.name}: sets vcm_ohms before the fixture, whose default then wins"
    return settings[0][1].lower()


def test_channel_and_distortion_decks_set_one_impedance():
    channel = deck_setting(ROOT / "benches" / "channel.sp")
    distortion = deck_setting(ROOT / "benches" / "thd.sp")
    assert channel == distortion != "10k"


def fake_solver(monkeypatch, ohms_factor=1.0, ring=0.0):
    """A continuation.solve that writes a waveform of the case and prints the deck's VCM resistance."""
    def solve(title, header, netlist, circuit, control, folder, case, checks, start=None):
        label, values = case
        end_s = vcm_impedance.END_S[int(values["qcode"])]
        time = numpy.arange(0, end_s + 1e-7, 1e-6)
        amplitude = 15e-3 if values["qcode"] == "7" else 60e-3
        tone = amplitude * (numpy.sin(2 * numpy.pi * 2000 * time)
                            + ring * numpy.exp(-time / 1.3e-3) * numpy.sin(2 * numpy.pi * 2001 * time))
        vout = 0.4 + tone + amplitude * 5e-3 * numpy.sin(2 * numpy.pi * 6000 * time)
        numpy.savetxt(folder / f"thd_wave_{label}.txt", numpy.column_stack([time, vout, numpy.full_like(time, 0.6)]))
        kohm = float(values["vcm_ohms"].rstrip("k"))
        print(f"vcm_source_ohms = {kohm * 1e3 * ohms_factor:.6e}")
        return {"vout": 0.4}
    monkeypatch.setattr(continuation, "solve", solve)


def distortion_parts():
    title, circuit, control = continuation.split_deck(vcm_impedance.DISTORTION_DECK)
    return title, "", "", circuit, control


def test_distortion_measures_each_case(tmp_path, monkeypatch, capsys):
    fake_solver(monkeypatch)
    vcm_impedance.distortion([200], distortion_parts(), tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {f"{name}_200kohm_code_{code}_{unit}" for code in (0, 7)
                            for name, unit in (("thd", "pct"), ("gain", "db"), ("vcm_ripple", "mv"))}
    assert float(figures["thd_200kohm_code_7_pct"]) == pytest.approx(0.5, rel=1e-2)


@pytest.mark.parametrize("ohms_factor, ring, message", [(1.05, 0.0, "VCM source resistance"),
                                                         (1.0, 0.3, "not settled")])
def test_distortion_fails_on_a_wrong_resistance_or_a_ringing_tone(tmp_path, monkeypatch, capsys,
                                                                  ohms_factor, ring, message):
    fake_solver(monkeypatch, ohms_factor, ring)
    with pytest.raises(vcm_impedance.BenchError, match=message):
        vcm_impedance.distortion([200], distortion_parts(), tmp_path)
    assert "thd_" not in capsys.readouterr().out
