from math import isqrt

from model.sequencer import gain_k

GAIN_K = gain_k()
CODE_MAX = 127


def gain_code(count_low, count_mid, count_high, divide_n, gain_k=GAIN_K):
    """Pump code from the three 64-cycle counts, in the sequencer's integer arithmetic."""
    if divide_n % 2 or not 12 <= divide_n <= 20:
        raise ValueError(f"N must be even and 12 to 20, not {divide_n}")
    for count in (count_low, count_mid, count_high):
        if not 0 <= count < 4096:
            raise ValueError(f"count {count} does not fit the 12-bit counter")
    target = 32 * divide_n
    span = count_high - count_low
    bend = count_high - 2 * count_mid + count_low
    excess = span * span + 8 * bend * (target - count_mid)
    if excess <= 0:
        excess = span * span
    root = isqrt(16 * excess)
    if root == 0:
        return CODE_MAX
    code = (8 * gain_k * divide_n + root // 2) // root
    return min(max(code, 1), CODE_MAX)


def search_band(counts, divide_n, end_counts=None):
    """Band that the search keeps, from its 32-cycle counts at the middle preset.

    counts maps band to count for the bands the search tried. end_counts maps
    (band, preset) to the counts taken at the ends of the search. Returns the band,
    or None for cal_fail.
    """
    target = 16 * divide_n
    end_counts = end_counts or {}
    band = 0
    slow = fast = None
    for bit in (4, 2, 1):
        trial = band | bit
        if trial not in counts:
            raise ValueError(f"the search did not count band {trial}")
        if counts[trial] <= target:
            band = trial
            slow = counts[trial]
        else:
            fast = counts[trial]
    if slow is None:
        zero = counts.get(0, end_counts.get((0, 1)))
        if zero is None:
            raise ValueError("band 0 was not counted at the middle preset")
        if zero <= target:
            return 1 if fast - target < target - zero else 0
        return None if end_counts[(0, 0)] > target else 0
    if fast is None:
        return None if end_counts[(7, 2)] < target else 7
    return band + 1 if fast - target < target - slow else band


def nearest_band(params, divide_n, slow=1.0):
    """Band whose frequency at the middle preset is nearest the target, from the ring table."""
    rail = params.presets_v[1] + params.reg_offset_v
    target_hz = 50e6 * divide_n
    errors = [abs(params.ring_frequency(band, rail) * slow - target_hz) for band in range(8)]
    return errors.index(min(errors))
