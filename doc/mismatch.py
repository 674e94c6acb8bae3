#!/usr/bin/env python3
"""Mismatch record of f0.

usage: mismatch.py FOLDER [--samples N] [--commit TEXT] [--write]

Reads f0_hz from each mismatch sample of the bp bench under FOLDER (a `signoff sim ... bp
--samples N --out FOLDER` run), and prints sigma/mean with its two-sided 95 % confidence
interval from the chi-square distribution. With --write the table goes between the mismatch
markers of the datasheet. A missing sample, a second f0 in one log or an unparsed figure fails.
"""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
FIGURE = re.compile(r"^\s*f0_hz\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
CONFIDENCE = 0.95


class MismatchError(RuntimeError):
    pass


def lower_gamma_ratio(a, x):
    """Regularised lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    if x < a + 1:
        term = total = 1.0 / a
        k = a
        while abs(term) > 1e-15 * abs(total):
            k += 1
            term *= x / k
            total += term
        return total * math.exp(-x + a * math.log(x) - math.lgamma(a))
    # Continued fraction of the upper function, by the modified Lentz method
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for i in range(1, 1000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        fraction *= step
        if abs(step - 1) < 1e-15:
            break
    return 1 - math.exp(-x + a * math.log(x) - math.lgamma(a)) * fraction


def chi_square_quantile(probability, freedom):
    """x with P(chi-square of the given degrees of freedom < x) = probability, by bisection."""
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma_ratio(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def interval(sigma, count):
    """Two-sided confidence interval of a normal sigma estimated from count samples."""
    freedom = count - 1
    tail = (1 - CONFIDENCE) / 2
    low = sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return low, high


def read_samples(folder, expected):
    """f0 of every sample folder of the bp bench, in sample order."""
    bench = pathlib.Path(folder) / "spec" / "bp"
    if not bench.is_dir():
        raise MismatchError(f"{bench}: no bp bench here")
    found = {}
    for path in bench.iterdir():
        match = SAMPLE.match(path.name)
        if not match:
            continue
        log = path / "command.log"
        if not log.is_file():
            raise MismatchError(f"{log}: missing")
        values = [FIGURE.match(line) for line in log.read_text().splitlines()]
        values = [value[1] for value in values if value]
        if len(values) != 1:
            raise MismatchError(f"{log}: {len(values)} f0_hz lines, not one")
        try:
            found[int(match[1])] = float(values[0])
        except ValueError:
            raise MismatchError(f"{log}: f0_hz is {values[0]!r}") from None
    missing = sorted(set(range(1, expected + 1)) - set(found))
    if missing or len(found) != expected:
        raise MismatchError(f"{bench}: {len(found)} samples, {expected} expected; missing {missing[:5]}")
    values = [found[k] for k in range(1, expected + 1)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MismatchError(f"{bench}: an f0 is not a positive number")
    return values


def statistics(values):
    """Mean, sigma/mean and its interval, all but the mean in percent."""
    count = len(values)
    if count < 3:
        raise MismatchError("fewer than three samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    low, high = interval(sigma / mean, count)
    return mean, 100 * sigma / mean, 100 * low, 100 * high


def table(values, run):
    mean, sigma, low, high = statistics(values)
    first = statistics(values[:30]) if len(values) > 30 else None
    lines = [
        f"From {run} (extracted VDTA stages and capacitors, schematic DACs and followers, tt, F = 9, Q code 7).",
        "",
        "| Samples | Mean f0 | sigma/mean | 95 % interval of sigma/mean |",
        "|---|---|---|---|",
        f"| {len(values)} | {mean:.1f} Hz | {sigma:.2f} % | {low:.2f} to {high:.2f} % |",
    ]
    if first:
        lines.append(f"| first 30, the seeds of CI | {first[0]:.1f} Hz | {first[1]:.2f} % | "
                     f"{first[2]:.2f} to {first[3]:.2f} % |")
    return "\n".join(lines)


def write(text):
    start, end = "<!-- mismatch: written by doc/mismatch.py -->", "<!-- mismatch: end -->"
    page = DATASHEET.read_text()
    if page.count(start) != 1 or page.count(end) != 1:
        raise MismatchError(f"{DATASHEET}: needs one pair of mismatch markers")
    head, rest = page.split(start)
    _, tail = rest.split(end)
    DATASHEET.write_text(f"{head}{start}\n{text}\n{end}{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--commit", default="", help="the commit that the run simulated")
    parser.add_argument("--write", action="store_true")
    arguments = parser.parse_args()
    try:
        values = read_samples(arguments.folder, arguments.samples)
        run = "`make mismatch`" + (f" on {arguments.commit}" if arguments.commit else "")
        text = table(values, run)
        print(text)
        if arguments.write:
            write(text)
            print(f"Wrote {DATASHEET.relative_to(ROOT)}")
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
