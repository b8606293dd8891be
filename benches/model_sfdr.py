#!/usr/bin/env python3
# ============================================================================
# model_sfdr.py        Model SFDR and DEM mismatch noise from block runs
# ============================================================================

import argparse
import os
import re
import shlex
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from delta_tune import model  # noqa: E402
from delta_tune.benchdeck import BenchError  # noqa: E402
from delta_tune.model import ModelError  # noqa: E402

REDRAW_SEED    = 1
DEM_ON         = 1
DEM_OFF        = 0
MODES          = (("sfdr_dbc", DEM_ON, "data-weighted averaging"),
                  ("sfdr_dem_off_dbc", DEM_OFF, "thermometer code"))
LIMIT_DBC      = 72.0
SWEEP_JOBS     = 2
SWEEP_CORNER   = "tt"
PARAMETER_FILE = "parameters.txt"
HEADER         = re.compile(r"# Written by benches/model_sfdr\.py at corner (\S+), trim code (\d+), "
                            r"from its own block runs")


def fail(message):
    sys.stdout.flush()
    print(f"model_sfdr: {message}", file=sys.stderr)
    return 1


def describe_run():
    return (f"{model.SFDR_CLOCKS} clocks, tone bin {model.SFDR_TONE_BIN} "
            f"({model.SFDR_TONE_BIN * model.CLOCK_HZ / model.SFDR_CLOCKS / 1e3:.2f} kHz), "
            f"full-scale word, cell sigma {model.SFDR_SIGMA * 100:.2f}% about the extracted mean")


def describe_modes():
    return ", ".join(f"{name} with DEM = {dem} ({meaning})" for name, dem, meaning in MODES)


def describe_noise():
    return (f"{model.NOISE_CLOCKS} clocks, tone bin {model.NOISE_TONE_BIN} "
            f"({model.NOISE_TONE_BIN * model.CLOCK_HZ / model.NOISE_CLOCKS / 1e3:.2f} kHz), DEM = {DEM_ON}, "
            "vo with the drawn cells less vo with every cell at their mean, Hann periodogram averaged in power "
            f"from f / {model.NOISE_BAND:.3g} to f x {model.NOISE_BAND:.3g} without the "
            f"{2 * model.NOISE_TONE_GUARD + 1} bins of the tone")


def describe_parameters(parameters):
    mean = np.mean([parameters[f"i{k}"] for k in range(model.CELLS)])
    return (f"mean cell current {mean * 1e6:.4f} uA, loads {parameters['rp']:.1f} and {parameters['rn']:.1f} Ohm, "
            f"Gm1 to Gm4 {parameters['gm1'] * 1e6:.1f}, {parameters['gm2'] * 1e6:.1f}, "
            f"{parameters['gm3'] * 1e6:.1f} and {parameters['gm4'] * 1e6:.1f} uS, "
            f"Gx {parameters['gx'] * 1e6:.2f} uS, Go {parameters['go'] * 1e6:.2f} uS, "
            f"C1 {parameters['c1'] * 1e12:.2f} pF, C2 {parameters['c2'] * 1e12:.2f} pF")


# ----------------------------------------------------------------------------
# Bench, at one corner
# ----------------------------------------------------------------------------

def bench():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # The SFDR needs no transistor cutoff, so that sweep is left out of the block run.
    extraction = model.extract_parameters(work, os.environ["SIGNOFF_NETLIST"], transistor_cutoff=False)
    parameters = extraction.parameters
    model.write_parameters(work / PARAMETER_FILE, parameters, header_lines=(
        f"Written by benches/model_sfdr.py at corner {corner}, trim code {extraction.code}, "
        "from its own block runs",))

    print(f"model_sfdr: corner {corner}, trim code {extraction.code}, {describe_parameters(parameters)}")
    print(f"model_sfdr: seed {REDRAW_SEED}, {describe_run()}, {describe_modes()}")
    for name, dem, _ in MODES:
        value = model.model_sfdr(parameters, work / f"tone_dem{dem}", REDRAW_SEED, dem)
        print(f"{name} = {value:.3f}")

    # Mismatch noise in DEM mode, in nV/rtHz as the noise rows. It is the
    # output with the drawn cells less the output with equal cells, both
    # through the model's filter, averaged in power over an octave.
    print(f"model_sfdr: mismatch noise of seed {REDRAW_SEED}, {describe_noise()}")
    noise = model.mismatch_noise(parameters, work / "dem_noise", REDRAW_SEED, DEM_ON)
    for f_hz, density in noise.items():
        print(f"dem_noise_{f_hz / 1e3:g}k_nv = {density * 1e9:.4g}")


# ----------------------------------------------------------------------------
# Seed sweep on the parameters of one bench run
# ----------------------------------------------------------------------------

def read_extracted(path):
    """Parameters that the bench wrote at the sweep's corner, with their trim code."""
    parameters = model.read_parameters(path)
    first = Path(path).read_text().splitlines()[0]
    match = HEADER.fullmatch(first)
    if match is None:
        raise ModelError(f"{path}: first line {first!r} does not name a model_sfdr run")
    if match[1] != SWEEP_CORNER:
        raise ModelError(f"{path}: parameters of corner {match[1]}, the sweep takes {SWEEP_CORNER}")
    return parameters, int(match[2])


def sweep(count, parameter_path, report, command):
    parameters, code = read_extracted(parameter_path)
    seeds = list(range(1, count + 1))

    # Each record is about 1 MB, so it goes once its SFDR is read.
    def run(seed):
        with tempfile.TemporaryDirectory(prefix=f"model_sfdr_{seed}_") as folder:
            return [model.model_sfdr(parameters, Path(folder) / f"tone_dem{dem}", seed, dem) for _, dem, _ in MODES]

    with ThreadPoolExecutor(max_workers=SWEEP_JOBS) as pool:
        values = np.array(list(pool.map(run, seeds)))

    def row(label, cells):
        return f"{label:<22}" + "".join(f"{cell:<24}" for cell in cells).rstrip()

    met = np.count_nonzero(values >= LIMIT_DBC, axis=0)
    names = [name for name, _, _ in MODES]
    lines = [
        "# Generated by make model-sfdr-sweep; do not edit.",
        f"# Parameters from {parameter_path}, written by signoff sim of the model_sfdr bench at {SWEEP_CORNER}",
        f"# (block runs on the extracted dt_array and the schematics of the other blocks), trim code {code}:",
        f"# {describe_parameters(parameters)}.",
        f"# Seeds run by {command}.",
        f"# Model in-band SFDR, {describe_run()}, cell currents from numpy default_rng(seed),",
        f"# {describe_modes()}.",
        "",
        row("seeds", [str(count)]),
        "",
        row("", names),
        row(f"yield at {LIMIT_DBC:.0f} dBc", [f"{100 * hits / count:.1f} % ({hits} of {count})" for hits in met]),
        row("median", [f"{value:.2f} dBc" for value in np.median(values, axis=0)]),
        row("10th percentile", [f"{value:.2f} dBc" for value in np.percentile(values, 10, axis=0)]),
        row("90th percentile", [f"{value:.2f} dBc" for value in np.percentile(values, 90, axis=0)]),
        row("least", [f"{value:.2f} dBc" for value in values.min(axis=0)]),
        row("greatest", [f"{value:.2f} dBc" for value in values.max(axis=0)]),
        "",
        ("seed" + "".join(f"  {name:>16}      " for name in names)).rstrip(),
    ]
    summary = lines[8:-2]
    for seed, pair in zip(seeds, values):
        cells = "".join(f"  {value:16.3f}  " + ("miss" if value < LIMIT_DBC else "    ") for value in pair)
        lines.append((f"{seed:4d}" + cells).rstrip())
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(summary))


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band SFDR of the real-number model.")
    parser.add_argument("--sweep", type=int, metavar="SEEDS", help="run seeds 1 to SEEDS and write a report")
    parser.add_argument("--parameters", type=Path, help="parameter file of a model_sfdr run at tt")
    parser.add_argument("--report", type=Path, help="report file of the sweep")
    arguments = parser.parse_args(argv)

    try:
        if arguments.sweep is None:
            bench()
        else:
            if arguments.sweep < 1 or arguments.parameters is None or arguments.report is None:
                return fail("--sweep needs a positive seed count, --parameters and --report")
            command = "python3 benches/model_sfdr.py " + shlex.join(sys.argv[1:] if argv is None else argv)
            sweep(arguments.sweep, arguments.parameters, arguments.report, command)
    except (BenchError, ModelError, OSError) as error:
        return fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
