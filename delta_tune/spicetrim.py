# ============================================================================
# spicetrim.py         Trim procedure inside an ngspice run
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from .capture import CaptureError, read_capture, write_capture
from .trim import TrimError, choose_from, estimates_of, fit_record

SAMPLE_RATE_HZ = 1e9


def read_wrdata(path):
    """Time, OUTP and OUTN from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no simulator waveform")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    if len(lines) < 3:
        raise CaptureError(f"{path}: the simulator waveform has {len(lines)} lines")
    names = lines[0].split()
    if len(names) != 3:
        raise CaptureError(f"{path}: expected three columns (time, OUTP, OUTN), found {names}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CaptureError(f"{path}: a waveform row does not parse ({error})") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise CaptureError(f"{path}: waveform rows do not all have three fields")
    return table[:, 0], table[:, 1], table[:, 2]


def write_code_raw(path, code, predicted_hz):
    """One-point ngspice raw file holding the vectors 'code' and 'predicted_hz', for the deck to load."""
    text = ("Title: trim code\nDate: -\nPlotname: trim\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 1\nVariables:\n"
            "\t0\tcode\tvoltage\n\t1\tpredicted_hz\tvoltage\n"
            f"Values:\n 0\t{int(code)}\n\t{predicted_hz:.9e}\n")
    Path(path).write_text(text, encoding="ascii")


def run(wrdata, code, capture, raw):
    # A raw file left from an earlier run must not pass for this one's result.
    Path(raw).unlink(missing_ok=True)
    time, outp, outn = read_wrdata(wrdata)
    write_capture(capture, code, time, outp, outn, SAMPLE_RATE_HZ,
                  extra_header=[f"source = ngspice transient {Path(wrdata).name}"])
    record = read_capture(capture)
    fit = fit_record(record)
    choice = choose_from(estimates_of([record], [fit], [record.name]))
    write_code_raw(raw, choice.code, choice.predicted_cutoff_hz)
    return fit, choice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m delta_tune.spicetrim",
                                     description="Turn an ngspice step waveform into a capture and a trim code.")
    parser.add_argument("wrdata")
    parser.add_argument("--code", type=int, required=True, help="trim code of the capture run")
    parser.add_argument("--capture", required=True, help="capture file to write")
    parser.add_argument("--raw", required=True, help="ngspice raw file to write with the chosen code")
    arguments = parser.parse_args(argv)

    try:
        fit, choice = run(arguments.wrdata, arguments.code, arguments.capture, arguments.raw)
    except (CaptureError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Plain words, not 'name = number', so that sign-off reads no figure here.
    print(f"trim capture: cutoff {fit.cutoff_hz / 1e6:.4f} MHz, q {fit.q:.3f}, "
          f"step {fit.v_final - fit.v_start:.4f} V, start {fit.t0_s * 1e9:.1f} ns, "
          f"code {choice.code}, predicted {choice.predicted_cutoff_hz / 1e6:.4f} MHz, "
          f"estimated error {100 * choice.error_rel:.4f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
