# ============================================================================
# trim.py              Cutoff fit and trim code choice
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from delta_tune.capture import CODES, Capture, CaptureError, read_capture

TARGET_HZ        = 1.0e6
FIXED_UNITS      = 14
DEAD_STEP_V      = 0.010    # differential
TAIL             = 0.10     # of the record, checked for settling
TAIL_MOVE        = 0.01     # of the step
RESIDUAL_LIMIT   = 0.03     # rms, of the step
RIPPLE_PERIOD_S  = 2 / 122.88e6
MIN_SAMPLES      = 100
Q_BOUNDS         = (0.2, 10.0)
F0_SPAN          = 20.0     # fit range either side of the seed
FIT_EVALUATIONS  = 400
SEED_ZETAS       = (0.5, 0.707, 1.0)

# The cutoff limit is 5%; 1% of it is kept for the error of the designed
# ratio (14 + code) / 20, so a part whose best code still predicts within 4%
# is accepted, end codes included.
ACCEPTED_ERROR   = 0.04


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    f0_hz: float
    q: float
    cutoff_hz: float
    t0_s: float
    v_start: float
    v_final: float
    residual_rel: float


@dataclass(frozen=True)
class Choice:
    code: int
    worst: str
    predicted_cutoff_hz: float
    errors: dict    # capture name: relative cutoff error at the chosen code


# ----------------------------------------------------------------------------
# Second-order step
# ----------------------------------------------------------------------------

def cutoff_from(f0_hz, q):
    """-3 dB frequency, relative to DC, of w0^2 / (s^2 + s w0/Q + w0^2)."""
    spread = 2 - 1 / q**2
    return f0_hz * math.sqrt((spread + math.sqrt(spread**2 + 4)) / 2)


def unit_step(x, zeta):
    """Unit step response against x = w0 (t - t0), zero for x <= 0."""
    x = np.maximum(np.asarray(x, dtype=float), 0.0)
    if zeta < 1 - 1e-6:
        beta = math.sqrt(1 - zeta**2)
        return 1 - np.exp(-zeta * x) * (np.cos(beta * x) + zeta / beta * np.sin(beta * x))
    if zeta > 1 + 1e-6:
        # Split cosh and sinh into decaying terms to avoid overflow at large x.
        beta = math.sqrt(zeta**2 - 1)
        return 1 - 0.5 * ((1 + zeta / beta) * np.exp(-(zeta - beta) * x)
                          + (1 - zeta / beta) * np.exp(-(zeta + beta) * x))
    return 1 - np.exp(-x) * (1 + x)


def _rise_points(zeta):
    x = np.linspace(0, 80, 16001)
    shape = unit_step(x, zeta)
    return _crossing(x, shape, 0.1), _crossing(x, shape, 0.9)


def _crossing(time, values, level):
    """First time at which values reach level, interpolated, or None."""
    above = values >= level
    if not above.any():
        return None
    index = int(np.argmax(above))
    if index == 0:
        return float(time[0])
    before, after = values[index - 1], values[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def _smooth(values, width):
    if width <= 1:
        return values.copy()
    padded = np.pad(values, (width // 2, width - 1 - width // 2), mode="edge")
    return np.convolve(padded, np.ones(width) / width, mode="valid")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def _load(capture):
    return capture if isinstance(capture, Capture) else read_capture(capture)


def _seed(time, rise, zeta):
    """(t0, f0) that match the 10% and 90% points for a given damping."""
    x10, x90 = _rise_points(zeta)
    t10, t90 = _crossing(time, rise, 0.1), _crossing(time, rise, 0.9)
    w0 = (x90 - x10) / max(t90 - t10, (time[1] - time[0]) / 4)
    return t10 - x10 / w0, w0 / (2 * math.pi)


def _refine(time, values, v_start, step, t0, f0, zeta):
    first = time[0]
    span = time[-1] - first
    lower = [(-0.25 / f0) * 1e6, -np.inf, -np.inf, -math.log(F0_SPAN), math.log(Q_BOUNDS[0])]
    upper = [0.9 * span * 1e6, np.inf, np.inf, math.log(F0_SPAN), math.log(Q_BOUNDS[1])]
    start = [(t0 - first) * 1e6, v_start, v_start + step, 0.0, math.log(1 / (2 * zeta))]
    start = [min(max(value, low + 1e-9), high - 1e-9) for value, low, high in zip(start, lower, upper)]

    def misfit(parameters):
        delay_us, v_start, v_final, log_f0, log_q = parameters
        w0 = 2 * math.pi * f0 * math.exp(log_f0)
        x = w0 * (time - first - delay_us * 1e-6)
        model = v_start + (v_final - v_start) * unit_step(x, 0.5 / math.exp(log_q))
        return (model - values) / abs(step)

    result = least_squares(misfit, start, bounds=(lower, upper), x_scale="jac", max_nfev=FIT_EVALUATIONS)
    pinned = (abs(result.x[4] - lower[4]) < 1e-6 or abs(result.x[4] - upper[4]) < 1e-6
              or abs(abs(result.x[3]) - upper[3]) < 1e-6)
    if not result.success or pinned:
        return None

    delay_us, v_start, v_final, log_f0, log_q = result.x
    fitted_f0 = f0 * math.exp(log_f0)
    q = math.exp(log_q)
    residual = float(np.sqrt(np.mean(result.fun**2)))
    return Fit(f0_hz=fitted_f0, q=q, cutoff_hz=cutoff_from(fitted_f0, q), t0_s=first + delay_us * 1e-6,
               v_start=float(v_start), v_final=float(v_final), residual_rel=residual)


def fit_record(capture):
    time = capture.time
    values = capture.differential
    path = capture.path
    if len(time) < MIN_SAMPLES:
        raise TrimError(f"{path}: {len(time)} samples are too few to fit, at least {MIN_SAMPLES} are needed")

    # Levels and dead output
    tail = max(int(round(TAIL * len(values))), 2)
    head = max(len(values) // 200, 3)
    v_start = float(np.mean(values[:head]))
    v_final = float(np.mean(values[-tail:]))
    step = v_final - v_start
    if abs(step) < DEAD_STEP_V:
        raise TrimError(f"{path}: step of {step * 1e3:.2f} mV differential is under "
                        f"{DEAD_STEP_V * 1e3:.0f} mV (dead output)")

    # Settling
    # Average over one period of the modulator ripple (two clocks) so that the
    # ripple is not taken for movement or overshoot.
    width = max(int(round(RIPPLE_PERIOD_S * capture.sample_rate_hz)), 1)
    settled = np.convolve(values[-tail:], np.ones(width) / width, mode="valid") if tail > width else values[-tail:]
    move = float(np.ptp(settled))
    if move > TAIL_MOVE * abs(step):
        raise TrimError(f"{path}: record not settled, the last {TAIL:.0%} moves by "
                        f"{move / abs(step):.2%} of the step (limit {TAIL_MOVE:.0%})")

    # Seed from rise time and overshoot
    rise = _smooth((values - v_start) / step, width)
    if _crossing(time, rise, 0.9) is None:
        raise TrimError(f"{path}: the output never reaches 90% of its step")
    after = time >= _crossing(time, rise, 0.9)
    overshoot = float(rise[after].max()) - 1
    if overshoot > 0.003:
        damping = -math.log(overshoot)
        zeta = min(max(damping / math.sqrt(math.pi**2 + damping**2), 0.1), 0.95)
    else:
        zeta = 1.0

    # Refine by least squares
    best = None
    for candidate in (zeta, *SEED_ZETAS):
        t0, f0 = _seed(time, rise, candidate)
        fit = _refine(time, values, v_start, step, t0, f0, candidate)
        if fit is not None and (best is None or fit.residual_rel < best.residual_rel):
            best = fit
        if best is not None and best.residual_rel <= RESIDUAL_LIMIT:
            break
    if best is None:
        raise TrimError(f"{path}: the step fit did not converge from {1 + len(SEED_ZETAS)} starts")
    if best.residual_rel > RESIDUAL_LIMIT:
        raise TrimError(f"{path}: fit residual is {best.residual_rel:.2%} of the step (limit {RESIDUAL_LIMIT:.0%}), "
                        "the record is not a settled second-order step")
    return best


def fit_capture(path):
    return fit_record(_load(path))


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def _names(captures):
    stems = [capture.name for capture in captures]
    if len(set(stems)) == len(stems):
        return stems
    return [str(capture.path) for capture in captures]


def choose_from(entries):
    """Code for [(name, path, capture code, cutoff_hz)], with the least worst-case error."""
    if not entries:
        raise TrimError("no capture to choose a code from")
    names = [entry[0] for entry in entries]
    if len(set(names)) != len(names):
        raise TrimError(f"capture names repeat: {', '.join(names)}")

    # Reach of each capture
    # A capture whose best code, 0 or 15 included, misses the accepted error
    # cannot be trimmed. Inside the range the best code is never more than
    # half a step (3.6%) off, so only captures beyond the ends can fail here.
    codes = np.array(CODES)
    per_unit = np.array([cutoff / (FIXED_UNITS + code) for _, _, code, cutoff in entries])
    for (_, path, _, cutoff), unit in zip(entries, per_unit):
        wanted = TARGET_HZ / unit - FIXED_UNITS
        errors = unit * (FIXED_UNITS + codes) / TARGET_HZ - 1
        best = int(np.argmin(np.abs(errors)))
        if abs(errors[best]) > ACCEPTED_ERROR:
            raise TrimError(f"{path}: wanted code {wanted:.2f} is out of reach, the nearest code {codes[best]} "
                            f"predicts {errors[best]:+.1%} (accepted {ACCEPTED_ERROR:.0%}, "
                            f"cutoff {cutoff / 1e6:.4f} MHz)")

    # Least worst-case error
    predicted = per_unit[None, :] * (FIXED_UNITS + codes[:, None])
    worst_error = np.abs(predicted / TARGET_HZ - 1).max(axis=1)
    code = int(codes[np.argmin(worst_error)])

    errors = {name: float(per_unit[index] * (FIXED_UNITS + code) / TARGET_HZ - 1) for index, name in enumerate(names)}
    worst = max(sorted(names), key=lambda name: abs(errors[name]))
    return Choice(code=code, worst=worst, predicted_cutoff_hz=TARGET_HZ * (1 + errors[worst]), errors=errors)


def choose_code(captures):
    captures = [_load(capture) for capture in captures]
    fits = [fit_record(capture) for capture in captures]
    entries = [(name, capture.path, capture.code, fit.cutoff_hz)
               for name, capture, fit in zip(_names(captures), captures, fits)]
    return choose_from(entries)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m delta_tune.trim",
                                     description="Choose the filter cutoff trim code from step captures.")
    parser.add_argument("captures", nargs="+", metavar="CAPTURE")
    arguments = parser.parse_args(argv)

    try:
        captures = [read_capture(path) for path in arguments.captures]
        entries = []
        for name, capture in zip(_names(captures), captures):
            fit = fit_record(capture)
            print(f"capture {name}: cutoff_mhz = {fit.cutoff_hz / 1e6:.6f}")
            print(f"capture {name}: q = {fit.q:.4f}")
            entries.append((name, capture.path, capture.code, fit.cutoff_hz))
        choice = choose_from(entries)
    except (CaptureError, TrimError) as error:
        sys.stdout.flush()
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {choice.code}")
    print(f"worst = {choice.worst}")
    print(f"predicted_cutoff_mhz = {choice.predicted_cutoff_hz / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
