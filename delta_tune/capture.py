# ============================================================================
# capture.py           Filter step captures: read, check and write
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT       = 1
TITLE        = "delta-tune capture"
COLUMNS      = "time_s,outp_v,outn_v"
REQUIRED     = ("format", "code", "sample_rate_hz", "samples")
OPTIONAL     = ("part", "condition", "full_scale_v", "bits")
CODES        = range(16)
STEP_SLACK   = 0.01     # allowed deviation of a time step, of 1/sample_rate
SPAN_SLACK   = 1e-4     # allowed deviation of the whole record, of (samples - 1)/sample_rate
FULL_SCALE_V = 0.5      # digitiser range, +- per channel, unless the header gives one
BITS         = 12
BITS_RANGE   = range(4, 25)

_KEY = re.compile(r"([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
_INTEGER = re.compile(r"[+-]?\d+")


class CaptureError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Capture:
    path: Path
    name: str
    code: int
    sample_rate_hz: float
    time: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    header: dict
    part: str = None
    condition: str = None
    full_scale_v: float = FULL_SCALE_V
    bits: int = BITS

    @property
    def differential(self):
        return self.outp - self.outn


def _header_entry(line):
    """(key, value) of a header line such as '# code = 6', or None for free text."""
    match = _KEY.fullmatch(line[2:])
    return (match[1], match[2]) if match else None


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _integer(path, header, key):
    text = header[key]
    if not _INTEGER.fullmatch(text):
        raise CaptureError(f"{path}: header {key} = '{text}' is not an integer")
    return int(text)


def _parse_header(path, lines):
    header = {}
    count = 0
    for line in lines:
        if not line.startswith("#"):
            break
        count += 1
        if not line.startswith("# "):
            continue
        entry = _header_entry(line)
        if entry is None:
            continue
        key, value = entry
        if key in REQUIRED + OPTIONAL and key in header:
            raise CaptureError(f"{path}: header key {key} is given twice")
        header[key] = value

    for key in REQUIRED:
        if key not in header:
            raise CaptureError(f"{path}: header key {key} is missing")
    return header, count


def _positive(path, header, key, what):
    try:
        value = float(header[key])
    except ValueError:
        raise CaptureError(f"{path}: header {key} = '{header[key]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CaptureError(f"{path}: {key} = {header[key]} is not a positive {what}")
    return value


def _range(path, header):
    """Full scale and resolution of the digitiser, from the header or the defaults."""
    full_scale_v = FULL_SCALE_V
    if "full_scale_v" in header:
        full_scale_v = _positive(path, header, "full_scale_v", "voltage")
    bits = BITS
    if "bits" in header:
        bits = _integer(path, header, "bits")
        if bits not in BITS_RANGE:
            raise CaptureError(f"{path}: bits = {bits} is outside {BITS_RANGE[0]}..{BITS_RANGE[-1]}")
    return full_scale_v, bits


def read_capture(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise CaptureError(f"{path}: cannot read the capture ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CaptureError(f"{path}: not an ASCII text capture") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    header, first = _parse_header(path, lines)

    # Header values
    form = _integer(path, header, "format")
    if form != FORMAT:
        raise CaptureError(f"{path}: unknown capture format {form} (this reader knows format {FORMAT})")
    code = _integer(path, header, "code")
    if code not in CODES:
        raise CaptureError(f"{path}: code {code} is outside {CODES[0]}..{CODES[-1]}")
    sample_rate_hz = _positive(path, header, "sample_rate_hz", "rate")
    samples = _integer(path, header, "samples")
    if samples < 2:
        raise CaptureError(f"{path}: samples = {samples}, at least 2 are needed")
    full_scale_v, bits = _range(path, header)
    labels = {}
    for key in ("part", "condition"):
        if key in header and not header[key]:
            raise CaptureError(f"{path}: header {key} is empty")
        labels[key] = header.get(key)

    # Column line
    if first >= len(lines) or lines[first].strip() != COLUMNS:
        found = lines[first].strip() if first < len(lines) else "the end of the file"
        raise CaptureError(f"{path}: line {first + 1} should be the column line '{COLUMNS}', found '{found[:60]}'")

    # Data rows
    rows = []
    for number, line in enumerate(lines[first + 1:], first + 2):
        fields = line.split(",")
        if len(fields) != 3:
            raise CaptureError(f"{path}: line {number} has {len(fields)} fields, 3 are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CaptureError(f"{path}: line {number} does not parse as numbers: '{line.strip()[:60]}'") from None
        if not all(map(math.isfinite, row)):
            raise CaptureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(row)

    if len(rows) != samples:
        kind = "truncated" if len(rows) < samples else "extra rows"
        raise CaptureError(f"{path}: {len(rows)} data rows where the header gives samples = {samples} ({kind})")

    # Uniform time step
    data = np.array(rows)
    period = 1 / sample_rate_hz
    slip = np.abs(np.diff(data[:, 0]) / period - 1)
    if np.any(slip > STEP_SLACK):
        index = int(np.argmax(slip > STEP_SLACK))
        step = data[index + 1, 0] - data[index, 0]
        raise CaptureError(f"{path}: time step {step:.4g} s before line {first + 3 + index} "
                           f"is not 1/sample_rate_hz = {period:.4g} s (time is not uniform)")

    # The cutoff scales with the time base, so the record as a whole must
    # agree with the rate far closer than one step does.
    span = data[-1, 0] - data[0, 0]
    if abs(span / ((samples - 1) * period) - 1) > SPAN_SLACK:
        raise CaptureError(f"{path}: the record spans {span:.6g} s where samples and sample_rate_hz give "
                           f"{(samples - 1) * period:.6g} s (sample rate disagrees with the time column)")

    # Clipping
    # The top code of a digitiser lies one LSB under its full scale, and a
    # file may round it, so a sample past 1.5 LSB under either end is taken
    # as clipped.
    lsb = 2 * full_scale_v / 2**bits
    for column, name in ((1, "outp"), (2, "outn")):
        peak = int(np.argmax(np.abs(data[:, column])))
        value = data[peak, column]
        if abs(value) > full_scale_v - 1.5 * lsb:
            raise CaptureError(f"{path}: {name} reaches {value:+.6f} V at line {first + 2 + peak}, in the end code "
                               f"of the full scale +-{full_scale_v:g} V at {bits} bits (clipped channel)")

    return Capture(path=path, name=path.stem, code=code, sample_rate_hz=sample_rate_hz,
                   time=data[:, 0], outp=data[:, 1], outn=data[:, 2], header=header,
                   part=labels["part"], condition=labels["condition"], full_scale_v=full_scale_v, bits=bits)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def _extra_lines(path, extra_header):
    if extra_header is None:
        return []
    if isinstance(extra_header, dict):
        lines = [f"# {key} = {value}" for key, value in extra_header.items()]
    elif isinstance(extra_header, str):
        lines = [f"# {extra_header}"]
    else:
        lines = [f"# {entry}" for entry in extra_header]

    for line in lines:
        if "\n" in line or "\r" in line:
            raise CaptureError(f"{path}: extra header line '{line.strip()[:60]}' holds a line break")
        entry = _header_entry(line)
        if entry and entry[0] in REQUIRED:
            raise CaptureError(f"{path}: extra header sets the reserved key {entry[0]}")
    return lines


def write_capture(path, code, time, outp, outn, sample_rate_hz, extra_header=None):
    """Resample a simulator waveform onto the uniform grid by linear interpolation and write it.

    extra_header is a dict of 'key = value' lines or a list of free text lines."""
    path = Path(path)
    time, outp, outn = (np.asarray(values, dtype=float).ravel() for values in (time, outp, outn))

    # Arguments
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise CaptureError(f"{path}: code {code!r} is not an integer in {CODES[0]}..{CODES[-1]}")
    if not (isinstance(sample_rate_hz, (int, float)) and math.isfinite(sample_rate_hz) and sample_rate_hz > 0):
        raise CaptureError(f"{path}: sample_rate_hz {sample_rate_hz!r} is not a positive rate")
    if not len(time) == len(outp) == len(outn):
        raise CaptureError(f"{path}: time, outp and outn have {len(time)}, {len(outp)} and {len(outn)} points")
    if len(time) < 2:
        raise CaptureError(f"{path}: a waveform needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise CaptureError(f"{path}: the waveform holds a NaN or infinite value")
    if np.any(np.diff(time) < 0):
        raise CaptureError(f"{path}: simulator time runs backwards")
    extra = _extra_lines(path, extra_header)

    # Uniform grid
    # The small slack keeps the last sample when the span is a whole number of
    # periods but lands a rounding error short of it.
    samples = int(math.floor((time[-1] - time[0]) * sample_rate_hz + 1e-6)) + 1
    if samples < 2:
        raise CaptureError(f"{path}: the waveform spans less than one sample period")
    grid = time[0] + np.arange(samples) / sample_rate_hz
    positive = np.interp(grid, time, outp)
    negative = np.interp(grid, time, outn)

    lines = [f"# {TITLE}", f"# format = {FORMAT}", f"# code = {int(code)}",
             f"# sample_rate_hz = {sample_rate_hz:.12g}", f"# samples = {samples}", *extra, COLUMNS]
    lines += [f"{t:.12e},{p:.9e},{n:.9e}" for t, p, n in zip(grid, positive, negative)]
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path
