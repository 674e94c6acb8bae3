#!/usr/bin/env python3
"""Band-pass, loop and DAC figures."""

import math
import os
import sys

import numpy

HALF_POWER_DB = 10 * math.log10(2)
Q_CODES = 16
F_CODES = 64
Q_REFERENCE_CODE = 7
F_REFERENCE_CODE = 9
LOOP_COLUMNS = ["v_voltage", "i_voltage", "v_current", "i_current"]
F_COLUMNS = ["ibf1", "ibf2", "ifq", "ibuf", "f0dac_idd"]
Q_COLUMNS = ["iin", "iout", "qdac_idd"]

USAGE = """usage: measure.py KIND FILE...
  bandpass [LABEL=]FILE...   f0, Q, peak and -3 dB points of each band-pass response
  qsweep FILE...             the sixteen Q codes' responses in code order, or one name holding {code}
  shift REFERENCE LABEL=FILE...
                             f0 of each response and f0_shift_pct, their spread against REFERENCE's f0
  loop [LABEL=]FILE...       pm_deg and fc_hz of the file with the smallest margin, and
                             dc_loop_gain_db, the smallest DC loop gain of all files, from
                             the double injection
  dac F_TABLE Q_TABLE        INL of the f0 DAC and of the Q DAC; a name holding {code} reads
                             one table a code
Files are wrdata tables written with wr_singlescale and wr_vecnames. Relative names are
read in $SIGNOFF_DIR when it is set, else in the current folder."""


class MeasureError(ValueError):
    pass


def locate(path):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)


def read_table(path, points=2):
    """Every column of a wrdata table by name, the scale first.

    A complex vector fills two neighbouring columns under one name, real part first.
    """
    try:
        with open(path) as file:
            lines = [line.split() for line in file]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = [words for words in lines if words]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [word.lower() for word in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns under {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    if len(rows) < points:
        raise MeasureError(f"{path}: {len(rows)} points, fewer than {points}")
    data = numpy.array(rows, dtype=float)

    # Join the real and imaginary columns of a complex vector
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name!r} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        if not numpy.all(numpy.isfinite(columns[name])):
            raise MeasureError(f"{path}: column {name!r} holds NaN or infinity")
    print(f"Read {len(rows)} points of {', '.join(columns)} from {path}", file=sys.stderr)
    return columns


def pick(columns, names, path):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} among {', '.join(columns)}")
    return [columns[name] for name in names]


def check_frequency(frequency):
    if numpy.iscomplexobj(frequency) or numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the frequency does not rise from above zero")


def crossing(frequency, value, level, first, step):
    """Frequency where value falls through level, searching from index first by step, in log frequency."""
    index = first
    while 0 <= index + step < len(value):
        if value[index + step] < level:
            fraction = (value[index] - level) / (value[index] - value[index + step])
            log_near, log_far = math.log10(frequency[index]), math.log10(frequency[index + step])
            return 10 ** (log_near + fraction * (log_far - log_near))
        index += step
    return None


def peak(frequency, gain_db):
    """Index of the highest sample and the peak in dB, from a parabola in log frequency.

    The parabola runs through the inverse power gain of the highest sample and its
    neighbours, which near the peak of a second-order band-pass is close to a parabola.
    """
    top = int(numpy.argmax(gain_db))
    if top == 0 or top == len(gain_db) - 1:
        raise MeasureError(f"the peak lies at the sweep's end, {frequency[top]:.4g} Hz")
    x = numpy.log10(frequency[top - 1:top + 2])
    inverse_power = 10 ** (-gain_db[top - 1:top + 2] / 10)
    curve = numpy.polyfit(x - x[1], inverse_power, 2)
    if curve[0] <= 0:
        return top, float(gain_db[top])
    lowest = numpy.polyval(curve, -curve[1] / (2 * curve[0]))
    if lowest <= 0:
        return top, float(gain_db[top])
    return top, float(max(gain_db[top], -10 * math.log10(lowest)))


def bandpass(frequency, gain_db):
    """Peak, -3 dB points, f0 = sqrt(fl fh) and Q = f0/(fh - fl) of a band-pass magnitude in dB."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float)
    check_frequency(frequency)
    top, peak_db = peak(frequency, gain_db)
    threshold = peak_db - HALF_POWER_DB
    low = crossing(frequency, gain_db, threshold, top, -1)
    high = crossing(frequency, gain_db, threshold, top, +1)
    if low is None:
        raise MeasureError(f"no -3 dB point between the sweep start of {frequency[0]:.4g} Hz and the peak")
    if high is None:
        raise MeasureError(f"no -3 dB point between the peak and the sweep end of {frequency[-1]:.4g} Hz")
    f0 = math.sqrt(low * high)
    return {"peak_gain_db": peak_db, "f_low": low, "f_high": high, "f0_hz": f0, "q": f0 / (high - low)}


def response_db(columns, path):
    """The one response beside the frequency, in dB: a vdb() or db() column, else a magnitude."""
    names = [name for name in columns if name != "frequency"]
    if "frequency" not in columns or len(names) != 1:
        raise MeasureError(f"{path}: needs the frequency and one response, not {', '.join(columns)}")
    name = names[0]
    value = columns[name]
    if name.startswith(("vdb(", "db(")):
        if numpy.iscomplexobj(value):
            raise MeasureError(f"{path}: column {name!r} is complex")
        return value
    magnitude = numpy.abs(value)
    if numpy.any(magnitude <= 0):
        raise MeasureError(f"{path}: column {name!r} reaches zero")
    return 20 * numpy.log10(magnitude)


def read_response(path):
    columns = read_table(path)
    gain_db = response_db(columns, path)
    try:
        return bandpass(numpy.real(columns["frequency"]), gain_db)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def q_law(f0_by_code, q_by_code):
    """f0 at Q code 7, the spread of f0 against it, Q at code 0, and departure of Q from 8/(code+1) times Q at code 7."""
    if len(f0_by_code) != Q_CODES or len(q_by_code) != Q_CODES:
        raise MeasureError(f"{len(f0_by_code)} Q codes, not {Q_CODES}")
    f0 = numpy.asarray(f0_by_code, dtype=float)
    q = numpy.asarray(q_by_code, dtype=float)
    q_ideal = 8 * q[Q_REFERENCE_CODE] / (numpy.arange(Q_CODES) + 1)
    return {"f0_reference_hz": float(f0[Q_REFERENCE_CODE]),
            "f0_shift_pct": float(100 * (f0.max() - f0.min()) / f0[Q_REFERENCE_CODE]),
            "q_top": float(q[0]),
            "q_law_error_pct": float(100 * numpy.max(numpy.abs(q / q_ideal - 1)))}


def loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the voltage and the current injection (Tian's double injection).

    v_voltage and i_voltage are v(xg) and the current from xg into xd through the voltage
    probe with 1 V injected; v_current and i_current the same with 1 A injected into xd.
    """
    total = v_voltage + i_current
    cross = i_voltage * v_current - i_current * v_voltage
    return (1 - total - 2 * cross) / (total + 2 * cross)


def phase_margin(frequency, gain):
    """DC loop gain, crossover and phase margin of a complex loop gain.

    Of several downward 0 dB crossings the one with the smallest margin counts.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    check_frequency(frequency)
    if not numpy.all(numpy.isfinite(gain)) or numpy.any(gain == 0):
        raise MeasureError("the loop gain is zero or not finite")
    gain_db = 20 * numpy.log10(numpy.abs(gain))
    phase_deg = numpy.degrees(numpy.unwrap(numpy.angle(gain)))

    # Reject positive feedback, whose loop gain starts near 180 degrees
    if abs(phase_deg[0]) >= 90:
        raise MeasureError(f"the loop gain starts at {phase_deg[0]:.1f} degrees at {frequency[0]:.4g} Hz,"
                           " so the feedback is positive")
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain starts at {gain_db[0]:.2f} dB, below 0 dB")

    # Measure at each downward crossing of 0 dB
    downward = numpy.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(downward) == 0:
        raise MeasureError(f"the loop gain never falls through 0 dB between {frequency[0]:.4g}"
                           f" and {frequency[-1]:.4g} Hz")
    results = []
    for low in downward:
        fraction = gain_db[low] / (gain_db[low] - gain_db[low + 1])
        log_low, log_high = math.log10(frequency[low]), math.log10(frequency[low + 1])
        phase_fc = phase_deg[low] + fraction * (phase_deg[low + 1] - phase_deg[low])
        results.append({"dc_loop_gain_db": float(gain_db[0]),
                        "fc_hz": 10 ** (log_low + fraction * (log_high - log_low)),
                        "pm_deg": float(180 + phase_fc)})
    return min(results, key=lambda result: result["pm_deg"])


def read_loop(path):
    columns = read_table(path)
    frequency, *injections = pick(columns, ["frequency"] + LOOP_COLUMNS, path)
    try:
        return phase_margin(numpy.real(frequency), loop_gain(*injections))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def by_code(columns, names, codes, path):
    """Columns of a code table in code order; every code once, every current above zero."""
    code, *values = pick(columns, ["code"] + names, path)
    if numpy.iscomplexobj(code) or not numpy.all(code == numpy.round(code)):
        raise MeasureError(f"{path}: a code is not a whole number")
    found = sorted(int(value) for value in code)
    if found != list(range(codes)):
        missing = sorted(set(range(codes)) - set(found))
        raise MeasureError(f"{path}: the codes are not 0 to {codes - 1} once each"
                           + (f", {' '.join(map(str, missing))} missing" if missing else ""))
    order = numpy.argsort(code)
    table = {}
    for name, value in zip(names, values):
        value = numpy.real(value)[order]
        if numpy.any(value <= 0):
            bad = int(numpy.nonzero(value <= 0)[0][0])
            raise MeasureError(f"{path}: {name} is {value[bad]:.4g} A at code {bad}, not above zero")
        table[name] = value
    return table


def dac(f_table, q_table):
    """INL of the f0 DAC against (F+1) Iu, Iu from full scale, and of the Q DAC against IIN (Q+1)/8."""
    code = numpy.arange(F_CODES)
    errors = []
    for output in ("ibf1", "ibf2", "ifq"):
        current = f_table[output]
        unit = current[F_CODES - 1] / F_CODES
        errors.append(float(numpy.max(numpy.abs(current - (code + 1) * unit)) / unit))
    q_code = numpy.arange(Q_CODES)
    q_input = q_table["iin"]
    qdac_inl = numpy.max(numpy.abs(q_table["iout"] - q_input * (q_code + 1) / 8) / (q_input / 8))
    unit_ibf1 = f_table["ibf1"][F_CODES - 1] / F_CODES
    return {"f0dac_inl_lsb": max(errors),
            "qdac_inl_lsb": float(qdac_inl),
            "iu_na": float(unit_ibf1 * 1e9),
            "ibf1_f0_ratio": float(f_table["ibf1"][0] / unit_ibf1),
            "ibuf_na": float(f_table["ibuf"][F_REFERENCE_CODE] * 1e9),
            "f0dac_idd_na": float(f_table["f0dac_idd"][F_REFERENCE_CODE] * 1e9),
            "qdac_idd_na": float(q_table["qdac_idd"][Q_REFERENCE_CODE] * 1e9)}


def read_codes(path, codes):
    """A code table, or the rows of one table a code when the name holds {code}."""
    if "{code}" not in path:
        return read_table(path)
    parts = [read_table(path.format(code=code), points=1) for code in range(codes)]
    names = list(parts[0])
    for code, part in enumerate(parts):
        if list(part) != names:
            raise MeasureError(f"{path.format(code=code)}: columns {', '.join(part)}, not {', '.join(names)}")
    return {name: numpy.concatenate([part[name] for part in parts]) for name in names}


def read_dac(f_path, q_path):
    f_table = by_code(read_codes(f_path, F_CODES), F_COLUMNS, F_CODES, f_path)
    q_table = by_code(read_codes(q_path, Q_CODES), Q_COLUMNS, Q_CODES, q_path)
    return dac(f_table, q_table)


def labelled(arguments):
    """Pairs of label and file from LABEL=FILE or FILE arguments."""
    if not arguments:
        raise MeasureError("no files given")
    pairs = [argument.split("=", 1) if "=" in argument else ["", argument] for argument in arguments]
    labels = [label for label, _ in pairs]
    if len(pairs) > 1 and ("" in labels or len(set(labels)) != len(labels)):
        raise MeasureError("several files need a distinct LABEL= each")
    for label in labels:
        if label and not label.replace("_", "").isalnum():
            raise MeasureError(f"the label {label!r} is not a plain word")
    return pairs


def measure_bandpass(arguments):
    """Figures of one response, or of each labelled one, under the names the benches print."""
    figures = []
    for label, path in labelled(arguments):
        result = read_response(locate(path))
        if label:
            figures += [(f"peak_{label}", result["peak_gain_db"]),
                        (f"fl_{label}", result["f_low"]),
                        (f"fh_{label}", result["f_high"]),
                        (f"f0_{label}_hz", result["f0_hz"]),
                        (f"q_{label}", result["q"])]
        else:
            figures += list(result.items())
    return figures


def measure_qsweep(arguments):
    if len(arguments) == 1 and "{code}" in arguments[0]:
        arguments = [arguments[0].format(code=code) for code in range(Q_CODES)]
    if len(arguments) != Q_CODES:
        raise MeasureError(f"{len(arguments)} responses given, one for each of the {Q_CODES} Q codes needed")
    figures = []
    f0_by_code, q_by_code = [], []
    for code, path in enumerate(arguments):
        result = read_response(locate(path))
        f0_by_code.append(result["f0_hz"])
        q_by_code.append(result["q"])
        print(f"Q code {code} gives f0 {result['f0_hz']:.6g} Hz and Q {result['q']:.6g},"
              f" peak {result['peak_gain_db']:.6g} dB", file=sys.stderr)
        figures += [("peak", result["peak_gain_db"]), ("f_low", result["f_low"]), ("f_high", result["f_high"])]
    figures += list(q_law(f0_by_code, q_by_code).items())
    return figures


def measure_shift(arguments):
    """Spread of f0 over a few labelled responses, against the one labelled REFERENCE."""
    if len(arguments) < 3:
        raise MeasureError("give a reference label and at least two LABEL=FILE responses")
    reference, pairs = arguments[0], labelled(arguments[1:])
    f0_by_label = {label: read_response(locate(path))["f0_hz"] for label, path in pairs}
    if "" in f0_by_label or reference not in f0_by_label:
        raise MeasureError(f"every response needs a label, and one must be {reference!r}")
    f0 = numpy.array(list(f0_by_label.values()))
    figures = [(f"f0_{label}_hz", value) for label, value in f0_by_label.items()]
    return figures + [("f0_shift_pct", float(100 * (f0.max() - f0.min()) / f0_by_label[reference]))]


def measure_loop(arguments):
    """Figures of each labelled loop, the crossover and margin of the loop with the smallest
    margin, and the smallest DC loop gain of all loops, which may come from another loop."""
    figures = []
    results = []
    for label, path in labelled(arguments):
        result = read_loop(locate(path))
        results.append(result)
        if label:
            figures += [(f"dc_loop_gain_{label}_db", result["dc_loop_gain_db"]),
                        (f"fc_{label}_hz", result["fc_hz"]),
                        (f"pm_{label}_deg", result["pm_deg"])]
    worst = min(results, key=lambda result: result["pm_deg"])
    figures += [("fc_hz", worst["fc_hz"]), ("pm_deg", worst["pm_deg"]),
                ("dc_loop_gain_db", min(result["dc_loop_gain_db"] for result in results))]
    return figures


def measure_dac(arguments):
    if len(arguments) != 2:
        raise MeasureError("dac needs the F code table and the Q code table")
    return list(read_dac(locate(arguments[0]), locate(arguments[1])).items())


KINDS = {"bandpass": measure_bandpass, "qsweep": measure_qsweep, "shift": measure_shift,
         "loop": measure_loop, "dac": measure_dac}


def main(arguments):
    if not arguments or arguments[0] not in KINDS:
        print(USAGE, file=sys.stderr)
        print("error: the first argument must be a kind: " + ", ".join(KINDS), file=sys.stderr)
        return 2
    try:
        figures = KINDS[arguments[0]](arguments[1:])
        for key, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{key} came out as {value}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures:
        print(f"{key} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
