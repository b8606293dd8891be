# ============================================================================
# test_trim.py         Tests of the capture format and the trim procedure
# ============================================================================

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The tests run from a plain checkout, where the package is not installed.
sys.path.insert(0, str(ROOT))

from delta_tune import trim  # noqa: E402
from delta_tune.capture import CaptureError, read_capture, write_capture  # noqa: E402
from delta_tune.trim import TrimError, choose_code, choose_from, cutoff_from, fit_capture  # noqa: E402

MHZ = 1e6
NUMBERS = re.compile(r"[-+0-9.e]+(,[-+0-9.e]+)*")


def case(name):
    path = CASES / f"{name}.csv"
    assert path.is_file(), f"{path} is missing, run tests/cases/make_cases.py"
    return path


# ----------------------------------------------------------------------------
# Cutoff of a second-order low pass
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.5, 0.6, 1 / math.sqrt(2), 0.9, 2.0])
def test_cutoff_is_the_3db_point(q):
    cutoff = cutoff_from(1.0, q)
    s = 2j * math.pi * cutoff
    w0 = 2 * math.pi
    gain = abs(w0**2 / (s**2 + s * w0 / q + w0**2))
    assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_cutoff_equals_f0_only_for_butterworth():
    assert cutoff_from(1.0, 1 / math.sqrt(2)) == pytest.approx(1.0, rel=1e-12)
    assert cutoff_from(1.0, 0.6) == pytest.approx(0.8271, abs=1e-4)


# ----------------------------------------------------------------------------
# Fit and code for one capture
# ----------------------------------------------------------------------------

# name, cutoff MHz, Q, step start s, start V, final V, code
FITS = [
    ("plain_q0707",        0.800, 0.7071,  0.0,       -0.05,  0.15, 11),
    ("plain_q060",         0.800, 0.600,   0.0,       -0.05,  0.15, 11),
    ("plain_q090_code9",   1.150, 0.900,   0.0,       -0.05,  0.15, 6),
    ("ripple_q0707",       0.800, 0.7071,  24e-9,     -0.05,  0.15, 11),
    ("ripple_q060",        0.800, 0.600,   24e-9,     -0.05,  0.15, 11),
    ("ripple_falling",     0.800, 0.7071,  24e-9,      0.15, -0.05, 11),
    ("ripple_1p003_late",  1.003, 0.7071,  5.024e-6,  -0.05,  0.15, 6),
    ("edge_high",          0.680, 0.7071,  24e-9,     -0.05,  0.15, 15),
]


@pytest.mark.parametrize("name, cutoff_mhz, q, t0_s, v_start, v_final, code", FITS, ids=[row[0] for row in FITS])
def test_fit_and_code(name, cutoff_mhz, q, t0_s, v_start, v_final, code):
    fit = fit_capture(case(name))

    assert fit.cutoff_hz == pytest.approx(cutoff_mhz * MHZ, rel=0.005)
    assert fit.q == pytest.approx(q, rel=0.02)
    assert fit.t0_s == pytest.approx(t0_s, abs=2e-9)
    assert fit.v_start == pytest.approx(v_start, abs=2e-3)
    assert fit.v_final == pytest.approx(v_final, abs=2e-3)
    assert fit.residual_rel < 0.01

    choice = choose_code([case(name)])
    assert choice.code == code
    assert choice.worst == name


@pytest.mark.parametrize("name", ["plain_q060", "plain_q090_code9", "ripple_q060"])
def test_f0_would_pick_another_code(name):
    path = case(name)
    fit = fit_capture(path)
    capture_code = read_capture(path).code
    by_cutoff = choose_from([(name, path, capture_code, fit.cutoff_hz)]).code
    by_f0 = choose_from([(name, path, capture_code, fit.f0_hz)]).code
    assert by_cutoff != by_f0
    assert choose_code([path]).code == by_cutoff


# ----------------------------------------------------------------------------
# Several captures
# ----------------------------------------------------------------------------

# captures, code, worst, predicted cutoff MHz
GROUPS = [
    (("fast_cold", "slow_hot_code8"), 10, "fast_cold", 1.032),
    (("fast_cold", "plain_q0707"), 10, "plain_q0707", 0.960),
    (("spread_code3", "slow_hot_code8", "plain_q0707"), 8, "spread_code3", 1.158),
]


@pytest.mark.parametrize("names, code, worst, predicted_mhz", GROUPS, ids=["hot_cold", "fast_slow", "spread"])
@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_worst_capture(names, code, worst, predicted_mhz, order):
    choice = choose_code([case(name) for name in names[::order]])

    assert choice.code == code
    assert choice.worst == worst
    assert choice.predicted_cutoff_hz == pytest.approx(predicted_mhz * MHZ, rel=0.005)
    assert set(choice.errors) == set(names)
    assert abs(choice.errors[worst]) == max(abs(error) for error in choice.errors.values())
    assert choice.errors[worst] == pytest.approx(predicted_mhz - 1, abs=0.005)


def test_worst_case_beats_each_neighbour():
    paths = [case("fast_cold"), case("slow_hot_code8")]
    choice = choose_code(paths)
    entries = [(path.stem, path, read_capture(path).code, fit_capture(path).cutoff_hz) for path in paths]

    def worst_error(code):
        return max(abs(cutoff * (14 + code) / (14 + at) / MHZ - 1) for _, _, at, cutoff in entries)

    for other in (choice.code - 1, choice.code + 1):
        assert worst_error(choice.code) < worst_error(other)


# ----------------------------------------------------------------------------
# Out of range
# ----------------------------------------------------------------------------

# name, wanted code, nearest code, predicted error at that code (whole percent)
UNREACHABLE = [
    ("beyond_high_reject", "16.3", 15, "-4."),
    ("beyond_low_reject",  "-0.6", 0,  "+4."),
    ("beyond_low",         "-1.5", 0,  "+12."),
]


@pytest.mark.parametrize("name, wanted, nearest, error", UNREACHABLE, ids=[row[0] for row in UNREACHABLE])
def test_code_out_of_reach_is_an_error(name, wanted, nearest, error):
    message = (rf"{name}\.csv: wanted code {re.escape(wanted)}\d* is out of reach, "
               rf"the nearest code {nearest} predicts {re.escape(error)}\d%")
    with pytest.raises(TrimError, match=message):
        choose_code([case(name)])


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_one_capture_out_of_reach_stops_the_choice(order):
    paths = [case("plain_q0707"), case("beyond_low")][::order]
    with pytest.raises(TrimError, match=r"beyond_low\.csv: wanted code -1\.5\d* is out of reach"):
        choose_code(paths)


# name, end code, predicted cutoff MHz
END_CODES = [
    ("edge_high",         15, 0.986),
    ("beyond_high",       15, 0.964),
    ("beyond_low_accept", 0,  1.0385),
]


@pytest.mark.parametrize("name, code, predicted_mhz", END_CODES, ids=[row[0] for row in END_CODES])
def test_end_code_within_the_accepted_error(name, code, predicted_mhz):
    choice = choose_code([case(name)])
    assert choice.code == code
    assert choice.predicted_cutoff_hz == pytest.approx(predicted_mhz * MHZ, rel=0.002)


def test_accepted_error_sits_between_the_cases():
    assert trim.ACCEPTED_ERROR == 0.04
    accepted = [abs(choose_code([case(name)]).predicted_cutoff_hz / MHZ - 1) for name, _, _ in END_CODES]
    assert max(accepted) < trim.ACCEPTED_ERROR < 0.045


# ----------------------------------------------------------------------------
# Damaged and unusable captures
# ----------------------------------------------------------------------------

DAMAGED = [
    ("truncated",     r"2000 data rows where the header gives samples = 3000 \(truncated\)"),
    ("bad_field",     r"line 1510 does not parse as numbers"),
    ("missing_key",   r"header key sample_rate_hz is missing"),
    ("column_count",  r"line 1210 has 4 fields, 3 are expected"),
    ("nan_value",     r"line 810 holds a NaN"),
    ("format_2",      r"unknown capture format 2"),
    ("code_16",       r"code 16 is outside 0\.\.15"),
    ("time_glitch",   r"time step 1\.5e-09 s before line 910 .* \(time is not uniform\)"),
]


@pytest.mark.parametrize("name, reason", DAMAGED, ids=[row[0] for row in DAMAGED])
def test_damaged_capture_is_an_error(name, reason):
    path = case(name)
    with pytest.raises(CaptureError, match=rf"^{re.escape(str(path))}: {reason}"):
        read_capture(path)
    with pytest.raises(CaptureError):
        choose_code([path])


UNUSABLE = [
    ("flat",          r"step of -?0\.\d\d mV differential is under 10 mV \(dead output\)"),
    ("unsettled",     r"record not settled, the last 10% moves by \d+\.\d\d% of the step"),
    ("double_step",   r"fit residual is \d+\.\d\d% of the step \(limit 3%\)"),
]


@pytest.mark.parametrize("name, reason", UNUSABLE, ids=[row[0] for row in UNUSABLE])
def test_unusable_capture_is_an_error(name, reason):
    path = case(name)
    with pytest.raises(TrimError, match=rf"^{re.escape(str(path))}: {reason}"):
        fit_capture(path)


def test_unusable_capture_stops_the_choice():
    with pytest.raises(TrimError, match="dead output"):
        choose_code([case("plain_q0707"), case("flat")])


def test_fit_that_does_not_converge_is_an_error(monkeypatch):
    real = trim.least_squares

    def stopped(*arguments, **options):
        result = real(*arguments, **{**options, "max_nfev": 1})
        result.success = False
        result.status = 0
        return result

    monkeypatch.setattr(trim, "least_squares", stopped)
    with pytest.raises(TrimError, match="did not converge"):
        fit_capture(case("ripple_q0707"))


def test_missing_file_is_an_error(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(CaptureError, match=rf"^{re.escape(str(path))}: cannot read"):
        read_capture(path)


# ----------------------------------------------------------------------------
# Writing captures
# ----------------------------------------------------------------------------

def test_write_capture_resamples_onto_the_grid(tmp_path):
    rng = np.random.default_rng(7)
    time = 2e-6 + np.concatenate(([0.0], np.cumsum(rng.uniform(0.3e-9, 2.5e-9, 400))))
    outp = 0.6 + 0.05 * np.sin(2 * math.pi * 3e6 * time)
    outn = 0.6 - 0.05 * np.sin(2 * math.pi * 3e6 * time)
    path = write_capture(tmp_path / "bench.csv", 9, time, outp, outn, 1e9, extra_header={"source": "tran"})

    capture = read_capture(path)
    grid = time[0] + np.arange(len(capture.time)) / 1e9
    assert capture.code == 9
    assert capture.header["source"] == "tran"
    assert len(capture.time) == int((time[-1] - time[0]) * 1e9) + 1
    assert capture.time == pytest.approx(grid, abs=1e-15)
    assert capture.outp == pytest.approx(np.interp(grid, time, outp), abs=1e-8)
    assert capture.outn == pytest.approx(np.interp(grid, time, outn), abs=1e-8)


@pytest.mark.parametrize("extra", [{"code": 3}, ["samples = 10"], {"note": "two\nlines"}])
def test_write_capture_refuses_a_bad_header(tmp_path, extra):
    time = np.linspace(0, 1e-6, 50)
    with pytest.raises(CaptureError):
        write_capture(tmp_path / "bad.csv", 6, time, time, time, 1e9, extra_header=extra)


def test_write_capture_refuses_a_code_out_of_range(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    with pytest.raises(CaptureError, match="code 16"):
        write_capture(tmp_path / "bad.csv", 16, time, time, time, 1e9)


def test_cases_match_their_generator(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, "make_cases", generator)
    spec.loader.exec_module(generator)
    made = generator.make(tmp_path)

    assert len(made) > 0
    for path in made:
        stored = (CASES / path.name).read_text().splitlines()
        fresh = path.read_text().splitlines()
        assert len(stored) == len(fresh), path.name
        head = [line for line in stored if line.startswith("#")]
        assert "# generated by tests/cases/make_cases.py" in head, path.name
        numeric = [bool(NUMBERS.fullmatch(line)) for line in stored]
        assert numeric == [bool(NUMBERS.fullmatch(line)) for line in fresh], path.name
        assert [line for line, plain in zip(stored, numeric) if not plain] == \
            [line for line, plain in zip(fresh, numeric) if not plain], path.name

        # Compare numbers loosely, as another machine can differ in the last digit.
        old = np.array([float(field) for line, plain in zip(stored, numeric) if plain for field in line.split(",")])
        new = np.array([float(field) for line, plain in zip(fresh, numeric) if plain for field in line.split(",")])
        assert np.allclose(old, new, rtol=1e-7, atol=1e-12), path.name


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_trim(*paths):
    return subprocess.run([sys.executable, "-m", "delta_tune.trim", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_line_prints_the_choice():
    done = run_trim(case("slow_hot_code8"), case("fast_cold"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()

    assert re.fullmatch(r"capture slow_hot_code8: cutoff_mhz = 0\.90\d+", lines[0])
    assert re.fullmatch(r"capture slow_hot_code8: q = 0\.6\d+", lines[1])
    assert re.fullmatch(r"capture fast_cold: cutoff_mhz = 0\.8[56]\d+", lines[2])
    assert re.fullmatch(r"capture fast_cold: q = 0\.7\d+", lines[3])
    assert lines[4:6] == ["code = 10", "worst = fast_cold"]
    assert re.fullmatch(r"predicted_cutoff_mhz = 1\.03\d+", lines[6])
    assert len(lines) == 7


@pytest.mark.parametrize("name, reason", [("truncated", "truncated"), ("beyond_low", "out of reach")])
def test_command_line_fails_with_the_reason(name, reason):
    done = run_trim(case("plain_q0707"), case(name))
    assert done.returncode != 0
    assert str(case(name)) in done.stderr
    assert reason in done.stderr
    assert "code =" not in done.stdout
