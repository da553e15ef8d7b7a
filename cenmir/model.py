"""Pixel model: the equations of the 10 fF branch, fitted per corner from block runs."""

import math
from dataclasses import dataclass, fields

from cenmir.measure import BOLTZMANN, ELECTRON, window_charge_noise

MID_CODE = 16
LAST_CODE = 31


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Pixel:
    """One corner's parameters. Currents in A, capacitances in F, times in s."""

    ibias: float
    input_gain: float          # M9's current step over the photocurrent step
    mirror_gain: float         # M10a's current step over M9's
    source_ratio: float        # M10a's dark current over IBIAS
    sink_ratio: float          # M6a's current over IBIAS, every DAC bit off
    lsb: float                 # DAC current of one code step
    node_capacitance: float    # N10 with its branch, follower and wire
    follower_gain: float       # OUT10 step over N10 step
    integration: float         # end of reset to STROBE

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} is not a number: {value!r}")
        for name in ("ibias", "input_gain", "mirror_gain", "source_ratio", "sink_ratio", "lsb",
                     "node_capacitance", "follower_gain", "integration"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")


@dataclass(frozen=True)
class Mismatch:
    """Relative errors of one pixel's devices against their corner's parameters."""

    source: float = 0.0        # M10a against M9
    sink: float = 0.0          # M6a against M2
    lsb: float = 0.0           # the DAC's unit


# offset and trim

def offset_current(pixel, code, done=False, mismatch=Mismatch()):
    """Dark current left on N10: M10a's copy less M6a and the DAC at code, and the half cell under DONE."""
    if not 0 <= code <= LAST_CODE or code != int(code):
        raise ModelError(f"code {code} is not a 5-bit code")
    source = pixel.ibias * pixel.source_ratio * (1 + mismatch.source)
    sink = pixel.ibias * pixel.sink_ratio * (1 + mismatch.sink)
    trim = (code + 0.5 * bool(done)) * pixel.lsb * (1 + mismatch.lsb)
    return source - sink - trim


def node_volts(pixel, current):
    """N10's move over the integration window for a steady current."""
    return current * pixel.integration / pixel.node_capacitance


def dark_signal(pixel, code, done=False, mismatch=Mismatch()):
    """OUT10 less OUTR at STROBE in a dark frame."""
    return pixel.follower_gain * node_volts(pixel, offset_current(pixel, code, done, mismatch))


def lsb_volts(pixel):
    """The step of OUT10 for one code."""
    return pixel.follower_gain * node_volts(pixel, pixel.lsb)


def null_code(pixel, mismatch=Mismatch(), comparator_offset=0.0):
    """The code, as a real number, at which the comparator sees no difference before DONE."""
    return (dark_signal(pixel, 0, False, mismatch) + comparator_offset) / lsb_volts(pixel) / (1 + mismatch.lsb)


def decision(signal, comparator_offset=0.0, noise=0.0):
    """High when OUT10 is above OUTR at the strobe; offset and noise are input-referred volts."""
    return signal + comparator_offset + noise > 0


def search(pixel, mismatch=Mismatch(), comparator_offset=0.0, noise=None):
    """The five trial frames from the mid code down, as trim_sar runs them; noise() gives one
    input-referred sample a decision. Returns the final code."""
    code = MID_CODE
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        sample = noise() if noise else 0.0
        if not decision(dark_signal(pixel, trial, False, mismatch), comparator_offset, sample):
            trial &= ~bit
        code = trial if bit == 1 else trial | (bit >> 1)
    return code


# conversion gain

def conversion_gain(pixel):
    """Volts at N10 for one electron of photocharge."""
    return ELECTRON * pixel.input_gain * pixel.mirror_gain / pixel.node_capacitance


def output_gain(pixel):
    """Volts at OUT10 for one electron."""
    return pixel.follower_gain * conversion_gain(pixel)


# lag

def lag_share(pixel, gate_step, gate_capacitance, gate_tau, diode_step, diode_capacitance, diode_tau,
              reset, swing):
    """Share of a saturated frame left in the next dark frame's OUT10: the part of GP's and PD's bright
    excursion that the clamp has not removed by the end of the reset returns through the mirror."""
    if min(gate_tau, diode_tau, reset, swing) <= 0:
        raise ModelError("lag needs positive time constants, reset and swing")
    gate = gate_capacitance * gate_step * math.exp(-reset / gate_tau)
    diode = diode_capacitance * diode_step * math.exp(-reset / diode_tau)
    charge = pixel.mirror_gain * (abs(gate) + pixel.input_gain * abs(diode))
    return pixel.follower_gain * charge / pixel.node_capacitance / swing


# noise

def noise_electrons(pixel, frequencies, densities, kelvin, diode_capacitance, gate_capacitance,
                    follower_volts=0.0):
    """Input-referred rms electrons: the window integral of the current noise at N10, N10's reset, the
    clamp's release on PD and GP, and the follower's own noise at OUT10."""
    window = window_charge_noise(frequencies, densities, pixel.integration)
    carried = pixel.input_gain * pixel.mirror_gain
    node_reset = math.sqrt(BOLTZMANN * kelvin * pixel.node_capacitance) / carried
    clamp = math.sqrt(BOLTZMANN * kelvin * (diode_capacitance + gate_capacitance))
    follower = follower_volts / output_gain(pixel) * ELECTRON
    charge = math.sqrt((window / carried) ** 2 + node_reset ** 2 + clamp ** 2 + follower ** 2)
    return charge / ELECTRON
