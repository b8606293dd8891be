# ============================================================================
# test_spicetrim.py    Tests of the trim step inside an ngspice run
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from delta_tune import spicetrim  # noqa: E402
from delta_tune.capture import CaptureError  # noqa: E402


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
    # uneven steps, as a transient writes them
    fine = np.linspace(0, 100e-9, 400)
    coarse = np.linspace(100e-9, 3.2e-6, 1500)[1:]
    return np.concatenate([fine, coarse])


@pytest.mark.parametrize("cutoff_mhz, code", [(0.80, 11), (1.25, 2)])
def test_known_cutoff_gives_code(tmp_path, cutoff_mhz, code):
    time = simulator_grid()
    differential = second_order_step(time, cutoff_mhz * 1e6, 42e-9, -0.068, 0.068)
    write_wrdata(tmp_path / "wave.txt", time, 0.27 + differential / 2, 0.27 - differential / 2)
    fit, choice = spicetrim.run(tmp_path / "wave.txt", 6, tmp_path / "capture.csv", tmp_path / "code.raw")
    assert fit.cutoff_hz == pytest.approx(cutoff_mhz * 1e6, rel=0.005)
    assert choice.code == code
    raw = (tmp_path / "code.raw").read_text()
    assert raw.split("Values:")[1].split()[:2] == ["0", str(code)]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CaptureError, match="no simulator waveform"):
        spicetrim.run(tmp_path / "absent.txt", 6, tmp_path / "c.csv", tmp_path / "c.raw")
    assert not (tmp_path / "c.raw").exists()


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp) v(outn)\n 0 0.27 0.27\n 1e-9 0.27 nope\n 2e-9 0.27 0.27\n")
    with pytest.raises(CaptureError, match="does not parse"):
        spicetrim.run(path, 6, tmp_path / "c.csv", tmp_path / "c.raw")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp)\n 0 0.27\n 1e-9 0.27\n 2e-9 0.27\n")
    with pytest.raises(CaptureError, match="three columns"):
        spicetrim.run(path, 6, tmp_path / "c.csv", tmp_path / "c.raw")


def test_raw_holds_code_and_prediction(tmp_path):
    time = simulator_grid()
    differential = second_order_step(time, 0.80e6, 42e-9, -0.068, 0.068)
    write_wrdata(tmp_path / "wave.txt", time, 0.27 + differential / 2, 0.27 - differential / 2)
    fit, choice = spicetrim.run(tmp_path / "wave.txt", 6, tmp_path / "capture.csv", tmp_path / "code.raw")
    raw = (tmp_path / "code.raw").read_text()
    assert "No. Variables: 2" in raw
    values = raw.split("Values:")[1].split()
    assert values[0] == "0" and int(values[1]) == choice.code
    assert float(values[2]) == pytest.approx(choice.predicted_cutoff_hz, rel=1e-6)


@pytest.mark.parametrize("cutoff_mhz", [0.40, 2.5])
def test_rejected_capture_writes_no_code(tmp_path, capsys, cutoff_mhz):
    # far outside the trim range, which the procedure must refuse
    time = simulator_grid()
    differential = second_order_step(time, cutoff_mhz * 1e6, 42e-9, -0.068, 0.068)
    write_wrdata(tmp_path / "wave.txt", time, 0.27 + differential / 2, 0.27 - differential / 2)
    raw = tmp_path / "code.raw"
    raw.write_text("left from an earlier run\n")
    status = spicetrim.main([str(tmp_path / "wave.txt"), "--code", "6",
                             "--capture", str(tmp_path / "capture.csv"), "--raw", str(raw)])
    assert status != 0
    assert not raw.exists()
    assert "error:" in capsys.readouterr().err


def test_dead_output_writes_no_code(tmp_path):
    time = simulator_grid()
    flat = np.full_like(time, 0.27)
    write_wrdata(tmp_path / "wave.txt", time, flat, flat)
    status = spicetrim.main([str(tmp_path / "wave.txt"), "--code", "6",
                             "--capture", str(tmp_path / "capture.csv"), "--raw", str(tmp_path / "code.raw")])
    assert status != 0
    assert not (tmp_path / "code.raw").exists()
