import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coreclock.spice import SimulationError  # noqa: E402
from model.loop import LoopError, closed_loop  # noqa: E402
from model.measure import CONTROL_TOP_V, WORKERS, MeasureError, cpu_seconds, add_regulator, measure, pump_droop_pct  # noqa: E402
from model.params import REFERENCE_HZ  # noqa: E402
from model.sampled import START_TIMES  # noqa: E402
from model.sequencer import exact_code, gain_k, picks, settle_cycles, start_cycles  # noqa: E402

DIVIDE_P = [6, 7, 8, 9, 10]
PHASES = 4                              # window phases a divide ratio, spread over one div2 period
STARTUP = ROOT / "benches" / "logic" / "startup.py"
CENTRE_HZ = 2.4e6
STARTUP_LINE = re.compile(r"^(lock_time_us|band|icode|cal_fail|locked|lock_rail_v) = (\S+)$")


class BenchError(RuntimeError):
    pass


# BLOCKS AT ONE SUPPLY
def blocks(folder, corner, vdd, k, workers=WORKERS):
    """Every block measured at the corner and supply, with the regulator at the lock points."""
    params, details = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              folder, corner, vdd, workers)

    # the regulator's load depends on the lock points, and its offset only moves them by a few mV
    points = []
    for p in DIVIDE_P:
        for pick in picks(params, p, k):
            rail = params.lock_rail(pick.band, 2 * p * REFERENCE_HZ)
            if not pick.cal_fail and rail is not None:
                points.append((pick.band, rail))
    if not points:
        raise BenchError(f"no divide ratio finds a band at {vdd} V")
    add_regulator(params, details, points, workers)
    params.to_json(Path(folder) / "params.json")
    return params, details


# SEQUENCER RUNS
def startup(params_path, p, phase, folder, run_params=None):
    command = [sys.executable, str(STARTUP), "--params", str(params_path), "--divide-n", str(2 * p),
               "--phase-ns", str(phase), "--out", str(folder)]
    if run_params:
        command += ["--run-params", str(run_params)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (Path(folder).parent / f"{Path(folder).name}.log").write_text(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        match = STARTUP_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    if result.returncode != 0 or len(found) != 6:
        raise BenchError(f"sequencer run N = {2 * p}, phase {phase} ns failed: "
                         f"{(result.stderr.strip().splitlines() or ['no output'])[-1]}")
    return {"band": int(found["band"]), "icode": int(found["icode"]), "cal_fail": found["cal_fail"] == "1",
            "locked": found["locked"] == "1", "lock_time_us": float(found["lock_time_us"])}


def sequencer_runs(params_path, folder, run_params=None, phases=PHASES):
    """Start-up runs of the RTL for every divide ratio, keyed by (P, phase index)."""
    jobs = [(p, j) for p in DIVIDE_P for j in range(phases)]

    def one(job):
        p, j = job
        phase = j * 2 / (2 * p * REFERENCE_HZ) / phases * 1e9
        return startup(params_path, p, round(phase, 4), Path(folder) / f"startup_n{2 * p}_{j}", run_params)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


# LOOP FIGURES
def loop_figures(calibrated, running, k, runs):
    """Bandwidth and peaking for every divide ratio and every pick, with the run supply's blocks."""
    rows = []
    for p in DIVIDE_P:
        predicted = picks(calibrated, p, k)
        chosen = {(pick.band, pick.icode, pick.cal_fail) for pick in predicted}
        mine = [run for (ratio, _), run in runs.items() if ratio == p]
        for run in mine:
            chosen.add((run["band"], run["icode"], run["cal_fail"]))
        for band, icode, cal_fail in sorted(chosen):
            if cal_fail:
                raise BenchError(f"calibration fails at N = {2 * p}")
            loop = closed_loop(running, 2 * p, band, icode)
            rail = running.lock_rail(band, 2 * p * REFERENCE_HZ)
            rows.append({"n": 2 * p, "band": band, "icode": icode, "rail": rail,
                         "vctrl": rail - running.reg_offset_v, "kvco": loop.values.kvco_hz_per_v,
                         "bandwidth": loop.bandwidth_hz, "peaking": loop.peaking_db,
                         "rtl": any(run["band"] == band and run["icode"] == icode for run in mine),
                         "predicted": any(pick.band == band and pick.icode == icode for pick in predicted)})
    return rows


def centred_gain(params, k, rows):
    """GAIN_K that puts the geometric mean of the lowest and highest bandwidth at 2.4 MHz."""
    bands = {}
    for row in rows:
        bands.setdefault(row["n"], row["band"])

    def spread(value):
        widths = [closed_loop(params, n, band, exact_code(params, band, n // 2, value)).bandwidth_hz
                  for n, band in bands.items()]
        return math.sqrt(min(widths) * max(widths))

    # a wide range, so that a filter or pump far off its design still gives its loop figures
    low, high = 0.25 * k, 4.0 * k
    if not spread(low) < CENTRE_HZ < spread(high):
        raise BenchError("the gain constant cannot centre the bandwidth between 0.25 and 4 times GAIN_K")
    for _ in range(40):
        middle = (low + high) / 2
        if spread(middle) < CENTRE_HZ:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def print_rows(rows):
    print(f"{'N':>3} {'band':>4} {'icode':>5} {'rail V':>7} {'Kvco GHz/V':>10} {'bw MHz':>7} {'peak dB':>7}  source")
    for row in rows:
        source = " and ".join(name for name, flag in (("RTL", row["rtl"]), ("prediction", row["predicted"])) if flag)
        print(f"{row['n']:>3} {row['band']:>4} {row['icode']:>5} {row['rail']:>7.3f} {row['kvco'] / 1e9:>10.2f} "
              f"{row['bandwidth'] / 1e6:>7.3f} {row['peaking']:>7.3f}  {source}")


# CORNER RUN
def corner_run(folder, corner, vdd):
    k = gain_k()
    params, details = blocks(folder / f"vdd_{vdd}", corner, vdd, k)
    use_rtl = STARTUP.is_file()
    runs = sequencer_runs(folder / f"vdd_{vdd}" / "params.json", folder / "sequencer") if use_rtl else {}
    rows = loop_figures(params, params, k, runs)
    print_rows(rows)
    if not use_rtl:
        print("note: benches/logic/startup.py is missing, so band and code are predicted from the "
              "sequencer's rules and no lock time is given")

    figures = corner_figures(params, details, rows, k, centred_gain(params, k, rows))
    if use_rtl:
        figures["lock_time_us"] = max(run["lock_time_us"] for run in runs.values())
        if not all(run["locked"] for run in runs.values()):
            raise BenchError("a sequencer run ended without lock")

    # JITTER
    # The loop figures are printed first, so that they stay in the log when the noise
    # budget (model/noise.py, which prints model.jitter_rms_ps) fails.
    show(figures)
    figures = {}
    if (ROOT / "model" / "noise.py").is_file():
        from model import noise as budget
        figures = budget.figures(params, rows)
    return figures


# FIGURES
def loop_summary(rows):
    return {"bandwidth_min_mhz": min(row["bandwidth"] for row in rows) / 1e6,
            "bandwidth_max_mhz": max(row["bandwidth"] for row in rows) / 1e6,
            "peaking_db": max(row["peaking"] for row in rows)}


def startup_figures(params, wait_cycles=None):
    """Start times of bias and presets, and what the RTL's waits leave of them."""
    if wait_cycles is None:
        wait_cycles = start_cycles()
    period_ns = 1e9 / REFERENCE_HZ
    times = {name: getattr(params, name) for name in START_TIMES}
    missing = [name for name, value in times.items() if not (value is not None and value > 0)]
    if missing:
        raise BenchError(f"the parameters hold no {', '.join(missing)}")
    move = max(params.preset_rise_s, params.preset_fall_s) * 1e9
    return {"bias_start_ns": params.bias_start_s * 1e9,
            "preset_start_ns": params.preset_start_s * 1e9,
            "preset_rise_ns": params.preset_rise_s * 1e9,
            "preset_fall_ns": params.preset_fall_s * 1e9,
            "startup_margin_ns": wait_cycles * period_ns - params.preset_start_s * 1e9,
            "preset_move_margin_ns": settle_cycles() * period_ns - move}


def corner_figures(params, details, rows, k, centred_k, wait_cycles=None):
    pump = details["pump_figures"]
    regulator = details["regulator"]
    figures = loop_summary(rows)
    figures.update({
        "kvco_lock_max_ghz_per_v": max(row["kvco"] for row in rows) / 1e9,
        "lock_rail_min_v": min(row["rail"] for row in rows),
        "lock_rail_max_v": max(row["rail"] for row in rows),
        "gain_k": k,
        "gain_k_centred": centred_k,
        "icp_lsb_ua": pump["icp_lsb_ua"],
        "icp_inl_lsb": pump["icp_inl_lsb"],
        "icp_mismatch_pct": pump["icp_mismatch_pct"],
        "icp_flatness_pct": pump["icp_flatness_pct"],
        "r_kohm": params.r_ohm / 1e3,
        "c1_pf": params.c1_f * 1e12,
        "c2_pf": params.c2_f * 1e12,
        "reg_bandwidth_mhz": params.reg_bandwidth_hz / 1e6,
        "reg_bandwidth_heavy_mhz": regulator["heavy"]["bandwidth"] / 1e6,
        "reg_bandwidth_light_mhz": regulator["light"]["bandwidth"] / 1e6,
        "reg_offset_mv": params.reg_offset_v * 1e3,
        "reg_offset_top_mv": regulator["top"]["offset"] * 1e3,
        "pump_droop_top_pct": pump_droop_pct(details["pump"], CONTROL_TOP_V),
        "reg_noise_nv_rthz": params.reg_noise_v_rthz * 1e9,
        "pfd_reset_ps": params.pfd_reset_s * 1e12,
        "div2_delay_ps": params.div2_delay_s * 1e12,
        "divchain_delay_ps": details["divchain_delay"] * 1e12,
        "vbg_v": params.vbg_v,
        "preset_low_v": params.presets_v[0],
        "preset_mid_v": params.presets_v[1],
        "preset_high_v": params.presets_v[2],
    })
    if params.lockdet_s is not None:
        figures["lockdet_ns"] = params.lockdet_s * 1e9
    figures.update(startup_figures(params, wait_cycles))
    return figures


# SUPPLY CASES
def supply_run(folder, corner):
    """Calibrate at one end of the supply range and run at the other, both ways."""
    k = gain_k()
    measured = {vdd: blocks(folder / f"vdd_{vdd}", corner, vdd, k) for vdd in (1.26, 1.14)}
    use_rtl = STARTUP.is_file()
    rows = []
    figures = {}
    for calibrate, running in ((1.26, 1.14), (1.14, 1.26)):
        paths = [folder / f"vdd_{vdd}" / "params.json" for vdd in (calibrate, running)]
        # two window phases here, because the prediction already covers every phase
        runs = sequencer_runs(paths[0], folder / f"sequencer_{calibrate}_{running}", paths[1],
                              phases=2) if use_rtl else {}
        these = loop_figures(measured[calibrate][0], measured[running][0], k, runs)
        print(f"calibrated at {calibrate} V, running at {running} V")
        print_rows(these)
        rows += these
        if use_rtl:
            figures["lock_time_us"] = max([figures.get("lock_time_us", 0.0)]
                                          + [run["lock_time_us"] for run in runs.values()])
            if not all(run["locked"] for run in runs.values()):
                raise BenchError(f"a sequencer run calibrated at {calibrate} V ended without lock")

    # headroom at the low supply
    low, details = measured[1.14]
    top = max(row["vctrl"] for row in rows)
    regulator = details["regulator"]
    figures.update(loop_summary(rows))
    starts = [startup_figures(measured[vdd][0]) for vdd in (1.26, 1.14)]
    for name in ("startup_margin_ns", "preset_move_margin_ns"):
        figures[name] = min(start[name] for start in starts)
    figures.update({
        "lock_vctrl_max_v": top,
        "pump_droop_pct": pump_droop_pct(details["pump"], CONTROL_TOP_V),
        "pass_offset_mv": max(abs(regulator[name]["offset"]) for name in ("heavy", "light", "top")) * 1e3,
        "vbg_shift_pct": abs(measured[1.26][0].vbg_v / low.vbg_v - 1) * 100,
        "preset_shift_mv": max(abs(a - b) for a, b in zip(measured[1.26][0].presets_v, low.presets_v)) * 1e3,
    })
    if not use_rtl:
        print("note: benches/logic/startup.py is missing, so band and code are predicted from the "
              "sequencer's rules and no lock time is given")
    return figures


def show(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{bad[0]} is {figures[bad[0]]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="block measurements and loop model at one corner")
    parser.add_argument("--supply-case", action="store_true",
                        help="calibrate at 1.26 V and run at 1.14 V, and the reverse")
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        if args.supply_case:
            figures = supply_run(folder, corner)
        else:
            figures = corner_run(folder, corner, float(os.environ["SIGNOFF_VDD"]))
    except (BenchError, MeasureError, SimulationError, LoopError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_time_s = {cpu_seconds():.1f}")
        return 1
    try:
        show(figures)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_time_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
