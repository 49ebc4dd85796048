"""Spectrum of a coherently sampled record: SNDR, SFDR and the spur table."""

import math
from dataclasses import dataclass, field

import numpy as np


class SpectrumError(ValueError):
    pass


@dataclass
class Spur:
    bin: int
    frequency: float
    dbc: float
    harmonic: int | None = None
    labels: list[str] = field(default_factory=list)

    @property
    def source(self):
        names = [f"HD{self.harmonic}"] if self.harmonic else []
        return ", ".join(names + self.labels)


@dataclass
class Spectrum:
    n: int
    fs: float
    signal_bin: int
    signal_amplitude: float
    sndr_db: float
    sfdr_db: float
    spurs: list[Spur] = field(default_factory=list)

    def table(self, rows=8):
        lines = [f"{'bin':>5} {'MHz':>12} {'dBc':>8}  source"]
        for spur in self.spurs[:rows]:
            lines.append(f"{spur.bin:>5} {spur.frequency / 1e6:>12.6f} {spur.dbc:>8.2f}  {spur.source}".rstrip())
        return "\n".join(lines)

    def dbc(self, spur_bin):
        """Level on one bin in dBc, or -inf when that bin is empty."""
        for spur in self.spurs:
            if spur.bin == spur_bin:
                return spur.dbc
        return -math.inf


def coherent_bin(frequency, fs, n):
    """The bin of a coherent input, or an error when the frequency is not on one."""
    cycles = frequency * n / fs
    signal_bin = round(cycles)
    if abs(cycles - signal_bin) > 1e-9 * max(1.0, cycles):
        raise SpectrumError(f"{frequency} Hz is not coherent with {n} points at {fs} Hz ({cycles:.6f} cycles)")
    check_bin(signal_bin, n)
    return signal_bin


def check_bin(signal_bin, n):
    if not 0 < signal_bin < n / 2:
        raise SpectrumError(f"signal bin {signal_bin} lies outside 1 to {n // 2 - 1}")
    if math.gcd(signal_bin, n) != 1:
        raise SpectrumError(f"signal bin {signal_bin} shares a factor with {n} points, so the record repeats itself")


def fold(frequency_bin, n):
    """Bin in 0..n/2 on which a tone on any bin lands after sampling."""
    folded = frequency_bin % n
    return min(folded, n - folded)


def alias_bin(k, signal_bin, n):
    """Bin in 0..n/2 on which harmonic k of the signal lands after sampling."""
    return fold(k * signal_bin, n)


def sideband_bins(signal_bin, tone_bin, n):
    """Bins of the signal's sidebands from a tone that modulates it (signal - tone, signal + tone)."""
    return fold(signal_bin - tone_bin, n), fold(signal_bin + tone_bin, n)


def tone_labels(signal_bin, tones, n):
    """Names for the bins of other tones in the record and of their sidebands on the signal."""
    labels = {}
    for name, tone_bin in tones.items():
        below, above = sideband_bins(signal_bin, tone_bin, n)
        labels.setdefault(fold(tone_bin, n), []).append(name)
        labels.setdefault(below, []).append(f"signal - {name}")
        labels.setdefault(above, []).append(f"signal + {name}")
    return labels


def analyse(samples, n, fs, signal_bin, harmonics=9, tones=None):
    """SNDR and SFDR of n held samples with a rectangular window; the input must sit on signal_bin.

    tones names the bins of other coherent tones in the record (a supply tone, for example), so that
    the spur table marks them and their sidebands on the signal.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size != n:
        raise SpectrumError(f"expected {n} samples, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a non-finite sample")
    check_bin(signal_bin, n)

    # ONE-SIDED POWER, DC AND NYQUIST EXCLUDED
    amplitude = np.abs(np.fft.rfft(record)) * 2 / n
    power = amplitude ** 2 / 2
    power[0] = 0.0
    if n % 2 == 0:
        power[-1] /= 2

    signal = power[signal_bin]
    if signal <= 0:
        raise SpectrumError("no signal on the signal bin")
    rest = power.copy()
    rest[signal_bin] = 0.0
    noise_and_distortion = rest.sum()
    largest = rest.max()

    # SPUR TABLE
    harmonic_of = {}
    for k in range(harmonics, 1, -1):
        harmonic_of[alias_bin(k, signal_bin, n)] = k
    labels = tone_labels(signal_bin, tones or {}, n)
    order = np.argsort(rest)[::-1]
    spurs = [Spur(int(b), b * fs / n, 10 * math.log10(rest[b] / signal), harmonic_of.get(int(b)), labels.get(int(b), []))
             for b in order if rest[b] > 0]

    return Spectrum(
        n=n,
        fs=fs,
        signal_bin=signal_bin,
        signal_amplitude=math.sqrt(2 * signal),
        sndr_db=10 * math.log10(signal / noise_and_distortion) if noise_and_distortion > 0 else math.inf,
        sfdr_db=10 * math.log10(signal / largest) if largest > 0 else math.inf,
        spurs=spurs,
    )
