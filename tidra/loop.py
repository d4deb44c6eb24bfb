import argparse
import csv
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tidra import blocks, measure, model, spice


@dataclass(frozen=True)
class Codes:
    coarse: int
    fine: int
    bias: int


# REGISTER PRESETS
# Codes near 4.8 GHz in the whole-loop deck, at its time step and with its loads,
# on the extracted core and banks: the band that dco_tune finds nearest 4.8 GHz
# at the corner, one band up for the deck's 8 ps step, which reads the tank
# about 0.5 % low. The bias code is
# the one amp_cal freezes at the corner (full scale at slow, where calibration
# ends in cal_fail), preset because a calibration run would cost 16 to 25
# CPU-minutes. A higher coarse code switches more units off.
PRESETS = {
    "typ": Codes(18, 32, 9),
    "slow": Codes(28, 56, 15),
    "fast": Codes(6, 32, 5),
}

# STARTING ERRORS
DIVIDE = 32
TDC_LSB_S = 13e-12             # design vernier step at typ
FREQ_ERROR_LSB = 2             # DCO below the target by this many fine steps
PHASE_ERROR_LSB = 3            # divider edge late by this many TDC steps
REF_RANGE_HZ = (147e6, 153e6)

# STEPS STARTED IN LOCK
# The phase step is counted in the mean vernier step of the TDC deck at the
# corner, and the frequency step in the largest fine step at any corner
# (306 kHz at slow), so that it is at least 15 fine LSB at every corner.
PHASE_STEP_LSB = 3.5
FREQ_STEP_HZ = 15 * 306.2e3
STEP_CYCLES = 10
FINE_STEP_CODES = 16           # spread of the two codes that give the fine LSB
MODEL_SEED = 1

# RUN LENGTHS
# The DC solution is solved at the preset bias code (benches/loop_full.sp), so
# the release waits only for the DCO's amplitude to build up from its kick.
T_RELEASE = 50e-9
LOCK_HOLD_CYCLES = 64
MAX_LOOP_CYCLES = 200           # flag near cycle 72 and hold to 136 at typ; the cap bounds the CPU time
BEHAVIOURAL_MAX_CYCLES = 260   # the lock flag has risen between cycles 72 and 162
PRESET_HOLD_EDGES = 1          # placed edges whose TDC word the logic drops
# The loop runs at 26 steps a DCO cycle to fit its CPU budget. Trapezoidal
# integration then reads the tank about 0.5 % low in frequency, a warp that is
# the same every cycle, so the loop takes it up like any other offset.
MAX_STEP = 8e-12
BEHAVIOURAL_MAX_STEP = 100e-12
BEHAVIOURAL_RELEASE = 20e-9    # no tank to start, and the rails settle in the DC solution
BEHAVIOURAL_HZ_PER_V = 1e10
FINE_RUN_START = 6e-9
FINE_RUN_WINDOW = 4e-9
# The divider leaves reset two reference edges after the reset pin, and the
# pre-run ends after its second edge.
PRE_RUN_AFTER_RELEASE = 20e-9
# Runs started in lock end this long after the last event they read, the divider
# edge at START in the open run and the logic's trace row in the step runs.
READ_MARGIN = 1e-9
REF_EDGE = 100e-12
LEVELS = ("dco", "divider", "tdc", "tidra")
BEHAVIOURAL = ("dco", "divider")
CLOCK_THRESHOLD = 0.45         # half the 0.9 V clock rail


class Environment:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"run through signoff (signoff sim signoff/tidra.toml loop): {missing} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
        built = spice.ROOT / "build/rtl/ctrl_cosim.vvp"
        if not built.exists():
            raise SystemExit(f"{built} is missing: run make rtl first")
        # ngspice lowercases the model line, so the compiled logic is copied into
        # the run folder under a lowercase name and named relative to it.
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, self.folder / "ctrl_cosim.vvp")
        self.cpu = {}

    def deck(self, title, body, parameters, control, extra=(), behavioural=()):
        lines = [title, *map(spice.include, (self.header, self.netlist, spice.STDCELLS))]
        lines += [spice.include(f"{spice.ROOT / ('benches/behavioural' if level in behavioural else 'spice') / level}.sp")
                  for level in LEVELS]
        lines += [spice.include(spice.ROOT / "benches/ctrl.inc"),
                  f'.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["./ctrl_cosim.vvp"] delay=300p']
        lines += [f".param {name}={value if isinstance(value, int) else float(value)!r}"
                  for name, value in parameters.items()]
        # ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is
        # present. The whole deck gets the analog default back, and its maximum step
        # still holds. The behavioural settle keeps trtol 1, because with 7 it
        # stopped on a time step too small in the bias cell at typ.
        tolerance = [] if behavioural else ["set xtrtol=7"]
        lines += [*extra, spice.include(spice.ROOT / "benches" / body), ".control", *tolerance, *control,
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, title, body, parameters, control, extra=(), behavioural=()):
        text, cpu = spice.run(self.deck(title, body, parameters, control, extra, behavioural), self.folder, name)
        self.cpu[name] = cpu
        return text


def code_bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def trace(folder):
    path = Path(folder) / "ctrl_trace.csv"
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise spice.SimulationError(f"{path} is empty")
    return rows


def trace_at(rows, edges, column):
    """A column of the logic's trace at the clock edge nearest each reference edge."""
    times = np.array([float(row["time_ns"]) for row in rows]) * 1e-9
    values = []
    for edge in edges:
        nearest = int(np.argmin(np.abs(times - edge)))
        if abs(times[nearest] - edge) > 1e-9:
            raise spice.SimulationError(f"the logic's trace has no clock edge near {edge * 1e9:.2f} ns")
        values.append(int(rows[nearest][column]))
    return np.array(values)


# LOOP RUNS

def loop_parameters(codes, loop_enable):
    parameters = {"t_release": T_RELEASE, "loop_enable": loop_enable, "track": 1}
    parameters.update(code_bits("coarse", codes.coarse, 5))
    parameters.update(code_bits("fine", codes.fine, 7))
    parameters.update(code_bits("bias", codes.bias, 4))
    return parameters


def reference_source(rises, last_period, vdd):
    """PWL reference with 100 ps edges and half-period high time, one rising edge at each time given."""
    points = []
    for index, rise in enumerate(rises):
        period = rises[index + 1] - rise if index + 1 < len(rises) else last_period
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + REF_EDGE, 0.0)]
    body = " ".join(f"{when:.6e} {level:.4f}" for when, level in points)
    return [f"Vref REFSRC 0 PWL(0 0 {body})"]


SAVED = "v(xt.start) v(xt.div) v(xt.cp) v(xt.cn) v(locked) v(divrst) i(vvdd)"
NOMINAL_PERIOD = DIVIDE / 4.8e9
FIRST_RISE = 2e-9


@dataclass
class PreRun:
    f_dco: float
    released: float
    release_rise: float
    div_edges: np.ndarray
    start_delay: float         # reference source to the TDC's START pin
    div_rise: float = 0.0      # 10 to 90 % of the clock rail


def start_lag(rises, starts):
    """Delay from the reference source to START, the median over the last three edges.

    The divider's load on the clock rail moves START by a few picoseconds, so the delay is read at the last
    edges, where the divider runs as in the windows. The run may end before the last edge reaches START.
    """
    rises, starts = np.asarray(rises, dtype=float), np.asarray(starts, dtype=float)
    if not rises.size - 1 <= starts.size <= rises.size or starts.size < 3:
        raise spice.SimulationError(f"{starts.size} START edges for {rises.size} reference edges")
    lags = starts[-3:] - rises[starts.size - 3:starts.size]
    if not np.all((lags > 0) & (lags < NOMINAL_PERIOD / 2)):
        raise spice.SimulationError("a START edge is not within half a period after its reference edge")
    return float(np.median(lags))


def pre_run(env, codes, after_release=PRE_RUN_AFTER_RELEASE, behavioural=(), fit=None):
    """Loop open at the preset codes: where the divider is released and where its edges fall."""
    t_release = (fit or {}).get("t_release", T_RELEASE)
    rises = FIRST_RISE + NOMINAL_PERIOD * np.arange(int((t_release + after_release) / NOMINAL_PERIOD) + 2)
    stop = rises[-1]
    name = "pre_run_behavioural" if behavioural else "pre_run"
    step = BEHAVIOURAL_MAX_STEP if behavioural else MAX_STEP
    control = [f"save {SAVED}", f"tran 1p {stop:.6e} 0 {step:.3e}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {SAVED}", "rusage tranpoints"]
    parameters = loop_parameters(codes, 0)
    parameters.update(fit or {})
    env.simulate(name, "Tidra whole loop, open, at the preset codes", "loop_full.sp", parameters, control,
                 reference_source(rises, NOMINAL_PERIOD, env.vdd), behavioural)
    wave = spice.read_wrdata(env.folder / f"{name}.txt")
    t = wave["time"]
    released = measure.edge_times(t, wave["v(divrst)"], 0.5 * env.vdd, rising=False)
    if released.size != 1:
        raise spice.SimulationError(f"the divider reset fell {released.size} times in the pre-run")
    div_edges = measure.edge_times(t, wave["v(xt.div)"], CLOCK_THRESHOLD)
    div_edges = div_edges[div_edges > released[0]]
    if div_edges.size < 2:
        raise spice.SimulationError("the divider gave fewer than two edges after release in the pre-run")
    start_delay = start_lag(rises, measure.edge_times(t, wave["v(xt.start)"], CLOCK_THRESHOLD))
    if behavioural:
        f_dco = DIVIDE / float(np.mean(np.diff(div_edges)))
    else:
        cp_edges = measure.edge_times(t, wave["v(xt.cp)"] - wave["v(xt.cn)"], 0.0)
        f_dco = measure.frequency(cp_edges[cp_edges > div_edges[0]])
    release_rise = rises[rises <= released[0]][-1]
    after = t > released[0]
    div_rise = float(np.median(measure.rise_times(t[after], wave["v(xt.div)"][after], 0.2 * CLOCK_THRESHOLD,
                                                  1.8 * CLOCK_THRESHOLD)))
    return PreRun(f_dco, float(released[0]), float(release_rise), div_edges, start_delay, div_rise)


def divider_ahead(pre, count):
    """The pre-run's divider edges, continued for `count` periods at its DCO frequency."""
    return np.concatenate([pre.div_edges, pre.div_edges[-1] + DIVIDE / pre.f_dco * np.arange(1, count + 1)])


def reference_edges(pre, ref_period, cycles, lead):
    """Nominal edges up to the divider's release, then edges that lead the divider by `lead` at the TDC pins."""
    count = int(round((pre.release_rise - FIRST_RISE) / NOMINAL_PERIOD)) + 1
    rises = list(FIRST_RISE + NOMINAL_PERIOD * np.arange(count))
    earliest = pre.release_rise + NOMINAL_PERIOD / 2 + 0.5e-9
    first = next(edge for edge in divider_ahead(pre, 2) if edge - lead - pre.start_delay > earliest)
    start = first - lead - pre.start_delay
    rises += list(start + ref_period * np.arange(cycles))
    return np.array(rises)


def closed_loop(env, name, title, codes, rises, ref_period, until_lock, behavioural=(), fit=None, loop_enable=1,
                stop=None):
    """Closed loop to the last edge given or, with until_lock, until the lock flag rises and then for the
    hold window, never past the last edge. With loop_enable 0 the codes stay at the presets. A stop given
    ends the run there instead."""
    if stop is None:
        stop = rises[-1] + ref_period / 2
    step = BEHAVIOURAL_MAX_STEP if behavioural else MAX_STEP
    control = [f"save {SAVED}"]
    if until_lock:
        hold = (LOCK_HOLD_CYCLES + 1) * ref_period
        control += ["stop when v(locked) > 0.6",
                    f"tran 1p {stop:.6e} 0 {step:.3e}",
                    "let now = time[length(time) - 1]",
                    f"if now lt {stop - ref_period:.6e}",
                    f"  let hold_end = now + {hold:.6e}",
                    f"  if hold_end gt {stop:.6e}",
                    f"    let hold_end = {stop:.6e}",
                    "  end",
                    "  delete all",
                    "  stop when time > $&hold_end",
                    "  resume",
                    "end"]
    else:
        control += [f"tran 1p {stop:.6e} 0 {step:.3e}"]
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {SAVED}", "rusage tranpoints"]
    parameters = loop_parameters(codes, loop_enable)
    parameters.update(fit or {})
    env.simulate(name, title, "loop_full.sp", parameters, control, reference_source(rises, ref_period, env.vdd),
                 behavioural)
    wave = spice.read_wrdata(env.folder / f"{name}.txt")
    rows = trace(env.folder)
    shutil.copyfile(env.folder / "ctrl_trace.csv", env.folder / f"{name}_trace.csv")
    return wave, rows


def analyse(env, wave, ref_period, first_placed):
    """Phase errors from the first reference edge placed against the divider, lock, wander and power."""
    t = wave["time"]
    ref_edges = measure.edge_times(t, wave["v(xt.start)"], CLOCK_THRESHOLD)
    div_edges = measure.edge_times(t, wave["v(xt.div)"], CLOCK_THRESHOLD)
    edge_times, errors = measure.phase_errors(ref_edges[ref_edges >= first_placed], div_edges)
    held = measure.held_cycles(ref_edges, t, wave["v(locked)"], 0.5 * env.vdd)
    is_locked = int(held >= LOCK_HOLD_CYCLES)
    wander = measure.window_peak_to_peak(edge_times, errors, ref_edges[-LOCK_HOLD_CYCLES], ref_edges[-1])
    end = ref_edges[-1]
    start = end - 16 * ref_period
    power = measure.mean_power(t, wave["i(vvdd)"], env.vdd, start, end)
    return edge_times, errors, held, is_locked, wander, power


def write_trajectory(path, edge_times, errors, rows):
    codes = {round(float(row["time_ns"]), 1): row for row in rows}
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "time_ns", "phase_error_ps", "fine", "coarse", "locked"])
        times_ns = np.array(sorted(codes))
        for cycle, (edge, error) in enumerate(zip(edge_times, errors)):
            row = codes[times_ns[np.argmin(np.abs(times_ns - edge * 1e9))]] if times_ns.size else {}
            out.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", row.get("fine", ""),
                          row.get("coarse", ""), row.get("locked", "")])


def circuit_state():
    """Commit of the tree and whether its circuits, benches or logic differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "--", "spice", "benches", "rtl")
    return f"{commit} with local changes" if changed else commit


def write_run(folder, **facts):
    facts["circuits"] = circuit_state()
    (Path(folder) / "run.json").write_text(json.dumps(facts, indent=1) + "\n")


# MODEL COMPARISON

def model_errors(parameters, f_ref, f_dco, codes, first_error, cycles):
    """Phase error of the model loop at each placed edge, started like the transistor run.

    The model's DCO runs at the transistor pre-run's frequency at the preset codes, its first error is
    the transistor run's, and the filter drops the first word as the logic does after release.
    """
    plant = model.Plant(parameters, f_ref, MODEL_SEED, noise=False)
    plant.bias_code = float(parameters.bias_reference)
    plant.offset_hz = f_dco - plant.dco_hz(codes.coarse, codes.fine, 0.0)
    plant.lock_in(codes.coarse, codes.fine)
    plant.ref_offset_s = parameters.sign_s - first_error
    loop_filter = model.FilterCopy()
    loop_filter.load(codes.coarse, codes.fine, True)
    errors = np.empty(cycles)
    for cycle in range(cycles):
        word, _ = plant.cycle(loop_filter.coarse, loop_filter.fine, parameters.bias_reference, 0, 0, hold=True)
        errors[cycle] = plant.error
        if cycle >= PRESET_HOLD_EDGES:
            loop_filter.step(model.tdc_error(word))
    return errors


def model_comparison(parameters, f_ref, f_dco, codes, errors, open_loop=None):
    """Model error in percent, with the corrections of both runs after the open-loop phase trajectory.

    The transistor run's open-loop trajectory is the one measured with the codes held (open_loop) where
    it is given, and otherwise the straight line of its DCO frequency at the preset codes.
    """
    drift = DIVIDE / f_dco - 1 / f_ref
    modelled = model_errors(parameters, f_ref, f_dco, codes, errors[0], errors.size)
    if open_loop is None:
        transistor = measure.correction(errors, drift)
    else:
        open_loop = np.asarray(open_loop, dtype=float)
        if open_loop.shape != errors.shape:
            raise measure.MeasureError("the open-loop trajectory does not cover the window")
        transistor = errors - open_loop
    return measure.model_error_pct(transistor, measure.correction(modelled, drift))


def tdc_thresholds(env):
    """The TDC's thresholds and sign hysteresis at the corner, from the model's own TDC deck."""
    block_env = blocks.Environment()
    found = blocks.measure(block_env, parts=("tdc",))
    env.cpu.update({f"block_{name}": cpu for name, cpu in block_env.cpu.items()})
    return {"sign_s": found.sign_s, "lead_s": list(found.lead_s), "lag_s": list(found.lag_s),
            "hysteresis_s": found.hysteresis_s}


def corner_parameters(env, f_dco, codes, fine_lsb, tdc):
    """Model parameters at the corner: the DCO's frequency at the preset codes and its fine step from this
    bench's runs, and the TDC from the model's TDC deck."""
    parameters = model.Parameters(corner=env.corner, source="loop bench: pre-run, fine-step deck, TDC deck")
    parameters.bias_reference = codes.bias
    parameters.fine_hz = [code * fine_lsb for code in range(128)]
    parameters.fine_band = codes.coarse
    parameters.band_hz = [f_dco - codes.fine * fine_lsb + (band - codes.coarse) * 90 * fine_lsb for band in range(32)]
    for name, value in tdc.items():
        setattr(parameters, name, value)
    parameters.check()
    return parameters


def settle_reference(env, pre, fine_lsb):
    f_ref = (pre.f_dco + FREQ_ERROR_LSB * fine_lsb) / DIVIDE
    print(f"f_ref_mhz = {f_ref / 1e6:.4f}")
    if not REF_RANGE_HZ[0] <= f_ref <= REF_RANGE_HZ[1]:
        raise spice.SimulationError(f"preset codes give a reference of {f_ref / 1e6:.2f} MHz, outside the range")
    return f_ref


def loop_full():
    env = Environment()
    wall = time.time()
    codes = PRESETS["typ"]

    fine_lsb = fine_step(env, codes)
    pre = pre_run(env, codes)
    print(f"fine_lsb_khz = {fine_lsb / 1e3:.2f}")
    print(f"preset_f_dco_ghz = {pre.f_dco / 1e9:.6f}")
    f_ref = settle_reference(env, pre, fine_lsb)
    ref_period = 1.0 / f_ref
    rises = reference_edges(pre, ref_period, MAX_LOOP_CYCLES, PHASE_ERROR_LSB * TDC_LSB_S)

    wave, rows = closed_loop(env, "settle", "Tidra whole loop on transistors, settling from preset codes", codes,
                             rises, ref_period, until_lock=True)
    first_placed = rises[rises > pre.release_rise][0]
    edge_times, errors, held, is_locked, wander, power = analyse(env, wave, ref_period, first_placed)
    write_trajectory(env.folder / "settle.csv", edge_times, errors, rows)
    write_run(env.folder, bench="loop_full", corner=env.corner, f_dco_hz=pre.f_dco, f_ref_hz=f_ref,
              coarse=codes.coarse, fine=codes.fine, bias=codes.bias)

    steps = wave["time"].size
    print(f"phase_error_start_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_end_ps = {errors[-1] * 1e12:.2f}")
    print(f"lock_held_cycles = {held}")
    print(f"settle_cycles = {edge_times.size}")
    print(f"wander_pp_ps = {wander * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"settle_steps = {steps}")
    print(f"ms_per_step = {env.cpu['settle'] / steps * 1e3:.3f}")
    print(f"lock_point_ps = {np.mean(errors[-LOCK_HOLD_CYCLES:]) * 1e12:.2f}")
    # The comparison comes last and may fail alone, so that lock and power still stand.
    try:
        parameters = corner_parameters(env, pre.f_dco, codes, fine_lsb, tdc_thresholds(env))
        parameters.to_json(env.folder / "model_parameters.json")
        print(f"model_error_pct = {model_comparison(parameters, f_ref, pre.f_dco, codes, errors):.2f}")
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: model comparison: {error}", file=sys.stderr)
    for name, cpu in env.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"locked = {is_locked}")


# LOOP BENCH AT A CORNER

def fine_step(env, codes):
    """Fine LSB at the preset codes from two short runs of the DCO with its rail, bias DAC and loads."""
    ports = bias_dac_ports()
    nodes = {"VDD": "VDD", "VSS": "0", "IB": "IB4", "CODE3": "CODE3", "CODE2": "CODE2", "CODE1": "CODE1",
             "CODE0": "CODE0", "VB": "VB", "HOLD": "DACHOLD"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise spice.SimulationError(f"bias_dac has ports this bench does not know: {unknown}")
    extra = [f"xdac {' '.join(nodes[port] for port in ports)} bias_dac"]
    if "HOLD" in ports:
        extra.append("Rh_hold DRV_HIGH DACHOLD 10")
    frequencies = []
    low = codes.fine - FINE_STEP_CODES // 2
    for fine in (low, low + FINE_STEP_CODES):
        therm, binary = model.therm_bin(fine)
        parameters = {**code_bits("coarse", codes.coarse, 5), **code_bits("therm", therm, 7),
                      **code_bits("bin", binary, 4), **code_bits("bias", codes.bias, 4)}
        name = f"fine_{fine}"
        stop = FINE_RUN_START + FINE_RUN_WINDOW
        control = ["save v(cp) v(cn)", f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
                   "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(cp) v(cn)", "rusage tranpoints"]
        env.simulate(name, "Tidra DCO at two fine codes", "loop_dco.sp", parameters, control, extra)
        wave = spice.read_wrdata(env.folder / f"{name}.txt")
        edges = measure.edge_times(wave["time"], wave["v(cp)"] - wave["v(cn)"], 0.0)
        frequencies.append(measure.frequency(edges[edges > FINE_RUN_START]))
    return (frequencies[1] - frequencies[0]) / FINE_STEP_CODES


def bias_dac_ports():
    text = (spice.ROOT / "spice/bias_dac.sp").read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "bias_dac":
            return words[2:]
    raise spice.SimulationError("spice/bias_dac.sp holds no bias_dac subcircuit")


def open_end(rises, start_delay):
    """End of the open run, READ_MARGIN after START follows the last reference edge."""
    return float(rises[-1]) + start_delay + READ_MARGIN


def step_end(rises, ref_period):
    """End of a step run, READ_MARGIN after the falling edge of the last reference edge it reads.

    The step runs read one placed edge fewer than the open run, so the last edge of rises is never read.
    The logic writes the trace row of a clock edge at the falling edge after it.
    """
    if len(rises) < 2:
        raise ValueError("a step run needs an unread edge after the last one read")
    return float(rises[-2]) + ref_period / 2 + READ_MARGIN


def open_run(env, name, codes, rises, ref_period, stop):
    """The loop held open at the preset codes under the given reference edges: its divider edges."""
    wave, _ = closed_loop(env, name, "Tidra whole loop on transistors, open, under the step's reference edges",
                          codes, rises, ref_period, until_lock=False, loop_enable=0, stop=stop)
    return measure.edge_times(wave["time"], wave["v(xt.div)"], CLOCK_THRESHOLD)


def step_run(env, name, title, codes, rises, ref_period, release_rise, open_div, stop):
    """Transistor loop started in lock, from the divider's release for STEP_CYCLES placed edges.

    Returns the phase errors, the open-loop errors that the divider edges of the open run (open_div) give
    against the same reference edges, the fine codes and the DCO count of each divider period.
    """
    wave, rows = closed_loop(env, name, title, codes, rises, ref_period, until_lock=False, stop=stop)
    t = wave["time"]
    first_placed = rises[rises > release_rise][0]
    ref_edges = measure.edge_times(t, wave["v(xt.start)"], CLOCK_THRESHOLD)
    div_edges = measure.edge_times(t, wave["v(xt.div)"], CLOCK_THRESHOLD)
    edge_times, errors = measure.phase_errors(ref_edges[ref_edges >= first_placed], div_edges)
    if edge_times.size < STEP_CYCLES:
        raise spice.SimulationError(f"{name}: only {edge_times.size} reference edges have a divider edge")
    edge_times, errors = edge_times[:STEP_CYCLES], errors[:STEP_CYCLES]
    held_times, open_loop = measure.phase_errors(edge_times, open_div)
    if held_times.size != STEP_CYCLES:
        raise spice.SimulationError(f"{name}: the open run's divider edges do not cover the window")
    fine = trace_at(rows, edge_times, "fine")
    dco_edges = measure.edge_times(t, wave["v(xt.cp)"] - wave["v(xt.cn)"], 0.0)
    window = div_edges[(div_edges >= first_placed - ref_period / 2) & (div_edges <= edge_times[-1] + ref_period / 2)]
    counts = measure.cycle_counts(dco_edges, window)
    write_trajectory(env.folder / f"{name}.csv", edge_times, errors, rows)
    return errors, open_loop, fine, counts


def window_frequency(div_edges, first_placed, cycles):
    """DCO frequency from the divider edges of an open run over the step window."""
    edges = np.asarray(div_edges, dtype=float)
    edges = edges[edges > first_placed - NOMINAL_PERIOD / 2][:cycles + 1]
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"the open run gives {edges.size} divider edges in a window of {cycles + 1}")
    return DIVIDE / float(np.mean(np.diff(edges)))


def edge_gain(rise, f_dco):
    """Gain of the behavioural divider's tanh that gives its DIV edge the rise time (10 to 90 %) of the
    transistor divider.

    Near its edge DIV follows tanh(gain * 2 pi f t / 32), which passes from 10 % to 90 % as the argument
    moves by 2 atanh(0.8).
    """
    if not rise > 0:
        raise measure.MeasureError("the divider's rise time must be positive")
    return 2 * np.arctanh(0.8) * DIVIDE / (2 * np.pi * f_dco * rise)


def loop():
    env = Environment()
    wall = time.time()
    if env.corner not in PRESETS:
        raise SystemExit(f"no preset codes for corner {env.corner!r}")
    codes = PRESETS[env.corner]

    # PRE-RUN, DCO FIT AND TDC
    fine_lsb = fine_step(env, codes)
    tdc = tdc_thresholds(env)
    tdc_lsb = (tdc["lead_s"][3] - tdc["lead_s"][0]) / 3
    pre = pre_run(env, codes)
    latency_cycles = (pre.div_edges[0] - pre.released) * pre.f_dco
    print(f"fine_lsb_khz = {fine_lsb / 1e3:.2f}")
    print(f"preset_f_dco_ghz = {pre.f_dco / 1e9:.6f}")
    print(f"release_latency_ns = {(pre.div_edges[0] - pre.released) * 1e9:.4f}")
    print(f"tdc_lsb_ps = {tdc_lsb * 1e12:.2f}")
    print(f"div_rise_ps = {pre.div_rise * 1e12:.2f}")

    # BEHAVIOURAL SETTLE
    f_ref = settle_reference(env, pre, fine_lsb)
    ref_period = 1.0 / f_ref
    fit = {"t_release": BEHAVIOURAL_RELEASE, "bdco_f_preset": pre.f_dco, "bdco_fine_step": fine_lsb,
           "bdco_coarse_step": 90 * fine_lsb, "bdco_fine_preset": codes.fine, "bdco_coarse_preset": codes.coarse,
           "bdco_hz_per_v": BEHAVIOURAL_HZ_PER_V, "bdiv_first": latency_cycles,
           "bdiv_edge_gain": edge_gain(pre.div_rise, pre.f_dco)}
    early = pre_run(env, codes, 2 * NOMINAL_PERIOD, BEHAVIOURAL, fit)
    rises = reference_edges(early, ref_period, BEHAVIOURAL_MAX_CYCLES, PHASE_ERROR_LSB * TDC_LSB_S)
    wave, rows = closed_loop(env, "settle", "Tidra loop with behavioural DCO and divider, settling from presets",
                             codes, rises, ref_period, until_lock=True, behavioural=BEHAVIOURAL, fit=fit)
    first_placed = rises[rises > early.release_rise][0]
    edge_times, errors, held, settle_locked, wander, _ = analyse(env, wave, ref_period, first_placed)
    write_trajectory(env.folder / "settle.csv", edge_times, errors, rows)
    lock_point = tdc["sign_s"]
    print(f"settle_start_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {edge_times.size}")
    print(f"settle_held_cycles = {held}")
    print(f"settle_wander_pp_ps = {wander * 1e12:.2f}")
    print(f"settle_lock_point_ps = {np.mean(errors[-min(LOCK_HOLD_CYCLES, errors.size):]) * 1e12:.2f}")
    print(f"tdc_sign_ps = {lock_point * 1e12:.2f}")

    # TRANSISTOR RUNS STARTED IN LOCK
    # The open-loop trajectory comes from a run with the loop open under the phase
    # step's own reference edges, because the divider edges move with the timing of
    # the reference edges near them. The open run reads one divider edge more than
    # the step runs, for the DCO frequency over the window.
    phase_period = DIVIDE / pre.f_dco
    phase_rises = reference_edges(pre, phase_period, STEP_CYCLES + 1, lock_point + PHASE_STEP_LSB * tdc_lsb)
    phase_open = open_run(env, "phase_open", codes, phase_rises, phase_period,
                          open_end(phase_rises, pre.start_delay))
    f_window = window_frequency(phase_open, phase_rises[phase_rises > pre.release_rise][0], STEP_CYCLES)
    print(f"window_f_dco_ghz = {f_window / 1e9:.6f}")
    phase = step_run(env, "phase_step", "Tidra whole loop on transistors, phase step from lock", codes,
                     phase_rises, phase_period, pre.release_rise, phase_open,
                     step_end(phase_rises, phase_period))
    freq_period = DIVIDE / (f_window + FREQ_STEP_HZ)
    freq_rises = reference_edges(pre, freq_period, STEP_CYCLES + 1, lock_point)
    freq = step_run(env, "freq_step", "Tidra whole loop on transistors, frequency step from lock", codes,
                    freq_rises, freq_period, pre.release_rise, phase_open,
                    step_end(freq_rises, freq_period))
    counts = np.concatenate([phase[3], freq[3]])
    correction = float(np.mean(phase[2][-3:]) - codes.fine)

    # MODEL AGAINST TRANSISTORS
    parameters = corner_parameters(env, f_window, codes, fine_lsb, tdc)
    parameters.to_json(env.folder / "model_parameters.json")
    phase_error_pct = model_comparison(parameters, 1 / phase_period, f_window, codes, phase[0], phase[1])
    freq_error_pct = model_comparison(parameters, 1 / freq_period, f_window, codes, freq[0], freq[1])
    write_run(env.folder, bench="loop", corner=env.corner, f_dco_hz=pre.f_dco, f_window_hz=f_window,
              fine_lsb_hz=fine_lsb, tdc_sign_s=lock_point, coarse=codes.coarse, fine=codes.fine, bias=codes.bias)

    print(f"phase_step_start_ps = {phase[0][0] * 1e12:.2f}")
    print(f"phase_step_end_ps = {phase[0][-1] * 1e12:.2f}")
    print(f"phase_step_open_loop_end_ps = {phase[1][-1] * 1e12:.2f}")
    print(f"freq_step_lsb = {FREQ_STEP_HZ / fine_lsb:.2f}")
    print(f"freq_step_end_ps = {freq[0][-1] * 1e12:.2f}")
    print(f"freq_step_open_loop_end_ps = {freq[1][-1] * 1e12:.2f}")
    print(f"freq_step_fine_end = {freq[2][-1]}")
    print(f"counted_periods = {counts.size}")
    print(f"correction_lsb = {correction:.2f}")
    print(f"phase_step_error_pct = {phase_error_pct:.2f}")
    print(f"freq_step_error_pct = {freq_error_pct:.2f}")
    for name, cpu in env.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"cpu_total_s = {sum(env.cpu.values()):.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"miscounts = {int(np.count_nonzero(counts != DIVIDE))}")
    print(f"settle_locked = {settle_locked}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidra.loop")
    parser.add_argument("mode", choices=["loop", "loop_full"])
    arguments = parser.parse_args(argv)
    try:
        {"loop": loop, "loop_full": loop_full}[arguments.mode]()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
