"""Tests of the mismatch record."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "doc"))
import mismatch  # noqa: E402


def write_samples(folder, values, extra=None):
    """A bp bench folder with one log a sample, as signoff sim leaves it."""
    for k, value in enumerate(values, start=1):
        run = folder / "spec" / "bp" / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"Read 601 points\nf0_hz = {value}\n" + (extra or ""))
    (folder / "spec" / "bp" / "tt").mkdir()


@pytest.mark.parametrize("probability, freedom, expected", [
    (0.025, 29, 16.047), (0.975, 29, 45.722), (0.025, 199, 161.826), (0.975, 199, 239.960), (0.95, 2, 5.991)])
def test_chi_square_quantiles_match_the_tables(probability, freedom, expected):
    assert mismatch.chi_square_quantile(probability, freedom) == pytest.approx(expected, abs=2e-3)


def test_interval_of_thirty_samples_brackets_the_estimate():
    low, high = mismatch.interval(3.26, 30)
    assert low == pytest.approx(2.596, abs=2e-3)
    assert high == pytest.approx(4.382, abs=2e-3)


def test_samples_are_read_in_order_and_counted(tmp_path):
    values = [2000 + k for k in range(1, 31)]
    write_samples(tmp_path, values)
    assert mismatch.read_samples(tmp_path, 30) == values
    mean, sigma, low, high = mismatch.statistics(values)
    assert mean == pytest.approx(2015.5)
    assert low < sigma < high


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [2000.0] * 29)
    with pytest.raises(mismatch.MismatchError, match="29 samples"):
        mismatch.read_samples(tmp_path, 30)


def test_a_second_figure_in_a_log_fails(tmp_path):
    write_samples(tmp_path, [2000.0] * 3, extra="f0_hz = 1990\n")
    with pytest.raises(mismatch.MismatchError, match="2 f0_hz lines"):
        mismatch.read_samples(tmp_path, 3)


def test_an_unparsed_figure_fails(tmp_path):
    write_samples(tmp_path, ["nan", 2000.0, 2001.0])
    with pytest.raises(mismatch.MismatchError, match="not a positive number"):
        mismatch.read_samples(tmp_path, 3)


def test_sigma_is_the_sample_estimate():
    mean, sigma, _, _ = mismatch.statistics([1990.0, 2000.0, 2010.0])
    assert mean == pytest.approx(2000.0)
    assert sigma == pytest.approx(0.5)
