# ============================================================================
# trim.py              Cutoff fit and trim code choice
# ============================================================================

"""Trim code of one part from step captures of its output.

Each capture is fitted on its own with a second-order step whose start,
levels, f0 and Q are all free, and its cutoff error is estimated from the
fit's Jacobian and the noise that the capture shows. Captures that belong
together, the same part at the same code and condition, are averaged. The
captures of one run must name one part (or none). They may cover several
conditions, told apart by the header key condition. The code returned is
then the one with the least worst-case error over the conditions, and each
condition's average must reach the error limit on its own.
"""

import argparse
import hashlib
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.stats import chi2

from delta_tune.capture import CODES, Capture, CaptureError, read_capture

TARGET_HZ          = 1.0e6
FIXED_UNITS        = 16
NOMINAL_CODE       = 7
DEAD_STEP_V        = 0.010    # differential
MIN_SAMPLES        = 100

# The cutoff limit is 5%. With 0.5% of ratio error, 0.25% of fit error and 1%
# of drift from 27 C, a code is accepted while it predicts within 3.25%.
ACCEPTED_ERROR     = 0.0325
ERROR_LIMIT        = 0.0025   # estimated error of one condition's cutoff

# The count of captures asked for aims at 90% of the limit, because the noise
# estimate of the captures still to come scatters by a few percent.
ERROR_HEADROOM     = 0.9
OUT_OF_REACH_SIGMA = 3.0

# Settling
SETTLE_S           = 2.0e-6   # record needed after the fitted start
TREND_START_S      = 1.0e-6   # residual trend judged from here to the end
TREND_SIGMAS       = 5.0
TREND_FLOOR        = 0.001    # of the step
TREND_MISFIT       = 2.0      # of the rms misfit beyond the noise
MISFIT_LIMIT       = 0.03     # rms beyond the noise, of the step
MISFIT_SIGMAS      = 5.0

# Noise
NOISE_GUARD_S      = 50e-9    # left out before the fitted start
NOISE_RISE_S       = 0.5e-6   # and after it
NOISE_CORRELATION_SIGMAS = 2.0
NOISE_CORRELATION_LIMIT  = 0.9

# Averaging
CONSISTENCY_P      = 1e-3
CONSISTENCY_FLOOR  = 0.0005   # relative, added in quadrature to each capture's error

# Fit
Q_BOUNDS           = (0.2, 10.0)
F0_SPAN            = 20.0     # fit range either side of the seed
FIT_EVALUATIONS    = 400
SEED_F0_HZ         = np.geomspace(0.2e6, 5e6, 43)
SEED_ZETAS         = (0.3, 0.4, 0.5, 0.6, 0.707, 0.85, 1.0, 1.3)
SEED_POINTS        = 600
SMOOTH_S           = 20e-9


class TrimError(ValueError):
    pass


class TooFewCaptures(TrimError):
    def __init__(self, message, more):
        super().__init__(message)
        self.more = more


@dataclass(frozen=True)
class Fit:
    f0_hz: float
    q: float
    cutoff_hz: float
    t0_s: float
    v_start: float
    v_final: float
    residual_rel: float     # rms, of the step
    noise_v: float          # rms, differential, of one sample
    misfit_rel: float       # rms beyond the noise, of the step
    excess_rel: float       # mean square beyond the noise, of the step squared, signed
    error_rel: float        # standard error of the cutoff, relative
    drift_rel: float        # of the residual over the tail window, of the step
    drift_error_rel: float  # its noise error

    @property
    def step_v(self):
        return self.v_final - self.v_start


@dataclass(frozen=True)
class Estimate:
    """Averaged cutoff of the captures of one condition."""
    label: str
    code: int
    cutoff_hz: float        # at code
    error_rel: float
    names: tuple

    @property
    def unit_hz(self):
        return self.cutoff_hz / (FIXED_UNITS + self.code)


@dataclass(frozen=True)
class Choice:
    code: int
    worst: str
    predicted_cutoff_hz: float
    error_rel: float        # estimated error of the prediction at the worst condition
    errors: dict            # condition label: relative cutoff error at the chosen code
    count: int


# ----------------------------------------------------------------------------
# Second-order step
# ----------------------------------------------------------------------------

def cutoff_from(f0_hz, q):
    """-3 dB frequency, relative to DC, of w0^2 / (s^2 + s w0/Q + w0^2)."""
    spread = 2 - 1 / q**2
    return f0_hz * math.sqrt((spread + math.sqrt(spread**2 + 4)) / 2)


def unit_step(x, zeta):
    """Unit step response against x = w0 (t - t0), zero for x <= 0."""
    # Each branch is an even function of beta, so the response and its
    # slope against zeta run on smoothly through critical damping, where
    # the fit's Jacobian would otherwise lose its Q column.
    x = np.maximum(np.asarray(x, dtype=float), 0.0)
    if zeta <= 1:
        beta = math.sqrt(1 - zeta**2)
        return 1 - np.exp(-zeta * x) * (np.cos(beta * x) + zeta * x * np.sinc(beta * x / math.pi))
    beta = math.sqrt(zeta**2 - 1)
    if beta < 1e-3:
        y = beta * x
        return 1 - np.exp(-zeta * x) * (np.cosh(y) + zeta * x * (1 + y**2 / 6))
    # Split cosh and sinh into decaying terms to avoid overflow at large x.
    return 1 - 0.5 * ((1 + zeta / beta) * np.exp(-(zeta - beta) * x)
                      + (1 - zeta / beta) * np.exp(-(zeta + beta) * x))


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


def _half_point(zeta):
    x = np.linspace(0, 20, 20001)
    return _crossing(x, unit_step(x, zeta), 0.5)


HALF_POINTS = {zeta: _half_point(zeta) for zeta in SEED_ZETAS}


def _smooth(values, width):
    if width <= 1:
        return values.copy()
    padded = np.pad(values, (width // 2, width - 1 - width // 2), mode="edge")
    return np.convolve(padded, np.ones(width) / width, mode="valid")


# ----------------------------------------------------------------------------
# Fit of one capture
# ----------------------------------------------------------------------------

def _load(capture):
    return capture if isinstance(capture, Capture) else read_capture(capture)


def _seed(time, values, t50):
    """(t0, f0, zeta) of the best grid point, the levels solved for each."""
    stride = max(len(time) // SEED_POINTS, 1)
    t, v = time[::stride], values[::stride]
    best = None
    for zeta in SEED_ZETAS:
        w0 = 2 * math.pi * SEED_F0_HZ[:, None]
        t0 = t50 - HALF_POINTS[zeta] / w0
        shape = unit_step(w0 * (t[None, :] - t0), zeta)

        # levels by linear least squares: v = a + (b - a) shape
        mean_shape = shape.mean(axis=1, keepdims=True)
        centred = shape - mean_shape
        gain = (centred @ (v - v.mean())) / np.maximum((centred**2).sum(axis=1), 1e-30)
        offset = v.mean() - gain * mean_shape[:, 0]
        misfit = ((offset[:, None] + gain[:, None] * shape - v[None, :])**2).sum(axis=1)
        index = int(np.argmin(misfit))
        if best is None or misfit[index] < best[0]:
            best = (misfit[index], float(t0[index, 0]), float(SEED_F0_HZ[index]), zeta)
    return best[1:]


def _refine(time, values, v_start, step, t0, f0, zeta):
    first = time[0]
    span = time[-1] - first
    scale = abs(step)
    lower = [(-0.25 / f0) * 1e6, -np.inf, -np.inf, -math.log(F0_SPAN), math.log(Q_BOUNDS[0])]
    upper = [span * 1e6, np.inf, np.inf, math.log(F0_SPAN), math.log(Q_BOUNDS[1])]
    start = [(t0 - first) * 1e6, v_start / scale, (v_start + step) / scale, 0.0, math.log(1 / (2 * zeta))]
    start = [min(max(value, low + 1e-9), high - 1e-9) for value, low, high in zip(start, lower, upper)]

    # Levels are fitted in units of the step so that every parameter is of order one.
    def misfit(parameters):
        delay_us, low, high, log_f0, log_q = parameters
        w0 = 2 * math.pi * f0 * math.exp(log_f0)
        x = w0 * (time - first - delay_us * 1e-6)
        return low + (high - low) * unit_step(x, 0.5 / math.exp(log_q)) - values / scale

    result = least_squares(misfit, start, bounds=(lower, upper), x_scale="jac", max_nfev=FIT_EVALUATIONS)
    if not result.success:
        return result, scale, "the step fit did not converge"
    if abs(result.x[4] - lower[4]) < 1e-6 or abs(result.x[4] - upper[4]) < 1e-6:
        return result, scale, (f"the fit runs to a bound of Q ({Q_BOUNDS[0]:g} to {Q_BOUNDS[1]:g}), "
                               "the record is not a second-order step")
    if abs(abs(result.x[3]) - upper[3]) < 1e-6:
        return result, scale, (f"the fit runs to a bound of f0 ({F0_SPAN:g} times its seed), "
                               "the record is not a second-order step")
    return result, scale, None


def _cutoff_error(result, scale, noise_v, q):
    """Standard error of the cutoff, relative, from the Jacobian and the measured noise."""
    jacobian = result.jac
    information = jacobian.T @ jacobian
    dq = 1e-6
    slope = (math.log(cutoff_from(1.0, q * math.exp(dq))) - math.log(cutoff_from(1.0, q * math.exp(-dq)))) / (2 * dq)
    gradient = np.array([0.0, 0.0, 0.0, 1.0, slope])
    try:
        spread = np.linalg.solve(information, gradient)
    except np.linalg.LinAlgError:
        return math.inf
    variance = float(gradient @ spread) * (noise_v / scale)**2
    return math.sqrt(variance) if variance >= 0 else math.inf


def _noise(time, residual, t0):
    """Rms noise of one sample and the factor from it to the noise of a long mean.

    The rise is left out, because a filter whose shape the model misses
    leaves its sharpest residual there. The noise is taken as first-order (a
    digitiser's front end). The lag-one correlation counts only where it
    stands clear of its own scatter (two standard errors), and it is held
    to 0.9."""
    quiet = (time < t0 - NOISE_GUARD_S) | (time > t0 + NOISE_RISE_S)
    pairs = quiet[1:] & quiet[:-1]
    if pairs.sum() < MIN_SAMPLES // 2:
        pairs = np.ones(len(residual) - 1, dtype=bool)
    first, second = residual[:-1][pairs], residual[1:][pairs]
    white = float(np.mean((second - first)**2) / 2)
    power = float(np.mean(first**2))
    correlation = float(np.mean(first * second) / power) if power > 0 else 0.0
    if correlation < NOISE_CORRELATION_SIGMAS / math.sqrt(len(first)):
        correlation = 0.0
    correlation = min(correlation, NOISE_CORRELATION_LIMIT)
    noise_v = math.sqrt(white / (1 - correlation))
    return noise_v, math.sqrt((1 + correlation) / (1 - correlation))


def _trend(time, residual, t0, noise_v):
    """Drift of the residual over the tail window and its noise error, volts."""
    window = time >= t0 + TREND_START_S
    if window.sum() < 3:
        return 0.0, math.inf
    t = time[window] - time[window].mean()
    r = residual[window]
    spread = float((t**2).sum())
    length = float(t[-1] - t[0])
    drift = float((t @ r) / spread) * length
    return drift, noise_v / math.sqrt(spread) * length


def _unsettled(drift, error, misfit):
    """Reason why a residual drift, all of the step, means an unsettled record, or None.

    A drift of up to twice the misfit of the whole record belongs to the
    filter's own shape, which a second-order step does not follow exactly.
    A slow pole leaves three to five times its misfit."""
    limit = max(TREND_SIGMAS * error, TREND_FLOOR + TREND_MISFIT * misfit)
    if abs(drift) <= limit:
        return None
    return (f"the residual drifts by {drift:+.2%} of the step from {TREND_START_S * 1e6:.0f} us after the start "
            f"to the end (limit {limit:.2%}, the larger of {TREND_SIGMAS:.0f} times its noise error and "
            f"{TREND_FLOOR:.1%} plus {TREND_MISFIT:.0f} times the misfit)")


def fit_record(capture):
    time = capture.time
    values = capture.differential
    path = capture.path
    if len(time) < MIN_SAMPLES:
        raise TrimError(f"{path}: {len(time)} samples are too few to fit, at least {MIN_SAMPLES} are needed")

    # Levels and dead output
    tail = max(int(round(0.1 * len(values))), 3)
    head = max(len(values) // 50, 3)
    v_start = float(np.mean(values[:head]))
    step = float(np.mean(values[-tail:])) - v_start
    if abs(step) < DEAD_STEP_V / 2:
        raise TrimError(f"{path}: step of {step * 1e3:.2f} mV differential is under "
                        f"{DEAD_STEP_V * 1e3:.0f} mV (dead output)")

    # Seed
    width = max(int(round(SMOOTH_S * capture.sample_rate_hz)), 1)
    rise = _smooth((values - v_start) / step, width)
    t50 = _crossing(time, rise, 0.5)
    if t50 is None:
        raise TrimError(f"{path}: the output never reaches half its step")
    t0, f0, zeta = _seed(time, values, t50)

    # Refine by least squares
    result, scale, failure = _refine(time, values, v_start, step, t0, f0, zeta)
    if failure:
        raise TrimError(f"{path}: {failure}")
    delay_us, low, high, log_f0, log_q = result.x
    fitted_f0 = f0 * math.exp(log_f0)
    q = math.exp(log_q)
    t0 = time[0] + delay_us * 1e-6
    v_start, v_final = low * scale, high * scale
    residual = result.fun * scale

    # Noise and misfit
    # Differences of the residual away from the rise hold the noise and
    # hardly any of a smooth misfit, so a noise-free simulator capture shows
    # next to none.
    noise_v, long_run = _noise(time, residual, t0)
    fitted_step = v_final - v_start
    rms = float(np.sqrt(np.mean(residual**2)))
    excess = (rms**2 - noise_v**2) / fitted_step**2
    misfit = math.sqrt(max(excess, 0.0))
    drift, drift_error = _trend(time, residual, t0, noise_v * long_run)
    fit = Fit(f0_hz=fitted_f0, q=q, cutoff_hz=cutoff_from(fitted_f0, q), t0_s=t0, v_start=v_start, v_final=v_final,
              residual_rel=rms / abs(fitted_step), noise_v=noise_v, misfit_rel=misfit, excess_rel=excess,
              error_rel=_cutoff_error(result, scale, noise_v * long_run, q),
              drift_rel=drift / abs(fitted_step), drift_error_rel=drift_error / abs(fitted_step))

    # Checks
    if abs(fitted_step) < DEAD_STEP_V:
        raise TrimError(f"{path}: step of {fitted_step * 1e3:.2f} mV differential is under "
                        f"{DEAD_STEP_V * 1e3:.0f} mV (dead output)")
    after = time[-1] - t0
    if after < SETTLE_S:
        raise TrimError(f"{path}: record not settled, it ends {after * 1e6:.2f} us after the fitted start "
                        f"at {t0 * 1e6:.3f} us, at least {SETTLE_S * 1e6:.0f} us are needed")
    # The excess of the residual over the noise scatters by about
    # noise^2 / sqrt(samples), which alone can pass the limit on a small step.
    significant = excess * fitted_step**2 > MISFIT_SIGMAS * noise_v**2 / math.sqrt(len(values))
    if misfit > MISFIT_LIMIT and significant:
        raise TrimError(f"{path}: fit residual is {misfit:.2%} of the step beyond the noise "
                        f"(limit {MISFIT_LIMIT:.0%}), the record is not a settled second-order step")
    unsettled = _unsettled(fit.drift_rel, fit.drift_error_rel, fit.misfit_rel)
    if unsettled:
        raise TrimError(f"{path}: record not settled, {unsettled}")
    return fit


def fit_capture(path):
    return fit_record(_load(path))


# ----------------------------------------------------------------------------
# Averaging
# ----------------------------------------------------------------------------

def _names(captures):
    stems = [capture.name for capture in captures]
    if len(set(stems)) == len(stems):
        return stems
    return [str(capture.path) for capture in captures]


def _labels(captures, names):
    """Groups of capture indices by condition, after the checks of the labels."""
    part = {capture.part for capture in captures}
    if len(part) > 1:
        given = ", ".join(f"{name} ({capture.part or 'no part'})" for name, capture in zip(names, captures))
        raise TrimError(f"captures of one part are expected, the headers name several: {given}")

    seen = {}
    for name, capture in zip(names, captures):
        digest = hashlib.sha1(np.stack([capture.time, capture.outp, capture.outn]).tobytes()).hexdigest()
        if digest in seen:
            raise TrimError(f"{name} holds the same samples as {seen[digest]}, a capture counts once")
        seen[digest] = name

    labelled = [capture.condition is not None for capture in captures]
    if any(labelled) and not all(labelled):
        bare = ", ".join(name for name, flag in zip(names, labelled) if not flag)
        raise TrimError(f"some captures name a condition and {bare} do not")

    groups = {}
    for index, capture in enumerate(captures):
        groups.setdefault(capture.condition, []).append(index)
    for condition, members in groups.items():
        codes = {captures[index].code for index in members}
        if len(codes) > 1:
            given = ", ".join(f"{names[index]} (code {captures[index].code})" for index in members)
            where = f"condition {condition}" if condition is not None else "one condition"
            raise TrimError(f"captures of {where} are averaged and must share one code: {given}")
    return groups


def average(fits, code, names, label):
    """Inverse-variance weighted mean of the cutoffs of one condition.

    The mean is taken of log cutoffs, each weighted by its own estimated
    error. A chi-square far beyond the errors refuses the group, because
    such captures are not of one part and condition."""
    cutoffs = np.array([fit.cutoff_hz for fit in fits])
    errors = np.array([fit.error_rel for fit in fits])
    if not np.all(np.isfinite(errors)):
        bad = names[int(np.argmax(~np.isfinite(errors)))]
        raise TrimError(f"{bad}: the fit gives no cutoff error (singular Jacobian)")

    weights = 1 / np.maximum(errors, 1e-12)**2
    logs = np.log(cutoffs)
    mean = float(weights @ logs / weights.sum())
    error = float(1 / math.sqrt(weights.sum()))

    if len(fits) > 1:
        # Settling of the group
        # A slow tail hidden in the noise of each capture still moves all of
        # them the same way, so the drifts are pooled as well.
        drifts = np.array([fit.drift_rel for fit in fits])
        weight = 1 / np.array([fit.drift_error_rel for fit in fits])**2
        pooled = float(weight @ drifts / weight.sum())
        excess = float(np.mean([fit.excess_rel for fit in fits]))
        unsettled = _unsettled(pooled, 1 / math.sqrt(weight.sum()), math.sqrt(max(excess, 0.0)))
        if unsettled:
            raise TrimError(f"{label}: the {len(fits)} records are not settled, pooled over them {unsettled}")

        # Consistency
        spread = 1 / (errors**2 + CONSISTENCY_FLOOR**2)
        centre = float(spread @ logs / spread.sum())
        statistic = float(spread @ (logs - centre)**2)
        if chi2.sf(statistic, len(fits) - 1) < CONSISTENCY_P:
            far = names[int(np.argmax(spread * (logs - centre)**2))]
            raise TrimError(f"{label}: the {len(fits)} cutoffs disagree beyond their errors (chi-square "
                            f"{statistic:.1f} for {len(fits) - 1} degrees of freedom, {far} lies farthest), "
                            "they are not captures of one part and condition")
    return Estimate(label=label, code=code, cutoff_hz=math.exp(mean), error_rel=error, names=tuple(names))


def captures_needed(estimate):
    """Further captures of the same kind that bring the error under the limit."""
    count = len(estimate.names)
    total = math.ceil(count * (estimate.error_rel / (ERROR_HEADROOM * ERROR_LIMIT))**2)
    return max(total - count, 1)


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def _reach(estimate):
    """Best code, its predicted error and the wanted fractional code."""
    codes = np.array(CODES)
    errors = estimate.unit_hz * (FIXED_UNITS + codes) / TARGET_HZ - 1
    best = int(np.argmin(np.abs(errors)))
    return best, float(errors[best]), TARGET_HZ / estimate.unit_hz - FIXED_UNITS


def _out_of_reach(estimate, best, error, wanted):
    return TrimError(f"{estimate.label}: wanted code {wanted:.2f} is out of reach, the nearest code {best} "
                     f"predicts {error:+.2%} (accepted {ACCEPTED_ERROR:.2%}, cutoff {estimate.cutoff_hz / 1e6:.4f} MHz "
                     f"at code {estimate.code}, estimated error {estimate.error_rel:.2%})")


def choose_from(estimates):
    """Code with the least worst-case error over the estimates of several conditions."""
    if not estimates:
        raise TrimError("no capture to choose a code from")

    # Reach and error of each condition
    # Inside the range the best code is never more than half a step (3.0%)
    # off, so only parts beyond the end codes can miss the accepted error. A
    # part clearly beyond them is refused before any call for more captures.
    for estimate in estimates:
        best, error, wanted = _reach(estimate)
        if abs(error) - OUT_OF_REACH_SIGMA * estimate.error_rel > ACCEPTED_ERROR:
            raise _out_of_reach(estimate, best, error, wanted)
    for estimate in estimates:
        if estimate.error_rel > ERROR_LIMIT:
            more = captures_needed(estimate)
            count = len(estimate.names)
            raise TooFewCaptures(f"{estimate.label}: estimated cutoff error {estimate.error_rel:.2%} from {count} "
                                 f"capture{'s' if count > 1 else ''} exceeds {ERROR_LIMIT:.2%}, {more} more "
                                 f"capture{'s' if more > 1 else ''} of the same kind are needed", more)
    for estimate in estimates:
        best, error, wanted = _reach(estimate)
        if abs(error) > ACCEPTED_ERROR:
            raise _out_of_reach(estimate, best, error, wanted)

    # Least worst-case error
    codes = np.array(CODES)
    units = np.array([estimate.unit_hz for estimate in estimates])
    predicted = units[None, :] * (FIXED_UNITS + codes[:, None])
    worst_error = np.abs(predicted / TARGET_HZ - 1).max(axis=1)
    code = int(codes[np.argmin(worst_error)])

    errors = {estimate.label: float(estimate.unit_hz * (FIXED_UNITS + code) / TARGET_HZ - 1) for estimate in estimates}
    worst = max(sorted(errors), key=lambda label: abs(errors[label]))
    if abs(errors[worst]) > ACCEPTED_ERROR:
        raise TrimError(f"no code brings every condition within {ACCEPTED_ERROR:.2%}: code {code} leaves "
                        f"{worst} at {errors[worst]:+.2%}")
    error_rel = next(estimate.error_rel for estimate in estimates if estimate.label == worst)
    return Choice(code=code, worst=worst, predicted_cutoff_hz=TARGET_HZ * (1 + errors[worst]),
                  error_rel=error_rel, errors=errors, count=sum(len(estimate.names) for estimate in estimates))


def estimates_of(captures, fits, names):
    """One averaged estimate for each condition of the captures."""
    estimates = []
    for condition, members in _labels(captures, names).items():
        if condition is not None:
            label = f"condition {condition}"
        elif len(members) == 1:
            label = names[members[0]]
        else:
            label = f"{len(members)} captures"
        if captures[members[0]].part is not None:
            label = f"part {captures[members[0]].part}, {label}"
        estimates.append(average([fits[index] for index in members], captures[members[0]].code,
                                 [names[index] for index in members], label))
    return estimates


def choose_code(captures):
    captures = [_load(capture) for capture in captures]
    if not captures:
        raise TrimError("no capture to choose a code from")
    names = _names(captures)
    _labels(captures, names)
    fits = [fit_record(capture) for capture in captures]
    return choose_from(estimates_of(captures, fits, names))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

RULE = """\
Captures of one part at one code and one condition are averaged: the mean of
their fitted cutoffs, each weighted by the inverse square of its estimated
error. The part is refused, with the number of further captures of the same
kind, while the error of that mean exceeds 0.25%. All captures of one run
must name the same part in the header key part, or none. Captures at several
conditions are told apart by the header key condition; each condition is
averaged on its own, and the code with the least worst-case error over the
conditions is returned. A code is accepted while it predicts a cutoff within
3.25% of 1 MHz."""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m delta_tune.trim", epilog=RULE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="Choose the filter cutoff trim code from step captures of one part.")
    parser.add_argument("captures", nargs="+", metavar="CAPTURE")
    arguments = parser.parse_args(argv)

    try:
        captures = [read_capture(path) for path in arguments.captures]
        names = _names(captures)
        _labels(captures, names)
        fits = []
        for name, capture in zip(names, captures):
            fit = fit_record(capture)
            print(f"capture {name}: cutoff {fit.cutoff_hz / 1e6:.5f} MHz at code {capture.code}, q {fit.q:.4f}, "
                  f"error {fit.error_rel:.3%}, noise {fit.noise_v * 1e3:.3f} mV differential")
            fits.append(fit)
        estimates = estimates_of(captures, fits, names)
        choice = choose_from(estimates)
    except (CaptureError, TrimError) as error:
        sys.stdout.flush()
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {choice.code}")
    print(f"predicted_cutoff_mhz = {choice.predicted_cutoff_hz / 1e6:.6f}")
    print(f"predicted_error_pct = {100 * choice.error_rel:.4f}")
    print(f"captures = {choice.count}")
    if len(estimates) > 1:
        print(f"worst = {choice.worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
