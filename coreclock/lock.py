"""Lock, settling and power figures of a loop transient."""

import numpy as np

from coreclock.waves import crossings

WINDOW = 32                 # reference edges in the lock window
EDGE_TOLERANCE = 100e-12    # every edge of the window
MEAN_TOLERANCE = 50e-12     # the static phase error limit
# The error left in the window may still be a tail of the filter's time constant
# (R·C1, about 0.8 us, longer than the 0.64 us window). Such a tail moves on past the
# window by at most 1.25 times its drift across it, so a 10 ps bound keeps the settled
# error within 12.5 ps of the window's mean.
DRIFT_LIMIT = 10e-12
# Ten count cycles, each within the 12.5 ps that the drift bound leaves on the settled error
SIGN_FLOOR = 125e-12
# The specification's bandwidth row, 2.0 to 3.0 MHz, lies 20% either side of the nominal 2.5 MHz,
# and the bandwidth follows the loop gain nearly in proportion. The transistor run must therefore
# follow its model more closely than a loop whose gain is 20% off would, and the regulator must
# copy vctrl onto the rail with a gain within 20% of one.
GAIN_TOLERANCE = 0.2
# The step leaves the count cycles 2 ns out of lock. Periods that take back less than the lock
# window's edge tolerance over those cycles make no correction that the lock test could see.
PERIOD_FLOOR = EDGE_TOLERANCE


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    return crossings(time, value, threshold, rising=True)


def phase_errors(reference_edges, divider_edges):
    """Divider edge minus the nearest reference edge, one per divider edge."""
    reference_edges = np.asarray(reference_edges)
    divider_edges = np.asarray(divider_edges)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise ValueError("too few edges to compare")
    nearest = np.searchsorted(reference_edges, divider_edges)
    nearest = np.clip(nearest, 1, reference_edges.size - 1)
    left = reference_edges[nearest - 1]
    right = reference_edges[nearest]
    closer = np.where(divider_edges - left < right - divider_edges, left, right)
    return divider_edges - closer


def reference_period(reference_edges):
    if reference_edges.size < 3:
        raise ValueError(f"only {reference_edges.size} reference edges")
    return float(np.median(np.diff(reference_edges)))


def window_errors(reference_edges, divider_edges, stop, window=WINDOW):
    """Phase error at each of the last `window` reference edges before `stop`.

    A reference edge counts when its whole period, less half a period, lies in the run.
    Each one must have exactly one divider edge within half a period of it, otherwise
    its entry is nan and the count of edges found for it is returned too.
    """
    period = reference_period(reference_edges)
    usable = reference_edges[reference_edges <= stop - period / 2]
    if usable.size < window:
        raise ValueError(f"only {usable.size} reference edges in the run, fewer than {window}")
    chosen = usable[-window:]
    low = np.searchsorted(divider_edges, chosen - period / 2)
    high = np.searchsorted(divider_edges, chosen + period / 2)
    counts = high - low
    errors = np.full(window, np.nan)
    single = counts == 1
    errors[single] = divider_edges[low[single]] - chosen[single]
    return chosen, errors, counts


def drift(errors):
    """Change of the least-squares line through errors across the window."""
    index = np.arange(errors.size)
    slope = np.polyfit(index, errors, 1)[0]
    return float(slope * (errors.size - 1))


def lock_test(reference_edges, divider_edges, stop, window=WINDOW):
    """Whether the loop is locked over the last window of the run, and the window's figures."""
    chosen, errors, counts = window_errors(reference_edges, divider_edges, stop, window)
    one_each = bool(np.all(counts == 1))
    figures = {
        "window_start": float(chosen[0]),
        "window_edges_ok": int(one_each),
        "missing_or_extra_edges": int(np.sum(counts != 1)),
    }
    if not one_each:
        figures.update(locked=0, mean_error=float("nan"), worst_error=float("nan"), drift=float("nan"))
        return figures
    mean = float(np.mean(errors))
    worst = float(errors[np.argmax(np.abs(errors))])
    change = drift(errors)
    locked = (np.all(np.abs(errors) < EDGE_TOLERANCE) and abs(mean) < MEAN_TOLERANCE
              and abs(change) < DRIFT_LIMIT)
    figures.update(locked=int(locked), mean_error=mean, worst_error=worst, drift=change)
    return figures


def settling_time(divider_edges, errors, release):
    """Time from release to the first divider edge of the final run of edges within tolerance."""
    outside = np.nonzero(np.abs(errors) >= EDGE_TOLERANCE)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if settled >= errors.size:
        return float("nan")
    return float(divider_edges[settled] - release)


def lock_figures(time, reference, divider, output, supply_current, vdd, release=0.0,
                 output_period=1e-9, window=WINDOW, period_tolerance=1e-3):
    """Figures of a loop run: locked, settling time, final error, power.

    Only divider edges after `release` count. With output set to None the output
    clock is not checked and the power is taken over the lock window anyway.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise ValueError("empty waveform")
    threshold = vdd / 2
    stop = float(time[-1])
    reference_edges = rising_edges(time, reference, threshold)
    divider_edges = rising_edges(time, divider, threshold)
    divider_edges = divider_edges[divider_edges > release]
    if divider_edges.size < 2:
        raise ValueError(f"only {divider_edges.size} divider edges after release")
    errors = phase_errors(reference_edges, divider_edges)
    test = lock_test(reference_edges, divider_edges, stop, window)

    start = test["window_start"]
    locked = bool(test["locked"])
    mean_period = float("nan")
    if output is not None:
        output_edges = rising_edges(time, output, threshold)
        inside = output_edges[output_edges >= start]
        if inside.size < 2:
            raise ValueError("no output edges in the lock window")
        mean_period = (inside[-1] - inside[0]) / (inside.size - 1)
        locked = locked and abs(mean_period / output_period - 1) < period_tolerance

    span = time >= start
    power = -vdd * np.trapezoid(supply_current[span], time[span]) / (time[span][-1] - time[span][0])

    return {
        "locked": int(locked),
        "window_edges_ok": test["window_edges_ok"],
        "settling_time_us": settling_time(divider_edges, errors, release) * 1e6,
        "initial_phase_error_ps": errors[0] * 1e12,
        "final_phase_error_ps": test["mean_error"] * 1e12,
        "worst_last_error_ps": test["worst_error"] * 1e12,
        "final_drift_ps": test["drift"] * 1e12,
        "mean_output_period_ps": mean_period * 1e12,
        "power_mw": power * 1e3,
        "errors": errors,
        "divider_edges": divider_edges,
    }


# TRANSISTOR STEP RUN

def next_edge(time, value, threshold, after):
    """Next rising edge after `after` of a steady clock, from its last edges, and its period."""
    edges = rising_edges(time, value, threshold)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} divider edges before release")
    periods = np.diff(edges[-3:])
    if abs(periods[1] / periods[0] - 1) > 0.01:
        raise ValueError(f"divider periods {periods[0]:.4g} and {periods[1]:.4g} s differ by over 1%")
    period = float(periods[1])
    count = np.ceil((after - edges[-1]) / period)
    return float(edges[-1] + max(count, 1) * period), period


def matched_errors(reference_edges, divider_edges, period):
    """Divider minus reference edge for each reference edge, nan where it has no single divider edge."""
    low = np.searchsorted(divider_edges, reference_edges - period / 2)
    high = np.searchsorted(divider_edges, reference_edges + period / 2)
    errors = np.full(reference_edges.size, np.nan)
    single = high - low == 1
    errors[single] = divider_edges[low[single]] - reference_edges[single]
    return errors


def period_means(time, values, bounds):
    """Mean of values over each span between successive bounds."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    at = np.interp(bounds, time, integral)
    return np.diff(at) / np.diff(bounds)


def step_figures(time, reference, divider, output, supply_current, c1, vctrl, vdd, divide_n,
                 count_cycles, step_cycles, step, divider_period, static_error=0.0, c1_over_c2=31.0,
                 rail=None):
    """Figures of the transistor run: count, sign of the correction, power and the step response.

    Reference edge 0 is the one placed on a divider edge, and the phase step moves every
    reference edge after it, so the count cycles (edges 0 to count_cycles) lie in the step's
    response. Errors after the step are counted from the error at edge 0. static_error is
    the loop's settled error from the settling run, where the pump's net charge is zero, and
    divider_period the divider's free-running period before release.
    """
    time = np.asarray(time, dtype=float)
    threshold = vdd / 2
    reference_edges = rising_edges(time, reference, threshold)
    divider_edges = rising_edges(time, divider, threshold)
    output_edges = rising_edges(time, output, threshold)
    period = reference_period(reference_edges)
    needed = 1 + max(step_cycles, count_cycles)
    if reference_edges.size < needed:
        raise ValueError(f"only {reference_edges.size} reference edges, fewer than {needed}")
    reference_edges = reference_edges[:needed]
    if reference_edges[-1] + period / 2 > time[-1]:
        raise ValueError("the run stops before the divider edge of the last reference edge")
    errors = matched_errors(reference_edges, divider_edges, period)
    counted = errors[:count_cycles + 1]

    # count: one divider edge for each reference edge and N output edges in each divider period
    paired = bool(np.all(np.isfinite(counted)))
    counts = []
    if paired:
        own = reference_edges[:count_cycles + 1] + counted
        counts = [int(np.sum((output_edges >= own[k]) & (output_edges < own[k + 1]))) for k in range(count_cycles)]
    count_ok = bool(paired and all(count == divide_n for count in counts))

    # sign: the net charge on C1 and C2 over a span, in volts on C2
    def charge(start, end):
        def at(values, moment):
            return float(np.interp(moment, time, values))
        return c1_over_c2 * (at(c1, end) - at(c1, start)) + (at(vctrl, end) - at(vctrl, start))

    # The pump's net charge follows the error less the static error, not the error itself.
    # Below SIGN_FLOOR summed over the count cycles the sign is set by the static error's own
    # uncertainty, and only the first cycles after the step decide it.
    # Both windows start half a period after edge 0, after the bench's release of hold, which
    # falls within that half period. The count window ends half a period after edge
    # count_cycles, so that it holds the pump pulses of edges 1 to count_cycles, the same edges
    # as the summed error.
    summed = float(np.nansum(counted[1:] - static_error))
    early = charge(reference_edges[0] + period / 2, reference_edges[count_cycles] + period / 2)
    early_sign = abs(summed) < SIGN_FLOOR or np.sign(early) == np.sign(summed)
    late = charge(reference_edges[0] + period / 2, reference_edges[4])
    late_sign = np.sign(late) == -np.sign(step)
    sign_ok = bool(paired and early_sign and late_sign)

    # Period against the error: a late divider edge must be followed by a shorter period than
    # the free-running one, and an early edge by a longer one. Only count cycles outside the
    # lock window's edge tolerance are summed, because after the step's overshoot the filter's
    # integral still holds the period on for some cycles while the error turns.
    periods = np.diff(reference_edges[:count_cycles + 2] + errors[:count_cycles + 2])
    away = errors[1:count_cycles + 1] - static_error
    outside = np.abs(away) >= EDGE_TOLERANCE
    correction = float(np.sum(-np.sign(away[outside]) * (periods[1:][outside] - divider_period)))
    if not np.all(np.isfinite(periods)):
        correction = float("nan")

    # rail against vctrl, as means over each reference period of the step
    rail_gain = float("nan")
    if rail is not None:
        bounds = reference_edges[:needed]
        vctrl_means = period_means(time, np.asarray(vctrl, dtype=float), bounds)
        rail_means = period_means(time, np.asarray(rail, dtype=float), bounds)
        if np.ptp(vctrl_means) > 0:
            rail_gain = float(np.polyfit(vctrl_means, rail_means, 1)[0])

    # power over the last cycles of the run, where the loop has taken the step up again
    span = (time >= reference_edges[needed - count_cycles]) & (time <= reference_edges[needed - 1])
    power = -vdd * np.trapezoid(supply_current[span], time[span]) / (time[span][-1] - time[span][0])
    return {
        "start_frequency_error_ppm": (period / divider_period - 1) * 1e6,
        "first_phase_error_ps": errors[0] * 1e12,
        "summed_error_ps": summed * 1e12,
        "count_ok": int(count_ok),
        "counts": counts,
        "sign_ok": int(sign_ok),
        "early_charge_v": early,
        "late_charge_v": late,
        "power_mw": power * 1e3,
        "errors_after_step": errors[1:1 + step_cycles] - errors[0],
        "edge_errors": errors[:1 + step_cycles],
        "period_correction_ps": correction * 1e12,
        "rail_gain": rail_gain,
    }


def loop_decision(settle_locked, step, model_worst, model_tolerance):
    """Each test of the transistor run as 1 or 0, and locked when the settling run and all of them pass."""
    decisions = {
        "count_ok": int(step["count_ok"]),
        "sign_ok": int(step["sign_ok"]),
        "follows_model": int(model_worst <= model_tolerance),
        "period_against_error": int(step["period_correction_ps"] * 1e-12 > PERIOD_FLOOR),
        "rail_follows": int(abs(step["rail_gain"] - 1) <= GAIN_TOLERANCE),
    }
    decisions["locked"] = int(bool(settle_locked) and all(decisions.values()))
    return decisions


def step_error_pct(measured, predicted, step):
    """Largest difference of two step responses, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.shape != predicted.shape:
        raise ValueError(f"step responses of {measured.size} and {predicted.size} edges")
    if not np.all(np.isfinite(measured)):
        raise ValueError("a reference edge after the step has no single divider edge")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))


# RING FIT

def ring_fit(time, clock, rail_current, vdd, starts, ends):
    """Mean frequency of the clock and mean current into the ring in each window from starts to ends."""
    edges = rising_edges(time, clock, vdd / 2)
    frequencies, currents = [], []
    for start, end in zip(starts, ends):
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < 5:
            raise ValueError(f"only {inside.size} clock edges from {start:.4g} to {end:.4g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        span = (time >= inside[0]) & (time <= inside[-1])
        currents.append(np.trapezoid(rail_current[span], time[span]) / (time[span][-1] - time[span][0]))
    return np.array(frequencies), np.array(currents)
