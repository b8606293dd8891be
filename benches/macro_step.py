#!/usr/bin/env python3
# ============================================================================
# macro_step.py        Block capture, trim, then the whole-macro step
# ============================================================================

import argparse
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
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)

# Filter start and DAC hold
FILTER = "dt_biquad"
MACRO = "dt_macro"
BLOCK_OPERATING_POINT = "block_op_9.raw"
STATIC_PORTS = ("vdda", "vssa", "t0", "t1", "t2", "t3")    # left to their sources
RESISTORS = ("rppd", "rhigh", "rsil")
HOLD_LEVELS = {"dac_hold_p": "xdut.dacp", "dac_hold_n": "xdut.dacn"}

# Step measurement
BAND           = 0.01       # of the step
LEVEL_WINDOW_S = 40e-9      # mean level before the step and at the end of the record
START_CLOCKS   = 4          # clocks before the step over which x and the output are averaged
MIN_STEP_V     = 0.02
MIN_RECORD_S   = 1.5e-6     # after the step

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


def dem_mode(value):
    """The DEM pin's level from the sign-off parameter dem, 0 or 1."""
    try:
        level = float(value)
    except ValueError:
        level = None
    if level not in (0, 1):
        raise BenchError(f"the parameter dem is {value!r}, not 0 or 1")
    return int(level)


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
# Filter start from the block's operating point
# ----------------------------------------------------------------------------

def read_operating_point(path):
    """Node voltages of an operating point that ngspice wrote as an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the block run wrote no operating point")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    if points != 1:
        raise BenchError(f"{path} holds {points} points, not one operating point")
    variables = [line.split() for line in lines[first:values_at]]
    words = " ".join(lines[values_at + 1:]).split()
    if len(variables) != count or any(len(variable) != 3 for variable in variables) or len(words) != count + 1:
        raise BenchError(f"{path}: {len(variables)} variables and {len(words) - 1} values, not {count} of each")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    voltages = {}
    for (_, name, kind), value in zip(variables, values):
        if kind == "voltage" and (match := re.fullmatch(r"v\((.+)\)", name, re.I)):
            voltages[match[1].lower()] = value
    if not voltages:
        raise BenchError(f"{path} holds no node voltages")
    return voltages


def statements(lines):
    """Netlist lines with continuations joined, comments and control blocks dropped, as lower-case words."""
    result, control = [], False
    for line in lines:
        line = line.split(";")[0].strip().lower()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and result:
            result[-1] += line[1:].split()
        else:
            result.append(line.split())
    return result


def subckt_ports(lines, cell):
    ports = [words[2:] for words in statements(lines) if words[:2] == [".subckt", cell]]
    if len(ports) != 1:
        raise BenchError(f"{len(ports)} definitions of {cell}, not one")
    return [port for port in ports[0] if "=" not in port]


def instance_nets(lines, cell, within=None):
    """Name and nets of the one instance of cell, at the top level or inside the subcircuit within."""
    found, scope = [], None
    for words in statements(lines):
        if words[0] == ".subckt":
            scope = words[1]
        elif words[0] == ".ends":
            scope = None
        elif scope == within and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == cell:
                found.append((words[0], nodes[:-1]))
    if len(found) != 1:
        where = f"inside {within}" if within else "at the top level"
        raise BenchError(f"{len(found)} instances of {cell} {where}, not one")
    return found[0]


def filter_start(voltages, block_lines, macro_lines):
    """Start level of every node of the macro's filter, from the block run's operating point.

    The filter's own nodes keep their path below the instance, and its pins
    map through the instance lines of the block deck and of the macro.
    """
    ports = subckt_ports(block_lines, FILTER)
    if subckt_ports(macro_lines, FILTER) != ports:
        raise BenchError(f"the block deck and the macro deck define {FILTER} with different ports")
    missing = set(STATIC_PORTS) - set(ports)
    if missing:
        raise BenchError(f"{FILTER} has no port {', '.join(sorted(missing))}")
    block, block_nets = instance_nets(block_lines, FILTER)
    top, top_nets = instance_nets(macro_lines, MACRO)
    macro_ports = subckt_ports(macro_lines, MACRO)
    inner, inner_nets = instance_nets(macro_lines, FILTER, within=MACRO)
    if not len(block_nets) == len(inner_nets) == len(ports) or len(top_nets) != len(macro_ports):
        raise BenchError(f"an instance of {FILTER} or {MACRO} does not match its port list")

    start = {}
    for name, value in voltages.items():
        if name.startswith(block + "."):
            start[f"{top}.{inner}.{name[len(block) + 1:]}"] = value
    if not start:
        raise BenchError(f"the operating point holds no node inside {block}")

    for port, block_net, inner_net in zip(ports, block_nets, inner_nets):
        if port in STATIC_PORTS:
            continue
        if block_net not in voltages:
            raise BenchError(f"the operating point has no level for {block_net} (pin {port} of {block})")
        if inner_net in macro_ports:
            node = top_nets[macro_ports.index(inner_net)]
        else:
            node = f"{top}.{inner_net}"
        start[node] = voltages[block_net]
    return start


def resistor_nodes(lines):
    """{instance name: inner nodes that touch only resistors}, for every instance of a subcircuit.

    The node between two resistors in series (rppd and rhigh in Gm1's
    degeneration) holds no charge, and the KLU solver takes no .ic on it
    ("KLU mode cannot create a new element"), so it starts from its
    neighbours instead.
    """
    touched, ports, scope = {}, {}, None
    instances = {}
    for words in statements(lines):
        if words[0] == ".subckt":
            scope = words[1]
            ports[scope] = {word for word in words[2:] if "=" not in word}
            touched[scope] = {}
        elif words[0] == ".ends":
            scope = None
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                continue
            cell, pins = nodes[-1], nodes[:-1]
            instances.setdefault(words[0], set()).add(cell)
            if scope is not None:
                for pin in pins:
                    touched[scope].setdefault(pin, set()).add(cell in RESISTORS)
    inner = {cell: {node for node, kinds in nodes.items() if kinds == {True} and node not in ports[cell]}
             for cell, nodes in touched.items()}
    return {name: set().union(*(inner.get(cell, set()) for cell in cells)) for name, cells in instances.items()}


def without_resistor_nodes(start, lines):
    nodes = resistor_nodes(lines)
    return {node: value for node, value in start.items()
            if not ("." in node and node.rsplit(".", 1)[1] in nodes.get(node.rsplit(".", 2)[-2], set()))}


def initial_conditions(start):
    return [f".ic v({node})={value:.9g}" for node, value in sorted(start.items())]


# ----------------------------------------------------------------------------
# Step measurement
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Time and the named columns of a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    header = path.read_text(errors="replace").split("\n", 1)[0].split()
    if header != ["time"] + list(names):
        raise BenchError(f"{path} holds {' '.join(header)}, not time and {' '.join(names)}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] != 1 + len(names) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds no usable record")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return table[:, 0], table[:, 1:]


def window_mean(time, values, start, stop):
    """Mean of values from start to stop, by the trapezoidal rule over the samples and both ends."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def settling_time(time, values, level, band, step_at):
    """Time from step_at until values last leave level +- band."""
    after = time >= step_at
    error = np.abs(values[after] - level)
    if error[-1] > band:
        raise BenchError(f"the record ends {error[-1]:.4g} V from {level:.6g} V, outside the band of {band:.4g} V")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise BenchError(f"the output never left the band of {band:.4g} V around {level:.6g} V")
    index = outside[-1]
    times = time[after]
    fraction = (error[index] - band) / (error[index] - error[index + 1])
    return float(times[index] + fraction * (times[index + 1] - times[index]) - step_at)


def step_figures(time, output, node_x, step_at, clock_s, block):
    """Figures of the step: settling, size, and the levels against the block's.

    block holds the block's static differential levels: out_low and x_low at
    code 9, out_high at code 22.
    """
    if time[-1] - step_at < MIN_RECORD_S:
        raise BenchError(f"the record ends {(time[-1] - step_at) * 1e6:.3g} us after the step, "
                         f"short of {MIN_RECORD_S * 1e6:.3g} us")
    block_step = block["out_high"] - block["out_low"]
    before = window_mean(time, output, step_at - LEVEL_WINDOW_S, step_at)
    final = window_mean(time, output, time[-1] - LEVEL_WINDOW_S, time[-1])
    step = final - before
    if abs(block_step) < MIN_STEP_V or abs(step) < MIN_STEP_V:
        raise BenchError(f"a step of {step:.4g} V in the macro and {block_step:.4g} V in the block, "
                         f"less than {MIN_STEP_V} V")

    start_from = step_at - START_CLOCKS * clock_s
    offsets = {"x": window_mean(time, node_x, start_from, step_at) - block["x_low"],
               "out": window_mean(time, output, start_from, step_at) - block["out_low"]}
    figures = {
        "settle_us": settling_time(time, output, final, BAND * abs(step), step_at) * 1e6,
        "step_v": step,
        "final_error_pct": 100 * abs(final - block["out_high"]) / abs(block_step),
        "start_error_pct": 100 * abs(before - block["out_low"]) / abs(block_step),
        "start_offset_pct": 100 * max(abs(offset) for offset in offsets.values()) / abs(block_step),
    }
    return figures, {key: 100 * value / abs(block_step) for key, value in offsets.items()}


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

def main(argv=()):
    parser = argparse.ArgumentParser(description="Whole-macro word step from its own block capture and trim.")
    parser.add_argument("--dem", help="level of the DEM pin, 0 or 1 (default: the parameter dem, else 0)")
    arguments = parser.parse_args(list(argv))

    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    process = os.environ.get("SIGNOFF_PROCESS", corner.split("_")[0])
    supply = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))

    # The header's .param dem comes ahead of the deck's own, which would win,
    # so the deck's line is rewritten.
    dem = dem_mode(arguments.dem if arguments.dem is not None else os.environ.get("SIGNOFF_DEM", "0"))

    cells, skipped = bench_cells(netlist)

    # block capture and trim at this corner
    block_lines = deck_body(ROOT / "benches/trim.sp", cells, skipped)
    capture, levels = run("capture", with_block_levels(block_lines), work / "capture")
    code = trim_code(capture.get("trim_code"))
    if sorted(levels) != [9, 22]:
        raise BenchError(f"the block capture gave levels at codes {sorted(levels)}, not at 9 and 22")
    low = levels[9]["outp"] - levels[9]["outn"]
    high = levels[22]["outp"] - levels[22]["outn"]

    # filter start and DAC hold from the block's operating point at code 9
    macro_lines = deck_body(ROOT / "benches/macro_step.sp", cells, skipped)
    start = filter_start(read_operating_point(work / "capture" / BLOCK_OPERATING_POINT), block_lines, macro_lines)
    start = without_resistor_nodes(start, macro_lines + Path(netlist).read_text(errors="replace").splitlines())
    for name, node in HOLD_LEVELS.items():
        if node not in start:
            raise BenchError(f"the filter start has no level for {node}, which {name} holds")

    # whole macro at the returned code
    delay = logic_delay_ps(process)
    lines, replaced, params = [], set(), {}
    for line in macro_lines:
        stripped = line.strip().lower()
        if match := PARAM.match(line):
            params[match[1].lower()] = match[2]
        if stripped.startswith(".param trim_code"):
            line, _ = f".param trim_code = {code}", replaced.add("trim_code")
        elif match and match[1].lower() == "dem":
            line, _ = f".param dem = {dem}", replaced.add("dem")
        elif match and match[1].lower() in HOLD_LEVELS:
            name = match[1].lower()
            line, _ = f".param {name} = {start[HOLD_LEVELS[name]]:.9g}", replaced.add(name)
        elif LOGIC_DELAY.search(line):
            line, _ = LOGIC_DELAY.sub(lambda match: f"{match[1]}{delay}p", line), replaced.add("delay")
        lines.append(line)
    missing = {"trim_code", "dem", "delay", *HOLD_LEVELS} - replaced
    if missing:
        raise BenchError(f"the macro deck has no {', '.join(sorted(missing))} to set")
    try:
        step_at, clock_s = float(params["tstep"]), float(params["tclk"])
    except (KeyError, ValueError):
        raise BenchError("the macro deck gives no plain number for tstep and tclk") from None
    run("macro", initial_conditions(start) + lines, work / "macro")

    # step, from the run's waveforms
    time, output = read_columns(work / "macro" / "macro_step.txt", ["v(outp)", "v(outn)"])
    time_x, node_x = read_columns(work / "macro" / "node_x.txt", ["v(xdut.xfilter.xb.xp)", "v(xdut.xfilter.xb.xn)"])
    if not np.array_equal(time, time_x):
        raise BenchError("the output and node x were written on different time points")
    block = {"out_low": low, "out_high": high, "x_low": levels[9]["xp"] - levels[9]["xn"]}
    output, node_x = output[:, 0] - output[:, 1], node_x[:, 0] - node_x[:, 1]
    step, offsets = step_figures(time, output, node_x, step_at, clock_s, block)
    figures = {"macro_trim_code": code, **step}
    print(f"filter started at {len(start)} nodes of the block's operating point at code 9; over the "
          f"{START_CLOCKS} clocks before the step node x sits {offsets['x']:+.4f}% and the output "
          f"{offsets['out']:+.4f}% of the step from the block's levels")

    # While the band on the run's own final level is new, the settling
    # against the block's static level is printed beside it.
    try:
        figures["settle_block_us"] = settling_time(time, output, high, BAND * abs(high - low), step_at) * 1e6
    except BenchError as error:
        print(f"no settling against the block's level at code 22: {error}")

    # latches, read from the run's waveforms
    release = 3 * TCLK_S
    time, clock, lines, latches = read_timing(work / "macro" / "latch_timing.txt")
    mismatches, changes = latch_check(time, clock, lines, latches, supply, release, TCLK_S)
    if changes < MIN_CHANGES:
        raise BenchError(f"the thermometer code changed on {changes} clocks, too few to judge the latches")
    margin, count = hold_margin_ps(time, clock, lines, supply, release, TCLK_S)
    figures["latch_mismatches"] = mismatches
    figures["hold_margin_ps"] = margin
    print(f"DEM {dem}, register delay {delay} ps ({liberty_corner(process)}), latches checked over {changes} code changes, "
          f"hold margin over {count} data edges")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        fail(error)
