"""Loop gain and C1 of the sampled model fitted to a settling run's phase errors."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares

from model.loop import LoopError, bandwidth_and_peaking, closed_loop_poles, closed_sampled, held_start, sampled_matrices

SPAN_TIME_CONSTANTS = 3     # shortest fit, in R·C1
SCALE_LIMIT = 4.0           # each scale stays within 1/4 to 4 of the model's value


class FitError(RuntimeError):
    pass


@dataclass
class ResponseFit:
    gain_scale: float       # on the pump current, so on the whole loop gain
    c1_scale: float
    static_error_s: float   # settled error that the fit found
    residual_s: float       # rms of the fit's misses
    residual_pct: float     # the same as a share of the response's rms about its settled error
    bandwidth_hz: float
    peaking_db: float
    cycles: int
    values: object          # the fitted LoopValues


def span_cycles(values):
    return math.ceil(SPAN_TIME_CONSTANTS * values.r_ohm * values.c1_f / values.period_s)


# MODEL FROM A START
def start_state(values, frequency_error_hz):
    """State at the first edge with C1 and vctrl level and the regulator settled, scaled so that
    the divider runs frequency_error_hz fast. The timing error is left at zero."""
    with np.errstate(divide="ignore", invalid="ignore"):
        unit = held_start(values, 0.0, 1.0)
    if not (np.isfinite(unit[0]) and unit[0] > 0):
        raise FitError("the model's divider does not speed up with vctrl")
    return unit * frequency_error_hz * values.period_s


def settling_response(values, first_error_s, frequency_error_hz, cycles, static_error_s=0.0, matrices=None):
    """Phase error at each edge (s) of the sampled loop released with a phase and a frequency error
    about its settled error."""
    transition, injection, out = matrices or sampled_matrices(values)
    state = start_state(values, frequency_error_hz)
    state[-1] = first_error_s - static_error_s
    errors = np.empty(cycles)
    for k in range(cycles):
        error = out @ state
        errors[k] = error
        state = transition @ state + injection * error
    return errors + static_error_s


# FIT
def scaled(values, gain_scale, c1_scale):
    return replace(values, icp_a=values.icp_a * gain_scale, c1_f=values.c1_f * c1_scale)


def prediction(values, errors, frequency_error_hz, matrices=None):
    """Best response of one loop to the measured errors, with the settled error solved for."""
    cycles = len(errors)
    matrices = matrices or sampled_matrices(values)
    free = settling_response(values, errors[0], frequency_error_hz, cycles, matrices=matrices)
    unit = settling_response(values, 1.0, 0.0, cycles, matrices=matrices)
    # the settled error s adds s * (1 - unit) to the response from s = 0
    basis = 1.0 - unit
    static = float(basis @ (errors - free) / (basis @ basis))
    return free + static * basis, static


def fit_response(values, errors, frequency_error_hz):
    """Gain and C1 scales of the model that best follow errors (s, one per reference edge from the
    first after release), and the fitted loop's bandwidth and peaking."""
    errors = np.asarray(errors, dtype=float)
    needed = span_cycles(values)
    if errors.size < needed:
        raise FitError(f"{errors.size} edges to fit, fewer than the {needed} of {SPAN_TIME_CONSTANTS} R·C1")
    if not np.all(np.isfinite(errors)):
        raise FitError("the phase errors hold a missing edge")

    # The pump current only scales the injection, so the matrices are kept for each C1 and
    # the search's steps in gain alone cost no matrix exponential.
    kept = {}

    def misses(logs):
        gain, c1 = np.exp(logs)
        if c1 not in kept:
            kept[c1] = sampled_matrices(scaled(values, 1.0, c1))
        transition, injection, out = kept[c1]
        fitted = scaled(values, gain, c1)
        predicted = prediction(fitted, errors, frequency_error_hz, (transition, injection * gain, out))[0]
        return (predicted - errors) * 1e12

    limit = math.log(SCALE_LIMIT)
    try:
        best = least_squares(misses, [0.0, 0.0], bounds=([-limit] * 2, [limit] * 2), x_scale=0.1,
                             xtol=1e-10, ftol=1e-12)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise FitError(f"the search failed: {error}") from None
    if not best.success:
        raise FitError(f"the search did not converge: {best.message}")
    if np.any(np.abs(best.x) > 0.999 * limit):
        raise FitError(f"the fit ran to a scale limit (gain {math.exp(best.x[0]):.3g}, C1 {math.exp(best.x[1]):.3g})")

    gain_scale, c1_scale = (float(x) for x in np.exp(best.x))
    fitted = scaled(values, gain_scale, c1_scale)
    predicted, static = prediction(fitted, errors, frequency_error_hz)
    residual = math.sqrt(float(np.mean((predicted - errors) ** 2)))
    spread = math.sqrt(float(np.mean((errors - static) ** 2)))
    if np.any(np.abs(closed_loop_poles(fitted)) >= 1.0):
        raise FitError("the fitted loop is unstable")
    try:
        bandwidth, peaking = bandwidth_and_peaking(lambda f: closed_sampled(fitted, f), 0.999 * 0.5 / values.period_s)
    except LoopError as error:
        raise FitError(f"fitted loop: {error}") from None
    return ResponseFit(gain_scale=gain_scale, c1_scale=c1_scale, static_error_s=static, residual_s=residual,
                       residual_pct=100 * residual / spread, bandwidth_hz=bandwidth, peaking_db=peaking,
                       cycles=int(errors.size), values=fitted)
