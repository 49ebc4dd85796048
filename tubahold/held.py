"""Held samples of a transient: the output at the end of each hold phase."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tubahold import spectrum

FS = 10e6
LEAD = 0.2e-9  # the next stage's window opens this long before the clock rises
WINDOW = 1e-9  # and closes this long after it
BAND = 0.1e-3  # the held output stays this close to its value inside the window
RECORD = 64
SIGNAL_HZ = 4.84375e6  # bin 31 of 64
SETTLE = 1e-6  # the CMFB's allowance before the first held sample
FINAL_READS = 4  # a settling record's final value is the mean of this many last reads


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns):
    """Time and one array per named column from an ngspice wrdata file of as many vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if table.shape[1] != 2 * len(columns) or table.shape[0] < 2:
        raise WaveformError(f"{path}: expected {len(columns)} vectors, found {table.shape[1] / 2:g} over {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through threshold, by linear interpolation."""
    above = clock >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def hold_ends(time, clock, vdd):
    """The end of every hold phase: each rising clock edge after the first one, less LEAD."""
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 2:
        raise WaveformError("fewer than two rising clock edges")
    period = np.diff(edges)
    if np.any(np.abs(period * FS - 1) > 0.01):
        raise WaveformError(f"clock period {period.min():.4e} to {period.max():.4e} s, not {1 / FS:.4e} s")
    return edges[0], edges[1:] - LEAD


def samples_after(time, values, ends, start, count):
    """count values at the hold ends from start on."""
    chosen = ends[ends >= start][:count]
    if chosen.size != count:
        raise WaveformError(f"only {chosen.size} hold phases after {start:.3e} s, {count} needed")
    return chosen, np.interp(chosen, time, values)


def settled_after(ends, outside, first_edge, unsettled_from):
    """Time from first_edge to the read after the last one outside its band; never, if that read is unsettled_from
    or later."""
    last = np.flatnonzero(outside)
    if last.size and last[-1] >= unsettled_from:
        return math.inf
    index = 0 if not last.size else last[-1] + 1
    return ends[index] - first_edge


def settle_time(ends, common_mode, first_edge, period, tolerance=1e-3):
    """Time from first_edge to the hold end after which the common mode stays within tolerance of its final value.

    The input repeats every period held samples, so the final value of each hold is the one a period later.
    """
    compared = len(common_mode) - period
    if compared < 1:
        raise WaveformError(f"{len(common_mode)} hold phases hold no full period of {period} after the first")
    error = np.abs(common_mode[:compared] - common_mode[period:])
    return settled_after(ends, error > tolerance, first_edge, compared - 1)


def settle_to_final(ends, values, first_edge, tolerance=1e-3, tail=FINAL_READS):
    """Time from first_edge to the read after which values stay within tolerance of their final value, the mean
    of the last tail reads. A record that is still outside the tolerance among its last tail reads never settles."""
    if len(values) <= tail:
        raise WaveformError(f"{len(values)} reads hold no more than the {tail} that set the final value")
    final = np.mean(values[-tail:])
    return settled_after(ends, np.abs(values - final) > tolerance, first_edge, len(values) - tail)


def last_rise(time, values, threshold):
    """The time from which values stay at or above threshold to the end of the record, by linear interpolation."""
    below = np.flatnonzero(values < threshold)
    if not below.size:
        return time[0]
    index = below[-1]
    if index == values.size - 1:
        raise WaveformError(f"the record ends below {threshold:.4g}")
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def valid_time(time, values, edges, tolerance=BAND):
    """Least time, over the given clock edges, from the edge until values leave their held level by tolerance.

    The held level is read LEAD before each edge; a record that moves before that read counts from the read.
    """
    least = math.inf
    for edge in edges:
        start = edge - LEAD
        level = np.interp(start, time, values)
        after = np.flatnonzero((time > start) & (np.abs(values - level) > tolerance))
        if not after.size:
            raise WaveformError(f"the output never leaves its held level after the edge at {edge:.4e} s")
        index = after[0]
        previous = max(index - 1, 0)
        span = values[index] - values[previous]
        fraction = 1.0 if span == 0 else np.clip((level + np.sign(span) * tolerance - values[previous]) / span, 0, 1)
        crossing = max(time[previous] + fraction * (time[index] - time[previous]), start)
        least = min(least, crossing - edge)
    return least


@dataclass
class FftRun:
    time: np.ndarray
    wave: dict
    first_edge: float
    ends: np.ndarray
    chosen: np.ndarray
    early: spectrum.Spectrum
    late: spectrum.Spectrum

    @property
    def sndr_db(self):
        return min(self.early.sndr_db, self.late.sndr_db)

    @property
    def sfdr_db(self):
        return min(self.early.sfdr_db, self.late.sfdr_db)


def fft_run(folder, vdd, tones=None):
    """The fft bench's run: its waveforms, every hold end, and the spectra of 64 held samples taken from SETTLE on,
    once where the window opens and once where it closes. tones names the bins of other tones in the record."""
    time, wave = read_wrdata(Path(folder) / "held.txt", ["outp", "outn", "clk"])
    first_edge, ends = hold_ends(time, wave["clk"], vdd)
    differential = wave["outp"] - wave["outn"]
    chosen, early = samples_after(time, differential, ends, first_edge + SETTLE, RECORD)
    closing = chosen + LEAD + WINDOW
    if closing[-1] > time[-1]:
        raise WaveformError(f"the record ends at {time[-1]:.4e} s, before the last window closes at {closing[-1]:.4e} s")
    late = np.interp(closing, time, differential)
    signal_bin = spectrum.coherent_bin(SIGNAL_HZ, FS, RECORD)
    return FftRun(time, wave, first_edge, ends, chosen, spectrum.analyse(early, RECORD, FS, signal_bin, tones=tones),
                  spectrum.analyse(late, RECORD, FS, signal_bin, tones=tones))
