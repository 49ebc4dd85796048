Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements
and the plan, and the first transistor cut was reviewed again once it had landed.
The tables keep each finding, its severity, the fix, the test or run that covers it,
and whether that test passes now. In the first table "now" means the ``.ci/run`` of
commit 466c90d on the first transistor cut; in the last one it means the ``.ci/run``
of commit d233ee8 on the drawn core, unless the last column names another run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state now
   * - R1
     - Hold loop drawn as positive feedback: csp's top plate on the OTA's in+ gives a
       loop gain near +1700 and every held sample rails.
     - breaks the function
     - csp's top plate goes to the OTA's inn, csn's to inp; the ota cell states its pin
       convention
     - loop bench: no ``hold_pm_deg`` unless the hold loop's phase where its gain
       peaks is within 10 degrees of 180 (179 to 181 at the four corners); planted
       fault ``flipped_hold_loop`` on row function_typical, caught
   * - R2
     - Loop and noise benches have no valid operating point: the CMFB control node
       and the top plates in hold touch only capacitors and off switches.
     - misses rows
     - bench-side DC paths (100 Mohm top plate to vcmi, 20 Gohm across each sampling
       capacitor, the refresh's DC equivalent on the sense capacitors); no figure
       unless the outputs are within 10 mV of vcm and the top plates within 10 mV of
       vcmi
     - loop and noise benches' own guards; rows phase_margin_hold, phase_margin_cmfb,
       noise, which now print at every corner. The guard first tripped at 85 C with
       1 Gohm (see the design notes)
   * - R3
     - Advanced phase breaks the 500 ps gap if both edges of p1a are advanced.
     - misses a row
     - only p1a's falling edge is advanced: p1a is the AND of an early tap and p1
     - clocks bench, on the whole macro, measures p1a's own gap both ways; rows
       clock_gap and p1a_advance
   * - R4
     - Output stack does not fit at hot corners, where constant-gm overdrives are
       largest.
     - misses a row
     - headroom budgeted at ss_hot and ff_hot, loads at gm/ID 11 or more at tt, 300 uA
       tail
     - row sfdr at ss_hot and ff_hot, met on the schematic; the crossing with the
       resistor low misses (see case 1 below)
   * - R5
     - Flip switch dead at vcm on ss_cold: a plain transmission gate reaches 7 to
       18 kohm.
     - misses rows
     - LVT transmission gates for the flip switches and the output short
     - switch bench ``ron_vcm_ohm``, row flip_switch_ron (156 ohm at ss_cold);
       phase_margin_hold at ss_cold
   * - R6
     - SFDR contributions added as powers instead of amplitudes.
     - misses a row
     - HD3 budgeted as amplitudes: switch -78, OTA -78, injection -76 dBc
     - model's per-term spur breakdown: HD3 of tracking -115 to -122, OTA curve
       -82 to -96, rest (mostly injection) -90 to -107 dBc over the four corners;
       row sfdr, met, lowest 85.6 dB at ff_hot (``.ci/run`` of 70828ef)
   * - R7
     - Model cannot agree within 3 dB without a charge-injection term.
     - misses a row
     - static transfer from a staircase through the whole transistor S/H
     - row model_agreement, met at every corner, 0.26 to 0.87 dB (``.ci/run`` of
       70828ef)
   * - R8
     - Noise budget used the wrong kT/C term and an unreachable noise factor.
     - misses a row
     - Cs 2.5 pF, CL 2.1 pF or more at cap low, NF 3, budget at ff_hot with cap low
     - row noise at every corner, met on the schematic with a 2 pF hold load per
       output (ff_hot is the worst corner)
   * - R9
     - Trim bench cannot run in time with a separate simulation for each read.
     - degrades margin
     - the search runs inside one transient (stop, alter, resume) through libngspice,
       the temperature read is a second transient in the same process
     - trim bench: 50 s of CPU for a search at tt; a whole ``.ci/run`` with 40 trim
       runs took 13 minutes on 8 cores
   * - R10
     - Trim step drifts with temperature if the unit current comes from the
       constant-gm bias.
     - degrades margin (stretch row)
     - unit current from vcm across a res_high_po matched to the bias resistor
     - row offset_over_temperature_stretch (stretch, printed)
   * - R11
     - CMFB margin from a railed start.
     - degrades margin
     - convergence 0.31 per cycle (295 fF sense, 659 fF refresh)
     - fft bench starts with both outputs at 1.65 V; row cmfb_settling, met at
       0.6 to 1.0 us, with no margin at ss_hot (0.9998 us), where the outputs stay
       railed for the first two cycles

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - case
     - state
     - covered by
   * - 1
     - Output headroom at ss, 85 C, 1.71 V with the resistor low is not budgeted; the
       constant-gm overdrive rises to about 1.75 times tt.
     - fixed (F5)
     - the fft bench at that crossing on the extracted core, row sfdr_crossing:
       84.0 dB (``.ci/run`` of d233ee8), against 62.1 dB on the first cut
   * - 2
     - SFDR and settling can pass on a schematic core while the layout stays outside CI.
     - fixed
     - signoff/core.toml, of kind analog, holds the core's DRC, LVS and extraction
       with the row core_gbw; fft, step, power, clocks, ota and the hold loop in
       signoff/tubahold.toml simulate the extracted core (``.ci/run`` of d233ee8)
   * - 3
     - The next stage must sample at the end of p2, but only clk reaches the pins.
     - fixed (F4)
     - the README gives the window (within 0.1 mV from 0.2 ns before to 1 ns after
       clk rises), and row hold_valid holds it at every corner and crossing, lowest
       1.48 ns (``.ci/run`` of d233ee8)
   * - 4
     - A start-up that only works from a fast supply ramp passes a 1 us ramp bench.
     - fixed
     - start-up works at DC; startup_slow bench (10 ms ramp, and release from a held
       zero-current state) with row startup_slow_ramp

Findings on the first transistor cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state now
   * - F1
     - The noise bench hung both OTAs on one bias cell, so each ran at half its
       current, and read the sampled term as the voltage across Cs.
     - misses a row
     - a bias cell per configuration with the top level's wire loads; the CMFB's DC
       equivalent at 100 Mohm, which beats the switches' leakage at 85 C; the
       sampled term as the charge through each top-plate switch, integrated on a
       copy of Cs, printed beside 2kT/(beta Cs) from the same deck's beta and Cs
     - noise bench, guard unchanged; row noise met at every corner, 140.2 to 160.3 uV at 85 C, ff_hot the highest, where the frozen charge reads 70.8 uV against 75.4 uV for 2kT/(beta Cs) with beta 0.791 and Cs 2.20 pF
   * - F2
     - The trim DAC's reference followed the supply: 0.653, 0.745 and 0.837 mV a
       code at 1.71, 1.80 and 1.89 V.
     - misses a row (in use)
     - vcm forced across a res_high_po string matched to the bias resistor by a
       transistor amplifier, every device saturated at ss, -40 C, 1.71 V
     - row offset_supply (code set at 1.80 V, read at 1.71 and 1.89 V, eight
       samples at tt), met at 0.02 to 0.32 mV
   * - F3
     - The loop bench biased each OTA from an ideal 20 uA source and vcmi from an
       ideal source, without wire loads.
     - misses a row
     - a bias cell per OTA with the top level's wire loads; the hold loop runs
       through the extracted core; the CMFB's DC equivalent pins cmc through
       100 Mohm, guard unchanged
     - rows phase_margin_hold and phase_margin_cmfb, met at 79.1 to 80.3 degrees (hold) and 73.4 to 78.0 degrees (CMFB), guards passing
   * - F4
     - SFDR was read 0.2 ns before clk rises, the README let the next stage sample
       0.5 ns after it, and by clk + 1 ns the output had moved 1.7 mV at tt and
       25 mV at ff_hot.
     - degrades margin (interface)
     - every phase delayed about 1 ns against clk, so p2 falls 1.59 ns or more after
       clk; the fft bench reads a second record 1 ns after clk and reports the
       worse; hold_valid judged in a 0.1 mV band
     - row hold_valid (at least 1 ns) at every corner and both crossings,
       met, lowest 1.48 ns at ff, -40 C, 1.89 V; the README states the window
   * - F5
     - SFDR 72.4 dB at ff_hot and 62.1 dB at ss, 85 C, 1.71 V with R low, HD3 from
       output headroom.
     - misses a row
     - the sizer places the folding and load nodes for gm/gds targets at that
       crossing and sizes the cascode bias diodes to track
     - rows sfdr and sfdr_crossing on the extracted core, met, lowest 84.0 dB at ss, 85 C, 1.71 V with R low and 85.4 dB at ff_hot; sfdr_mismatch 94.0 dB over eight samples at tt
   * - F6
     - CMFB settling read 0.9998 us against 1 us at ss_hot, with only the outputs
       given a railed start.
     - degrades margin
     - the fft bench starts with cmc at 0 V as well; a second refresh pair for the
       other phase; the vbref branch at four ibias, so the refresh from a railed cmc
       no longer starves the sinks
     - rows cmfb_settling and cmfb_settling_margin (0.7 us) at every corner and
       crossing, met at 0.40 us everywhere
   * - F7
     - The DAC's lift string pushed 4.4 to 7.6 uA into the vcm pin and the power
       bench booked it as negative power.
     - degrades margin
     - vcm drives one amplifier gate and nothing else; the power bench prints the
       pin current and charges the pin's power by magnitude
     - power bench vcm_pin_ua -0.03 uA at tt; trim bench vcm_pin_ua -0.007 to
       +0.002 uA over eight samples at tt; the ports table states it
   * - F8
     - Size notes that did not hold, and an OTA bench in no configuration.
     - misleads
     - the OTA's notes rewritten at the corners they name (sizer output and OTA
       bench); the DAC's notes rewritten; the OTA bench in both configurations
     - the OTA's notes were read against the OTA bench's operating points on the
       extracted core (tt, ss_cold, ss_hot, ff_hot, commit 9a47ffc); the trim DAC's,
       clock generator's and CMFB's notes state their benches' runs and were not
       read again; rows gbw and core_gbw, lowest 129.4 MHz at ss_cold

Findings on the finished design
-------------------------------

The finished design (the drawn core, the model and the residue bench, commit
c793bef) was read once more as at a design review, by a reviewer who hunted for
five serious faults and worked each case with single-corner runs on a copy. The
state column refers to the commits that answer the review (15ef81f to 70828ef) and
to the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state now
   * - G1
     - The input switches' boosted gates stay on 0.6 to 1.4 ns after p1 falls at
       the pin, and p2 rose 1.06 ns after p1 at ss_cold, so the input switch was
       still on about 300 ps into the hold and drew up to 1.1 pC a sample from the
       input pin. The clocks bench timed the gap at the p1 pin only.
     - misses a row (clock_gap)
     - the rise of p2 waits for the boosted gates: the pull-down of the first stage
       of the p2 delay chain and the pull-up of the second at L = 1.7 um (a chain
       slow on both edges delayed the reset and cost 5 dB of SFDR at ss_cold)
     - clocks bench reads the gap at the boosted gates too (gap_input_p2_ps); rows
       clock_gap and clock_gap_crossing; 843 ps at ss_cold and 771 ps at ff, -40 C
       (``signoff sim``)
   * - G2
     - The noise figure has about 3.5 uV of margin, not 9.7 uV: ss, 85 C, 1.71 V
       with R and C low reads 162.8 uV, the noise bench's sampling switch sits at
       its DC operating point (sampled term 3.6 uV low), and flicker noise below
       10 kHz adds about 16 uV.
     - degrades margin
     - the noise bench at both crossings; the unboosted switch and the band are
       not changed (the plan sets the 10 kHz lower bound, R2)
     - row noise_crossing; the rest stands in the pending list as
       review:noise_bench, with the review's estimate of 166.5 uV
   * - G3
     - The model's offset and trim term is zero at every corner, because its
       staircase has no mismatch, so the model says nothing about trim.
     - misleads
     - the model's search reads with one held sample's noise each; trim yield over
       parts is not modelled
     - model bench prints code and offset_after_mv from the noisy search; pending
       as review:model_trim
   * - G4
     - model_agreement is judged against the model bench's own schematic
       transistor run and its read where the window opens, while the SFDR row
       uses the extracted core and the worse of two reads.
     - misleads
     - the transistor SFDR is now the worse of both reads; the run stays on the
       schematic for CI's time
     - row model_agreement; pending as review:model_transistor_run
   * - G5
     - The datasheet's open items and the README described a superseded state, and
       make datasheet could not see a changed command bench or configuration,
       because signoff records only the decks, netlists and GDS that it reads.
     - misleads
     - make datasheet refuses a run whose decks, command benches, cells, layout
       script or configurations differ from the run's commit; tables and open
       items written again from the clean-clone run of this change
     - test_changed_command_bench_makes_the_run_stale; the datasheet's results
       and open items

Findings on the design for the application
------------------------------------------

The finished design was read once more for its use beside a SerDes and in the
1.5-bit residue stage (findings H1 to H4). "Now" means the ``signoff sim`` runs of
2026-12-26 named in the last column, and the clean-clone CI run named under the
datasheet's results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state now
   * - H1
     - The sampling instant rode on the supply. p1a fell from clk through the
       input RC, the latch, the long-L stages, the advance RC and five more gates,
       about 2.8 ns at ss_cold, and moved -2.56 ps/mV there, so a 40 mVpp tone
       at 781.25 kHz took SFDR at ss_cold from 91.5 to 63.7 dB.
     - misses a row (in the application)
     - p1a falls through the input buffer, a NOR and its drivers only; p1 follows
       p1a at its pin through one inverter, whose PMOS sets the advance; the RC
       delays only the fall of p2, and p1 and p1a rise after p2 falls through a
       rise-only chain
     - rows sampling_edge_supply (0.14 to 0.33 ps/mV at the six corners and
       crossings) and ripple_sfdr (85.7 to 95.5 dB at the four corners, 93.1 dB at
       ss_cold), with p1a_advance (162.8 to 286.4 ps), clock_gap (766.6 ps
       and more) and hold_valid (1.68 ns and more) still met (``signoff sim`` of
       the clocks, fft and ripple benches on commit 0189bdd)
   * - H2
     - The residue stage failed mostly on a load that it does not need. The ota
       cell carried the sample-and-hold's 2 pF hold load, so any stage built
       around the same OTA carried it, and the residue bench read 23.3 mV at
       ss_cold against 0.8 mV. The constant-gm bias gives 12.3 uA at ss_cold
       against 20 uA at tt, so slewing is worst cold.
     - misses a project row; the note misleads
     - the hold load is a cell of the sample-and-hold's own netlist (hold_load),
       placed by tuba_hold and by the loop, ota and noise benches, and no longer
       drawn in the core; the sizer runs at 150 MHz into 2 pF, which raises the
       tail from 17 to 22 times ibias at the same current densities; the hold
       load grows to 4 pF a side for the noise margin
     - row residue_settling, 0.0061 to 0.179 mV at the four corners with
       residue_phase_margin 82.1 deg or more (``signoff sim`` of the residue bench
       on commit 75f6116); row noise_margin at every corner and crossing
   * - H3
     - The trim bench searched at the corner's own supply (1.71 V at ss_cold,
       1.89 V at ff_hot), while the tester trims at 1.80 V, and the reads at 1.71
       and 1.89 V ran at tt only, so a part of the ss or ff process trimmed as the
       datasheet says was never simulated.
     - degrades margin (coverage)
     - the search runs at 1.80 V at every corner, then the same code is read at
       1.71 and 1.89 V; away from 27 C the code is read at the run's own
       temperature and supply
     - row offset_supply at tt, ss_cold and ff_hot over eight mismatch samples,
       met at 0.316, 0.377 and 0.302 mV, with offset_trimmed at 1.80 V 0.295,
       0.323 and 0.259 mV (``signoff sim ... trim --samples 8 --at temp=27`` on
       commit 06915c9)
   * - H4
     - model_agreement held the model's read where the window opens against the
       worse of the transistor circuit's two reads.
     - misleads (minor)
     - both where the window opens, where the model's staircase is read; the
       bench still prints the transistors' worse read beside it
     - row model_agreement, 0.635, 0.874, 0.257 and 0.374 dB at tt, ss_cold,
       ss_hot and ff_hot (``signoff sim`` of the model bench on commits d58815f
       and 2246b81)

Findings on the changes for the application
--------------------------------------------

The planned changes for the SerDes supply, the residue stage, noise, trim and the
model, as the design notes give them under "Changes for the application", were
read with the specification by a reviewer who had no part in them, to break them by
concrete cases. The cells and benches were those of commit a0e7c01, before the
change. Each finding gives the case that breaks the plan, and the fix and test that
the review proposed.

The review ran the simulations below on 2026-12-26, one at a time, with the cells unchanged:

- ``signoff sim signoff/tubahold.toml clocks --corner ss_cold --samples 0``:
  sampling edge 2797 ps after clk, -2.575 ps/mV, gap 843.4 ps, advance 226.9 ps.
- ``signoff sim signoff/crossings.toml clocks --corner ff_cold --samples 0``:
  sampling edge 1764 ps after clk, -0.875 ps/mV, p2 falls to p1a rises 1152.5 ps,
  p2 falls 1.83 ns after clk.
- A copy of the generated ss_cold clocks deck with a crossing measured at every
  stage of the sampling path, before and after the 20 mV supply step, run by
  ngspice. A second copy drives clk with 1 ns edges in place of 200 ps, and a
  third, of the ff_cold deck, also times each stage from the fall of p2 to the
  rise of p1a.
- ``signoff sim signoff/crossings.toml noise --corner ss_hot_rlow --samples 0``:
  162.8 uV (hold 147.6 uV, sampled 68.8 uV, beta 0.788). Copies of that deck read
  the hold term over other frequency bounds, without the 2 pF hold load, and with
  a 3 pF hold load (w = l = 38.6 um).
- ``signoff sim signoff/tubahold.toml step --corner ss_cold --samples 0`` on the
  extracted core: 0.1542 mV. A copy of its deck with the two extracted hold-load
  MIMs at w = l = 38.6 um reads 1.55 mV.
- ``signoff sim signoff/tubahold.toml residue --corner ss_cold --samples 0``:
  23.34 mV. A copy of its deck without the two hold-load MIMs reads 2.01 mV
  (26.9 MHz, 83.6 deg). A second copy also makes the bias resistor xr1 0.894 times
  as long, which raises every bias current by about 25 percent (constant-gm
  law), and reads 0.425 mV (31.6 MHz, 83.8 deg).
- The same shorter resistor in copies of other decks: power at tt 2.342 mW
  against 1.939 mW (``signoff sim signoff/tubahold.toml power --corner tt``),
  noise at ss_hot_rlow 163.7 uV against 162.8 uV, and the step bench at ss_cold
  with the 3 pF hold load 0.243 mV against 1.55 mV.
- ``signoff sim signoff/tubahold.toml loop --corner ff_hot --samples 0``: hold
  loop 71.2 MHz and 79.1 deg, CMFB loop 36.6 MHz and 78.0 deg. A copy without the
  hold loads, with a second sampling-capacitor pair from the CMFB loop's top
  plates to vcm through 50 ohm as the residue stage's input capacitors, reads the
  hold loop at 107.7 MHz and 74.4 deg and the CMFB loop at 45.1 MHz and 75.7 deg.
- A copy of the ss_cold clocks deck that reads p1a at 1.28 V, where the top-plate
  switch turns off (vcmi 0.550 V plus its threshold): -2.535 ps/mV against
  -2.575 ps/mV at half the supply. vcmi moved -0.15 mV for the 20 mV step.

These copies change a bench's generated deck in /tmp only. They show the size of
an effect and are no design.

Stage delays and supply sensitivity on the sampling path at ss_cold (ps, and ps per
mV of vdd, cumulative from the clk pin):

.. list-table::
   :header-rows: 1

   * - node
     - delay, 200 ps clk edge
     - sensitivity
     - delay, 1 ns clk edge
     - sensitivity
   * - clkn (input inverter)
     - 100
     - -0.12
     - 272
     - -0.61
   * - clkrc (26 kohm RC)
     - 788
     - +0.47
     - 974
     - -0.01
   * - clkb
     - 1281
     - -0.94
     - 1467
     - -1.42
   * - p1d0 (non-overlap NOR)
     - 1419
     - -0.92
     - 1605
     - -1.39
   * - p1d3 (long-L chain)
     - 2022
     - -1.93
     - 2208
     - -2.40
   * - early (advance RC)
     - 2241
     - -1.89
     - 2427
     - -2.36
   * - early3 (three inverters)
     - 2415
     - -2.01
     - 2601
     - -2.48
   * - p1an (NAND)
     - 2598
     - -2.36
     - 2784
     - -2.82
   * - p1a (drivers)
     - 2799
     - -2.58
     - 2985
     - -3.05
   * - input switch gate off (vgs 0.4 V)
     - 4383
     - -5.38
     - 4568
     - -5.86

The findings follow. The last column names the test or run that covers each, and
the section after the table gives the state of each after the change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Finding and the case that breaks it
     - Severity
     - Proposed fix
     - Test or run that would cover it
   * - J1
     - The fast gates that the plan keeps already exceed 0.5 ps/mV at ss_cold. In
       the stage table the input inverter, NOR, three inverters, NAND and drivers
       take about 800 ps and -0.79 ps/mV once the RC and long-L stages are
       counted out. Near 1e-3 of the delay moves per mV, so 0.5 ps/mV allows about
       500 ps from the clk pin to p1a at ss_cold and 1.71 V. The drivers alone take
       200 ps into the top-plate switch load, so two gates remain for the input and
       the non-overlap NOR.
     - high
     - Keep only the input inverter, the NOR and the two driver stages on the fall
       of p1a, sized for sharp edges. Every slow edge into a gate turns the
       threshold shift into delay (clkrc into clkb alone gave -1.4 ps/mV). Plan the
       locally decoupled clock rail from the start, with its RC and the droop per
       edge stated, in case the gates do not reach 0.5.
     - Clocks bench ps/mV at every corner and both crossings, with the stage
       crossings above printed beside the figure.
   * - J2
     - The clocks bench drives clk with 200 ps edges, and the ports table gives no
       edge rate. With 1 ns edges the input inverter alone moves from -0.12 to
       -0.61 ps/mV at ss_cold and the whole path from -2.58 to -3.05, because its
       threshold follows vdd at about half a mV per mV. A host edge of 1 ns would
       use the whole 0.5 ps/mV budget before the first gate.
     - high
     - State the slowest clk transition in the ports table (about 200 ps 10 to 90
       percent keeps the input inverter near 0.12 ps/mV) and run the clocks and
       ripple benches at that edge. Otherwise square up clk with an input stage whose
       threshold does not follow vdd.
     - Clocks bench at ss_cold with the slowest stated edge, ps/mV at most 0.5.
   * - J3
     - With the long-L chain and the advance RC off p1a's path, nothing keeps p1a
       from rising 500 ps after p2 falls. Today that gap is 1152.5 ps at ff_cold,
       of which the long-L chain and its buffer take 598 ps and the advance RC
       103 ps. The NOR, three inverters, NAND and drivers that remain take 453 ps
       or less at ff_cold, below the 500 ps of clock_gap, and J1 wants fewer of
       them. A rise-only long-L stage in the forward path puts its fast device and
       its long device's gate load back on the sampling edge.
     - high
     - Put the delay in the latch's feedback. p1's NOR takes a copy of p2 delayed
       on its fall only, so the rise of p1 and p1a waits and the fall of p1a does
       not. hold_valid (1.742 ns at ff_cold today, p2 falling 1.83 ns after clk)
       then needs the RC on the rise of clk to stay on p2's path alone.
     - Clocks bench gap_p2_p1a and gap_ps at ff_cold and ff_hot, and fft
       hold_valid at ff_cold.
   * - J4
     - The advance taken from gate delays in p1a's own path spreads with the
       corners. The design notes (Advance of p1a from a resistor difference)
       record inverter stages giving 144.5 ps at ff_cold against 266.8 ps at
       ss_hot_rlow, which misses the 150 ps floor. The RC tap was the fix.
     - medium
     - Keep the RC advance, but on p1 only, after p1a's node. p1's fall does not
       set the sampling instant, so its RC costs nothing in ps/mV.
     - p1a_advance and p1a_advance_crossing at all six corners.
   * - J5
     - Two smaller sensitivities come with a fast p1a. The clocks bench reads p1a
       at half the supply, but the top-plate switches turn off near 1.28 V at
       ss_cold, where the figure differs by 0.04 ps/mV, about 8 percent of the
       budget. The boosted gates turn off 1.58 ns after p1a at ss_cold and move
       -2.8 ps/mV against it. That does not move the sample with bottom-plate
       timing, but the gap to p2 rising must still be timed from those gates, and
       they are slowest at 1.71 V, which the ripple bench (centred at 1.73 V)
       never reaches.
     - low
     - Read the sampling edge at the top-plate switch's turn-off level, and keep
       the rise of p2 timed from p1 with the existing rise-only delay.
     - Clocks bench ps/mV at that level, and gap_input_p2 at ss_cold and
       ss_hot_rlow.
   * - J6
     - Removing xclp and xcln from the ota cell breaks more than the residue
       bench. layout/core.py reads the hold load's size from ota's xclp, so make
       layout stops and every extracted bench loses its core. The loop, noise and
       ota benches, and the model's OTA step run, place ota or core without
       tuba_hold and would silently lose 2 pF. The noise bench at ss_hot_rlow then
       reads 218.6 uV (hold 207.5 uV) against 162.8 uV, above the 170 uV row.
     - high
     - One hold-load cell, placed in tuba_hold.spice and in every bench that stands
       for the sample-and-hold. Core LVS and the core's layout change in the same
       commit. The whole-macro layout places the two MIMs beside the sampling array
       with mirrored, equal output routes, and its extraction carries their wiring.
     - Noise, loop and ota rows at every corner, core.toml DRC and LVS, and the
       macro extraction's phase_margin_hold and noise.
   * - J7
     - Loop stability and output headroom are not what the move breaks, since the
       hold load carries no DC current. Without the hold load, and with the
       residue stage's input capacitors, the CMFB loop at ff_hot moves from
       36.6 MHz and 78.0 deg to 45.1 MHz and 75.7 deg, and the hold loop from 79.1
       to 74.4 deg. No stability row would therefore flag a bench that lost its
       hold load (J6). The residue bench probes only the differential loop, so the
       common-mode figure for the stage is read nowhere.
     - low
     - Read the CMFB loop in the residue configuration as well.
     - A common-mode Tian probe in the residue bench at ff_hot and ss_cold, at
       least 55 deg.
   * - J8
     - Residue settling at ss_cold by hand. The tail carries 340 uA times 12.3/20,
       about 209 uA, so each side slews with about 105 uA. The design notes
       (Residue stage at beta 0.45) measured 14 V/us with the hold load, 6.5 pF per
       side by the review of the finished design (H2), which gives about 20 V/us
       without it. Slewing until the top plates are within about 0.1 V takes
       about 0.29 V per side, or 14.5 ns. Linear settling from 0.22 V differential
       to 0.8 mV takes 5.6 tau, or 33 ns at 26.9 MHz (tau 5.9 ns). The total is
       about 48 ns against 45 ns, in line with the 2.0 mV read with the hold load
       cancelled.
     - medium
     - About 25 percent more OTA current. With every bias current 25 percent up,
       ss_cold read 0.425 mV without the hold load, power at tt 2.342 mW (at most
       0.40 mW more, since vcmi and the cascode diodes rose as well) and noise at
       ss_hot_rlow 163.7 uV, unchanged. The sizer should hold gm/ID, and the input
       pair must not widen, since beta is already 0.788 at ss_hot_rlow. A bias
       that holds up cold breaks the 1/R tracking of the trim step and moves vcmi.
       Halving the CMFB capacitors (0.86 pF per side in hold) gains only about
       10 percent and adds to the hold noise.
     - residue_settling at every corner, with sfdr_crossing at ss_hot_rlow and
       power at tt after the current change.
   * - J9
     - The lower noise bound is no lever. At ss_hot_rlow the hold term reads
       147.9 uV from 1 kHz, 147.7 uV from 10 kHz and 146.4 uV from 1 MHz. From 1 Hz
       it reads 585 uV, because below about 1 kHz the bench's 100 Mohm top-plate
       paths take over from the capacitors. Averaging in the monitor removes white
       noise, not the low-frequency part, and the hold has no correlated double
       sampling. The hold term also stops at 10 GHz, and to 100 GHz it reads
       149.5 uV (164.5 uV total).
     - medium
     - Keep 10 kHz, stated with the reason (the top-plate paths), and integrate the
       hold term to 100 GHz as the sampled term already is.
     - Noise bench at ss_hot_rlow and ff_hot with both bounds printed.
   * - J10
     - 150 uV at ss_hot_rlow needs the hold term at or below about 133 uV. A 3 pF
       hold load reads 149.0 uV (hold 132.2 uV, 150.1 uV to 100 GHz), so it just
       reaches it. The same load on the extracted core moves the step bench at
       ss_cold from 0.154 mV to 1.55 mV, above the 0.8 mV settling row. The hold
       load alone cannot give 150 uV.
     - high
     - Pair the larger hold load with the extra OTA current of J8. With both, the
       step bench at ss_cold read 0.243 mV. Noise then sits at the 150 uV edge, so
       take the rest from beta (less top-plate parasitic) before NF, since a lower
       NF costs headroom at ss_hot_rlow.
     - noise_margin at ss_hot_rlow and ff_hot, and settling at ss_cold on the
       extracted core.
   * - J11
     - offset_trimmed is locked at ss_cold and ff_hot at 27 C with the corner's
       supply. If the search moves to 1.80 V, the figure printed for those corners
       must be the read at 1.71 or 1.89 V with the 1.80 V code, or the row is fed a
       1.80 V figure. The reads at both supply ends add 1.6 us of simulated time to
       each of the 16 trim runs at ss_cold and ff_hot, near 50 s each at the fft
       bench's rate, or about 14 CPU minutes.
     - medium
     - Print offset_after_mv from the read at the corner's supply, and keep the
       1.80 V result as its own figure. Record the added CI time.
     - offset_trimmed and offset_supply at tt, ss_cold and ff_hot, and the CI wall
       time.
   * - J12
     - Benches share no results, so the model bench cannot print the ripple bench's
       transistor figure unless it runs its own 64-point ripple run (about 4 min
       per corner). Its timing term is one 20 mV step towards mid-supply, while the
       ripple bench also carries the OTA's and bias's supply paths. At 0.5 ps/mV a
       20 mV peak gives 10 ps, and the sidebands are pi f_in dt, about -76.3 dBc,
       so the budget itself is sound. The same formula at today's 2.575 ps/mV gives
       -62.0 dBc against the 63.7 dB read at ss_cold, within 2 dB.
     - low
     - Let the model print its predicted sideband level only and compare it with
       the ripple row in the notes, or run the ripple transistor record inside the
       model bench and count its time.
     - Model bench at ss_cold with the ripple tone, and the ripple row at every
       corner.

State after the change
~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim`` runs of 2026-12-26 on the commits
named, and the rows are judged again in the clean-clone CI run named under the
datasheet's results.

- J1: met without a decoupled clock rail. p1a falls through the input buffer, one
  NOR and its drivers, 204 to 315 ps after clk, and the clocks bench reads 0.14 to
  0.33 ps/mV at the six corners and crossings (commit 0189bdd). Row
  sampling_edge_supply.
- J2: the datasheet's ports table now asks for clk edges of at most 500 ps rail to
  rail. With the new generator at ss_cold the sampling edge moved 0.31, 0.44 and
  0.72 ps/mV with 200 ps, 500 ps and 1 ns edges (clocks bench, and two copies of
  its generated deck with the slower edges, commit a790556). The benches keep
  200 ps edges.
- J3: p1 and p1a rise when a copy of p2, delayed on its fall only through four
  inverters (two with L = 1 um), releases the NOR, so the fall of p1a carries no
  delay stage. The smallest gap at the boosted gates is 766.6 ps at ff_cold (rows
  clock_gap and clock_gap_crossing), and hold_valid is 1.68 ns at ff_cold and
  1.84 ns at ff_hot (fft bench, commit 0189bdd).
- J4: the advance is taken from gates after all, from the threshold of the
  inverter that drives p1 from p1a's pin. It reads 162.8 ps at ff_cold and 286.4 ps
  at ss_cold, inside 150 to 300 ps with about 13 ps to spare at each end (rows
  p1a_advance and p1a_advance_crossing). The RC on p1 alone was not tried.
- J5: not changed. The clocks bench still reads p1a at half the supply. The review's
  8 % difference at the turn-off level is inside the 0.19 ps/mV left at ss_cold.
- J6: one hold_load cell, placed by tuba_hold and by the loop, ota, noise, trim and
  model benches, and not by the residue bench. The core's layout no longer draws
  it, and ``signoff run signoff/core.toml`` passed DRC, LVS and extraction with both
  planted layout faults caught (commit 5e5cf6d). The whole macro's layout must place
  and extract the two capacitors.
- J7: not built. The stage's common-mode loop in the residue configuration stands in
  the pending list as review:residue_cmfb_loop.
- J8: the sizer now works at 150 MHz into 2 pF, which raises the tail from 17 to 22
  times ibias at the same current densities. residue_settling reads 0.0061 to
  0.179 mV at the four corners with 82.1 degrees or more (commit 75f6116), the power
  bench 2.30 mW at tt and sfdr_crossing 83.8 dB at ss_hot_rlow.
- J9: the bench's DC paths are open in the small-signal runs, so the integrals start
  at 1 Hz (the README gives the reason), and the hold term now ends at 100 GHz like
  the sampled term. noise_crossing and noise_margin_crossing read 146.4 uV at
  ss_hot_rlow (commit b1e60d8).
- J10: the hold load is 4 pF a side together with J8's current. The step bench
  reads 0.60 mV at ss_cold against 0.8 mV (commit 9837ab6), and with the new clock
  generator the fft bench reads 85.9 dB SFDR and the ripple bench 86.4 dB there
  (commit 4a643b6).
- J11: offset_trimmed is the offset after the search at 1.80 V, which is the
  tester's figure. offset_supply reads the same code at 1.71 and at 1.89 V at tt,
  ss_cold and ff_hot, so the read at each corner's own supply is among its two. The
  added time is in the bench notes.
- J12: the model bench prints the model's ripple SFDR and sidebands for the ripple
  bench's tone, and the datasheet's supply noise table gives them beside the ripple
  bench's figures at the same corner. The model bench ran its own ripple record on
  the schematic at first, but in the clean-clone CI run of 2e898dc that made its
  planted fault take 17 of the run's 45 minutes, so the ripple bench's run on the
  extracted core gives the transistor figures. The model's sidebands lie 4 to 7 dB
  above the transistors' at the four corners (that run), so the model is
  pessimistic there.

Findings from use
-----------------

Cases met with the macro in use, each with the run or reading that covers it. K1's
figures before the fix come from ``signoff sim`` and a deck of the DAC alone on the
commit before it, and its state from the clean-clone CI run named under the
datasheet's results. K2's figures came with the case and were not simulated here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state now
   * - K1
     - Trim DAC reference up 1.6 to 4.7 us after the supply ramp, so the common
       mode settled 2.6 us after the first clk edge at tt.
     - misses a row
     - start-up branch pulls drive down
     - row powerup_cm_settling, met
   * - K2
     - Supply-noise figures held only for 200 ps clk edges, and the first sample
       after clk stopped puts 1.24 VDD across an input switch at ss, 85 C.
     - misleads
     - datasheet names the edges, requires a running clk
     - reading
