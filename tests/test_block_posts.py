import re

import numpy as np
import pytest

from bench_post import run_post

VDD = 1.2


# SYNTHETIC WAVEFORMS

def pulses_at(time, starts, high, rise, fall, peak=VDD):
    """Trapezoid pulses that start rising at each start and start falling high later."""
    starts = np.asarray(starts, dtype=float)
    high, rise, fall, peak = (np.broadcast_to(value, starts.shape) for value in (high, rise, fall, peak))
    corners, levels = [], []
    for start, width, up, down, top in zip(starts, high, rise, fall, peak):
        corners += [start, start + up, start + width, start + width + down]
        levels += [0.0, top, top, 0.0]
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace(".", ",", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    text = path.read_text()
    cut = text.index("\n", len(text) // 2) + 12
    path.write_text(text[:cut])


def stop_early(path):
    """Whole rows, ending a tenth of the run before its stop time."""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) * 9 // 10]))


def cut_last_row(path):
    """Every field of the last row present, the last one cut to a shorter number."""
    text = path.read_text().rstrip("\n")
    last = text.split()[-1]
    path.write_text(text[:len(text) - len(last)] + last[:4])


DAMAGES = (garble, truncate, stop_early, cut_last_row)



# DIVCHAIN

def divchain_columns(rate, actual=None, startup=()):
    """The divchain bench's columns at one input rate, each chain dividing by its ratio unless overridden.

    startup lists short periods, in input cycles, that every chain runs before it divides.
    """
    actual = actual or {}
    period = 1 / rate
    stop = 68 * period + 0.2e-9
    time = np.linspace(0, stop, int(round(stop / 20e-12)) + 1)
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    columns["v(in6)"] = pulses_at(time, 0.2e-9 + period * np.arange(80), period / 2, 60e-12, 60e-12)
    for ratio in (6, 7, 8, 9, 10):
        divide = actual.get(ratio, ratio)
        cycles = np.concatenate([[0], np.cumsum(startup)])
        cycles = np.concatenate([cycles, cycles[-1] + divide * np.arange(1, 80 // divide)])
        widths = np.diff(cycles, append=cycles[-1] + divide) / 2
        columns[f"v(out{ratio})"] = pulses_at(time, 0.35e-9 + cycles * period, widths * period, 60e-12, 60e-12)
    return columns


def write_divchain(folder, rates=(500, 700), broken=None, startup=()):
    broken = broken or {}
    for rate in rates:
        write_table(folder / f"divchain_{rate}e6.txt", divchain_columns(rate * 1e6, broken.get(rate), startup))


def test_divchain_exact_ratios_pass(tmp_path):
    write_divchain(tmp_path)
    result, figures = run_post("divchain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"divchain_ok": 1}
    assert "# 700 MHz, divide by 10: pass, periods in input cycles 10.000 10.000 10.000 10.000" in result.stdout


def test_divchain_short_periods_after_power_up_are_ignored(tmp_path):
    write_divchain(tmp_path, startup=(1, 2, 4, 6))
    result, figures = run_post("divchain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"divchain_ok": 1}
    assert "# 500 MHz, divide by 10: pass, periods in input cycles 10.000 10.000 10.000 10.000" in result.stdout


def test_divchain_short_period_after_settling_fails(tmp_path):
    write_divchain(tmp_path, startup=(1, 2, 4, 6, 6, 4))
    result, figures = run_post("divchain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["divchain_ok"] == 0
    assert "# 500 MHz, divide by 6: FAIL, periods in input cycles 4.000 6.000 6.000 6.000" in result.stdout


@pytest.mark.parametrize("actual", [8, 6])
def test_divchain_off_by_one_period_fails(tmp_path, actual):
    write_divchain(tmp_path, broken={700: {7: actual}})
    result, figures = run_post("divchain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["divchain_ok"] == 0
    assert f"# 700 MHz, divide by 7: FAIL, periods in input cycles {' '.join([f'{actual}.000'] * 4)}" in result.stdout
    assert "# 500 MHz, divide by 7: pass" in result.stdout


def test_divchain_fmax_is_the_last_rate_of_the_passing_run(tmp_path):
    write_divchain(tmp_path, rates=(500, 700, 1000, 1400), broken={1400: {9: 10}})
    result, figures = run_post("divchain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"divchain_ok": 1, "divchain_fmax_mhz": 1000}


def test_divchain_missing_or_garbled_input_fails(tmp_path):
    write_divchain(tmp_path, rates=(500,))
    result, figures = run_post("divchain", tmp_path)
    assert result.returncode != 0 and not figures

    for damage in DAMAGES:
        write_divchain(tmp_path, rates=(700,))
        damage(tmp_path / "divchain_700e6.txt")
        result, figures = run_post("divchain", tmp_path)
        assert result.returncode != 0 and not figures, damage.__name__


# PRESCALER

PERIOD = 1 / 700e6


def prescaler_columns(flip_bit=None, drop_tick=None, first=13, top=None, tick_shift=0.0):
    """The prescaler bench's stimulus, with a counter that counts what the windows let through.

    first is the number of input edges in the first window, top a count at which the counter
    sticks instead of wrapping, and tick_shift moves the tenth tick edge, in input periods.
    """
    clear1 = 2e-9
    on1 = 0.2e-9 + 10.75 * PERIOD
    off1 = on1 + first * PERIOD
    clear2 = off1 + 405e-9
    on2 = clear2 + 8.75 * PERIOD
    off2 = on2 + 6 * PERIOD
    time = np.linspace(0, 502e-9, 25101)

    inputs = 0.2e-9 + PERIOD * np.arange(int(502e-9 / PERIOD))
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    columns["v(in)"] = pulses_at(time, inputs, PERIOD / 2, 60e-12, 60e-12)
    columns["v(en)"] = pulses_at(time, [on1, on2], [off1 - on1, off2 - on2], 100e-12, 100e-12)
    columns["v(clr)"] = pulses_at(time, [clear1, clear2], 4e-9, 100e-12, 100e-12)

    # count
    count = np.zeros(time.size, dtype=int)
    for edge in inputs + 30e-12:
        if on1 < edge < off1:
            count += (time > edge + 150e-12) & (time < clear2)
        elif on2 < edge < off2:
            count += time > edge + 150e-12
    if top is not None:
        count = np.minimum(count, top)
    for bit in range(4):
        columns[f"v(q{bit})"] = VDD * ((count >> bit) & 1)
    if flip_bit is not None:
        hold = (time > off1 + 1e-9) & (time < clear2)
        columns[f"v(q{flip_bit})"] = np.where(hold, VDD - columns[f"v(q{flip_bit})"],
                                              columns[f"v(q{flip_bit})"])

    # tick
    ticks = 0.3e-9 + 16 * PERIOD * np.arange(int(502e-9 / (16 * PERIOD)) + 1)
    ticks[10] += tick_shift * PERIOD
    if drop_tick is not None:
        ticks = np.delete(ticks, drop_tick)
    columns["v(tick)"] = pulses_at(time, ticks, 8 * PERIOD, 60e-12, 60e-12)
    return columns


def test_prescaler_right_counts_and_tick_pass(tmp_path):
    write_table(tmp_path / "prescaler.txt", prescaler_columns())
    result, figures = run_post("prescaler", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"prescaler_ok": 1}
    assert "# window 1: expected 13, held 13" in result.stdout
    assert "# window 2: expected 6, held 6" in result.stdout
    assert "periods from 16.000 to 16.000 input cycles" in result.stdout


def test_prescaler_flipped_bit_fails(tmp_path):
    write_table(tmp_path / "prescaler.txt", prescaler_columns(flip_bit=1))
    result, figures = run_post("prescaler", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"prescaler_ok": 0}
    assert "# window 1: expected 13, held 15" in result.stdout


def test_prescaler_missing_tick_fails(tmp_path):
    write_table(tmp_path / "prescaler.txt", prescaler_columns(drop_tick=10))
    result, figures = run_post("prescaler", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"prescaler_ok": 0}
    assert "periods from 16.000 to 32.000 input cycles" in result.stdout


def test_prescaler_count_wraps_past_fifteen(tmp_path):
    write_table(tmp_path / "prescaler.txt", prescaler_columns(first=19))
    result, figures = run_post("prescaler", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"prescaler_ok": 1}
    assert "# window 1: expected 3, held 3" in result.stdout


def test_prescaler_count_that_sticks_at_fifteen_fails(tmp_path):
    write_table(tmp_path / "prescaler.txt", prescaler_columns(first=19, top=15))
    result, figures = run_post("prescaler", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"prescaler_ok": 0}
    assert "# window 1: expected 3, held 15" in result.stdout


@pytest.mark.parametrize("shift, good", [(0.2, 1), (-0.2, 1), (0.3, 0), (-0.3, 0)])
def test_prescaler_tick_tolerance_is_a_quarter_cycle(tmp_path, shift, good):
    write_table(tmp_path / "prescaler.txt", prescaler_columns(tick_shift=shift))
    result, figures = run_post("prescaler", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"prescaler_ok": good}
    low, high = sorted((16 - abs(shift), 16 + abs(shift)))
    assert f"periods from {low:.3f} to {high:.3f} input cycles" in result.stdout


def refuses_missing_or_damaged_table(folder, name, columns):
    """The post script must fail with no figure on a missing, garbled, short or cut-off table."""
    path = folder / f"{name}.txt"
    result, figures = run_post(name, folder)
    assert result.returncode != 0 and not figures
    for damage in DAMAGES:
        write_table(path, columns())
        damage(path)
        result, figures = run_post(name, folder)
        assert result.returncode != 0 and not figures, damage.__name__


def test_prescaler_missing_or_garbled_input_fails(tmp_path):
    refuses_missing_or_damaged_table(tmp_path, "prescaler", prescaler_columns)


# OUTBUF

GATE_WINDOWS = ((4.45e-9, 9.70e-9), (13.15e-9, 18.45e-9), (22.90e-9, 27.15e-9), (35.30e-9, 65.00e-9))
BYPASS = (31e-9, 80e-9)
RISE = 60e-12  # 0 to 100 %, so 36 ps from 20 to 80 %
FALL = 30e-12  # 18 ps from 80 to 20 %


def outbuf_columns(runt=None, slow=None):
    """The outbuf bench's stimulus, with an output that passes whole clock pulses while gated."""
    time = np.linspace(0, 85e-9, 17001)
    clock = 0.2e-9 + 1e-9 * np.arange(85)
    references = 0.5e-9 + 20e-9 * np.arange(5)
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    columns["v(in)"] = pulses_at(time, clock, 0.5e-9, 50e-12, 50e-12)
    columns["v(ref)"] = pulses_at(time, references, 10e-9, 100e-12, 100e-12)
    columns["v(gate)"] = pulses_at(time, [start for start, _ in GATE_WINDOWS],
                                   [stop - start for start, stop in GATE_WINDOWS], 100e-12, 100e-12)
    columns["v(bypass)"] = pulses_at(time, [BYPASS[0]], BYPASS[1] - BYPASS[0], 100e-12, 100e-12)

    # output
    def gated(edge):
        return any(start + 50e-12 < edge < stop + 50e-12 for start, stop in GATE_WINDOWS)

    def bypassed(edge):
        return BYPASS[0] < edge < BYPASS[1]

    starts, highs, peaks = [], [], []
    for edge in clock:
        if gated(edge + 25e-12) and not bypassed(edge):
            starts.append(edge + 100e-12)
            highs.append(0.5e-9)
            peaks.append(VDD)
    for edge in references:
        if bypassed(edge):
            starts.append(edge + 100e-12)
            highs.append(10e-9)
            peaks.append(VDD)
    if runt is not None:
        index = int(np.argmin(np.abs(np.array(starts) - 18.3e-9)))
        highs[index], peaks[index] = runt
    rises, falls = np.full(len(starts), RISE), np.full(len(starts), FALL)
    if slow is not None:
        index = int(np.argmin(np.abs(np.array(starts) - slow[0])))
        rises[index], falls[index] = slow[1:]
    order = np.argsort(starts)
    columns["v(out)"] = pulses_at(time, np.array(starts)[order], np.array(highs)[order],
                                  rises[order], falls[order], np.array(peaks)[order])
    return columns


def test_outbuf_edges_duty_and_no_runts(tmp_path):
    write_table(tmp_path / "outbuf.txt", outbuf_columns())
    result, figures = run_post("outbuf", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["outbuf_rise_ps"] == pytest.approx(36.0, abs=1.0)
    assert figures["outbuf_fall_ps"] == pytest.approx(18.0, abs=1.0)
    assert figures["outbuf_duty_pct"] == pytest.approx(48.5, abs=0.05)
    assert figures["outbuf_runts"] == 0
    assert "# full pulses: 15 from in, 2 from ref" in result.stdout


@pytest.mark.parametrize("runt", [(0.2e-9, VDD), (0.5e-9, 0.7)], ids=["narrow", "low"])
def test_outbuf_runt_is_counted(tmp_path, runt):
    write_table(tmp_path / "outbuf.txt", outbuf_columns(runt))
    result, figures = run_post("outbuf", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["outbuf_runts"] == 1
    assert "# runt at 18.3" in result.stdout
    assert "# full pulses: 14 from in, 2 from ref" in result.stdout


@pytest.mark.parametrize("start", [7.3e-9, 9.3e-9], ids=["first", "last"])
def test_outbuf_slowest_rise_is_reported(tmp_path, start):
    # 150 ps from 0 to 100 %, so 90 ps from 20 to 80 %, on the first or the last edge judged
    write_table(tmp_path / "outbuf.txt", outbuf_columns(slow=(start, 150e-12, FALL)))
    result, figures = run_post("outbuf", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["outbuf_rise_ps"] == pytest.approx(90.0, abs=1.0)
    assert figures["outbuf_fall_ps"] == pytest.approx(18.0, abs=1.0)


@pytest.mark.parametrize("start", [6.3e-9, 8.3e-9], ids=["first", "last"])
def test_outbuf_slowest_fall_is_reported(tmp_path, start):
    write_table(tmp_path / "outbuf.txt", outbuf_columns(slow=(start, RISE, 150e-12)))
    result, figures = run_post("outbuf", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["outbuf_rise_ps"] == pytest.approx(36.0, abs=1.0)
    assert figures["outbuf_fall_ps"] == pytest.approx(90.0, abs=1.0)


def test_outbuf_missing_or_garbled_input_fails(tmp_path):
    refuses_missing_or_damaged_table(tmp_path, "outbuf", outbuf_columns)


# LOCKDET

LOCKDET_STOPS = {"coarse": 2e-9 + 8 * 20e-9 + 1e-9, "fine": 2e-9 + 5 * 20e-9 + 1e-9}
LOCKDET_COPIES = {"up": "late", "dn": "early"}
COARSE_WIDTHS = 1.95e-9 - 200e-12 * np.arange(8)


def lockdet_columns(widths, thresholds, stop, moved=None, out_of_order=None):
    """Reference, one pump pulse a cycle of the given width in each copy, and a wide that flags each
    pulse wider than its copy's threshold from the falling reference edge after it until the next
    falling edge.

    moved puts the change of wide_late after one pulse onto the next rising reference edge, and
    out_of_order clears the flag of one pulse of the up copy.
    """
    time = np.linspace(0, stop, int(round(stop / 20e-12)) + 1)
    count = len(widths["up"])
    references = 2e-9 + 20e-9 * np.arange(count + 1)
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    for signal, copy in LOCKDET_COPIES.items():
        signal_widths = np.asarray(widths[signal])
        flags = signal_widths > thresholds[signal]
        if out_of_order is not None and signal == "up":
            flags[out_of_order] = False
        columns[f"v(ref_{copy})"] = pulses_at(time, references, 10e-9, 100e-12, 100e-12)
        starts = references[:count] + 0.2e-9 - (signal_widths if signal == "dn" else 0)
        pulse = pulses_at(time, starts, signal_widths, 60e-12, 60e-12)
        reset = pulses_at(time, starts + signal_widths - 0.25e-9, 0.19e-9, 60e-12, 60e-12)
        columns[f"v(up_{copy})"] = pulse if signal == "up" else reset
        columns[f"v(dn_{copy})"] = pulse if signal == "dn" else reset
        rises = references[:count][flags] + 10.3e-9
        if moved is not None and signal == "up":
            rises = np.where(np.isclose(rises, references[moved] + 10.3e-9), references[moved + 1], rises)
        columns[f"v(wide_{copy})"] = pulses_at(time, rises, 19.9e-9, 50e-12, 50e-12) if rises.size else 0 * time
    return columns


def fine_widths(threshold, flagged=None):
    """The fine run's widths, 50 ps apart and starting 50 ps above the narrowest judged coarse pulse
    flagged, as the bench picks them, or below another coarse pulse if flagged is given."""
    if flagged is None:
        flagged = 1
        for cycle in range(2, 8):
            if COARSE_WIDTHS[cycle] > threshold:
                flagged = cycle
    return COARSE_WIDTHS[flagged] + 50e-12 - 50e-12 * np.arange(5)


def write_lockdet(folder, thresholds, flagged=None, coarse_damage=None, fine_damage=None):
    coarse = {signal: COARSE_WIDTHS for signal in thresholds}
    fine = {signal: fine_widths(value, flagged) for signal, value in thresholds.items()}
    write_table(folder / "lockdet_coarse.txt",
                lockdet_columns(coarse, thresholds, LOCKDET_STOPS["coarse"], **(coarse_damage or {})))
    write_table(folder / "lockdet_fine.txt",
                lockdet_columns(fine, thresholds, LOCKDET_STOPS["fine"], **(fine_damage or {})))


@pytest.mark.parametrize("up, dn", [(1.02e-9, 0.82e-9), (0.82e-9, 1.02e-9)])
def test_lockdet_threshold_between_the_last_passed_and_first_flagged(tmp_path, up, dn):
    write_lockdet(tmp_path, {"up": up, "dn": dn})
    result, figures = run_post("lockdet", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["threshold_up_ns"] == pytest.approx(up * 1e9 + 0.005, abs=0.002)
    assert figures["threshold_dn_ns"] == pytest.approx(dn * 1e9 + 0.005, abs=0.002)
    assert figures["threshold_ns"] == pytest.approx(1.025, abs=0.002)


@pytest.mark.parametrize("threshold", [0.3e-9, 3e-9], ids=["all flagged", "none flagged"])
def test_lockdet_threshold_outside_the_sweep_fails(tmp_path, threshold):
    write_lockdet(tmp_path, {"up": threshold, "dn": 1e-9})
    result, figures = run_post("lockdet", tmp_path)
    assert result.returncode != 0 and not figures
    assert "does not reach both sides" in result.stderr


def test_lockdet_fine_run_outside_the_bracket_fails(tmp_path):
    write_lockdet(tmp_path, {"up": 1.02e-9, "dn": 1.02e-9}, flagged=6)
    result, figures = run_post("lockdet", tmp_path)
    assert result.returncode != 0 and not figures
    assert "200 ps apart" in result.stderr


@pytest.mark.parametrize("run", ["coarse", "fine"])
def test_lockdet_wide_moving_at_the_sampling_edge_fails(tmp_path, run):
    write_lockdet(tmp_path, {"up": 0.82e-9, "dn": 0.82e-9}, **{f"{run}_damage": {"moved": 3}})
    result, figures = run_post("lockdet", tmp_path)
    assert result.returncode != 0 and not figures
    assert "not settled" in result.stderr


def test_lockdet_flags_out_of_order_fail(tmp_path):
    write_lockdet(tmp_path, {"up": 1.02e-9, "dn": 1.02e-9}, coarse_damage={"out_of_order": 3})
    result, figures = run_post("lockdet", tmp_path)
    assert result.returncode != 0 and not figures
    assert "out of order" in result.stderr


@pytest.mark.parametrize("run", ["coarse", "fine"])
def test_lockdet_missing_or_garbled_input_fails(tmp_path, run):
    write_lockdet(tmp_path, {"up": 1.02e-9, "dn": 1.02e-9})
    path = tmp_path / f"lockdet_{run}.txt"
    kept = path.read_text()
    path.unlink()
    result, figures = run_post("lockdet", tmp_path)
    assert result.returncode != 0 and not figures
    for damage in DAMAGES:
        path.write_text(kept)
        damage(path)
        result, figures = run_post("lockdet", tmp_path)
        assert result.returncode != 0 and not figures, damage.__name__
