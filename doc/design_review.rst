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
1.5-bit residue stage (findings H1 to H4). The rows below are those of the trim
bench and the model. "Now" means the ``signoff sim`` runs of 2026-12-26 named in
the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state now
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
