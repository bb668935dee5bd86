"""Lock, settling and power figures of a loop transient."""

import numpy as np

from coreclock.waves import crossings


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


def lock_figures(time, reference, divider, output, supply_current, vdd, release=0.0,
                 output_period=1e-9, window=32, tolerance=100e-12, period_tolerance=1e-3):
    """Figures of the loop run: locked, settling time, final error, power.

    Only divider edges after `release` count, and the settling time and the
    initial error are taken from there. Locked means the last `window` divider
    edges each lie within `tolerance` of their reference edge and the mean
    output period over those cycles is within `period_tolerance` of
    `output_period`.
    """
    threshold = vdd / 2
    reference_edges = rising_edges(time, reference, threshold)
    divider_edges = rising_edges(time, divider, threshold)
    divider_edges = divider_edges[divider_edges > release]
    if divider_edges.size < window + 1:
        raise ValueError(f"only {divider_edges.size} divider edges, fewer than {window + 1}")
    errors = phase_errors(reference_edges, divider_edges)

    last = errors[-window:]
    start = divider_edges[-window - 1]
    stop = divider_edges[-1]
    output_edges = rising_edges(time, output, threshold)
    inside = output_edges[(output_edges >= start) & (output_edges <= stop)]
    if inside.size < 2:
        raise ValueError("no output edges in the lock window")
    mean_period = (inside[-1] - inside[0]) / (inside.size - 1)

    within = np.abs(errors) < tolerance
    outside = np.nonzero(~within)[0]
    settled_index = 0 if outside.size == 0 else outside[-1] + 1
    settling_time = divider_edges[settled_index] - release if settled_index < errors.size else float("nan")

    span = (time >= start) & (time <= stop)
    power = -vdd * np.trapezoid(supply_current[span], time[span]) / (time[span][-1] - time[span][0])

    locked = bool(np.all(np.abs(last) < tolerance)
                  and abs(mean_period / output_period - 1) < period_tolerance)
    return {
        "locked": int(locked),
        "settling_time_us": settling_time * 1e6,
        "initial_phase_error_ps": errors[0] * 1e12,
        "final_phase_error_ps": float(np.mean(last)) * 1e12,
        "worst_last_error_ps": float(np.max(np.abs(last))) * 1e12,
        "mean_output_period_ps": mean_period * 1e12,
        "power_mw": power * 1e3,
        "errors": errors,
        "divider_edges": divider_edges,
    }
