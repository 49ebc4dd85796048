"""Tester trim on the whole macro: shorted inputs, binary search of the trim pins at 1.80 V, all in one ngspice transient."""

import os
import sys
from pathlib import Path

import numpy as np

from tubahold import decks, held, trim
from tubahold.ngspice import Ngspice

TRIM_TEMP = 27
PERIOD = 1 / held.FS
FIRST_EDGE = 20e-9
SETTLE_CYCLES = 5  # CMFB from the operating point; reads within 4 uV of 11 cycles at tt and ss_cold
CYCLES_PER_READ = 2  # the code changes early in p1; the second hold after it is read
TESTER_SUPPLY = 1.80
SUPPLY_ENDS = (1.71, 1.89)
SUPPLY_SETTLE_CYCLES = 4  # after a supply step, before the first read at the new level
STEP_SPAN = 8  # codes between the two reads that give the step

DECK = """tuba-hold trim at the tester
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
* The tester's supply; the bench alters it for the reads at the ends of the range.
vsupply vdd 0 {supply}
vground vss 0 0

* REFERENCES
vref vcm_src 0 0.85
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* STIMULUS
* The tester shorts both inputs to vcm through its 50 ohm per side.
rinp vcm inp 50
rinn vcm inn 50
cpadp inp vss 1p
cpadn inn vss 1p
vclk clk_src 0 pulse(0 {supply} {first_edge} 200p 200p 49.8n 100n)
rclk clk_src clk 100
{trim_sources}

* DEVICE UNDER TEST
vpin vcm vcm_pin 0
xdut vdd vss inp inn outp outn vcm_pin clk trim4 trim3 trim2 trim1 trim0 tuba_hold

* LOAD
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.save v(outp) v(outn) v(clk) i(vpin)
* Reads with steps of at most 1 ns agree within 0.016 mV with 0.1 ns steps at tt.
.options klu
.tran 100p {stop} 0 1n
.end
"""


def trim_sources(code, supply):
    lines = []
    for bit in reversed(range(trim.BITS)):
        level = supply if code >> bit & 1 else 0
        lines.append(f"vtrim{bit} trim{bit}_src 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit} 1k")
    return "\n".join(lines)


class Tester:
    """Reads the held offset in mV at a trim code, advancing one transient two clock cycles a read."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.cycle = SETTLE_CYCLES
        self.started = False

    def _run_to(self, time):
        # A resume at the time already reached would run on to the end and restart.
        if self.started and self.spice.vector("time")[-1] >= time * (1 - 1e-9):
            return
        self.spice.run_until(time, first=not self.started)
        self.started = True

    def _change_time(self):
        return FIRST_EDGE + self.cycle * PERIOD + 5e-9  # early in p1

    def _set_pins(self, code):
        for bit in range(trim.BITS):
            level = self.vdd if code >> bit & 1 else 0
            self.spice.command(f"alter vtrim{bit} dc = {level}")

    def read(self, code):
        self._run_to(self._change_time())
        self._set_pins(code)

        # READ AT THE END OF THE SECOND HOLD
        self.cycle += CYCLES_PER_READ
        self._run_to(FIRST_EDGE + self.cycle * PERIOD + 1e-9)
        time = self.spice.vector("time")
        clock = self.spice.vector("v(clk)")
        _, ends = held.hold_ends(time, clock, self.vdd)
        differential = self.spice.vector("v(outp)") - self.spice.vector("v(outn)")
        value = float(np.interp(ends[-1], time, differential)) * 1e3
        print(f"read: code {code:2d} at {self.vdd:.2f} V gives {value:+.4f} mV")
        return value

    def vcm_current(self):
        """Mean current in uA that the macro draws from the vcm pin over the last two clock periods."""
        time = self.spice.vector("time")
        start, end = time[-1] - CYCLES_PER_READ * PERIOD, time[-1]
        window = (time >= start) & (time <= end)
        current = self.spice.vector("i(vpin)")
        return float(np.trapezoid(current[window], time[window]) / (end - start)) * 1e6

    def set_supply(self, supply, code):
        """Sets the supply, the clock and the trim pins to a new level at once."""
        self.vdd = supply
        self.spice.command(f"alter vsupply dc = {supply}")
        self.spice.command(f"alter @vclk[pulse] = [ 0 {supply} {FIRST_EDGE} 200p 200p 49.8n 100n ]")
        self._set_pins(code)

    def step_supply(self, supply, code):
        """Steps the supply to a new level early in p1 and lets the macro settle."""
        self._run_to(self._change_time())
        self.set_supply(supply, code)
        self.cycle += SUPPLY_SETTLE_CYCLES


def far_code(code):
    """A code STEP_SPAN away from code, toward the middle of the range."""
    return code + STEP_SPAN if code < trim.MIDDLE else code - STEP_SPAN


def supply_reads(tester, code):
    """Offsets and steps at each end of the supply range with the code found at the tester's supply."""
    far = far_code(code)
    offsets, steps = [], []
    for supply in SUPPLY_ENDS:
        tester.step_supply(supply, code)
        offset = tester.read(code)
        offsets.append(offset)
        steps.append(trim.step_per_code([(code, offset), (far, tester.read(far))]))
    return offsets, steps


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    root = Path.cwd()

    reads = 2 * trim.BITS + 2
    supply_cycles = len(SUPPLY_ENDS) * (SUPPLY_SETTLE_CYCLES + 2 * CYCLES_PER_READ)
    stop = FIRST_EDGE + (SETTLE_CYCLES + CYCLES_PER_READ * reads + supply_cycles + 1) * PERIOD
    deck = folder / "trim.sp"
    text = DECK.format(supply=TESTER_SUPPLY, first_edge=FIRST_EDGE, stop=stop,
                       trim_sources=trim_sources(trim.MIDDLE, TESTER_SUPPLY))
    deck.write_text(decks.compose(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root))

    spice = Ngspice(folder / "ngspice.log")
    for setting in ("num_threads=1", "ngbehavior=hsa", "ng_nomodcheck"):
        spice.command(f"set {setting}")
    spice.load(deck)

    # SEARCH AT 1.80 V AND 27 C
    # Every process corner is trimmed at the tester's supply, whatever the corner's own.
    spice.command(f"option temp={TRIM_TEMP}")
    tester = Tester(spice, TESTER_SUPPLY)
    result = trim.search(tester.read)
    print(f"search: {result.note}")

    # STEP OVER EIGHT CODES
    # A run away from 27 C reads the step at its own temperature below instead.
    far = far_code(result.code)
    if temp == TRIM_TEMP:
        step = trim.step_per_code([(result.code, result.offset_after), (far, tester.read(far))])
        vcm_current = tester.vcm_current()

    # SAME CODE AT BOTH ENDS OF THE SUPPLY RANGE
    offsets, steps = [], []
    if temp == TRIM_TEMP:
        offsets, steps = supply_reads(tester, result.code)

    # READ AT THE TEMPERATURE AND SUPPLY OF THIS RUN WITH THE 27 C CODE
    # Set the supply, clock and pins again after the reset, because whether a reset
    # keeps the alters of the first transient differs between ngspice versions.
    before, after = result.offset_before, result.offset_after
    if temp != TRIM_TEMP:
        spice.command(f"option temp={temp}")
        spice.command("reset")
        warm = Tester(spice, vdd)
        warm.set_supply(vdd, result.code)
        after = warm.read(result.code)
        before = warm.read(trim.MIDDLE)
        step = trim.step_per_code([(result.code, after), (far, warm.read(far))])
        vcm_current = warm.vcm_current()

    print(f"code = {result.code}")
    print(f"trim_in_range = {int(result.in_range)}")
    print(f"offset_before_mv = {abs(before):.4f}")
    print(f"offset_after_mv = {abs(after):.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"vcm_pin_ua = {vcm_current:.4f}")
    if offsets:
        print(f"offset_supply_mv = {trim.larger_magnitude(offsets):.4f}")
        print(f"offset_low_supply_mv = {abs(offsets[0]):.4f}")
        print(f"offset_high_supply_mv = {abs(offsets[1]):.4f}")
        print(f"step_low_supply_mv = {steps[0]:.4f}")
        print(f"step_high_supply_mv = {steps[1]:.4f}")
    spice.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
