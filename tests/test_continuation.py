"""Tests of the continuation script's case and solution parsing."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import continuation  # noqa: E402


def test_sweep_gives_one_case_a_value():
    cases = continuation.parse_sweep("fcode=0:3")
    assert cases == [(f"fcode{value}", {"fcode": str(value)}) for value in range(4)]


@pytest.mark.parametrize("text", ["fcode=3:0", "fcode=a:b", "fcode", "=0:3"])
def test_bad_sweep_fails(text):
    with pytest.raises(continuation.ContinuationError):
        continuation.parse_sweep(text)


def test_solution_between_markers_is_kept_apart():
    output = "\n".join(["f0_hz = 2000", f"{continuation.MARK} begin", "vout = 0.41", "xdut.bp = 0.6",
                        f"{continuation.MARK} end", "q = 1"])
    inside, outside = continuation.marked(output)
    assert continuation.voltages_of("\n".join(inside), "here") == {"vout": 0.41, "xdut.bp": 0.6}
    assert outside == ["f0_hz = 2000", "q = 1"]


def test_solution_with_an_error_fails():
    with pytest.raises(continuation.ContinuationError):
        continuation.voltages_of("error: dead operating point\nvout = 0.4", "here")
