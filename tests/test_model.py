# ============================================================================
# test_model.py        Tests of the real-number model and its driver
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# The tests run from a plain checkout, where the package is not installed.
sys.path.insert(0, str(ROOT))

from delta_tune import model  # noqa: E402
from delta_tune.model import ModelError  # noqa: E402

# A damped set far from Butterworth: Q = sqrt(a c) / b with
#   a = c1 c2                       = 1.0e-21
#   b = (gm3 + gx) c2 + go c1       = 120u * 50p + 10u * 20p = 6.2e-15
#   c = gm2 gm4 + go (gm3 + gx)     = 150u * 250u + 10u * 120u = 3.87e-8
# so Q = sqrt(3.87e-29) / 6.2e-15 = 6.22093e-15 / 6.2e-15 = 1.003376.
PEAKED = {"gm1": 80e-6, "gm2": 150e-6, "gm3": 100e-6, "gm4": 250e-6,
          "gx": 20e-6, "go": 10e-6, "c1": 20e-12, "c2": 50e-12}
PEAKED_Q = 1.003376


@pytest.fixture(scope="module")
def binary():
    return model.binary_path()


def peaked_parameters():
    parameters = model.designed_parameters()
    parameters.update(PEAKED)
    return parameters


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def test_designed_closed_forms():
    designed = model.designed_parameters()
    assert model.dc_gain(designed) == pytest.approx(20 / 41, rel=1e-12)
    assert model.closed_form_q(designed) == pytest.approx(0.70705, abs=1e-4)
    assert model.closed_form_cutoff_hz(designed) == pytest.approx(0.99938e6, rel=1e-4)


def test_peaked_q_and_cutoff():
    parameters = peaked_parameters()
    assert model.closed_form_q(parameters) == pytest.approx(PEAKED_Q, rel=1e-5)

    cutoff = model.closed_form_cutoff_hz(parameters)
    ratio = abs(model.closed_form_response(parameters, cutoff)) / model.dc_gain(parameters)
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    # Against w0 = sqrt(c / a) = 6.22093e6 rad/s (990.1 kHz), the peaked
    # cutoff lies at 1.2739 f0.
    assert cutoff == pytest.approx(1.2739 * 990.09e3, rel=2e-4)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dem", [0, 1])
@pytest.mark.parametrize("word", [0x4000, 0xC000, 0x1234])
def test_settled_level(binary, tmp_path, word, dem):
    designed = model.designed_parameters()
    run = model.run_model(designed, tmp_path, "level", dem=dem, word=word, clocks=4096, settle_clocks=1024)
    level = 2.5 + 26 * word / 65536
    current, resistance = designed["i0"], designed["rp"]
    expected = model.dc_gain(designed) * resistance * current * (2 * level - 31)
    one_code = model.dc_gain(designed) * 2 * resistance * current
    assert abs(run["vo"].mean() - expected) < 1e-3 * one_code


@pytest.mark.parametrize("name", ["designed", "peaked"])
def test_model_cutoff(binary, tmp_path, name):
    parameters = model.designed_parameters() if name == "designed" else peaked_parameters()
    cutoff = model.model_cutoff_hz(parameters, tmp_path)
    assert cutoff == pytest.approx(model.closed_form_cutoff_hz(parameters), rel=1e-4)


def test_cutoff_from_step_of_a_first_order_lag():
    # A single pole at 300 kHz has its -3 dB point at the pole.
    pole_hz = 300e3
    t = np.arange(-2000, 40000) * 0.5e-9
    vo = np.where(t > 0, 1 - np.exp(-2 * math.pi * pole_hz * np.maximum(t, 0)), 0.0)
    assert model.cutoff_from_step(t, vo) == pytest.approx(pole_hz, rel=1e-4)


def test_unsettled_step_is_refused():
    t = np.arange(-2000, 4000) * 0.5e-9
    vo = np.where(t > 0, 1 - np.exp(-2 * math.pi * 30e3 * np.maximum(t, 0)), 0.0)
    with pytest.raises(ModelError, match="not settled"):
        model.cutoff_from_step(t, vo)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def designed_text():
    return "".join(f"{name} {value!r}\n" for name, value in model.designed_parameters().items())


BAD_FILES = {
    "missing": (lambda text: text.replace("gm2 0.0002\n", ""), "gm2"),
    "garbled": (lambda text: text.replace("c1 2.28e-11", "c1 2.28e-11x"), "no number"),
    "repeated": (lambda text: text + "rp 1000.0\n", "twice"),
    "unknown": (lambda text: text + "gm5 1e-4\n", "unknown"),
    "infinite": (lambda text: text.replace("go 5e-06", "go 1e999"), "finite"),
}


def test_round_trip(tmp_path):
    path = tmp_path / "designed.params"
    model.write_parameters(path, model.designed_parameters(), header_lines=["designed"])
    assert model.read_parameters(path) == model.designed_parameters()
    (tmp_path / "plain.params").write_text("# comment\n\n" + designed_text())
    assert model.read_parameters(tmp_path / "plain.params") == model.designed_parameters()


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file_in_reader(tmp_path, case):
    change, message = BAD_FILES[case]
    path = tmp_path / f"{case}.params"
    path.write_text(change(designed_text()))
    with pytest.raises(ModelError, match=message):
        model.read_parameters(path)


def test_missing_file_in_reader(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_parameters(tmp_path / "absent.params")


def run_binary(binary, path, tmp_path, dem=("+dem=0",)):
    output = tmp_path / "level.txt"
    return subprocess.run([str(binary), f"+params={path}", "+mode=level", f"+out={output}", *dem,
                           "+word=16384", "+clocks=16", "+settle_clocks=0"],
                          capture_output=True, text=True, timeout=60)


def test_good_file_in_binary(binary, tmp_path):
    path = tmp_path / "designed.params"
    path.write_text(designed_text())
    result = run_binary(binary, path, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file_in_binary(binary, tmp_path, case):
    change, message = BAD_FILES[case]
    path = tmp_path / f"{case}.params"
    path.write_text(change(designed_text()))
    result = run_binary(binary, path, tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_file_in_binary(binary, tmp_path):
    result = run_binary(binary, tmp_path / "absent.params", tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# DEM pin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dem, message", [((), "+dem=N is missing"), (("+dem=2",), "outside 0 to 1")])
def test_bad_dem_in_binary(binary, tmp_path, dem, message):
    path = tmp_path / "designed.params"
    path.write_text(designed_text())
    result = run_binary(binary, path, tmp_path, dem=dem)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "level.txt").exists()


@pytest.mark.parametrize("dem", [2, -1, True, 1.0, "1"])
def test_bad_dem_in_driver(tmp_path, dem):
    with pytest.raises(ModelError, match="neither 0 nor 1"):
        model.run_model(model.designed_parameters(), tmp_path, "level", dem=dem, word=0x8000, clocks=16,
                        settle_clocks=0)


def test_record_of_the_other_mode_is_refused(binary, tmp_path):
    run = model.run_model(model.designed_parameters(), tmp_path, "level", dem=1, word=0x8000, clocks=16,
                          settle_clocks=0)
    assert len(run["vo"]) == 16
    record = tmp_path / "level.txt"
    assert record.read_text().startswith("# dem 1\n# mode level\n")
    with pytest.raises(ModelError, match="header"):
        model._read_output(record, "level", {"word": 0x8000, "clocks": 16, "settle_clocks": 0}, 0)


# ----------------------------------------------------------------------------
# SFDR
# ----------------------------------------------------------------------------

def test_sfdr_of_a_known_spur():
    count, tone_bin, spur_bin = 4096, 11, 37
    n = np.arange(count)
    samples = (0.3 + np.sin(2 * math.pi * tone_bin * n / count)
               + 10**(-80 / 20) * np.cos(2 * math.pi * spur_bin * n / count)
               + 10**(-60 / 20) * np.sin(2 * math.pi * 1900 * n / count))
    # The -60 dBc tone at bin 1900 lies above the 1 MHz band of a 40.96 MHz clock.
    assert model.sfdr_dbc(samples, 40.96e6, tone_bin) == pytest.approx(80.0, abs=1e-6)


def test_sfdr_refuses_a_tone_outside_the_band():
    samples = np.sin(2 * math.pi * 200 * np.arange(4096) / 4096)
    with pytest.raises(ModelError, match="outside"):
        model.sfdr_dbc(samples, 40.96e6, 200)
