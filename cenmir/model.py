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
    output_conductance: float = 0.0  # N10's cascoded source and sink together
    gate_capacitance: float = 0.0
    diode_capacitance: float = 0.0
    gate_conductance: float = 0.0   # M9 as a diode
    diode_conductance: float = 0.0  # MCG seen from PD
    gate_release: float = 0.0  # GP at the clamp's release less its settled dark level
    diode_release: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} is not a number: {value!r}")
        for name in ("ibias", "input_gain", "mirror_gain", "source_ratio", "sink_ratio", "lsb",
                     "node_capacitance", "follower_gain", "integration"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("output_conductance", "gate_capacitance", "diode_capacitance", "gate_conductance",
                     "diode_conductance"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")

    @property
    def input_taus(self):
        """The poles at PD and GP that the photocurrent passes on its way to M10a."""
        taus = []
        for capacitance, conductance in ((self.diode_capacitance, self.diode_conductance),
                                         (self.gate_capacitance, self.gate_conductance)):
            if capacitance and not conductance:
                raise ModelError("a node capacitance without its conductance has no pole")
            taus.append(capacitance / conductance if conductance else 0.0)
        return taus

    @property
    def node_tau(self):
        """N10's own time constant, infinite for an ideal source and sink."""
        return self.node_capacitance / self.output_conductance if self.output_conductance else math.inf


@dataclass(frozen=True)
class Mismatch:
    """Relative errors of one pixel's devices against their corner's parameters."""

    source: float = 0.0        # M10a against M9
    sink: float = 0.0          # M6a against M2
    lsb: float = 0.0           # the DAC's unit


# printed names and their scale to SI
PRINTED = {
    "ibias": ("ibias_ua", 1e-6), "input_gain": ("input_gain", 1), "mirror_gain": ("mirror_gain", 1),
    "source_ratio": ("source_ratio", 1), "sink_ratio": ("sink_ratio", 1), "lsb": ("lsb_na", 1e-9),
    "node_capacitance": ("node_ff", 1e-15), "follower_gain": ("follower_gain", 1),
    "integration": ("integration_ns", 1e-9), "output_conductance": ("output_ns", 1e-9),
    "gate_capacitance": ("gate_ff", 1e-15), "diode_capacitance": ("diode_ff", 1e-15),
    "gate_conductance": ("gate_us", 1e-6), "diode_conductance": ("diode_us", 1e-6),
    "gate_release": ("gate_release_mv", 1e-3), "diode_release": ("diode_release_mv", 1e-3),
}


def printed(pixel):
    """The parameters under the names that the model bench prints."""
    return {name: getattr(pixel, field) / scale for field, (name, scale) in PRINTED.items()}


def from_printed(figures):
    """A Pixel from the figures that the model bench printed."""
    missing = [name for name, _ in PRINTED.values() if name not in figures]
    if missing:
        raise ModelError(f"no {', '.join(missing)} among the printed figures")
    return Pixel(**{field: figures[name] * scale for field, (name, scale) in PRINTED.items()})


# offset and trim

def offset_current(pixel, code, done=False, mismatch=Mismatch()):
    """Dark current left on N10: M10a's copy less M6a and the DAC at code, and the half cell under DONE."""
    if not 0 <= code <= LAST_CODE or code != int(code):
        raise ModelError(f"code {code} is not a 5-bit code")
    source = pixel.ibias * pixel.source_ratio * (1 + mismatch.source)
    sink = pixel.ibias * pixel.sink_ratio * (1 + mismatch.sink)
    trim = (code + 0.5 * bool(done)) * pixel.lsb * (1 + mismatch.lsb)
    return source - sink - trim


def returned_charge(pixel, gate_step, diode_step):
    """Charge that reaches N10 as GP and PD settle back by these steps. A low GP lets M10a copy more; a
    high PD starves MCG."""
    gate = pixel.gate_capacitance * gate_step
    diode = pixel.diode_capacitance * diode_step
    return -pixel.mirror_gain * (gate + pixel.input_gain * diode)


def release_charge(pixel):
    """Charge that reaches N10 after each reset as GP and PD move from the clamp's levels to their own."""
    return returned_charge(pixel, pixel.gate_release, pixel.diode_release)


def node_volts(pixel, current, charge=0.0):
    """N10's move over the integration window for a steady current and a charge at its start, with the
    node leaking through the source's and sink's output conductance."""
    window, tau = pixel.integration, pixel.node_tau
    if math.isinf(tau):
        return (current * window + charge) / pixel.node_capacitance
    return current / pixel.output_conductance * -math.expm1(-window / tau) + charge / pixel.node_capacitance * math.exp(-window / tau)


def kept_share(pixel, start, stop):
    """Share of a charge delivered evenly from start to stop, in s after the reset ends, that N10 still
    holds at STROBE."""
    if not 0 <= start < stop <= pixel.integration:
        raise ModelError(f"a charge from {start} to {stop} s is not inside the {pixel.integration} s window")
    tau = pixel.node_tau
    if math.isinf(tau):
        return 1.0
    return tau / (stop - start) * (math.exp(-(pixel.integration - stop) / tau) - math.exp(-(pixel.integration - start) / tau))


def dark_signal(pixel, code, done=False, mismatch=Mismatch()):
    """OUT10 less OUTR at STROBE in a dark frame."""
    current = offset_current(pixel, code, done, mismatch)
    return pixel.follower_gain * node_volts(pixel, current, release_charge(pixel))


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
    """The ten search frames from the mid code down, as trim_sar runs them: each trial's settle
    frame, whose decision is ignored, then its compare frame. noise() gives one input-referred
    sample a frame. Returns the final code."""
    code = MID_CODE
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        settle, sample = (noise(), noise()) if noise else (0.0, 0.0)
        if not decision(dark_signal(pixel, trial, False, mismatch), comparator_offset, sample):
            trial &= ~bit
        code = trial if bit == 1 else trial | (bit >> 1)
    return code


# conversion gain

def passed_share(taus, start, stop, window):
    """Share of a photocurrent that flows evenly from start to stop which has passed two poles by the
    end of the window: the step response 1 - (t1 exp(-t/t1) - t2 exp(-t/t2)) / (t1 - t2), averaged."""
    first, second = sorted(taus, reverse=True)
    if first <= 0:
        return 1.0
    if math.isclose(first, second, rel_tol=1e-6):
        second = first * (1 - 1e-6)
    near, far = window - stop, window - start

    def tail(tau):
        # integral of tau exp(-t / tau) from near to far
        return tau * tau * (math.exp(-near / tau) - math.exp(-far / tau)) if tau > 0 else 0.0

    return 1 - (tail(first) - tail(second)) / (first - second) / (stop - start)


def conversion_gain(pixel, start, stop):
    """Volts at N10 for one electron of photocharge collected evenly from start to stop, in s after the
    reset ends."""
    passed = passed_share(pixel.input_taus, start, stop, pixel.integration)
    kept = kept_share(pixel, start, stop)
    return ELECTRON * pixel.input_gain * pixel.mirror_gain / pixel.node_capacitance * passed * kept


# three branches

@dataclass(frozen=True)
class Branch:
    """One integration branch as the HDR curve needs it."""

    mirror_gain: float        # its copy of M9's step
    node_capacitance: float
    follower_gain: float
    swing: float              # its output's rise from dark to saturation

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"branch {field.name} must be a positive number, not {value!r}")


def branch_signal(pixel, branch, photocurrent):
    """A branch's output less its dark level for a steady photocurrent over the window, clipped at its
    swing."""
    charge = photocurrent * pixel.input_gain * branch.mirror_gain * pixel.integration
    return min(branch.follower_gain * charge / branch.node_capacitance, branch.swing)


def branch_full_scale(pixel, branch):
    """The photocurrent at which a branch reaches its swing."""
    return branch.swing * branch.node_capacitance / (branch.follower_gain * pixel.input_gain * branch.mirror_gain * pixel.integration)


# lag

def lag_share(pixel, gate_left, diode_left, swing):
    """Share of a saturated frame's OUT10 swing seen in the next dark frame: what GP and PD still hold at
    the end of the reset beyond a dark frame's clamp levels returns through the mirror like the release."""
    if swing <= 0:
        raise ModelError(f"lag needs a positive swing, not {swing}")
    return abs(pixel.follower_gain * node_volts(pixel, 0.0, returned_charge(pixel, gate_left, diode_left))) / swing


# noise

def noise_electrons(pixel, frequencies, densities, kelvin, follower_volts):
    """Input-referred rms electrons: the window integral of the current noise at N10, N10's reset, the
    clamp's release on PD and GP, and the follower's own noise at OUT10."""
    window = window_charge_noise(frequencies, densities, pixel.integration)
    carried = pixel.input_gain * pixel.mirror_gain
    node_reset = math.sqrt(BOLTZMANN * kelvin * pixel.node_capacitance) / carried
    clamp = math.sqrt(BOLTZMANN * kelvin * (pixel.diode_capacitance + pixel.gate_capacitance))
    follower = follower_volts / pixel.follower_gain * pixel.node_capacitance / carried
    charge = math.sqrt((window / carried) ** 2 + node_reset ** 2 + clamp ** 2 + follower ** 2)
    return charge / ELECTRON
