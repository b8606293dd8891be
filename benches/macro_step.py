#!/usr/bin/env python3
# ============================================================================
# macro_step.py        Block capture, trim, then the whole-macro step
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
LEVELS = ("quarter_outp", "quarter_outn", "quarter_xp", "quarter_xn")

# Nodes of the macro that take the quarter-scale levels of the capture
MACRO_NODES = {
    "quarter_outp": "outp",
    "quarter_outn": "outn",
    "quarter_xp":   "xdut.xfilter.xb.xp",
    "quarter_xn":   "xdut.xfilter.xb.xn",
}


def fail(message):
    print(f"macro_step: {message}", file=sys.stderr)
    sys.exit(1)


def expand(lines):
    """Project includes inlined, with $ROOT set, as sign-off does for plain decks."""
    result = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            result += expand(Path(words[1]).read_text().splitlines())
        else:
            result.append(line)
    return result


def deck_body(path):
    """A bench deck without the lines that the sign-off header supplies."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or lowered.startswith(".param vdd="):
            continue
        if lowered.startswith(".include sg13g2_stdcell"):
            continue
        lines.append(line)
    return expand(lines)


def run(name, lines, folder):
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
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice failed on {deck} (exit {result.returncode})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def main():
    work = Path(os.environ["SIGNOFF_DIR"])

    # block capture and trim at this corner
    capture = run("capture", deck_body(ROOT / "benches/trim.sp"), work / "capture")
    missing = [key for key in ("trim_code",) + LEVELS if key not in capture]
    if missing:
        fail(f"the block capture printed no {', '.join(missing)}")
    code = int(round(capture["trim_code"]))

    # whole macro at the returned code, filter nodes started at the quarter level
    quarter = capture["quarter_outp"] - capture["quarter_outn"]
    lines = []
    for line in deck_body(ROOT / "benches/macro_step.sp"):
        if line.strip().lower().startswith(".param trim_code"):
            line = f".param trim_code = {code}"
        if line.strip().startswith("meas tran level_before"):
            line = f"let level_before = {quarter:.6g}"
        lines.append(line)
    if not any(line.startswith("let level_before") for line in lines):
        fail("the macro deck has no level_before measure to replace")
    lines.insert(0, ".ic " + " ".join(f"v({MACRO_NODES[key]})={capture[key]:.6g}" for key in LEVELS))
    step = run("macro", lines, work / "macro")

    print(f"macro_trim_code = {code}")
    for key in ("settle_us", "step_v", "latch_mismatches"):
        if key not in step:
            fail(f"the macro run printed no {key}")
        print(f"{key} = {step[key]:.6g}")


if __name__ == "__main__":
    main()
