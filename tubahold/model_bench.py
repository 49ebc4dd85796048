"""Model bench: the block runs at this corner, the model's parameters from them, and its spectra against a transistor run."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tubahold import decks, held, model, spectrum, trim

PERIOD = 1 / held.FS
FIRST_EDGE = 20e-9
WARM_CYCLES = 9  # CMFB from the operating point before the first read
# Differential input levels of the staircase, one clock cycle each. Each level follows
# one of the opposite sign, as each held sample of an input near half the sample rate
# does, so what a hold keeps of the one before enters the static curve as the spectra
# see it. The lead level is not read.
LEAD = 0.8
LEVELS = np.array([level for size in np.linspace(0.8, 0.08, 10) for level in (-size, size)] + [0.0])
STEP_CODE = trim.MIDDLE + 8  # second trim code, read after the staircase
CODE_CYCLES = 2  # the second hold after a code change is read
FIT_ORDER = 7
RON_BIN = 0.02  # V, width of the levels over which the switch's on-resistance is averaged
SOURCE_OHMS = 50
MINUTES = 20  # longest block run
SHORT_RECORD, SHORT_BIN = 64, 31
LONG_RECORD, LONG_BIN = 4096, 2003
NOISE_SEED = 2003
NOISE_TEMP = 85  # as the noise row; at -40 C the sampling switch's DC gate falls below the noise bench's guard
SUPPLY_STEP = 0.02  # V, towards the middle of the supply range, as the clocks bench steps
PS_PER_MV = 1e-12 / 1e-3  # in s/V
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

STAIRCASE = """tuba-hold static staircase
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
vsupply vdd 0 {{vdd}}
vground vss 0 0

* REFERENCES
vref vcm_src 0 0.85
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* STIMULUS
* One differential level a clock cycle, changed with 1 ns edges just after clk
* rises, so no held output is disturbed before it is read.
vinp inp_src 0 pwl({positive})
vinn inn_src 0 pwl({negative})
rinp inp_src inp 50
rinn inn_src inn 50
cpadp inp vss 1p
cpadn inn vss 1p
vclk clk_src 0 pulse(0 {{vdd}} {first_edge} 200p 200p 49.8n 100n)
rclk clk_src clk 100

* Code 16, then code {step_code} for the last reads.
vtrim4 trim4_src 0 {{vdd}}
vtrim3 trim3_src 0 pwl(0 0 {code_time} 0 {code_rise} {{vdd}})
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vcm clk trim4 trim3 trim2 trim1 trim0 tuba_hold

* LOAD
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ANALYSIS
* Same tolerance as the fft bench, whose spectrum the model is held against.
.options reltol=1e-4 klu
.tran 100p {stop} 0 1n

.control
save v(outp) v(outn) v(clk) v(xdut.p2)
run
wrdata staircase.txt v(outp) v(outn) v(clk) v(xdut.p2)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# BLOCK RUNS

def spice_environment(folder):
    """ngspice on one thread with the kit's behaviour, from a start-up file of this run."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder)}


def simulate(folder, name, text, supply=None):
    """Run one deck in its own subfolder, at the corner's supply or the one given; returns the printed figures and
    the subfolder."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"])
    if supply is not None:
        corner, count = re.subn(r"^\.param\s+vdd\s*=.*$", f".param vdd={supply}", header.read_text(),
                                flags=re.IGNORECASE | re.MULTILINE)
        if count != 1:
            raise BenchError(f"{name}: the corner's header sets vdd {count} times, not once")
        header = where / "header.spice"
        header.write_text(corner)
    deck = where / "run.sp"
    deck.write_text(decks.compose(text, header, os.environ["SIGNOFF_NETLIST"], Path.cwd()))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, env=spice_environment(where), text=True,
                              capture_output=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {MINUTES} minutes") from error
    log = done.stdout + done.stderr
    (where / "run.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "Timestep too small" in line
              or "simulation(s) aborted" in line]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({failed[0] if failed else f'exit {done.returncode}'}); see {where / 'run.log'}")
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    print(f"block run {name}: {len(figures)} figures")
    return figures, where


def need(figures, name, run):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{run} printed no {name}")
    return figures[name]


# STAIRCASE

def staircase_deck():
    levels = [0.0] * WARM_CYCLES + [LEAD] + list(LEVELS) + [0.0] * CODE_CYCLES
    positive, negative = ["0 0.85"], ["0 0.85"]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        change = FIRST_EDGE + cycle * PERIOD + 1e-9
        for points, sign in ((positive, 1), (negative, -1)):
            points.append(f"{change:.4e} {0.85 + sign * levels[cycle - 1] / 2:.6f}")
            points.append(f"{change + 1e-9:.4e} {0.85 + sign * levels[cycle] / 2:.6f}")
    code_time = FIRST_EDGE + (WARM_CYCLES + 1 + len(LEVELS)) * PERIOD + 1e-9
    stop = FIRST_EDGE + len(levels) * PERIOD + 1e-9
    text = STAIRCASE.format(positive=" ".join(positive), negative=" ".join(negative), first_edge=FIRST_EDGE,
                            step_code=STEP_CODE, code_time=f"{code_time:.4e}", code_rise=f"{code_time + 1e-9:.4e}",
                            stop=f"{stop:.4e}")
    return text, len(levels)


def staircase_reads(where, vdd, cycles):
    """Held outputs of every cycle, the hold time from p2 rising to the read, and the two trim reads."""
    time, wave = held.read_wrdata(where / "staircase.txt", ["outp", "outn", "clk", "p2"])
    first_edge, ends = held.hold_ends(time, wave["clk"], vdd)
    if ends.size < cycles:
        raise BenchError(f"staircase: {ends.size} holds, {cycles} needed")
    ends = ends[:cycles]
    values = np.interp(ends, time, wave["outp"] - wave["outn"])
    p2_rises = held.rising_edges(time, wave["p2"], vdd / 2)
    hold_times = []
    for end in ends:
        before = p2_rises[p2_rises < end]
        if not before.size or end - before[-1] > PERIOD:
            raise BenchError(f"staircase: no p2 edge in the period before the read at {end:.4e} s")
        hold_times.append(end - before[-1])
    stairs = values[WARM_CYCLES + 1:WARM_CYCLES + 1 + len(LEVELS)]
    offset = values[WARM_CYCLES - 1]
    stepped = values[-1]
    return stairs, offset, stepped, float(np.mean(hold_times))


# OTHER BLOCKS

def switch_curve(where):
    """The bootstrapped switch's on-resistance against its input, averaged over bins of RON_BIN."""
    time, wave = held.read_wrdata(where / "ron.txt", ["input", "ohms"])
    inside = wave["ohms"] > 0
    if inside.sum() < 100:
        raise BenchError("switch: too few on-resistance points")
    volts, ohms = wave["input"][inside], wave["ohms"][inside]
    edges = np.arange(0.45, 1.25 + RON_BIN / 2, RON_BIN)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        chosen = (volts >= low) & (volts < high)
        if chosen.any():
            centres.append((low + high) / 2)
            means.append(float(np.median(ohms[chosen])))
    if len(centres) < 0.9 * (len(edges) - 1):
        raise BenchError(f"switch: the on-resistance covers {len(centres)} of {len(edges) - 1} bins from 0.45 to 1.25 V")
    return np.array(centres), np.array(means)


def step_constants(where):
    """Slew (differential, V/s) and the linear time constant (s) of the OTA's full-scale step at 100 ns."""
    time, wave = held.read_wrdata(where / "step.txt", ["outp", "outn"])
    output = wave["outp"] - wave["outn"]
    after = time >= 100e-9
    final = float(np.mean(output[time >= 250e-9]))
    start = float(np.interp(99e-9, time, output))
    size = abs(final - start)
    if size < 1.0:
        raise BenchError(f"ota: the step is {size:.3f} V, not full scale")
    progress = (output - start) / (final - start)
    quarter = time[after][np.argmax(progress[after] >= 0.25)]
    three_quarters = time[after][np.argmax(progress[after] >= 0.75)]
    slew = 0.5 * size / (three_quarters - quarter)
    error = np.abs(output - final)

    def last_above(level):
        index = np.flatnonzero(after & (error > level))
        if not index.size:
            raise BenchError(f"ota: the step never leaves {level} V of its final value")
        return time[index[-1]]

    tau = (last_above(1e-3) - last_above(10e-3)) / math.log(10)
    if not tau > 0:
        raise BenchError("ota: no linear settling between 10 mV and 1 mV")
    return slew, tau


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def ripple_supply(text):
    """The supply tone of the ripple deck, its sin(centre peak frequency ...) on vsupply."""
    match = re.search(r"^vsupply\s+vdd\s+\S+\s+sin\(\s*\S+\s+(\S+)\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError("ripple: no sine on vsupply")
    return model.Supply(tone_volts=spice_number(match.group(1)), tone_hz=spice_number(match.group(2)))


# MODEL

def fit_static(levels, values):
    """Least-squares polynomial of the held output against the input level."""
    scale = np.max(np.abs(levels))
    coefficients = np.polynomial.polynomial.polyfit(levels / scale, values, FIT_ORDER)
    static = coefficients / scale ** np.arange(FIT_ORDER + 1)
    residue = values - np.polynomial.polynomial.polyval(levels, static)
    return static, float(np.max(np.abs(residue)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()

    # BLOCK RUNS AT THIS CORNER
    text, cycles = staircase_deck()
    _, where = simulate(folder, "staircase", text)
    stairs, offset_16, offset_24, hold_time = staircase_reads(where, vdd, cycles)

    switch_text = (root / "benches/switch.sp").read_text()
    switch, where = simulate(folder, "switch", switch_text)
    ron_volts, ron_ohms = switch_curve(where)
    top_ohms = need(switch, "ron_top_ohm", "switch")

    # Both switches' gates swing to vdd, so their on-resistance falls as it rises.
    stepped_supply = vdd - SUPPLY_STEP if vdd > 1.8 else vdd + SUPPLY_STEP
    stepped, where = simulate(folder, "switch_stepped", switch_text, supply=stepped_supply)
    stepped_volts, stepped_ohms = switch_curve(where)
    ron_change = np.interp(model.VCM, stepped_volts, stepped_ohms) - np.interp(model.VCM, ron_volts, ron_ohms)
    top_change = need(stepped, "ron_top_ohm", "switch_stepped") - top_ohms
    ohms_per_volt = (ron_change + top_change) / (stepped_supply - vdd)

    ota, where = simulate(folder, "ota", (root / "benches/ota.sp").read_text())
    slew, tau = step_constants(where)
    gain_mid = 10 ** (need(ota, "gain_mid_db", "ota") / 20)
    gain_swing = 10 ** (need(ota, "gain_swing_db", "ota") / 20)

    title, body = (root / "benches/noise.sp").read_text().split("\n", 1)
    noise, _ = simulate(folder, "noise", f"{title}\n.temp {NOISE_TEMP}\n{body}")
    beta = need(noise, "beta", "noise")
    capacitance = need(noise, "cs_pf", "noise") * 1e-12

    clocks, _ = simulate(folder, "clocks", (root / "benches/clocks.sp").read_text())
    edge_ps_per_mv = need(clocks, "edge_signed_ps_per_mv", "clocks")
    sampling_delay = need(clocks, "sampling_delay_ps", "clocks") * 1e-12

    # PARAMETERS
    static, fit_residue = fit_static(LEVELS, stairs)
    params = model.Parameters(
        static=static,
        gain_mid=gain_mid,
        gain_swing=gain_swing,
        beta=beta,
        tracking=model.Tracking(ron_volts, ron_ohms, SOURCE_OHMS + top_ohms, capacitance, ohms_per_volt),
        settling=model.Settling(tau, slew, hold_time),
        sampled_noise=need(noise, "sampled_uv", "noise") * 1e-6,
        hold_noise=need(noise, "hold_uv", "noise") * 1e-6,
        trim_step=(offset_24 - offset_16) / (STEP_CODE - trim.MIDDLE),
        edge_delay=edge_ps_per_mv * PS_PER_MV,
        sources={
            "static": "staircase: whole macro, 21 levels over 1.6 Vppd at code 16, each after one of opposite sign",
            "offset and trim step": f"staircase: held output at zero input, codes {trim.MIDDLE} and {STEP_CODE}",
            "on-resistance": "switch bench: ramp through the bootstrapped switch; top-plate switch at vcmi",
            "on-resistance against vdd": f"switch bench again at {stepped_supply:.2f} V, both switches at vcm",
            "OTA gain and step": "ota bench: gain at mid and full swing, full-scale step",
            "beta, Cs and noise": f"noise bench at {NOISE_TEMP} C: .noise of the hold and sampling configurations (an estimate)",
            "sampling instant against vdd": "clocks bench: p1a's falling edge before and after a 20 mV supply step",
        },
    )

    # TRANSISTOR RUN ON BIN 31
    _, where = simulate(folder, "transistor", (root / "benches/fft.sp").read_text())
    transistor = held.fft_run(where, vdd)
    early = np.interp(transistor.chosen, transistor.time, transistor.wave["outp"] - transistor.wave["outn"])
    np.savetxt(folder / "transistor_64.txt", np.column_stack([np.arange(early.size), early]), fmt="%d %.9e")

    # SUPPLY TONE OF THE RIPPLE BENCH
    # The ripple bench's own run on the extracted core gives the transistor figures
    # beside these, so the model bench does not run it again.
    supply = ripple_supply((root / "benches/ripple.sp").read_text())
    tone_bin = spectrum.coherent_bin(supply.tone_hz, held.FS, SHORT_RECORD)
    sidebands = spectrum.sideband_bins(SHORT_BIN, tone_bin, SHORT_RECORD)

    # MODEL SPECTRA
    short = model.record(params, SHORT_RECORD, SHORT_BIN, terms=[t for t in model.TERMS if t != "noise"])
    long = model.record(params, LONG_RECORD, LONG_BIN, seed=NOISE_SEED)
    np.savetxt(folder / "model_64.txt", np.column_stack([np.arange(short.size), short]), fmt="%d %.9e")
    np.savetxt(folder / "model_4096.txt", np.column_stack([np.arange(long.size), long]), fmt="%d %.9e")
    short_result = model.analyse(short, SHORT_BIN)
    long_result = model.analyse(long, LONG_BIN)

    # The staircase is read where the window opens, so the transistors are too.
    gap = abs(short_result.sfdr_db - transistor.early.sfdr_db)

    # MODEL WITH THE SUPPLY TONE
    # Its record starts where the ripple bench takes its first sample, which has the
    # fft deck's clock: p1a falls the clock path's delay after clk falls, half a
    # period before the hold ends.
    first_instant = transistor.chosen[0] + held.LEAD - PERIOD / 2 + sampling_delay
    rippled = model.record(params, SHORT_RECORD, SHORT_BIN, terms=[t for t in model.TERMS if t != "noise"],
                           start=first_instant, supply=supply)
    np.savetxt(folder / "model_ripple_64.txt", np.column_stack([np.arange(rippled.size), rippled]), fmt="%d %.9e")
    ripple_result = spectrum.analyse(rippled, SHORT_RECORD, held.FS, SHORT_BIN, tones={"ripple": tone_bin})

    # PARAMETERS AND SOURCES
    print("model parameters")
    for name, source in params.sources.items():
        print(f"  {name}: {source}")
    print("  static, lowest order first (V): " + " ".join(f"{value:+.6e}" for value in static))
    print(f"static_fit_residue_uv = {fit_residue * 1e6:.3f}")
    print(f"slope = {params.slope:.6f}")
    print(f"offset_before_mv = {offset_16 * 1e3:.4f}")
    print(f"step_mv = {params.trim_step * 1e3:.4f}")
    code = params.trim_code(NOISE_SEED)
    print(f"code = {code}")
    print(f"offset_after_mv = {abs(params.offset + params.trim_step * (code - trim.MIDDLE)) * 1e3:.4f}")
    print(f"ron_vcm_ohm = {float(np.interp(model.VCM, ron_volts, ron_ohms)):.3f}")
    print(f"ron_top_ohm = {top_ohms:.3f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"slew_vus = {slew / 1e6:.3f}")
    print(f"hold_ns = {hold_time * 1e9:.3f}")
    print(f"gain_mid_db = {20 * math.log10(gain_mid):.3f}")
    print(f"gain_swing_db = {20 * math.log10(gain_swing):.3f}")
    print(f"beta = {beta:.4f}")
    print(f"cs_pf = {capacitance * 1e12:.4f}")
    print(f"sampled_uv = {params.sampled_noise * 1e6:.3f}")
    print(f"hold_uv = {params.hold_noise * 1e6:.3f}")
    print(f"ktc_uv = {need(noise, 'sampled_ktc_uv', 'noise'):.3f}")
    print(f"edge_ps_per_mv = {abs(edge_ps_per_mv):.4f}")
    print(f"edge_signed_ps_per_mv = {edge_ps_per_mv:.4f}")
    print(f"sampling_delay_ps = {sampling_delay * 1e12:.2f}")
    print(f"ron_ohm_per_mv = {ohms_per_volt * 1e-3:.5f}")
    print(f"lag_ps_per_mv = {capacitance * ohms_per_volt / PS_PER_MV:.4f}")

    # SPUR BREAKDOWN BY TERM
    print(f"spur breakdown, {LONG_RECORD} points on bin {LONG_BIN}, each term alone over the staircase's line")
    print(f"  {'term':<12} {'HD2 dBc':>9} {'HD3 dBc':>9} {'SFDR dB':>9}")
    for term, result in model.breakdown(params, LONG_RECORD, LONG_BIN).items():
        print(f"  {term:<12} {model.spur_dbc(result, 2):>9.2f} {model.spur_dbc(result, 3):>9.2f} {result.sfdr_db:>9.2f}")

    # SPECTRA
    print(f"model, {LONG_RECORD} points on bin {LONG_BIN}, with noise")
    print(long_result.table(6))
    print(f"model, {SHORT_RECORD} points on bin {SHORT_BIN}, without noise")
    print(short_result.table(6))
    print(f"transistors, {SHORT_RECORD} points on bin {SHORT_BIN}, read where the window opens")
    print(transistor.early.table(6))
    print(f"transistors, {SHORT_RECORD} points on bin {SHORT_BIN}, read where the window closes")
    print(transistor.late.table(6))
    tone = f"{2 * supply.tone_volts * 1e3:g} mVpp at {supply.tone_hz / 1e3:g} kHz on vdd"
    print(f"model, {SHORT_RECORD} points on bin {SHORT_BIN}, without noise, {tone}")
    print(ripple_result.table(6))

    print(f"sndr_db = {long_result.sndr_db:.3f}")
    print(f"sfdr_4096_db = {long_result.sfdr_db:.3f}")
    print(f"sfdr_model_db = {short_result.sfdr_db:.3f}")
    print(f"sfdr_transistor_open_db = {transistor.early.sfdr_db:.3f}")
    print(f"sfdr_transistor_close_db = {transistor.late.sfdr_db:.3f}")
    print(f"sfdr_transistor_db = {transistor.sfdr_db:.3f}")
    print(f"sfdr_gap_db = {gap:.3f}")
    print(f"ripple_sfdr_db = {ripple_result.sfdr_db:.3f}")
    print(f"ripple_sideband_dbc = {max(ripple_result.dbc(side) for side in sidebands):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, held.WaveformError, spectrum.SpectrumError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
