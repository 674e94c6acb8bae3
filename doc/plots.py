#!/usr/bin/env python3
"""Datasheet plots from a signoff run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = range(16)


def read_curve(path):
    """Return frequency and gain in dB from an ngspice wrdata file with a row of names."""
    data = np.loadtxt(path, ndmin=2, skiprows=1)
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise ValueError(f"{path}: too few points or columns")
    return data[:, 0], data[:, 1]


def plot_qsweep(run_folder, corner, output):
    """Plot the band-pass response at every Q code."""
    folder = run_folder / "spec" / "qsweep" / corner
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))

    # One curve a code
    for code, colour in zip(CODES, colours):
        frequency, gain = read_curve(folder / f"qsweep_code_{code}")
        label = f"code {code}" if code in (0, 3, 7, 15) else None
        axes.semilogx(frequency, gain, color=colour, linewidth=1, label=label)

    axes.set_xlim(100, 40e3)
    axes.set_ylim(-40, 20)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT/VIN (dB)")
    axes.set_title(f"Q codes 0 to 15 at the 2 kHz code, {corner} (extracted VDTA and capacitor)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/alpiq", type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/qsweep_tt.png", type=pathlib.Path)
    arguments = parser.parse_args()
    try:
        plot_qsweep(arguments.run, arguments.corner, arguments.output)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
