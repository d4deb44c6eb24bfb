import argparse
import dataclasses
import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DIVIDE = 32
REFERENCES_HZ = (147e6, 150e6, 153e6)


def _uniform_fine(lsb_hz):
    return [code * lsb_hz for code in range(128)]


def _bands(middle_hz, step_hz):
    return [middle_hz + (code - 16) * step_hz for code in range(32)]


# PARAMETERS
# Figures are SI units. Tables that depend on a code are indexed by that code.
# Supply paths are lists of [frequency Hz, gain, phase deg], gain in the unit
# of the field's name, interpolated in log frequency.

@dataclass
class Parameters:
    corner: str = "typ"
    source: str = "defaults from the first loop's block benches at typ"

    # DCO tuning
    band_hz: list = field(default_factory=lambda: _bands(4.8e9 - 64 * 257e3, 23.4e6))  # fine 0, bias code bias_reference
    fine_hz: list = field(default_factory=lambda: _uniform_fine(257e3))    # offset from fine 0 in fine_band
    fine_band: int = 16
    bias_hz: list = field(default_factory=lambda: [(code - 15) * -2.5e6 for code in range(16)])
    bias_reference: int = 15
    code_delay_s: float = 300e-12          # REF edge to the bank
    drift_hz_per_k: float = -0.45e6

    # amplitude loop
    amplitude_v: list = field(default_factory=lambda: [0.45 + 0.035 * code for code in range(16)])
    amplitude_band_slope: float = 0.004    # share of amplitude a coarse code
    trip_v: float = 0.76
    vb_tau_s: float = 20e-9
    vb_tau_hold_s: float = 160e-9
    detector_tau_s: float = 30e-9

    # TDC quantiser, START lead at the pins
    sign_s: float = 0.0
    lead_s: list = field(default_factory=lambda: [15e-12, 30e-12, 45e-12, 60e-12])
    lag_s: list = field(default_factory=lambda: [-15e-12, -30e-12, -45e-12, -60e-12])
    hysteresis_s: float = 0.0
    release_s: float = 0.8e-9              # first DIV edge after the releasing REF edge, less release_cycles
    release_cycles: float = 16.0           # DCO cycles within the release latency
    replica_s: float = 0.8e-9              # START replica during search, over its delay in tracking

    # noise
    tdc_noise_s: float = 0.3e-12           # rms at the arbiter, every decision
    ref_noise_s: float = 0.15e-12          # rms of each buffered reference edge
    dco_pn_1mhz_dbc: float = -111.0        # core alone, white FM
    ldo_noise_v: float = 40e-9             # V/sqrt(Hz) on the DCO rail
    dac_noise_v: float = 3.6e-9            # V/sqrt(Hz) on VB

    # supply paths
    push_vdco_hz_per_v: float = 60e6
    push_vb_hz_per_v: float = -490e6
    supply_code: int = 15                  # bias code of push_vb_hz_per_v, dac_supply and dac_noise_v
    push_vdd_hz_per_v: float = 2e6
    ldo_psr: list = field(default_factory=lambda: [[1e5, 0.031, 0.0], [1e6, 0.045, 60.0], [5e6, 0.049, 80.0],
                                                   [2e7, 0.088, 90.0]])
    clock_ldo_psr: list = field(default_factory=lambda: [[1e5, 0.031, 0.0], [1e6, 0.045, 60.0],
                                                         [5e6, 0.049, 80.0], [2e7, 0.088, 90.0]])
    dac_supply: list = field(default_factory=lambda: [[1e5, 1e-3, 0.0], [2e7, 1e-3, 0.0]])
    div_vdd_s_per_v: float = 0.0           # DIV edge delay against VDD (CML stages)
    div_clock_s_per_v: float = -20e-12     # DIV edge delay against the clock rail
    ref_clock_s_per_v: float = -20e-12     # REF edge delay against the clock rail
    lock_clock_s_per_v: float = 0.0        # sign threshold against the clock rail

    # power-up
    bias_up_s: float = 1.0e-6
    ldo_up_s: float = 0.2e-6
    clock_up_s: float = 0.3e-6
    dco_start_s: float = 0.2e-6

    def to_json(self, path=None):
        text = json.dumps(dataclasses.asdict(self), indent=1)
        if path is not None:
            Path(path).write_text(text + "\n")
        return text

    @classmethod
    def from_json(cls, source):
        """From a JSON string or a path; every field must be present and no other."""
        text = Path(source).read_text() if isinstance(source, Path) or not str(source).lstrip().startswith("{") \
            else source
        values = json.loads(text)
        names = {item.name for item in dataclasses.fields(cls)}
        missing = names - set(values)
        unknown = set(values) - names
        if missing or unknown:
            raise ValueError(f"parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
        result = cls(**values)
        result.check()
        return result

    def check(self):
        if len(self.band_hz) != 32 or len(self.fine_hz) != 128 or len(self.bias_hz) != 16 \
                or len(self.amplitude_v) != 16:
            raise ValueError("parameters: a code table has the wrong length")
        if len(self.lead_s) != 4 or len(self.lag_s) != 4:
            raise ValueError("parameters: the TDC needs four thresholds each side")
        numbers = [*self.band_hz, *self.fine_hz, *self.bias_hz, *self.amplitude_v, *self.lead_s, *self.lag_s]
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError("parameters: a table holds a NaN or infinity")
        if not (np.all(np.diff(self.lead_s) > 0) and np.all(np.diff(self.lag_s) < 0)
                and self.lag_s[0] < self.sign_s < self.lead_s[0]):
            raise ValueError("parameters: TDC thresholds are out of order")
        if not isinstance(self.supply_code, int) or isinstance(self.supply_code, bool) \
                or not 0 <= self.supply_code <= 15:
            raise ValueError(f"parameters: supply code {self.supply_code!r} is not a bias code")
        for table in (self.ldo_psr, self.clock_ldo_psr, self.dac_supply):
            if len(table) < 1 or any(len(row) != 3 for row in table):
                raise ValueError("parameters: a supply path needs rows of frequency, gain and phase")

    def release_offset_s(self, dco_hz):
        """First DIV edge after the releasing REF edge, less one divider period at this DCO frequency."""
        return self.release_s + (self.release_cycles - DIVIDE) / dco_hz

    @property
    def fine_lsb_hz(self):
        return (self.fine_hz[-1] - self.fine_hz[0]) / 127

    @property
    def power_up_s(self):
        return self.bias_up_s + max(self.ldo_up_s, self.clock_up_s)


def path_gain(table, frequency):
    """Complex gain of a supply path at one frequency, from its measured rows."""
    rows = np.array(sorted(table), dtype=float)
    where = np.log(frequency)
    logs = np.log(rows[:, 0])
    gain = np.interp(where, logs, rows[:, 1])
    phase = np.interp(where, logs, rows[:, 2])
    return gain * np.exp(1j * np.radians(phase))


def _lerp(table, x):
    """Linear interpolation in a table indexed by code, clamped at its ends."""
    if x <= 0:
        return table[0]
    last = len(table) - 1
    if x >= last:
        return table[last]
    index = int(x)
    return table[index] + (table[index + 1] - table[index]) * (x - index)


def tdc_error(word):
    """The signed code that tidra_ctrl makes of a TDC word."""
    if word & 1:
        return 1 + sum((word >> bit) & 1 for bit in range(1, 5))
    return -(1 + sum((word >> bit) & 1 for bit in range(5, 9)))


# PLANT

class Plant:
    """DCO, divider, TDC and amplitude detector, one reference cycle a call.

    The divider's phase is kept in DCO cycles. The error is DIV minus REF at the
    TDC pins, so a late divider (slow DCO) gives a positive code.
    """

    def __init__(self, parameters, f_ref_hz, seed, noise=True, block=4096):
        parameters.check()
        self.p = parameters
        self.f_ref = float(f_ref_hz)
        self.period = 1.0 / self.f_ref
        self.random = np.random.default_rng(seed)
        self.noise = noise
        self.block = block
        self._draws = None
        self._next = block

        self.cycles = 0
        self.time = 0.0
        self.phase = 0.0                     # DCO cycles since the last DIV edge
        self.total = 0.0                     # DCO cycles since the start
        self.counting = False
        self.released_at = None
        self.last_sign = 1
        self.frequency = None
        self.bias_code = 15.0
        self.amplitude = 0.0
        self.oscillating = False
        self.error = 0.0

        # stimuli, set by the caller
        self.ref_offset_s = 0.0              # reference phase step
        self.ref_tone = None                 # (amplitude s, frequency Hz, phase rad)
        self.supply_tone = None              # (amplitude V, frequency Hz)
        self.offset_hz = 0.0                 # free-running frequency step
        self.drift_k_per_s = 0.0
        self.start_s = parameters.dco_start_s

        self._gain_key = None
        self._gain = None
        self._detector = 1 - math.exp(-self.period / parameters.detector_tau_s)
        self.dco_sigma = 0.0
        self.ldo_sigma = 0.0
        self.dac_sigma = 0.0
        if noise:
            f_dco = DIVIDE * self.f_ref
            level = 10 ** (parameters.dco_pn_1mhz_dbc / 10)
            c = level * 1e12 / f_dco ** 2
            self.dco_sigma = math.sqrt(c * self.period)
            self.ldo_sigma = parameters.ldo_noise_v * math.sqrt(self.f_ref / 2)
            self.dac_sigma = parameters.dac_noise_v * math.sqrt(self.f_ref / 2)

    def _draw(self):
        if self._next >= self.block:
            self._draws = self.random.standard_normal((self.block, 5)).tolist()
            self._next = 0
        row = self._draws[self._next]
        self._next += 1
        return row

    def dco_hz(self, coarse, fine, t):
        p = self.p
        bias = _lerp(p.bias_hz, self.bias_code) - p.bias_hz[p.bias_reference]
        drift = p.drift_hz_per_k * self.drift_k_per_s * t
        return p.band_hz[coarse] + p.fine_hz[fine] * fine_scale(p, coarse) + bias + drift + self.offset_hz

    def _gains(self):
        """Supply tone gains: (rail Hz, DIV delay s, REF delay s, lock shift s), each per volt and complex."""
        key = self.supply_tone
        if self._gain_key != key:
            p = self.p
            frequency = key[1]
            ldo = path_gain(p.ldo_psr, frequency)
            clock = path_gain(p.clock_ldo_psr, frequency)
            dac = path_gain(p.dac_supply, frequency)
            self._gain = (p.push_vdco_hz_per_v * ldo + p.push_vb_hz_per_v * dac + p.push_vdd_hz_per_v,
                          p.div_vdd_s_per_v + p.div_clock_s_per_v * clock, p.ref_clock_s_per_v * clock,
                          p.lock_clock_s_per_v * clock)
            self._gain_key = key
        return self._gain

    def _supply(self, t):
        """Supply tone as (DIV delay s, REF delay s, lock shift s) at time t."""
        if self.supply_tone is None:
            return 0.0, 0.0, 0.0
        amplitude, frequency = self.supply_tone
        _, div, ref, lock = self._gains()
        rotor = amplitude * complex(math.cos(2 * math.pi * frequency * t), math.sin(2 * math.pi * frequency * t))
        return (div * rotor).real, (ref * rotor).real, (lock * rotor).real

    def _supply_cycles(self, t0, t1):
        """Extra DCO cycles from the supply tone between t0 and t1, integrated exactly."""
        if self.supply_tone is None:
            return 0.0
        amplitude, frequency = self.supply_tone
        rate = self._gains()[0] * amplitude
        omega = 2 * math.pi * frequency
        integral = (complex(math.cos(omega * t1), math.sin(omega * t1))
                    - complex(math.cos(omega * t0), math.sin(omega * t0))) / (1j * omega)
        return (rate * integral).real

    def _reference_shift(self, t):
        shift = self.ref_offset_s
        if self.ref_tone is not None:
            amplitude, frequency, phase = self.ref_tone
            shift += amplitude * math.sin(2 * math.pi * frequency * t + phase)
        return shift

    def _amplitude_target(self, coarse):
        p = self.p
        return _lerp(p.amplitude_v, self.bias_code) * (1 + p.amplitude_band_slope * (coarse - 16))

    def cycle(self, coarse, fine, dac, div_rst, search, hold=False, div_rst_late=None):
        """Codes the logic presents just after a REF rising edge; returns (tdc word, comparator bit) of that edge.

        The word is the one the logic captures on the following falling edge. The
        codes then act on the DCO from code_delay_s after the edge to the next edge.
        div_rst_late is the divider reset from the falling edge on, where it differs.
        """
        p = self.p
        draws = self._draw() if self.noise else (0.0, 0.0, 0.0, 0.0, 0.0)
        t = self.time
        div_delay, ref_delay, lock_shift = self._supply(t)
        if self.frequency is None:
            self.frequency = self.dco_hz(coarse, fine, t)

        # TDC WORD OF THIS EDGE
        if self.oscillating and self.counting and self.released_at is not None and self.released_at < t:
            error = -self.phase / self.frequency + div_delay - ref_delay - self._reference_shift(t)
            if search:
                error -= p.replica_s
            # The arbiter pairs START with the nearest DIV edge, so the error wraps at half a
            # divider period only after every delay and shift has moved START and STOP.
            div_period = DIVIDE / self.frequency
            if not -div_period / 2 <= error < div_period / 2:
                error = (error + div_period / 2) % div_period - div_period / 2
            error += draws[0] * p.ref_noise_s + draws[1] * p.tdc_noise_s
            self.error = error
            sign_threshold = p.sign_s + lock_shift + (-0.5 if self.last_sign else 0.5) * p.hysteresis_s
            sign = 1 if error > sign_threshold else 0
            word = sign
            for index in range(4):
                if error > p.lead_s[index]:
                    word |= 2 << index
                if error < p.lag_s[index]:
                    word |= 32 << index
        else:
            # No STOP edge reaches the arbiter, so START leads.
            self.error = math.nan
            sign, word = 1, 0b000011111
        self.last_sign = sign
        comparator = int(self.amplitude > p.trip_v)

        # BIAS AND AMPLITUDE
        if dac != self.bias_code:
            tau = p.vb_tau_hold_s if hold else p.vb_tau_s
            self.bias_code += (dac - self.bias_code) * (1 - math.exp(-self.period / tau))
            if abs(dac - self.bias_code) < 1e-6:
                self.bias_code = float(dac)
        target = self._amplitude_target(coarse) if self.oscillating else 0.0
        self.amplitude += (target - self.amplitude) * self._detector

        # DCO OVER THE CYCLE
        new = self.dco_hz(coarse, fine, t)
        new += draws[2] * self.ldo_sigma * p.push_vdco_hz_per_v + draws[3] * self.dac_sigma * p.push_vb_hz_per_v
        delay = min(p.code_delay_s, self.period)
        advance = self.frequency * delay + new * (self.period - delay)
        advance += self._supply_cycles(t, t + self.period)
        advance += draws[4] * self.dco_sigma * new
        self.frequency = new

        if not self.oscillating and t + self.period >= self.start_s:
            self.oscillating = True
        late = div_rst if div_rst_late is None else div_rst_late
        if late:
            self.counting = False
            self.released_at = None
            self.phase = 0.0
        elif div_rst or not self.counting:
            # A release on the falling edge moves every DIV edge by half a period.
            shift = self.period / 2 if div_rst else 0.0
            self.counting = True
            self.released_at = t + shift
            self.phase = -(p.release_offset_s(new) + shift) * new
        if self.counting and self.oscillating:
            self.phase += advance
            while self.phase >= DIVIDE:
                self.phase -= DIVIDE
        self.total += advance
        self.time = t + self.period
        self.cycles += 1
        return word, comparator

    def output_error_s(self):
        """DCO time error against the ideal output at this edge, positive when late."""
        return (DIVIDE * self.cycles - self.total) / (DIVIDE * self.f_ref)

    def lock_in(self, coarse, fine):
        """Place the divider on the reference at these codes, as if long locked."""
        self.oscillating = True
        self.counting = True
        self.released_at = -self.period
        self.frequency = self.dco_hz(coarse, fine, self.time)
        self.phase = (-self.p.sign_s * self.frequency) % DIVIDE
        self.amplitude = self._amplitude_target(coarse)


# FILTER COPY
# A bit-true copy of rtl/pi_filter.sv. Registers change only in load() and
# step(), each one rising clock edge, and the codes read back are the
# registered ones, as the RTL gives them while load is low. Widths follow the
# RTL: W = 10 + FRAC bits signed for the integrator, 10 bits for whole LSB.

def _wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class FilterCopy:
    # gain tables in 1/8 LSB for |e| of 1 to 5, except the finer inner weights set in weights()
    TRACK_PROP = (None, 8 * 8, 16 * 8, 24 * 8, 32 * 8)
    TRACK_INTEG = (None, 2, 3, 3, 3)
    ACQ_PROP = (2 * 8, 16 * 8, 24 * 8, 32 * 8, 40 * 8)
    ACQ_INTEG = (None, 2, 3, 4, 5)

    def __init__(self, frac=10, edge=8, landing_min=16, step_start=84, step_min=64, step_max=104, acq_flips=16,
                 refine_delay=128):
        self.frac = frac
        self.edge = edge
        self.landing_min = landing_min
        self.step_start = step_start
        self.step_min = step_min
        self.step_max = step_max
        self.acq_flips = acq_flips
        self.refine_delay = refine_delay
        self.width = 10 + frac
        self.one = 1 << frac
        self.reset()

    def reset(self):
        self.integ = 0
        self.sd_acc = 0
        self.coarse = 0
        self.fine = 0
        self.tracking = False
        self.settle_count = 0
        self.last_negative = False
        self.band_step = self.step_start
        self.refine_pending = False
        self.refine_up = False
        self.refine_count = 0
        self.landing = 0
        self.handover = False

    def load(self, coarse, fine, track):
        """One clock edge with load asserted."""
        self.tracking = bool(track)
        self.settle_count = 0
        self.last_negative = False
        self.refine_pending = False
        self.integ = _wrap(fine << self.frac, self.width)
        self.sd_acc = 0
        self.coarse = coarse
        self.fine = fine
        self.handover = False

    def weights(self, magnitude):
        """(proportional, integral) weights in 2^-FRAC LSB for |e| in the present gear."""
        one = self.one
        if magnitude > 5 or magnitude == 0:
            return 0, 0
        if self.tracking:
            prop = 13 * one // 128 if magnitude == 1 else self.TRACK_PROP[magnitude - 1] * one // 8
            integ = one // 1024 if magnitude == 1 else self.TRACK_INTEG[magnitude - 1] * one // 8
        else:
            prop = self.ACQ_PROP[magnitude - 1] * one // 8
            integ = one // 32 if magnitude == 1 else self.ACQ_INTEG[magnitude - 1] * one // 8
        return prop, integ

    def step(self, error, enable=True):
        """One clock edge with load low; error is the signed TDC code (-5 to 5)."""
        if not -8 <= error <= 7:
            raise ValueError(f"error {error} does not fit the 4-bit port")
        width, frac, short = self.width, self.frac, 10
        negative = error < 0
        magnitude = (-error if negative else error) & 7
        prop_weight, integ_weight = self.weights(magnitude)
        ki_term = -integ_weight if negative else integ_weight
        prop_term = -prop_weight if negative else prop_weight
        small = magnitude == 1
        flipped = negative != self.last_negative
        settled = (enable and not self.tracking and small and flipped
                   and self.settle_count == self.acq_flips - 1)

        # integrator and hand-over
        integ_sum = _wrap(self.integ + ki_term, width)
        sum_int = _wrap(integ_sum >> frac, short)
        step = self.band_step
        room_up = sum_int - step >= self.landing_min
        room_down = sum_int + step <= 127 - self.landing_min
        coarse_next, integ_next, handover = self.coarse, integ_sum, False
        if self.tracking and sum_int > 127 - self.edge and self.coarse != 31 and room_up:
            coarse_next, integ_next, handover = self.coarse + 1, _wrap(integ_sum - (step << frac), width), True
        elif self.tracking and sum_int < self.edge and self.coarse != 0 and room_down:
            coarse_next, integ_next, handover = self.coarse - 1, _wrap(integ_sum + (step << frac), width), True
        elif integ_sum < 0:
            integ_next = 0
        elif integ_sum > (128 << frac) - 1:
            integ_next = (128 << frac) - 1
        self.handover = handover

        # sigma-delta and proportional path
        code_value = _wrap(integ_next + prop_term, width)
        sd_sum = self.sd_acc + (code_value & (self.one - 1))
        code_sum = _wrap((code_value >> frac) + (sd_sum >> frac), width)

        if not enable:
            return self.coarse, self.fine

        # band step refinement, read before the gear moves
        moved = _wrap(_wrap(self.integ >> frac, short) - self.landing, short)
        refined = _wrap(step - moved if self.refine_up else step + moved, short)
        if handover:
            self.refine_pending = True
            self.refine_up = coarse_next > self.coarse
            self.refine_count = 0
            self.landing = _wrap(integ_next >> frac, short)
        elif self.tracking and self.refine_pending:
            if self.refine_count == self.refine_delay - 1:
                self.refine_pending = False
                self.band_step = min(max(refined, self.step_min), self.step_max) & 127
            self.refine_count = (self.refine_count + 1) & 127

        # gear
        self.last_negative = negative
        if handover:
            self.tracking = False
            self.settle_count = 0
        elif not self.tracking:
            if not small:
                self.settle_count = 0
            elif settled:
                self.tracking = True
            elif flipped:
                self.settle_count = (self.settle_count + 1) & 31

        self.integ = integ_next
        self.sd_acc = sd_sum & (self.one - 1)
        self.coarse = coarse_next
        self.fine = min(max(code_sum, 0), 127)
        return self.coarse, self.fine


def therm_bin(fine):
    """Bank words of a fine code: (therm, bin)."""
    return (0x7F >> (7 - (fine >> 4))) & 0x7F, fine & 0xF


# CLOSED LOOP

def fine_scale(parameters, coarse):
    """Fine step in a band against the band where the fine step was measured.

    A fine unit pulls the tank by a fixed share of its capacitance, so its step goes as f^3.
    """
    return (parameters.band_hz[coarse] / parameters.band_hz[parameters.fine_band]) ** 3


def settled_codes(parameters, f_ref_hz):
    """Coarse and fine codes nearest the target with the fine code inside its band's overlap."""
    target = DIVIDE * f_ref_hz
    best = None
    for coarse in range(32):
        fine = (target - parameters.band_hz[coarse]) / (parameters.fine_lsb_hz * fine_scale(parameters, coarse))
        if 16 <= fine <= 111:
            margin = min(fine, 127 - fine)
            if best is None or margin > best[2]:
                best = (coarse, fine, margin)
    if best is None:
        raise ValueError(f"no band holds {target / 1e9:.4f} GHz with room for the fine code")
    return best[0], int(round(best[1]))


def run_locked(parameters, f_ref_hz, seed, cycles, noise=True, settle=2000, stimulus=None, filter_copy=None):
    """Closed loop in tracking from the codes nearest the target; returns per-cycle records after settling.

    stimulus(plant, cycle) may set the plant's stimuli before each cycle.
    """
    plant = Plant(parameters, f_ref_hz, seed, noise=noise)
    coarse, fine = settled_codes(parameters, f_ref_hz)
    plant.offset_hz = DIVIDE * f_ref_hz - plant.dco_hz(coarse, fine, 0.0)
    plant.bias_code = float(parameters.bias_reference)
    plant.lock_in(coarse, fine)
    filt = filter_copy or FilterCopy()
    filt.load(coarse, fine, True)

    total = settle + cycles
    errors = np.empty(total)
    outputs = np.empty(total)
    fines = np.empty(total, dtype=int)
    coarses = np.empty(total, dtype=int)
    for index in range(total):
        if stimulus is not None:
            stimulus(plant, index - settle)
        word, _ = plant.cycle(filt.coarse, filt.fine, parameters.bias_reference, 0, 0, hold=True)
        errors[index] = plant.error
        outputs[index] = plant.output_error_s()
        filt.step(tdc_error(word))
        fines[index] = filt.fine
        coarses[index] = filt.coarse
    keep = slice(settle, total)
    return {"error_s": errors[keep], "output_s": outputs[keep], "fine": fines[keep], "coarse": coarses[keep]}


def step_response(parameters, kind, size, cycles, f_ref_hz=150e6, seed=1, noise=True, settle=2000, before=10):
    """Response to a step applied in lock: kind "phase" (DIV late by size seconds) or "frequency"
    (the DCO slow by size fine LSB). Returns (error_s, fine) from `before` cycles ahead of the step."""
    if kind not in ("phase", "frequency"):
        raise ValueError(f"unknown step kind {kind!r}")
    lsb = parameters.fine_lsb_hz

    def stimulus(plant, cycle):
        if cycle == 0:
            if kind == "phase":
                plant.ref_offset_s -= size
            else:
                plant.offset_hz -= size * lsb

    record = run_locked(parameters, f_ref_hz, seed, cycles + before, noise=noise, settle=settle - before,
                        stimulus=lambda plant, cycle: stimulus(plant, cycle - before))
    return record["error_s"], record["fine"]



# FIGURES FROM THE TIME-DOMAIN MODEL
# Every run starts in lock at the settled codes with the model's seeded noise,
# and its length is a count of reference cycles.

JITTER_CYCLES = 1 << 17
JITTER_SEGMENT = 1 << 16
JITTER_BAND_HZ = (10e3, 75e6)
# A tone run shares its seed with the jitter run, which therefore also serves as its
# tone-free twin and must be at least as long.
TONE_CYCLES = 1 << 17
TONE_S = 0.5e-12
TONES_HZ = (0.1e6, 0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.4e6, 2.0e6, 2.8e6, 4.0e6, 5.6e6, 8.0e6, 11e6, 16e6)
SUPPLY_CYCLES = 1 << 14
SUPPLY_V = 0.01
SUPPLY_HZ = (0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6)
SETTLE_CYCLES = 2000


def coherent(frequency, f_ref, cycles):
    """The nearest frequency with a whole number of periods in the run."""
    return max(1, round(frequency * cycles / f_ref)) * f_ref / cycles


def lock_in(series, frequency, f_ref):
    """Complex amplitude of a sine at frequency in a series sampled once a reference cycle."""
    series = np.asarray(series, dtype=float)
    if series.size < 2 or not np.all(np.isfinite(series)):
        raise ValueError("lock-in needs a finite series of two or more samples")
    index = np.arange(series.size)
    rotor = np.exp(-2j * np.pi * frequency / f_ref * index)
    return 2 * np.mean((series - series.mean()) * rotor)


def integrated_jitter(series, f_ref, band=JITTER_BAND_HZ, segment=JITTER_SEGMENT):
    """rms of a time-error series sampled at f_ref, integrated over band (up to f_ref/2)."""
    from scipy import signal
    series = np.asarray(series, dtype=float)
    if series.size < segment or not np.all(np.isfinite(series)):
        raise ValueError("the jitter series is shorter than one segment or not finite")
    frequency, density = signal.welch(series, fs=f_ref, nperseg=segment, detrend="linear", window="hann")
    inside = (frequency >= band[0]) & (frequency <= min(band[1], f_ref / 2))
    if inside.sum() < 2:
        raise ValueError("the band holds fewer than two frequency bins")
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))


def bandwidth_and_peaking(frequencies, transfer):
    """-3 dB frequency, by log interpolation, and peaking in dB (0 when flat) of a closed-loop transfer."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(transfer)))
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("tone frequencies must rise")
    if gain_db[0] < -3:
        raise ValueError("the transfer is already below -3 dB at the lowest tone")
    below = np.nonzero(gain_db < -3)[0]
    if below.size == 0:
        corner = float(frequencies[-1])
    else:
        upper = below[0]
        lower = upper - 1
        share = (gain_db[lower] + 3) / (gain_db[lower] - gain_db[upper])
        corner = float(np.exp(np.log(frequencies[lower]) + share * np.log(frequencies[upper] / frequencies[lower])))
    return corner, max(0.0, float(np.max(gain_db)))


def tone_gain(output, free, reference, frequency, f_ref):
    """Complex transfer from reference to output at one tone, read against a tone-free twin run.

    The twin has the same seed, so its noise is taken off the output sample by sample
    and only the loop's response to the tone, and the decisions it changed, remain.
    """
    output, free, reference = (np.asarray(series, dtype=float) for series in (output, free, reference))
    if not output.size == free.size == reference.size:
        raise ValueError("the tone run, its twin and the reference differ in length")
    drive = lock_in(reference, frequency, f_ref)
    if not abs(drive) > 0:
        raise ValueError("the reference holds no tone at this frequency")
    return lock_in(output - free, frequency, f_ref) / drive


def tone_transfer(parameters, f_ref, frequency, seed, cycles=TONE_CYCLES, amplitude=TONE_S, free=None):
    """Output over reference phase at one tone, in lock with noise.

    free is the output of the same run without the tone (seed, settle and length
    alike), and is run here when not given.
    """
    def stimulus(plant, cycle):
        if cycle == 0:
            plant.ref_tone = (amplitude, frequency, 0.0)

    if free is None:
        free = run_locked(parameters, f_ref, seed, cycles, settle=SETTLE_CYCLES)["output_s"]
    record = run_locked(parameters, f_ref, seed, cycles, settle=SETTLE_CYCLES, stimulus=stimulus)
    times = (SETTLE_CYCLES + 1 + np.arange(cycles)) / f_ref
    reference = amplitude * np.sin(2 * np.pi * frequency * times)
    return tone_gain(record["output_s"], free, reference, frequency, f_ref)


def supply_pp(parameters, f_ref, frequency, seed, cycles=SUPPLY_CYCLES, amplitude=SUPPLY_V):
    """Peak-to-peak output time modulation from a supply sine, in lock with noise."""
    def stimulus(plant, cycle):
        if cycle == 0:
            plant.supply_tone = (amplitude, frequency)

    record = run_locked(parameters, f_ref, seed, cycles, settle=SETTLE_CYCLES, stimulus=stimulus)
    return 2 * abs(lock_in(record["output_s"], frequency, f_ref))


def loop_figures(parameters, f_ref, seed=1):
    """jitter_ps, dj_supply_ps, bw_mhz and peaking_db at one reference frequency, with the parts behind them."""
    record = run_locked(parameters, f_ref, seed, JITTER_CYCLES, settle=SETTLE_CYCLES)
    jitter = integrated_jitter(record["output_s"], f_ref)
    free = record["output_s"][:TONE_CYCLES]
    tones = sorted({coherent(frequency, f_ref, TONE_CYCLES) for frequency in TONES_HZ})
    transfer = [tone_transfer(parameters, f_ref, frequency, seed, free=free) for frequency in tones]
    bandwidth, peaking = bandwidth_and_peaking(tones, transfer)
    supplies = [coherent(frequency, f_ref, SUPPLY_CYCLES) for frequency in SUPPLY_HZ]
    pp = [supply_pp(parameters, f_ref, frequency, seed + 100 + index) for index, frequency in enumerate(supplies)]
    worst = supplies[int(np.argmax(pp))]
    paths = {name: supply_pp(only_path(parameters, name), f_ref, worst, seed + 100) * 1e12 for name in SUPPLY_PATHS}
    return {"jitter_ps": jitter * 1e12, "dj_supply_ps": max(pp) * 1e12, "bw_mhz": bandwidth / 1e6,
            "peaking_db": peaking, "dj_supply_worst_mhz": worst / 1e6, "paths": paths,
            "transfer": list(zip(tones, [abs(value) for value in transfer])), "supply": list(zip(supplies, pp))}


SUPPLY_PATHS = {
    "vdco": ("push_vdco_hz_per_v",),
    "vb": ("push_vb_hz_per_v",),
    "vdd": ("push_vdd_hz_per_v",),
    "divider": ("div_vdd_s_per_v",),
    "clock": ("div_clock_s_per_v", "ref_clock_s_per_v", "lock_clock_s_per_v"),
}


def only_path(parameters, name):
    """The parameters with every supply path but one set to zero gain."""
    keep = SUPPLY_PATHS[name]
    silenced = {field: 0.0 for path in SUPPLY_PATHS.values() for field in path if field not in keep}
    # Rail and VB noise reach the DCO through the same pushing, so a silenced path loses its noise too.
    return dataclasses.replace(parameters, **silenced)


# The specification bounds the bandwidth on both sides, so the worst reference
# frequency is the one nearest either bound.
BANDWIDTH_BOUNDS_MHZ = (0.8, 3.0)


def worst_bandwidth(bandwidths, bounds=BANDWIDTH_BOUNDS_MHZ):
    if not bandwidths:
        raise ValueError("no bandwidth to choose from")
    return min(bandwidths, key=lambda value: min(value - bounds[0], bounds[1] - value))


# COCOTB AROUND THE MODEL

def run_cocotb(parameters_path, folder):
    """The logic's cocotb run at this corner; returns its results, and raises when it did not run."""
    results_path = Path(folder) / "cocotb_results.json"
    if results_path.exists():
        results_path.unlink()
    # Each corner builds and logs in its own folder: the corners run at once, and a
    # shared build folder let one corner's records and results stand in another's.
    environment = dict(os.environ, TIDRA_MODEL_PARAMS=str(parameters_path), TIDRA_COCOTB_RESULTS=str(results_path),
                       TIDRA_COCOTB_BUILD=str((Path(folder) / "cocotb").resolve()))
    with open(Path(folder) / "cocotb.log", "w") as log:
        completed = subprocess.run(["make", "-s", "cocotb"], cwd=Path(__file__).resolve().parent.parent,
                                   env=environment, stdout=log, stderr=subprocess.STDOUT)
    if not results_path.exists():
        raise RuntimeError(f"cocotb wrote no results (exit {completed.returncode}); see {folder}/cocotb.log")
    results = json.loads(results_path.read_text())
    for name in ("failures", "lock_us", "lock_fallback_us", "handover_error_ps", "cases"):
        if name not in results:
            raise RuntimeError(f"cocotb results lack {name}")
    return results, completed.returncode


# MODEL BENCH

def bench():
    from tidra import blocks, spice
    start = time.process_time()
    env = blocks.Environment()
    report = {}
    parameters = blocks.measure(env, report=report)
    parameters_path = env.folder / "model_parameters.json"
    parameters.to_json(parameters_path)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    print(f"dco_pn_1mhz_dbc = {parameters.dco_pn_1mhz_dbc:.2f}")
    for name, cpu in env.cpu.items():
        print(f"cpu_deck_{name}_s = {cpu:.1f}")

    model_start = time.process_time()
    worst = {}
    bandwidths = []
    for f_ref in REFERENCES_HZ:
        figures = loop_figures(parameters, f_ref)
        label = f"{f_ref / 1e6:.0f}"
        for name in ("jitter_ps", "dj_supply_ps", "bw_mhz", "peaking_db"):
            print(f"{name.split('_')[0]}_{label}_{name.split('_', 1)[1]} = {figures[name]:.4g}")
            worst[name] = max(worst.get(name, -math.inf), figures[name])
        bandwidths.append(figures["bw_mhz"])
        print(f"dj_{label}_worst_mhz = {figures['dj_supply_worst_mhz']:.4g}")
        for path, value in figures["paths"].items():
            print(f"dj_{label}_{path}_ps = {value:.4g}")
        for frequency, gain in figures["transfer"]:
            print(f"transfer_{label}_{frequency / 1e3:.0f}k_db = {20 * math.log10(gain):.3f}")
    print(f"cpu_model_s = {time.process_time() - model_start:.1f}")

    results, status = run_cocotb(parameters_path, env.folder)
    print(f"cocotb_exit = {status}")
    for case, entry in sorted(results["cases"].items()):
        print(f"case_{case} = {int(bool(entry.get('passed')))}")

    worst["bw_mhz"] = worst_bandwidth(bandwidths)
    for name in ("jitter_ps", "dj_supply_ps", "bw_mhz", "peaking_db"):
        print(f"{name} = {worst[name]:.4g}")
    print(f"logic_failures = {int(results['failures'])}")
    # A figure whose cases failed is left out, so its row reads as not measured.
    for name in ("lock_us", "lock_fallback_us", "handover_error_ps"):
        if results[name] is None:
            print(f"warning: cocotb gave no {name}", file=sys.stderr)
        else:
            print(f"{name} = {float(results[name]):.4g}")
    print(f"cpu_python_s = {time.process_time() - start:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidra.model")
    parser.parse_args(argv)
    from tidra import measure, spice
    try:
        return bench()
    except (spice.SimulationError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
