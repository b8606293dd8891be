#!/usr/bin/env python3
# ============================================================================
# model.py             Model parameters from block runs, cutoff check
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from delta_tune import model  # noqa: E402
from delta_tune.benchdeck import BenchError  # noqa: E402


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # parameters from the block runs at this corner
    extraction = model.extract_parameters(work, os.environ["SIGNOFF_NETLIST"])
    code, parameters, matrix = extraction.code, extraction.parameters, extraction.matrix
    model.write_parameters(work / "parameters.txt", parameters, header_lines=(
        f"Written by benches/model.py at corner {corner}, trim code {code}, from its own block runs",))

    # model at these parameters
    model_hz = model.model_cutoff_hz(parameters, work / "model")
    transistor_hz = extraction.transistor_hz

    print(f"corner {corner}, trim code {code}: Gm2 {matrix[0, 1].real:.4g} S and "
          f"Gm4 {-matrix[1, 0].real:.4g} S at {model.TWO_PORT_HZ:g} Hz against {parameters['gm2']:.4g} and "
          f"{parameters['gm4']:.4g} S from the sweeps; closed form {model.closed_form_cutoff_hz(parameters) / 1e6:.4f} MHz")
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
