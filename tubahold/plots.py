"""Plot of an fft run: the held outputs over a few cycles and the 64-point spectrum."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tubahold import held


def plot_fft_run(folder, vdd, out, label):
    run = held.fft_run(folder, vdd)
    time, wave, chosen, result = run.time, run.wave, run.chosen, run.early

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6))

    # OUTPUTS OVER FOUR CYCLES
    window = (time >= chosen[0] - 0.4e-6) & (time <= chosen[0] + 0.02e-6)
    upper.plot(time[window] * 1e6, wave["outp"][window], label="outp")
    upper.plot(time[window] * 1e6, wave["outn"][window], label="outn")
    upper.plot(time[window] * 1e6, wave["clk"][window] * 0.25, color="grey", lw=0.8, label="clk / 4")
    upper.plot(chosen[:1] * 1e6, np.interp(chosen[:1], time, wave["outp"]), "ko", ms=5, label="first read")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("V")
    upper.legend(loc="center left", fontsize=8)

    # SPECTRUM OF THE HELD SAMPLES
    dbc = np.full(result.n // 2 + 1, np.nan)
    for spur in result.spurs:
        dbc[spur.bin] = spur.dbc
    dbc[result.signal_bin] = 0.0
    lower.stem(np.arange(dbc.size), dbc, bottom=-140, basefmt=" ")
    lower.set_ylim(-140, 5)
    lower.set_xlabel("bin of 64 at 10 MS/s")
    lower.set_ylabel("dBc")
    lower.set_title(f"{label}, read as the window opens: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB",
                    fontsize=10)

    figure.tight_layout()
    figure.savefig(out, dpi=72)


if __name__ == "__main__":
    folder, vdd, out, label = sys.argv[1:5]
    plot_fft_run(folder, float(vdd), out, label)
