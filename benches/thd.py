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

# Settled: the fundamental and the level of the last two periods against the two before
SETTLE_PERIODS = 2
SETTLE_FUNDAMENTAL_PCT = 0.5
SETTLE_LEVEL_V = 0.5e-3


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


def check_alive(time, value, reference, fundamental_hz=FUNDAMENTAL_HZ, periods=PERIODS,
                bounds=FUNDAMENTAL_BOUNDS_V):
    """Fail on a dead channel: a fundamental or a DC level of VOUT against VCM out of bounds."""
    fundamental = harmonic_amplitudes(time, value, fundamental_hz, periods)[1]
    low, high = bounds
    if not low <= fundamental <= high:
        raise ValueError(f"the fundamental at VOUT is {fundamental * 1e3:.4g} mV, outside {low * 1e3:g} to {high * 1e3:g} mV")
    window = time >= time[-1] - periods / fundamental_hz
    level = float(numpy.mean(value[window] - reference[window]))
    low, high = LEVEL_BOUNDS_V
    if not low <= level <= high:
        raise ValueError(f"VOUT sits {level:.4g} V from VCM, outside {low:g} to {high:g} V")
    return fundamental, level


def check_settled(time, value, fundamental_hz=FUNDAMENTAL_HZ, periods=SETTLE_PERIODS):
    """Fail where the fundamental or the level of the last periods differs from the periods before.

    Returns the change of the fundamental in percent and of the level in volts.
    """
    span = periods / fundamental_hz
    earlier = time <= time[-1] - span * (1 - 1e-9)
    if time[-1] - time[0] < 2 * span * (1 - 1e-9) or numpy.count_nonzero(earlier) < 2:
        raise ValueError(f"the waveform lasts {time[-1] - time[0]:.4g} s, shorter than twice {periods} periods")
    windows = [(time[earlier], value[earlier]), (time, value)]
    fundamentals = [harmonic_amplitudes(t, v, fundamental_hz, periods)[1] for t, v in windows]
    levels = [float(numpy.mean(v[t >= t[-1] - span])) for t, v in windows]
    change_pct = 100 * abs(fundamentals[1] / fundamentals[0] - 1) if fundamentals[0] > 0 else numpy.inf
    drift = abs(levels[1] - levels[0])
    if not change_pct <= SETTLE_FUNDAMENTAL_PCT or not drift <= SETTLE_LEVEL_V:
        raise ValueError(f"not settled: over the last {periods} periods against the {periods} before, the"
                         f" fundamental moved {change_pct:.3g} % and the level {drift * 1e3:.3g} mV"
                         f" (at most {SETTLE_FUNDAMENTAL_PCT:g} % and {SETTLE_LEVEL_V * 1e3:g} mV)")
    return change_pct, drift


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, value, reference = read_columns(os.path.join(folder, "thd_wave.txt"), 3)
    print(f"Read {len(time)} points over {time[-1] - time[0]:.4g} s", file=sys.stderr)
    check_complete(time)
    fundamental, level = check_alive(time, value, reference)
    change_pct, drift = check_settled(time, value)
    print(f"Settled: the fundamental moved {change_pct:.3g} % and the level {drift * 1e3:.3g} mV"
          " over the last two periods", file=sys.stderr)
    print(f"fundamental_mv = {fundamental * 1e3:.5g}")
    print(f"vout_level_v = {level:.5g}")
    print(f"thd_pct = {thd_percent(time, value):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
