# ============================================================================
# test_macro_step.py   Tests of the whole-macro step bench's own checks
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro_step  # noqa: E402
from delta_tune import benchdeck  # noqa: E402
from delta_tune.benchdeck import BenchError  # noqa: E402

TCLK = 8.138e-9


# ----------------------------------------------------------------------------
# Trim code and inner logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [-1, 16, 6.5, None, math.nan])
def test_trim_code_refused(value):
    with pytest.raises(BenchError, match="not an integer from 0 to 15"):
        benchdeck.trim_code(value)


@pytest.mark.parametrize("value, code", [(0, 0), (6.0, 6), (15, 15)])
def test_trim_code_accepted(value, code):
    assert benchdeck.trim_code(value) == code


def test_inner_errors_found():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        " meas tran settled_at when error=0.0013 fall=last failed!",
        "",
        "Error: measure  settled_at  when(WHEN) : out of interval",
        "trim_code = 6",
    ])
    assert len(benchdeck.inner_errors(log)) == 2


def test_clean_log_has_no_errors():
    log = "Note: Starting dynamic gmin stepping\nsettle_us = 1.08\nWarning: redefinition of .subckt sg13g2_buf_8, ignored\n"
    assert benchdeck.inner_errors(log) == []


# ----------------------------------------------------------------------------
# Register delay and array netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("process, liberty", [
    ("tt", "typ_1p20V_25C"),
    ("ss", "slow_1p08V_125C"),
    ("ff", "fast_1p32V_m40C"),
])
def test_register_delay_follows_the_corner(process, liberty):
    assert macro_step.liberty_corner(process) == liberty
    delay = macro_step.logic_delay_ps(process)
    assert delay == macro_step.CLOCK_TO_OUTPUT_PS[liberty] - 35


def test_drawn_array_needs_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dt_latch D CLK Q QB VDDA VSSA\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(benchdeck, "array_drawn", lambda: True)
    with pytest.raises(BenchError, match="no .subckt dt_array"):
        macro_step.main()


def test_drawn_array_replaces_its_schematic(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dt_array D0 CLK OUTP OUTN VDDA VSSA\n.ends\n")
    monkeypatch.setattr(benchdeck, "array_drawn", lambda: True)
    cells, skipped = benchdeck.bench_cells(netlist)
    assert "dt_array" in cells
    assert skipped == {(ROOT / "spice/dt_array.spice").resolve(), (ROOT / "spice/dt_unit.spice").resolve()}


def test_cells_of_the_netlist_are_dropped():
    lines = [".subckt dt_array D0 CLK", "xu0 D0 CLK dt_unit", ".ends dt_array", "xdac d0 clk dt_dac"]
    assert benchdeck.without_cells(lines, {"dt_array"}) == ["xdac d0 clk dt_dac"]


# ----------------------------------------------------------------------------
# Latch timing and contents
# ----------------------------------------------------------------------------

SUPPLY = 1.2
STEP_S = 20e-12


def waveforms(data_delay_s, latch="real", clocks=130, seed=7):
    """Clock, 31 thermometer lines of a random code each clock, and latch outputs, on a 20 ps grid.

    The lines move data_delay_s after each rising edge. A real latch follows
    them 50 ps late while CLK is low and holds while it is high; a wire
    follows them always; a stuck latch never moves.
    """
    rng = np.random.default_rng(seed)
    time = np.arange(0, clocks * TCLK, STEP_S)
    clock_high = np.mod(time - TCLK / 2, TCLK) < TCLK / 2
    edge_index = np.floor((time - TCLK / 2 - data_delay_s) / TCLK).astype(int)
    codes = rng.integers(1, 31, size=clocks + 2)
    code = codes[np.clip(edge_index + 1, 0, clocks + 1)]
    lines = np.column_stack([(code > index) * SUPPLY for index in range(31)])

    shift = int(round(50e-12 / STEP_S))
    delayed = np.vstack([lines[:1].repeat(shift, axis=0), lines[:-shift]])
    if latch == "wire":
        latches = delayed
    elif latch == "stuck":
        latches = np.zeros_like(lines)
    else:
        latches = delayed.copy()
        for row in range(1, len(time)):
            if clock_high[row]:
                latches[row] = latches[row - 1]
    return time, clock_high * SUPPLY, lines, latches


@pytest.mark.parametrize("delay_ps", [250, 60])
def test_hold_margin_reads_the_data_delay(delay_ps):
    time, clock, lines, _ = waveforms(delay_ps * 1e-12)
    margin, count = macro_step.hold_margin_ps(time, clock, lines, SUPPLY, 3 * TCLK, TCLK)
    assert margin == pytest.approx(delay_ps, abs=25)
    assert count > 100


def test_early_data_gives_negative_margin():
    time, clock, lines, _ = waveforms(-100e-12)
    margin, _ = macro_step.hold_margin_ps(time, clock, lines, SUPPLY, 3 * TCLK, TCLK)
    assert margin < -50


def test_quiet_lines_cannot_pass():
    time, clock, _, _ = waveforms(250e-12)
    lines = np.full((len(time), 31), SUPPLY)
    with pytest.raises(BenchError, match="too few"):
        macro_step.hold_margin_ps(time, clock, lines, SUPPLY, 3 * TCLK, TCLK)


def test_real_latch_counts_no_mismatch():
    mismatches, changes = macro_step.latch_check(*waveforms(300e-12), SUPPLY, 3 * TCLK, TCLK)
    assert mismatches == 0
    assert changes > 100


@pytest.mark.parametrize("latch", ["wire", "stuck"])
def test_broken_latch_counts(latch):
    # A wire passes the new code while CLK is high and fails wherever the code changed.
    mismatches, changes = macro_step.latch_check(*waveforms(300e-12, latch), SUPPLY, 3 * TCLK, TCLK)
    assert changes > 100
    assert mismatches >= changes * 0.9


def test_short_record_is_an_error():
    with pytest.raises(BenchError, match="too few"):
        macro_step.latch_check(*waveforms(300e-12, clocks=40), SUPPLY, 3 * TCLK, TCLK)


def test_timing_file_needs_every_column(tmp_path):
    time, clock, lines, latches = waveforms(300e-12, clocks=10)
    path = tmp_path / "latch_timing.txt"
    np.savetxt(path, np.column_stack([time, clock, lines, latches[:, :30]]), header="time clk", comments="")
    with pytest.raises(BenchError, match="63 columns, not"):
        macro_step.read_timing(path)
    np.savetxt(path, np.column_stack([time, clock, lines, latches]), header="time clk", comments="")
    assert [part.shape[-1] for part in macro_step.read_timing(path)[2:]] == [31, 31]


# ----------------------------------------------------------------------------
# Block levels of the trim bench
# ----------------------------------------------------------------------------

def test_block_levels_switched_on_in_the_trim_bench():
    lines = (ROOT / "benches/trim.sp").read_text().splitlines()
    switched = macro_step.with_block_levels(lines)
    assert "set block_levels = 1" in switched
    assert "set block_levels = 0" not in switched
    assert len(switched) == len(lines)


def test_block_levels_switch_missing():
    with pytest.raises(BenchError, match="no block_levels switch"):
        macro_step.with_block_levels(["* a deck", "set num_threads=1"])
