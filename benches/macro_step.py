#!/usr/bin/env python3
# ============================================================================
# macro_step.py        Block capture, trim, then the whole-macro step
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from delta_tune.benchdeck import (  # noqa: E402
    ROOT, BenchError, bench_cells, deck_body, figures_of, run_deck, trim_code)

LEVELS = re.compile(r"^block level at code (\d+): outp (\S+) outn (\S+) xp (\S+) xn (\S+)\s*$")

# Nodes of the macro that start at the block's levels at code 9
MACRO_NODES = {"outp": "outp", "outn": "outn", "xp": "xdut.xfilter.xb.xp", "xn": "xdut.xfilter.xb.xn"}

# Clock-to-output of sg13g2_dfrbpq_1 (ps), mean of rise and fall at the first
# entry of the kit's Liberty tables (18.6 ps clock edge, 1 fF), the shortest
# and so the hold-pessimistic value. ss at -40 C has no Liberty of its own:
# slow_1p08V_125C stands in, because the kit's SPICE netlist of the flip-flop
# gives 239 ps at ss, 1.08 V and -40 C against 232 ps at 125 C (148 ps at tt).
CLOCK_TO_OUTPUT_PS = {"typ_1p20V_25C": 155, "fast_1p32V_m40C": 106, "slow_1p08V_125C": 242}
INPUT_BRIDGE_PS     = 10    # dt_logic_in rise and fall delay
OUTPUT_HALF_EDGE_PS = 25    # half of the 50 ps output bridge edge
LOGIC_DELAY = re.compile(r"(\.model\s+dt_logic_rtl\s+d_cosim\b.*\bdelay\s*=\s*)(\S+)", re.I)

TCLK_S = 8.138e-9

# Latch timing and contents
LINES          = 31
SKIPPED_CLOCKS = 3          # after reset release, while the pipeline fills
MIN_CLOCKS     = 100
MIN_CHANGES    = 50         # code changes that the latch check must see
SAMPLE_GUARD_S = 100e-12    # before each clock edge
UNRESOLVED     = 0.25       # of the supply either side of mid rail


def fail(message):
    print(f"macro_step: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Checks on what the decks and the procedure return
# ----------------------------------------------------------------------------

def liberty_corner(process):
    if process == "ff":
        return "fast_1p32V_m40C"
    if process == "ss":
        return "slow_1p08V_125C"
    return "typ_1p20V_25C"


def logic_delay_ps(process):
    return CLOCK_TO_OUTPUT_PS[liberty_corner(process)] - INPUT_BRIDGE_PS - OUTPUT_HALF_EDGE_PS


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def with_block_levels(lines):
    """The trim bench with its block levels at codes 9 and 22 switched on."""
    result = ["set block_levels = 1" if line.strip() == "set block_levels = 0" else line for line in lines]
    if result == lines:
        raise BenchError("the trim bench has no block_levels switch to set")
    return result


def run(name, lines, folder):
    output = run_deck(name, lines, folder)
    levels = {}
    for line in output.splitlines():
        if match := LEVELS.match(line):
            levels[int(match[1])] = dict(zip(("outp", "outn", "xp", "xn"), map(float, match.groups()[1:])))
    return figures_of(output), levels


# ----------------------------------------------------------------------------
# Latch timing and contents
# ----------------------------------------------------------------------------
# The latches are read from the run's waveforms rather than by a co-simulated
# checker: an Icarus checker in d_cosim reported time reversals at ff_cold,
# where ngspice steps back across its clock edges.

def read_timing(path):
    """Time, clock, the 31 thermometer lines and the 31 latch outputs of the run."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 2 + 2 * LINES:
        raise BenchError(f"{path}: {table.shape[1]} columns, not time, clock, {LINES} lines and {LINES} latches")
    return table[:, 0], table[:, 1], table[:, 2:2 + LINES], table[:, 2 + LINES:]


def crossings(time, values, level, rising=None):
    """Times at which values cross level, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock, supply, release_s, tclk_s):
    """Rising edges after reset, each with the falling edge that follows it."""
    rising = crossings(time, clock, supply / 2, rising=True)
    falling = crossings(time, clock, supply / 2, rising=False)
    rising = rising[rising > release_s + SKIPPED_CLOCKS * tclk_s]
    following = np.searchsorted(falling, rising)
    keep = following < len(falling)
    rising, falling = rising[keep], falling[following[keep]]
    keep = falling - rising < tclk_s
    if keep.sum() < MIN_CLOCKS:
        raise BenchError(f"{keep.sum()} clock edges after reset, too few (at least {MIN_CLOCKS})")
    return rising[keep], falling[keep]


def hold_margin_ps(time, clock, lines, supply, release_s, tclk_s):
    """Worst time from a rising clock edge at the latches to a data edge at their inputs."""
    edges, _ = clock_edges(time, clock, supply, release_s, tclk_s)
    worst, count = math.inf, 0
    for line in lines.T:
        data = crossings(time, line, supply / 2)
        data = data[(data > edges[0] - tclk_s / 2) & (data < edges[-1] + tclk_s / 2)]
        if len(data) == 0:
            continue
        after = np.clip(np.searchsorted(edges, data), 0, len(edges) - 1)
        before = np.clip(after - 1, 0, len(edges) - 1)
        nearest = np.where(np.abs(edges[after] - data) < np.abs(data - edges[before]), edges[after], edges[before])
        worst = min(worst, float(np.min(data - nearest)))
        count += len(data)
    if count < MIN_CLOCKS:
        raise BenchError(f"{count} data edges on the thermometer lines, too few to judge hold")
    return worst * 1e12, count


def levels_at(time, signals, moments, supply):
    """Logic levels of each signal at each moment, and where a level is unresolved."""
    values = np.column_stack([np.interp(moments, time, signal) for signal in signals.T])
    return values > supply / 2, np.abs(values / supply - 0.5) < UNRESOLVED


def latch_check(time, clock, lines, latches, supply, release_s, tclk_s):
    """Clocks on which a latch output differs from the code it must hold, and the code changes seen.

    Just before a rising edge the latches are transparent and must show the
    lines. Just before the following falling edge they are closed and must
    still show that code, though the lines have moved on, so a latch that
    passes data while CLK is high fails wherever the code changed.
    """
    rising, falling = clock_edges(time, clock, supply, release_s, tclk_s)
    held, held_unknown = levels_at(time, lines, rising - SAMPLE_GUARD_S, supply)
    open_latch, open_unknown = levels_at(time, latches, rising - SAMPLE_GUARD_S, supply)
    closed_latch, closed_unknown = levels_at(time, latches, falling - SAMPLE_GUARD_S, supply)
    moved, _ = levels_at(time, lines, falling - SAMPLE_GUARD_S, supply)

    wrong = ((open_latch != held) | (closed_latch != held) | held_unknown | open_unknown | closed_unknown).any(axis=1)
    changes = int((moved != held).any(axis=1).sum())
    return int(wrong.sum()), changes


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    process = os.environ.get("SIGNOFF_PROCESS", corner.split("_")[0])
    supply = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))

    cells, skipped = bench_cells(netlist)

    # block capture and trim at this corner
    capture, levels = run("capture", with_block_levels(deck_body(ROOT / "benches/trim.sp", cells, skipped)),
                          work / "capture")
    code = trim_code(capture.get("trim_code"))
    if sorted(levels) != [9, 22]:
        raise BenchError(f"the block capture gave levels at codes {sorted(levels)}, not at 9 and 22")
    low = levels[9]["outp"] - levels[9]["outn"]
    high = levels[22]["outp"] - levels[22]["outn"]

    # whole macro at the returned code, filter nodes started at the code-9 level
    delay = logic_delay_ps(process)
    lines, replaced = [], set()
    for line in deck_body(ROOT / "benches/macro_step.sp", cells, skipped):
        stripped = line.strip().lower()
        if stripped.startswith(".param trim_code"):
            line, _ = f".param trim_code = {code}", replaced.add("trim_code")
        elif stripped.startswith("let block_low ="):
            line, _ = f"let block_low = {low:.6g}", replaced.add("block_low")
        elif stripped.startswith("let block_high ="):
            line, _ = f"let block_high = {high:.6g}", replaced.add("block_high")
        elif LOGIC_DELAY.search(line):
            line, _ = LOGIC_DELAY.sub(lambda match: f"{match[1]}{delay}p", line), replaced.add("delay")
        lines.append(line)
    missing = {"trim_code", "block_low", "block_high", "delay"} - replaced
    if missing:
        raise BenchError(f"the macro deck has no {', '.join(sorted(missing))} to set")
    lines.insert(0, ".ic " + " ".join(f"v({node})={levels[9][key]:.6g}" for key, node in MACRO_NODES.items()))
    step, _ = run("macro", lines, work / "macro")

    figures = {"macro_trim_code": code}
    for key in ("settle_us", "step_v", "final_error_pct", "start_error_pct"):
        if key not in step:
            raise BenchError(f"the macro run printed no {key}")
        figures[key] = step[key]

    # latches, read from the run's waveforms
    release = 3 * TCLK_S
    time, clock, lines, latches = read_timing(work / "macro" / "latch_timing.txt")
    mismatches, changes = latch_check(time, clock, lines, latches, supply, release, TCLK_S)
    if changes < MIN_CHANGES:
        raise BenchError(f"the thermometer code changed on {changes} clocks, too few to judge the latches")
    margin, count = hold_margin_ps(time, clock, lines, supply, release, TCLK_S)
    figures["latch_mismatches"] = mismatches
    figures["hold_margin_ps"] = margin
    print(f"register delay {delay} ps ({liberty_corner(process)}), latches checked over {changes} code changes, "
          f"hold margin over {count} data edges")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(error)
