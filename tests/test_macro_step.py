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


# ----------------------------------------------------------------------------
# Filter start from the block's operating point
# ----------------------------------------------------------------------------

def write_raw(path, voltages, points=1, extra_values=0):
    names = list(voltages)
    lines = ["Title: * capture at tt", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += [f"\t{len(names)}\tvdda#branch\tcurrent", "Values:"]
    values = list(voltages.values()) + [-3.4e-4] + [0.0] * extra_values
    lines += [f" 0\t{values[0]:.9e}"] + [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_operating_point_read(tmp_path):
    path = tmp_path / "op.raw"
    write_raw(path, {"xf.xb.xp": 0.292966, "outp": 0.235352, "XF.XB.XG1.SP14": 0.65})
    voltages = macro_step.read_operating_point(path)
    assert voltages == {"xf.xb.xp": 0.292966, "outp": 0.235352, "xf.xb.xg1.sp14": 0.65}


def test_operating_point_missing(tmp_path):
    with pytest.raises(BenchError, match="wrote no operating point"):
        macro_step.read_operating_point(tmp_path / "op.raw")


@pytest.mark.parametrize("damage", ["count", "number", "points", "text"])
def test_operating_point_garbled(tmp_path, damage):
    path = tmp_path / "op.raw"
    write_raw(path, {"xf.xb.xp": 0.29, "outp": 0.23}, points=2 if damage == "points" else 1,
              extra_values=1 if damage == "count" else 0)
    if damage == "number":
        path.write_text(path.read_text().replace("2.300000000e-01", "2.3O0e-01"))
    if damage == "text":
        path.write_text("Error: no such vector\n")
    with pytest.raises(BenchError):
        macro_step.read_operating_point(path)


BLOCK_DECK = """* block
.subckt dt_biquad INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN VDDA VSSA
XB INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN CMX CMX CMO CMO VDDA VSSA
+ dt_biquad_cmfb
.ends dt_biquad
xf dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ vdda 0 dt_biquad ; filter
.control
xtrace is not an instance dt_biquad
.endc
""".splitlines()

MACRO_DECK = """* macro
.subckt dt_biquad INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN VDDA VSSA
XB INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN CMX CMX CMO CMO VDDA VSSA dt_biquad_cmfb
.ends dt_biquad
.subckt dt_macro CLK TRIM0 TRIM1 TRIM2 TRIM3 OUTP OUTN VDDA VSSA
xfilter dacp dacn OUTP OUTN vcmx vcmo TRIM0 TRIM1 TRIM2 TRIM3 gm_vbp gm_vbn
+ VDDA VSSA dt_biquad
.ends dt_macro
xdut clk trim0 trim1 trim2 trim3 pin_p pin_n vdda 0 dt_macro
""".splitlines()

BLOCK_LEVELS = {"xf.xb.xp": 0.2930, "xf.xb.xg1.sp14": 0.65, "xf.cmx": 0.325, "dacp": 0.0934, "dacn": 0.2282,
                "outp": 0.2354, "outn": 0.2926, "vcmx": 0.17, "vcmo": 0.27, "gm_vbp": 0.65, "gm_vbn": 0.30,
                "trim0": 0.0, "vdda": 1.2, "clk": 0.0}


def test_filter_start_maps_nodes_and_pins():
    start = macro_step.filter_start(BLOCK_LEVELS, BLOCK_DECK, MACRO_DECK)
    assert start == {
        "xdut.xfilter.xb.xp": 0.2930, "xdut.xfilter.xb.xg1.sp14": 0.65, "xdut.xfilter.cmx": 0.325,
        "xdut.dacp": 0.0934, "xdut.dacn": 0.2282, "pin_p": 0.2354, "pin_n": 0.2926,
        "xdut.vcmx": 0.17, "xdut.vcmo": 0.27, "xdut.gm_vbp": 0.65, "xdut.gm_vbn": 0.30,
    }
    assert macro_step.initial_conditions(start)[0] == ".ic v(pin_n)=0.2926"


def test_filter_start_needs_every_pin():
    levels = dict(BLOCK_LEVELS)
    del levels["gm_vbn"]
    with pytest.raises(BenchError, match="no level for gm_vbn"):
        macro_step.filter_start(levels, BLOCK_DECK, MACRO_DECK)


def test_filter_start_needs_inner_nodes():
    levels = {name: value for name, value in BLOCK_LEVELS.items() if not name.startswith("xf.")}
    with pytest.raises(BenchError, match="no node inside xf"):
        macro_step.filter_start(levels, BLOCK_DECK, MACRO_DECK)


def test_filter_start_needs_one_filter():
    with pytest.raises(BenchError, match="0 instances of dt_biquad at the top level"):
        macro_step.filter_start(BLOCK_LEVELS, BLOCK_DECK[:5], MACRO_DECK)


def test_filter_start_needs_equal_ports():
    macro = [line.replace("VBN VDDA VSSA", "VBN VDDA VSSA EXTRA", 1) for line in MACRO_DECK]
    with pytest.raises(BenchError, match="different ports"):
        macro_step.filter_start(BLOCK_LEVELS, BLOCK_DECK, macro)


def test_filter_start_of_the_project_decks():
    block = benchdeck.deck_body(ROOT / "benches/trim.sp", set(), set())
    macro = benchdeck.deck_body(ROOT / "benches/macro_step.sp", set(), set())
    start = macro_step.filter_start(BLOCK_LEVELS, block, macro)
    assert start["xdut.xfilter.xb.xp"] == 0.2930
    assert start["outp"] == 0.2354
    assert set(macro_step.HOLD_LEVELS.values()) <= set(start)
    assert "vdda" not in start and "xdut.vdda" not in start


# ----------------------------------------------------------------------------
# Step measurement
# ----------------------------------------------------------------------------

STEP_AT = 200e-9
DELAY = 24e-9
TAU = 200e-9
LOW, HIGH = -0.057, 0.057
X_LOW = -0.0075


def first_order(final=HIGH, record=3e-6, step=1e-9):
    """Output stepping from LOW towards final, with a pipeline delay, and node x at its code-9 level.

    The record is long enough for the tail to lie well inside 1e-4 of the step.
    """
    time = np.arange(0, STEP_AT + record + step / 2, step)
    moving = np.clip(time - STEP_AT - DELAY, 0, None)
    output = final + (LOW - final) * np.exp(-moving / TAU)
    return time, output, np.full_like(time, X_LOW)


BLOCK = {"out_low": LOW, "out_high": HIGH, "x_low": X_LOW}


def test_known_settling_time():
    time, output, _ = first_order()
    settle = macro_step.settling_time(time, output, HIGH, 0.01 * (HIGH - LOW), STEP_AT)
    assert settle == pytest.approx(DELAY + TAU * math.log(100), rel=1e-3)


def test_figures_of_a_clean_step():
    figures, offsets = macro_step.step_figures(*first_order(), STEP_AT, TCLK, BLOCK)
    assert figures["settle_us"] == pytest.approx((DELAY + TAU * math.log(100)) * 1e6, rel=2e-3)
    assert figures["step_v"] == pytest.approx(HIGH - LOW, rel=1e-3)
    assert figures["final_error_pct"] < 0.01
    assert figures["start_error_pct"] < 1e-9
    assert figures["start_offset_pct"] < 1e-9
    assert offsets == {"x": pytest.approx(0, abs=1e-9), "out": pytest.approx(0, abs=1e-9)}


def test_band_sits_on_the_run_own_level():
    # A final level 0.5% of the step past the block's: the rising output meets
    # the block's band 0.5% early, so that band reads the settling short.
    final = HIGH + 0.005 * (HIGH - LOW)
    time, output, node_x = first_order(final)
    figures, _ = macro_step.step_figures(time, output, node_x, STEP_AT, TCLK, BLOCK)
    band = 0.01 * (final - LOW)
    assert figures["settle_us"] == pytest.approx((DELAY + TAU * math.log((final - LOW) / band)) * 1e6, rel=2e-3)
    assert figures["final_error_pct"] == pytest.approx(0.5, rel=0.01)
    block_settle = macro_step.settling_time(time, output, HIGH, 0.01 * (HIGH - LOW), STEP_AT)
    assert block_settle == pytest.approx(DELAY + TAU * math.log((final - LOW) / (0.015 * (HIGH - LOW))), rel=2e-3)
    assert block_settle < figures["settle_us"] * 1e-6 - 50e-9


def test_band_around_a_wrong_level_fails():
    time, output, _ = first_order(HIGH + 0.02 * (HIGH - LOW))
    with pytest.raises(BenchError, match="outside the band"):
        macro_step.settling_time(time, output, HIGH, 0.01 * (HIGH - LOW), STEP_AT)


def test_output_that_never_left_the_band_fails():
    time, output, _ = first_order()
    with pytest.raises(BenchError, match="never left the band"):
        macro_step.settling_time(time, np.full_like(time, HIGH), HIGH, 0.01 * (HIGH - LOW), STEP_AT)


def test_swapped_step_keeps_its_sign():
    time, output, node_x = first_order()
    figures, _ = macro_step.step_figures(time, -output, -node_x, STEP_AT, TCLK,
                                         {"out_low": -LOW, "out_high": -HIGH, "x_low": -X_LOW})
    assert figures["step_v"] == pytest.approx(LOW - HIGH, rel=1e-3)


def test_start_offset_of_node_x_and_output():
    time, output, node_x = first_order()
    step = HIGH - LOW
    node_x = node_x + 0.0006 * step
    output = np.where(time < STEP_AT + DELAY / 2, output - 0.0002 * step, output)
    figures, offsets = macro_step.step_figures(time, output, node_x, STEP_AT, TCLK, BLOCK)
    assert offsets["x"] == pytest.approx(0.06, rel=1e-3)
    assert offsets["out"] == pytest.approx(-0.02, rel=1e-3)
    assert figures["start_offset_pct"] == pytest.approx(0.06, rel=1e-3)
    assert figures["start_error_pct"] == pytest.approx(0.02, rel=1e-3)


def test_unsettled_start_is_seen():
    # a ripple of one clock's period averages out; a slope does not
    time, output, node_x = first_order()
    step = HIGH - LOW
    ripple = 0.003 * step * np.sin(2 * np.pi * time / TCLK)
    slope = 0.002 * step * (time - STEP_AT) / (4 * TCLK)
    _, offsets = macro_step.step_figures(time, output, node_x + ripple, STEP_AT, TCLK, BLOCK)
    assert abs(offsets["x"]) < 1e-3
    _, offsets = macro_step.step_figures(time, output, node_x + slope, STEP_AT, TCLK, BLOCK)
    assert offsets["x"] == pytest.approx(-0.1, rel=1e-2)


def test_flat_output_fails():
    time, output, node_x = first_order(LOW)
    with pytest.raises(BenchError, match="less than"):
        macro_step.step_figures(time, output, node_x, STEP_AT, TCLK, BLOCK)


def test_short_record_fails():
    time, output, node_x = first_order(record=1.0e-6)
    with pytest.raises(BenchError, match="short of"):
        macro_step.step_figures(time, output, node_x, STEP_AT, TCLK, BLOCK)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert macro_step.window_mean(time, 2 * time, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(BenchError, match="outside the record"):
        macro_step.window_mean(time, time, -1.0, 2.0)


def test_columns_read(tmp_path):
    path = tmp_path / "node_x.txt"
    path.write_text(" time v(xp) v(xn)\n 0.0 0.29 0.30\n 1e-9 0.291 0.301\n")
    time, values = macro_step.read_columns(path, ["v(xp)", "v(xn)"])
    assert time.tolist() == [0.0, 1e-9]
    assert values[:, 1].tolist() == [0.30, 0.301]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (" time v(xp)\n 0.0 0.29\n 1e-9 0.29\n", "not time and"),
    (" time v(xp) v(xn)\n 0.0 0.29 0.30\n 1e-9 0.29 nan\n", "no usable record"),
    (" time v(xp) v(xn)\n 0.0 0.29 0.30\n 1e-9 0.29 0.3O\n", "node_x.txt"),
    (" time v(xp) v(xn)\n 0.0 0.29 0.30\n 0.0 0.29 0.30\n", "does not increase"),
])
def test_columns_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "node_x.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        macro_step.read_columns(path, ["v(xp)", "v(xn)"])


def test_series_resistor_nodes_get_no_start_level():
    lines = [
        ".subckt dt_gm1 INP OUTP VDDA VSSA",
        "XR16 SP16 RM16 VSSA rppd w=0.5e-6 l=500e-6 m=16 b=0",
        "XRH16 RM16 SN16 VSSA rhigh w=0.5e-6 l=20e-6 m=16 b=0",
        "XMPP16 OUTP INP SP16 SP16 sg13_lv_pmos w=7.8u l=3.3u ng=1 m=16",
        "XMPN16 VSSA INP SN16 SN16 sg13_lv_pmos w=7.8u l=3.3u ng=1 m=16",
        ".ends",
        ".subckt dt_biquad_cmfb INP OUTP VDDA VSSA",
        "XG1 INP OUTP VDDA VSSA dt_gm1",
        ".ends",
    ]
    start = {"xdut.xfilter.xb.xg1.rm16": 0.7, "xdut.xfilter.xb.xg1.sp16": 0.7, "outp": 0.2}
    assert macro_step.without_resistor_nodes(start, lines) == {"xdut.xfilter.xb.xg1.sp16": 0.7, "outp": 0.2}
