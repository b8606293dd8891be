#!/usr/bin/env python3
# ============================================================================
# plot_step.py         Whole-macro step at tt as a small PNG
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the differential output of a macro_step run.")
    parser.add_argument("wrdata", help="macro_step.txt written by the macro run (time, OUTP, OUTN)")
    parser.add_argument("png")
    parser.add_argument("--title", default="Whole macro, 0x4000 to 0xC000, tt")
    arguments = parser.parse_args(argv)

    path = Path(arguments.wrdata)
    if not path.is_file():
        print(f"plot_step: {path} is missing", file=sys.stderr)
        return 1
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3:
        print(f"plot_step: {path} does not hold time, OUTP and OUTN", file=sys.stderr)
        return 1
    time, outp, outn = table.T

    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.plot(time * 1e6, (outp - outn) * 1e3, linewidth=1.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
