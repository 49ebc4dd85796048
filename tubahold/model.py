"""Error-and-noise model of the sample-and-hold, one held sample at a time.

A held sample is

    y[n] = S(xs[n]) + g * (ns[n] + nh[n]) + step * (code - 16)

where xs[n] is the differential charge sampled through the bootstrapped switches at the instant

    t[n] = t0 + n / fs + k * dvdd(t0 + n / fs)

which the supply's deviation dvdd from its mean (a tone, white noise or both) moves by k seconds per volt. Each side
tracks its input with the time constant tau = (Rsource + Ron(v) + Rtop + r * dvdd) * Cs, whose switches conduct
better as the supply rises (r < 0), which shortens the lag and so also moves the instant. S is the static transfer of
the whole transistor S/H read on a staircase of DC levels, g its slope, ns and nh the sampled kT/C and hold-phase OTA
noise (input-referred, seeded), and the last term the trim. S already holds the finite gain, the OTA's static curve,
charge injection and the settling and slew over the real hold time, because the held output is reset in every
sampling phase. For the spur breakdown S is split into the OTA curve (from the OTA's gain at mid swing and at full
swing), settling and slew (from the OTA step), and the rest of the staircase, which is mostly charge injection. The
split adds up to S, so no term is counted twice.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from tubahold import spectrum, trim

FS = 10e6
AMPLITUDE = 0.8  # differential peak of 1.6 Vppd
VCM = 0.85
TERMS = ("tracking", "timing", "ota_curve", "settling", "static_rest", "noise", "trim")
TRACK_SPAN = 12  # time constants of tracking integrated before each sampling instant
TRACK_STEPS = 240


class ModelError(ValueError):
    pass


def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return array


def _positive(name, value):
    array = _finite(name, value)
    if np.any(array <= 0):
        raise ModelError(f"parameter {name} must be positive: {value!r}")
    return array


@dataclass
class Tracking:
    """Each side's bottom plate follows its input through the source, the bootstrapped switch and the top-plate switch."""

    volts: np.ndarray  # input levels of the switch's on-resistance curve
    ohms: np.ndarray  # bootstrapped switch on-resistance at those levels
    series_ohms: float  # source and top-plate switch
    capacitance: float  # sampling capacitor, F
    ohms_per_volt: float = 0.0  # change of both switches' on-resistance with the supply

    def __post_init__(self):
        self.volts = _finite("tracking.volts", self.volts)
        self.ohms = _positive("tracking.ohms", self.ohms)
        if self.volts.shape != self.ohms.shape or self.volts.size < 2 or np.any(np.diff(self.volts) <= 0):
            raise ModelError("tracking needs an on-resistance curve of rising levels, one resistance per level")
        _finite("tracking.series_ohms", self.series_ohms)
        _positive("tracking.capacitance", self.capacitance)
        _finite("tracking.ohms_per_volt", self.ohms_per_volt)

    def tau(self, volts, dvdd=0.0):
        ohms = np.interp(volts, self.volts, self.ohms) + self.series_ohms + self.ohms_per_volt * dvdd
        return ohms * self.capacitance

    def sampled(self, side, times, dvdd=0.0):
        """The bottom plate at each sampling instant, for one side's input waveform side(t).

        dvdd is the supply's deviation over the tracking before each instant.
        """
        tau_max = float(np.max(self.tau(self.volts)))
        start = times - TRACK_SPAN * tau_max
        dt = (times - start) / TRACK_STEPS

        # first-order lag as the starting state, so the start-up transient is short
        slope = (side(start + 1e-12) - side(start - 1e-12)) / 2e-12
        volts = side(start) - self.tau(side(start), dvdd) * slope

        def rate(t, v):
            return (side(t) - v) / self.tau(v, dvdd)

        t = start
        for _ in range(TRACK_STEPS):
            k1 = rate(t, volts)
            k2 = rate(t + dt / 2, volts + dt / 2 * k1)
            k3 = rate(t + dt / 2, volts + dt / 2 * k2)
            k4 = rate(t + dt, volts + dt * k3)
            volts = volts + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t = t + dt
        return volts


@dataclass
class Supply:
    """Deviation of vdd from its mean: a tone and white noise."""

    tone_volts: float = 0.0  # peak
    tone_hz: float = 0.0
    noise_density: float = 0.0  # V/sqrt(Hz)
    noise_bandwidth: float = 0.0  # Hz

    def __post_init__(self):
        for name in ("tone_volts", "tone_hz", "noise_density", "noise_bandwidth"):
            if _finite(f"supply.{name}", getattr(self, name)) < 0:
                raise ModelError(f"supply.{name} is negative")

    @property
    def noise_rms(self):
        return self.noise_density * math.sqrt(self.noise_bandwidth)

    def deviation(self, times, rng):
        """dvdd at each time. The noise is drawn afresh at each time, as white noise seen at the sampling instants."""
        tone = self.tone_volts * np.sin(2 * math.pi * self.tone_hz * times)
        noise = rng.normal(0, self.noise_rms, np.shape(times)) if self.noise_rms > 0 else 0.0
        return tone + noise


@dataclass
class Settling:
    """Hold-phase settling from the reset output: slew, then one time constant, for the real hold time."""

    tau: float  # s
    slew: float  # V/s, differential
    hold_time: float  # s

    def __post_init__(self):
        for name in ("tau", "slew", "hold_time"):
            _positive(f"settling.{name}", getattr(self, name))

    def error(self, target):
        """Held value less target, for a hold that starts at zero."""
        size = np.abs(target)
        linear_from = np.minimum(size, self.slew * self.tau)
        slewing = (size - linear_from) / self.slew
        remaining = np.clip(self.hold_time - slewing, 0, None)
        short = np.where(self.hold_time >= slewing, linear_from * np.exp(-remaining / self.tau),
                         size - self.slew * self.hold_time)
        return -np.sign(target) * short


@dataclass
class Parameters:
    static: np.ndarray  # polynomial of the staircase, lowest order first: held output against sampled input (V)
    gain_mid: float  # OTA open-loop gain at mid swing (V/V)
    gain_swing: float  # OTA open-loop gain with the output at full swing (V/V)
    beta: float  # hold-loop feedback factor
    tracking: Tracking
    settling: Settling
    sampled_noise: float  # sampled kT/C, V rms differential, input-referred
    hold_noise: float  # hold-phase OTA noise, V rms differential, input-referred
    trim_step: float  # held offset per trim code, V
    edge_delay: float = 0.0  # sampling instant's shift per volt of vdd, s/V; positive is later
    sources: dict = field(default_factory=dict)  # block run behind each parameter

    def __post_init__(self):
        self.static = _finite("static", self.static)
        if self.static.ndim != 1 or self.static.size < 2:
            raise ModelError("static needs an offset and a slope at least")
        for name in ("gain_mid", "gain_swing", "beta"):
            _positive(name, getattr(self, name))
        for name in ("sampled_noise", "hold_noise"):
            if _finite(name, getattr(self, name)) < 0:
                raise ModelError(f"parameter {name} is negative")
        if _finite("trim_step", self.trim_step) == 0:
            raise ModelError("a trim step of zero cannot trim")
        _finite("edge_delay", self.edge_delay)

    @property
    def offset(self):
        return float(self.static[0])

    @property
    def slope(self):
        return float(self.static[1])

    def static_transfer(self, volts):
        return np.polynomial.polynomial.polyval(volts, self.static)

    def ota_curve(self, volts):
        """Nonlinear part of the closed-loop error of an OTA whose inverse gain rises with the output squared.

        With 1/A(y) = (1 + c y^2) / A0 the input error is (y + c y^3 / 3) / A0 and the held output loses it over beta.
        """
        curvature = (self.gain_mid / self.gain_swing - 1) / AMPLITUDE ** 2
        return -curvature * volts ** 3 / (3 * self.beta * self.gain_mid)

    def static_rest(self, volts):
        """The staircase less its line, the OTA curve and the settling: charge injection and what else is static."""
        line = self.offset + self.slope * volts
        return self.static_transfer(volts) - line - self.ota_curve(volts) - self.settling.error(volts)

    def trim_code(self, seed=None):
        """The tester's binary search run on the model's own offset.

        With a seed, each read carries one held sample's noise, as the tester reads one hold a code.
        """
        rng = np.random.default_rng(seed) if seed is not None else None
        spread = self.slope * math.hypot(self.sampled_noise, self.hold_noise)

        def read(code):
            noise = rng.normal(0, spread) if rng is not None else 0.0
            return self.offset + self.trim_step * (code - trim.MIDDLE) + noise

        return trim.search(read).code


def coherent_frequency(n, signal_bin, fs=FS):
    if n < 64 or n & (n - 1):
        raise ModelError(f"a record of {n} points: the model takes a power of two of 64 or more")
    try:
        spectrum.check_bin(signal_bin, n)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from error
    return signal_bin * fs / n


def record(params, n, signal_bin, terms=TERMS, seed=1, amplitude=AMPLITUDE, fs=FS, phase=0.0, start=0.0, supply=None):
    """n held samples of a full-scale sine on signal_bin with the chosen terms, in V differential.

    The first sampling instant is at start, on the same time axis as the input and the supply.
    """
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ModelError(f"unknown model terms {sorted(unknown)}")
    frequency = coherent_frequency(n, signal_bin, fs)
    times = start + np.arange(n) / fs
    omega = 2 * math.pi * frequency

    def wave(t):
        return amplitude * np.sin(omega * t + phase)

    # SAMPLING INSTANTS
    # The supply noise has a generator of its own, so the circuit's noise does not
    # change when a supply is added.
    dvdd = np.zeros(n)
    if "timing" in terms and supply is not None:
        dvdd = supply.deviation(times, np.random.default_rng([seed, 1]))
    instants = times + params.edge_delay * dvdd

    # SAMPLED CHARGE
    sampled = wave(instants)
    if "tracking" in terms:
        positive = params.tracking.sampled(lambda t: VCM + wave(t) / 2, instants, dvdd)
        negative = params.tracking.sampled(lambda t: VCM - wave(t) / 2, instants, dvdd)
        sampled = positive - negative

    # HELD OUTPUT
    held = params.offset + params.slope * sampled
    if "ota_curve" in terms:
        held = held + params.ota_curve(sampled)
    if "settling" in terms:
        held = held + params.settling.error(sampled)
    if "static_rest" in terms:
        held = held + params.static_rest(sampled)
    if "noise" in terms:
        rng = np.random.default_rng(seed)
        held = held + params.slope * (rng.normal(0, params.sampled_noise, n) + rng.normal(0, params.hold_noise, n))
    if "trim" in terms:
        held = held + params.trim_step * (params.trim_code(seed if "noise" in terms else None) - trim.MIDDLE)
    return held


def analyse(samples, signal_bin):
    """Spectrum of a model record, whose length sets the bin spacing."""
    samples = np.asarray(samples, dtype=float)
    coherent_frequency(samples.size, signal_bin)
    return spectrum.analyse(samples, samples.size, FS, signal_bin)


def breakdown(params, n, signal_bin, **options):
    """Spectrum of each term on its own, over the ideal line of the staircase's slope."""
    result = {}
    for term in TERMS:
        if term in ("timing", "noise", "trim"):
            continue
        result[term] = analyse(record(params, n, signal_bin, terms=(term,), **options), signal_bin)
    return result


def spur_dbc(result, harmonic):
    """Level of one harmonic in dBc, or -inf when that bin is empty."""
    target = spectrum.alias_bin(harmonic, result.signal_bin, result.n)
    for spur in result.spurs:
        if spur.bin == target:
            return spur.dbc
    return -math.inf
