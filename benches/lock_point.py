import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from coreclock import spice  # noqa: E402
from coreclock.calibration import Plant, PlantError, end_lock, lock_points  # noqa: E402
from coreclock.waves import WaveformError, crossings, read_table  # noqa: E402
from model.measure import (LEVEL_EDGES, SLOWEST, STEP_MARGIN, STEPS_PER_CYCLE, Bench, MeasureError,  # noqa: E402
                           cpu_seconds, pump_and_presets, regulator_load, ring_levels, run_all, stairs)
from model.params import BANDS, Params  # noqa: E402
from model.sequencer import gain_k  # noqa: E402
import ripple_post  # noqa: E402

RAIL_STEP = 0.025
BELOW_LOW = 0.04
ABOVE_HIGH = 0.03
BELOW_SUPPLY = 0.06
ATTEMPTS = 3
WORKERS = 2


class BenchError(RuntimeError):
    pass


# RING AROUND THE PRESETS
def rail_grid(taps, vdd):
    """Rails from under the low preset to over the high one, or to the regulator's top."""
    low = taps[0] - BELOW_LOW
    high = min(taps[2] + ABOVE_HIGH, vdd - BELOW_SUPPLY)
    if high <= taps[1]:
        raise BenchError(f"the middle preset {taps[1]:.3f} V leaves no rail below {vdd} V")
    count = math.ceil((high - low) / RAIL_STEP) + 1
    return [round(float(value), 4) for value in np.linspace(low, high, count)]


def plan(rails, guesses):
    step = 1 / (STEPS_PER_CYCLE * max(guesses) * STEP_MARGIN)
    levels = []
    time = 0.0
    for index, (rail, guess) in enumerate(zip(rails, guesses)):
        settle = 3e-9 if index == 0 else 0.5e-9
        length = settle + LEVEL_EDGES / (SLOWEST * guess)
        levels.append((rail, time, time + settle, time + length))
        time += length
    return step, levels


def level_speeds(path, levels, vdd, guesses):
    """Edges and measured over guessed frequency at each level; the speed is 0 under two edges."""
    try:
        table = read_table(path, min_rows=100, needed=("clk_v",))
        time = table[next(iter(table))]
        edges = crossings(time, table["clk_v"], vdd / 2)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    found = []
    for (_, _, settled, end), guess in zip(levels, guesses):
        inside = edges[(edges >= settled) & (edges <= end)]
        speed = (inside.size - 1) / (inside[-1] - inside[0]) / guess if inside.size >= 2 else 0.0
        found.append((int(inside.size), speed))
    return found


def running_levels(found):
    """Levels up to the first one where the clock stops. The level shifter stops at a top
    frequency, above which the sequencer counts nothing, so such levels are left out of the
    band's table. A level with few edges at a low speed was only too short, and is kept."""
    def stopped(count, speed):
        return count < 2 or (count < LEVEL_EDGES and speed >= SLOWEST)

    if stopped(*found[0]):
        raise BenchError("no clock at the lowest rail")
    ends = [index for index, level in enumerate(found) if stopped(*level)]
    top = ends[0] if ends else len(found)
    if not all(stopped(*level) for level in found[top:]):
        raise BenchError(f"the clock stops at level {top} and starts again above it")
    if top < 3:
        raise BenchError(f"the clock runs at only {top} levels")
    return top


def band_points(bench, band, rails):
    """(rail, frequency, current, div2 delay) at each rail where the clock runs. The steps and
    levels are sized from the typical ring first and then from what this corner's own run
    measured, because a crossing can run the ring far from the typical speed at the same rail."""
    typical = Params.typical()
    guesses = [max(typical.ring_frequency(band, rail) * bench.ring_speed, 50e6) for rail in rails]
    bits = [(band >> bit) & 1 for bit in range(3)]
    for attempt in range(ATTEMPTS):
        step, levels = plan(rails, guesses)
        _, data = bench.run("ring", f"ring_b{band}_{attempt}", B0=bits[0], B1=bits[1], B2=bits[2],
                            STAIRS=stairs(levels), STEP=f"{step:.3e}", STOP=f"{levels[-1][3]:.4e}")
        found = level_speeds(data, levels, bench.vdd, guesses)
        top = running_levels(found)
        speeds = [speed for _, speed in found[:top]]
        if all(SLOWEST <= speed <= STEP_MARGIN for speed in speeds):
            if top < len(rails):
                print(f"note: band {band}: the clock stops above rail {rails[top - 1]} V")
            return ring_levels(data, levels[:top], bench.vdd, step, band)
        rails = rails[:top]
        guesses = [guess * speed for guess, speed in zip(guesses[:top], speeds)]
    raise BenchError(f"band {band}: no ring run fitted its levels in {ATTEMPTS} attempts")


def rail_offset(bench, name, points, tap):
    """Rail less the filter voltage at a preset, with the band's current as the regulator's load."""
    source, resistor, _ = regulator_load(points, tap)
    log, _ = bench.run("regulator", name, VREF=f"{tap:.5f}", VLOAD=f"{source:.5f}", RLOAD=f"{resistor:.3f}",
                       NOISE=f"{name}_noise.dat")
    return spice.figure(log, "offset_v")


# CALIBRATION
def calibrated_plant(bench):
    _, taps, vbg = pump_and_presets(bench)
    rails = rail_grid(taps, bench.vdd)
    rings = run_all([(band_points, (bench, band, rails)) for band in range(BANDS)], WORKERS)
    jobs = [(rail_offset, (bench, f"regulator_b{band}_t{index}", rings[band], tap))
            for band in range(BANDS) for index, tap in enumerate(taps)]
    offsets = run_all(jobs, WORKERS)
    plant = Plant(taps, [[point[0] for point in rings[band]] for band in range(BANDS)],
                  [[point[1] for point in rings[band]] for band in range(BANDS)],
                  [offsets[3 * band:3 * band + 3] for band in range(BANDS)])
    return plant, vbg[1]


def print_points(points):
    print(f"{'N':>3} {'band':>4} {'icode':>5} {'vctrl V':>8}")
    for point in sorted(points, key=lambda point: (point["n"], point["band"], point["icode"])):
        print(f"{point['n']:>3} {point['band']:>4} {point['icode']:>5} {point['vctrl']:>8.4f}")


# PUMP AND RIPPLE AT THE LOCK POINT
def pump_figures(bench, point):
    log, _ = bench.run("pump", "pump", CODE=point["icode"], VCTRL=f"{point['vctrl']:.5f}")
    names = ("static_phase_error_ps", "static_phase_error_signed_ps", "presets_leak_na",
             "up_source_vsd_v", "dn_sink_vds_v")
    return {name: spice.figure(log, name) for name in names}


def ripple_figures(bench, point):
    bits = [(point["band"] >> bit) & 1 for bit in range(3)]
    _, data = bench.run("ripple", "ripple", VCTRL=f"{point['vctrl']:.5f}", B0=bits[0], B1=bits[1], B2=bits[2])
    found = dict(ripple_post.figures(data.parent, shares=False))
    return {name: found[name] for name in ("phase_deviation_pp_ps", "clk_out_freq_mhz", "rail_quiet_v")}


def main():
    parser = argparse.ArgumentParser(description="pump and supply ripple at the lock point that calibration sets")
    parser.add_argument("--point", choices=("highest", "lowest"), default="highest",
                        help="the lock point with the highest filter voltage, where the pump and the pass "
                             "device have the least headroom, or the lowest, where the ring's gain is highest")
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        blocks = Bench(header, netlist, folder / "blocks", vdd)
        plant, vbg = calibrated_plant(blocks)
        points = lock_points(plant, gain_k())
        print_points(points)
        point = end_lock(points, args.point)
        lock = Bench(header, netlist, folder / "lock", vdd, decks=ROOT / "benches" / "lock_point")
        figures = {"vbg_v": vbg, "preset_low_v": plant.presets_v[0], "preset_mid_v": plant.presets_v[1],
                   "preset_high_v": plant.presets_v[2], "lock_n": point["n"], "lock_band": point["band"],
                   "lock_icode": point["icode"], "lock_vctrl_v": point["vctrl"]}
        for found in run_all([(pump_figures, (lock, point)), (ripple_figures, (lock, point))], WORKERS):
            figures.update(found)
    except (BenchError, MeasureError, PlantError, spice.SimulationError, ripple_post.DataError,
            WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_time_s = {cpu_seconds():.1f}")
        return 1
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"error: {bad[0]} is {figures[bad[0]]}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_time_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
