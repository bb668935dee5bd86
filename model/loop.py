import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar
from scipy.signal import tf2ss

from model.params import REFERENCE_HZ, REFERENCE_PERIOD_S


class LoopError(RuntimeError):
    pass


@dataclass
class LoopValues:
    icp_a: float                      # pump current on the side the loop settles on
    kvco_hz_per_v: float              # ring frequency per volt of rail
    divide_n: int
    r_ohm: float
    c1_f: float
    c2_f: float
    reg_bandwidth_hz: float = None    # None for an ideal copy
    reg_num: list = None              # s in units of 2 pi reg_bandwidth_hz; None for one pole there
    reg_den: list = None
    delay_s: float = 0.0              # ring edge to feedback edge
    period_s: float = REFERENCE_PERIOD_S
    static_error_s: float = 0.0       # fb minus ref in lock, from pump mismatch


@dataclass
class ClosedLoop:
    bandwidth_hz: float
    peaking_db: float
    values: LoopValues


# OPERATING POINT
def loop_values(params, divide_n, band, icode, rail=None, slow=1.0):
    """Loop constants at the lock point, with the local ring gain there."""
    if rail is None:
        rail = params.lock_rail(band, divide_n * REFERENCE_HZ / slow)
        if rail is None:
            raise LoopError(f"band {band} does not reach {divide_n * REFERENCE_HZ / 1e6:.0f} MHz")
    kvco = params.ring_slope(band, rail) * slow
    if not kvco > 0:
        raise LoopError(f"ring gain {kvco} Hz/V at band {band}, rail {rail} V")
    # a real code interpolates between the measured codes, for centring the gain constant
    up = float(np.interp(icode, range(len(params.icp_up_a)), params.icp_up_a))
    dn = float(np.interp(icode, range(len(params.icp_dn_a)), params.icp_dn_a))
    if not (up > 0 and dn > 0):
        raise LoopError(f"pump code {icode} gives up {up} A and dn {dn} A")

    # With unequal currents the loop settles where the reset-delay overlap cancels the
    # difference, so its small-signal gain is the current of the longer pulse.
    static = -(up - dn) * params.pfd_reset_s / min(up, dn)
    icp = dn if static < 0 else up

    return LoopValues(
        icp_a=icp, kvco_hz_per_v=kvco, divide_n=divide_n,
        r_ohm=params.r_ohm, c1_f=params.c1_f, c2_f=params.c2_f,
        reg_bandwidth_hz=params.reg_bandwidth_hz, reg_num=params.reg_num, reg_den=params.reg_den,
        delay_s=params.div_delay_s, static_error_s=static)


# CONTINUOUS-TIME CHAIN
def chain(values):
    """State space from pump current to the feedback edge's timing error.

    States: vctrl, C1, the regulator's states and the timing error (s). Returns A,
    the input column of a unit charge and the output row.
    """
    v = values
    g = 1 / v.r_ohm
    rows = [[-g / v.c2_f, g / v.c2_f], [g / v.c1_f, -g / v.c1_f]]
    size = 2

    # regulator
    if v.reg_bandwidth_hz:
        w0 = 2 * math.pi * v.reg_bandwidth_hz
        reg, reg_in, reg_out, reg_through = tf2ss(v.reg_num or [1.0], v.reg_den or [1.0, 1.0])
        reg, reg_in = w0 * reg, w0 * reg_in[:, 0]
        reg_out, reg_through = reg_out[0], float(reg_through[0, 0])
    else:
        reg, reg_in, reg_out, reg_through = np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
    order = len(reg)
    size += order + 1
    a = np.zeros((size, size))
    a[:2, :2] = rows
    a[2:2 + order, 2:2 + order] = reg
    a[2:2 + order, 0] = reg_in

    # ring and dividers
    gain = -v.kvco_hz_per_v / v.divide_n * v.period_s
    a[-1, 2:2 + order] = gain * reg_out
    a[-1, 0] = gain * reg_through
    charge = np.zeros(size)
    charge[0] = 1 / v.c2_f
    out = np.zeros(size)
    out[-1] = 1.0
    return a, charge, out


def open_loop_continuous(values, frequency_hz):
    a, charge, out = chain(values)
    result = []
    for f in np.atleast_1d(frequency_hz):
        s = 2j * math.pi * f
        # averaged pump: a timing error e gives the charge Icp e once a period
        transfer = out @ np.linalg.solve(s * np.eye(len(a)) - a, charge)
        result.append(-transfer * values.icp_a / values.period_s * np.exp(-s * values.delay_s))
    return np.array(result)


def closed_continuous(values, frequency_hz):
    gain = open_loop_continuous(values, frequency_hz)
    return gain / (1 + gain)


# SAMPLED LOOP
def sampled_matrices(values):
    """Exact discretisation: charge Icp e at each reference edge, error read d earlier."""
    a, charge, out = chain(values)
    period = values.period_s
    transition = expm(a * period)
    injection = expm(a * (period - values.delay_s)) @ charge * values.icp_a
    return transition, injection, out


def closed_sampled(values, frequency_hz):
    transition, injection, out = sampled_matrices(values)
    closed = transition + np.outer(injection, out)
    result = []
    for f in np.atleast_1d(frequency_hz):
        z = np.exp(2j * math.pi * f * values.period_s)
        result.append(out @ np.linalg.solve(z * np.eye(len(closed)) - closed, -injection))
    return np.array(result)


def closed_loop_poles(values):
    transition, injection, out = sampled_matrices(values)
    return np.linalg.eigvals(transition + np.outer(injection, out))


# BANDWIDTH AND PEAKING
def bandwidth_and_peaking(response, top_hz, bottom_hz=1e3):
    """-3 dB frequency and peaking of a closed loop normalised to its gain at bottom_hz."""
    grid = np.logspace(math.log10(bottom_hz), math.log10(top_hz), 1200)
    reference = abs(response(bottom_hz)[0])
    magnitude = 20 * np.log10(np.abs(response(grid)) / reference)
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("closed-loop response is not finite")

    # peaking near the grid's highest point
    top = int(np.argmax(magnitude))
    lo = grid[max(top - 1, 0)]
    hi = grid[min(top + 1, len(grid) - 1)]
    best = minimize_scalar(lambda f: -20 * math.log10(abs(response(f)[0]) / reference),
                           bounds=(lo, hi), method="bounded", options={"xatol": lo * 1e-7})
    peaking = max(-best.fun, magnitude[top], 0.0)

    # first fall through -3 dB after the peak
    below = np.nonzero(magnitude[top:] < -3.0)[0]
    if below.size == 0:
        raise LoopError(f"closed loop stays above -3 dB up to {top_hz / 1e6:.1f} MHz")
    i = top + below[0]
    if i == 0:
        raise LoopError("closed loop is below -3 dB at the lowest frequency")
    bandwidth = brentq(lambda f: 20 * math.log10(abs(response(f)[0]) / reference) + 3.0,
                       grid[i - 1], grid[i], xtol=1e-3)
    return bandwidth, peaking


def closed_loop(params, divide_n, band, icode, rail=None, slow=1.0):
    """Sampled closed loop at the lock point: bandwidth (Hz) and peaking (dB)."""
    values = loop_values(params, divide_n, band, icode, rail, slow)
    if np.any(np.abs(closed_loop_poles(values)) >= 1.0):
        raise LoopError(f"sampled loop is unstable at N = {divide_n}, band {band}, code {icode}")
    nyquist = 0.5 / values.period_s
    bandwidth, peaking = bandwidth_and_peaking(lambda f: closed_sampled(values, f), 0.999 * nyquist)
    return ClosedLoop(bandwidth, peaking, values)


# STEP RESPONSE
def held_start(values, error_s, frequency_offset):
    """State at a reference edge whose pump pulse is held: the error less the static error,
    and the divider's relative frequency error (positive fast) with filter and rail settled."""
    a, _, _ = chain(values)
    order = len(a) - 3
    settled = -np.linalg.solve(a[2:2 + order, 2:2 + order], a[2:2 + order, 0]) if order else np.zeros(0)
    # timing error's rate per volt on both filter nodes, once the regulator has followed
    rate = a[-1, 0] + a[-1, 2:2 + order] @ settled
    vctrl = -frequency_offset / rate
    state = np.zeros(len(a))
    state[:2] = vctrl
    state[2:2 + order] = settled * vctrl
    state[-1] = error_s
    return state


def step_response(params, divide_n, band, icode, rail, step_s, cycles, slow=1.0,
                  start_error_s=0.0, frequency_offset=0.0, gain_scale=1.0):
    """Feedback minus reference edge time (s, up positive) at each reference edge after
    the reference moves later by step_s, counted from the static error.

    By default the loop is settled before the step. With start_error_s or frequency_offset
    set, it starts one period before the first edge returned, at a reference edge whose pump
    pulse is held (held_start). gain_scale multiplies the pump current.
    """
    values = loop_values(params, divide_n, band, icode, rail, slow)
    values = dataclasses.replace(values, icp_a=values.icp_a * gain_scale)
    transition, injection, out = sampled_matrices(values)
    state = np.zeros(len(transition))
    if start_error_s or frequency_offset:
        state = transition @ held_start(values, start_error_s, frequency_offset)
    errors = []
    for _ in range(cycles):
        error = out @ state - step_s
        errors.append(float(error))
        state = transition @ state + injection * error
    return errors
