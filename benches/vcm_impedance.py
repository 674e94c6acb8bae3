#!/usr/bin/env python3
"""The channel with VCM through a stepped source impedance.

usage: vcm_impedance.py response|distortion KOHM...

At the corner of $SIGNOFF_HEADER, on the netlists of $SIGNOFF_NETLIST, in $SIGNOFF_DIR, sets
the fixture's VCM source resistance (vcm_ohms) to each KOHM in turn and solves every
operating point by benches/continuation.py, each case from the last case's solution.
  response    the AC of benches/qsweep.sp at the 2 kHz code and Q codes 0, 7 and 15; prints
              f0_{R}_code_{Q}_hz, peak_gain_{R}_code_{Q}_db and q_{R}_code_{Q} at Q codes 0
              and 7, and f0_shift_{R}_pct, the spread of f0 over the three codes against
              code 7 (the Q sweep's row takes all sixteen codes).
  distortion  the distortion transient of benches/thd.sp, 30 mVpp at 2 kHz, at Q codes 0 and
              7, measured by benches/thd.py's functions over the last five periods once its
              alive and settle checks pass and the deck's vcm_source_ohms equals KOHM; prints
              thd_{R}_code_{Q}_pct, gain_{R}_code_{Q}_db of the fundamental from VIN to
              VOUT, and vcm_ripple_{R}_code_{Q}_mv, the fundamental's amplitude at the VCM pin.
R is the impedance in kohm followed by "kohm", for example f0_300kohm_code_0_hz.
Any failure exits 1.
"""

import contextlib
import io
import math
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import continuation  # noqa: E402
import measure  # noqa: E402
import thd  # noqa: E402
from model import BenchError  # noqa: E402
from thd_amplitude import NOMINAL_MVPP, distortion_parts, replaced_once  # noqa: E402

RESPONSE_DECK = BENCHES / "qsweep.sp"
DISTORTION_DECK = BENCHES / "thd.sp"
RESPONSE_CODES = [7, 0, 15]
REPORTED_CODES = [0, 7]
REFERENCE_CODE = 7
DISTORTION_CODES = [7, 0]
INPUT_AMPLITUDE_V = NOMINAL_MVPP / 2 * 1e-3

# Transient length a Q code
# From the operating point the tone's envelope rises with a time constant of 2Q/w0, 160 us at
# Q code 7 and 1.3 ms at Q code 0, so Q code 0 runs 10 ms: 5.9 time constants before its last
# five periods. The settle check fails where that is not enough.
END_S = {7: 4e-3, 0: 10e-3}

# Live channel at Q code 0: a peak gain near 8 at bp puts up to about 0.1 V of fundamental at VOUT
FUNDAMENTAL_BOUNDS_V = {7: thd.FUNDAMENTAL_BOUNDS_V, 0: (20e-3, 200e-3)}

TRANSIENT = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(\s.*)$", re.IGNORECASE)


def impedance_name(kohm):
    return f"{kohm:g}kohm".replace(".", "p")


def parameters(kohm, code):
    return {"qcode": str(code), "vcm_ohms": f"{kohm:g}k"}


def solve(deck_parts, label, values, folder, solutions):
    """One case by continuation, from the last case's solution where there is one; the deck's figures."""
    title, header, netlist, circuit, control = deck_parts
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        solutions.append(continuation.solve(title, header, netlist, circuit, control, folder, (label, values),
                                            continuation.CHANNEL_ALIVE, solutions[-1] if solutions else None))
    return {match.group(1): float(match.group(2))
            for match in map(continuation.FIGURE.match, printed.getvalue().splitlines()) if match}


def response(kohms, deck_parts, folder):
    """f0, peak gain and Q at each impedance and Q code, and the spread of f0 over the codes."""
    solutions = []
    for kohm in kohms:
        name = impedance_name(kohm)
        results = {}
        for code in RESPONSE_CODES:
            label = f"response_{name}_code_{code}"
            path = folder / f"qsweep_code_{label}"
            if path.exists():
                path.unlink()
            solve(deck_parts, label, parameters(kohm, code), folder, solutions)
            results[code] = measure.read_response(str(path))
        f0 = [result["f0_hz"] for result in results.values()]
        shift_pct = 100 * (max(f0) - min(f0)) / results[REFERENCE_CODE]["f0_hz"]
        print(f"{kohm:g} kohm: " + "; ".join(
            f"Q code {code} f0 {result['f0_hz']:.6g} Hz, Q {result['q']:.5g}, peak {result['peak_gain_db']:.4g} dB"
            for code, result in results.items()) + f"; f0 spread {shift_pct:.4g} %", file=sys.stderr)
        figures = []
        for code in REPORTED_CODES:
            result = results[code]
            figures += [(f"f0_{name}_code_{code}_hz", result["f0_hz"]),
                        (f"peak_gain_{name}_code_{code}_db", result["peak_gain_db"]),
                        (f"q_{name}_code_{code}", result["q"])]
        figures.append((f"f0_shift_{name}_pct", shift_pct))
        report(figures)


def distortion_case(circuit, control, kohm, code):
    """Label, waveform file, circuit and control lines of the distortion deck at one impedance and Q code."""
    label = f"distortion_{impedance_name(kohm)}_code_{code}"
    wave = f"thd_wave_{label}.txt"
    lines, body = distortion_parts(circuit, control, NOMINAL_MVPP, wave)
    body = replaced_once(body, TRANSIENT, lambda match: f"{match.group(1)}{END_S[code] * 1e3:g}m{match.group(3)}",
                         "transient analysis")
    return label, wave, lines, body


def distortion(kohms, deck_parts, folder):
    """THD, the fundamental's gain and VCM's ripple at each impedance and Q code."""
    title, header, netlist, circuit, control = deck_parts
    solutions = []
    for kohm in kohms:
        name = impedance_name(kohm)
        for code in DISTORTION_CODES:
            label, wave, lines, body = distortion_case(circuit, control, kohm, code)
            path = folder / wave
            if path.exists():
                path.unlink()
            printed = solve((title, header, netlist, lines, body), label, parameters(kohm, code), folder, solutions)
            end_s = END_S[code]

            # The deck's own figure of the resistance in its circuit
            ohms = printed.get("vcm_source_ohms")
            if ohms is None or not math.isclose(ohms, kohm * 1e3, rel_tol=1e-6):
                raise BenchError(f"{kohm:g} kohm, Q code {code}: the deck's VCM source resistance is {ohms} ohm")

            # Measure once alive and settled
            try:
                time, value, reference = thd.read_columns(path, 3)
                thd.check_complete(time, end_s)
                fundamental, _ = thd.check_alive(time, value, reference, bounds=FUNDAMENTAL_BOUNDS_V[code])
                change_pct, drift = thd.check_settled(time, value)
                percent = thd.thd_percent(time, value)
                ripple = thd.harmonic_amplitudes(time, reference, thd.FUNDAMENTAL_HZ, thd.PERIODS)[1]
            except (OSError, ValueError) as error:
                raise BenchError(f"{kohm:g} kohm, Q code {code}: {error}") from None
            gain_db = 20 * math.log10(fundamental / INPUT_AMPLITUDE_V)
            print(f"{kohm:g} kohm, Q code {code}: THD {percent:.4g} %, gain {gain_db:.4g} dB, VCM ripple"
                  f" {ripple * 1e3:.4g} mV; settled to {change_pct:.2g} % and {drift * 1e3:.2g} mV",
                  file=sys.stderr)
            report([(f"thd_{name}_code_{code}_pct", percent), (f"gain_{name}_code_{code}_db", gain_db),
                    (f"vcm_ripple_{name}_code_{code}_mv", ripple * 1e3)])


def report(figures):
    for key, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{key} came out as {value}")
    for key, value in figures:
        print(f"{key} = {value:.6g}", flush=True)


def main(arguments):
    kinds = {"response": (response, RESPONSE_DECK), "distortion": (distortion, DISTORTION_DECK)}
    if len(arguments) < 2 or arguments[0] not in kinds:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        try:
            kohms = [float(argument) for argument in arguments[1:]]
        except ValueError:
            raise BenchError(f"the impedances must be numbers of kohm, not {' '.join(arguments[1:])}") from None
        if any(not kohm > 0 for kohm in kohms) or len(set(map(impedance_name, kohms))) != len(kohms):
            raise BenchError("the impedances must be distinct and above zero")
        run, deck = kinds[arguments[0]]
        folder = Path(continuation.environment("SIGNOFF_DIR"))
        header = continuation.text_of(continuation.environment("SIGNOFF_HEADER"))
        netlist = continuation.text_of(continuation.environment("SIGNOFF_NETLIST"))
        title, circuit, control = continuation.split_deck(deck)
        run(kohms, (title, header, netlist, circuit, control), folder)
    except (BenchError, continuation.ContinuationError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
