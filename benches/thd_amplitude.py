#!/usr/bin/env python3
"""Input amplitude at 1 % THD and the dynamic range.

usage: thd_amplitude.py [--low MVPP] [--high MVPP] [--steps N]

Runs the distortion transient of benches/thd.sp, from an operating point found by
benches/continuation.py, at 30 mVpp and at input
amplitudes between LOW and HIGH (default 20 to 80 mVpp): first one end of the
bracket around 1 % THD, then N steps (default 2) of interpolation in log THD
against log amplitude, always keeping a bracket. The crossing is interpolated
in the same way between the closest bracketing amplitudes. The output noise
comes from benches/noise.sp, run through benches/continuation.py in the same
folder. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in
$SIGNOFF_DIR. Prints thd_30mvpp_pct, thd_limit_mvpp, out_rms_mv_at_limit,
noise_uvrms and dr_db; any failure exits 1.
"""

import argparse
import math
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import continuation  # noqa: E402
import thd  # noqa: E402
from model import BenchError, noise_uvrms  # noqa: E402

THD_DECK = BENCHES / "thd.sp"
NOMINAL_MVPP = 30.0
LIMIT_PCT = 1.0

# The input source of the distortion deck: 15 mV peak at 2 kHz
SOURCE = re.compile(r"^(\s*Vin\s+\S+\s+\S+\s+sin\(\s*0\s+)(\S+)(\s+2k\s*\))\s*$", re.IGNORECASE)
WAVE = re.compile(r"^(\s*wrdata\s+)thd_wave\.txt(\s+.*)$", re.IGNORECASE)

# Live channel: VOUT sits 0.05 to 0.4 V below VCM, as in the continuation's check
VOUT_BELOW_VCM = (0.05, 0.4)


def label_of(mvpp):
    return f"{mvpp:.4f}".replace(".", "p")


def replaced_once(lines, pattern, replacement, what):
    """Lines with the one line that matches pattern rewritten by replacement(match)."""
    found = [number for number, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise BenchError(f"{THD_DECK}: expected one {what}, found {len(found)}")
    lines = list(lines)
    lines[found[0]] = replacement(pattern.match(lines[found[0]]))
    return lines


def distortion_parts(circuit, control, mvpp, wave):
    """Circuit and control lines of the distortion deck at one input amplitude, writing its own waveform file."""
    lines = replaced_once(circuit, SOURCE, lambda match: f"{match.group(1)}{mvpp / 2:.6g}m{match.group(3)}",
                          "sine input source")
    body = replaced_once(control, WAVE, lambda match: f"{match.group(1)}{wave}{match.group(2)}",
                         "wrdata of thd_wave.txt")
    return lines, body


def measure(mvpp, parts, folder, vdd, solutions):
    """THD in percent and output fundamental in mVrms at one input amplitude.

    The operating point comes by continuation, each amplitude from the last one's solution.
    """
    title, header, netlist, circuit, control = parts
    label = label_of(mvpp)
    wave = f"thd_wave_{label}.txt"
    path = folder / wave
    if path.exists():
        path.unlink()
    lines, body = distortion_parts(circuit, control, mvpp, wave)
    solutions.append(continuation.solve(title, header, netlist, lines, body, folder, (f"thd_{label}", {}),
                                        continuation.CHANNEL_ALIVE, solutions[-1] if solutions else None))

    # Measure the steady state
    try:
        time, value = thd.read_waveform(path)
        thd.check_complete(time)
        amplitudes = thd.harmonic_amplitudes(time, value, thd.FUNDAMENTAL_HZ, thd.PERIODS)
        percent = thd.thd_percent(time, value)
    except (OSError, ValueError) as error:
        raise BenchError(f"{mvpp:.4g} mVpp: {error}") from None
    span = thd.PERIODS / thd.FUNDAMENTAL_HZ
    kept = value[time >= time[-1] - span]
    below = vdd / 2 - kept.mean()
    if not VOUT_BELOW_VCM[0] <= below <= VOUT_BELOW_VCM[1]:
        raise BenchError(f"{mvpp:.4g} mVpp: dead channel, VOUT mean {below:.4f} V below VCM")
    out_mvrms = amplitudes[1] / math.sqrt(2) * 1e3
    if not (math.isfinite(percent) and percent > 0 and out_mvrms > 0):
        raise BenchError(f"{mvpp:.4g} mVpp: no THD or no output")
    print(f"{mvpp:8.3f} mVpp in: THD {percent:.4f} %, {out_mvrms:.4f} mVrms out", file=sys.stderr)
    return percent, out_mvrms


def log_between(x, low, high):
    """Share of the way from low to high of x, in logarithms."""
    return (math.log(x) - math.log(low)) / (math.log(high) - math.log(low))


def crossing(below, above):
    """Amplitude where THD reaches the limit, in log THD against log amplitude."""
    (a_low, thd_low, _), (a_high, thd_high, _) = below, above
    share = log_between(LIMIT_PCT, thd_low, thd_high)
    return math.exp(math.log(a_low) + share * (math.log(a_high) - math.log(a_low)))


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--low", type=float, default=20.0, help="lowest input, mVpp")
    parser.add_argument("--high", type=float, default=80.0, help="highest input, mVpp")
    parser.add_argument("--steps", type=int, default=2, help="interpolation steps inside the bracket")
    options = parser.parse_args(arguments)
    try:
        if not 0 < options.low < options.high or options.steps < 0:
            raise BenchError("need 0 < LOW < HIGH and STEPS >= 0")
        folder = Path(continuation.environment("SIGNOFF_DIR"))
        header = continuation.text_of(continuation.environment("SIGNOFF_HEADER"))
        netlist = continuation.text_of(continuation.environment("SIGNOFF_NETLIST"))
        vdd = float(continuation.environment("SIGNOFF_VDD"))
        title, circuit, control = continuation.split_deck(THD_DECK)
        parts = (title, header, netlist, circuit, control)
        solutions = []

        # Measure the nominal input
        points = {}
        for mvpp in [NOMINAL_MVPP]:
            points[mvpp] = (mvpp, *measure(mvpp, parts, folder, vdd, solutions))
        nominal_pct = points[NOMINAL_MVPP][1]

        # Bracket the limit
        ends = [options.low, options.high]
        if options.low < NOMINAL_MVPP < options.high:
            ends = [options.high] if nominal_pct < LIMIT_PCT else [options.low]
        for mvpp in [end for end in ends if end not in points]:
            points[mvpp] = (mvpp, *measure(mvpp, parts, folder, vdd, solutions))
        inside = [point for point in points.values() if options.low <= point[0] <= options.high]
        below = max((point for point in inside if point[1] < LIMIT_PCT), default=None)
        above = min((point for point in inside if point[1] >= LIMIT_PCT), default=None)
        if below is None or above is None or below[0] > above[0]:
            found = ", ".join(f"{a:.4g} mVpp: {t:.4g} %" for a, t, _ in sorted(points.values()))
            raise BenchError(f"1 % THD is not bracketed between {options.low:g} and {options.high:g} mVpp ({found})")

        # Narrow the bracket
        for _ in range(options.steps):
            mvpp = crossing(below, above)
            point = (mvpp, *measure(mvpp, parts, folder, vdd, solutions))
            if point[1] < LIMIT_PCT:
                below = max(below, point)
            else:
                above = min(above, point)
            if not below[0] < above[0]:
                raise BenchError(f"THD does not rise with the input near {mvpp:.4g} mVpp")

        # Interpolate the limit and the output there
        limit_mvpp = crossing(below, above)
        share = log_between(limit_mvpp, below[0], above[0])
        out_mvrms = math.exp(math.log(below[2]) + share * (math.log(above[2]) - math.log(below[2])))
        print(f"thd_30mvpp_pct = {nominal_pct:.5g}")
        print(f"thd_limit_mvpp = {limit_mvpp:.5g}")
        print(f"out_rms_mv_at_limit = {out_mvrms:.5g}", flush=True)

        # Measure the noise
        noise = noise_uvrms(folder)
        dr_db = 20 * math.log10(out_mvrms * 1e3 / noise)
    except (BenchError, continuation.ContinuationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_uvrms = {noise:.5g}")
    print(f"dr_db = {dr_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
