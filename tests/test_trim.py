# ============================================================================
# test_trim.py         Tests of the capture format and the trim procedure
# ============================================================================

import importlib.util
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The tests run from a plain checkout, where the package is not installed.
sys.path.insert(0, str(ROOT))

from delta_tune import trim  # noqa: E402
from delta_tune.capture import CaptureError, read_capture, write_capture  # noqa: E402
from delta_tune.trim import (Estimate, TooFewCaptures, TrimError, average, choose_code, choose_from,  # noqa: E402
                             cutoff_from, fit_capture, fit_record)

MHZ = 1e6
NUMBERS = re.compile(r"[-+0-9.e]+(,[-+0-9.e]+)*")


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules.setdefault("make_cases", module)
    spec.loader.exec_module(module)
    return module


cases = load_generator()


def case(name):
    path = CASES / f"{name}.csv"
    assert path.is_file(), f"{path} is missing, run tests/cases/make_cases.py"
    return path


def write_tester(folder, name, **settings):
    return cases.write(folder, cases.Tester(name, **settings))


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
# Trim law
# ----------------------------------------------------------------------------

def test_trim_law():
    assert trim.FIXED_UNITS == 16
    assert trim.NOMINAL_CODE == 7
    assert trim.ACCEPTED_ERROR == 0.0325
    ratios = [(trim.FIXED_UNITS + code) / (trim.FIXED_UNITS + trim.NOMINAL_CODE) for code in range(16)]
    assert ratios[0] - 1 == pytest.approx(-0.304, abs=5e-4)
    assert ratios[15] - 1 == pytest.approx(+0.348, abs=5e-4)

    # half a step at the boundary of two codes, largest between codes 0 and 1
    halves = [(trim.FIXED_UNITS + code + 1) / (trim.FIXED_UNITS + code + 0.5) - 1 for code in range(15)]
    assert max(halves) == pytest.approx(1 / 33)
    assert max(halves) < trim.ACCEPTED_ERROR


# name, code, predicted cutoff MHz
EXACT = [
    ("exact_code12",       12, 1.0),
    ("exact_falling_q060", 4,  1.0),
]


@pytest.mark.parametrize("name, code, predicted_mhz", EXACT, ids=[row[0] for row in EXACT])
def test_exact_capture_gives_its_code(name, code, predicted_mhz):
    choice = choose_code([case(name)])
    assert choice.code == code
    assert choice.predicted_cutoff_hz == pytest.approx(predicted_mhz * MHZ, rel=1e-4)
    assert choice.error_rel < 1e-4
    assert choice.count == 1


def test_f0_would_pick_another_code():
    path = case("exact_falling_q060")
    fit = fit_capture(path)
    assert fit.q == pytest.approx(0.60, rel=1e-3)
    assert fit.step_v == pytest.approx(-cases.STEP_V, rel=1e-3)

    def code_for(cutoff_hz):
        return choose_from([Estimate("q060", 7, cutoff_hz, fit.error_rel, ("q060",))]).code

    assert code_for(fit.cutoff_hz) == 4
    assert code_for(fit.f0_hz) != 4


# name, accepted, end code, predicted error or wanted code
ENDS = [
    ("end15_3p2", True,  15, -0.032),
    ("end15_3p3", False, 15, "16.06"),
    ("end0_3p2",  True,  0,  +0.032),
    ("end0_3p3",  False, 0,  "-0.51"),
]


@pytest.mark.parametrize("name, accepted, code, expected", ENDS, ids=[row[0] for row in ENDS])
def test_end_codes_on_both_sides_of_the_accepted_error(name, accepted, code, expected):
    if accepted:
        choice = choose_code([case(name)])
        assert choice.code == code
        assert choice.predicted_cutoff_hz / MHZ - 1 == pytest.approx(expected, abs=2e-4)
    else:
        message = (rf"{name}: wanted code {re.escape(expected)} is out of reach, the nearest code {code} "
                   rf"predicts [+-]3\.30% \(accepted 3\.25%")
        with pytest.raises(TrimError, match=message):
            choose_code([case(name)])


def test_code_far_out_of_reach_names_the_wanted_code():
    with pytest.raises(TrimError, match=r"beyond_low: wanted code -3\.00 is out of reach, the nearest code 0 "
                                        r"predicts \+23\.08%"):
        choose_code([case("beyond_low")])


def test_noisy_part_far_out_of_reach_is_refused_before_asking_for_captures(tmp_path):
    path = write_tester(tmp_path, "far", cutoff_hz=cases.cutoff_for(-4.0), seed=9, rate_hz=100e6, noise_v=1.5e-3)
    assert fit_capture(path).error_rel > trim.ERROR_LIMIT
    with pytest.raises(TrimError, match="out of reach") as refused:
        choose_code([path])
    assert not isinstance(refused.value, TooFewCaptures)


# ----------------------------------------------------------------------------
# Several conditions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_conditions_give_the_least_worst_code(order):
    choice = choose_code([case("cold_code7"), case("hot_code9")][::order])
    assert choice.code == 7
    assert choice.worst == "part B03, condition -40C"
    assert choice.predicted_cutoff_hz == pytest.approx(1.020 * MHZ, rel=1e-4)
    assert choice.errors["part B03, condition 125C"] == pytest.approx(-0.010, abs=1e-4)

    def worst_error(code):
        return max(abs(error) for error in (1.020 * (16 + code) / 23 - 1, 0.990 * (16 + code) / 23 - 1))

    assert worst_error(7) < min(worst_error(6), worst_error(8))


def test_conditions_that_no_code_serves_are_refused(tmp_path):
    settings = dict(cases.EXACT, part="B04")
    paths = [write_tester(tmp_path, "cold", cutoff_hz=1.06e6, seed=1, condition="-40C", **settings),
             write_tester(tmp_path, "hot", cutoff_hz=0.96e6, seed=2, condition="125C", **settings)]
    with pytest.raises(TrimError, match=r"no code brings every condition within 3\.25%"):
        choose_code(paths)


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

def test_mixed_parts_are_refused(tmp_path):
    paths = [write_tester(tmp_path, "first", cutoff_hz=1e6, seed=1, part="A1", **cases.EXACT),
             write_tester(tmp_path, "second", cutoff_hz=1e6, seed=2, part="A2", **cases.EXACT)]
    with pytest.raises(TrimError, match=r"captures of one part are expected, the headers name several"):
        choose_code(paths)


def test_part_named_on_some_captures_only_is_refused(tmp_path):
    paths = [write_tester(tmp_path, "named", cutoff_hz=1e6, seed=1, part="A1", **cases.EXACT),
             write_tester(tmp_path, "bare", cutoff_hz=1e6, seed=2, **cases.EXACT)]
    with pytest.raises(TrimError, match=r"bare \(no part\)"):
        choose_code(paths)


def test_condition_named_on_some_captures_only_is_refused(tmp_path):
    bare = write_tester(tmp_path, "bare", cutoff_hz=1e6, seed=3, part="B03", **cases.EXACT)
    with pytest.raises(TrimError, match=r"some captures name a condition and bare do not"):
        choose_code([case("cold_code7"), bare])


def test_mixed_codes_of_one_condition_are_refused(tmp_path):
    paths = [write_tester(tmp_path, "at7", cutoff_hz=1e6, seed=1, **cases.EXACT),
             write_tester(tmp_path, "at9", cutoff_hz=1e6 * 25 / 23, seed=2, code=9, **cases.EXACT)]
    with pytest.raises(TrimError, match=r"must share one code: at7 \(code 7\), at9 \(code 9\)"):
        choose_code(paths)


def test_capture_given_twice_is_refused(tmp_path):
    path = case("exact_code12")
    copy = tmp_path / "copy.csv"
    copy.write_text(path.read_text())
    for paths in ([path, path], [path, copy]):
        with pytest.raises(TrimError, match=r"holds the same samples as"):
            choose_code(paths)


def test_captures_of_two_parts_under_one_label_are_refused(tmp_path):
    settings = dict(rate_hz=1e9, noise_v=0.3e-3, part="C1")
    paths = [write_tester(tmp_path, "slow", cutoff_hz=0.97e6, seed=1, **settings),
             write_tester(tmp_path, "fast", cutoff_hz=1.03e6, seed=2, **settings)]
    with pytest.raises(TrimError, match=r"disagree beyond their errors .* not captures of one part"):
        choose_code(paths)


# ----------------------------------------------------------------------------
# Damaged and unusable captures
# ----------------------------------------------------------------------------

DAMAGED = [
    ("truncated",     r"200 data rows where the header gives samples = 300 \(truncated\)"),
    ("extra_rows",    r"300 data rows where the header gives samples = 250 \(extra rows\)"),
    ("bad_field",     r"line 161 does not parse as numbers"),
    ("missing_key",   r"header key sample_rate_hz is missing"),
    ("column_count",  r"line 131 has 4 fields, 3 are expected"),
    ("nan_value",     r"line 91 holds a NaN"),
    ("format_2",      r"unknown capture format 2"),
    ("code_16",       r"code 16 is outside 0\.\.15"),
    ("time_glitch",   r"time step 1\.5e-08 s before line 101 .* \(time is not uniform\)"),
    ("wrong_rate",    r"the record spans .* \(sample rate disagrees with the time column\)"),
    ("clipped",       r"outp reaches \+0\.499756 V at line \d+, in the end code of the full scale \+-0\.5 V"),
    ("clipped_header", r"outp reaches \+0\.279863 V .* full scale \+-0\.28 V at 12 bits \(clipped channel\)"),
]


@pytest.mark.parametrize("name, reason", DAMAGED, ids=[row[0] for row in DAMAGED])
def test_damaged_capture_is_an_error(name, reason):
    path = case(name)
    with pytest.raises(CaptureError, match=rf"^{re.escape(str(path))}: {reason}"):
        read_capture(path)
    with pytest.raises(CaptureError):
        choose_code([path])


HEADERS = [
    ("# full_scale_v = -1",         r"full_scale_v = -1 is not a positive voltage"),
    ("# full_scale_v = wide",       r"header full_scale_v = 'wide' is not a number"),
    ("# bits = 40",                 r"bits = 40 is outside 4\.\.24"),
    ("# part = ",                   r"header part is empty"),
    ("# part = A17\n# part = A18",  r"header key part is given twice"),
]


@pytest.mark.parametrize("line, reason", HEADERS, ids=["negative_scale", "bad_scale", "bits", "empty_part", "twice"])
def test_bad_optional_header_is_an_error(tmp_path, line, reason):
    lines = case("exact_code12").read_text().splitlines()
    lines.insert(5, line)
    path = tmp_path / "header.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError, match=reason):
        read_capture(path)


def test_under_full_scale_is_read():
    capture = read_capture(case("under_full_scale"))
    peak = max(np.abs(capture.outp).max(), np.abs(capture.outn).max())
    assert 0.5 - 4 / 4096 < peak < 0.5 - 1.5 / 4096
    fit_record(capture)


def test_full_scale_comes_from_the_header(tmp_path):
    text = case("clipped_header").read_text()
    plain = "\n".join(line for line in text.splitlines() if not line.startswith(("# full_scale_v", "# bits")))
    path = tmp_path / "plain.csv"
    path.write_text(plain + "\n")
    capture = read_capture(path)
    assert capture.full_scale_v == 0.5 and capture.bits == 12
    fit_record(capture)


UNUSABLE = [
    ("flat",         r"step of -?0\.\d\d mV differential is under 10 mV \(dead output\)"),
    ("step_9p9mv",   r"step of 9\.90 mV differential is under 10 mV \(dead output\)"),
    ("ends_0p9us",   r"record not settled, it ends 0\.8\d us after the fitted start at 0\.30\d us, "
                     r"at least 2 us are needed"),
    ("slow_tail",    r"record not settled, the residual drifts by -\d\.\d\d% of the step"),
    ("double_step",  r"the fit runs to a bound of Q"),
]


@pytest.mark.parametrize("name, reason", UNUSABLE, ids=[row[0] for row in UNUSABLE])
def test_unusable_capture_is_an_error(name, reason):
    path = case(name)
    with pytest.raises(TrimError, match=rf"^{re.escape(str(path))}: {reason}"):
        fit_capture(path)


def test_step_just_over_the_dead_limit_is_fitted():
    fit = fit_capture(case("step_10p1mv"))
    assert fit.step_v == pytest.approx(0.0101, abs=2e-5)
    assert choose_code([case("step_10p1mv")]).code == 6


def test_settled_record_is_not_refused_as_unsettled():
    fit = fit_capture(case("ends_2p1us"))
    assert fit.cutoff_hz == pytest.approx(cases.cutoff_for(8.0), rel=4 * fit.error_rel)


def test_step_at_the_end_of_the_first_microsecond_of_a_3us_record(tmp_path):
    # Listed boundary: the last sample of a 3 us record falls 1.99 us after a
    # step at 1.0 us, so such a capture is refused with its reason.
    path = write_tester(tmp_path, "late", cutoff_hz=1e6, seed=3, rate_hz=100e6, step_s=1.0e-6, noise_v=0.3e-3)
    with pytest.raises(TrimError, match=r"record not settled, it ends 1\.9\d us after the fitted start"):
        fit_capture(path)


def test_unusable_capture_stops_the_choice():
    with pytest.raises(TrimError, match="dead output"):
        choose_code([case("exact_code12"), case("flat")])


def test_fit_that_does_not_converge_is_an_error(monkeypatch):
    real = trim.least_squares

    def stopped(*arguments, **options):
        result = real(*arguments, **{**options, "max_nfev": 1})
        result.success = False
        result.status = 0
        return result

    monkeypatch.setattr(trim, "least_squares", stopped)
    with pytest.raises(TrimError, match="did not converge"):
        fit_capture(case("exact_code12"))


def test_missing_file_is_an_error(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(CaptureError, match=rf"^{re.escape(str(path))}: cannot read"):
        read_capture(path)


# ----------------------------------------------------------------------------
# Tester captures at every rate, noise, offset and gain mismatch
# ----------------------------------------------------------------------------

def trim_part(folder, base, rng, rounds=4):
    """Code of one part, adding the captures that the procedure asks for."""
    captures, fits = [], []

    def add(count):
        for _ in range(count):
            length = base.length_s
            latest = min(0.95e-6, length - trim.SETTLE_S - 0.05e-6)
            name = f"{base.name}_{len(captures)}"
            settings = replace(base, name=name, seed=base.seed * 1000 + len(captures),
                               step_s=float(rng.uniform(0.0, latest)))
            capture = read_capture(cases.write(folder, settings))
            captures.append(capture)
            fits.append(fit_record(capture))

    add(1)
    for _ in range(rounds):
        try:
            return trim.choose_from(trim.estimates_of(captures, fits, [capture.name for capture in captures])), fits
        except TooFewCaptures as refused:
            add(refused.more)
    raise AssertionError(f"{base.name}: still too few captures after {rounds} rounds ({len(captures)} captures)")


def matrix():
    rng = np.random.default_rng(2024)
    rows = []
    for rate in cases.RATES_HZ:
        for noise in cases.NOISES_V:
            for offset in cases.OFFSETS_V:
                for mismatch in cases.MISMATCHES:
                    index = len(rows)
                    wanted = float(rng.uniform(-0.3, 15.3))
                    code = (7, 7, 5, 10)[index % 4]
                    base = cases.Tester(
                        f"m{index:02d}", cutoff_hz=cases.cutoff_for(wanted, code), seed=7000 + index, code=code,
                        q=float(rng.uniform(0.62, 0.80)), rate_hz=rate, noise_v=noise, offset_v=offset,
                        mismatch=mismatch, length_s=(3e-6, 6e-6)[index % 2],
                        step_v=cases.STEP_V * (1 if index % 3 else -1))
                    rows.append(base)
    return rows


# Listed misses: part name and reason. None at these seeds.
MATRIX = matrix()
MISSES = {}


@pytest.mark.parametrize("base", [
    pytest.param(row, marks=[pytest.mark.xfail(reason=MISSES[row.name], strict=True)] if row.name in MISSES else [],
                 id=f"{row.name}-{row.rate_hz / 1e6:g}M-{row.noise_v * 1e3:g}mV-off{row.offset_v * 1e3:g}-"
                    f"gain{row.mismatch:.0%}")
    for row in MATRIX])
def test_tester_capture_gives_the_right_code(tmp_path, base):
    choice, fits = trim_part(tmp_path, base, np.random.default_rng(base.seed))
    assert choice.error_rel <= trim.ERROR_LIMIT
    assert choice.code in cases.expected_codes(base.cutoff_hz, base.code), \
        f"code {choice.code} from {len(fits)} captures, cutoff {choice.predicted_cutoff_hz / 1e6:.5f} MHz"


def test_expected_codes_take_the_neighbour_near_the_half_way_point():
    assert cases.expected_codes(cases.cutoff_for(8.0)) == {8}
    assert cases.expected_codes(cases.cutoff_for(8.5)) == {8, 9}
    assert cases.expected_codes(cases.cutoff_for(8.4)) == {8, 9}
    assert cases.expected_codes(cases.cutoff_for(8.65)) == {9}
    assert cases.expected_codes(cases.cutoff_for(15.4)) == {15}


# ----------------------------------------------------------------------------
# Error estimate against the scatter of seeded captures
# ----------------------------------------------------------------------------

# rate, noise per channel, its correlation from sample to sample, record length
SCATTER = [(100e6, 1.5e-3, 0.0, 3e-6), (250e6, 0.3e-3, 0.0, 4e-6), (1e9, 1.5e-3, 0.0, 3e-6), (1e9, 1.5e-3, 0.5, 3e-6)]
SCATTER_COUNT = 150
SCATTER_FACTOR = 1.25


@pytest.mark.parametrize("rate, noise, correlation, length", SCATTER,
                         ids=["100M-1.5mV", "250M-0.3mV", "1G-1.5mV", "1G-1.5mV-correlated"])
def test_error_estimate_matches_the_scatter(tmp_path, rate, noise, correlation, length):
    rng = np.random.default_rng(int(rate / 1e6 + 10 * correlation))
    cutoff = cases.cutoff_for(7.3)
    deviations, errors = [], []
    for index in range(SCATTER_COUNT):
        path = write_tester(tmp_path, f"s{index}", cutoff_hz=cutoff, seed=31000 + index, rate_hz=rate, noise_v=noise,
                            noise_correlation=correlation, offset_v=float(rng.uniform(-5e-3, 5e-3)),
                            mismatch=float(rng.uniform(-0.01, 0.01)), length_s=length,
                            step_s=float(rng.uniform(0, 0.95e-6)))
        fit = fit_capture(path)
        deviations.append(math.log(fit.cutoff_hz / cutoff))
        errors.append(fit.error_rel)
    deviations, errors = np.array(deviations), np.array(errors)

    # Estimated error within a factor 1.25 of the observed scatter either way,
    # which is about four standard errors of a scatter from 150 captures.
    scatter = float(np.std(deviations))
    estimate = float(np.sqrt(np.mean(errors**2)))
    assert 1 / SCATTER_FACTOR < scatter / estimate < SCATTER_FACTOR

    # No more than 3 of 150 pulls beyond 3 (0.4 expected), and the weighted
    # mean within four of its errors of the truth.
    assert int(np.sum(np.abs(deviations) > 3 * errors)) <= 3
    weights = 1 / errors**2
    assert abs(weights @ deviations / weights.sum()) < 4 / math.sqrt(weights.sum())


# ----------------------------------------------------------------------------
# Averaging
# ----------------------------------------------------------------------------

def test_average_is_weighted_by_the_inverse_variance():
    def fit(cutoff_hz, error_rel):
        return trim.Fit(f0_hz=cutoff_hz, q=0.7071, cutoff_hz=cutoff_hz, t0_s=0.0, v_start=-0.024, v_final=0.024,
                        residual_rel=0.01, noise_v=1e-3, misfit_rel=0.0, excess_rel=0.0, error_rel=error_rel,
                        drift_rel=0.0, drift_error_rel=0.01)

    estimate = average([fit(1.00e6, 0.01), fit(1.01e6, 0.005)], 7, ["a", "b"], "part")
    weights = np.array([1 / 0.01**2, 1 / 0.005**2])
    expected = math.exp(weights @ np.log([1.00e6, 1.01e6]) / weights.sum())
    assert estimate.cutoff_hz == pytest.approx(expected, rel=1e-12)
    assert estimate.error_rel == pytest.approx(1 / math.sqrt(weights.sum()), rel=1e-12)


def test_one_noisy_capture_asks_for_the_captures_it_needs(tmp_path):
    kind = dict(cutoff_hz=cases.cutoff_for(6.2), rate_hz=100e6, noise_v=1.5e-3, offset_v=5e-3, mismatch=0.01,
                length_s=3e-6, step_s=0.5e-6, part="D9")
    first = write_tester(tmp_path, "first", seed=500, **kind)
    with pytest.raises(TooFewCaptures) as refused:
        choose_code([first])
    more = refused.value.more
    assert 60 < more < 300
    assert re.search(rf"from 1 capture exceeds 0\.25%, {more} more captures of the same kind are needed",
                     str(refused.value))

    paths = [first] + [write_tester(tmp_path, f"more_{index}", seed=501 + index, **kind) for index in range(more)]
    choice = choose_code(paths)
    assert choice.error_rel < trim.ERROR_LIMIT
    assert choice.count == more + 1
    assert choice.code in cases.expected_codes(kind["cutoff_hz"])

    done = run_trim(first)
    assert done.returncode == 1
    assert f"{more} more captures of the same kind are needed" in done.stderr


def test_slow_tail_hidden_in_the_noise_is_found_over_the_group(tmp_path):
    kind = dict(cutoff_hz=cases.cutoff_for(8.0), rate_hz=100e6, noise_v=1.5e-3, length_s=3e-6, step_s=0.4e-6,
                slow=0.05, slow_tau_s=2e-6)
    paths = [write_tester(tmp_path, f"tail_{index}", seed=800 + index, **kind) for index in range(150)]
    for path in paths[:5]:
        fit_capture(path)
    with pytest.raises(TrimError, match=r"the 150 records are not settled, pooled over them the residual drifts"):
        choose_code(paths)


# ----------------------------------------------------------------------------
# Writing captures
# ----------------------------------------------------------------------------

def test_write_capture_resamples_onto_the_grid(tmp_path):
    rng = np.random.default_rng(7)
    time = 2e-6 + np.concatenate(([0.0], np.cumsum(rng.uniform(0.3e-9, 2.5e-9, 400))))
    outp = 0.27 + 0.05 * np.sin(2 * math.pi * 3e6 * time)
    outn = 0.27 - 0.05 * np.sin(2 * math.pi * 3e6 * time)
    path = write_capture(tmp_path / "bench.csv", 9, time, outp, outn, 1e9,
                         extra_header={"source": "tran", "condition": "27C"})

    capture = read_capture(path)
    grid = time[0] + np.arange(len(capture.time)) / 1e9
    assert capture.code == 9
    assert capture.header["source"] == "tran"
    assert capture.condition == "27C" and capture.part is None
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


def test_cases_match_their_generator(tmp_path):
    made = cases.make(tmp_path)
    stored = sorted(path.name for path in CASES.glob("*.csv"))
    assert stored == sorted(path.name for path in made)
    assert sum(path.stat().st_size for path in made) < 400e3

    for path in made:
        old_lines = (CASES / path.name).read_text().splitlines()
        new_lines = path.read_text().splitlines()
        assert len(old_lines) == len(new_lines), path.name
        head = [line for line in old_lines if line.startswith("#")]
        assert f"# {cases.GENERATED}" in head, path.name
        numeric = [bool(NUMBERS.fullmatch(line)) for line in old_lines]
        assert numeric == [bool(NUMBERS.fullmatch(line)) for line in new_lines], path.name
        assert [line for line, plain in zip(old_lines, numeric) if not plain] == \
            [line for line, plain in zip(new_lines, numeric) if not plain], path.name

        # Compare numbers loosely, as another machine can differ in the last digit.
        old = np.array([float(field) for line, plain in zip(old_lines, numeric) if plain for field in line.split(",")])
        new = np.array([float(field) for line, plain in zip(new_lines, numeric) if plain for field in line.split(",")])
        assert np.allclose(old, new, rtol=1e-6, atol=2e-6), path.name


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_trim(*paths):
    return subprocess.run([sys.executable, "-m", "delta_tune.trim", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_command_line_prints_the_choice():
    done = run_trim(case("cold_code7"), case("hot_code9"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()

    assert re.fullmatch(r"capture cold_code7: cutoff 1\.0200\d MHz at code 7, q 0\.72\d+, error 0\.00\d%, "
                        r"noise 0\.00\d mV differential", lines[0])
    assert re.fullmatch(r"capture hot_code9: cutoff 1\.0760\d MHz at code 9, q 0\.69\d+, .*", lines[1])
    assert lines[2] == "code = 7"
    assert re.fullmatch(r"predicted_cutoff_mhz = 1\.0200\d+", lines[3])
    assert re.fullmatch(r"predicted_error_pct = 0\.00\d+", lines[4])
    assert lines[5:] == ["captures = 2", "worst = part B03, condition -40C"]


def test_command_line_help_states_the_rule():
    done = subprocess.run([sys.executable, "-m", "delta_tune.trim", "--help"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    text = " ".join(done.stdout.split())
    assert "Captures of one part at one code and one condition are averaged" in text
    assert "header key condition" in text


@pytest.mark.parametrize("names, reason", [
    (("exact_code12", "truncated"), "truncated"),
    (("beyond_low",), "out of reach"),
    (("tester_100m_noisy",), "more captures of the same kind are needed"),
    (("cold_code7", "exact_code12"), "captures of one part are expected"),
], ids=["truncated", "out_of_reach", "too_few", "mislabelled"])
def test_command_line_fails_with_the_reason(names, reason):
    done = run_trim(*[case(name) for name in names])
    assert done.returncode == 1
    assert done.stderr.startswith("error: ")
    assert reason in done.stderr
    assert "code =" not in done.stdout
