# ============================================================================
# benchdeck.py         Inner ngspice decks of the command benches
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
INNER_ERROR = re.compile(r"^\s*Error\b|\bfailed!")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)

# Once the DAC holds the drawn array, the array comes only from the sign-off
# netlist, and its schematic files are never inlined.
DAC = ROOT / "spice/dt_dac.spice"
ARRAY_USE = re.compile(r"^\s*x\S*\s.*\sdt_array\s*$", re.I | re.M)
ARRAY_FILES = ("spice/dt_array.spice", "spice/dt_unit.spice")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Checks on what the decks and the procedure return
# ----------------------------------------------------------------------------

def trim_code(value):
    """The returned trim code, refused unless it is an integer from 0 to 15."""
    if value is None or not math.isfinite(value) or value != int(value) or not 0 <= value <= 15:
        raise BenchError(f"the trim procedure returned code {value}, not an integer from 0 to 15")
    return int(value)


def inner_errors(log):
    """Lines of an ngspice log that report an error or a failed measure."""
    return [line.strip() for line in log.splitlines() if INNER_ERROR.search(line)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def array_drawn():
    return bool(ARRAY_USE.search(re.sub(r"\n\s*\+", " ", DAC.read_text())))


def netlist_cells(path):
    return {match[1].lower() for line in Path(path).read_text(errors="replace").splitlines()
            if (match := SUBCKT.match(line))}


def bench_cells(netlist):
    """Cells of the sign-off netlist, and the schematic files of the array that a deck must not include.

    Once the array is drawn, the netlist must hold its extraction, and the
    decks never inline its schematic.
    """
    cells = netlist_cells(netlist)
    if not array_drawn():
        return cells, set()
    if "dt_array" not in cells:
        raise BenchError(f"{netlist} holds no .subckt dt_array: name dt_array in the bench's cell list")
    return cells, {(ROOT / name).resolve() for name in ARRAY_FILES}


def expand(lines, skipped=()):
    """Project includes inlined, with $ROOT set, as sign-off does for plain decks."""
    result = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            if Path(words[1]).resolve() in skipped:
                continue
            result += expand(Path(words[1]).read_text().splitlines(), skipped)
        else:
            result.append(line)
    return result


def without_cells(lines, cells):
    """Lines less the definitions of the given subcircuits, whose sign-off netlist is simulated."""
    result, inside = [], None
    for line in lines:
        match = SUBCKT.match(line)
        if inside is None and match and match[1].lower() in cells:
            inside = match[1]
        elif inside is not None:
            if ENDS.match(line):
                inside = None
        else:
            result.append(line)
    return result


def deck_body(path, cells, skipped):
    """A bench deck without the lines that the sign-off header and netlist supply."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or lowered.startswith(".param vdd="):
            continue
        if lowered.startswith(".include sg13g2_stdcell"):
            continue
        lines.append(line)
    return without_cells(expand(lines, skipped), cells)


def run_deck(name, lines, folder):
    """Runs one deck under the sign-off header and netlist, and returns its standard output."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    deck = folder / f"{name}.sp"
    header = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}",
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck.write_text("\n".join(header + lines + [""]))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode})")
    # ngspice exits 0 after an error inside a control block.
    errors = inner_errors(log)
    if errors:
        raise BenchError(f"{deck}: {len(errors)} errors or failed measures, first '{errors[0]}'")
    return result.stdout


def figures_of(output):
    """The name = number lines of a deck's output."""
    return {match[1]: float(match[2]) for line in output.splitlines() if (match := FIGURE.match(line))}
