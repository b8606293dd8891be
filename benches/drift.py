#!/usr/bin/env python3
# ============================================================================
# drift.py             What moves the cutoff over temperature, at code 7
# ============================================================================

import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from delta_tune import model  # noqa: E402
from delta_tune.benchdeck import BenchError, bench_cells, deck_body, run_deck  # noqa: E402

ROOT          = Path(__file__).resolve().parents[1]
CODE          = 7                  # nominal trim code: the drift at a fixed code
REFERENCE_C   = 27
TEMPERATURES  = (-40, 125)
GROUPS        = (("gm1",), ("gm2",), ("gm3",), ("gm4",), ("gx",), ("go",), ("c1", "c2"))
TEMP_LINE     = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)


def fail(message):
    print(f"drift: {message}", file=sys.stderr)
    sys.exit(1)


def header_at(header, temperature, path):
    """The sign-off header with its one .temp line set to temperature."""
    text = Path(header).read_text()
    if len(TEMP_LINE.findall(text)) != 1:
        raise BenchError(f"{header}: not exactly one .temp line")
    path.write_text(TEMP_LINE.sub(f".temp {temperature}", text))
    return path


def parameters_at(work, temperature, lines_of):
    """Gm1 to Gm4 and C and G of nodes x and o at one temperature, as the model bench extracts them."""
    folder = work / f"temp_{temperature}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = str(header_at(HEADER, temperature, folder / "header.spice"))

    output = run_deck("block", model.without_cutoff(model.with_code(lines_of("model_block"), CODE)), folder / "block")
    levels = {match[1]: float(match[2]) for line in output.splitlines() if (match := model.NODE.match(line))}
    if set(levels) != set(model.NODES):
        raise BenchError(f"the block run at {temperature} C gave node levels {sorted(levels)}")
    matrix = model.admittances(folder / "block/inject_x.txt", folder / "block/inject_o.txt")
    run_deck("gm", model.with_levels(lines_of("model_gm"), CODE, levels), folder / "gm")
    gm, _, _ = model.transconductances(folder / "gm/gm_sweep.txt")
    return {**gm, **model.node_parameters(matrix, gm["gm3"])}


def closed_form_hz(parameters):
    """Cutoff of the biquad's closed form, with equal unit cells for the DAC."""
    full = {f"i{index}": 10e-6 for index in range(model.CELLS)}
    full.update(rp=1e3, rn=1e3, **parameters)
    return model.closed_form_cutoff_hz(full)


HEADER = os.environ.get("SIGNOFF_HEADER", "")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells, skipped = bench_cells(os.environ["SIGNOFF_NETLIST"])

    def lines_of(name):
        return deck_body(ROOT / "benches" / f"{name}.sp", cells, skipped)

    runs = {temperature: parameters_at(work, temperature, lines_of) for temperature in (REFERENCE_C, *TEMPERATURES)}
    (work / "parameters.json").write_text(json.dumps(runs, indent=1))
    reference = runs[REFERENCE_C]
    reference_hz = closed_form_hz(reference)

    # Each group of parameters moved alone to its value at the other
    # temperature, the rest held at 27 C: the share of the drift it causes.
    for temperature in TEMPERATURES:
        shares = []
        for group in GROUPS:
            moved = dict(reference, **{name: runs[temperature][name] for name in group})
            shares.append(f"{'+'.join(group)} {100 * (closed_form_hz(moved) / reference_hz - 1):+.2f}")
        changes = ", ".join(f"{name} {100 * (runs[temperature][name] / reference[name] - 1):+.2f}"
                            for name in reference)
        print(f"corner {corner}, code {CODE}, {temperature} C against {REFERENCE_C} C: cutoff drift (%) from "
              + ", ".join(shares))
        print(f"corner {corner}, code {CODE}, {temperature} C against {REFERENCE_C} C: parameter change (%) "
              + changes)

    print(f"closed-form cutoff at {REFERENCE_C} C: {reference_hz / 1e6:.4f} MHz")
    for temperature in TEMPERATURES:
        drift = 100 * (closed_form_hz(runs[temperature]) / reference_hz - 1)
        print(f"model_drift_pct = {drift:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        fail(error)
