#!/usr/bin/env python3
"""Shares of the output noise by group of devices."""

import math
import os
import re
import sys

# Groups by device path
GROUPS = {
    "fold": re.compile(r"\.xfold_"),
    "reference": re.compile(r"\.x(ref_|diode_p)"),
    "buffer": re.compile(r"\.xbuffer\.|\.xf0dac\.xbuf"),
}

# Noise sources of one MOS device, of one resistor, or of one kit resistor
# A kit resistor (r3_cmc) names its sources in words, such as "body thermal noise", and
# the total that ngspice prints for the whole device does not equal their sum, so only the
# sources count.
SOURCE = re.compile(r"^onoise_total_(?P<device>.+\.nsg13_lv_[np]mos|r\..+?|.+\.nr[0-9]+)"
                    r"_(?P<source>[a-z0-9]+|[a-z0-9][a-z0-9 /]*noise)$")
DEVICE_TOTAL = re.compile(r"^onoise_total_.+\.nsg13_lv_[np]mos$")

# Largest gap allowed between the total and the sum of its sources
TOLERANCE = 0.02


def read_ascii_raw(path):
    """Names and values of a one-point ngspice ASCII raw file."""
    with open(path) as file:
        lines = file.read().splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start + 1:values_at]:
        words = line.split()
        if len(words) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        # A kit resistor's source names hold spaces
        names.append(" ".join(words[1:-1]))
    values = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            values.append(float(words[-1]))
        except ValueError:
            raise ValueError(f"{path}: garbled value line {line!r}") from None
    if len(values) != len(names):
        raise ValueError(f"{path}: {len(names)} variables but {len(values)} values")
    return list(zip(names, values))


def shares(pairs):
    """Total output noise and the power share of each group in percent."""
    total = None
    power = {group: 0.0 for group in GROUPS}
    power_all = 0.0
    for name, value in pairs:
        name = name.removeprefix("v(").removesuffix(")")
        if name == "onoise_total":
            total = value
            continue
        if DEVICE_TOTAL.match(name):
            continue
        match = SOURCE.match(name)
        if not match:
            continue
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} is {value}")
        power_all += value ** 2
        for group, pattern in GROUPS.items():
            if pattern.search("." + match["device"]):
                power[group] += value ** 2
    if total is None or total <= 0:
        raise ValueError("no onoise_total")
    gap = abs(math.sqrt(power_all) - total) / total
    if gap > TOLERANCE:
        raise ValueError(f"the sources add up to {math.sqrt(power_all):.4g} V, not {total:.4g} V")
    return total, {group: 100 * value / power_all for group, value in power.items()}


def present(pairs):
    """Groups that hold at least one noise source."""
    found = set()
    for name, _ in pairs:
        match = SOURCE.match(name.removeprefix("v(").removesuffix(")"))
        if match:
            found |= {group for group, pattern in GROUPS.items() if pattern.search("." + match["device"])}
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    pairs = read_ascii_raw(os.path.join(folder, "noise_summary.raw"))
    total, percent = shares(pairs)
    print(f"Read {len(pairs)} noise vectors, {total * 1e6:.4g} uVrms in all", file=sys.stderr)
    for group, value in percent.items():
        if group in present(pairs):
            print(f"{group}_share_pct = {value:.4g}")
        else:
            # An extracted cell renumbers its devices, so its groups cannot be told apart.
            print(f"note: no device of group {group}, so no share is printed", file=sys.stderr)


if __name__ == "__main__":
    main()
