#!/usr/bin/env python3
"""Total harmonic distortion of a steady-state waveform."""

import os
import sys

import numpy

FUNDAMENTAL_HZ = 2000.0
PERIODS = 10
HARMONICS = range(2, 10)
POINTS_PER_PERIOD = 256
END_S = 9e-3


def read_waveform(path):
    """Time and value columns as written by ngspice's wrdata."""
    rows = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words[:2]])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number pair: {line.strip()!r}") from None
            if len(words) < 2:
                raise ValueError(f"{path}:{number}: needs a time and a value")
    data = numpy.array(rows, dtype=float).reshape(-1, 2)
    if len(data) < 2 or not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: no usable waveform")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def harmonic_amplitudes(time, value, fundamental_hz, periods):
    """Amplitudes of the harmonics over the last whole periods, from 1 up."""
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"the waveform lasts {time[-1] - time[0]:.4g} s, shorter than {periods} periods")
    count = periods * POINTS_PER_PERIOD
    grid = time[-1] - span + numpy.arange(count) * span / count
    samples = numpy.interp(grid, time, value)
    spectrum = numpy.abs(numpy.fft.rfft(samples)) * 2 / count
    return {k: spectrum[k * periods] for k in range(1, POINTS_PER_PERIOD // 2)}


def check_complete(time, end_s=END_S):
    """Fail on a transient that stopped before its end time."""
    if time[-1] < end_s - 0.01 / FUNDAMENTAL_HZ:
        raise ValueError(f"the transient stopped at {time[-1]:.4g} s, before {end_s:.4g} s")


def thd_percent(time, value, fundamental_hz=FUNDAMENTAL_HZ, periods=PERIODS):
    amplitudes = harmonic_amplitudes(time, value, fundamental_hz, periods)
    if amplitudes[1] <= 0:
        raise ValueError("the fundamental is missing")
    return 100 * numpy.sqrt(sum(amplitudes[k] ** 2 for k in HARMONICS)) / amplitudes[1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, value = read_waveform(os.path.join(folder, "thd_wave.txt"))
    print(f"Read {len(time)} points over {time[-1] - time[0]:.4g} s", file=sys.stderr)
    check_complete(time)
    print(f"thd_pct = {thd_percent(time, value):.5g}")


if __name__ == "__main__":
    main()
