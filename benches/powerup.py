import os
from pathlib import Path

import numpy as np

from tubahold import held

vdd = float(os.environ["SIGNOFF_VDD"])
time, wave = held.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "powerup.txt", ["outp", "outn", "clk", "vcm", "ref", "vdd"])

# COMMON MODE BEFORE EACH CLOCK RISE
first_edge, ends = held.hold_ends(time, wave["clk"], vdd)
_, common_mode = held.samples_after(time, (wave["outp"] + wave["outn"]) / 2, ends, first_edge, len(ends))
settle = held.settle_to_final(ends, common_mode, first_edge)
final = np.mean(common_mode[-held.FINAL_READS:])

# TRIM REFERENCE
# Counted from the end of the supply ramp.
supply_up = held.last_rise(time, wave["vdd"], vdd - 1e-3)
final_vcm = np.mean(wave["vcm"][time >= ends[-held.FINAL_READS]])
reference_up = held.last_rise(time, wave["ref"], 0.9 * final_vcm)

print(f"cm_settle_us = {settle * 1e6:.4f}")
print(f"cm_final_v = {final:.5f}")
print(f"cm_first_error_mv = {(common_mode[0] - final) * 1e3:.3f}")
print(f"reference_up_us = {(reference_up - supply_up) * 1e6:.4f}")
