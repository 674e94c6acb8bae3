#!/usr/bin/env python3
"""Settling time of VOUT from a supply ramp."""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import thd  # noqa: E402

BAND_V = 1e-3
STEADY_V = 0.1e-3
STEADY_S = 1e-3
FILES = {"q7": "settling_q7.txt", "q0": "settling_q0.txt"}


def settling_time(time, value):
    """Time after which VOUT stays within 1 mV of its final level, the level, and VOUT's swing about it.

    The swing is taken from the first time that VOUT reaches its final level.

    The final level is the mean of the last millisecond, which must itself lie within 0.1 mV of it,
    or the run ended before the channel settled.
    """
    if time[-1] - time[0] < 2 * STEADY_S:
        raise ValueError(f"the run lasts {time[-1] - time[0]:.4g} s, under {2 * STEADY_S:g} s")
    tail = time >= time[-1] - STEADY_S
    final = value[tail].mean()
    if numpy.max(numpy.abs(value[tail] - final)) > STEADY_V:
        raise ValueError(f"VOUT moves by more than {STEADY_V * 1e3:g} mV in the last {STEADY_S * 1e3:g} ms")
    outside = numpy.nonzero(numpy.abs(value - final) > BAND_V)[0]
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    crossed = numpy.nonzero(numpy.diff(numpy.sign(value - final)))[0]
    reached = crossed[0] + 1 if len(crossed) else len(value) - 1
    return settled, final, numpy.ptp(value[reached:])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for label, name in FILES.items():
        time, value = thd.read_waveform(os.path.join(folder, name))
        print(f"Read {len(time)} points of {name}", file=sys.stderr)
        settled, final, swing = settling_time(time, value)
        print(f"settle_{label}_ms = {settled * 1e3:.4g}")
        print(f"vout_{label}_v = {final:.5g}")
        print(f"swing_{label}_mvpp = {swing * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
