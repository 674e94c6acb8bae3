"""Tests of the results tables."""

import json
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "doc"))
import results  # noqa: E402

ROWS = {"alpiq": {"noise": {"name": "noise", "max": 80, "unit": "uVrms"},
                  "f0_high": {"name": "f0_high", "min": 8000, "unit": "Hz"},
                  "psrr": {"name": "psrr", "min": 40, "unit": "dB", "stretch": True}}}


def write_run(folder, values, figures):
    """A signoff run folder of one configuration, with its rows' values and benches' logs."""
    spec = folder / "alpiq" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},x,schematic" for row, found in values.items() for where, value in found.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "alpiq" / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    for (bench, corner), printed in figures.items():
        run = spec / bench / corner
        run.mkdir(parents=True)
        (run / "run.log.cmd").write_text("ngspice\n")
        (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
        os.utime(run / "run.log.cmd", (1000, 1000))
        os.utime(run / "run.log", (1090, 1090))


@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_worst_is_nearest_the_bound_in_either_order(order):
    noise = {"tt": 70.0, "ff_hot": 76.9}
    high = {"tt": 12738.0, "ff_hot": 10130.0}
    assert results.worst(ROWS["alpiq"]["noise"], {where: noise[where] for where in order}) == ("ff_hot", 76.9)
    assert results.worst(ROWS["alpiq"]["f0_high"], {where: high[where] for where in order}) == ("ff_hot", 10130.0)


def test_status_names_the_missed_corners():
    spec = ROWS["alpiq"]["psrr"]
    assert results.status_text(spec, {corner: 50.0 for corner in results.CORNERS}) == "met at all five corners"
    status = results.status_text(spec, {"tt": 56.4, "ss_hot": 36.6})
    assert "missed at ss_hot" in status and "stretch" in status and "tt" not in status


def test_numbers_keep_their_digits():
    assert results.number(2001.63, 5) == "2001.6"
    assert results.number(0.0549, 2) == "0.055"
    assert results.number(-1.2725, 3) == "-1.27"


def test_characteristic_takes_least_and_greatest_with_corners(tmp_path, monkeypatch):
    write_run(tmp_path, {}, {("noise", "tt"): {"vn_uvrms": 70.0}, ("noise", "ff_hot"): {"vn_uvrms": 76.9},
                             ("noise", "ss_cold"): {"vn_uvrms": 63.7}})
    monkeypatch.setattr(results, "CHARACTERISTICS", [
        ("Output noise", "100 Hz to 20 kHz", "alpiq", "noise", "vn_uvrms", "uVrms", 3, "at most 80 uVrms", "x")])
    monkeypatch.setattr(results, "STATISTICS", [])
    lines = results.datasheet_table(tmp_path, ROWS, {"alpiq": {}})
    assert lines[-1] == ("| Output noise | 100 Hz to 20 kHz | 63.7 uVrms (ss_cold) | 70.0 uVrms | 76.9 uVrms (ff_hot) | "
                         "at most 80 uVrms | x |")


def test_missing_figure_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {}, {("noise", "tt"): {"other": 1.0}})
    monkeypatch.setattr(results, "CHARACTERISTICS", [
        ("Output noise", "", "alpiq", "noise", "vn_uvrms", "uVrms", 3, "", "x")])
    with pytest.raises(results.ResultsError, match="vn_uvrms"):
        results.datasheet_table(tmp_path, ROWS, {"alpiq": {}})


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path, {"noise": {"tt": 70.0}}, {})
    path = tmp_path / "alpiq" / "spec" / "values.csv"
    path.write_text(path.read_text() + "noise,ff_hot,seventy,uVrms,schematic\n")
    with pytest.raises(results.ResultsError, match="not a row"):
        results.read_values(tmp_path, "alpiq")


def test_run_times_add_samples_into_their_corner(tmp_path):
    write_run(tmp_path, {}, {("qsweep", "tt"): {"q_top": 8.2}, ("qsweep", "tt_sample_1"): {"q_top": 8.1},
                             ("qsweep", "ss_cold"): {"q_top": 8.0}})
    post = tmp_path / "alpiq" / "spec" / "qsweep" / "ss_cold" / "post.log"
    post.with_suffix(".log.cmd").write_text("python3\n")
    post.write_text("done\n")
    os.utime(post.with_suffix(".log.cmd"), (2000, 2000))
    os.utime(post, (2030, 2030))
    times = results.run_times(tmp_path)
    assert times[("alpiq", "qsweep")] == {"tt": 90.0, "tt_sample_1": 90.0, "ss_cold": 120.0}
    table = results.times_table(tmp_path)
    assert table[2] == "| alpiq | qsweep | 1.5 (+1.5) |  |  | 2.0 |  | 5.0 |"


def test_markers_must_stand_once(tmp_path):
    text = "head\n<!-- results: written by doc/results.py -->\nold\n<!-- results: end -->\ntail\n"
    assert results.replace_between(text, "README", "results", ["new"]) == text.replace("old", "new")
    with pytest.raises(results.ResultsError):
        results.replace_between("no markers\n", "README", "results", ["new"])


def test_pending_figure_comes_from_the_run(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("psrr_stretch   stretch row psrr, which gates nothing: 1 dB at tt against 40; the buffer\n"
                       "alpiq:spec:other   reason kept as it is\n")
    monkeypatch.setattr(results, "PENDING", pending)
    monkeypatch.setattr(results, "PENDING_ROWS", [("psrr_stretch", "alpiq", "psrr", "extracted core")])
    lines = results.pending_lines(ROWS, {"alpiq": {"psrr": {"tt": 56.4, "ss_hot": 36.6, "ss_cold": 39.7}}})
    assert lines[0].split(maxsplit=1)[1] == ("stretch row psrr, which gates nothing: 36.6 dB at ss_hot against 40 dB "
                                             "(extracted core); the buffer")
    assert lines[1] == "alpiq:spec:other   reason kept as it is"
