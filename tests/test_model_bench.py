# ============================================================================
# test_model_bench.py  Tests of the model parameters from block runs
# ============================================================================
# Known answers for the extraction of model parameters from block runs, which
# the model and model_sfdr benches share: the node admittances of a known
# two-port of R parallel C with transconductors between its nodes, and the
# cell currents and loads of a known array sweep.

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from delta_tune import model  # noqa: E402
from delta_tune.benchdeck import BenchError  # noqa: E402

FREQUENCY = model.TWO_PORT_HZ
OMEGA = 2 * math.pi * FREQUENCY

# Node x: 25 pF and 80 uS to ground, Gm3 = 200 uS of damping, Gm2 = 230 uS
# from o. Node o: 40 pF and 27 uS to ground, Gm4 = 205 uS from x.
C1, GX, GM3, GM2 = 25e-12, 80e-6, 200e-6, 230e-6
C2, GO, GM4 = 40e-12, 27e-6, 205e-6


def write_injection(path, column):
    """wrdata of v(x) and v(o), real and imaginary, for 0.5 A into one node."""
    admittance = np.array([[GX + GM3 + 1j * OMEGA * C1, GM2],
                           [-GM4, GO + 1j * OMEGA * C2]])
    voltages = np.linalg.inv(admittance)[:, column] * 0.5
    row = [FREQUENCY, voltages[0].real, voltages[0].imag, voltages[1].real, voltages[1].imag]
    path.write_text(" frequency x x o o\n" + " ".join(f"{value:.15e}" for value in row) + "\n")


def test_node_parameters_of_a_known_two_port(tmp_path):
    write_injection(tmp_path / "inject_x.txt", 0)
    write_injection(tmp_path / "inject_o.txt", 1)
    matrix = model.admittances(tmp_path / "inject_x.txt", tmp_path / "inject_o.txt")
    found = model.node_parameters(matrix, GM3)
    for name, value in {"c1": C1, "gx": GX, "c2": C2, "go": GO}.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name
    # the couplings keep their signs: Gm2 subtracts from x, Gm4 adds to o
    assert matrix[0, 1].real == pytest.approx(GM2, rel=1e-9)
    assert matrix[1, 0].real == pytest.approx(-GM4, rel=1e-9)


def test_injection_at_another_frequency_is_refused(tmp_path):
    write_injection(tmp_path / "inject_x.txt", 0)
    write_injection(tmp_path / "inject_o.txt", 1)
    with pytest.raises(BenchError, match="not one point"):
        model.admittances(tmp_path / "inject_x.txt", tmp_path / "inject_o.txt", frequency_hz=2e6)


def write_sweep(path, currents, rp, rn, rows=None):
    """wrdata of the array sweep: code, v(dacp), v(dacn), i(vsensep), i(vsensen)."""
    codes = np.arange(len(currents) + 1)
    ip = np.array([sum(currents[:code]) for code in codes])
    i_n = np.array([sum(currents[code:]) for code in codes])
    table = np.column_stack([codes, ip * rp, i_n * rn, ip, i_n])[:rows]
    path.write_text(" v-sweep a b c d\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in table) + "\n")


def test_cell_currents_and_loads_of_a_known_sweep(tmp_path):
    rng = np.random.default_rng(2024)
    currents = list(10e-6 * (1 + 0.002 * rng.standard_normal(31)))
    write_sweep(tmp_path / "sweep.txt", currents, 1030.0, 1010.0)
    found, rp, rn = model.unit_currents(tmp_path / "sweep.txt")
    assert found == pytest.approx(currents, rel=1e-9)
    assert rp == pytest.approx(1030.0, rel=1e-9)
    assert rn == pytest.approx(1010.0, rel=1e-9)


def test_short_sweep_is_refused(tmp_path):
    write_sweep(tmp_path / "sweep.txt", [10e-6] * 31, 1030.0, 1030.0, rows=20)
    with pytest.raises(BenchError, match="codes 0 to 31"):
        model.unit_currents(tmp_path / "sweep.txt")


def test_garbled_sweep_is_refused(tmp_path):
    write_sweep(tmp_path / "sweep.txt", [10e-6] * 31, 1030.0, 1030.0)
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join(fields[:2] + ["0.1x"] + fields[3:])
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="sweep.txt"):
        model.unit_currents(tmp_path / "sweep.txt")


def test_missing_injection_is_refused(tmp_path):
    write_injection(tmp_path / "inject_x.txt", 0)
    with pytest.raises(BenchError, match="inject_o.txt is missing"):
        model.admittances(tmp_path / "inject_x.txt", tmp_path / "inject_o.txt")


# ----------------------------------------------------------------------------
# Block deck without the cutoff sweep
# ----------------------------------------------------------------------------

def block_lines():
    return (ROOT / "benches/model_block.sp").read_text().splitlines()


def test_block_deck_without_cutoff_keeps_the_two_port():
    lines = model.without_cutoff(block_lines())
    text = "\n".join(lines).lower()
    assert "ac dec" not in text and "transistor_cutoff_hz" not in text
    assert text.count("ac lin 1 1meg 1meg") == 2
    assert any(line.strip() == "op" for line in lines)
    assert 'echo "node gm_vbn = $&v(gm_vbn)"' in lines
    assert len(block_lines()) - len(lines) == 6


def test_block_deck_without_its_cutoff_line_is_refused():
    lines = [line for line in block_lines() if "transistor_cutoff_hz" not in line]
    with pytest.raises(BenchError, match="no single cutoff sweep"):
        model.without_cutoff(lines)
