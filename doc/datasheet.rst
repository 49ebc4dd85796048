tuba-hold datasheet
===================

tuba-hold is a fully differential sample-and-hold for SKY130 that runs at 10 MS/s.
It is the front end of the monitor ADC in an optical-link transceiver, where it
samples the received-power and laser-bias signals for the ADC beside a noisy SerDes.
Each side samples the input onto a 2.5 pF MIM capacitor through a constant-Vgs
bootstrapped switch, and in hold the same capacitor is flipped across a
folded-cascode OTA as its feedback capacitor. A 5-bit current DAC in the OTA's
folding branch cancels the offset, and its code is found once at the tester and
kept in the host's fuse register.

The macro is one hard block with its own clock generator and bias. Only the 10 MHz
sample clock, the trim code, the common-mode reference and the supply reach it from
the host.

Features
--------

- Bootstrapped input switches with constant Vgs, and no device terminal pair above
  VDD at full scale.
- Bottom-plate sampling. The top plates are opened first by the advanced phase p1a,
  so the sampling instant does not depend on the input.
- Flip-around hold. The sampling capacitor is also the feedback capacitor, so the
  gain has no capacitor ratio in it and the feedback factor stays high.
- Folded-cascode OTA with a switched-capacitor CMFB, which sets the output common
  mode to vcm.
- 5-bit offset trim in offset binary, with a step that follows the OTA's 1/gm1 over
  temperature and changes by about 5 % over the supply range.
- With 200 ps clk edges, a sampling edge that moves at most 0.5 ps per mV of
  supply at every corner, so a 40 mVpp supply tone from a SerDes beside the macro
  leaves SFDR above 85 dB.
- Constant-gm bias with start-up, and a transistor clock generator with at least
  500 ps of non-overlap. There is no synthesised logic.
- The core (OTA, CMFB and the common-centroid sampling-capacitor pair) is drawn. The
  netlist column of the results says which figures place its extraction.

Block diagram
-------------

::

               clk ──► clockgen ──► p1, p1a (falls early), p2 and their complements
                                     │
    inp ─R─► bootstrap_switch(p1) ─► csp bottom ─┬─ p2 switch ─► outp ──┬─ 1 pF next stage
                                     csp top ────┼─ p1a ─► vcmi          │
                                                 └──────► ota inn        │  p1 short outp-outn
                                                    ota ─ trim_dac ◄── trim[4:0]
                                                     ▲         outp ─────┘
                                            cmfb ────┘ (senses outp, outn; refreshed from vcm)
                                 bias ─► ibias, vcmi

The negative side mirrors the positive one, with csn's top plate on the OTA's inp.

While clk is high (p1) the bottom plates follow the inputs, the top plates sit at
vcmi, and the two outputs are shorted together. p1a falls first and fixes the charge
on the top plates, and p1 then opens the input switches. After the non-overlap gap,
p2 connects each bottom plate to its output, and the OTA settles the held value
while clk is low. p1a falls 0.2 to 0.32 ns after clk at the pin, through a few fast
gates, so that supply noise moves the sampling instant little. Only the fall of p2 is
delayed against clk, so p2 keeps the hold loop closed until at least 1.5 ns after clk
rises.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - one supply, 1.71 to 1.89 V
   * - inp, inn
     - input
     - differential input, 1.6 Vppd full scale (0.45 to 1.25 V on each side),
       common mode within 100 mV of vcm
   * - outp, outn
     - output
     - held output, common mode vcm, for a next-stage load of 1 pF per side. The
       held value is valid from 0.2 ns before clk rises until at least 1 ns after,
       within 0.1 mV (row ``hold_valid``). After the window the outputs are shorted
       together until clk falls.
   * - vcm
     - input
     - common-mode reference from the ADC, 0.85 V, with 10 pF of decoupling on the
       host side. It drives one amplifier gate in the trim DAC and the CMFB's
       refresh capacitors, so it carries no DC current. Its mean current read
       -0.019 uA over ten clock periods on the power bench at tt, and -0.017 to
       +0.015 uA over two clock periods on the trim bench at 27 C, three corners
       and eight mismatch samples (run of commit 12d9332).
   * - clk
     - input
     - 10 MHz CMOS clock, 50 % duty. High samples and low holds. Edges must take
       at most 500 ps from rail to rail, because the input buffer's threshold moves
       with vdd and a slow edge turns that into sampling-time movement: at ss_cold
       the sampling edge moved 0.31, 0.44 and 0.72 ps per mV of vdd with 200 ps,
       500 ps and 1 ns edges (clocks bench and two copies of its deck with the
       slower edges, 2026-12-26, commit a790556). clk must run continuously
       while vdd is up. After clk has stayed low long enough for the outputs to
       drift to a rail, the first sample puts more than VDD across an input
       switch at ss and 85 C.
   * - trim4 to trim0
     - input
     - offset trim code as static CMOS levels from the host's fuse register,
       offset binary with 16 in the middle, trim4 the most significant bit

The next stage samples the held output on clk rising, inside the window above.
The fft bench reads its records where the window opens and where it closes, and
the SFDR and SNDR rows hold the worse of the two.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - sample rate (clk frequency)
     -
     - 10
     -
     - MS/s
   * - next-stage load per side
     -
     - 1
     -
     - pF
   * - vcm
     -
     - 0.85
     -
     - V

The benches drive inp and inn through 50 ohm with 1 pF of pad each, vcm through
20 ohm with the host's 10 pF, clk with 200 ps edges through 100 ohm, and the trim
pins through 1 kohm. Each output carries a 1 pF cap_mim_m3_1, so the load follows
the capacitor corner. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, R
and C high), ss_hot (1.71 V, 85 C, R and C high) and ff_hot (1.89 V, 85 C, R and C
low). Two crossings of these ranges are held as rows of their own, ss_hot_rlow (ss,
1.71 V, 85 C, R and C low) and ff_cold (ff, 1.89 V, -40 C, R and C low). Two more
crossings, run outside CI, are in Benches, under Runs at the crossings outside CI.

Results
-------

Each row gives the least value, the typical value and the greatest value that the
sign-off run measured over its corners, mismatch samples and temperatures. The runs
named under the tables are those of a ``.ci/run`` on a clean clone. The
typical value is the worst one at tt. A row with mismatch samples at tt, such as the
offset rows, therefore gives the worst of its samples there. The netlist column
says where each figure comes from:

- ``extracted core`` is the whole macro with the drawn core from its capacitance
  extraction and the other blocks from their schematics, with estimated wire loads
  between the cells.
- ``extracted`` is the drawn core alone, from its extraction.
- ``schematic`` is schematics only, with junction areas and estimated wire loads.
- ``model`` is the Python error-and-noise model.

The state is signoff's verdict on the row. An open row stands in the pending list
below, and a stretch row is printed and gates nothing. Noise comes from ``.noise``
and is an estimate, because ngspice has no periodic noise analysis. The tables
between the markers are written by ``make datasheet`` and should not be edited by
hand.

.. generated results begin

Rows of ``signoff/tubahold.toml`` at tt, ss_cold, ss_hot, ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 6 16 11

   * - row
     - limit
     - min
     - typ
     - max
     - unit
     - netlist
     - state
   * - ``function_typical``
     - >= 50
     - 94.82
     - 94.82
     - 94.82
     - dB
     - extracted core
     - met
   * - ``function``
     - >= 50
     - 84.73
     - 94.82
     - 94.82
     - dB
     - extracted core
     - met
   * - ``sfdr``
     - >= 64
     - 84.98
     - 95.4
     - 95.4
     - dB
     - extracted core
     - met
   * - ``cmfb_settling``
     - <= 1
     - 0.2998
     - 0.3998
     - 0.3998
     - us
     - extracted core
     - met
   * - ``settling``
     - <= 0.8
     - 0.0022
     - 0.0048
     - 0.3184
     - mV
     - extracted core
     - met
   * - ``noise``
     - <= 170
     - 125.4
     - 133.5
     - 144.2
     - uV
     - schematic
     - met
   * - ``offset_trimmed``
     - <= 1
     - 0.025
     - 0.2693
     - 0.2693
     - mV
     - extracted core
     - met
   * - ``offset_untrimmed`` (stretch)
     - reported
     - 0.1279
     - 3.167
     - 3.22
     - mV
     - extracted core
     - stretch
   * - ``phase_margin_hold``
     - >= 55
     - 80.33
     - 80.39
     - 81.09
     - deg
     - extracted core
     - met
   * - ``phase_margin_cmfb``
     - >= 55
     - 76.25
     - 79
     - 80.32
     - deg
     - schematic
     - met
   * - ``power``
     - <= 4.5
     - 2.29
     - 2.29
     - 2.29
     - mW
     - extracted core
     - met
   * - ``sndr_model``
     - >= 60
     - 71.64
     - 72.48
     - 72.94
     - dB
     - model
     - met
   * - ``model_agreement``
     - <= 3
     - 0.082
     - 0.096
     - 0.329
     - dB
     - model
     - met
   * - ``startup``
     - >= 10
     - 12.28
     - 20.05
     - 32.86
     - uA
     - schematic
     - met
   * - ``switch_stress``
     - <= 1
     - 0.9656
     - 0.979
     - 0.9845
     -
     - schematic
     - met
   * - ``clock_gap``
     - >= 500
     - 827.4
     - 1020
     - 1315
     - ps
     - extracted core
     - met
   * - ``sfdr_typical_stretch`` (stretch)
     - >= 70
     - 95.4
     - 95.4
     - 95.4
     - dB
     - extracted core
     - stretch
   * - ``offset_over_temperature_stretch`` (stretch)
     - <= 2
     - 0.0136
     - 0.3839
     - 0.3839
     - mV
     - extracted core
     - stretch
   * - ``flip_switch_ron``
     - <= 300
     - 50.64
     - 66.55
     - 155.9
     - ohm
     - schematic
     - met
   * - ``hold_valid``
     - >= 1
     - 1.85
     - 2.17
     - 2.737
     - ns
     - extracted core
     - met
   * - ``cmfb_settling_margin``
     - <= 0.7
     - 0.2998
     - 0.3998
     - 0.3998
     - us
     - extracted core
     - met
   * - ``sfdr_mismatch``
     - >= 64
     - 94.69
     - 94.69
     - 95.83
     - dB
     - extracted core
     - met
   * - ``sampling_edge_supply``
     - <= 0.5
     - 0.14
     - 0.195
     - 0.33
     - ps/mV
     - extracted core
     - met
   * - ``ripple_sfdr``
     - >= 64
     - 85.12
     - 95.83
     - 95.83
     - dB
     - extracted core
     - met
   * - ``p1a_advance``
     - >= 150 and <= 300
     - 178.5
     - 213.2
     - 286.3
     - ps
     - extracted core
     - met
   * - ``gbw``
     - >= 120
     - 157.3
     - 202.8
     - 265.9
     - MHz
     - extracted core
     - met
   * - ``offset_supply``
     - <= 1
     - 0.0503
     - 0.323
     - 0.323
     - mV
     - extracted core
     - met
   * - ``startup_slow_ramp``
     - >= 10
     - 12.45
     - 20.05
     - 32.86
     - uA
     - schematic
     - met
   * - ``noise_margin``
     - <= 150
     - 125.4
     - 133.5
     - 144.2
     - uV
     - schematic
     - met
   * - ``residue_phase_margin``
     - >= 55
     - 82.12
     - 82.17
     - 82.76
     - deg
     - extracted core
     - met
   * - ``residue_settling``
     - <= 0.8
     - 0.0061
     - 0.0061
     - 0.1795
     - mV
     - extracted core
     - met
   * - ``powerup_cm_settling``
     - <= 1
     - 0.2998
     - 0.3998
     - 0.6998
     - us
     - extracted core
     - met

Rows of ``signoff/crossings.toml`` at ss_hot_rlow, ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 6 16 11

   * - row
     - limit
     - min
     - typ
     - max
     - unit
     - netlist
     - state
   * - ``function_crossing``
     - >= 50
     - 82.65
     -
     - 99.27
     - dB
     - extracted core
     - met
   * - ``sfdr_crossing``
     - >= 64
     - 82.98
     -
     - 100.5
     - dB
     - extracted core
     - met
   * - ``cmfb_settling_crossing``
     - <= 1
     - 0.3998
     -
     - 0.3998
     - us
     - extracted core
     - met
   * - ``cmfb_settling_margin_crossing``
     - <= 0.7
     - 0.3998
     -
     - 0.3998
     - us
     - extracted core
     - met
   * - ``hold_valid_crossing``
     - >= 1
     - 1.683
     -
     - 2.514
     - ns
     - extracted core
     - met
   * - ``clock_gap_crossing``
     - >= 500
     - 767.1
     -
     - 1363
     - ps
     - extracted core
     - met
   * - ``sampling_edge_supply_crossing``
     - <= 0.5
     - 0.155
     -
     - 0.255
     - ps/mV
     - extracted core
     - met
   * - ``p1a_advance_crossing``
     - >= 150 and <= 300
     - 162.9
     -
     - 259
     - ps
     - extracted core
     - met
   * - ``noise_crossing``
     - <= 170
     - 144.2
     -
     - 146.4
     - uV
     - schematic
     - met
   * - ``noise_margin_crossing``
     - <= 150
     - 144.2
     -
     - 146.4
     - uV
     - schematic
     - met

Rows of ``signoff/core.toml`` at tt, ss_cold, ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 6 16 11

   * - row
     - limit
     - min
     - typ
     - max
     - unit
     - netlist
     - state
   * - ``core_gbw``
     - >= 120
     - 157.3
     - 202.8
     - 265.9
     - MHz
     - extracted
     - met

The tables come from:

- the tubahold run on commit d9e80dd, report of 2026-12-26 18:52 UTC
- the crossings run on commit d9e80dd, report of 2026-12-26 18:21 UTC
- the core run on commit d9e80dd, report of 2026-12-26 18:28 UTC

Each row is judged as its configuration states:

``function_typical``
   whole circuit on transistors, 64 held samples, 1.6 Vppd on bin 31 (4.84375 MHz), 10 MS/s

``function``
   whole circuit on transistors, 64 held samples, 1.6 Vppd on bin 31 (4.84375 MHz), 10 MS/s

``sfdr``
   1.6 Vppd at 4.84375 MHz, 64 held samples, transistors with the extracted core

``cmfb_settling``
   switched-capacitor CMFB: from the first clock edge until the output common mode stays within 1 mV of its final value

``settling``
   held differential output 45 ns into the hold phase after a 1.6 V differential input step, against its final value; extracted core

``noise``
   input-referred rms, differential: sampled kT/C plus hold-phase OTA noise; an estimate from .noise

``offset_trimmed``
   magnitude of the held differential offset with shorted inputs, after the binary search of the trim code at 27 C

``offset_untrimmed``
   magnitude of the held differential offset with shorted inputs at the mid trim code

``phase_margin_hold``
   OTA in its hold-phase flip-around loop, 1 pF next-stage load per side, transistors

``phase_margin_cmfb``
   common-mode loop through the switched-capacitor CMFB in the hold phase, transistors

``power``
   average supply power of the whole macro at 10 MS/s with the bin-31 input

``sndr_model``
   4096 points on prime bin 2003 (4.89013671875 MHz); error-and-noise model with parameters from this corner's block runs

``model_agreement``
   64 points on bin 31: magnitude of model SFDR less transistor SFDR, both at this corner

``startup``
   constant-gm reference current 5 us after a 1 us supply ramp from 0 V with every node at 0 V; a bias that stays off reads near zero

``switch_stress``
   largest gate-source, gate-drain or drain-source voltage of any device in the bootstrapped input switch, over VDD, with a full-scale input

``clock_gap``
   smallest non-overlap between p1 or p1a and p2, both ways, at the switch gates with their real loads

``sfdr_typical_stretch``
   a stretch row of the specification, at typical with the extracted core

``offset_over_temperature_stretch``
   a stretch row of the specification, which names no process corner: the code found at 27 C, read at both ends of the temperature range

``flip_switch_ron``
   flip switch and output short at vcm; a plain transmission gate is nearly off there at ss_cold

``hold_valid``
   the held differential output stays within 0.1 mV of its value, read 0.2 ns before clk rises at the pin, this long after clk rises; the next stage samples inside this window

``cmfb_settling_margin``
   the CMFB's design target, 0.3 us inside the specification's 1 us, from railed outputs with the control node at 0 V

``sfdr_mismatch``
   1.6 Vppd at 4.84375 MHz, 64 held samples, the worse of the reads where the window opens and where it closes

``sampling_edge_supply``
   change of p1a's falling edge delay from clk for a 20 mV supply step inside one transient, magnitude; a SerDes beside the macro puts its supply noise on vdd

``ripple_sfdr``
   fft bench with 40 mVpp at 781.25 kHz (bin 5) on vdd, centred so that vdd stays inside 1.71 to 1.89 V, extracted core; the worse of the two reads

``p1a_advance``
   p1a falls this long before p1, so the top plates are opened first

``gbw``
   unity-gain frequency that the core's OTA, on its own bias cell, reaches into 2 pF per side (the sizer's load)

``offset_supply``
   magnitude of the held offset with the code set at 1.80 V, read again after the supply steps to 1.71 and to 1.89 V in the same transient; the larger of the two

``startup_slow_ramp``
   constant-gm reference current 1 ms after a 10 ms supply ramp; the start-up must work at DC

``noise_margin``
   the design target inside the specification's 170 uV, with the sampling switch's gate at its boosted level and the integral from 1 Hz

``residue_phase_margin``
   hold loop of the extracted core with a second 2.5 pF capacitor per side on the top plates, beta near 0.45 as in the later 1.5-bit residue stage; Tian probe at the bottom plates

``residue_settling``
   same loop, differential output 45 ns after the 1.5-bit stage's worst residue step (0.8 V differential from the reset output), against its value 400 ns after the step

``powerup_cm_settling``
   whole macro from 0 V at every node, vdd and vcm ramped in 1 us, inputs at vcm, code 16, clk with 500 ps edges from 50 ns after the ramp; from the first clk edge until the output common mode, read 0.2 ns before each clk rise for 8 us, stays within 1 mV of the mean of its last four reads

``function_crossing``
   whole circuit, 64 held samples, 1.6 Vppd on bin 31

``sfdr_crossing``
   1.6 Vppd at 4.84375 MHz, 64 held samples; the output stack has the least headroom with slow devices, a low resistor and 1.71 V

``cmfb_settling_crossing``
   from railed outputs with the CMFB control node at 0 V until the output common mode stays within 1 mV

``cmfb_settling_margin_crossing``
   the CMFB's design target, 0.3 us inside the specification's 1 us

``hold_valid_crossing``
   the held differential output stays within 0.1 mV of its value, read 0.2 ns before clk rises, this long after clk rises

``clock_gap_crossing``
   smallest non-overlap between p1 or p1a and p2, both ways, at the switch gates, the input switches' at their boosted gates; ff at -40 C is faster than ff_hot for this clock generator

``sampling_edge_supply_crossing``
   change of p1a's falling edge delay from clk for a 20 mV supply step, magnitude

``p1a_advance_crossing``
   p1a falls this long before p1

``noise_crossing``
   input-referred rms, differential: sampled kT/C plus hold-phase OTA noise, an estimate from .noise; hot devices with a low resistor give the largest noise

``noise_margin_crossing``
   the design target inside the specification's 170 uV at the crossing with the most noise

``core_gbw``
   OTA of the drawn core in its hold loop on its own bias cell, into the sizer's load

.. generated results end

Curves
------

The curves below are drawn by ``make datasheet`` from the same runs. The step
bench's input keeps toggling every 100 ns through its long last hold, and the later
bumps of about 0.03 mV in the settling curve come 100 ns apart. We have not traced
them further. They have decayed well below the 0.8 mV band long before the final
value is read. The trim curve numbers the reads in the order that the tester makes
them.

.. generated curves begin

.. figure:: spectrum_tt.png

   Spectra at tt. Above, 64 held samples of the transistor circuit read where the window opens, with the model's 64 points without noise. Below, the model's 4096 points on bin 2003 with noise. From the tubahold run on commit d9e80dd, report of 2026-12-26 18:52 UTC.

.. figure:: settling.png

   Settling of the held differential output after a 1.6 V step at ss_cold, the worst corner of row settling, against its value 390 ns into the hold. From the tubahold run on commit d9e80dd, report of 2026-12-26 18:52 UTC.

.. figure:: ripple.png

   Spectrum of 64 held samples read where the window opens, with 40 mVpp at 781.25 kHz on vdd, at ff_hot, the worst corner of row ripple_sfdr. From the tubahold run on commit d9e80dd, report of 2026-12-26 18:52 UTC.

.. figure:: trim.png

   Held offset against trim code at 1.80 V in the trim bench at tt temp=27 sample 1, the line through the chosen code at the step the bench measured. From the tubahold run on commit d9e80dd, report of 2026-12-26 18:52 UTC.

.. figure:: core_layout.png

   The drawn core (OTA, CMFB and sampling capacitors), from the GDS that the runs judged. From the tubahold run on commit d9e80dd, report of 2026-12-26 18:52 UTC.

.. generated curves end

Offset trim
-----------

The trim pins take a 5-bit code in offset binary. Raising the code by one raises
outp minus outn by one step of the trim DAC, 0.52 to 0.61 mV at 1.80 V and 27 C
over the three process corners and eight mismatch samples (``step_mv`` on the trim
bench). The step falls by about 5 % from 1.71 to 1.89 V. The code is set once at the tester and then held by the host.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - code
     - trim4 to trim0
     - correction of outp minus outn
   * - 0
     - 00000
     - -16 steps
   * - 15
     - 01111
     - -1 step
   * - 16
     - 10000
     - none (middle)
   * - 17
     - 10001
     - +1 step
   * - 31
     - 11111
     - +15 steps

The tester trims each part at 1.80 V and 27 C, with the clock running at 10 MHz:

1. Short inp and inn to vcm, through 50 ohm per side.
2. Start clk with vdd up, and wait at least 1 us after its first edge before the
   first read. After a power-up from 0 V the output common mode settles 0.3 to
   0.7 us after the first clk edge over the four corners (row
   ``powerup_cm_settling`` in the results above), and the trim DAC's reference
   is up before that. The trim bench starts from the operating point and waits
   5 clock cycles.
3. Set a code early in p1 and read the held differential output at the end of the
   second hold after it, where the next stage's window opens. The first read, at
   code 16, is the offset before trim.
4. Search the bits from trim4 down to trim0. Each bit is set on trial on top of the
   bits kept so far, and it is kept when the read is still negative.
5. Read the code found and the code above it, and keep the one with the smaller
   offset. The read at the kept code is the offset after trim.
6. Write the kept code into the fuse register.

A search takes at most eight reads. The result is in range only when zero lies
between the reads of the code found and the code above it. A part whose offset lies
beyond the trim range, about 8 mV either way at the smallest step, ends at code 0
or 31 out of range, and so does a DAC of the wrong sign. ``tubahold/trim.py`` holds
the search, and the trim bench runs it on the whole macro inside one transient.

A code found at 1.80 V holds the offset within 1 mV from 1.71 to 1.89 V (row
``offset_supply``), and the stretch row ``offset_over_temperature_stretch`` reads the
27 C code at -40 and 85 C.

Supply noise
------------

The macro shares its supply with a SerDes, whose switching puts tones and noise on
vdd. The falling edge of p1a, which sets the sampling instant, leaves clk through
the input buffer, one NOR and the p1a drivers only, so with 200 ps clk edges a
change of vdd moves the instant by at most 0.33 ps per mV (row
``sampling_edge_supply``, the clocks bench's 20 mV step). A supply tone then shows
as timing sidebands on either side of the signal. The ripple bench reads them with
40 mVpp at 781.25 kHz on vdd, centred so that vdd stays inside 1.71 to 1.89 V, and
with 200 ps clk edges, as in the table below. With the allowed 500 ps edges the
sampling edge moves more (the figure in the ports table), and a 40 mVpp tone then
leaves SFDR below 85 dB at tt (a copy of the ripple deck with 500 ps edges, not run
in CI).

.. list-table::
   :header-rows: 1

   * - corner
     - edge (ps/mV)
     - SFDR with the tone (dB)
     - sidebands (dBc)
     - tone's own bin (dBc)
     - model's sidebands (dBc)
   * - tt
     - 0.195
     - 95.8
     - -96.8
     - -123.6
     - -91.4
   * - ss_cold
     - 0.31
     - 86.5
     - -97.1
     - -123.3
     - -89.8
   * - ss_hot
     - 0.33
     - 88.4
     - -95.5
     - -110.6
     - -90.1
   * - ff_hot
     - 0.14
     - 85.1
     - -96.5
     - -125.1
     - -92.8

The sidebands are the worse of the two reads, on the extracted core. The model
bench's prediction for the same tone, from the clocks bench's figure at the corner
and the switches' on-resistance against vdd, lies 4 to 7 dB above the transistor
figure, so the model is pessimistic here. The clk edges must stay within 500 ps
rail to rail (see Ports). 1 mV rms of supply noise at 0.33 ps/mV is 0.33 ps rms of
aperture jitter, about 5.7 uV rms at full scale at 4.84 MHz. The figures are from
the clean-clone CI run named under the results.

What is not met
---------------

A binding row or a part that is not done stands in ``signoff/pending`` with its
reason, and no release is cut while one does. The list below is written from that
file by ``make datasheet``.

.. generated pending begin

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - why it is open
   * - ``review:model_trim``
     - the model's trim term runs the tester's search, with noisy reads, on the offset of its corner's staircase, which has no mismatch; it gives no trim yield over parts, which only the trim rows over eight mismatch samples show
   * - ``review:model_transistor_run``
     - the model bench's transistor run places the core's cells from the schematic, so model_agreement holds the model against the schematic; in the clean-clone CI run of 875b5bc the extracted core read 0.4 to 2.6 dB lower SFDR than that run, and the model's SFDR lay 0.7 to 1.7 dB from the extracted figure; on the extraction the model bench would take about three times its CPU, eight times a CI run
   * - ``review:residue_cmfb_loop``
     - the residue bench reads only the differential hold loop; the stage's common-mode loop with the residue stage's loads and no hold load is measured nowhere (a copy of the loop bench at ff_hot read 75.7 deg against 78.0 deg with the hold load)

.. generated pending end

Two more limits of the results should be noted:

- Supply rejection is not characterised, although the SerDes next door makes the
  supply noisy.
- The blocks other than the core (switches, bootstrapped switches, clock generator,
  bias and trim DAC) are not drawn, so their part of every figure comes from
  schematics with estimated wire loads between the cells.

Logic
-----

tuba-hold contains no synthesised logic. The trim pins are static levels from the
host's fuse register, and every timing edge comes from the clock generator's
transistors. No logic flow (synthesis, place and route, static timing) applies, and
no Liberty view is made. The macro is signed off on its ngspice benches, and the
drawn core on DRC, LVS and extraction.
