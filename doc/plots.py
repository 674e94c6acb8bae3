#!/usr/bin/env python3
"""Datasheet plots from a signoff run.

usage: plots.py [--run FOLDER] [--output FOLDER]

Reads the bench outputs under FOLDER/spec (default build/signoff/alpiq) and writes the
datasheet's curves as small PNGs into doc/: the BP response at F = 0, 9 and 63, the Q sweep
at F = 9, f0 against code at tt and the corner extremes, THD against input amplitude (model)
and the output noise density.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import thd  # noqa: E402

Q_CODES = range(16)
F_CODES = [0, 3, 9, 21, 42, 63]
CORNERS = ["tt", "ss_hot", "ff_cold"]
VIEW = "extracted VDTA and capacitor"
SIZE = (6.4, 3.6)


def read_curve(path):
    """Frequency and the one response column of a wrdata file with a row of names."""
    data = np.loadtxt(path, ndmin=2, skiprows=1)
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise ValueError(f"{path}: too few points or columns")
    return data[:, 0], data[:, 1]


def finish(figure, axes, title, output):
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


def plot_bandpass(run, output):
    """BP response at the lowest, the 2 kHz and the highest f0 code, tt."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for label, path in [("F = 0", run / "spec/tune/tt/tune_low.txt"),
                        ("F = 9", run / "spec/bp/tt/bp_response.txt"),
                        ("F = 63", run / "spec/tune/tt/tune_high.txt")]:
        frequency, gain = read_curve(path)
        axes.semilogx(frequency, gain, linewidth=1, label=label)
    axes.set_xlim(30, 100e3)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT/VIN (dB)")
    axes.legend(loc="lower center", fontsize=8)
    finish(figure, axes, f"BP response at Q code 7, tt ({VIEW})", output)


def plot_qsweep(run, output):
    """BP response at every Q code at the 2 kHz code, tt."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    colours = plt.cm.viridis
    scale = matplotlib.colors.Normalize(vmin=min(Q_CODES), vmax=max(Q_CODES))
    for code in Q_CODES:
        frequency, gain = read_curve(run / f"spec/qsweep/tt/qsweep_code_{code}")
        axes.semilogx(frequency, gain, color=colours(scale(code)), linewidth=1)
    axes.set_xlim(300, 15e3)
    axes.set_ylim(-40, 20)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT/VIN (dB)")

    # Name every code on a colour bar
    bar = figure.colorbar(matplotlib.cm.ScalarMappable(norm=scale, cmap=colours), ax=axes, ticks=list(Q_CODES))
    bar.set_label("Q code (Q = 8/(code+1))", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    finish(figure, axes, f"Q codes 0 to 15 at the 2 kHz code, tt ({VIEW})", output)


def plot_f0_law(run, output):
    """f0 against the f0 code from the model bench's transistor cases, at three corners."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    codes = np.arange(64)
    axes.plot(codes, (codes + 1) * 200.0, color="grey", linestyle=":", linewidth=0.8, zorder=1,
              label="(F+1) x 200 Hz")
    for corner in CORNERS:
        f0 = [measure.read_response(str(run / f"spec/model/{corner}/tune_f{code}_q7.txt"))["f0_hz"]
              for code in F_CODES]
        axes.plot(F_CODES, f0, marker="o", markersize=4, linewidth=1, zorder=2, label=corner)
    axes.set_xlabel("f0 code F")
    axes.set_ylabel("f0 (Hz)")
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, axes, f"f0 against code at Q code 7 ({VIEW})", output)


def plot_thd(run, output):
    """THD against input amplitude from the model's distortion runs, tt."""
    points = []
    for path in sorted((run / "spec/model/tt").glob("model_thd_*.txt")):
        mvpp = float(path.stem.removeprefix("model_thd_").replace("p", "."))
        time, value = thd.read_waveform(path)
        points.append((mvpp, thd.thd_percent(time, value)))
    if len(points) < 3:
        raise ValueError(f"{run}/spec/model/tt: fewer than three model distortion runs")
    points.sort()
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.loglog(*zip(*points), marker="o", linewidth=1, label="model, F = 9, Q code 7")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (mVpp)")
    axes.set_ylabel("THD at VOUT (%)")
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, axes, "THD against input at 2 kHz, tt (model)", output)


def plot_noise(run, output):
    """Output noise density at the 2 kHz code, tt."""
    frequency, density = read_curve(run / "spec/noise/tt/noise_density.txt")
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.loglog(frequency, np.abs(density) * 1e9, linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    finish(figure, axes, f"Output noise density at the 2 kHz code, Q code 7, tt ({VIEW})", output)


PLOTS = [("bp_response_tt.png", plot_bandpass), ("qsweep_tt.png", plot_qsweep), ("f0_law.png", plot_f0_law),
         ("thd_model_tt.png", plot_thd), ("noise_tt.png", plot_noise)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--run", default="build/signoff/alpiq", type=pathlib.Path)
    parser.add_argument("--output", default="doc", type=pathlib.Path)
    arguments = parser.parse_args()
    status = 0
    for name, plot in PLOTS:
        try:
            plot(arguments.run, arguments.output / name)
        except (OSError, ValueError, measure.MeasureError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
