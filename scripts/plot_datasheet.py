#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py    Datasheet curves from the run folders of a sign-off run
# ============================================================================
# Reads what the benches wrote in their run folders and draws four small PNGs:
#   step_corners.png    whole-macro step (macro_step.txt) at every corner
#   response_codes.png  filter response at trim codes 0, 7 and 15 (noise bench)
#   noise_spectrum.png  output noise at code 0, its largest groups, the budget
#   trim_law.png        cutoff against code: designed law and the transistors
#   one_trim.png        cutoff over temperature and supply after one trim at 27 C
#                       (from the one_trim configuration's run, a second folder)
# A missing or malformed file stops the script, so no plot is made from part
# of a run.

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = (0, 7, 15)
NOMINAL_CODE = 7
NOISE_CODE = 0             # the noisiest code, with the least Gm
NOISE_CORNER = "ss_hot"    # the noisiest corner
SPEC_NOISE_NV = 80
# The oscillator's own noise as a tuning-input density (reference thesis,
# section 4.1.1): frequency (Hz), nV/rtHz
OSCILLATOR_BUDGET = ((100, 100), (1e3, 63), (10e3, 112))
FIXED_UNITS = 16           # designed law: cutoff in proportion to 16 + code
STEP_AT_S = 200e-9         # word step of the macro_step bench
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def corner_of(path, runs):
    """The corner named by a folder of the run path, below the bench's folder."""
    names = [part for part in path.relative_to(runs).parts if part in CORNERS]
    if len(names) != 1:
        raise PlotError(f"{path}: no single corner in its path")
    return names[0]


def files_by_corner(runs, bench, name):
    """{corner: path} of one file name under a bench's run folders, one per corner."""
    found = {}
    for path in sorted((runs / bench).rglob(name)):
        corner = corner_of(path, runs)
        if corner in found:
            raise PlotError(f"{bench}: two runs at {corner} wrote {name}")
        found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{bench}: no {name} at {', '.join(missing)} under {runs / bench}")
    return found


def table(path, columns=None):
    """A wrdata table with a header of vector names."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if columns is not None and values.shape[1] != columns:
        raise PlotError(f"{path}: {values.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(values)) or len(values) < 2:
        raise PlotError(f"{path}: fewer than two rows or a value that is not finite")
    return names, values


def response(path):
    """Frequency and complex gain from the DAC nodes to the output."""
    _, values = table(path, 5)
    frequency = values[:, 0]
    gain = (values[:, 1] + 1j * values[:, 2]) / (values[:, 3] + 1j * values[:, 4])
    return frequency, gain


def cutoff_hz(frequency, gain):
    """-3 dB frequency against the first point, by log interpolation."""
    level = 20 * np.log10(np.abs(gain) / abs(gain[0]))
    below = np.nonzero(level < -20 * math.log10(math.sqrt(2)))[0]
    if not len(below) or below[0] == 0:
        raise PlotError("the response does not cross -3 dB inside its sweep")
    k = below[0]
    target = -20 * math.log10(math.sqrt(2))
    share = (target - level[k - 1]) / (level[k] - level[k - 1])
    return float(10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1])))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def finish(figure, axis, path, title):
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def plot_step(runs, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, path in files_by_corner(runs, "macro_step", "macro_step.txt").items():
        _, values = table(path, 3)
        time, outp, outn = values.T
        axis.plot((time - STEP_AT_S) * 1e6, (outp - outn) * 1e3, linewidth=0.9, label=corner)
    axis.set_xlabel("time after the word step (us)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    finish(figure, axis, out / "step_corners.png", "Whole macro, word 0x4000 to 0xC000, extracted array")


def plot_response(runs, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    styles = {0: ":", NOMINAL_CODE: "-", 15: "--"}
    for code in CODES:
        for corner, path in files_by_corner(runs, "noise", f"response_code{code}.txt").items():
            if corner != "tt":
                continue
            frequency, gain = response(path)
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), styles[code], linewidth=1.0,
                          label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUTP - OUTN over DACP - DACN (dB)")
    axis.set_ylim(-60, 5)
    finish(figure, axis, out / "response_codes.png", "Filter response at trim codes 0, 7, 15, tt, .ac")


def plot_noise(runs, out):
    paths = files_by_corner(runs, "noise", f"noise_code{NOISE_CODE}.txt")
    names, values = table(paths[NOISE_CORNER])
    if names[:2] != ["frequency", "onoise_spectrum"] or len(names) != values.shape[1]:
        raise PlotError(f"{paths[NOISE_CORNER]}: header is not frequency, onoise_spectrum and the groups")
    frequency = values[:, 0]
    point = int(np.argmin(np.abs(frequency - 1e3)))
    groups = sorted(range(2, len(names)), key=lambda column: values[point, column], reverse=True)[:3]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        _, other = table(paths[corner])
        axis.loglog(other[:, 0], other[:, 1] * 1e9, linewidth=1.2 if corner == NOISE_CORNER else 0.6,
                    label=f"total, {corner}")
    for column in groups:
        axis.loglog(frequency, np.sqrt(values[:, column]) * 1e9, "--", linewidth=0.8,
                    label=f"{names[column]}, {NOISE_CORNER}")
    budget = np.array(OSCILLATOR_BUDGET)
    axis.loglog(budget[:, 0], budget[:, 1], "kv", markersize=5, label="oscillator budget")
    axis.loglog([100e3], [SPEC_NOISE_NV], "ks", markersize=4, label="specification, 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    finish(figure, axis, out / "noise_spectrum.png",
           f"Output noise, DAC at mid code, trim code {NOISE_CODE}, .noise")


def plot_trim_law(runs, out):
    codes = np.arange(16)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(codes, (FIXED_UNITS + codes) / (FIXED_UNITS + NOMINAL_CODE), "k-", linewidth=0.8,
              label="designed, (16 + code) / 23")
    cutoffs = {}
    for code in CODES:
        for corner, path in files_by_corner(runs, "noise", f"response_code{code}.txt").items():
            cutoffs[corner, code] = cutoff_hz(*response(path))
    for corner in CORNERS:
        ratios = [cutoffs[corner, code] / cutoffs[corner, NOMINAL_CODE] for code in CODES]
        axis.plot(CODES, ratios, "o", markersize=4, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel(f"cutoff over cutoff at code {NOMINAL_CODE}")
    finish(figure, axis, out / "trim_law.png", "Trim law: designed against the transistors' .ac cutoff")
    for corner in CORNERS:
        print("plot_datasheet: cutoff at codes 0, 7, 15, " + corner + ": "
              + ", ".join(f"{cutoffs[corner, code] / 1e6:.4f} MHz" for code in CODES))


ONE_TRIM_CORNERS = ("tt", "ss", "ff")
POINT = re.compile(r"^point (\S+) V, (\S+) C: cutoff (\S+) MHz, drift from 27 C and 1.2 V (\S+) %$")


def one_trim_points(runs):
    """{(corner, sample folder): [(vdd, temperature, drift %)]} from the one_trim bench's logs."""
    found = {}
    for path in sorted((runs / "one_trim").glob("*/run.log")):
        corner = path.parent.name.split("_sample_")[0]
        if corner not in ONE_TRIM_CORNERS:
            raise PlotError(f"{path}: corner {corner} is not one of {', '.join(ONE_TRIM_CORNERS)}")
        points = [(float(m[1]), float(m[2]), float(m[4])) for line in path.read_text().splitlines()
                  if (m := POINT.match(line))]
        if len(points) != 9:
            raise PlotError(f"{path}: {len(points)} points, not 9")
        found[corner, path.parent.name] = points
    missing = [corner for corner in ONE_TRIM_CORNERS if not any(key[0] == corner for key in found)]
    if missing:
        raise PlotError(f"one_trim: no run at {', '.join(missing)} under {runs / 'one_trim'}")
    return found


def plot_one_trim(runs, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    colours = dict(zip(ONE_TRIM_CORNERS, ("k", "tab:blue", "tab:red")))
    styles = {1.08: ":", 1.2: "-", 1.32: "--"}
    labelled = set()
    for (corner, _), points in one_trim_points(runs).items():
        for vdd, style in styles.items():
            line = sorted((temperature, drift) for supply, temperature, drift in points if supply == vdd)
            label = f"{corner}, {vdd} V" if (corner, vdd) not in labelled else None
            labelled.add((corner, vdd))
            axis.plot(*zip(*line), style, color=colours[corner], linewidth=0.8, marker=".", label=label)
    axis.axhspan(-1, 1, color="0.9", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("cutoff against 27 C, 1.2 V (%)")
    finish(figure, axis, out / "one_trim.png", "One trim at 27 C and 1.2 V, .ac at the returned code")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run's folders.")
    parser.add_argument("runs", type=Path, help="the spec folder of the run, holding one folder a bench")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--one-trim", type=Path, help="the spec folder of the one_trim configuration's run")
    arguments = parser.parse_args(argv)
    if not arguments.runs.is_dir():
        print(f"plot_datasheet: {arguments.runs} is not a folder", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_step(arguments.runs, arguments.out)
        plot_response(arguments.runs, arguments.out)
        plot_noise(arguments.runs, arguments.out)
        plot_trim_law(arguments.runs, arguments.out)
        if arguments.one_trim is not None:
            plot_one_trim(arguments.one_trim, arguments.out)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
