# ============================================================================
# test_spicetrim.py    Tests of the trim step inside an ngspice run
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lti, step

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
sys.path.insert(0, str(ROOT))

from delta_tune import spicetrim, trim  # noqa: E402
from delta_tune.capture import Capture, CaptureError, read_capture  # noqa: E402

CODE = 7


def second_order_step(time, cutoff_hz, delay_s, v_start, v_final):
    """Butterworth step, whose -3 dB cutoff equals f0."""
    w0 = 2 * math.pi * cutoff_hz
    zeta = 1 / math.sqrt(2)
    wd = w0 * math.sqrt(1 - zeta ** 2)
    t = np.clip(time - delay_s, 0, None)
    shape = 1 - np.exp(-zeta * w0 * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return v_start + (v_final - v_start) * shape


def write_wrdata(path, time, outp, outn):
    rows = ["time v(outp) v(outn)"] + [f" {t:.9e}  {p:.9e}  {n:.9e}" for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(rows) + "\n")


def simulator_grid():
    # uneven steps of up to 5 ns, as the trim bench's transient writes them
    fine = np.linspace(0, 100e-9, 400)
    coarse = np.linspace(100e-9, 3.2e-6, 700)[1:]
    return np.concatenate([fine, coarse])


def bench_waveform(path, cutoff_mhz):
    time = simulator_grid()
    differential = second_order_step(time, cutoff_mhz * 1e6, 42e-9, -0.024, 0.024)
    write_wrdata(path, time, 0.27 + differential / 2, 0.27 - differential / 2)
    return path


def raw_values(path):
    return path.read_text().split("Values:")[1].split()


# ----------------------------------------------------------------------------
# Synthetic bench waveforms
# ----------------------------------------------------------------------------

# cutoff at code 7, returned code
KNOWN = [(0.80, 13), (1.00, 7), (1.25, 2)]


@pytest.mark.parametrize("cutoff_mhz, code", KNOWN, ids=[f"{row[0]:.2f}MHz" for row in KNOWN])
def test_known_cutoff_gives_code(tmp_path, cutoff_mhz, code):
    wave = bench_waveform(tmp_path / "wave.txt", cutoff_mhz)
    fit, choice = spicetrim.run(wave, CODE, tmp_path / "capture.csv", tmp_path / "code.raw")
    assert fit.cutoff_hz == pytest.approx(cutoff_mhz * 1e6, rel=0.002)
    assert choice.code == code
    assert choice.error_rel < 1e-4
    assert raw_values(tmp_path / "code.raw")[:2] == ["0", str(code)]


def test_capture_code_is_the_argument(tmp_path):
    # the same waveform taken at code 6 belongs to a part one unit faster
    wave = bench_waveform(tmp_path / "wave.txt", 1.00)
    _, choice = spicetrim.run(wave, 6, tmp_path / "capture.csv", tmp_path / "code.raw")
    assert read_capture(tmp_path / "capture.csv").code == 6
    assert choice.code == 6


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CaptureError, match="no simulator waveform"):
        spicetrim.run(tmp_path / "absent.txt", CODE, tmp_path / "c.csv", tmp_path / "c.raw")
    assert not (tmp_path / "c.raw").exists()


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp) v(outn)\n 0 0.27 0.27\n 1e-9 0.27 nope\n 2e-9 0.27 0.27\n")
    with pytest.raises(CaptureError, match="does not parse"):
        spicetrim.run(path, CODE, tmp_path / "c.csv", tmp_path / "c.raw")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp)\n 0 0.27\n 1e-9 0.27\n 2e-9 0.27\n")
    with pytest.raises(CaptureError, match="three columns"):
        spicetrim.run(path, CODE, tmp_path / "c.csv", tmp_path / "c.raw")


def test_raw_holds_code_and_prediction(tmp_path):
    wave = bench_waveform(tmp_path / "wave.txt", 0.80)
    fit, choice = spicetrim.run(wave, CODE, tmp_path / "capture.csv", tmp_path / "code.raw")
    raw = (tmp_path / "code.raw").read_text()
    assert "No. Variables: 2" in raw
    values = raw_values(tmp_path / "code.raw")
    assert values[0] == "0" and int(values[1]) == choice.code
    assert float(values[2]) == pytest.approx(choice.predicted_cutoff_hz, rel=1e-6)


@pytest.mark.parametrize("cutoff_mhz", [0.40, 2.5])
def test_rejected_capture_writes_no_code(tmp_path, capsys, cutoff_mhz):
    # far outside the trim range, which the procedure must refuse
    wave = bench_waveform(tmp_path / "wave.txt", cutoff_mhz)
    raw = tmp_path / "code.raw"
    raw.write_text("left from an earlier run\n")
    status = spicetrim.main([str(wave), "--code", str(CODE), "--capture", str(tmp_path / "capture.csv"),
                             "--raw", str(raw)])
    assert status != 0
    assert not raw.exists()
    assert "out of reach" in capsys.readouterr().err


def test_dead_output_writes_no_code(tmp_path):
    time = simulator_grid()
    flat = np.full_like(time, 0.27)
    write_wrdata(tmp_path / "wave.txt", time, flat, flat)
    status = spicetrim.main([str(tmp_path / "wave.txt"), "--code", str(CODE),
                             "--capture", str(tmp_path / "capture.csv"), "--raw", str(tmp_path / "code.raw")])
    assert status != 0
    assert not (tmp_path / "code.raw").exists()


def test_command_line_prints_the_estimated_error(tmp_path, capsys):
    wave = bench_waveform(tmp_path / "wave.txt", 0.80)
    status = spicetrim.main([str(wave), "--code", str(CODE), "--capture", str(tmp_path / "capture.csv"),
                             "--raw", str(tmp_path / "code.raw")])
    assert status == 0
    line = capsys.readouterr().out.strip()
    assert re.fullmatch(r"trim capture: cutoff 0\.800\d MHz, q 0\.70\d, step 0\.04\d\d V, start 4\d\.\d ns, "
                        r"code 13, predicted 1\.00\d\d MHz, estimated error 0\.0\d+%", line)
    assert "=" not in line


# numerator, extra pole MHz or None
SHAPES = [("pole_8mhz", None, 8.0), ("pole_2mhz", None, 2.0), ("pole_1mhz", None, 1.0),
          ("zero_1p5mhz", 1.5, None), ("zero_1mhz", 1.0, None)]


@pytest.mark.parametrize("name, zero_mhz, pole_mhz", SHAPES, ids=[row[0] for row in SHAPES])
def test_systematic_misfit_is_not_refused(tmp_path, name, zero_mhz, pole_mhz):
    # A third pole or a zero leaves a residual that no second-order step
    # removes. The capture has no measurement noise, so its cutoff error
    # stays far under the limit.
    w0 = 2 * math.pi * 1e6
    numerator, denominator = [w0**2], [1, w0 * math.sqrt(2), w0**2]
    if zero_mhz:
        numerator = [w0**2 / (2 * math.pi * zero_mhz * 1e6), w0**2]
    if pole_mhz:
        pole = 2 * math.pi * pole_mhz * 1e6
        numerator, denominator = [w0**2 * pole], np.polymul(denominator, [1, pole])
    time = np.arange(3161) * 1e-9
    _, shape = step(lti(numerator, denominator), T=time)
    time = np.concatenate([np.arange(40) * 1e-9, 40e-9 + time])
    shape = np.concatenate([np.zeros(40), shape])
    differential = -0.024 + 0.048 * shape
    write_wrdata(tmp_path / "wave.txt", time, 0.27 + differential / 2, 0.27 - differential / 2)

    fit, choice = spicetrim.run(tmp_path / "wave.txt", CODE, tmp_path / "capture.csv", tmp_path / "code.raw")
    assert 0.0003 < fit.misfit_rel < 0.01
    assert choice.error_rel < 2e-4
    assert (tmp_path / "code.raw").exists()


# ----------------------------------------------------------------------------
# Captures of the trim bench
# ----------------------------------------------------------------------------

# fixture, cutoff MHz at its code 6, Q, code by (16 + code) / 23
BENCH = [
    ("trim_ss_cold",                       0.89337, 0.769, 9),
    ("trim_ff_hot_high_passives_sample_1", 0.80103, 0.681, 11),
    ("macro_step_tt_block_capture",        1.02697, 0.726, 5),
]


@pytest.mark.parametrize("name, cutoff_mhz, q, code", BENCH, ids=[row[0] for row in BENCH])
def test_bench_capture_is_trimmed(name, cutoff_mhz, q, code):
    path = FIXTURES / f"{name}.csv"
    fit = trim.fit_capture(path)
    assert fit.cutoff_hz == pytest.approx(cutoff_mhz * 1e6, rel=2e-5)
    assert fit.q == pytest.approx(q, abs=1e-3)
    assert fit.t0_s == pytest.approx(44e-9, abs=2e-9)
    assert fit.misfit_rel < 0.001
    assert fit.error_rel < 1e-4

    choice = trim.choose_code([path])
    assert choice.code == code
    assert abs(choice.predicted_cutoff_hz / 1e6 - 1) < 0.025


def noisy_copy(capture, seed, rate_hz, noise_v):
    """A bench capture as a tester would record it: decimated, noisy and quantised to 12 bits."""
    rng = np.random.default_rng(seed)
    stride = int(round(capture.sample_rate_hz / rate_hz))
    lsb = 1 / 4096

    def channel(values):
        values = values[::stride] + rng.normal(0, noise_v, len(values[::stride]))
        return np.round(values / lsb) * lsb

    return Capture(path=Path(f"{capture.name}_noisy_{seed}"), name=f"{capture.name}_noisy_{seed}",
                   code=capture.code, sample_rate_hz=rate_hz, time=capture.time[::stride],
                   outp=channel(capture.outp), outn=channel(capture.outn), header={})


@pytest.mark.parametrize("name", [row[0] for row in BENCH])
def test_bench_capture_with_tester_noise_stays_within_its_error(name):
    clean = read_capture(FIXTURES / f"{name}.csv")
    reference = trim.fit_record(clean).cutoff_hz
    pulls = []
    for seed in range(20):
        fit = trim.fit_record(noisy_copy(clean, seed, 250e6, 0.3e-3))
        pulls.append(math.log(fit.cutoff_hz / reference) / fit.error_rel)

    # 20 pulls of unit spread: none beyond 4, and their rms within 0.6 to 1.5
    pulls = np.array(pulls)
    assert np.all(np.abs(pulls) < 4)
    assert 0.6 < float(np.sqrt(np.mean(pulls**2))) < 1.5


def test_whole_macro_step_is_too_short_to_trim():
    # The whole-macro bench records 1.6 us after its step, short of 2 us.
    with pytest.raises(trim.TrimError, match=r"record not settled, it ends 1\.5\d us after the fitted start"):
        trim.fit_capture(FIXTURES / "macro_step_tt_whole_macro.csv")


def test_fixtures_name_their_source_run():
    for path in FIXTURES.glob("*.csv"):
        head = [line for line in path.read_text().splitlines()[:10] if line.startswith("# fixture = ")]
        assert len(head) == 1 and " run build/" in head[0], path.name
