import math
import os
import re
from pathlib import Path

import numpy as np

from tidra import measure as measurement, model, phase_noise, spice

LEVELS = ("dco", "divider", "tdc")
SUPPLY_POINTS_HZ = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7)
CLOCK_RAIL = 0.9
DCO_RAIL = 0.9
PARTS = ("dco", "banks", "bias", "rails", "noise", "paths", "tdc", "power_up", "phase_noise")


class Environment:
    """Paths and supply of one corner, and a runner that keeps each deck's CPU time."""

    def __init__(self, header=None, netlist=None, folder=None, vdd=None, corner=None):
        values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                  "SIGNOFF_VDD": vdd, "SIGNOFF_CORNER": corner}
        for name in values:
            if values[name] is None:
                values[name] = os.environ.get(name)
        missing = [name for name, value in values.items() if not value]
        if missing:
            raise SystemExit(f"run through signoff (signoff sim signoff/tidra.toml model): {missing} not set")
        self.header = Path(values["SIGNOFF_HEADER"])
        self.netlist = Path(values["SIGNOFF_NETLIST"])
        self.folder = Path(values["SIGNOFF_DIR"])
        self.vdd = float(values["SIGNOFF_VDD"])
        self.corner = str(values["SIGNOFF_CORNER"])
        for path in (self.header, self.netlist):
            if not path.exists():
                raise spice.SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def deck(self, title, body, control, options=()):
        lines = [title, *map(spice.include, (self.header, self.netlist, spice.STDCELLS))]
        lines += [spice.include(f"{spice.ROOT / 'spice' / level}.sp") for level in LEVELS]
        lines += list(options)
        lines += list(body)
        lines += [".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, title, body, control, options=()):
        text, cpu = spice.run(self.deck(title, body, control, options), self.folder, name)
        self.cpu[name] = cpu
        return text


def subckt_ports(netlist_text, name):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*(?:\n\+.*)*)", netlist_text, re.I | re.M)
    if match is None:
        raise spice.SimulationError(f"subcircuit {name} is not in the netlist")
    words = match[1].replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def echo_figures(names):
    return [f'echo "{name} = $&{name}"' for name in names]


def need(found, names, deck):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise spice.SimulationError(f"{deck}: no value for {missing}")
    return [found[name] for name in names]


def nodesets(text):
    """.nodeset lines for every node of the first initial transient solution in an ngspice log."""
    lines = text.splitlines()
    try:
        first = lines.index("Initial Transient Solution")
        header = next(index for index in range(first, len(lines)) if lines[index].split() == ["Node", "Voltage"])
    except (ValueError, StopIteration):
        raise spice.SimulationError("the log holds no initial transient solution") from None
    found = []
    for row in lines[header + 2:]:
        words = row.split()
        if len(words) != 2:
            break
        name, value = words
        try:
            volts = float(value)
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise spice.SimulationError(f"the operating point of {name} reads {value!r}")
        if "#" not in name:
            found.append(f".nodeset v({name})={volts:.9g}")
    if not found:
        raise spice.SimulationError("the initial transient solution lists no node")
    return found


# CODE LINES
# Static bank and DAC lines share two kit inverters through resistors, which are
# altered between windows. A high bank line connects its capacitor, so a code
# bit of 1 pulls its line low.

BANK_LINES = [f"con{bit}" for bit in range(5)] + [f"ton{bit}" for bit in range(7)] + [f"bon{bit}" for bit in range(4)]
DAC_LINES = [f"code{bit}" for bit in range(4)]


def line_levels(coarse, fine, dac):
    for name, value, top in (("coarse", coarse, 31), ("fine", fine, 127), ("bias", dac, 15)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"{name} code {value!r} is outside 0 to {top}")
    therm = (1 << (fine >> 4)) - 1
    levels = {}
    for bit in range(5):
        levels[f"con{bit}"] = not (coarse >> bit) & 1
    for bit in range(7):
        levels[f"ton{bit}"] = not (therm >> bit) & 1
    for bit in range(4):
        levels[f"bon{bit}"] = not (fine >> bit) & 1
    for bit in range(4):
        levels[f"code{bit}"] = bool((dac >> bit) & 1)
    return levels


def bank_codes(coarse_units, fine_units):
    """Bank codes of line_levels for a count of connected coarse and fine units, as dco_pn gives them."""
    if not 0 <= coarse_units <= 31 or not 0 <= fine_units <= 127:
        raise ValueError(f"no bank holds {coarse_units} coarse and {fine_units} fine units")
    return 31 - coarse_units, 127 - fine_units


def line_drivers(lines):
    body = ["Vin_high in_high 0 0", "Vin_low in_low 0 {vdd}",
            "Xinv_high drv_high in_high vdd 0 sg13g2_inv_1", "Xinv_low drv_low in_low vdd 0 sg13g2_inv_1"]
    for line in lines:
        body += [f"Rh{line} drv_high {line} 1e9", f"Rl{line} drv_low {line} 10"]
    return body


def line_alters(levels):
    commands = []
    for line, high in levels.items():
        commands += [f"alter Rh{line} = {10 if high else 1e9}", f"alter Rl{line} = {1e9 if high else 10}"]
    return commands


def dac_instance(netlist_text, name, vdd, ib, vb, hold):
    ports = subckt_ports(netlist_text, "bias_dac")
    nodes = [vdd, "0", ib, "code3", "code2", "code1", "code0", vb]
    if len(ports) == 9:
        nodes.append(hold)
    elif len(ports) != 8:
        raise spice.SimulationError(f"bias_dac has {len(ports)} ports, expected 8 or 9")
    return f"{name} {' '.join(nodes)} bias_dac"


DCO_LINE = ("Xdco vdco 0 cp cn ep en vb con4 con3 con2 con1 con0 ton6 ton5 ton4 ton3 ton2 ton1 ton0 "
            "bon3 bon2 bon1 bon0 dco")


def tank_loads():
    return ["Ibd 0 ibdiv 50u", "Xdiv vdd 0 cp cn dop don rst ibdiv cml_div2",
            "Ibb 0 ibbuf 50u", "Xbuf vdd 0 cp cn outp outn ibbuf cml_buffer",
            "Coutp outp 0 150f", "Coutn outn 0 150f",
            "Cwp cp 0 8f  $ wire estimate, tank to divider and buffer", "Cwn cn 0 8f  $ wire estimate",
            "Xpeak vdd 0 ep en peak peakref peak_detector",
            "Vrst rst_in 0 0", "Xrst rst rst_in vdd 0 sg13g2_inv_1"]


# DCO WINDOWS
# One transient, paused at each change. Coarse carries that turn plates off
# settle slowly, so a window after one opens later.

DCO_START = 6e-9
SETTLE = 2e-9
SETTLE_CARRY = 8e-9
WINDOW = 4.2e-9
STEP = 4e-12
PUSH_VOLTS = 0.05
VB_CODE = 13                             # bias code of the VB window, against 15 elsewhere
# VB follows a code step through the DAC's filters over tens of ns, so the VB
# window opens late enough for its step to stand well above the rest drift.
SETTLE_VB = 30e-9
MIDDLE_BAND = 16

DCO_WINDOWS = [
    ("base", MIDDLE_BAND, 0, {}),
    ("fine_top", MIDDLE_BAND, 127, {}),
    ("band_low", 0, 0, {}),
    ("band_high", 31, 0, {}),
    ("again", MIDDLE_BAND, 0, {}),
    ("vdco", MIDDLE_BAND, 0, {"vdco": DCO_RAIL + PUSH_VOLTS}),
    ("again2", MIDDLE_BAND, 0, {}),
    ("vdd", MIDDLE_BAND, 0, {"vdd": "vdd+"}),
    ("again3", MIDDLE_BAND, 0, {}),
    ("vb", MIDDLE_BAND, 0, {"dac": VB_CODE, "settle": SETTLE_VB}),
]
REFERENCE_WINDOWS = ("again", "again2", "again3")


def dco_schedule():
    """Times of each window's change, of its start, and the end of the run."""
    changes, starts, now, previous = [], [], DCO_START, None
    for name, coarse, fine, changes_made in DCO_WINDOWS:
        turns_off = previous is not None and (previous & ~coarse) >= 15
        changes.append(now)
        now += changes_made.get("settle", SETTLE_CARRY if turns_off else SETTLE)
        starts.append(now)
        now += WINDOW
        previous = coarse
    return changes, starts, now


def dco_deck(env, netlist_text):
    # The DAC has a supply of its own here, so the VDD window moves VB not at all
    # and reads the direct pushing alone. The VB path is read from the rails deck.
    body = ["Vdd vdd 0 {vdd}", "Vdac vdac 0 {vdd}", f"Vdco vdco 0 {DCO_RAIL}",
            "Iref 0 ib 50u  $ as from the bias block",
            "Vhold hold 0 0", dac_instance(netlist_text, "Xdac", "vdac", "ib", "vb", "hold"), DCO_LINE]
    body += tank_loads()
    body += line_drivers(BANK_LINES + DAC_LINES)
    body += ["Ikick cp cn pulse(0 2m 50p 20p 20p 80p 1)"]
    change, starts, stop = dco_schedule()
    control = ["set wr_singlescale", "set wr_vecnames", "save cp cn ep en vb i(vdco)"]
    control += line_alters(line_levels(MIDDLE_BAND, 0, 15))
    control += [f"stop when time > {change[1]:.4e}", f"tran 1p {stop:.4e} 0 {STEP:.3e}"]
    vdd_up = env.vdd + PUSH_VOLTS
    for index in range(1, len(DCO_WINDOWS)):
        name, coarse, fine, supplies = DCO_WINDOWS[index]
        control += line_alters(line_levels(coarse, fine, supplies.get("dac", 15)))
        control += [f"alter vdco = {supplies.get('vdco', DCO_RAIL)}",
                    f"alter vdd = {vdd_up if 'vdd' in supplies else env.vdd}",
                    "delete all"]
        if index + 1 < len(DCO_WINDOWS):
            control += [f"stop when time > {change[index + 1]:.4e}"]
        control += ["resume"]
    control += ["wrdata dco.txt v(cp) v(cn) v(ep) v(vb) i(vdco)"]
    return body, control, starts


def band_slope(windows):
    """Share of the full-scale amplitude gained a coarse code, the straight line from the lowest to the
    highest band at code 15 against the middle band, as the plant's amplitude takes it."""
    low, middle, high = (windows[name]["amp"] for name in ("band_low", "base", "band_high"))
    if not all(math.isfinite(value) and value > 0 for value in (low, middle, high)):
        raise measurement.MeasureError(f"full-scale amplitudes {low}, {middle}, {high} do not give a band slope")
    return (high - low) / (31 * middle)


def rest_value(windows, name, key):
    """A rest window's figure at the time of window name: interpolated inside the rest windows, else
    continued along the last two."""
    times = [windows[ref]["t"] for ref in REFERENCE_WINDOWS]
    values = [windows[ref][key] for ref in REFERENCE_WINDOWS]
    when = windows[name]["t"]
    if times[0] <= when <= times[-1]:
        return float(np.interp(when, times, values))
    slope = (values[-1] - values[-2]) / (times[-1] - times[-2])
    return float(values[-1] + slope * (when - times[-1]))


def read_dco(env, wave, starts):
    t = wave["time"]
    diff = wave["v(cp)"] - wave["v(cn)"]
    crossings = measurement.edge_times(t, diff, 0.0)
    windows = {}
    for (name, *_), start in zip(DCO_WINDOWS, starts):
        edges = crossings[(crossings >= start) & (crossings <= start + WINDOW)]
        inside = (t >= start) & (t <= start + WINDOW)
        windows[name] = {"t": start + WINDOW / 2, "f": measurement.frequency(edges),
                         "vb": float(np.mean(wave["v(vb)"][inside])),
                         "ep": float(np.mean(wave["v(ep)"][inside])),
                         "amp": float(np.max(np.abs(diff[inside]))),
                         "i": float(-np.mean(wave["i(vdco)"][inside]))}
    final = windows["base"]["amp"]
    envelope_t = t[(t < starts[0]) & (np.abs(diff) >= 0.9 * final)]
    start_s = float(envelope_t[0]) if envelope_t.size else math.nan
    return windows, start_s


# BANK CAPACITANCE, AC AT 4.8 GHZ

def bank_states():
    """Coarse and fine states: every cell on ("none" off), then each cell alone switched off."""
    states = [("coarse", "none")] + [("coarse", f"con{bit}") for bit in range(5)]
    states += [("fine", "none")] + [("fine", f"bon{bit}") for bit in range(4)]
    states += [("fine", f"ton{bit}") for bit in range(7)]
    return states


def banks_deck(env, emitter_v):
    body = ["Vcm cm 0 0.9", "Vcp cp cm dc 0 ac 0.5", "Vcn cn cm dc 0 ac 0.5 180",
            f"Vem em 0 {emitter_v:.4f}", "Vep ep em dc 0 ac 0.5", "Ven en em dc 0 ac 0.5 180",
            "Xcoarse cp cn con4 con3 con2 con1 con0 0 dco_coarse_bank",
            "Xfine fcp fcn ep en ton6 ton5 ton4 ton3 ton2 ton1 ton0 bon3 bon2 bon1 bon0 0 dco_fine_bank",
            "Vfcp fcp cm 0", "Vfcn fcn cm 0"]
    body += [f"Vg{line} {line} 0 {{vdd}}" for line in BANK_LINES]
    control = []
    for index, (bank, cell) in enumerate(bank_states()):
        levels = {line: 1 for line in BANK_LINES}
        if cell != "none":
            levels[cell] = 0
        control += [f"alter vg{line} = {env.vdd if high else 0}" for line, high in levels.items()]
        source = "vcp" if bank == "coarse" else "vep"
        control += ["ac lin 1 4.8e9 4.8e9", f"let c{index} = abs(imag(i({source})))/(2*pi*4.8e9)",
                    *echo_figures([f"c{index}"]), "destroy all"]
    return body, control


def read_banks(found):
    """Capacitance of each state, F, keyed as in bank_states()."""
    values = need(found, [f"c{index}" for index in range(len(bank_states()))], "banks")
    return {state: value for state, value in zip(bank_states(), values)}


def fine_capacitance(cells, fine):
    therm = fine >> 4
    total = sum(cells[f"ton{bit}"] for bit in range(therm))
    total += sum(cells[f"bon{bit}"] for bit in range(4) if (fine >> bit) & 1)
    return total


def coarse_capacitance(cells, coarse):
    return sum(cells[f"con{bit}"] for bit in range(5) if (coarse >> bit) & 1)


def tables(windows, capacitance):
    """Band and fine tables from three band windows, two fine windows and the cell capacitances.

    1/f^2 is taken as a quadratic in the coarse capacitance switched on, through
    the three band windows. The fine table scales the measured full-range fine
    shift by each code's share of the fine capacitance. Also returns how far the
    middle band lies off a straight line, Hz.
    """
    all_coarse = capacitance[("coarse", "none")]
    coarse_cells = {cell: all_coarse - capacitance[("coarse", cell)] for _, cell in capacitance
                    if cell.startswith("con")}
    all_fine = capacitance[("fine", "none")]
    fine_cells = {cell: all_fine - capacitance[("fine", cell)] for _, cell in capacitance
                  if cell.startswith(("ton", "bon"))}
    if min(coarse_cells.values()) <= 0 or min(fine_cells.values()) <= 0:
        raise measurement.MeasureError("a bank cell adds no capacitance when switched on")

    # A code bit of 1 switches its cell off, so the capacitance on is that of the complement.
    full_coarse = coarse_capacitance(coarse_cells, 31)
    points = [(full_coarse - coarse_capacitance(coarse_cells, code), windows[name]["f"])
              for name, code in (("band_low", 0), ("base", MIDDLE_BAND), ("band_high", 31))]
    on = np.array([point[0] for point in points])
    inverse_square = np.array([point[1] ** -2 for point in points])
    linear = np.polyfit(on, inverse_square, 1)
    curve = np.polyfit(on, inverse_square, 2)
    middle = (np.polyval(linear, on[1]) ** -0.5 - points[1][1])
    bands = [float(np.polyval(curve, full_coarse - coarse_capacitance(coarse_cells, code)) ** -0.5)
             for code in range(32)]

    full_fine = fine_capacitance(fine_cells, 127)
    span = windows["fine_top"]["f"] - windows["base"]["f"]
    fine = [span * fine_capacitance(fine_cells, code) / full_fine for code in range(128)]
    # band table at fine 0, as the base window
    shift = windows["base"]["f"] - bands[MIDDLE_BAND]
    bands = [band + shift for band in bands]
    return bands, fine, abs(float(middle))


# BIAS CODE, DC

def bias_deck(env, netlist_text):
    body = ["Vdd vdd 0 {vdd}", f"Vdco vdco 0 {DCO_RAIL}", "Iref 0 ib 50u  $ as from the bias block",
            "Vhold hold 0 {vdd}", dac_instance(netlist_text, "Xdac", "vdd", "ib", "vb", "hold"), DCO_LINE]
    body += tank_loads()
    body += line_drivers(BANK_LINES + DAC_LINES)
    control = []
    for code in range(16):
        control += line_alters(line_levels(MIDDLE_BAND, 0, code))
        control += ["op", f"let vb{code} = v(vb)", f"let i{code} = -i(vdco)",
                    *echo_figures([f"vb{code}", f"i{code}"]), "destroy all"]
    return body, control


# RAILS, AC FROM VDD

def rails_body(env, netlist_text, ac):
    source = "Vdd vdd 0 dc {vdd} ac 1" if ac else "Vdd vdd 0 {vdd}"
    body = [source, "Xbias vdd 0 vdd vref ib0 ib1 ib2 ib3 ib4 bias",
            "Xldo_dco vdd 0 vref vdd vdco ldo", "Xldo_clk vdd 0 vref vdd vclk ldo",
            "Iclk vclk 0 150u  $ clock rail load in lock",
            "Vhold hold 0 {vdd}", dac_instance(netlist_text, "Xdac", "vdd", "ib4", "vb", "hold"), DCO_LINE]
    body += tank_loads()
    body += line_drivers(BANK_LINES + DAC_LINES)
    return body


def rails_deck(env, netlist_text, coarse, fine, code):
    body = rails_body(env, netlist_text, ac=True)
    control = line_alters(line_levels(coarse, fine, code)) + ["op", "let idco = -i(vdd)"]
    control += ["ac dec 10 1e5 2e7"]
    names = []
    for index, frequency in enumerate(SUPPLY_POINTS_HZ):
        for node in ("vdco", "vclk", "vb"):
            for part in ("re", "im"):
                name = f"{node}_{part}{index}"
                function = "vr" if part == "re" else "vi"
                control += [f"meas ac {name} find {function}({node}) at={frequency:.4e}"]
                names.append(name)
    control += echo_figures(names)
    return body, control


def read_rails(found):
    paths = {"vdco": [], "vclk": [], "vb": []}
    for index, frequency in enumerate(SUPPLY_POINTS_HZ):
        for node in paths:
            real, imag = need(found, [f"{node}_re{index}", f"{node}_im{index}"], "rails")
            value = complex(real, imag)
            paths[node].append([frequency, abs(value), math.degrees(math.atan2(value.imag, value.real))])
    return paths


def rejection_db(table, low=1e5, high=5e6):
    return min(-20 * math.log10(row[1]) for row in table if low <= row[0] <= high)


def path_phase(table, frequency):
    """Phase in degrees of a supply path at one of its measured frequencies."""
    for row in table:
        if math.isclose(row[0], frequency, rel_tol=1e-6):
            return row[2]
    raise ValueError(f"the path has no row at {frequency:.4g} Hz")


# NOISE ON THE RAILS AND ON VB
# KLU gives wrong .noise results, so this deck runs on the sparse solver.

def noise_deck(env, netlist_text, coarse, fine, code):
    body = rails_body(env, netlist_text, ac=True)
    control = line_alters(line_levels(coarse, fine, code))
    names = []
    for node in ("vdco", "vb"):
        control += [f"noise v({node}) vdd lin 1 1e6 1e6", "setplot noise1", f"let {node}_noise = onoise_spectrum",
                    *echo_figures([f"{node}_noise"]), "destroy all"]
    return body, control


# PATH DELAYS AGAINST THEIR SUPPLIES

PATH_PERIOD = 1 / 4.8e9
PATH_STEP = 5e-12


def paths_deck(env, amplitude):
    body = ["Vdd vdd 0 {vdd}", f"Vclk vclk 0 {CLOCK_RAIL}", "Vlogic vlogic 0 {vdd}",
            "Ib0 vdd ib0 50u", "Ib1 vdd ib1 50u", "Ib2 vdd ib2 50u",
            f"Vckp sp 0 sin(0.9 {amplitude / 2:.4f} 4.8e9)", f"Vckn sn 0 sin(0.9 {-amplitude / 2:.4f} 4.8e9)",
            "Rckp sp ckp 100", "Rckn sn ckn 100",
            "Vrst rst_logic 0 pwl(0 1.2 0.5n 1.2 0.6n 0)", "Xrstbuf rst rst_logic vlogic 0 sg13g2_buf_1",
            "Xdiv vdd vclk 0 ckp ckn rst ib0 ib1 ib2 div divider",
            "Vref ref_source 0 pulse(0 1.2 1n 100p 100p 1.5n 3n)", "Rref ref_source ref_pad 50",
            "Xref vclk 0 ref_pad refb ref_buffer",
            "Xtdc vclk 0 vlogic refb div q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc",
            "Xrefck refck refb vlogic 0 sg13g2_buf_1"]
    control = []
    cases = [("nominal", env.vdd, CLOCK_RAIL), ("vdd", env.vdd + PUSH_VOLTS, CLOCK_RAIL),
             ("clock", env.vdd, CLOCK_RAIL + PUSH_VOLTS)]
    for name, vdd, vclk in cases:
        half = vclk / 2
        names = [f"div_{name}", f"ref_{name}", f"rst_{name}"]
        stop = 12e-9 if name == "nominal" else 5e-9
        control += [f"alter vdd = {vdd}", f"alter vclk = {vclk}", f"tran 2p {stop:.3e} 0 {PATH_STEP:.3e}",
                    f"meas tran div_{name} when v(div)={half} rise=1",
                    f"meas tran rst_{name} when v(rst)=0.6 fall=1",
                    f"meas tran ref_{name} when v(refb)={half} rise=1"]
        if name == "nominal":
            control += [f"meas tran div2_{name} when v(div)={half} rise=2"]
            names.append("div2_nominal")
        control += echo_figures(names)
        control += ["destroy all"]
    return body, control


def read_paths(found):
    names = ["div_nominal", "div_vdd", "div_clock", "ref_nominal", "ref_clock", "rst_nominal", "div2_nominal"]
    values = dict(zip(names, need(found, names, "paths")))
    period = values["div2_nominal"] - values["div_nominal"]
    if not 0.9 * DIVIDE_PERIOD < period < 1.1 * DIVIDE_PERIOD:
        raise measurement.MeasureError(f"divider period {period * 1e9:.3f} ns is not 32 input cycles")
    return {"div_vdd_s_per_v": (values["div_vdd"] - values["div_nominal"]) / PUSH_VOLTS,
            "div_clock_s_per_v": (values["div_clock"] - values["div_nominal"]) / PUSH_VOLTS,
            "ref_clock_s_per_v": (values["ref_clock"] - values["ref_nominal"]) / PUSH_VOLTS}


DIVIDE_PERIOD = model.DIVIDE * PATH_PERIOD


# RELEASE PATH AND START REPLICA
# The divider leaves reset on a falling REFB edge through the logic's kit cells
# (clock buffer, clock inverter, flop, two inverters), as the search releases it.
# The first DIV edge follows the first DCO edge after the release by whole DCO
# cycles, so its latency moves by up to one DCO period with the DCO phase. Four
# releases a quarter period apart give the mean. The three CML stages start three
# DCO cycles before the first 600 MHz edge, and the retime waits one 600 MHz period
# more, so the latency holds 11 whole DCO cycles plus half a cycle of phase on
# average. The flop is cleared at the start and drives the reset from its inverted
# output, so the divider is held in the DC solution. A divider released there
# meets a balanced clock, and the DC solution fails to converge.
# Both START replicas are loaded by a TDC and read at the rising REFB edge.

RELEASE_PHASES = 4
RELEASE_CYCLES = 11.5
RELEASE_FROM = 2.5e-9                  # DIV stays low in reset until after this
RELEASE_SPAN = 7.5e-9


def release_deck(env, amplitude, phases=range(RELEASE_PHASES)):
    edges = [(0, 1.2), (0.3, 1.2), (0.4, 0), (1.0, 0), (1.1, 1.2), (2.2, 1.2), (2.3, 0)]
    pwl = " ".join(f"{{{time}n+shift}} {level}" if time else f"0 {level}" for time, level in edges)
    body = [".param shift=0", "Vdd vdd 0 {vdd}", f"Vclk vclk 0 {CLOCK_RAIL}", "Vlogic vlogic 0 {vdd}",
            "Ib0 vdd ib0 50u", "Ib1 vdd ib1 50u", "Ib2 vdd ib2 50u",
            f"Vckp sp 0 sin(0.9 {amplitude / 2:.4f} 4.8e9)", f"Vckn sn 0 sin(0.9 {-amplitude / 2:.4f} 4.8e9)",
            "Rckp sp ckp 100", "Rckn sn ckn 100",
            f"Vref ref_source 0 pwl({pwl})", "Rref ref_source ref_pad 50",
            "Xref vclk 0 ref_pad refb ref_buffer",
            "Xrefck refck refb vlogic 0 sg13g2_buf_1",
            "Xclockb clockb refck vlogic 0 sg13g2_inv_1",
            "Vd d_source 0 pwl(0 0 1.5n 0 1.6n {vdd})", "Xd d d_b vlogic 0 sg13g2_inv_1",
            "Xdb d_b d_source vlogic 0 sg13g2_inv_1",
            "Vclear clear_source 0 pwl(0 0 0.1n 0 0.2n {vdd})", "Xclear clear_b clear_source vlogic 0 sg13g2_inv_1",
            "Xclearb clear clear_b vlogic 0 sg13g2_inv_1",
            "Xflop hold hold_b clockb d clear vlogic 0 sg13g2_dfrbp_1",
            "Xnot hold_n hold_b vlogic 0 sg13g2_inv_1", "Xdrive rst hold_n vlogic 0 sg13g2_inv_1",
            "Xdiv vdd vclk 0 ckp ckn rst ib0 ib1 ib2 div divider",
            "Xtdc vclk 0 vlogic refb div q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc"]
    # Each run stops once DIV has risen, so the span follows the latency.
    control = []
    for index in phases:
        control += [f"alterparam shift = {index * PATH_PERIOD / RELEASE_PHASES:.4e}", "reset",
                    f"stop when v(div) > {0.75 * CLOCK_RAIL} when time > {RELEASE_FROM:.3e}",
                    f"tran 2p {RELEASE_SPAN:.3e} 0 {PATH_STEP:.3e}",
                    f"meas tran fall{index} when v(refb)={CLOCK_RAIL / 2} fall=2",
                    f"meas tran rst{index} when v(rst)=0.6 fall=1 from=2n",
                    f"meas tran div{index} when v(div)={CLOCK_RAIL / 2} rise=1 from={RELEASE_FROM:.3e}"]
        control += echo_figures([f"fall{index}", f"rst{index}", f"div{index}"])
        control += ["delete all", "destroy all"]
    return body, control


def replica_deck(env):
    body = ["Vdd vdd 0 {vdd}", f"Vclk vclk 0 {CLOCK_RAIL}", "Vlogic vlogic 0 {vdd}", "Vstop stop 0 0",
            "Vref ref_source 0 pulse(0 1.2 0.3n 100p 100p 1.5n 3n)", "Rref ref_source ref_pad 50",
            "Xref vclk 0 ref_pad refb ref_buffer",
            "Xrefck refck refb vlogic 0 sg13g2_buf_1",
            "Vsearch search_source 0 0", "Xsearchb search_b search_source vlogic 0 sg13g2_inv_1",
            "Xsearch search search_b vlogic 0 sg13g2_inv_1",
            "Xrep_search vclk 0 vlogic refb search_b start_search start_replica",
            "Xrep_track vclk 0 vlogic refb search start_track start_replica",
            "Xtdc vclk 0 vlogic start_search stop q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc",
            "Xtdc_track vclk 0 vlogic start_track stop r0 r1 r2 r3 r4 r5 r6 r7 r8 tdc"]
    control = [f"tran 2p 1.5n 0 {PATH_STEP:.3e}",
               f"meas tran rise when v(refb)={CLOCK_RAIL / 2} rise=1",
               f"meas tran start_search when v(start_search)={CLOCK_RAIL / 2} rise=1",
               f"meas tran start_track when v(start_track)={CLOCK_RAIL / 2} rise=1"]
    control += echo_figures(["rise", "start_search", "start_track"])
    return body, control


def read_release(found):
    """Release latency less its counted DCO cycles, the START replica's extra delay, and the residual."""
    names = [f"{kind}{index}" for index in range(RELEASE_PHASES) for kind in ("fall", "rst", "div")]
    names += ["rise", "start_search", "start_track"]
    values = dict(zip(names, need(found, names, "release")))
    latency = [values[f"div{index}"] - values[f"fall{index}"] for index in range(RELEASE_PHASES)]
    logic = [values[f"rst{index}"] - values[f"fall{index}"] for index in range(RELEASE_PHASES)]
    if not all(0 < value < DIVIDE_PERIOD for value in latency) or not all(0 < value < 2e-9 for value in logic):
        raise measurement.MeasureError(f"release latencies {latency} or logic delays {logic} are out of range")
    if max(latency) - min(latency) > 1.5 * PATH_PERIOD:
        raise measurement.MeasureError(f"release latencies {latency} spread over more than one DCO period")
    replica = values["start_search"] - values["start_track"]
    if not 0 < replica < 2e-9:
        raise measurement.MeasureError(f"START replica adds {replica * 1e12:.0f} ps")
    release = sum(latency) / len(latency) - RELEASE_CYCLES * PATH_PERIOD
    return {"release_s": release, "release_cycles": RELEASE_CYCLES, "replica_s": replica,
            "release_logic_s": sum(logic) / len(logic),
            "start_track_s": values["start_track"] - values["rise"],
            "residual_s": release + (RELEASE_CYCLES - model.DIVIDE / 2) * PATH_PERIOD - replica}


# TDC THRESHOLDS
# START comes from ref_buffer through start_replica in tracking, and STOP from
# retime, as in the chip. Kit inverters stand in for tspc_div4 on D and for
# cml2cmos on CK. Thresholds are STOP minus START at the pins, crossings at half
# the rail, and the search is centred on the skew of the two paths.
# A search run is one pair, read 2.4 ns after its edges, and only the sign and
# the first and last vernier thresholds each side are searched. The two inner
# ones are placed evenly between them. The sign is then read after each decision
# with a deciding pair one reference period ahead and Q read half a period after
# the test pair, when the logic captures it. At slow the sign arbiter needs more
# than 1.6 ns near its threshold to reach Q, so an earlier read keeps the old
# bit and shows as hysteresis.

TDC_BRACKET = 100e-12
TDC_SEARCHED = (0, 1, 4, 5, 8)
TDC_RESOLUTION = 2e-12
TDC_STEP = 10e-12
TDC_PERIOD = 1 / 150e6
TDC_FIRST = 0.5e-9
TDC_SEARCH_EDGE = 2.2e-9               # leaves one clock edge after the flop reset
TDC_SEARCH_READ = 2.4e-9
SIGN_BRACKET = 4e-12
SIGN_NARROW = 2e-12                    # first try, the sign has ended within 1.25 ps of its centre
SIGN_RESOLUTION = 0.3e-12              # stops at 0.25 ps
SIGN_PRIOR = 40e-12


def tdc_body():
    return ["Vclk vclk 0 0.9", "Vlogic vddl 0 {vdd}",
            "Vref ref_source 0 pwl(0 0 20n 0)", "Rref ref_source ref_pad 50",
            "Xbuffer vclk 0 ref_pad refb ref_buffer",
            "Xrefck refck refb vddl 0 sg13g2_buf_1",
            "Cw_refb refb 0 5f  $ wire estimate, reference to replica and logic",
            "Vsearch search_source 0 {vdd}", "Xsearch search search_source vddl 0 sg13g2_inv_1",
            "Xreplica vclk 0 vddl refb search start start_replica",
            "Cw_start start 0 2f  $ wire estimate, replica beside the TDC",
            "Vdiv div_source 0 pwl(0 0 20n 0)", "Rdiv div_source div_in 50",
            "Xdiv1 div_b div_in vclk 0 sg13g2_inv_1", "Xdiv2 div150 div_b vclk 0 sg13g2_inv_1",
            "Vck ck_source 0 pwl(0 0 20n 0)", "Rck ck_source ck_in 50",
            "Xck1 ck_b ck_in vclk 0 sg13g2_inv_1", "Xck2 ck600 ck_b vclk 0 sg13g2_inv_2",
            "Cwck ck600 0 5f  $ wire estimate",
            "Vrst rst_source 0 pwl(0 0.9 0.1n 0.9 0.15n 0)", "Rrst rst_source rst 50",
            "Xretime vclk 0 div150 ck600 rst stop retime",
            "Cw_div stop 0 5f  $ wire estimate, divider to TDC",
            "Xtdc vclk 0 vddl start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc",
            *[f"Xload{bit} load{bit} q{bit} vddl 0 sg13g2_inv_1" for bit in range(9)]]


def reference_pwl(starts):
    """START source of one run, each pair high for half a reference period."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.5e} 0", f"{start + 100e-12:.5e} 1.2",
                   f"{start + TDC_PERIOD / 2:.5e} 1.2", f"{start + TDC_PERIOD / 2 + 100e-12:.5e} 0"]
    return "[ " + " ".join(points + ["30e-9 0"]) + " ]"


def clock_edges(prior):
    """Flop clock edges of a run as (pair, quarter periods from its STOP edge, STOP level after the edge)."""
    edges = [(0, k, int(k < 2)) for k in range(3)] if prior else []
    return edges + [(1, k, int(0 <= k < 2)) for k in (-1, 0, 1, 2)]


def stop_alters(prior, indent="  "):
    """Flop clock and D sources for a test pair at x, after a deciding pair at the offset expression prior.

    The clock runs at 600 MHz with half a period high, as in the chip, and its
    edges are taken from each pair's STOP edge. Its dynamic node floats while the
    clock is low and droops at 125 C, so a longer gap moves the STOP edge (by
    38 ps at slow with the clock low for 1.6 ns).
    """
    quarter = TDC_PERIOD / 4
    edges = clock_edges(prior)
    lines = [f"let e1 = {TDC_FIRST + TDC_PERIOD:.5e} + x"]
    if prior:
        lines = [f"let e0 = {TDC_FIRST:.5e} + ({prior})"] + lines
    else:
        lines = [f"let e1 = {TDC_SEARCH_EDGE:.5e} + x"]
    level = edges[0][2]
    ck, div = ["0 0"], [f"0 {0.9 if level else 0}"]
    for count, (pair, quarters, after) in enumerate(edges):
        lines += [f"let c{count} = e{pair} + {quarters * quarter:.5e}"]
        for part, shift in enumerate((0, 50e-12, quarter / 2, quarter / 2 + 50e-12)):
            lines += [f"let c{count}_{part} = c{count} + {shift:.4e}", f'set c{count}_{part}s = "$&c{count}_{part}"']
            ck.append(f"$c{count}_{part}s {0.9 if part in (1, 2) else 0}")
        if count and after != level:
            # D follows the divider output, which moves just after a clock edge
            previous = count - 1
            lines += [f"let d{count}a = c{previous} + 250e-12", f"let d{count}b = c{previous} + 300e-12",
                      f'set d{count}as = "$&d{count}a"', f'set d{count}bs = "$&d{count}b"']
            div += [f"$d{count}as {0.9 if level else 0}", f"$d{count}bs {0.9 if after else 0}"]
            level = after
    lines += [f"alter @vck[pwl] = [ {' '.join(ck)} 30e-9 0 ]",
              f"alter @vdiv[pwl] = [ {' '.join(div)} 30e-9 {0.9 if level else 0} ]"]
    return [indent + line for line in lines]


def edge_reads(rail, edge, indent="  "):
    """Crossings of the test pair's edges, kept as strings past the destroy."""
    half = f"{rail / 2:.4f}"
    lines = [f"meas tran t_refb when v(refb)={half} rise={edge}", f"meas tran t_start when v(start)={half} rise={edge}",
             f"meas tran t_stop when v(stop)={half} rise={edge}",
             "let pin = t_stop - t_start - x", "let via = t_stop - t_refb - x",
             'set pins = "$&pin"', 'set vias = "$&via"']
    return [indent + line for line in lines]


def skew_run(rail):
    """One search pair at x = 0, giving the skew of the two paths at the pins."""
    return ["let x = 0", *stop_alters(None, ""),
            f"tran 20p {TDC_SEARCH_EDGE + 1e-9:.4e} 0 {TDC_STEP:.1e}", *edge_reads(rail, 1, ""), "destroy all"]


def tdc_deck(env, sign_bracket=SIGN_BRACKET):
    """Bisection of the searched thresholds, then the sign threshold after each decision and with the rail up."""
    search_read = TDC_SEARCH_EDGE + TDC_SEARCH_READ
    control = [f"alter @vref[pwl] = {reference_pwl([TDC_SEARCH_EDGE])}", *skew_run(0.9),
               "let centre = -($pins)", *echo_figures(["centre"]),
               f"let lo = vector(9)*0 + centre - {TDC_BRACKET:.3e}", f"let hi = vector(9)*0 + centre + {TDC_BRACKET:.3e}",
               "let res = vector(9)*0 + 1e12", "let qv = vector(9)", "let skew = vector(9)*0",
               "let runs = 1", "let busy = 1"]
    control += [f"let res[{bit}] = {TDC_RESOLUTION:.1e}" for bit in TDC_SEARCHED]
    control += ["while busy gt 0",
                "  let wmax = 0", "  let x = 0", "  let j = 0",
                "  while j lt 9", '    set js = "$&j"',
                "    if (hi[$js] - lo[$js])/res[$js] gt wmax",
                "      let wmax = (hi[$js] - lo[$js])/res[$js]", "      let x = (hi[$js] + lo[$js])/2", "    end",
                "    let j = j + 1", "  end",
                "  if wmax lt 1", "    let busy = 0", "  end",
                "  if busy gt 0", '    set xs = "$&x"']
    control += stop_alters(None, "    ")
    control += [f"    tran 20p {search_read + 0.05e-9:.4e} 0 {TDC_STEP:.1e}"]
    for bit in range(9):
        control += [f"    meas tran r{bit} find v(q{bit}) at={search_read:.4e}", f'    set q{bit}s = "$&r{bit}"']
    control += edge_reads(0.9, 1, "    ")
    control += ["    destroy all", "    let x = $xs"]
    control += [f"    let qv[{bit}] = $q{bit}s" for bit in range(9)]
    control += ["    let j = 0", "    while j lt 9", '      set js = "$&j"',
                "      let above = qv[$js] gt 0.6", "      if j gt 4", "        let above = qv[$js] lt 0.6", "      end",
                "      if above", "        if x lt hi[$js]", "          let hi[$js] = x", "          let skew[$js] = $pins",
                "        end",
                "      else", "        if x gt lo[$js]", "          let lo[$js] = x", "          let skew[$js] = $pins",
                "        end", "      end",
                "      let j = j + 1", "    end", "    let runs = runs + 1",
                "  end", "end",
                "let thr = (lo + hi)/2"]
    names = []
    for bit in TDC_SEARCHED:
        control += [f"let threshold{bit} = thr[{bit}] + skew[{bit}]", f"let edge_lo{bit} = lo[{bit}] - centre",
                    f"let edge_hi{bit} = hi[{bit}] - centre"]
        names += [f"threshold{bit}", f"edge_lo{bit}", f"edge_hi{bit}"]
    control += echo_figures(names)

    # SIGN AFTER EACH DECISION
    # With the rail up both paths move, so its search is centred on the new skew.
    test_read = TDC_FIRST + TDC_PERIOD + TDC_PERIOD / 2
    for label, prior, rail in (("after_high", SIGN_PRIOR, 0.9), ("after_low", -SIGN_PRIOR, 0.9),
                               ("rail", SIGN_PRIOR, 0.9 + PUSH_VOLTS)):
        control += [f"alter vclk = {rail}", "let mid = thr[0]"]
        if rail != 0.9:
            control += [f"alter @vref[pwl] = {reference_pwl([TDC_SEARCH_EDGE])}", *skew_run(rail),
                        "let runs = runs + 1", "let mid = thr[0] - ($pins) - centre"]
        control += [f"alter @vref[pwl] = {reference_pwl([TDC_FIRST, TDC_FIRST + TDC_PERIOD])}",
                    f"let a = mid - {sign_bracket:.3e}", f"let b = mid + {sign_bracket:.3e}",
                    "let pin_last = 0", "let via_last = 0",
                    f"while b - a gt {SIGN_RESOLUTION:.3e}", "  let x = (a + b)/2", '  set xs = "$&x"',
                    '  set as = "$&a"', '  set bs = "$&b"']
        control += stop_alters(f"mid + {prior:.4e}")
        control += [f"  tran 20p {test_read + 0.05e-9:.4e} 0 {TDC_STEP:.1e}",
                    f"  meas tran rs find v(q0) at={test_read:.4e}", '  set rss = "$&rs"']
        control += edge_reads(rail, 2)
        control += ["  destroy all", "  let runs = runs + 1", "  let x = $xs", "  let a = $as", "  let b = $bs",
                    "  let pin_last = $pins", "  let via_last = $vias",
                    "  if $rss gt 0.6", "    let b = x", "  else", "    let a = x", "  end", "end",
                    f"let sign_{label} = (a + b)/2 + pin_last", f"let lock_{label} = (a + b)/2 + via_last",
                    f"let low_{label} = a - mid", f"let high_{label} = b - mid"]
        control += echo_figures([f"sign_{label}", f"lock_{label}", f"low_{label}", f"high_{label}"])
    control += ["alter vclk = 0.9"]
    control += echo_figures(["runs"])
    return tdc_body(), control


def sign_outside(found, bracket):
    """Labels of the sign searches that ended at an edge of their bracket."""
    outside = []
    for label in ("after_high", "after_low", "rail"):
        low, high = need(found, [f"low_{label}", f"high_{label}"], "tdc")
        if low <= -bracket + 1e-13 or high >= bracket - 1e-13:
            outside.append(label)
    return outside


def read_tdc(found, sign_bracket=SIGN_BRACKET):
    thresholds = {bit: value for bit, value in zip(TDC_SEARCHED, need(found, [f"threshold{bit}" for bit in TDC_SEARCHED],
                                                                        "tdc"))}
    for bit in TDC_SEARCHED:
        low, high = need(found, [f"edge_lo{bit}", f"edge_hi{bit}"], "tdc")
        if low <= -TDC_BRACKET + 1e-13 or high >= TDC_BRACKET - 1e-13:
            raise measurement.MeasureError(f"TDC threshold {bit} lies outside the search of +-{TDC_BRACKET * 1e12:.0f} ps")
    outside = sign_outside(found, sign_bracket)
    if outside:
        raise measurement.MeasureError(f"the sign threshold {outside[0].replace('_', ' ')} lies outside its search")
    after_high, after_low = need(found, ["sign_after_high", "sign_after_low"], "tdc")
    lock_high, lock_rail = need(found, ["lock_after_high", "lock_rail"], "tdc")
    lead = list(np.linspace(thresholds[1], thresholds[4], 4))
    lag = list(np.linspace(thresholds[5], thresholds[8], 4))
    # The rail moves the replica as well as the arbiter, so the shift is read against REFB.
    return {"sign_s": thresholds[0], "lead_s": lead, "lag_s": lag,
            "hysteresis_s": after_low - after_high, "sign_centre_s": (after_low + after_high) / 2,
            "lock_clock_s_per_v": (lock_rail - lock_high) / PUSH_VOLTS}


# EDGE NOISE OF A REFERENCE BUFFER
# .noise at the input level where the output crosses half the rail gives the
# output noise density. An edge spends only its transition time near that point,
# so the density is integrated from 1/(2 pi t_edge) upward and divided by the
# edge's slope. The result is an estimate of one edge's rms timing noise.

EDGE_POINTS = "dec 10 1e8 2e11"


def edge_noise_deck(env):
    body = ["Vclk vclk 0 0.9", "Vlogic vddl 0 {vdd}", "Vin in_source 0 dc 0.45 ac 1",
            "Rin in_source pad 50", "Xbuffer vclk 0 pad out ref_buffer",
            "Xtdc vclk 0 vddl out stop q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc", "Vstop stop 0 0",
            "Xcapture capture out vddl 0 sg13g2_buf_1"]
    control = ["set wr_singlescale", "set wr_vecnames",
               "dc vin 0.2 0.7 0.5m", "meas dc trip when v(out)=0.45 cross=1", '  set trips = "$&trip"',
               *echo_figures(["trip"]), "destroy all", "alter vin = $trips",
               f"noise v(out) vin {EDGE_POINTS}", "setplot noise1", "wrdata edge_noise.txt onoise_spectrum",
               "destroy all",
               "alter @vin[pulse] = [ 0 1.2 0.2n 100p 100p 3n 6.667n ]",
               "tran 1p 0.7n 0 2p",
               "meas tran t_lo when v(out)=0.09 rise=1", "meas tran t_mid_lo when v(out)=0.36 rise=1",
               "meas tran t_mid_hi when v(out)=0.54 rise=1", "meas tran t_hi when v(out)=0.81 rise=1",
               "let edge_slope = 0.18/(t_mid_hi - t_mid_lo)", "let edge_time = t_hi - t_lo"]
    control += echo_figures(["edge_slope", "edge_time"])
    return body, control


def read_spectrum(path):
    """Frequency and density columns of a wrdata file of one noise vector."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise spice.SimulationError(f"{path}: expected two columns of frequency and density")
    return data[:, 0], data[:, 1]


def edge_jitter(frequency, density, slope, edge_time):
    """rms timing noise of one edge from its output noise density (V/sqrt(Hz)), slope (V/s) and 10-90 % time."""
    if slope <= 0 or edge_time <= 0:
        raise measurement.MeasureError("the edge has no slope")
    low = 1 / (2 * math.pi * edge_time)
    if frequency[0] > low or frequency[-1] < 10 * low:
        raise measurement.MeasureError("the noise spectrum does not span the edge's band")
    grid = np.geomspace(low, frequency[-1], 400)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return math.sqrt(np.trapezoid(power, grid)) / slope


# POWER-UP FROM ZERO
# The supply ramps from 0 V in 100 ns with every enable tied to it. The DCO rail
# carries its lock current as a resistor, since a current sink would hold the
# rail below ground while the regulator is off.

POWER_RAMP = 100e-9


def power_up_deck(env, dco_current):
    load = DCO_RAIL / max(dco_current, 1e-4)
    body = [f"Vdd vdd 0 pwl(0 0 {POWER_RAMP:.3e} {{vdd}})", "Xbias vdd 0 vdd vref ib0 ib1 ib2 ib3 ib4 bias",
            "Xldo_dco vdd 0 vref vdd vdco ldo", "Xldo_clk vdd 0 vref vdd vclk ldo",
            f"Rdco vdco 0 {load:.1f}  $ DCO current in lock", "Rclk vclk 0 6k  $ 0.15 mA clock rail load",
            *[f"XL{index} ib{index} ib{index} 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u"
              for index in range(5)]]
    control = ["tran 1n 6u 0 5n",
               "meas tran vref_end avg v(vref) from=5.5u to=6u",
               "meas tran vdco_end avg v(vdco) from=5.5u to=6u",
               "meas tran vclk_end avg v(vclk) from=5.5u to=6u",
               "let vref_99 = 0.99*vref_end", "let vdco_99 = 0.99*vdco_end", "let vclk_99 = 0.99*vclk_end",
               "meas tran t_vref when v(vref)=vref_99 cross=last",
               "meas tran t_vdco when v(vdco)=vdco_99 cross=last",
               "meas tran t_vclk when v(vclk)=vclk_99 cross=last"]
    control += echo_figures(["vref_end", "vdco_end", "vclk_end", "t_vref", "t_vdco", "t_vclk"])
    return body, control


# MEASUREMENT AT A CORNER

def locked_pushing(estimate, name="pushing_mhz_per_v"):
    """Pushing on VB, or on the rail with name rail_pushing_mhz_per_v, Hz/V, from a dco_pn estimate."""
    value = estimate.get(name) if isinstance(estimate, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
        raise measurement.MeasureError(f"the phase noise estimate gives no {name} ({value!r})")
    return value * 1e6


def measure(env, parts=PARTS, report=None):
    """Parameters of the corner from the short decks; figures for printing go into report."""
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise ValueError(f"unknown parts {sorted(unknown)}")
    # The supply and VB noise paths are read at the code that calibration freezes,
    # which only the phase noise part finds.
    if {"rails", "noise"} & set(parts) and "phase_noise" not in parts:
        raise ValueError("rails and noise need the phase_noise part for the calibrated bias code")
    report = {} if report is None else report
    netlist_text = env.netlist.read_text()
    parameters = model.Parameters(corner=env.corner, source=f"block decks at {env.corner}")
    windows, dco_current = None, 4e-3
    full_scale_push = parameters.push_vb_hz_per_v
    supply = None

    if "dco" in parts:
        body, control, starts = dco_deck(env, netlist_text)
        env.simulate("dco", "Tidra model: DCO frequency windows", body, control)
        windows, start_s = read_dco(env, spice.read_wrdata(env.folder / "dco.txt"), starts)
        # The rest frequency still drifts as VB settles, so each push is read against the
        # rest windows around it, or past the last two of them for the VB window.
        push_vdco = (windows["vdco"]["f"] - rest_value(windows, "vdco", "f")) / PUSH_VOLTS
        push_vdd = (windows["vdd"]["f"] - rest_value(windows, "vdd", "f")) / PUSH_VOLTS
        dvb = windows["vb"]["vb"] - rest_value(windows, "vb", "vb")
        if abs(dvb) < 1e-4:
            raise measurement.MeasureError("the bias code step did not move VB")
        push_vb = (windows["vb"]["f"] - rest_value(windows, "vb", "f")) / dvb
        again = windows["again"]
        parameters.push_vdco_hz_per_v = push_vdco
        parameters.push_vb_hz_per_v = push_vb
        full_scale_push = push_vb
        parameters.push_vdd_hz_per_v = push_vdd
        parameters.dco_start_s = start_s
        dco_current = windows["base"]["i"]
        # The amplitude at a fixed code grows by several percent a band toward the top of
        # the range at slow, so calibration in the band near 4.8 GHz must see that slope.
        parameters.amplitude_band_slope = band_slope(windows)
        report.update(f_base_ghz=windows["base"]["f"] / 1e9, f_band_low_ghz=windows["band_low"]["f"] / 1e9,
                      f_band_high_ghz=windows["band_high"]["f"] / 1e9,
                      f_repeat_khz=(again["f"] - windows["base"]["f"]) / 1e3,
                      amplitude_full_scale_v=windows["base"]["amp"], dco_current_ma=dco_current * 1e3,
                      amplitude_low_band_v=windows["band_low"]["amp"],
                      amplitude_high_band_v=windows["band_high"]["amp"],
                      amplitude_band_slope_pct=parameters.amplitude_band_slope * 100,
                      push_vdco_mhz_per_v=push_vdco / 1e6, push_vb_mhz_per_v=push_vb / 1e6,
                      push_vdd_mhz_per_v=push_vdd / 1e6, dco_start_ns=start_s * 1e9)

    if "banks" in parts:
        if windows is None:
            raise ValueError("banks need the dco part")
        body, control = banks_deck(env, windows["base"]["ep"])
        found = spice.figures(env.simulate("banks", "Tidra model: bank capacitance at 4.8 GHz", body, control))
        bands, fine, fit_error = tables(windows, read_banks(found))
        parameters.band_hz = bands
        parameters.fine_hz = fine
        parameters.fine_band = MIDDLE_BAND
        local_lsb = parameters.fine_lsb_hz * (np.array(bands[:-1]) / bands[MIDDLE_BAND]) ** 3
        steps = np.diff(bands) / local_lsb
        report.update(fine_lsb_khz=parameters.fine_lsb_hz / 1e3, fine_step_max_khz=np.max(np.diff(fine)) / 1e3,
                      coarse_step_min_lsb=float(np.min(steps)), coarse_step_max_lsb=float(np.max(steps)),
                      band_curvature_mhz=fit_error / 1e6)

    if "bias" in parts:
        body, control = bias_deck(env, netlist_text)
        found = spice.figures(env.simulate("bias", "Tidra model: VB and DCO current against the bias code",
                                           body, control))
        vb = need(found, [f"vb{code}" for code in range(16)], "bias")
        current = need(found, [f"i{code}" for code in range(16)], "bias")
        # The pull across codes keeps the pushing of the code 15 window, as the full-scale
        # search sees it. The pushing changes sign below code 15, so the pull is an estimate.
        parameters.bias_hz = [full_scale_push * (value - vb[15]) for value in vb]
        if windows is not None:
            # The amplitude follows the core current, an estimate until the detector is read per code.
            parameters.amplitude_v = [windows["base"]["amp"] * value / current[15] for value in current]
        report.update(vb_code15_v=vb[15], vb_code0_v=vb[0],
                      bias_pull_mhz_per_code=(parameters.bias_hz[15] - parameters.bias_hz[0]) / 15e6)

    if "phase_noise" in parts:
        # The dco_pn estimate at the calibrated code, without the full-scale case of its fast
        # corner. Only its core part is taken, because VB and rail noise enter the model on
        # their own paths, each through the pushing that dco_pn measures at that code.
        bench = phase_noise.Bench()
        band = phase_noise.BAND_NEAR_4G8[bench.corner]
        try:
            code = phase_noise.calibrated_code(bench, band, phase_noise.FINE_UNITS)
            estimate = phase_noise.estimate(bench, band, phase_noise.FINE_UNITS, code)
        finally:
            env.cpu["dco_pn"] = bench.cpu
        parameters.dco_pn_1mhz_dbc = estimate["core_dbc"]
        parameters.push_vb_hz_per_v = locked_pushing(estimate)
        parameters.push_vdco_hz_per_v = locked_pushing(estimate, "rail_pushing_mhz_per_v")
        parameters.supply_code = code
        supply = (*bank_codes(band, phase_noise.FINE_UNITS), code)
        report.update(dco_pn_core_dbc=estimate["core_dbc"], dco_pn_total_dbc=estimate["pn_dbc"],
                      dco_pn_vb_dbc=estimate["vb_dbc"], dco_pn_rail_dbc=estimate["rail_dbc"],
                      dco_pn_bias_code=code, dco_pn_f_ghz=estimate["f_ghz"],
                      supply_code=code, supply_band=supply[0],
                      push_vb_locked_mhz_per_v=parameters.push_vb_hz_per_v / 1e6,
                      push_vdco_locked_mhz_per_v=parameters.push_vdco_hz_per_v / 1e6)

    if "rails" in parts:
        body, control = rails_deck(env, netlist_text, *supply)
        found = spice.figures(env.simulate("rails", "Tidra model: supply paths from VDD", body, control))
        paths = read_rails(found)
        parameters.ldo_psr = paths["vdco"]
        parameters.clock_ldo_psr = paths["vclk"]
        parameters.dac_supply = paths["vb"]
        report.update(ldo_dco_psr_db=rejection_db(paths["vdco"]), ldo_clock_psr_db=rejection_db(paths["vclk"]),
                      dac_supply_locked_db=-rejection_db(paths["vb"], 1e5, 2e7),
                      dac_supply_locked_deg_500k=path_phase(paths["vb"], 5e5))

    if "noise" in parts:
        body, control = noise_deck(env, netlist_text, *supply)
        found = spice.figures(env.simulate("noise", "Tidra model: rail and VB noise", body, control,
                                           options=[".option sparse"]))
        ldo_noise, dac_noise = need(found, ["vdco_noise", "vb_noise"], "noise")
        parameters.ldo_noise_v = ldo_noise
        parameters.dac_noise_v = dac_noise
        report.update(ldo_noise_nv=ldo_noise * 1e9, vb_noise_nv=dac_noise * 1e9)

        body, control = edge_noise_deck(env)
        found = spice.figures(env.simulate("edge_noise", "Tidra model: reference buffer edge noise", body, control,
                                           options=[".option sparse"]))
        slope, edge_time = need(found, ["edge_slope", "edge_time"], "edge_noise")
        jitter = edge_jitter(*read_spectrum(env.folder / "edge_noise.txt"), slope, edge_time)
        # START and STOP leave equal output stages, so each carries one edge's noise.
        parameters.ref_noise_s = jitter
        parameters.tdc_noise_s = jitter
        report.update(edge_noise_fs=jitter * 1e15)

    if "paths" in parts:
        amplitude = windows["base"]["amp"] if windows is not None else 0.8
        body, control = paths_deck(env, amplitude)
        found = spice.figures(env.simulate("paths", "Tidra model: divider and reference delays against supply",
                                           body, control))
        for name, value in read_paths(found).items():
            setattr(parameters, name, value)
        # The held divider and the TDC reach their operating point only through gmin or
        # source stepping, so the later phases start from the first one's solution.
        body, control = release_deck(env, amplitude, phases=[0])
        text = env.simulate("release", "Tidra model: divider release from the logic", body, control)
        found = spice.figures(text)
        body, control = release_deck(env, amplitude, phases=range(1, RELEASE_PHASES))
        found.update(spice.figures(env.simulate("release_phases", "Tidra model: divider release, later phases",
                                                body + nodesets(text), control)))
        body, control = replica_deck(env)
        found.update(spice.figures(env.simulate("replica", "Tidra model: START replica", body, control)))
        release = read_release(found)
        for name in ("release_s", "release_cycles", "replica_s"):
            setattr(parameters, name, release[name])
        report.update(div_vdd_ps_per_mv=parameters.div_vdd_s_per_v * 1e9,
                      div_clock_ps_per_mv=parameters.div_clock_s_per_v * 1e9,
                      ref_clock_ps_per_mv=parameters.ref_clock_s_per_v * 1e9,
                      release_ps=parameters.release_s * 1e12, replica_ps=parameters.replica_s * 1e12,
                      release_logic_ps=release["release_logic_s"] * 1e12,
                      start_track_ps=release["start_track_s"] * 1e12,
                      replica_residual_ps=release["residual_s"] * 1e12)

    if "tdc" in parts:
        # Every search run starts from the same operating point, so one short run finds it
        # and the others take it as nodesets. The sign is searched over the narrow bracket
        # first, and the deck runs again over the wide one if a search ends at its edge.
        body = tdc_body()
        start = env.simulate("tdc_start", "Tidra model: TDC operating point", body,
                             [f"tran 20p 20p 0 {TDC_STEP:.1e}"])
        body += nodesets(start)
        bracket = SIGN_NARROW
        _, control = tdc_deck(env, bracket)
        found = spice.figures(env.simulate("tdc", "Tidra model: TDC thresholds", body, control))
        if sign_outside(found, bracket):
            bracket = SIGN_BRACKET
            _, control = tdc_deck(env, bracket)
            found = spice.figures(env.simulate("tdc_wide", "Tidra model: TDC thresholds, wide sign search",
                                               body, control))
        tdc = read_tdc(found, bracket)
        parameters.sign_s = tdc["sign_centre_s"]
        parameters.lead_s = tdc["lead_s"]
        parameters.lag_s = tdc["lag_s"]
        parameters.hysteresis_s = tdc["hysteresis_s"]
        parameters.lock_clock_s_per_v = tdc["lock_clock_s_per_v"]
        report.update(tdc_sign_ps=tdc["sign_centre_s"] * 1e12, tdc_hysteresis_ps=tdc["hysteresis_s"] * 1e12,
                      tdc_lock_clock_ps_per_mv=tdc["lock_clock_s_per_v"] * 1e9,
                      **{f"tdc_lead{index + 1}_ps": value * 1e12 for index, value in enumerate(tdc["lead_s"])},
                      **{f"tdc_lag{index + 1}_ps": value * 1e12 for index, value in enumerate(tdc["lag_s"])})

    if "power_up" in parts:
        body, control = power_up_deck(env, dco_current)
        found = spice.figures(env.simulate("power_up", "Tidra model: bias and both LDOs from zero", body, control))
        t_vref, t_vdco, t_vclk = need(found, ["t_vref", "t_vdco", "t_vclk"], "power_up")
        parameters.bias_up_s = t_vref
        parameters.ldo_up_s = max(t_vdco - t_vref, 0.0)
        parameters.clock_up_s = max(t_vclk - t_vref, 0.0)
        report.update(bias_up_ns=t_vref * 1e9, ldo_dco_up_ns=t_vdco * 1e9, ldo_clock_up_ns=t_vclk * 1e9)

    parameters.check()
    return parameters
