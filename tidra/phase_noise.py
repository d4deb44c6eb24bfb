import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tidra import spice
from tidra.measure import MeasureError, edge_times


BOLTZMANN = 1.380649e-23


# ISF FROM CHARGE KICKS

def rising_zero_crossings(time, differential):
    """Rising zero crossings of a differential waveform, linearly interpolated."""
    crossings = edge_times(time, differential, 0.0, rising=True)
    if crossings.size < 8:
        raise MeasureError(f"only {crossings.size} rising zero crossings")
    return crossings


def phase_jump(crossings, kick_time, before=4, skip=3, after=4):
    """Phase step (rad) that a kick at kick_time leaves, and the kick's phase (rad) in the cycle.

    Lines are fitted to the crossings before the kick and to those after it,
    once skip crossings have let the amplitude recover, with the period of the
    crossings before. A later waveform is a phase lag, so a kick that moves the
    crossings earlier gives a positive step. Phase 0 is a rising crossing.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossing times must be finite and increasing")
    first_after = int(np.searchsorted(crossings, kick_time))
    if first_after < before or first_after + skip + after > crossings.size:
        raise MeasureError(f"kick at {kick_time:.4e} s has too few crossings around it")
    early = crossings[first_after - before:first_after]
    index_early = np.arange(first_after - before, first_after)
    period, offset = np.polyfit(index_early, early, 1)
    late_index = np.arange(first_after + skip, first_after + skip + after)
    late = crossings[late_index]
    shift = np.mean(late - (offset + period * late_index))
    phase = 2 * math.pi * ((kick_time - crossings[first_after - 1]) / period % 1.0)
    return -2 * math.pi * shift / period, phase


def kick_times(start, period, count, spacing_cycles):
    """Kick times that walk through the cycle by 1/count of a period per kick."""
    return start + period * (spacing_cycles + 1.0 / count) * np.arange(count)


def fit_isf(phases, values, harmonics=4):
    """Fourier coefficients (dc, cos 1..n, sin 1..n) of samples of a periodic function."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("phases and values must be 1-D and of equal length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("ISF samples hold a NaN or infinity")
    if phases.size < 2 * harmonics + 3:
        raise MeasureError(f"{phases.size} samples are too few for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * order - 1] * np.cos(order * phases)
        result += coefficients[2 * order] * np.sin(order * phases)
    return result


def isf_rms(coefficients):
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2)))


# PHASE NOISE

def white_phase_noise_dbc(weighted_psd, offset_hz):
    """Single-sideband phase noise from the cycle mean of the ISF-weighted noise PSD.

    weighted_psd is the single-sided PSD of sum(h_k i_k), (rad/s)^2/Hz, with
    h_k in rad/C and i_k the noise current into node k, averaged over the cycle.
    The phase PSD is that over (2 pi f)^2, and L(f) is half of it.
    """
    weighted_psd = float(weighted_psd)
    if not math.isfinite(weighted_psd) or weighted_psd <= 0:
        raise MeasureError(f"weighted noise PSD {weighted_psd} is not a positive number")
    if offset_hz <= 0:
        raise MeasureError("offset must be positive")
    return 10 * math.log10(weighted_psd / (2 * (2 * math.pi * offset_hz) ** 2))


def pushing_phase_noise_dbc(hz_per_volt, volt_psd, offset_hz):
    """Phase noise that a control voltage with PSD volt_psd (V^2/Hz) gives through the pushing."""
    for name, value in (("pushing", hz_per_volt), ("voltage PSD", volt_psd)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if volt_psd <= 0 or offset_hz <= 0:
        raise MeasureError("voltage PSD and offset must be positive")
    return 10 * math.log10(hz_per_volt ** 2 * volt_psd / (2 * offset_hz ** 2))


def add_dbc(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def pushing_pair(nominal, vb_pushed, rail_pushed):
    """Pushing on VB and on the rail, Hz/V, from a nominal run and one run that pushes each.

    Each run is (frequency Hz, VB V, rail V). Each push moves the other node a
    little as well, so the two pushings are solved together from the two steps.
    """
    try:
        runs = np.array([nominal, vb_pushed, rail_pushed], dtype=float)
    except ValueError:
        raise MeasureError("each pushing run must give a frequency, VB and rail") from None
    if runs.shape != (3, 3) or not np.all(np.isfinite(runs)):
        raise MeasureError("the pushing runs must each give a finite frequency, VB and rail")
    steps = runs[1:] - runs[0]
    volts = steps[:, 1:]
    if abs(volts[0, 0]) < 1e-5 or abs(volts[1, 1]) < 1e-5:
        raise MeasureError("a pushing run did not move its own node")
    if abs(np.linalg.det(volts)) < 0.5 * abs(volts[0, 0] * volts[1, 1]):
        raise MeasureError("the pushing runs do not separate VB from the rail")
    vb, rail = np.linalg.solve(volts, steps[:, 0])
    return float(vb), float(rail)


def source_parts(weighted_psd, pushing, densities, offset_hz):
    """Phase noise of each source and their sum, dBc/Hz.

    The core part comes from the ISF-weighted noise of the held nodes. VB and the
    rail each give their output noise (V^2/Hz) through their own pushing.
    """
    missing = [name for name in ("vb", "rail") if name not in pushing or name not in densities]
    if missing:
        raise MeasureError(f"no pushing or noise for {missing}")
    parts = {"core": white_phase_noise_dbc(weighted_psd, offset_hz)}
    for name in ("vb", "rail"):
        parts[name] = pushing_phase_noise_dbc(pushing[name], densities[name], offset_hz)
    parts["total"] = add_dbc(*parts.values())
    return parts


# DCO_PN BENCH
# The estimate adds three parts. The core part weights the noise currents that
# ngspice's .noise finds into the held collector and emitter nodes, at bias
# points taken along one cycle, by the ISF from charge kicks. The VB part takes
# the bias DAC's output noise through the pushing measured on VB, and the rail
# part the LDO's output noise through the pushing measured on its rail. The
# core deck holds VB and the rail at their measured levels, so their noise is
# counted once, in their own parts. ngspice has no periodic noise analysis and
# its devices are silent in transient, so the figure is an estimate.

BAND_NEAR_4G8 = {"typ": 14, "slow": 4, "fast": 26}     # coarse units on, from dco_tune on the extracted DCO
FINE_UNITS = 64
FULL_SCALE = 15
START_CODE = {"typ": 6, "slow": 10, "fast": 4}   # codes frozen in the last runs
OFFSET_HZ = 1e6
IREF = 50e-6
PUSH_SHARE = 0.02              # reference current step for the VB pushing run
RAIL_PULL = 0.4e-6             # drawn from VREF, about 30 mV off the rail through R3 and the divider
TRIP_STEP = 5e-12
TRIP_STOP = 200e-9             # logic dwell of 32 reference cycles less its synchroniser
TRIP_READ = 2e-9
SETTLE = 12e-9
KICK_STEP = 2e-12
KICK_CHARGE = 10e-15           # about 2 % of the collector's peak charge
KICK_WIDTH = 6e-12
KICKS_PER_NODE = 12
KICK_SPACING_CYCLES = 8
KICK_NODES = ("cp", "ep")
HELD_NODES = ("cp", "cn", "ep", "en")
NOISE_PHASES = 16
HARMONICS = 4
WEIGHT_SCALE = 1e-9            # weights in Grad/C keep the weighting source near 1 V

BANK_LINES = [f"con{bit}" for bit in range(5)] + [f"ton{bit}" for bit in range(7)] + \
             [f"bon{bit}" for bit in range(4)]
DAC_LINES = [f"code{bit}" for bit in range(4)]
DCO_LINE = ("Xdco vdco 0 cp cn ep en vb con4 con3 con2 con1 con0 ton6 ton5 ton4 ton3 ton2 ton1 ton0 "
            "bon3 bon2 bon1 bon0 dco")
RAIL_LINES = ["Xbias vdd 0 vdd vref ib0 ib1 ib2 ib3 ib4 bias", "Xldo vdd 0 vref vdd vdco ldo"]


class Bench:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"run through signoff (signoff sim signoff/tidra.toml dco_pn): {missing} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        if self.corner not in BAND_NEAR_4G8 or self.corner not in START_CODE:
            raise SystemExit(f"no band or starting code is known for corner {self.corner}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = self.netlist.read_text()
        self.cpu = 0.0
        self.trip_reads = {}

    def run(self, name, body, control, options=()):
        lines = [f"dco_pn: {name}", *map(spice.include, (self.header, self.netlist, spice.STDCELLS, spice.ROOT / "spice/dco.sp")),
                 *options, *body,
                 ".control", *control, ".endc", ".end"]
        text, cpu = spice.run("\n".join(lines) + "\n", self.folder, name)
        self.cpu += cpu
        return text

    def dac_line(self):
        match = re.search(r"^\.subckt\s+bias_dac\b(.*(?:\n\+.*)*)", self.netlist_text, re.I | re.M)
        if match is None:
            raise spice.SimulationError("bias_dac is not in the netlist")
        ports = [word for word in match[1].replace("\n+", " ").split() if "=" not in word]
        nodes = ["vdd", "0", "ib", "code3", "code2", "code1", "code0", "vb"]
        if len(ports) == 9:
            nodes.append("hold")
        elif len(ports) != 8:
            raise spice.SimulationError(f"bias_dac has {len(ports)} ports, expected 8 or 9")
        return f"Xdac {' '.join(nodes)} bias_dac"

    def body(self, band, fine, code, hold, iref=IREF, rail_pull=0.0, kicks=(), held=False):
        therm = (1 << (fine >> 4)) - 1
        high = {f"con{bit}": (band >> bit) & 1 for bit in range(5)}
        high.update({f"ton{bit}": (therm >> bit) & 1 for bit in range(7)})
        high.update({f"bon{bit}": (fine >> bit) & 1 for bit in range(4)})
        high.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
        lines = ["Vdd vdd 0 {vdd}", "Vin_high in_high 0 0", "Vin_low in_low 0 {vdd}",
                 f"Vin_hold hold_in 0 {0 if hold else '{vdd}'}",
                 "Xinv_high drv_high in_high vdd 0 sg13g2_inv_1", "Xinv_low drv_low in_low vdd 0 sg13g2_inv_1",
                 "Xinv_hold hold hold_in vdd 0 sg13g2_inv_1"]
        lines += [f"R{line} {'drv_high' if level else 'drv_low'} {line} 10" for line, level in high.items()]
        if not held:
            lines += [f"Iref 0 ib {iref:.6e}", self.dac_line(), *RAIL_LINES]
        if rail_pull:
            lines += [f"Ipull vref 0 {rail_pull:.6e}"]
        lines += [DCO_LINE, "Ibd 0 ibdiv 50u", "Xdiv vdd 0 cp cn dop don rst ibdiv cml_div2",
                  "Ibb 0 ibbuf 50u", "Xbuf vdd 0 cp cn outp outn ibbuf cml_buffer",
                  "Coutp outp 0 150f", "Coutn outn 0 150f",
                  "Cwp cp 0 8f  $ wire estimate, tank to divider and buffer", "Cwn cn 0 8f",
                  "Xpeak vdd 0 ep en peak peakref peak_detector",
                  "Vrst_in rst_in 0 0", "Xrst rst rst_in vdd 0 sg13g2_inv_1"]
        if not held:
            lines += ["Istart cp cn pulse(0 2m 50p 20p 20p 80p 1)"]
        for node in KICK_NODES:
            times = [when for target, when in kicks if target == node]
            if times:
                peak = 2 * KICK_CHARGE / KICK_WIDTH
                points = ["0 0"]
                for when in times:
                    points += [f"{when:.6e} 0", f"{when + KICK_WIDTH / 2:.6e} {peak:.6e}",
                               f"{when + KICK_WIDTH:.6e} 0"]
                lines += [f"Ik{node} 0 {node} pwl({' '.join(points)})"]
        return lines


# CALIBRATED CODE
# The code is the one the logic freezes, the lowest whose comparator output is
# high after the code has been held. Each trip read runs the DCO, DAC, detector
# and comparator at one code from the DC solution for 200 ns, about the logic's
# dwell, and reads the comparator at the end as the synchroniser would. The
# walk starts at the code last frozen at the corner, and a wrong start costs
# one more read for each code it is off.

def trip_read(bench, band, fine, code):
    """Swing, detector output over VREF and comparator output at the end of a held code."""
    name = f"trip_{code}"
    read_from = TRIP_STOP - TRIP_READ
    body = bench.body(band, fine, code, hold=False)
    body += ["Xcmp vdd 0 peak peakref cmp comparator",
             "Cwpk peak 0 5f  $ wire estimate, detector to comparator", "Cwrf peakref 0 5f"]
    control = ["save cp cn peak peakref cmp",
               f"tran 2p {TRIP_STOP:.4e} 0 {TRIP_STEP:.3e}",
               "let vd = abs(v(cp) - v(cn))", "let over = v(peak) - v(peakref)",
               f"meas tran swing max vd from={read_from:.4e}",
               f"meas tran over_vref avg over from={read_from:.4e} to={TRIP_STOP:.4e}",
               f"meas tran cmp_out avg v(cmp) from={TRIP_STOP - 0.1e-9:.4e} to={TRIP_STOP:.4e}",
               'echo "swing_v = $&swing"', 'echo "over_v = $&over_vref"', 'echo "cmp_v = $&cmp_out"']
    text = bench.run(name, body, control)
    read = {key: _figure(text, key, name) for key in ("swing_v", "over_v", "cmp_v")}
    read["tripped"] = comparator_high(read["cmp_v"], bench.vdd)
    return read


def comparator_high(level, vdd):
    """The comparator output as the synchroniser's first flip-flop takes it."""
    if not (math.isfinite(level) and math.isfinite(vdd)) or vdd <= 0:
        raise MeasureError(f"comparator output {level} V at VDD {vdd} V cannot be read")
    return level > vdd / 2


def lowest_tripping_code(tripped, start):
    """Lowest code from 0 to FULL_SCALE at which tripped(code) holds, walking from start.

    FULL_SCALE is returned when no code trips, as the logic's fallback does.
    The trip is taken as monotonic in the code, as the logic's ramp assumes.
    """
    if not 0 <= start <= FULL_SCALE:
        raise MeasureError(f"starting code {start} is outside 0 to {FULL_SCALE}")
    code = start
    if tripped(code):
        while code > 0 and tripped(code - 1):
            code -= 1
        return code
    while code < FULL_SCALE:
        code += 1
        if tripped(code):
            return code
    return FULL_SCALE


def trip_amplitude(first, second):
    """Swing at which the detector output reaches VREF, on the line through two trip reads."""
    points = sorted((read["swing_v"], read["over_v"]) for read in (first, second))
    (swing_low, over_low), (swing_high, over_high) = points
    if not all(math.isfinite(value) for value in (swing_low, over_low, swing_high, over_high)):
        raise MeasureError("a trip read holds a NaN or infinity")
    if swing_high - swing_low < 1e-3 or over_high <= over_low:
        raise MeasureError("the two trip reads do not give a rising detector output")
    return swing_low - over_low * (swing_high - swing_low) / (over_high - over_low)


def trip_figures(reads, code):
    """Figures of the trip reads around the chosen code."""
    if code not in reads:
        raise MeasureError(f"code {code} has no trip read")
    figures = {"cal_swing_v": reads[code]["swing_v"], "cal_over_vref_mv": reads[code]["over_v"] * 1e3,
               "trip_reads": len(reads)}
    if code - 1 in reads:
        figures["below_over_vref_mv"] = reads[code - 1]["over_v"] * 1e3
        figures["detector_trip_v"] = trip_amplitude(reads[code], reads[code - 1])
    return figures


def calibrated_code(bench, band, fine):
    """Code that the logic freezes, with the trip reads made on the way kept in bench.trip_reads."""
    bench.trip_reads = {}

    def tripped(code):
        if code not in bench.trip_reads:
            bench.trip_reads[code] = trip_read(bench, band, fine, code)
        return bench.trip_reads[code]["tripped"]

    return lowest_tripping_code(tripped, START_CODE[bench.corner])


# KICKED RUN, PUSHING RUN

def kicked_run(bench, band, fine, code, period_guess):
    count = KICKS_PER_NODE * len(KICK_NODES)
    times = kick_times(SETTLE, period_guess, count, KICK_SPACING_CYCLES)
    kicks = [(KICK_NODES[index % len(KICK_NODES)], float(when)) for index, when in enumerate(times)]
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period_guess
    name = f"kicks_{code}"
    control = ["set wr_singlescale", "set wr_vecnames", "save cp cn ep en vb vdco",
               f"tran 1p {stop:.4e} 0 {KICK_STEP:.3e}", f"wrdata {name}.txt v(cp) v(cn) v(ep) v(en) v(vb) v(vdco)"]
    bench.run(name, bench.body(band, fine, code, hold=True, kicks=kicks), control)
    return _wave(bench, name), kicks


def pushed_run(bench, band, fine, code, node):
    name = f"push_{node}_{code}"
    push = {"vb": {"iref": IREF * (1 + PUSH_SHARE)}, "rail": {"rail_pull": RAIL_PULL}}[node]
    control = ["set wr_singlescale", "set wr_vecnames", "save cp cn vb vdco",
               f"tran 1p {SETTLE:.4e} 0 {KICK_STEP:.3e}", f"wrdata {name}.txt v(cp) v(cn) v(vb) v(vdco)"]
    bench.run(name, bench.body(band, fine, code, hold=True, **push), control)
    return _wave(bench, name)


def window_levels(wave, start, stop):
    """Frequency, mean VB and mean rail over a window of a run."""
    missing = [name for name in ("time", "v(cp)", "v(cn)", "v(vb)", "v(vdco)") if name not in wave]
    if missing:
        raise MeasureError(f"the run has no {missing}")
    crossings = rising_zero_crossings(wave["time"], wave["v(cp)"] - wave["v(cn)"])
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 4:
        raise MeasureError("too few crossings in the pushing window")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    span = (wave["time"] >= start) & (wave["time"] <= stop)
    return 1 / period, float(np.mean(wave["v(vb)"][span])), float(np.mean(wave["v(vdco)"][span]))


def isf_from_kicks(wave, kicks):
    """ISF fits, rad/C, of each kicked node, and the crossings of the run."""
    missing = [name for name in ("time", "v(cp)", "v(cn)") if name not in wave]
    if missing:
        raise MeasureError(f"the kicked run has no {missing}")
    crossings = rising_zero_crossings(wave["time"], wave["v(cp)"] - wave["v(cn)"])
    fits = {}
    for node in KICK_NODES:
        phases, values = [], []
        for target, when in kicks:
            if target == node:
                jump, phase = phase_jump(crossings, when)
                phases.append(phase)
                values.append(jump / KICK_CHARGE)
        fits[node] = fit_isf(phases, values, HARMONICS)
    return fits, crossings


def node_isf(fits, node, phases):
    """ISF of a held node; the N side is the P side half a cycle later."""
    phases = np.asarray(phases, dtype=float)
    if node in fits:
        return isf_value(fits[node], phases)
    return isf_value(fits[node[0] + "p"], phases + math.pi)


# NOISE AT THE CYCLE'S BIAS POINTS

def bias_points(wave, crossings, before):
    """Held node voltages at NOISE_PHASES phases of the last whole cycle before a time."""
    earlier = crossings[crossings < before]
    if earlier.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, period = earlier[-2], earlier[-1] - earlier[-2]
    phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    times = start + period * phases / (2 * math.pi)
    points = {node: np.interp(times, wave["time"], wave[f"v({node})"]) for node in HELD_NODES}
    return phases, points, period


def noise_weighted(bench, band, fine, code, fits, phases, points, vb, rail, f0):
    """Cycle means of the ISF-weighted noise, (rad/s)^2/Hz: the part near f0 and the part at the offset."""
    body = bench.body(band, fine, code, hold=True, held=True)
    body += [f"Vb_held vb 0 {vb:.6f}", f"Vrail_held vdco 0 {rail:.6f}"]
    body += [f"Vh{node} {node} 0 0" for node in HELD_NODES]
    body += [f"Vwh{node} wh{node} 0 0" for node in HELD_NODES] + [f"Vwl{node} wl{node} 0 0" for node in HELD_NODES]
    high_sum = " + ".join(f"v(wh{node})*i(vh{node})" for node in HELD_NODES)
    low_sum = " + ".join(f"v(wl{node})*i(vh{node})" for node in HELD_NODES)
    body += [f"Bhigh whigh 0 v = {high_sum}", f"Blow wlow 0 v = {low_sum}", "Vnoise_in noise_in 0 dc 0 ac 1"]
    control = []
    for index, phase in enumerate(phases):
        for node in HELD_NODES:
            weight = node_isf(fits, node, [phase])[0]
            dc = node_isf(fits, node, np.linspace(0, 2 * math.pi, 64, endpoint=False)).mean()
            control += [f"alter vh{node} dc = {points[node][index]:.6f}",
                        f"alter vwh{node} dc = {(weight - dc) * WEIGHT_SCALE:.6e}",
                        f"alter vwl{node} dc = {dc * WEIGHT_SCALE:.6e}"]
        control += [f"noise v(whigh) vnoise_in lin 2 {f0:.6e} {1.001 * f0:.6e}", "setplot previous",
                    f"let high_{index} = onoise_spectrum[0]", f'echo "high_{index} = $&high_{index}"',
                    f"noise v(wlow) vnoise_in lin 2 {OFFSET_HZ:.6e} {1.001 * OFFSET_HZ:.6e}", "setplot previous",
                    f"let low_{index} = onoise_spectrum[0]", f'echo "low_{index} = $&low_{index}"',
                    "destroy all"]
    # A noise run needs two frequency points or ngspice writes no integrated plot,
    # and "setplot previous" then lands on the wrong one.
    text = bench.run(f"noise_{code}", body, control, options=[".option sparse"])
    high = [_figure(text, f"high_{index}", "noise") for index in range(len(phases))]
    low = [_figure(text, f"low_{index}", "noise") for index in range(len(phases))]
    scale = 1 / WEIGHT_SCALE ** 2
    return scale * float(np.mean(np.square(high))), scale * float(np.mean(np.square(low)))


def source_noise(bench, band, fine, code):
    """Output noise PSD, V^2/Hz, at the offset of the bias DAC on VB and of the LDO on the rail.

    HOLD is high and the DCO at rest is the load of both.
    """
    body = bench.body(band, fine, code, hold=True) + ["Vnoise_in noise_in 0 dc 0 ac 1"]
    control = []
    for name, node in (("vb", "vb"), ("rail", "vdco")):
        control += [f"noise v({node}) vnoise_in lin 2 {OFFSET_HZ:.6e} {1.001 * OFFSET_HZ:.6e}", "setplot previous",
                    f"let {name}_density = onoise_spectrum[0]", f'echo "{name}_density = $&{name}_density"',
                    "destroy all"]
    text = bench.run(f"source_noise_{code}", body, control, options=[".option sparse"])
    return {name: _figure(text, f"{name}_density", "source_noise") ** 2 for name in ("vb", "rail")}


def estimate(bench, band, fine, code):
    """Phase noise at the offset and its parts for one bias code."""
    # The VB pushing run comes first and gives the period that places the kicks.
    # Its frequency is off by well under 0.1 %, and each kick's phase is measured.
    window = (SETTLE - 4e-9, SETTLE - 0.2e-9)
    vb_pushed = window_levels(pushed_run(bench, band, fine, code, "vb"), *window)
    rail_pushed = window_levels(pushed_run(bench, band, fine, code, "rail"), *window)
    wave, kicks = kicked_run(bench, band, fine, code, 1 / vb_pushed[0])
    fits, crossings = isf_from_kicks(wave, kicks)
    phases, points, period = bias_points(wave, crossings, kicks[0][1])
    nominal = window_levels(wave, *window)
    f_nominal, vb_nominal, rail_nominal = nominal
    vb_pushing, rail_pushing = pushing_pair(nominal, vb_pushed, rail_pushed)
    high, low = noise_weighted(bench, band, fine, code, fits, phases, points, vb_nominal, rail_nominal,
                               1 / period)
    densities = source_noise(bench, band, fine, code)
    parts = source_parts(high + low, {"vb": vb_pushing, "rail": rail_pushing}, densities, OFFSET_HZ)
    return {"pn_dbc": parts["total"], "core_dbc": parts["core"], "vb_dbc": parts["vb"],
            "rail_dbc": parts["rail"], "f_ghz": f_nominal / 1e9,
            "pushing_mhz_per_v": vb_pushing / 1e6, "vb_noise_nv": math.sqrt(densities["vb"]) * 1e9,
            "rail_pushing_mhz_per_v": rail_pushing / 1e6, "rail_noise_nv": math.sqrt(densities["rail"]) * 1e9,
            "isf_rms_cp_rad_per_pc": isf_rms(fits["cp"]) * 1e-12,
            "isf_rms_ep_rad_per_pc": isf_rms(fits["ep"]) * 1e-12,
            "isf_dc_cp_rad_per_pc": fits["cp"][0] * 1e-12, "vb_v": vb_nominal, "rail_v": rail_nominal,
            "rail_step_mv": (rail_pushed[2] - rail_nominal) * 1e3}


def _figure(text, name, deck):
    found = spice.figures(text)
    if name not in found or not math.isfinite(found[name]):
        raise spice.SimulationError(f"{deck}: no value for {name}")
    return found[name]


def _wave(bench, name):
    return spice.read_wrdata(bench.folder / f"{name}.txt")


def main():
    if sys.argv[1:] != ["dco_pn"]:
        raise SystemExit("usage: python3 -m tidra.phase_noise dco_pn")
    bench = Bench()
    band = BAND_NEAR_4G8[bench.corner]
    try:
        code = calibrated_code(bench, band, FINE_UNITS)
        trip = trip_figures(bench.trip_reads, code)
        results = {"": estimate(bench, band, FINE_UNITS, code)}
        if bench.corner == "fast":
            results["fullscale_"] = estimate(bench, band, FINE_UNITS, FULL_SCALE)
    except (spice.SimulationError, MeasureError) as error:
        print(f"dco_pn failed: {error}", file=sys.stderr)
        raise SystemExit(1)
    print(f"bias_code = {code}")
    for name, value in trip.items():
        print(f"{name} = {value:.6g}")
    for prefix, values in results.items():
        for name, value in values.items():
            figure = f"{prefix}{name}"
            if name == "pn_dbc":
                figure = "pn_fullscale_dbc" if prefix else "pn_1mhz_dbc"
            print(f"{figure} = {value:.6g}")
    if "fullscale_" in results:
        print(f"pn_cal_penalty_db = {results['']['pn_dbc'] - results['fullscale_']['pn_dbc']:.4f}")
    print(f"cpu_minutes = {bench.cpu / 60:.3f}")


if __name__ == "__main__":
    main()
