#!/usr/bin/env python3
"""Results tables from a signoff run.

usage: results.py [--run FOLDER] [--commit TEXT] [--write]

Reads each configuration's spec/values.csv, report.json and the figures that its benches
printed under FOLDER (default build/signoff), and makes the README's table of results and
its table of run times, the datasheet's electrical characteristics and the figures of
signoff/pending. Each goes between its markers in its file with --write, and is printed
otherwise. Any missing row, figure or corner fails.
"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# README rows: configuration, row, words, view
# The extracted core is the VDTA stages and the capacitors from their layouts, with the DACs and
# the buffer from the schematic.
ROWS = [
    ("alpiq", "main_f0_typical", "BP f0 at the 2 kHz code", "extracted core"),
    ("alpiq", "main_gain", "channel from a supply ramp", "extracted core"),
    ("alpiq", "f0_low", "lowest f0 code", "extracted core"),
    ("alpiq", "f0_high", "highest f0 code", "extracted core"),
    ("alpiq", "q_sweep_f0_shift", "f0 spread over Q codes", "extracted core"),
    ("alpiq", "q_top", "Q at Q code 0", "extracted core"),
    ("alpiq", "thd", "30 mVpp at 2 kHz", "extracted core"),
    ("alpiq", "noise", "100 Hz to 20 kHz", "extracted core"),
    ("alpiq", "supply_current", "typical", "extracted core"),
    ("alpiq", "f0_sigma", "30 mismatch samples", "extracted core"),
    ("alpiq", "buffer_phase_margin", "2 pF", "schematic"),
    ("alpiq", "model_f0", "model against transistors over codes", "model"),
    ("alpiq", "psrr", "100 Hz", "extracted core"),
    ("alpiq", "dynamic_range", "model's 1 % THD point over the noise", "model"),
    ("alpiq", "f0dac_linearity", "all 64 codes", "schematic"),
    ("alpiq", "qdac_linearity", "all 16 codes", "schematic"),
    ("alpiq", "q_sweep_mismatch", "30 samples over Q codes 0, 7, 15", "extracted core"),
    ("alpiq", "q_law", "Q against 8/(code+1) times Q at code 7", "extracted core"),
    ("alpiq", "model_q", "model's Q against transistors", "model"),
    ("alpiq", "model_gain", "model's peak gain against transistors", "model"),
    ("alpiq", "model_f0_typical", "the model's 2 kHz code", "model"),
    ("alpiq", "buffer_headroom", "V(XD) - V(OUT) over bp's swing", "schematic"),
    ("alpiq", "buffer_loop_gain", "DC loop gain over bp's swing", "schematic"),
    ("vdta_bias", "vdta_headroom", "smallest VDS - VDSsat", "schematic"),
    ("vdta_bias", "vdta_diode_bias", "smallest diode VGS", "schematic"),
    ("vdta_first", "vdta_gm", "slope factor from gm at 15 nA", "extracted"),
    ("cint", "cint_value", "one capacitor at 1 kHz", "extracted"),
]

# Datasheet lines: parameter, condition, configuration, bench, figure, unit, digits, limit, view
CHARACTERISTICS = [
    ("f0 at the 2 kHz code", "F = 9, Q code 7", "alpiq", "qsweep", "f0_reference_hz", "Hz", 5,
     "1800 to 2200 Hz at tt", "extracted"),
    ("f0 at the lowest code", "F = 0", "alpiq", "tune", "f0_low_hz", "Hz", 4, "at most 500 Hz", "extracted"),
    ("f0 at the highest code", "F = 63", "alpiq", "tune", "f0_high_hz", "Hz", 4, "at least 8000 Hz", "extracted"),
    ("Q at the top setting", "Q code 0, F = 9", "alpiq", "qsweep", "q_top", "", 3, "at least 3.4", "extracted"),
    ("Departure of Q from 8/(Q+1)", "all 16 Q codes, F = 9, against 8/(Q+1) times Q at code 7",
     "alpiq", "qsweep", "q_law_error_pct", "%", 3, "at most 10 %", "extracted"),
    ("Spread of f0 over the Q codes", "all 16 Q codes, F = 9", "alpiq", "qsweep", "f0_shift_pct", "%", 2,
     "at most 5 %", "extracted"),
    ("Gain VOUT/VIN at 2 kHz", "30 mVpp, F = 9, Q code 7, from a supply ramp", "alpiq", "channel", "gain_db", "dB", 3,
     "-4 to 2 dB", "extracted"),
    ("VOUT below VCM", "DC, F = 9, Q code 7", "alpiq", "channel", "vout_below_vcm_v", "V", 3, "", "extracted"),
    ("THD at VOUT", "30 mVpp at 2 kHz, F = 9, Q code 7", "alpiq", "thd", "thd_pct", "%", 2, "at most 1 %",
     "extracted"),
    ("Output noise", "100 Hz to 20 kHz, F = 9, Q code 7", "alpiq", "noise", "vn_uvrms", "uVrms", 3,
     "at most 80 uVrms", "extracted"),
    ("Supply current", "F = 9, Q code 7, IREF included", "alpiq", "idd", "idd_ua", "uA", 3, "at most 1.0 uA, tt",
     "extracted"),
    ("PSRR", "100 Hz, F = 9, Q code 7", "alpiq", "psrr", "psrr_db", "dB", 3, "at least 40 dB (stretch)",
     "extracted"),
    ("Buffer loop phase margin", "2 pF, input over bp's swing", "alpiq", "buffer_loop", "pm_deg", "deg", 3,
     "at least 45 deg", "schematic"),
    ("Buffer headroom V(XD) - V(OUT)", "input over bp's swing", "alpiq", "buffer_dc", "xd_minus_out_v", "V", 2,
     "at least 0.1 V", "schematic"),
    ("Buffer DC loop gain", "input over bp's swing", "alpiq", "buffer_loop", "dc_loop_gain_db", "dB", 3,
     "at least 20 dB", "schematic"),
    ("f0 DAC INL", "all 64 codes", "alpiq", "model", "f0dac_inl_lsb", "LSB", 2, "at most 0.5 LSB", "schematic"),
    ("Q DAC INL", "all 16 codes", "alpiq", "model", "qdac_inl_lsb", "LSB", 2, "at most 0.5 LSB", "schematic"),
    ("Model against transistors, BP peak", "F = 0, 3, 9, 21, 42, 63 at Q code 7; Q codes 0, 15 at F = 9", "alpiq",
     "model", "f0_err_pct", "%", 2, "at most 5 %", "model"),
    ("Model against transistors, Q", "the same codes", "alpiq", "model", "q_err_pct", "%", 2, "at most 3 %",
     "model"),
    ("Model against transistors, peak gain", "the same codes", "alpiq", "model", "gain_err_db", "dB", 2,
     "at most 0.5 dB", "model"),
    ("Model's 2 kHz code", "F = 9, Q code 7", "alpiq", "model_typical", "f0_model_hz", "Hz", 5,
     "1800 to 2200 Hz at tt", "model"),
    ("Input at 1 % THD", "2 kHz, F = 9, Q code 7", "alpiq", "model", "thd_limit_mvpp", "mVpp", 3, "", "model"),
    ("Dynamic range", "1 % THD output over the output noise", "alpiq", "model", "dr_db", "dB", 3,
     "at least 46 dB (stretch)", "model and extracted"),
    ("Capacitor", "one cint at 1 kHz", "cint", "cint_value", "capacitance_pf", "pF", 5,
     "20.7 to 25.3 pF; 22.54 to 23.46 pF at tt", "extracted"),
    ("VDTA stage slope factor", "gm at 15 nA against IB/(2 n UT)", "vdta_first", "vdta_gm", "slope_factor", "", 4,
     "1.1 to 1.6", "extracted"),
    ("VDTA headroom", "smallest VDS - VDSsat, 1.5 and 126.5 nA", "vdta_bias", "vdta_dc", "vds_margin_mv", "mV", 3,
     "at least 0 mV", "schematic"),
    ("VDTA diode bias", "smallest diode VGS at 1.5 nA", "vdta_bias", "vdta_dc", "diode_vgs_ut", "UT", 3,
     "at least 5 UT", "schematic"),
]

# Statistics of the mismatch rows: parameter, condition, configuration, row, unit, scale, digits, limit, view
STATISTICS = [
    ("f0 spread from mismatch", "30 fixed-seed samples, tt, F = 9", "alpiq", "f0_sigma", "% sigma/mean", 100, 3,
     "at most 4 %", "extracted"),
    ("f0 shift over Q codes 0, 7, 15 under mismatch", "30 samples, tt, worst sample", "alpiq", "q_sweep_mismatch",
     "%", 1, 3, "at most 5 %", "extracted"),
]

# Pending rows whose reasons begin with a figure of the run: key, configuration, row, view
PENDING_ROWS = [
    ("dynamic_range_stretch", "alpiq", "dynamic_range", "model"),
]


class ResultsError(RuntimeError):
    pass


def number(value, digits):
    """A figure with the given significant digits, without an exponent."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def load_rows():
    """Every row of every configuration, by configuration and name, with its bounds."""
    rows = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        specs = list(config.get("spec", []))
        if "include" in config:
            specs += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
        rows[path.stem] = {spec["name"]: spec for spec in specs}
    return rows


def read_values(run, name):
    """Row values at each corner, or sample, from a configuration's values.csv."""
    path = run / name / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: missing; run signoff first")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ResultsError(f"{path}: no header of row, where and value")
    values = {}
    for number_, words in enumerate(lines[1:], 2):
        try:
            values.setdefault(words[0], {})[words[1]] = float(words[2])
        except (IndexError, ValueError):
            raise ResultsError(f"{path}:{number_}: not a row, a corner and a number: {','.join(words)!r}") from None
    return values


def read_report(run, name):
    path = run / name / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: {error}") from None


def bench_figures(run, name, bench, corner):
    """Figures that a bench printed at one corner, from its run's log."""
    folder = run / name / "spec" / bench / corner
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ResultsError(f"{folder}: no figures")
    return figures


def margin(spec, value):
    """How far a value lies inside its row's bounds, relative to the bound (negative outside)."""
    margins = []
    if "min" in spec:
        margins.append((value - spec["min"]) / max(abs(spec["min"]), 1e-12))
    if "max" in spec:
        margins.append((spec["max"] - value) / max(abs(spec["max"]), 1e-12))
    return min(margins)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def worst(spec, values):
    """The corner and value nearest the row's bounds."""
    corner = min(values, key=lambda where: margin(spec, values[where]))
    return corner, values[corner]


def status_text(spec, values):
    missed = [where for where in values if margin(spec, values[where]) < 0]
    corners = [where for where in values if where in CORNERS]
    if not missed:
        return "met at all five corners" if len(corners) == 5 else "met"
    kind = "stretch, missed" if spec.get("stretch") else "missed"
    return f"{kind} at {', '.join(missed)}, listed in `signoff/pending`"


def readme_table(rows, values):
    lines = ["| Row | Limit | Worst figure | Corner | View | Status |", "|---|---|---|---|---|---|"]
    for name, row, words, view in ROWS:
        spec = rows[name].get(row)
        found = values[name].get(row)
        if spec is None or not found:
            raise ResultsError(f"{name}: row {row} has no limit or no value in this run")
        corner, value = worst(spec, found)
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        digits = 5 if abs(value) >= 1000 else 4
        lines.append(f"| {row}, {words} | {limit_text(spec)} | {number(value, digits)}{unit} | {corner} | "
                     f"{view} | {status_text(spec, found)} |")
    return lines


def characteristic(parameter, condition, figures, unit, digits, limit, view):
    """One datasheet line from a figure at each corner: least, typical and greatest with corners."""
    if "tt" not in figures:
        raise ResultsError(f"{parameter}: no figure at tt")
    unit = f" {unit}" if unit else ""
    if len(figures) == 1:
        least = greatest = ""
    else:
        low = min(figures, key=figures.get)
        high = max(figures, key=figures.get)
        least = f"{number(figures[low], digits)}{unit} ({low})"
        greatest = f"{number(figures[high], digits)}{unit} ({high})"
    return (f"| {parameter} | {condition} | {least} | {number(figures['tt'], digits)}{unit} | {greatest} | "
            f"{limit} | {view} |")


def datasheet_table(run, rows, values):
    lines = ["| Parameter | Condition | Min | Typ | Max | Limit | View |", "|---|---|---|---|---|---|---|"]
    for parameter, condition, name, bench, figure, unit, digits, limit, view in CHARACTERISTICS:
        figures = {}
        for corner in CORNERS:
            folder = run / name / "spec" / bench / corner
            if not folder.is_dir():
                continue
            printed = bench_figures(run, name, bench, corner)
            if figure not in printed:
                raise ResultsError(f"{folder}: no figure {figure}")
            figures[corner] = printed[figure]
        if not figures:
            raise ResultsError(f"{name}: bench {bench} did not run")
        lines.append(characteristic(parameter, condition, figures, unit, digits, limit, view))
    for parameter, condition, name, row, unit, scale, digits, limit, view in STATISTICS:
        found = values[name].get(row)
        if not found:
            raise ResultsError(f"{name}: row {row} has no value in this run")
        _, value = worst(rows[name][row], found)
        lines.append(characteristic(parameter, condition, {"tt": value * scale}, unit, digits, limit, view))
    return lines


def run_times(run):
    """Minutes of one core that each bench took at each corner, from its run folders' logs."""
    times = {}
    for config in sorted(path for path in run.iterdir() if (path / "report.json").is_file()):
        spec = config / "spec"
        if not spec.is_dir():
            continue
        for command in spec.rglob("*.log.cmd"):
            log = command.with_suffix("")
            if not log.is_file():
                continue
            parts = command.relative_to(spec).parts
            bench, corner = parts[0], parts[1] if len(parts) > 2 else "all"
            seconds = log.stat().st_mtime - command.stat().st_mtime
            key = (config.name, bench)
            times.setdefault(key, {}).setdefault(corner, 0.0)
            times[key][corner] += max(seconds, 0.0)
    if not times:
        raise ResultsError(f"{run}: no run logs")
    return times


def times_table(run):
    times = run_times(run)
    lines = ["| Configuration | Bench | " + " | ".join(CORNERS) + " | Total |", "|---|---|" + "---|" * 6]
    total = 0.0
    for (config, bench), corners in sorted(times.items()):
        cells = [f"{corners[corner] / 60:.1f}" if corner in corners else "" for corner in CORNERS]
        extra = sum(seconds for corner, seconds in corners.items() if corner not in CORNERS)
        if extra:
            cells[0] = (cells[0] + " " if cells[0] else "") + f"(+{extra / 60:.1f})"
        bench_total = sum(corners.values())
        total += bench_total
        lines.append(f"| {config} | {bench} | " + " | ".join(cells) + f" | {bench_total / 60:.1f} |")
    lines.append(f"| all | | | | | | | {total / 60:.1f} |")
    return lines


def pending_lines(rows, values):
    """signoff/pending with the leading figure of each listed row's reason taken from the run."""
    lines = PENDING.read_text().splitlines()
    keys = {key: (name, row, view) for key, name, row, view in PENDING_ROWS}
    written = []
    for line in lines:
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key in keys:
            name, row, view = keys[key]
            spec, found = rows[name][row], values[name].get(row)
            if not found:
                raise ResultsError(f"{key}: row {row} has no value in this run")
            reason = line[len(key):].lstrip()
            if ";" not in reason:
                raise ResultsError(f"{key}: its reason has no ';' after the figure")
            corner, value = worst(spec, found)
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            bound = spec.get("min", spec.get("max"))
            head = f"stretch row {row}, which gates nothing: " if spec.get("stretch") else ""
            figure = f"{head}{number(value, 3)}{unit} at {corner} against {bound:g}{unit} ({view})"
            line = f"{key:<32} {figure};{reason.split(';', 1)[1]}"
        written.append(line)
    return written


def replace_between(text, path, name, lines):
    """Text with the lines between its two markers of this name replaced."""
    begin, end = f"<!-- {name}: written by doc/results.py -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path}: needs one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--run", default=ROOT / "build" / "signoff", type=pathlib.Path)
    parser.add_argument("--write", action="store_true", help="write the tables into their files")
    arguments = parser.parse_args()
    try:
        rows = load_rows()
        values = {name: read_values(arguments.run, name) for name in rows}
        for name in rows:
            print(f"{name}: {read_report(arguments.run, name)['verdict']}", file=sys.stderr)
        tables = [(README, "results", readme_table(rows, values)),
                  (README, "run times", times_table(arguments.run)),
                  (DATASHEET, "characteristics", datasheet_table(arguments.run, rows, values))]
        pending = pending_lines(rows, values)
        if not arguments.write:
            for path, name, lines in tables:
                print(f"{path.name}, {name}:", *lines, "", sep="\n")
            print("signoff/pending:", *pending, sep="\n")
            return 0
        texts = {}
        for path, name, lines in tables:
            texts[path] = replace_between(texts.get(path) or path.read_text(), path, name, lines)
        for path, text in texts.items():
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}", file=sys.stderr)
        PENDING.write_text("\n".join(pending) + "\n")
        print(f"wrote {PENDING.relative_to(ROOT)}", file=sys.stderr)
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
