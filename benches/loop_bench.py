import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coreclock.lock import (GAIN_TOLERANCE, lock_figures, loop_decision, next_edge, ring_fit,  # noqa: E402
                            rising_edges, step_error_pct, step_figures)
from coreclock.ring import solve  # noqa: E402
from coreclock.waves import read_table  # noqa: E402

REFERENCE_PERIOD = 20e-9
DIVIDE_P = 10
PHASE_ERROR = 2e-9          # divider late at release of the settling run
STEP = 2e-9                 # reference phase step of the transistor run
PROBE_TIME = 40e-9          # lone reference edge of the transistor run, for the buffer's delay
FIRST_CHECK = 60            # cycles after release before the first lock test, unless the response fit needs more
CHECK_EVERY = 10
MAX_CYCLES = 400            # bound of the settling run
ALIGN_TIME = 90e-9          # divider phase read from here, four divider edges after the start
COUNT_CYCLES = 10
STEP_CYCLES = 30
FIT_RAILS = (0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95)
FIT_SEGMENT = 14e-9         # each rail step, of which the first FIT_SKIP is left out
FIT_SKIP = 3e-9

# codes of the ring and pump benches at tt, used where the sequencer's run is missing
TT_BAND = 5
TT_ICODE = 55


class BenchError(RuntimeError):
    pass


# DECKS

def compose(deck, folder, settings, includes):
    """The deck with the corner's header, the cells and the levels above them in place of its own includes."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
            if not re.match(r"(?i)\.include\s+\.\./", line)]
    text = [lines[0], f".include {settings['header']}", f".include {settings['netlist']}"]
    text += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in includes]
    text += [f".include {ROOT / 'benches' / 'standins.sp'}"] * ("standins" in deck or deck == "loop_settle.sp")
    (folder / deck).write_text("\n".join(text + body) + "\n")
    (folder / "next.sh").write_text(f'exec "{sys.executable}" "{Path(__file__).resolve()}" "$1" "{folder}"\n')
    return folder / deck


def run_deck(deck, folder):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR)\b|\berror:|failed!|Timestep too small", line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{deck.name}: ngspice exited {result.returncode}: {'; '.join(bad[:3])}")
    return log


def cpu_seconds(folder):
    path = folder / "cpu_time.txt"
    text = path.read_text().strip() if path.is_file() else ""
    if not text:
        raise BenchError(f"{path} is missing or empty")
    return float(text)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")


def script(path, lines):
    write(path, ["*ng_script", ".control", *lines, ".endc"])


# CODES

def model_blocks():
    """The model bench's block measurements, without its sequencer sweep and noise budget."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sequencer_codes(folder, settings):
    """Band, icode and the model's parameters, from the block measurements and the sequencer run at this corner."""
    startup = ROOT / "benches" / "logic" / "startup.py"
    if not ((ROOT / "benches" / "model_bench.py").is_file() and startup.is_file()):
        return {"band": TT_BAND, "icode": TT_ICODE, "from_sequencer": 0, "params": None}

    from model.measure import cpu_seconds as cpu_seconds_used
    from model.sequencer import gain_k
    model_bench = model_blocks()
    model_folder = folder / "model"
    start = cpu_seconds_used()
    # one block bench at a time, so that the loop bench never holds more than one simulator
    # while other corners run beside it
    model_bench.blocks(model_folder, settings["corner"], settings["vdd"], gain_k(), workers=1)
    print(f"model_cpu_s = {cpu_seconds_used() - start:.6g}")
    params = model_folder / "params.json"
    if not params.is_file():
        raise BenchError(f"the block measurements wrote no {params}")

    startup_folder = folder / "startup"
    done = subprocess.run([sys.executable, str(startup), "--params", str(params),
                           "--divide-n", str(2 * DIVIDE_P), "--phase-ns", "0", "--out", str(startup_folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "startup.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"sequencer run failed, see {folder / 'startup.log'}")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
    try:
        if int(float(printed["locked"])) != 1 or int(float(printed["cal_fail"])) != 0:
            raise BenchError(f"the sequencer run did not lock: {printed}")
        return {"band": int(float(printed["band"])), "icode": int(float(printed["icode"])),
                "from_sequencer": 1, "params": params}
    except (KeyError, ValueError) as error:
        raise BenchError(f"sequencer run printed no {error}") from None


# FIT

def run_fit(folder, settings, band):
    fit = folder / "fit"
    fit.mkdir(exist_ok=True)
    bits = [(band >> k) & 1 for k in range(3)]
    steps = []
    for k, rail in enumerate(FIT_RAILS):
        start = k * FIT_SEGMENT
        steps += [f"{start + 100e-12 * (k > 0):.6g} {rail:.6g}", f"{start + FIT_SEGMENT:.6g} {rail:.6g}"]
    tstop = len(FIT_RAILS) * FIT_SEGMENT
    write(fit / "fit_params.sp", [f".param b0={bits[0]} b1={bits[1]} b2={bits[2]} tstop={tstop:.6g}",
                                  f"vrail rail 0 pwl({' '.join(steps)})"])
    run_deck(compose("loop_fit.sp", fit, settings, []), fit)
    waves = read_table(fit / "loop_fit_waves.txt", needed=("time", "v(clk)", "i(vsense)", "v(rail)"))
    starts = np.arange(len(FIT_RAILS)) * FIT_SEGMENT + FIT_SKIP
    ends = (np.arange(len(FIT_RAILS)) + 1) * FIT_SEGMENT
    ring_hz, ring_a = ring_fit(waves["time"], waves["v(clk)"], waves["i(vsense)"], settings["vdd"], starts, ends)
    rail = np.array(FIT_RAILS)
    if np.any(np.diff(ring_hz) <= 0):
        raise BenchError("the fitted ring frequency does not rise with the rail")
    return rail, ring_hz, ring_a


def pwl_function(name, xs, ys):
    pairs = ", ".join(f"{x:.6g}, {y:.8g}" for x, y in zip(xs, ys))
    return f".func {name}(rail) {{pwl(rail, {pairs})}}"


# SETTLING RUN

def settle_netlist():
    """pll with the stand-in in place of the blocks that run at ring rate, and their outputs held low."""
    text = (ROOT / "circuits" / "pll.sp").read_text()
    replaced = ("xring", "xlvlshift", "xdiv2", "xdivchain", "xprescaler", "xoutbuf")
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and (words[0].lower() in replaced
                      or words[0].startswith("cw_") and words[1] in ("clk", "clkb", "half", "halfb")):
            continue
        kept.append(line)
    text = "\n".join(kept) + "\n"
    text = re.sub(r"(?m)^\.subckt pll (.*)$", r".subckt pll_settle \1", text, count=1)
    text = re.sub(r"(?m)^(\+.*\bvdd vss)$", r"\1 run", text, count=1)
    held = [f"rheld_{node} {node} vss 100k" for node in ("clk_out", "q0", "q1", "q2", "q3", "tick")]
    return text.replace(".ends pll", "\n".join([
        "xstandin rail run fb vdd vss divider_standin fref={1/20n} first={first}", *held, ".ends pll_settle"]))


def run_settle(folder, settings, codes, fit):
    from coreclock.response_fit import fit_response, span_cycles
    from model.loop import loop_values
    from model.params import Params
    settle = folder / "settle"
    settle.mkdir(exist_ok=True)
    rail, ring_hz, ring_a = fit
    divide_n = 2 * DIVIDE_P
    ref_delay = 5e-9
    release = ref_delay + 5 * REFERENCE_PERIOD + 12e-9
    tstop = release + (MAX_CYCLES + 1) * REFERENCE_PERIOD

    # the model's loop for the response fit, whose span the run must cover before it may stop
    values = None
    first_cycles = FIRST_CHECK
    if codes["params"] is not None:
        values = loop_values(Params.from_json(codes["params"]), divide_n, codes["band"], codes["icode"])
        first_cycles = max(first_cycles, CHECK_EVERY * int(np.ceil((span_cycles(values) + 1) / CHECK_EVERY)))
    if first_cycles > MAX_CYCLES:
        raise BenchError(f"the response fit needs {first_cycles} cycles, more than the run's {MAX_CYCLES}")

    write(settle / "settle_params.sp", [
        f".param divide_p={DIVIDE_P} band={codes['band']} icode={codes['icode']}",
        f".param ref_delay={ref_delay:.6g} release={release:.6g} tstop={tstop:.6g}",
        f".param first={ref_delay + PHASE_ERROR:.6g}"])
    write(settle / "fit_tables.sp", [pwl_function("divider_hz", rail, ring_hz / divide_n),
                                     pwl_function("ring_a", rail, ring_a)])
    (settle / "pll_settle.sp").write_text(settle_netlist())
    first_check = release + first_cycles * REFERENCE_PERIOD
    checks = (MAX_CYCLES - first_cycles) // CHECK_EVERY + 1
    script(settle / "settle_start.cir", [f"let t_check = {first_check:.6g}", f"let checks = {checks}"])
    write(settle / "run.json", [json.dumps({"release": release, "vdd": settings["vdd"]})])
    deck = compose("loop_settle.sp", settle, settings, [])
    run_deck(deck, settle)
    if (settle / "check_error.txt").is_file():
        raise BenchError((settle / "check_error.txt").read_text().strip())
    result = settle_result(settle, release, settings["vdd"]) | {"cpu_s": cpu_seconds(settle)}

    # start frequency error, from the stand-in's table at the rail held until release
    if values is not None:
        if not rail[0] <= result["release_rail_v"] <= rail[-1]:
            raise BenchError(f"rail {result['release_rail_v']:.4g} V at release is outside the ring fit")
        start_error = np.interp(result["release_rail_v"], rail, ring_hz / divide_n) - 1 / REFERENCE_PERIOD
        result["response"] = fit_response(values, result["errors"], start_error)
        result["start_frequency_error_hz"] = float(start_error)
    return result


def settle_waves(settle):
    return read_table(settle / "settle_waves.txt", needed=("time", "v(refclk)", "v(xpll.fb)", "v(xpll.vctrl)",
                                                           "v(xpll.c1)", "v(xpll.rail)"))


def settle_result(settle, release, vdd):
    waves = settle_waves(settle)
    time = waves["time"]
    figures = lock_figures(time, waves["v(refclk)"], waves["v(xpll.fb)"], None, np.zeros_like(time),
                           vdd, release=release)
    figures["cycles"] = (time[-1] - release) / REFERENCE_PERIOD
    figures["vctrl_v"] = float(waves["v(xpll.vctrl)"][-1])
    figures["c1_v"] = float(waves["v(xpll.c1)"][-1])
    figures["rail_v"] = float(waves["v(xpll.rail)"][-1])
    figures["release_rail_v"] = float(np.interp(release, time, waves["v(xpll.rail)"]))
    return figures


def check_settle(settle):
    """Answer of one lock test during the settling run, for check.cir."""
    setup = json.loads((settle / "run.json").read_text())
    try:
        figures = settle_result(settle, setup["release"], setup["vdd"])
        now = settle_waves(settle)["time"][-1]
        script(settle / "check.cir", [f"let locked = {figures['locked']}",
                                      f"let t_check = {now + CHECK_EVERY * REFERENCE_PERIOD:.6g}"])
    except (OSError, ValueError) as error:
        (settle / "check_error.txt").write_text(f"lock test during the settling run: {error}\n")
        script(settle / "check.cir", ["let locked = 0", "let checks = 0"])


# TRANSISTOR RUN

def lock_rail(fit, frequency):
    """Rail of the fitted ring at the frequency, on the parabola through the three nearest points."""
    order = np.argsort(fit[0])
    rail, ring_hz = np.asarray(fit[0], dtype=float)[order], np.asarray(fit[1], dtype=float)[order]
    if np.any(np.diff(rail) <= 0) or np.any(np.diff(ring_hz) <= 0):
        raise BenchError("the fitted ring frequency does not rise with the rail")
    found = solve(rail, ring_hz, frequency)
    if found is None:
        raise BenchError(f"{frequency / 1e6:.1f} MHz is outside the fitted band, "
                         f"{ring_hz[0] / 1e6:.1f} to {ring_hz[-1] / 1e6:.1f} MHz")
    return found


def run_step(folder, settings, codes, fit, settle):
    step = folder / "step"
    step.mkdir(exist_ok=True)
    divide_n = 2 * DIVIDE_P
    rail_start = lock_rail(fit, divide_n / REFERENCE_PERIOD)
    # the regulator's offset in lock, from the end of the settling run
    vctrl_start = rail_start - (settle["rail_v"] - settle["vctrl_v"])
    tstop = ALIGN_TIME + 2 * REFERENCE_PERIOD + (max(COUNT_CYCLES, STEP_CYCLES) + 1) * REFERENCE_PERIOD
    static_error = settle["final_phase_error_ps"] * 1e-12
    write(step / "step_params.sp", [
        f".param divide_p={DIVIDE_P} band={codes['band']} icode={codes['icode']}",
        f".param vctrl_start={vctrl_start:.6g} rail_start={rail_start:.6g} tstop={tstop:.6g}",
        f".param probe={PROBE_TIME:.6g}"])
    script(step / "step_start.cir", [f"let t_align = {ALIGN_TIME:.6g}"])
    write(step / "run.json", [json.dumps({"vdd": settings["vdd"], "tstop": tstop, "static_error": static_error})])
    deck = compose("loop_step.sp", step, settings, ["divchain", "pll"])
    run_deck(deck, step)
    if (step / "align_error.txt").is_file():
        raise BenchError((step / "align_error.txt").read_text().strip())
    result = step_result(step, settings["vdd"], divide_n, static_error)
    delay = json.loads((step / "run.json").read_text())["buffer_delay"]
    return result | {"cpu_s": cpu_seconds(step), "rail_start_v": rail_start, "vctrl_start_v": vctrl_start,
                     "buffer_delay_ps": delay * 1e12}


def align_step(step):
    """Place the reference on the next divider edge at the loop's static error, release the pump
    after it and set up the phase step for every later edge."""
    setup = json.loads((step / "run.json").read_text())
    vdd = setup["vdd"]
    try:
        waves = read_table(step / "step_start_waves.txt", needed=("time", "v(refclk)", "v(xpll.fb)"))
        probe = rising_edges(waves["time"], waves["v(refclk)"], vdd / 2)
        if probe.size != 1:
            raise ValueError(f"{probe.size} reference edges before release, one expected")
        buffer_delay = float(probe[0]) - PROBE_TIME
        first, period = next_edge(waves["time"], waves["v(xpll.fb)"], vdd / 2, waves["time"][-1] + 3e-9)
        release = first + 1e-9
        step_stop = first + 15e-9
        setup.update(first=first, divider_period=period, release=release, buffer_delay=buffer_delay)
        write(step / "run.json", [json.dumps(setup)])
        pulse = f"0 {vdd} {{}} 100p 100p 9.9n 20n"
        placed = first - buffer_delay - setup["static_error"]
        script(step / "align.cir", [f"alter @vref[pulse] = [ {pulse.format(f'{placed:.9g}')} ]",
                                    f"alter @vhold[pulse] = [ {vdd} 0 {release:.9g} 100p 100p 1 2 ]",
                                    f"let t_step = {step_stop:.9g}"])
        script(step / "phase_step.cir", [f"alter @vref[pulse] = [ {pulse.format(f'{placed + STEP:.9g}')} ]"])
    except (OSError, ValueError) as error:
        (step / "align_error.txt").write_text(f"divider phase before release: {error}\n")
        script(step / "align.cir", [f"let t_step = {setup['tstop']:.6g}"])
        script(step / "phase_step.cir", ["echo no phase step"])


def step_result(step, vdd, divide_n, static_error):
    setup = json.loads((step / "run.json").read_text())
    waves = read_table(step / "step_waves.txt",
                       needed=("time", "v(refclk)", "v(xpll.fb)", "v(clk_out)", "i(vdd)", "v(xpll.c1)",
                               "v(xpll.vctrl)", "v(xpll.rail)"))
    # the probe edge of the buffer's delay is left out
    kept = waves["time"] >= setup["first"] - REFERENCE_PERIOD / 2
    waves = {name: values[kept] for name, values in waves.items()}
    return step_figures(waves["time"], waves["v(refclk)"], waves["v(xpll.fb)"], waves["v(clk_out)"],
                        waves["i(vdd)"], waves["v(xpll.c1)"], waves["v(xpll.vctrl)"], vdd, divide_n,
                        COUNT_CYCLES, STEP_CYCLES, STEP, setup["divider_period"], static_error,
                        rail=waves["v(xpll.rail)"])


# MODEL

def model_comparison(params, band, icode, step, static_error):
    """The model from the transistor run's own start against every edge after edge 0, and the
    tolerance on their worst difference: the model's own move for a loop gain 20% off."""
    from model.loop import step_response
    start = {"start_error_s": step["first_phase_error_ps"] * 1e-12 - static_error,
             "frequency_offset": step["start_frequency_error_ppm"] * 1e-6}

    def response(scale):
        return np.array(step_response(params, 2 * DIVIDE_P, band, icode, step["rail_start_v"], STEP,
                                      STEP_CYCLES, gain_scale=scale, **start))

    predicted = response(1.0)
    measured = step["edge_errors"][1:] - static_error
    error_pct = step_error_pct(measured, predicted, STEP)
    scales = (1 - GAIN_TOLERANCE, 1 + GAIN_TOLERANCE)
    tolerance = min(np.max(np.abs(response(scale) - predicted)) for scale in scales)
    return {"measured": measured, "predicted": predicted, "error_pct": error_pct,
            "worst_ps": error_pct / 100 * abs(STEP) * 1e12, "tolerance_ps": tolerance * 1e12}


def transistor_decision(codes, settle, step):
    """Lock of the two runs, with the model comparison; without the model it cannot be decided."""
    comparison = {"error_pct": float("nan"), "worst_ps": float("nan"), "tolerance_ps": float("nan")}
    if codes["params"] is not None:
        from model.params import Params
        comparison = model_comparison(Params.from_json(codes["params"]), codes["band"], codes["icode"], step,
                                      settle["final_phase_error_ps"] * 1e-12)
    decision = loop_decision(settle["locked"], step, comparison["worst_ps"], comparison["tolerance_ps"])
    return comparison, decision


# MAIN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"]}

    codes = sequencer_codes(folder, settings)
    print(f"band = {codes['band']}")
    print(f"icode = {codes['icode']}")
    print(f"codes_from_sequencer = {codes['from_sequencer']}")

    fit = run_fit(folder, settings, codes["band"])
    print(f"fit_cpu_s = {cpu_seconds(folder / 'fit'):.6g}")

    settle = run_settle(folder, settings, codes, fit)
    print(f"settle_locked = {settle['locked']}")
    print(f"settle_cycles = {settle['cycles']:.6g}")
    for name in ("settling_time_us", "initial_phase_error_ps", "final_phase_error_ps",
                 "worst_last_error_ps", "final_drift_ps"):
        print(f"settle_{name} = {settle[name]:.6g}")
    print(f"settle_vctrl_v = {settle['vctrl_v']:.6g}")
    print(f"settle_rail_v = {settle['rail_v']:.6g}")
    print(f"settle_cpu_s = {settle['cpu_s']:.6g}")
    if "response" in settle:
        response = settle["response"]
        print(f"fitted_start_frequency_error_mhz = {settle['start_frequency_error_hz'] / 1e6:.6g}")
        print(f"fitted_cycles = {response.cycles}")
        print(f"fitted_gain_scale = {response.gain_scale:.6g}")
        print(f"fitted_c1_scale = {response.c1_scale:.6g}")
        print(f"fitted_static_error_ps = {response.static_error_s * 1e12:.6g}")
        print(f"fitted_residual_ps = {response.residual_s * 1e12:.6g}")
        print(f"fitted_residual_pct = {response.residual_pct:.6g}")
        print(f"fitted_bandwidth_mhz = {response.bandwidth_hz / 1e6:.6g}")
        print(f"fitted_peaking_db = {response.peaking_db:.6g}")

    step = run_step(folder, settings, codes, fit, settle)
    for name in ("rail_start_v", "vctrl_start_v", "buffer_delay_ps", "start_frequency_error_ppm",
                 "first_phase_error_ps", "summed_error_ps", "period_correction_ps", "rail_gain",
                 "power_mw", "cpu_s"):
        print(f"step_{name} = {step[name]:.6g}")

    comparison, decision = transistor_decision(codes, settle, step)
    if "predicted" in comparison:
        np.savetxt(folder / "step_errors.txt", np.column_stack([comparison["measured"], comparison["predicted"]]),
                   header="error less the static error at edges 1 on (s): transistors, model")
    print(f"step_model_worst_ps = {comparison['worst_ps']:.6g}")
    print(f"step_model_tolerance_ps = {comparison['tolerance_ps']:.6g}")
    for name in ("count_ok", "sign_ok", "follows_model", "period_against_error", "rail_follows"):
        print(f"step_{name} = {decision[name]}")
    if "predicted" in comparison:
        print(f"step_error_pct = {comparison['error_pct']:.6g}")
    print(f"power_mw = {step['power_mw']:.6g}")
    print(f"locked = {decision['locked']}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] in ("check", "align"):
        (check_settle if sys.argv[1] == "check" else align_step)(Path(sys.argv[2]))
        sys.exit(0)
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)
