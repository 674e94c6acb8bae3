"""Tests of the noise share measurement."""

import math
import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import noise_shares  # noqa: E402

SCRIPT = pathlib.Path(__file__).parents[1] / "benches" / "noise_shares.py"

FOLD = "n.xdut.xvdta2.xfirst.xfold_p_plus.nsg13_lv_pmos"
BUFFER = "n.xdut.xbuffer.xinput.nsg13_lv_nmos"
DAC_BUFFER = "n.xdut.xf0dac.xbufn3.nsg13_lv_nmos"
REFERENCE = "n.xdut.xvdta1.xref_7.xm1.nsg13_lv_nmos"
PAIR = "n.xdut.xvdta1.xpair_n_plus_a.nsg13_lv_nmos"


def raw_text(entries, total=None):
    """An ngspice ASCII raw file of one point, with the total from the entries."""
    if total is None:
        total = math.sqrt(sum(value ** 2 for _, value in entries))
    pairs = [("onoise_total", total)] + [("onoise_total_" + name, value) for name, value in entries]
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(pairs)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(pairs)]
    lines.append("Values:")
    lines.append(f" 0\t{pairs[0][1]:.9e}")
    lines += [f"\t{value:.9e}" for _, value in pairs[1:]]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "noise_summary.raw"
    path.write_text(text)
    return path


def test_known_shares(tmp_path):
    entries = [(FOLD + "_idid", 3e-6), (BUFFER + "_flicker", 4e-6), (PAIR + "_idid", 0.0)]
    total, percent = noise_shares.shares(noise_shares.read_ascii_raw(write(tmp_path, raw_text(entries))))
    assert total == pytest.approx(5e-6)
    assert percent["fold"] == pytest.approx(36.0)
    assert percent["buffer"] == pytest.approx(64.0)
    assert percent["reference"] == pytest.approx(0.0)


def test_groups_follow_the_values_not_the_order(tmp_path):
    entries = [(BUFFER + "_idid", 1e-6), (FOLD + "_idid", 2e-6), (REFERENCE + "_flicker", 2e-6)]
    _, percent = noise_shares.shares(noise_shares.read_ascii_raw(write(tmp_path, raw_text(entries))))
    assert percent["fold"] == pytest.approx(400 / 9)
    assert percent["reference"] == pytest.approx(400 / 9)
    assert percent["buffer"] == pytest.approx(100 / 9)
    entries.reverse()
    _, again = noise_shares.shares(noise_shares.read_ascii_raw(write(tmp_path, raw_text(entries))))
    assert again == pytest.approx(percent)


def test_sources_add_in_power_and_device_totals_are_skipped(tmp_path):
    entries = [(FOLD + "_idid", 3e-6), (FOLD + "_flicker", 4e-6), (DAC_BUFFER + "_idid", 5e-6)]
    text = raw_text(entries)
    text = text.replace("Values:", f"\t99\tv(onoise_total_{FOLD})\tvoltage\nValues:") + "\t9.9e-5\n"
    _, percent = noise_shares.shares(noise_shares.read_ascii_raw(write(tmp_path, text)))
    assert percent["fold"] == pytest.approx(50.0)
    assert percent["buffer"] == pytest.approx(50.0)


def test_kit_resistor_sources_count_and_its_device_total_is_skipped(tmp_path):
    resistor = "n.xdut.xbuffer.xsource_r.nr1"
    entries = [(FOLD + "_idid", 3e-6), (resistor + "_body thermal noise", 3e-6), (resistor + "_body 1/f noise", 2e-6),
               (resistor + "_end 1 resistance thermal noise", 2e-6)]
    text = raw_text(entries)
    text = text.replace("Values:", f"\t99\tv(onoise_total_{resistor})\tvoltage\nValues:") + "\t9.9e-5\n"
    pairs = noise_shares.read_ascii_raw(write(tmp_path, text))
    assert ("onoise_total_" + resistor + "_body 1/f noise") in [name.removeprefix("v(").removesuffix(")")
                                                                  for name, _ in pairs]
    total, percent = noise_shares.shares(pairs)
    assert total == pytest.approx(math.sqrt(26) * 1e-6)
    assert percent["buffer"] == pytest.approx(1700 / 26)
    assert percent["fold"] == pytest.approx(900 / 26)


def test_total_that_disagrees_fails(tmp_path):
    entries = [(FOLD + "_idid", 3e-6), (BUFFER + "_idid", 4e-6)]
    pairs = noise_shares.read_ascii_raw(write(tmp_path, raw_text(entries, total=10e-6)))
    with pytest.raises(ValueError, match="add up"):
        noise_shares.shares(pairs)


def test_missing_total_fails(tmp_path):
    text = raw_text([(FOLD + "_idid", 3e-6)]).replace("v(onoise_total)", "v(onoise_other)")
    with pytest.raises(ValueError, match="no onoise_total"):
        noise_shares.shares(noise_shares.read_ascii_raw(write(tmp_path, text)))


def test_garbled_value_fails(tmp_path):
    text = raw_text([(FOLD + "_idid", 3e-6)]).replace("3.000000000e-06", "3.0e-06x")
    with pytest.raises(ValueError, match="garbled"):
        noise_shares.read_ascii_raw(write(tmp_path, text))


def test_truncated_file_fails(tmp_path):
    text = raw_text([(FOLD + "_idid", 3e-6), (BUFFER + "_idid", 4e-6)])
    with pytest.raises(ValueError, match="values"):
        noise_shares.read_ascii_raw(write(tmp_path, text.rsplit("\n", 2)[0] + "\n"))


def test_script_prints_figures_and_fails_without_file(tmp_path):
    write(tmp_path, raw_text([(FOLD + "_idid", 3e-6), (BUFFER + "_idid", 4e-6)]))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "fold_share_pct = 36" in result.stdout
    assert "buffer_share_pct = 64" in result.stdout
    assert "reference_share_pct" not in result.stdout
    (tmp_path / "noise_summary.raw").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "_share_pct" not in result.stdout
