Benches
=======

Every bench is a plain ngspice deck in ``benches/`` run by ``signoff``, except trim,
which is a command bench. signoff supplies the kit models of the corner, the
temperature, the supply as ``{vdd}`` and the mismatch seed, and includes the leaf
cells. The decks include ``cells/core.spice`` and ``cells/tuba_hold.spice``
themselves, because only leaf cells are listed in the configuration.

Each whole-macro bench drives inp and inn through 50 ohm with 1 pF of pad each, vcm
from 0.85 V through 20 ohm with the host's 10 pF, clk from a CMOS pulse with 200 ps
edges through 100 ohm, and the trim pins through 1 kohm. Each output carries a
1 pF cap_mim_m3_1 as the next stage.

.. list-table::
   :header-rows: 1
   :widths: 12 48 25 15

   * - bench
     - what it runs
     - figures
     - time at tt
   * - fft
     - whole macro from railed outputs (both at 1.65 V) with the CMFB control node
       at 0 V, 8 us with the bin-31 input at 1.6 Vppd, at ``reltol=1e-4``;
       ``benches/fft.py`` takes the 64 held samples of the hold phases from 1 us
       after the first clock edge on, once 0.2 ns before clk rises (where the next
       stage's window opens) and once 1 ns after (where it closes), and reports the
       worse SNDR and SFDR of the two records; it also compares the common mode of
       each hold with the hold 64 samples later, and times how long the held output
       stays within 0.1 mV of its value after clk rises
     - sndr_db, sfdr_db, both records' figures, cm_settle_us, hold_valid_ns,
       both spur tables
     - 429 s alone
   * - ripple
     - the fft bench's run with a 40 mVpp tone at 781.25 kHz (bin 5) on vdd, centred
       so that vdd stays inside 1.71 to 1.89 V; ``benches/fft.py --ripple-hz``
       names the tone's own bin and its sidebands on the signal (bins 26 and 28)
     - as fft, and ripple_bin_dbc, ripple_sideband_dbc
     - not timed at tt
   * - powerup
     - whole macro from 0 V at every node (``uic``): vdd, vcm and trim4 ramp up
       in 1 us, both inputs sit at vcm through 50 ohm, and clk starts 50 ns after
       the ramp with 500 ps edges, the slowest that the ports table allows; 80
       clock cycles. ``benches/powerup.py`` reads the output common mode 0.2 ns
       before each clk rise and times it from the first clk edge until it stays
       within 1 mV of the mean of its last four reads, and times the trim DAC's
       reference to 90 % of vcm from the end of the ramp
     - cm_settle_us, cm_final_v, cm_first_error_mv (the first read against the
       final value), reference_up_us
     - 175 s alone
   * - step
     - whole macro, input toggling between plus and minus full scale in mid-hold,
       thirteen clock cycles, then a 400 ns last hold; it writes the differential
       output and clk to ``step.txt`` in its run folder for the datasheet's
       settling curve
     - error_mv (45 ns into the last hold against its value at 390 ns)
     - 45 s alone
   * - power
     - whole macro with the bin-31 input, average over 1.02 to 2.02 us
     - power_mw (supply plus the vcm pin, charged by magnitude), vcm_pin_ua
     - 56 s alone
   * - noise
     - ``.noise`` of the hold configuration (flip switches closed) and of the
       sampling configuration (input and top-plate switches closed), each with a
       bias cell of its own and the top level's wire-load estimates, static phase
       levels and the DC paths of the design review's R2 as noiseless resistors;
       the sampled term is the charge that passes each top-plate switch, integrated
       on a copy of the sampling capacitors; a third copy just after p1a gives beta
       from an AC run; an estimate
     - input_uv, hold_uv, sampled_uv, sampled_ktc_uv (2kT/(beta Cs)), beta, cs_pf
     - 31 s
   * - loop
     - Tian probe in the hold loop (through the core, so on its extraction) and in
       the CMFB loop of the hold configuration, each OTA on a bias cell of its own
       with the top level's wire-load estimates
     - hold_pm_deg, cmfb_pm_deg, hold_dc_phase_deg
     - 5 s
   * - model
     - ``python3 -m tubahold.model_bench``: the error-and-noise model's own block
       runs at the corner, each a deck through ngspice in a folder of its own: a
       staircase of 21 differential levels over 1.6 Vppd through the whole macro,
       one clock cycle a level, each right after its mirror level, then two reads at codes 16 and 24 with the inputs
       at zero; the switch, ota, noise and clocks decks as they stand, and the switch
       deck again with vdd 20 mV towards the middle of its range; the fft deck as
       the transistor run on bin 31. The model then gives a
       4096-point spectrum on bin 2003 with seeded noise, a 64-point one on bin 31
       without noise, the same with the ripple deck's supply tone, and the spur
       breakdown by term
     - sndr_db, sfdr_model_db, sfdr_transistor_open_db, sfdr_gap_db (model
       against the transistors' read where the window opens), edge_ps_per_mv,
       ripple_sfdr_db and ripple_sideband_dbc for the ripple bench's tone,
       and every parameter with the block run that set it
     - 483 s alone
   * - residue
     - the loop bench's hold loop with a second copy of the sampling capacitors
       from the top plates to driven nodes, as the input capacitors of the later
       1.5-bit residue stage (beta near 0.45); Tian probe at the bottom plates,
       beta from the top plates against the bottom plates at 1 MHz; one transient
       with the stage's worst residue step on the driven nodes (output from reset
       to 0.8 V differential), then a swing across the whole 1.6 V range, each
       read 45 ns after it against its value 400 ns after it
     - residue_pm_deg, residue_beta, residue_error_mv, residue_swing_error_mv,
       residue_ugf_mhz, residue_dc_phase_deg
     - 17 s
   * - ota
     - the core's OTA in its hold loop on its own bias cell; AC with both outputs
       held at AC ground gives the unity-gain frequency of its output current into
       2 pF per side, the sizer's load; a secant search of the hold loop to 0 and
       0.4 V from vcm gives the DC gain there; a full-scale step gives the slew
     - gbw_mhz, ugf_mhz (into the real hold load), gain_mid_db, gain_swing_db,
       slew_vus
     - 62 s
   * - startup
     - bias alone, 1 us supply ramp from 0 V with every node at 0 V
     - bias_ua, vcmi_v
     - 0 s
   * - startup_slow
     - bias alone, 10 ms supply ramp, and a second copy held at zero current by
       bench clamps until 20 us
     - bias_slow_ua, bias_release_ua
     - 1 s
   * - clocks
     - whole macro, 380 ns, phases measured at the switch gates with their real
       loads; each input switch counts as off once its boosted gate is within 0.4 V
       of the input; vdd steps 20 mV towards the middle of its range at 300 ns, and
       the fall of p1a after the step is compared with the one before
     - gap_ps, advance_ps, edge_ps_per_mv (the sampling edge's delay change per mV
       of vdd), p2_delay_ns (clk rising at the pin to p2 falling), each gap
       (gap_input_p2_ps and gap_p2_input_ps at the boosted gates) and skew
     - 190 s alone
   * - switch
     - bootstrapped switch with its sampling capacitor and a full-scale input; flip
       switch and output short at vcm
     - stress_ratio, ron_ohm, ron_vcm_ohm, hd3_dbc
     - 30 s
   * - trim
     - ``python3 -m tubahold.trim_bench``: whole macro with shorted inputs in one
       ngspice process through libngspice; the binary search of ``tubahold.trim``
       changes the trim sources inside one transient (stop, alter, resume), two
       clock cycles a read, at 1.80 V at every corner as the tester trims; at 27 C
       it then steps the supply to 1.71 and 1.89 V and reads the same code; away
       from 27 C it reads the 27 C code in a second transient at the run's
       temperature and supply
     - offset_before_mv, offset_after_mv, offset_supply_mv, code, step_mv,
       vcm_pin_ua, trim_in_range
     - 86 s alone a sample

A time marked alone is the user CPU time of ``signoff sim`` of that bench at tt,
beside at most seven other runs on eight cores, on 2026-12-26 with KLU and the
power-up branch of the trim DAC, including signoff's extraction of the core (the
trim bench over two mismatch samples, halved). That machine ran the fft bench at
ss_hot_rlow on commit 7e648c2 in 644 s of CPU alone, where the same run had taken
6.5 minutes alone earlier that day, on the machine of the 4fa6dbd run below, so it
was about 1.65 times slower. The other
times are wall seconds of each run at tt inside the ``.ci/run`` of commit 70828ef,
with the three configurations side by side, eight to eleven runs sharing eight
cores and one ngspice thread each (noise at 85 C, trim on its first mismatch sample
at 27 C). A run's time moves with the load: the fft bench's first mismatch sample at
tt took 358 s in the same run. That ``.ci/run`` took 29 minutes (199 CPU minutes):
setup and tests 1.2 minutes, then tubahold 28 (its rows 22, its two planted faults 6),
with crossings (12 minutes on two cores) and core (7 minutes on one) beside it.

The ``.ci/run`` of 4fa6dbd, on a clean clone with an empty HOME, took 38 minutes
(222 CPU minutes): setup and tests 1.2 minutes, then tubahold 37 on seven cores (its
rows 25, its two planted faults 11.5), with crossings (18 minutes) and then core
(4 minutes) on the eighth. No two runs shared a core. The longest runs were the
model bench at tt (6.6 minutes), the fft bench's second mismatch sample at tt (5.7)
and the ripple bench at ss_cold (5.0), each inside a third of its 30-minute limit
with every core busy. The trim bench's forty runs took 39.6 CPU minutes together,
with the reads at both supply ends at tt, ss_cold and ff_hot.

The ``.ci/run`` of d9e80dd, on a clean clone with an empty HOME, took 55 minutes
(312 CPU minutes) on the slower machine named above: setup and tests 1.2 minutes,
then tubahold 53 on seven cores (its rows 36, its two planted faults 17), with
crossings (22 minutes) and then core (7 minutes) on the eighth. At the speed of
the 4fa6dbd run's machine that is near 190 CPU minutes, by the one fft run that
compared the two machines. The four power-up runs add about 12 CPU minutes (175 s
each alone), and KLU took 18 to 25 % off each of the four benches timed with both
solvers.

The model bench's clocks run came after that run. ``signoff sim`` of the model bench
at tt on 2026-12-26 (commit 154bd33) took 535 s on a shared machine, of which the
clocks deck took 76 s and a ripple deck 161 s. The model bench no longer runs the
ripple deck, because in the clean-clone CI run of 2e898dc the model bench's four
corners ran twice (once for the planted fault of the sampling capacitors, three
corners at a time), and that fault alone took 17 of the run's 45 minutes. The ripple
bench's own runs on the extracted core give the transistor figures.

The ``.ci/run`` of 12d9332, with the configurations one after the other on every
core, took 34 minutes (166 CPU minutes) before the model, residue and crossing noise
benches were added and the trim bench moved to the extracted core.

Until then the trim, step and power benches ran with steps of at most 0.1 ns and
the clocks bench with steps of at most 5 ps. The ``.ci/run`` of 25a087c, the last
with those limits and with the configurations side by side, took 50 minutes (323
CPU minutes). Each bench was run once at one corner with both limits before the
change. The trim reads moved by at most 0.016 mV (tt, two mismatch samples), every
clock edge by at most 1 ps with 10 ps steps (tt), the step error from 0.059 to
0.090 mV (ss_cold, where it is largest) and the power by 0.02 % (tt).

The trim bench on the extracted core waited 11 clock cycles from the operating
point before its first read, and a run away from 27 C read the step at 27 C before
reading it again at its own temperature. In the ``.ci/run`` of 875b5bc its forty
runs took 4050 s together, so it now waits 5 cycles and reads the step once. With 5
and with 11 cycles, two mismatch samples at tt and two at ss_cold read the same
offsets within 0.1 uV and the far read of the step within 4 uV.

The step bench wrote no waveform file until the datasheet's settling curve needed
one. With ``step.txt`` added, ``signoff sim`` of the step bench at tt printed the
same error_mv, step_v and final_v as before (0, 1.59859 V and -0.799305 V).

The transient decks of the whole macro (fft, ripple, step, power, clocks, and the
decks of the trim and model benches) solve with KLU in place of ngspice's default
Sparse solver. ``signoff sim`` of four of them at tt on 2026-12-26, once with each
solver, took 18 to 25 % less CPU with KLU: fft 429 s against 521 s, clocks 190 s
against 251 s, step 45 s against 60 s and power 56 s against 72 s. The step,
power and clocks figures were the same to every printed digit, and the fft bench
read SFDR 95.22 dB against 95.37 dB and SNDR 94.62 dB against 94.57 dB, inside
its numerical floor. The noise bench keeps Sparse, which ``.noise`` needs, and
the small-signal decks keep the default.

The fft, step, power, clocks, ota, residue and trim benches and the loop bench's
hold loop place ``core``, which signoff/tubahold.toml takes from the extraction of
the drawn core. The noise bench, the loop bench's CMFB loop and the model bench
place the core's cells from the schematic, with the first cut's wire-load estimates
for the core's own wiring. The extraction has 393 devices against 124 in the
schematic, because each wide device is drawn as fingers of up to 20 um. The fft
deck at tt ran 168 s on the schematic alone on an idle machine, and 525 s on the
extraction inside the ``.ci/run`` of 70828ef with eight to eleven runs sharing the
cores; the two times mix the netlist with the load.

The loop, residue and noise benches print no figure unless both outputs sit within
10 mV of vcm and both top plates within 10 mV of vcmi at the operating point, and
the loop and residue benches print no hold margin unless the hold loop's phase,
read where the loop gain peaks, is within 10 degrees of 180.

Runs at the crossings outside CI
--------------------------------

``make crossings`` runs signoff/outside/crossings.toml: each block's bench once at
two crossings of the specification's ranges that no CI configuration holds,
ss_cold_hv (ss, -40 C, 1.89 V) and ff_hot_lv (ff, 85 C, 1.71 V), both with R and C
high, with no mismatch. The fft and step benches place the extracted core, as in
signoff/tubahold.toml. The figures below are from the run of 2026-12-25 on commit
9d961e3 with the trim bench's ``as_printed`` line added (the commit that adds this
section); it ended SIGNOFF PASS, 16 of 16 rows, in 692 s of wall time on eight
cores. The run before it, on 9d961e3 itself, read the same figures but left
offset_trimmed_outside unjudged: signoff took the trimmed offset of 3 uV, printed
as 0.0031 mV, for a figure in the wrong unit, and the bench now says that it is
printed in mV.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - bench
     - figure
     - ss_cold_hv
     - ff_hot_lv
   * - fft
     - SNDR and SFDR, worse of the two records (dB)
     - 89.5, 90.7
     - 89.9, 90.6
   * - fft
     - common mode within 1 mV (us); hold window (ns)
     - 0.40; 1.93
     - 0.40; 2.11
   * - step
     - error 45 ns into the hold after a full-scale step (mV)
     - 0.028
     - 0.027
   * - trim
     - code; offset after trim (mV); step per code (mV)
     - 16; 0.0031; 0.704
     - 16; 0.0027; 0.691
   * - loop
     - hold and CMFB phase margin (deg)
     - 79.1, 76.0
     - 80.3, 76.6
   * - noise
     - input-referred (uV rms); sampled term against 2kT/(beta Cs) (uV rms)
     - 106.3; 44.1 against 51.3
     - 139.4; 58.8 against 64.5
   * - startup, startup_slow
     - reference current (uA)
     - 12.8, 12.8
     - 17.7, 17.7
   * - switch
     - stress ratio; flip switch Ron at vcm (ohm)
     - 0.972; 55.1
     - 0.982; 77.6
   * - clocks
     - non-overlap gap; p1a advance (ps)
     - 846; 232
     - 832; 273
   * - ota
     - GBW (MHz); DC gain at vcm and at 0.4 V from vcm (dB)
     - 137.3; 65.3, 61.6
     - 136.5; 63.4, 60.1

Every figure is inside its limit at both crossings, so no new row came of this
run. The trim figures without mismatch show only that the search settles on the
middle code; trim with mismatch is judged by signoff/tubahold.toml.
