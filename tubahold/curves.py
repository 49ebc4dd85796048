"""Curves of the datasheet, each drawn from the files that one sign-off run left in its folder."""

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tubahold import held, spectrum  # noqa: E402

DPI = 72
SHORT_RECORD, SHORT_BIN = 64, 31
LONG_RECORD, LONG_BIN = 4096, 2003
HOLD_CYCLES = 13  # the step bench's last hold starts on this falling clock edge
SETTLE_READ = 45e-9
FINAL_READ = 390e-9
SETTLE_BAND_MV = 0.8
ERROR_FLOOR_MV = 1e-5  # a log axis cannot show the exact zeros of a settled record
READ_LINE = re.compile(r"^read: code\s*(\d+) at (\d+\.\d+) V gives ([+-]\d+\.\d+) mV$")
TESTER_SUPPLY = "1.80"


class CurveError(ValueError):
    pass


# INPUTS

def held_record(path, n):
    """The held differential output of a two-column record (sample index, volts) of exactly n samples."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing (the model bench writes it)")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from error
    if table.shape != (n, 2):
        raise CurveError(f"{path}: expected {n} rows of sample index and volts, found {table.shape[0]} rows of {table.shape[1]}")
    index = table[:, 0]
    if not np.array_equal(index, index[0] + np.arange(n)):
        raise CurveError(f"{path}: the sample index does not count up by one")
    return table[:, 1]


def trim_reads(path):
    """Reads, chosen code and step per code of one trim run, from its command.log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing (the trim bench writes it)")
    reads, figures = [], {}
    for line in path.read_text().splitlines():
        match = READ_LINE.match(line.strip())
        if match:
            reads.append((int(match[1]), match[2], float(match[3])))
        elif " = " in line:
            name, _, value = line.partition(" = ")
            figures[name.strip()] = value.strip()
    try:
        code, step = int(figures["code"]), float(figures["step_mv"])
    except (KeyError, ValueError) as error:
        raise CurveError(f"{path}: no code or step_mv line ({error})") from error
    tester = [(read_code, value) for read_code, supply, value in reads if supply == TESTER_SUPPLY]
    if not any(read_code == code for read_code, _ in tester):
        raise CurveError(f"{path}: no read of the chosen code {code} at {TESTER_SUPPLY} V")
    return tester, code, step


def settling_error(time, differential, clock, vdd):
    """Time into the step bench's last hold, and the error against the held value 390 ns in, in mV."""
    falling = held.rising_edges(time, -clock, -vdd / 2)
    if falling.size < HOLD_CYCLES:
        raise CurveError(f"{falling.size} falling clock edges, the last hold starts on edge {HOLD_CYCLES}")
    start = falling[HOLD_CYCLES - 1]
    if time[-1] < start + FINAL_READ:
        raise CurveError(f"the record ends at {time[-1]:.4e} s, before the final read at {start + FINAL_READ:.4e} s")
    final = np.interp(start + FINAL_READ, time, differential)
    inside = (time >= start) & (time <= start + FINAL_READ)
    return time[inside] - start, np.abs(differential[inside] - final) * 1e3, abs(np.interp(start + SETTLE_READ, time, differential) - final) * 1e3


# FIGURES

def bin_levels(result):
    """dBc at every bin from DC to Nyquist, the signal at 0 and DC left out."""
    levels = np.full(result.n // 2 + 1, np.nan)
    for spur in result.spurs:
        levels[spur.bin] = spur.dbc
    levels[result.signal_bin] = 0.0
    return levels


def spectrum_figure(folder, out, label):
    folder = Path(folder)
    transistor = spectrum.analyse(held_record(folder / "transistor_64.txt", SHORT_RECORD), SHORT_RECORD, held.FS, SHORT_BIN)
    short_model = spectrum.analyse(held_record(folder / "model_64.txt", SHORT_RECORD), SHORT_RECORD, held.FS, SHORT_BIN)
    long_model = spectrum.analyse(held_record(folder / "model_4096.txt", LONG_RECORD), LONG_RECORD, held.FS, LONG_BIN)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6))

    # 64 POINTS, TRANSISTORS AND MODEL
    bins = np.arange(SHORT_RECORD // 2 + 1)
    upper.stem(bins, bin_levels(transistor), bottom=-140, basefmt=" ", label="transistors")
    upper.plot(bins, bin_levels(short_model), "x", color="tab:red", label="model")
    upper.set_ylim(-140, 5)
    upper.set_xlabel("bin of 64 at 10 MS/s")
    upper.set_ylabel("dBc")
    upper.legend(loc="lower right", fontsize=8)
    upper.set_title(f"{label}, 64 points on bin 31: SFDR {transistor.sfdr_db:.1f} dB on transistors, "
                    f"{short_model.sfdr_db:.1f} dB on the model", fontsize=10)

    # 4096 POINTS, MODEL WITH NOISE
    levels = bin_levels(long_model)
    lower.plot(np.arange(levels.size) * held.FS / LONG_RECORD / 1e6, levels, lw=0.6)
    lower.set_ylim(-160, 5)
    lower.set_xlabel("MHz")
    lower.set_ylabel("dBc")
    lower.set_title(f"model, 4096 points on bin 2003: SNDR {long_model.sndr_db:.1f} dB, SFDR {long_model.sfdr_db:.1f} dB",
                    fontsize=10)

    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return transistor, short_model, long_model


def ripple_figure(folder, vdd, ripple_hz, out, label):
    folder = Path(folder)
    if not (folder / "held.txt").is_file():
        raise CurveError(f"{folder / 'held.txt'} is missing (the ripple bench writes it)")
    tone = spectrum.coherent_bin(ripple_hz, held.FS, held.RECORD)
    run = held.fft_run(folder, vdd, {"ripple": tone})
    read = run.early
    below, above = spectrum.sideband_bins(read.signal_bin, tone, held.RECORD)

    figure, axes = plt.subplots(figsize=(7, 4))
    bins = np.arange(held.RECORD // 2 + 1)
    levels = bin_levels(read)
    axes.stem(bins, levels, bottom=-140, basefmt=" ")
    marked = [tone, below, above]
    axes.plot(marked, levels[marked], "o", ms=8, mfc="none", mec="tab:red", label="supply tone and its sidebands")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("bin of 64 at 10 MS/s")
    axes.set_ylabel("dBc")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"{label}, 40 mVpp on vdd at bin {tone}: SFDR {read.sfdr_db:.1f} dB, "
                   f"sidebands {max(read.dbc(below), read.dbc(above)):.1f} dBc", fontsize=10)

    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return read


def settling_figure(folder, vdd, out, label):
    path = Path(folder) / "step.txt"
    if not path.is_file():
        raise CurveError(f"{path} is missing (the step bench writes it)")
    time, wave = held.read_wrdata(path, ["differential", "clk"])
    since, error, at_read = settling_error(time, wave["differential"], wave["clk"], vdd)

    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogy(since * 1e9, np.maximum(error, ERROR_FLOOR_MV), lw=0.9)
    axes.axhline(SETTLE_BAND_MV, color="tab:red", lw=0.8, ls="--", label="0.8 mV")
    axes.axvline(SETTLE_READ * 1e9, color="grey", lw=0.8, ls=":")
    axes.plot([SETTLE_READ * 1e9], [max(at_read, ERROR_FLOOR_MV)], "ko", ms=5, label=f"45 ns: {at_read:.3g} mV")
    axes.set_ylim(ERROR_FLOOR_MV, 2e3)
    axes.set_xlim(0, FINAL_READ * 1e9)
    axes.set_xlabel("time into the hold (ns)")
    axes.set_ylabel("error against the value at 390 ns (mV)")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"{label}, 1.6 V differential step", fontsize=10)

    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return at_read


def trim_figure(log, out, label):
    reads, code, step = trim_reads(log)
    chosen = [value for read_code, value in reads if read_code == code][-1]

    figure, axes = plt.subplots(figsize=(7, 4))
    codes = np.arange(32)
    axes.plot(codes, chosen + step * (codes - code), color="grey", lw=0.8, label=f"{step:.3f} mV a code")
    axes.axhline(0, color="black", lw=0.5)
    axes.plot([c for c, _ in reads], [v for _, v in reads], "o", ms=5, label="reads at 1.80 V")
    orders = {}
    for order, (read_code, value) in enumerate(reads, 1):
        orders.setdefault(read_code, (value, []))[1].append(str(order))
    for read_code, (value, numbers) in orders.items():
        axes.annotate(", ".join(numbers), (read_code, value), textcoords="offset points", xytext=(6, -11), fontsize=7)
    axes.plot([code], [chosen], "s", ms=11, mfc="none", mec="tab:red", label=f"chosen code {code}: {chosen:+.3f} mV")
    axes.set_xlim(-0.5, 31.5)
    axes.set_xlabel("trim code (offset binary, 16 is the middle)")
    axes.set_ylabel("held offset (mV)")
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"{label}, reads numbered in the tester's order", fontsize=10)

    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return code, chosen
