# ============================================================================
# model.py             Real-number model: parameters, runs and figures
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from delta_tune.benchdeck import BenchError, bench_cells, deck_body, figures_of, run_deck, trim_code

ROOT    = Path(__file__).resolve().parents[1]
BINARY  = ROOT / "build" / "model" / "dt_model"
SOURCES = (
    "model/dt_model_tb.sv",
    "model/dt_model.sv",
    "model/dt_dac_model.sv",
    "model/dt_biquad_model.sv",
    "rtl/dt_logic.sv",
    "rtl/dt_modulator.sv",
    "rtl/dt_thermometer.sv",
)

CELLS           = 31
PARAMETER_NAMES = tuple(f"i{k}" for k in range(CELLS)) + (
    "rp", "rn", "gm1", "gm2", "gm3", "gm4", "gx", "go", "c1", "c2")

CLOCK_HZ        = 1 / 8.138e-9      # the testbench clock, 8138 ps
RUN_TIMEOUT_S   = 600

# Step run for the cutoff
STEP_CODES         = (9, 22)
STEP_CLOCKS_BEFORE = 1229           # 10 us
STEP_CLOCKS_AFTER  = 2458           # 20 us
SETTLED            = 1e-5           # of the step, over the last fifth of each side
GRID_START_HZ      = 1e3
GRID_PER_DECADE    = 80

# Tone run for the SFDR
SFDR_CLOCKS        = 2**16
SFDR_TONE_BIN      = 53             # 99.4 kHz, odd so that the record holds no shorter period
SFDR_SETTLE_CLOCKS = 2048
SFDR_SIGMA         = 0.0025
SFDR_BAND_HZ       = 1e6

# Long tone run for the noise of the cell mismatch
NOISE_CLOCKS       = 2**20          # 8.53 ms, bins of 117 Hz
NOISE_TONE_BIN     = 849            # 99.5 kHz, odd as above
NOISE_HZ           = (1e3, 10e3, 100e3)
NOISE_BAND         = math.sqrt(2)   # an octave, f / NOISE_BAND to f * NOISE_BAND
NOISE_TONE_GUARD   = 2              # bins each side of the tone, the Hann main lobe
NOISE_LEAST_BINS   = 4

# Block runs for the parameters
NODE             = re.compile(r"^node (\w+) = (\S+)\s*$")
NODES            = ("dacp", "dacn", "xp", "xn", "outp", "outn", "cmx", "cmo", "gm_vbp", "gm_vbn")
TWO_PORT_HZ      = 1e6          # frequency of the node admittance runs
BIAS_AGREEMENT_V = 1e-3         # core levels of the sweep deck against the block's

_NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")

# Options of each mode of the testbench, passed as +name=value, and the
# columns that it writes
MODES = {
    "step":  (("code_a", "code_b", "clocks_before", "clocks_after"), ("t", "vo", "vx")),
    "tone":  (("tone_bin", "clocks", "settle_clocks"), ("vo",)),
    "level": (("word", "clocks", "settle_clocks"), ("vo",)),
}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def designed_parameters():
    """Designed values of the macro, not those of any run."""
    parameters = {f"i{k}": 10e-6 for k in range(CELLS)}
    parameters.update({
        "rp":  1e3,
        "rn":  1e3,
        "gm1": 100e-6,
        "gm2": 200e-6,
        "gm3": 200e-6,
        "gm4": 200e-6,
        "gx":  0.0,
        "go":  5e-6,        # output pair and the board's 100 kOhm per pin
        "c1":  22.8e-12,
        "c2":  45.6e-12,
    })
    return parameters


def _checked(parameters, where):
    unknown = sorted(set(parameters) - set(PARAMETER_NAMES))
    if unknown:
        raise ModelError(f"{where}: unknown parameter {', '.join(unknown)}")
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ModelError(f"{where}: missing parameter {', '.join(missing)}")

    values = {}
    for name in PARAMETER_NAMES:
        try:
            value = float(parameters[name])
        except (TypeError, ValueError) as error:
            raise ModelError(f"{where}: {name} = {parameters[name]!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} = {value} is not finite")
        values[name] = value
    if values["c1"] <= 0 or values["c2"] <= 0:
        raise ModelError(f"{where}: c1 and c2 must be positive")
    return values


def read_parameters(path):
    """Parameters from a file of 'name value' lines, '#' starting a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path} line {number}: expected 'name value', found {len(fields)} fields")
        name, value = fields
        if name not in PARAMETER_NAMES:
            raise ModelError(f"{path} line {number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path} line {number}: {name} given twice")
        if not _NUMBER.fullmatch(value):
            raise ModelError(f"{path} line {number}: {name} value '{value}' is no number")
        values[name] = float(value)
    return _checked(values, path)


def write_parameters(path, parameters, header_lines=()):
    """Parameter file that dt_model reads; values are written to round-trip exactly."""
    path = Path(path)
    values = _checked(parameters, path)
    lines = []
    for header in header_lines:
        if "\n" in header:
            raise ModelError(f"{path}: header line {header!r} holds a line break")
        lines.append(f"# {header}".rstrip())
    lines += [f"{name:<4} {values[name]!r}" for name in PARAMETER_NAMES]
    path.write_text("\n".join(lines) + "\n")


def with_currents(parameters, currents):
    """Copy of the parameters with the 31 cell currents replaced."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,):
        raise ModelError(f"expected {CELLS} cell currents, got shape {currents.shape}")
    result = dict(parameters)
    result.update({f"i{k}": float(current) for k, current in enumerate(currents)})
    return result


# ----------------------------------------------------------------------------
# Parameters from block runs
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """A wrdata table with its header, refused unless it has the given columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: {table.shape[1]} columns or non-finite values, not {columns} finite columns")
    return table


def unit_currents(path):
    """Cell currents and load resistors from the array's sweep over codes 0 to 31.

    Cell k moves from the N load to the P load between codes k and k + 1, so
    its current is the mean of the rise on one side and the fall on the other.
    Each load is the ratio of its voltage to its current, fitted over the sweep.
    """
    table = read_table(path, 5)
    if len(table) != CELLS + 1 or not np.allclose(table[:, 0], np.arange(CELLS + 1)):
        raise BenchError(f"{path}: the sweep does not hold codes 0 to {CELLS}")
    vp, vn, ip, i_n = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    currents = (np.diff(ip) - np.diff(i_n)) / 2
    if np.any(currents <= 0):
        raise BenchError(f"{path}: a cell current is not positive")
    rp = float(np.dot(vp, ip) / np.dot(ip, ip))
    rn = float(np.dot(vn, i_n) / np.dot(i_n, i_n))
    return [float(current) for current in currents], rp, rn


def transconductances(path):
    """Gm1 to Gm4 as the slope of each output current against the swept input."""
    table = read_table(path, 13)
    sweep = table[:, 0]
    if len(sweep) < 5 or sweep.min() >= 0 or sweep.max() <= 0:
        raise BenchError(f"{path}: the sweep does not span zero")

    def slope(plus, minus):
        current = (table[:, plus] - table[:, minus]) / 2
        return float(np.polyfit(sweep, current, 1)[0])

    gm = {"gm1": slope(1, 2), "gm2": slope(3, 4) + slope(5, 6), "gm3": slope(7, 8), "gm4": slope(9, 10)}
    for name, value in gm.items():
        if not value > 0:
            raise BenchError(f"{path}: {name} is {value:.4g} S, not positive")
    return gm, float(table[len(table) // 2, 11]), float(table[len(table) // 2, 12])


def admittances(path_x, path_o, frequency_hz=TWO_PORT_HZ):
    """Two-port admittance matrix of nodes x and o from unit currents into each.

    Each file holds the differential voltages of x and o (real and imaginary
    parts) for half a unit of current into each pin of one node and out of
    the other, so one node current per differential volt is 0.5 / v.
    """
    impedance = np.zeros((2, 2), complex)
    for column, path in enumerate((path_x, path_o)):
        table = read_table(path, 5)
        if len(table) != 1 or not math.isclose(table[0, 0], frequency_hz, rel_tol=1e-6):
            raise BenchError(f"{path}: not one point at {frequency_hz:g} Hz")
        impedance[0, column] = complex(table[0, 1], table[0, 2]) / 0.5
        impedance[1, column] = complex(table[0, 3], table[0, 4]) / 0.5
    return np.linalg.inv(impedance)


def node_parameters(matrix, gm3, frequency_hz=TWO_PORT_HZ):
    """C and G of nodes x and o: C = Im Y / w, G = Re Y, less Gm3's own share on x."""
    omega = 2 * math.pi * frequency_hz
    return {"c1": matrix[0, 0].imag / omega, "gx": matrix[0, 0].real - gm3,
            "c2": matrix[1, 1].imag / omega, "go": matrix[1, 1].real}


def with_levels(lines, code, levels):
    """The transconductor deck with the block's trim code and node levels written in."""
    result, replaced = [], set()
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".param trim_code"):
            line = f".param trim_code = {code}"
            replaced.add("trim_code")
        elif lowered.startswith(".param node_"):
            names = re.findall(r"node_(\w+)=", lowered)
            line = ".param " + " ".join(f"node_{name}={levels[name]:.6g}" for name in names)
            replaced.update(names)
        result.append(line)
    missing = {"trim_code", "dacp", "dacn", "xp", "xn", "outp", "outn", "cmx", "cmo"} - replaced
    if missing:
        raise BenchError(f"the transconductor deck has no {', '.join(sorted(missing))} to set")
    return result


def capture_only(lines):
    """The trim bench up to its returned code: its later runs serve the trim rows alone."""
    marker = 'echo "trim_code = $&returned"'
    ends = [index for index, line in enumerate(lines) if line.strip() == marker]
    closes = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1 or not closes or closes[-1] < ends[0]:
        raise BenchError("the trim bench has no single trim_code line inside its control section")
    return lines[:ends[0] + 1] + lines[closes[-1]:]


def with_code(lines, code):
    result = [f".param trim_code = {code}" if line.strip().lower().startswith(".param trim_code") else line
              for line in lines]
    if result == lines:
        raise BenchError("the block deck has no trim code to set")
    return result


def without_cutoff(lines):
    """The block deck less its .ac sweep for the transistors' cutoff, from its ac line to its echo."""
    marker = 'echo "transistor_cutoff_hz = $&fc"'
    ends = [index for index, line in enumerate(lines) if line.strip() == marker]
    starts = [index for index, line in enumerate(lines) if line.strip().lower().startswith("ac dec")]
    if len(ends) != 1 or len(starts) != 1 or starts[0] > ends[0]:
        raise BenchError("the block deck has no single cutoff sweep ending in its transistor_cutoff_hz line")
    return lines[:starts[0]] + lines[ends[0] + 1:]


@dataclass
class Extraction:
    code: int
    parameters: dict
    matrix: np.ndarray                 # admittance of nodes x and o at TWO_PORT_HZ
    transistor_hz: float | None        # None where the cutoff sweep was left out


def extract_parameters(work, netlist, transistor_cutoff=True):
    """Every model parameter from the block runs at the corner of the sign-off header.

    The trim capture gives the code, the block's operating point and node
    admittances at that code give C and G of nodes x and o and the levels for
    the transconductor sweeps, and the array's DC sweep gives the cell currents
    and loads. Each run is made in its own folder under work.
    """
    work = Path(work)
    cells, skipped = bench_cells(netlist)

    def deck(name):
        return deck_body(ROOT / "benches" / f"{name}.sp", cells, skipped)

    # block capture and trim at this corner
    capture = figures_of(run_deck("capture", capture_only(deck("trim")), work / "capture"))
    code = trim_code(capture.get("trim_code"))

    # operating point and node admittances at that code
    block = with_code(deck("model_block"), code)
    if not transistor_cutoff:
        block = without_cutoff(block)
    output = run_deck("block", block, work / "block")
    levels = {match[1]: float(match[2]) for line in output.splitlines() if (match := NODE.match(line))}
    if set(levels) != set(NODES):
        raise BenchError(f"the block run gave node levels {sorted(levels)}, not {sorted(NODES)}")
    transistor_hz = None
    if transistor_cutoff:
        transistor_hz = figures_of(output).get("transistor_cutoff_hz")
        if transistor_hz is None or not transistor_hz > 0:
            raise BenchError("the block run gave no cutoff")
    matrix = admittances(work / "block/inject_x.txt", work / "block/inject_o.txt")

    # transconductors, each swept at the block's levels
    run_deck("gm", with_levels(deck("model_gm"), code, levels), work / "gm")
    gm, vbp, vbn = transconductances(work / "gm/gm_sweep.txt")
    if abs(vbp - levels["gm_vbp"]) > BIAS_AGREEMENT_V or abs(vbn - levels["gm_vbn"]) > BIAS_AGREEMENT_V:
        raise BenchError(f"the sweep's core sits at {vbp:.4f} / {vbn:.4f} V, the block's at "
                         f"{levels['gm_vbp']:.4f} / {levels['gm_vbn']:.4f} V")

    # unit currents of the drawn array
    run_deck("array", deck("model_array"), work / "array")
    currents, rp, rn = unit_currents(work / "array/array_sweep.txt")

    parameters = {f"i{index}": current for index, current in enumerate(currents)}
    parameters.update(rp=rp, rn=rn, **gm, **node_parameters(matrix, gm["gm3"]))
    return Extraction(code, _checked(parameters, "extracted parameters"), matrix, transistor_hz)


# ----------------------------------------------------------------------------
# Closed forms of the biquad
# ----------------------------------------------------------------------------

def _coefficients(p):
    """Numerator and denominator a s^2 + b s + c of the transfer vo / vin."""
    p = _checked(p, "parameters")
    damping = p["gm3"] + p["gx"]
    a = p["c1"] * p["c2"]
    b = damping * p["c2"] + p["go"] * p["c1"]
    c = p["gm2"] * p["gm4"] + p["go"] * damping
    if b <= 0 or c <= 0:
        raise ModelError(f"the parameters give no stable low pass (s term {b:.3g}, constant term {c:.3g})")
    return p["gm1"] * p["gm4"], a, b, c


def dc_gain(p):
    numerator, _, _, c = _coefficients(p)
    return numerator / c


def closed_form_response(p, f_hz):
    numerator, a, b, c = _coefficients(p)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    response = numerator / (a * s**2 + b * s + c)
    return complex(response) if response.ndim == 0 else response


def closed_form_cutoff_hz(p):
    """-3 dB frequency of |H(jw)| against |H(0)|."""
    _, a, b, c = _coefficients(p)

    # |c - a w^2 + j b w|^2 = 2 c^2 is a quadratic in x = w^2. The form is
    # chosen by the sign of the middle term to avoid cancellation.
    middle = b**2 - 2 * a * c
    root = math.sqrt(middle**2 + 4 * a**2 * c**2)
    x = 2 * c**2 / (middle + root) if middle >= 0 else (root - middle) / (2 * a**2)
    return math.sqrt(x) / (2 * math.pi)


def closed_form_q(p):
    _, a, b, c = _coefficients(p)
    return math.sqrt(a * c) / b


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def binary_path():
    """The Verilator build of dt_model_tb, refused when missing or stale."""
    if not BINARY.is_file() or not os.access(BINARY, os.X_OK):
        raise ModelError(f"{BINARY} is not built, run make model")
    built = BINARY.stat().st_mtime
    for source in SOURCES:
        source_path = ROOT / source
        if not source_path.is_file():
            raise ModelError(f"model source {source_path} is missing")
        if source_path.stat().st_mtime > built:
            raise ModelError(f"{BINARY} is older than {source}, run make model")
    return BINARY


def _options(mode, options):
    if mode not in MODES:
        raise ModelError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    names, _ = MODES[mode]
    unknown = sorted(set(options) - set(names))
    missing = [name for name in names if name not in options]
    if unknown or missing:
        raise ModelError(f"mode {mode} takes exactly the options {', '.join(names)}"
                         f" (unknown: {', '.join(unknown) or 'none'}, missing: {', '.join(missing) or 'none'})")
    for name in names:
        value = options[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ModelError(f"option {name} = {value!r} is not an integer")
    return [f"+{name}={int(options[name])}" for name in names]


def _expected_rows(mode, options, substeps):
    if mode == "step":
        return (options["clocks_before"] + options["clocks_after"]) * substeps
    return options["clocks"]


def _read_output(path, mode, options, dem):
    _, columns = MODES[mode]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the model wrote no output {path}: {error.strerror}") from error

    head = [f"# dem {dem}", f"# mode {mode}", f"# columns {' '.join(columns)}"]
    if lines[:3] != head:
        raise ModelError(f"{path}: header {lines[:3]} is not {head}")
    substeps = 1
    body_start = 3
    if mode == "step":
        match = re.fullmatch(r"# substeps (\d+)", lines[3] if len(lines) > 3 else "")
        if not match:
            raise ModelError(f"{path}: no substeps line")
        substeps = int(match[1])
        body_start = 4

    end = re.fullmatch(r"# end (\d+)", lines[-1]) if len(lines) > body_start else None
    if end is None:
        raise ModelError(f"{path}: no end line, the run stopped early")
    body = lines[body_start:-1]
    expected = _expected_rows(mode, options, substeps)
    if int(end[1]) != len(body) or len(body) != expected:
        raise ModelError(f"{path}: {len(body)} rows, end line says {end[1]}, expected {expected}")

    try:
        table = np.array([line.split() for line in body], dtype=float)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable row ({error})") from error
    if table.shape != (expected, len(columns)):
        raise ModelError(f"{path}: table of shape {table.shape}, expected {(expected, len(columns))}")
    if not np.isfinite(table).all():
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise ModelError(f"{path}: row {row + 1} is not finite: {body[row]}")
    return {name: table[:, index].copy() for index, name in enumerate(columns)}


def run_model(parameters, workdir, mode, dem=0, **options):
    """Run dt_model_tb once and return its columns as arrays, by name.

    dem is the DEM pin, 0 for the thermometer code and 1 for data-weighted
    averaging; the step mode bypasses the decoder, so there it changes nothing.
    Modes and their options (all integers, all required):
      step   code_a, code_b, clocks_before, clocks_after. The DAC holds
             code_a, bypassing the modulator, and takes code_b on edge
             clocks_before. Returns t (s, zero at the step), vo and vx (V,
             differential) at every sub-step.
      tone   tone_bin, clocks, settle_clocks. Full-scale sine word of
             tone_bin periods in clocks, vo once a clock after settling.
      level  word, clocks, settle_clocks. Constant word, vo once a clock.
    """
    plusargs = _options(mode, options)
    if isinstance(dem, bool) or not isinstance(dem, (int, np.integer)) or dem not in (0, 1):
        raise ModelError(f"dem = {dem!r} is neither 0 nor 1")
    dem = int(dem)
    binary = binary_path()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    parameter_path = workdir / "model.params"
    output_path = workdir / f"{mode}.txt"
    log_path = workdir / f"{mode}.log"

    write_parameters(parameter_path, parameters, header_lines=[f"model parameters of the {mode} run"])
    output_path.unlink(missing_ok=True)
    command = [str(binary), f"+params={parameter_path}", f"+mode={mode}", f"+out={output_path}", f"+dem={dem}",
               *plusargs]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the model ran over {RUN_TIMEOUT_S} s in mode {mode}") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise ModelError(f"the model exited with status {result.returncode} in mode {mode}:\n{tail}")
    return _read_output(output_path, mode, options, dem)


# ----------------------------------------------------------------------------
# Cutoff from the model's step
# ----------------------------------------------------------------------------

def _check_flat(values, step, side):
    tail = values[-max(len(values) // 5, 1):]
    spread = float(np.max(np.abs(tail - values[-1])))
    if spread > SETTLED * abs(step):
        raise ModelError(f"the step response is not settled {side} the step"
                         f" ({spread:.3g} V over the last fifth against a {step:.3g} V step)")


def _transfer(increments, times, f_hz):
    """DTFT of the step's increments at each frequency, relative to DC."""
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    result = np.empty(len(f_hz), dtype=complex)
    for start in range(0, len(f_hz), 16):
        chunk = f_hz[start:start + 16]
        # A sum rather than a matrix product, so that BLAS takes no extra threads
        result[start:start + 16] = (np.exp(-2j * math.pi * np.outer(chunk, times)) * increments).sum(axis=1)
    return result / increments.sum()


def cutoff_from_step(t, vo):
    """-3 dB cutoff against DC from a step response, with t = 0 at the step.

    The increments of the sampled step are the impulse response integrated
    over each sample interval, so their DTFT is the transfer function. The
    first crossing of 1/sqrt(2) is found on a log grid and then bisected.
    """
    t = np.asarray(t, dtype=float)
    vo = np.asarray(vo, dtype=float)
    if t.ndim != 1 or t.shape != vo.shape:
        raise ModelError("t and vo must be 1-D arrays of the same length")
    if not (np.isfinite(t).all() and np.isfinite(vo).all()):
        raise ModelError("the step record is not finite")
    if np.any(np.diff(t) <= 0):
        raise ModelError("the step record's time does not rise")
    before = t <= 0
    if before.sum() < 5 or (~before).sum() < 100:
        raise ModelError("the step record needs samples before and after t = 0")

    first = int(np.count_nonzero(before)) - 1
    step = vo[-1] - vo[first]
    if step == 0:
        raise ModelError("the record holds no step")
    _check_flat(vo[:first + 1], step, "before")
    _check_flat(vo[first + 1:], step, "after")

    increments = np.diff(vo[first:])
    times = t[first + 1:]
    interval = float(np.min(np.diff(t)))
    limit = 0.25 / interval
    if limit <= GRID_START_HZ:
        raise ModelError(f"sample interval {interval:.3g} s is too long for a cutoff")
    count = int(math.ceil(math.log10(limit / GRID_START_HZ) * GRID_PER_DECADE)) + 1
    grid = np.geomspace(GRID_START_HZ, limit, count)
    gain = np.abs(_transfer(increments, times, grid))

    level = 1 / math.sqrt(2)
    below = np.flatnonzero(gain < level)
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB crossing between "
                         f"{GRID_START_HZ:.3g} Hz and {limit:.3g} Hz in the step response")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(_transfer(increments, times, middle)[0]) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def model_cutoff_hz(parameters, workdir):
    """Cutoff of the model's own step from code 9 to code 22."""
    run = run_model(parameters, workdir, "step", code_a=STEP_CODES[0], code_b=STEP_CODES[1],
                    clocks_before=STEP_CLOCKS_BEFORE, clocks_after=STEP_CLOCKS_AFTER)
    return cutoff_from_step(run["t"], run["vo"])


# ----------------------------------------------------------------------------
# SFDR
# ----------------------------------------------------------------------------

def draw_cell_currents(seed, sigma=SFDR_SIGMA, nominal=10e-6):
    """31 cell currents, independent and normal about nominal, from one seed."""
    generator = np.random.default_rng(seed)
    return nominal * (1 + sigma * generator.standard_normal(CELLS))


def sfdr_dbc(samples, clock_hz, tone_bin, band_hz=SFDR_BAND_HZ):
    """Fundamental against the largest other bin from bin 1 up to band_hz.

    The tone must be coherent, tone_bin whole periods in the record, because
    no window is applied.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise ModelError("sfdr_dbc needs a 1-D record of at least 16 samples")
    if not np.isfinite(samples).all():
        raise ModelError("the SFDR record is not finite")
    top = min(int(math.floor(band_hz * len(samples) / clock_hz)), len(samples) // 2)
    if not 1 <= tone_bin <= top:
        raise ModelError(f"tone bin {tone_bin} is outside bins 1 to {top} of the band")
    if top < 2:
        raise ModelError("the band holds no bin besides the tone")

    spectrum = np.abs(np.fft.rfft(samples))
    band = spectrum[1:top + 1]
    fundamental = spectrum[tone_bin]
    spur = np.delete(band, tone_bin - 1).max()
    if fundamental == 0 or spur == 0:
        raise ModelError("the SFDR is undefined (zero tone or zero spur)")
    return 20 * math.log10(fundamental / spur)


def redrawn(parameters, seed, sigma=SFDR_SIGMA):
    """The parameters with the 31 cell currents drawn afresh about their mean.

    The spread of the given currents is dropped: an extracted array is one
    sample of mismatch, and the draw stands for any part.
    """
    nominal = float(np.mean([_checked(parameters, "parameters")[f"i{k}"] for k in range(CELLS)]))
    if not nominal > 0:
        raise ModelError(f"the mean cell current is {nominal:.4g} A, not positive")
    return with_currents(parameters, draw_cell_currents(seed, sigma=sigma, nominal=nominal))


def model_sfdr(parameters, workdir, seed, dem):
    """SFDR of the model with cell currents drawn at SFDR_SIGMA about the
    mean of the given ones, over SFDR_CLOCKS of a full-scale tone."""
    run = run_model(redrawn(parameters, seed), workdir, "tone", dem=dem, tone_bin=SFDR_TONE_BIN,
                    clocks=SFDR_CLOCKS, settle_clocks=SFDR_SETTLE_CLOCKS)
    return sfdr_dbc(run["vo"], CLOCK_HZ, SFDR_TONE_BIN)


# ----------------------------------------------------------------------------
# Noise of the cell mismatch
# ----------------------------------------------------------------------------

def band_density(samples, clock_hz, f_hz, tone_bin, band=NOISE_BAND, guard=NOISE_TONE_GUARD):
    """Noise density in V/rtHz at f_hz: the one-sided Hann periodogram,
    averaged in power over f_hz / band to f_hz * band.

    The bins within guard of tone_bin are left out, because the mismatch
    moves the tone's own amplitude, which is no noise.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise ModelError("band_density needs a 1-D record of at least 16 samples")
    if not np.isfinite(samples).all():
        raise ModelError("the noise record is not finite")

    window = np.hanning(len(samples))
    power = 2 * np.abs(np.fft.rfft(samples * window))**2 / (clock_hz * np.sum(window**2))
    bins = np.arange(len(power))
    frequency = bins * clock_hz / len(samples)
    chosen = (frequency >= f_hz / band) & (frequency <= f_hz * band) & (np.abs(bins - tone_bin) > guard)
    if np.count_nonzero(chosen) < NOISE_LEAST_BINS:
        raise ModelError(f"the band about {f_hz:g} Hz holds {np.count_nonzero(chosen)} bins of the record, "
                         f"fewer than {NOISE_LEAST_BINS}")
    return math.sqrt(float(np.mean(power[chosen])))


def mismatch_noise(parameters, workdir, seed, dem, clocks=NOISE_CLOCKS, tone_bin=NOISE_TONE_BIN):
    """Output noise density that the drawn cells add, in V/rtHz at each of NOISE_HZ.

    The model runs a full-scale tone twice, once with the cells drawn as for
    the SFDR and once with every cell at the mean of that draw, so that the
    difference of the two outputs is the mismatch alone, through the model's
    own filter, and holds no gain error of the draw's mean.
    """
    workdir = Path(workdir)
    drawn = redrawn(parameters, seed)
    mean = float(np.mean([drawn[f"i{k}"] for k in range(CELLS)]))
    equal = with_currents(drawn, np.full(CELLS, mean))

    outputs = []
    for name, cells in (("drawn", drawn), ("equal", equal)):
        run = run_model(cells, workdir / name, "tone", dem=dem, tone_bin=tone_bin, clocks=clocks,
                        settle_clocks=SFDR_SETTLE_CLOCKS)
        outputs.append(run["vo"])
        # About 20 MB each at the default length, so the records go once read.
        (workdir / name / "tone.txt").unlink()

    difference = outputs[0] - outputs[1]
    return {f_hz: band_density(difference, CLOCK_HZ, f_hz, tone_bin) for f_hz in NOISE_HZ}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m delta_tune.model",
                                     description="Write the designed model parameters to a file.")
    parser.add_argument("output", metavar="PARAMS")
    arguments = parser.parse_args(argv)
    try:
        write_parameters(arguments.output, designed_parameters(),
                         header_lines=["Designed parameters of dt_model, written by python3 -m delta_tune.model"])
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
