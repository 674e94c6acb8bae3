#!/usr/bin/env python3
"""Total harmonic distortion of a steady-state waveform."""

import os
import sys

import numpy

FUNDAMENTAL_HZ = 2000.0
PERIODS = 5
HARMONICS = range(2, 10)
POINTS_PER_PERIOD = 256
END_S = 4e-3

# Live channel: 30 mVpp in gives 10 to 60 mVpp at VOUT, which sits 0.05 to 0.4 V below VCM
FUNDAMENTAL_BOUNDS_V = (5e-3, 30e-3)
LEVEL_BOUNDS_V = (-0.4, -0.05)


def read_columns(path, count):
    """Time and count - 1 value columns, as written by ngspice's wrdata with wr_singlescale."""
    rows = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if not words:
                continue
            if len(words) < count:
                raise ValueError(f"{path}:{number}: needs {count} columns, has {len(words)}")
            try:
                rows.append([float(word) for word in words[:count]])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = numpy.array(rows, dtype=float).reshape(-1, count)
    if len(data) < 2 or not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: no usable waveform")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return [data[:, k] for k in range(count)]


def read_waveform(path):
    """Time and value columns as written by ngspice's wrdata."""
    return read_columns(path, 2)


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


def check_alive(time, value, reference, fundamental_hz=FUNDAMENTAL_HZ, periods=PERIODS):
    """Fail on a dead channel: a fundamental or a DC level of VOUT against VCM out of bounds."""
    fundamental = harmonic_amplitudes(time, value, fundamental_hz, periods)[1]
    low, high = FUNDAMENTAL_BOUNDS_V
    if not low <= fundamental <= high:
        raise ValueError(f"the fundamental at VOUT is {fundamental * 1e3:.4g} mV, outside {low * 1e3:g} to {high * 1e3:g} mV")
    window = time >= time[-1] - periods / fundamental_hz
    level = float(numpy.mean(value[window] - reference[window]))
    low, high = LEVEL_BOUNDS_V
    if not low <= level <= high:
        raise ValueError(f"VOUT sits {level:.4g} V from VCM, outside {low:g} to {high:g} V")
    return fundamental, level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, value, reference = read_columns(os.path.join(folder, "thd_wave.txt"), 3)
    print(f"Read {len(time)} points over {time[-1] - time[0]:.4g} s", file=sys.stderr)
    check_complete(time)
    fundamental, level = check_alive(time, value, reference)
    print(f"fundamental_mv = {fundamental * 1e3:.5g}")
    print(f"vout_level_v = {level:.5g}")
    print(f"thd_pct = {thd_percent(time, value):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
