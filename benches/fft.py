import argparse
import os

from tubahold import held, spectrum

parser = argparse.ArgumentParser()
parser.add_argument("--ripple-hz", type=float, help="frequency of a supply tone in the record")
args = parser.parse_args()

tones = {}
if args.ripple_hz is not None:
    tones["ripple"] = spectrum.coherent_bin(args.ripple_hz, held.FS, held.RECORD)

run = held.fft_run(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), tones)
time, wave, ends = run.time, run.wave, run.ends

# COMMON-MODE SETTLING
common_mode = (wave["outp"] + wave["outn"]) / 2
cm_settle = held.settle_time(ends, held.samples_after(time, common_mode, ends, 0, len(ends))[1], run.first_edge,
                             held.RECORD)

# HOLD VALIDITY AFTER THE CLOCK RISES
valid = held.valid_time(time, wave["outp"] - wave["outn"], run.chosen + held.LEAD)

print(f"sndr_db = {run.sndr_db:.3f}")
print(f"sfdr_db = {run.sfdr_db:.3f}")
print(f"sndr_open_db = {run.early.sndr_db:.3f}")
print(f"sfdr_open_db = {run.early.sfdr_db:.3f}")
print(f"sndr_close_db = {run.late.sndr_db:.3f}")
print(f"sfdr_close_db = {run.late.sfdr_db:.3f}")
print(f"cm_settle_us = {cm_settle * 1e6:.4f}")
print(f"amplitude_v = {run.early.signal_amplitude:.5f}")
print(f"hold_valid_ns = {valid * 1e9:.4f}")

# SUPPLY TONE, THE WORSE OF THE TWO READS
if tones:
    tone = tones["ripple"]
    below, above = spectrum.sideband_bins(run.early.signal_bin, tone, held.RECORD)
    reads = (run.early, run.late)
    print(f"ripple_bin_dbc = {max(read.dbc(tone) for read in reads):.3f}")
    print(f"ripple_sideband_dbc = {max(read.dbc(side) for read in reads for side in (below, above)):.3f}")

print("spurs where the window opens")
print(run.early.table())
print("spurs where the window closes")
print(run.late.table())
