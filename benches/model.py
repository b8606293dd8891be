#!/usr/bin/env python3
# ============================================================================
# model.py             Model parameters from block runs, cutoff check
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from delta_tune import model  # noqa: E402
from delta_tune.benchdeck import (  # noqa: E402
    ROOT, BenchError, bench_cells, deck_body, figures_of, run_deck, trim_code)

NODE = re.compile(r"^node (\w+) = (\S+)\s*$")
NODES = ("dacp", "dacn", "xp", "xn", "outp", "outn", "cmx", "cmo", "gm_vbp", "gm_vbn")
CELLS = 31
TWO_PORT_HZ = 1e6          # frequency of the node admittance runs
BIAS_AGREEMENT_V = 1e-3    # core levels of the sweep deck against the block's


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Parameters from the block runs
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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    cells, skipped = bench_cells(netlist)

    # block capture and trim at this corner
    capture = figures_of(run_deck("capture", capture_only(deck_body(ROOT / "benches/trim.sp", cells, skipped)),
                                  work / "capture"))
    code = trim_code(capture.get("trim_code"))

    # operating point, transistors' cutoff and node admittances at that code
    output = run_deck("block", with_code(deck_body(ROOT / "benches/model_block.sp", cells, skipped), code),
                      work / "block")
    levels = {match[1]: float(match[2]) for line in output.splitlines() if (match := NODE.match(line))}
    if set(levels) != set(NODES):
        raise BenchError(f"the block run gave node levels {sorted(levels)}, not {sorted(NODES)}")
    transistor_hz = figures_of(output).get("transistor_cutoff_hz")
    if transistor_hz is None or not transistor_hz > 0:
        raise BenchError("the block run gave no cutoff")
    matrix = admittances(work / "block/inject_x.txt", work / "block/inject_o.txt")

    # transconductors, each swept at the block's levels
    run_deck("gm", with_levels(deck_body(ROOT / "benches/model_gm.sp", cells, skipped), code, levels), work / "gm")
    gm, vbp, vbn = transconductances(work / "gm/gm_sweep.txt")
    if abs(vbp - levels["gm_vbp"]) > BIAS_AGREEMENT_V or abs(vbn - levels["gm_vbn"]) > BIAS_AGREEMENT_V:
        raise BenchError(f"the sweep's core sits at {vbp:.4f} / {vbn:.4f} V, the block's at "
                         f"{levels['gm_vbp']:.4f} / {levels['gm_vbn']:.4f} V")

    # unit currents of the drawn array
    run_deck("array", deck_body(ROOT / "benches/model_array.sp", cells, skipped), work / "array")
    currents, rp, rn = unit_currents(work / "array/array_sweep.txt")

    # model at these parameters
    parameters = {f"i{index}": current for index, current in enumerate(currents)}
    parameters.update(rp=rp, rn=rn, **gm, **node_parameters(matrix, gm["gm3"]))
    model.write_parameters(work / "parameters.txt", parameters, header_lines=(
        f"Written by benches/model.py at corner {corner}, trim code {code}, from its own block runs",))
    model_hz = model.model_cutoff_hz(parameters, work / "model")

    print(f"corner {corner}, trim code {code}: Gm2 {matrix[0, 1].real:.4g} S and "
          f"Gm4 {-matrix[1, 0].real:.4g} S at {TWO_PORT_HZ:g} Hz against {gm['gm2']:.4g} and {gm['gm4']:.4g} S "
          f"from the sweeps; closed form {model.closed_form_cutoff_hz(parameters) / 1e6:.4f} MHz")
    for name in ("gm1", "gm2", "gm3", "gm4", "gx", "go", "c1", "c2", "rp", "rn"):
        print(f"parameter {name} {parameters[name]:.5g}")
    figures = {"model_trim_code": code,
               "transistor_cutoff_mhz": transistor_hz / 1e6,
               "cutoff_mhz": model_hz / 1e6,
               "cutoff_error_pct": 100 * abs(model_hz - transistor_hz) / transistor_hz}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        fail(error)
