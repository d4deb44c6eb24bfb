import argparse
import csv
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from tidra import measure, spice

# REGISTER PRESETS
# Codes nearest 4.800 GHz at typ in this deck, at its time step and with its
# loads, at bias code 8.
PRESET_COARSE = 18
PRESET_FINE = 48

# STARTING ERRORS
DIVIDE = 32
FINE_LSB_HZ = 257e3            # mean fine step at typ in dco_tune
TDC_LSB_S = 13e-12             # design vernier step at typ
FREQ_ERROR_LSB = 2             # DCO below the target by this many fine steps
PHASE_ERROR_LSB = 3            # divider edge late by this many TDC steps
REF_RANGE_HZ = (147e6, 153e6)

# RUN LENGTHS
# The logic's outputs are unknown in the DC solution, which then holds the bias
# DAC at full scale. The reset pin is released once VB has settled from there
# to the preset code (five 20 ns filter time constants), because the DCO pulls
# by about 18 MHz between the two codes.
T_RELEASE = 100e-9
LOCK_HOLD_CYCLES = 64
MAX_LOOP_CYCLES = 200
CAL_MAX_CYCLES = 360
# The loop runs at 26 steps a DCO cycle to fit its CPU budget. Trapezoidal
# integration then reads the tank about 0.5 % low in frequency, a warp that is
# the same every cycle, so the loop takes it up like any other offset.
MAX_STEP = 8e-12
PRE_RUN_AFTER_RELEASE = 25e-9
REF_EDGE = 100e-12
LEVELS = ("dco", "divider", "tdc", "tidra")
CLOCK_THRESHOLD = 0.45         # half the 0.9 V clock rail


class Environment:
    def __init__(self, behavioural=()):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"run through signoff (signoff sim signoff/tidra.toml loop_full): {missing} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        built = spice.ROOT / "build/rtl/ctrl_cosim.vvp"
        if not built.exists():
            raise SystemExit(f"{built} is missing: run make rtl first")
        # ngspice lowercases the model line, so the compiled logic is copied into
        # the run folder under a lowercase name and named relative to it.
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, self.folder / "ctrl_cosim.vvp")
        self.cpu = {}
        self.levels = [spice.ROOT / ("benches/behavioural" if level in behavioural else "spice") / f"{level}.sp"
                       for level in LEVELS]

    def deck(self, title, body, parameters, control, extra=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}", f".include {spice.STDCELLS}"]
        lines += [f".include {level}" for level in self.levels]
        lines += [f".include {spice.ROOT / 'benches/ctrl.inc'}",
                  f'.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["./ctrl_cosim.vvp"] delay=300p']
        lines += [f".param {name}={value!r}" for name, value in parameters.items()]
        lines += [*extra, f".include {spice.ROOT / 'benches' / body}", ".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, title, body, parameters, control, extra=()):
        text, cpu = spice.run(self.deck(title, body, parameters, control, extra), self.folder, name)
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


# AMPLITUDE CALIBRATION

def calibrate(env, ref_period):
    parameters = {"t_release": T_RELEASE, "ref_period": ref_period}
    parameters.update(code_bits("coarse", PRESET_COARSE, 5))
    parameters.update(code_bits("fine", PRESET_FINE, 7))
    stop = T_RELEASE + CAL_MAX_CYCLES * ref_period
    control = ["set wr_singlescale", "set wr_vecnames",
               "stop when v(caldone) > 0.6",
               f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
               "let last = length(time) - 1",
               "let code = (v(code3)[last] gt 0.6) * 8 + (v(code2)[last] gt 0.6) * 4"
               " + (v(code1)[last] gt 0.6) * 2 + (v(code0)[last] gt 0.6)",
               "let failed = v(calfail)[last] gt 0.6",
               "let low = v(callow)[last] gt 0.6",
               "let done = v(caldone)[last] gt 0.6",
               'echo "cal_code = $&code"', 'echo "cal_fail = $&failed"', 'echo "cal_low = $&low"',
               'echo "cal_done = $&done"', "rusage tranpoints"]
    text = env.simulate("calibrate", "Tidra amplitude calibration on transistors", "loop_cal.sp", parameters, control)
    found = spice.figures(text)
    if found.get("cal_done") != 1:
        raise spice.SimulationError("calibration did not finish within its run")
    return int(found["cal_code"]), found


# LOOP RUNS

def loop_parameters(bias_code, loop_enable):
    parameters = {"t_release": T_RELEASE, "loop_enable": loop_enable}
    parameters.update(code_bits("coarse", PRESET_COARSE, 5))
    parameters.update(code_bits("fine", PRESET_FINE, 7))
    parameters.update(code_bits("bias", bias_code, 4))
    return parameters


def reference_source(rises, last_period, vdd):
    """PWL reference with 100 ps edges and half-period high time, one rising edge at each time given."""
    points = []
    for index, rise in enumerate(rises):
        period = rises[index + 1] - rise if index + 1 < len(rises) else last_period
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + REF_EDGE, 0.0)]
    body = " ".join(f"{when:.6e} {level:.4f}" for when, level in points)
    return [f"Vref REFSRC 0 PWL(0 0 {body})"]


SAVED = "v(xt.refb) v(xt.div) v(xt.cp) v(xt.cn) v(locked) v(divrst) i(vvdd)"
NOMINAL_PERIOD = DIVIDE / 4.8e9
FIRST_RISE = 2e-9


def pre_run(env, bias_code):
    """Loop open at the preset codes: where the divider is released and where its edges fall."""
    rises = FIRST_RISE + NOMINAL_PERIOD * np.arange(int((T_RELEASE + PRE_RUN_AFTER_RELEASE) / NOMINAL_PERIOD) + 2)
    stop = rises[-1]
    control = [f"save {SAVED}", f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata pre_run.txt {SAVED}"]
    env.simulate("pre_run", "Tidra whole loop, open, at the preset codes", "loop_full.sp",
                 loop_parameters(bias_code, 0), control, reference_source(rises, NOMINAL_PERIOD, env.vdd))
    wave = spice.read_wrdata(env.folder / "pre_run.txt")
    t = wave["time"]
    released = measure.edge_times(t, wave["v(divrst)"], 0.5 * env.vdd, rising=False)
    if released.size != 1:
        raise spice.SimulationError(f"the divider reset fell {released.size} times in the pre-run")
    div_edges = measure.edge_times(t, wave["v(xt.div)"], CLOCK_THRESHOLD)
    div_edges = div_edges[div_edges > released[0]]
    if div_edges.size < 2:
        raise spice.SimulationError("the divider gave fewer than two edges after release in the pre-run")
    buffered = measure.edge_times(t, wave["v(xt.refb)"], CLOCK_THRESHOLD)
    buffer_delay = float(np.median(buffered[:3] - rises[:3]))
    cp_edges = measure.edge_times(t, wave["v(xt.cp)"] - wave["v(xt.cn)"], 0.0)
    f_dco = measure.frequency(cp_edges[cp_edges > div_edges[0]])
    release_rise = rises[rises <= released[0]][-1]
    return f_dco, release_rise, div_edges, buffer_delay


def reference_edges(release_rise, div_edges, buffer_delay, ref_period, cycles):
    """Nominal edges up to the divider's release, then edges that lead the divider by the preset phase error."""
    rises = list(FIRST_RISE + NOMINAL_PERIOD * np.arange(int(round((release_rise - FIRST_RISE) / NOMINAL_PERIOD)) + 1))
    earliest = release_rise + NOMINAL_PERIOD / 2 + 0.5e-9
    first = next(edge for edge in div_edges if edge - PHASE_ERROR_LSB * TDC_LSB_S - buffer_delay > earliest)
    start = first - PHASE_ERROR_LSB * TDC_LSB_S - buffer_delay
    rises += list(start + ref_period * np.arange(cycles))
    return np.array(rises)


def settle(env, bias_code, rises, ref_period):
    stop = rises[-1]
    hold = (LOCK_HOLD_CYCLES + 2) * ref_period
    control = [f"save {SAVED}",
               "stop when v(locked) > 0.6",
               f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
               "let now = time[length(time) - 1]",
               f"if now lt {stop - ref_period:.6e}",
               f"  let hold_end = now + {hold:.6e}",
               "  delete all",
               "  stop when time > $&hold_end",
               "  resume",
               "end",
               "set wr_singlescale", "set wr_vecnames", f"wrdata settle.txt {SAVED}"]
    env.simulate("settle", "Tidra whole loop on transistors, settling from preset codes", "loop_full.sp",
                 loop_parameters(bias_code, 1), control, reference_source(rises, ref_period, env.vdd))
    return spice.read_wrdata(env.folder / "settle.txt")


def analyse(env, wave, ref_period, first_placed):
    """Phase errors from the first reference edge placed against the divider, lock and power."""
    t = wave["time"]
    ref_edges = measure.edge_times(t, wave["v(xt.refb)"], CLOCK_THRESHOLD)
    div_edges = measure.edge_times(t, wave["v(xt.div)"], CLOCK_THRESHOLD)
    edge_times, errors = measure.phase_errors(ref_edges[ref_edges >= first_placed], div_edges)
    held = measure.held_cycles(ref_edges, t, wave["v(locked)"], 0.5 * env.vdd)
    is_locked = int(held >= LOCK_HOLD_CYCLES)
    end = ref_edges[-1]
    start = end - 16 * ref_period
    power = measure.mean_power(t, wave["i(vvdd)"], env.vdd, start, end)
    return edge_times, errors, held, is_locked, power


def write_trajectory(folder, edge_times, errors, rows):
    codes = {round(float(row["time_ns"]), 1): row for row in rows}
    with open(Path(folder) / "settle.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "time_ns", "phase_error_ps", "fine", "coarse", "locked"])
        times_ns = np.array(sorted(codes))
        for cycle, (edge, error) in enumerate(zip(edge_times, errors)):
            row = codes[times_ns[np.argmin(np.abs(times_ns - edge * 1e9))]] if times_ns.size else {}
            out.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", row.get("fine", ""),
                          row.get("coarse", ""), row.get("locked", "")])


def loop_full(behavioural):
    env = Environment(behavioural)
    wall = time.time()

    bias_code, cal = calibrate(env, DIVIDE / 4.8e9)
    print(f"cal_code = {bias_code}")
    print(f"cal_fail = {int(cal['cal_fail'])}")

    f_dco, release_rise, div_edges, buffer_delay = pre_run(env, bias_code)
    f_ref = (f_dco + FREQ_ERROR_LSB * FINE_LSB_HZ) / DIVIDE
    print(f"preset_f_dco_ghz = {f_dco / 1e9:.6f}")
    print(f"f_ref_mhz = {f_ref / 1e6:.4f}")
    if not REF_RANGE_HZ[0] <= f_ref <= REF_RANGE_HZ[1]:
        raise spice.SimulationError(f"preset codes give a reference of {f_ref / 1e6:.2f} MHz, outside the range")
    ref_period = 1.0 / f_ref
    rises = reference_edges(release_rise, div_edges, buffer_delay, ref_period, MAX_LOOP_CYCLES)

    wave = settle(env, bias_code, rises, ref_period)
    first_placed = rises[rises > release_rise][0]
    edge_times, errors, held, is_locked, power = analyse(env, wave, ref_period, first_placed)
    write_trajectory(env.folder, edge_times, errors, trace(env.folder))

    steps = wave["time"].size
    print(f"phase_error_start_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_end_ps = {errors[-1] * 1e12:.2f}")
    print(f"lock_held_cycles = {held}")
    print(f"settle_cycles = {edge_times.size}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"settle_steps = {steps}")
    print(f"ms_per_step = {env.cpu['settle'] / steps * 1e3:.3f}")
    for name, cpu in env.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"locked = {is_locked}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidra.loop")
    parser.add_argument("mode", choices=["loop_full"])
    parser.add_argument("--behavioural", default="", help="levels taken from benches/behavioural, e.g. dco,divider")
    arguments = parser.parse_args(argv)
    behavioural = [level for level in arguments.behavioural.split(",") if level]
    unknown = set(behavioural) - {"dco", "divider"}
    if unknown:
        parser.error(f"no behavioural model for {sorted(unknown)}")
    try:
        loop_full(behavioural)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
