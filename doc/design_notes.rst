Design notes
============

Each note records a failure met while the first cut was built, with its cause and
the fix. Figures name the bench and corner that produced them.

Bootstrapped switch stress above VDD
------------------------------------

The first Abo-Gray cut read ``stress_ratio`` 1.031 to 1.042 on the switch bench at
the four corners. The boosted pairs held exactly VDD in steady state, and so did
several plain logic pairs, so the 30 to 70 mV that each clock edge kicks onto the
weakly held nodes took them over the limit. We now run the cell's internal logic
and the boost-capacitor recharge from two quiet inner rails made by a poly divider,
about 150 mV inside each supply, and buffer ``on``/``onb`` through small first
stages on those rails. The capacitor charges to about 1.65 V, Ron at ss_hot rises
from 22 to 27 ohm, and the switch bench reads 0.966 to 0.984 at the four corners.
The divider costs about 20 uA a switch.

Two related traps were met on the way. With the gate of the bottom-plate pull-down
driven only to the inner rail's high level, a 6 um device lost against the follower
at high input and the switch stayed on through p2, so it is now 12 um. A
0.1 V low level on the pull-downs' gates let them leak from the input, and HD3 fell
to -87 dBc, so the second buffer stage swings to vss.

Bottom plate and gate discharge in the bootstrapped switch
----------------------------------------------------------

Left floating after turn-on, the boost capacitor's bottom plate went to -0.4 V, and
tied straight to the input, the top plate rose 2.3 V above the gate. The bottom
plate is now held at vss after turn-on until the gate is up, and the gate is
discharged into the bottom plate rather than into vss, so it never falls below that
plate.

Noise and loop benches lost their operating point at 85 C
---------------------------------------------------------

With 1 Gohm from each top plate to vcmi, the top plates sat 53 mV below vcmi at 85 C
on the noise and loop benches, and the operating-point guard refused the figures.
The cause is about 50 pA of junction leakage from the 60 um top-plate switches. The
benches now use 100 Mohm. Its pole on the 2.5 pF top plate is near 640 Hz, under
the 10 kHz where the noise integral starts, and the loop bench reads the hold loop's
low-frequency phase at 10 kHz.

Noise analysis failed to converge
---------------------------------

The noise bench's ``op`` converged by gmin stepping, but the operating point inside
``noise`` ran out of iterations. ``itl1=1000`` in the deck fixes it.

onoise_total read as a square
-----------------------------

ngspice's ``onoise_total`` is the integrated rms voltage. The first noise bench took
its square root and reported 16.8 mV. The bench now uses the value as it is.

Trim DAC with the wrong sign
----------------------------

The first DAC steered its units to ``fold_p``, which lowered v(outp) - v(outn) as
the code rose, and the first trim run at tt walked to code 1 with 6.2 mV left while
still reporting itself in range. The DAC now takes its units from ``fold_n``. The
search also reports a result as in range only when zero lies between the last two
codes, so a DAC of the wrong sign is reported as out of range.

Weak PMOS broke the operating point at ss_cold
----------------------------------------------

A start-up pull-up of W=0.42 L=20 made the kit model abort ``.op`` at ss_cold with
"Pclm not positive". A uic transient skips that check, so the start-up bench alone
did not show it. The pull-ups are now W=0.5 L=20.

Clock generator fastest at ff and -40 C
---------------------------------------

The plan took ff_hot as the fastest corner for the clock gaps. For this generator
ff at -40 C is faster: the clocks bench with capacitor loads read a gap of 683 ps
and an advance of 137 ps there against 753 ps and 195 ps at ff_hot. The delay
stages were resized so that the advance spans 157 to 285 ps over tt, ss_cold,
ss_hot, ff_hot and ff at -40 C. With the real switch gates as loads, the clocks bench
on the whole macro then read an advance of 143 ps at ff_hot, so the third delay
stage of p1 went from L = 0.45 to 0.5 um, which gives 166 ps at ff_hot and 259 ps at
ss_hot. ff at -40 C read 144.5 ps, below the 150 ps floor, which the resistor
difference below fixed.

Whole macro at tt: input switch still on in hold
------------------------------------------------

The first whole-macro fft run at tt read SNDR 34.0 dB and SFDR 42.8 dB, with HD3
to HD9 all near -43 dBc, although the step bench settled to 0.035 mV. When several
consecutive held samples were large, the output common mode at the end of hold fell
cycle by cycle (0.841, 0.829, 0.801, 0.770 V) until the top plates ended hold 50 to
55 mV apart and the held sample was 40 to 45 mV wrong. The cause was in the first
bootstrapped switch: with the input between 1.03 and 1.13 V its boosted gate stayed
near 2.4 V after p2 rose, for 9 ns at first and up to 49 ns in later cycles. The
input switch and the flip switch were then both on, and the 50 ohm source fought
the OTA through the bottom plate. The reworked switch, whose second buffer stage
pulls the gate drive to vss, turns off cleanly, and the same bench reads 89.4 dB
SNDR at tt with no change to the OTA, CMFB or output short. The step bench could
not show this, because its input sits at the rails of the range, where the old
switch turned off.

Output common mode pulled low by the trim DAC
---------------------------------------------

At code 16 the trim DAC puts about 11 uA into each folding node, which pulled the
CMFB control node 10.7 mV below vbref. The switched-capacitor CMFB passes that
offset straight to the output, which sat at 0.841 V instead of 0.85 V at tt and
lost headroom on the low side. The cmc-driven half of each folding sink was
narrowed (19.5 um against 22.5 um on vbref), which brings the output to 0.852 V and
the swing to 0.452 to 1.252 V. The loop bench had left the DAC out and showed the
opposite error, 12.8 mV at ff_hot, so its guard refused the figures. It now carries
the DAC at code 16 as the macro does, and reads 4.5 mV there.

Hold noise above budget
-----------------------

With only the 1 pF next stage on each output, the noise bench read 222 uV of hold
noise at tt and 85 C. The folding sinks made 58 % of it, at gm/ID 16 against 13 for
the input pair. The sinks went from L = 1 to L = 1.5, and a 2 pF MIM hold load now
sits on each output inside the OTA. The bench reads 152 uV at tt and 164 uV at
ff_hot (limit 170), and the step bench still settles to 0.02 mV at ss_cold.

Loop-sign check read the dominant pole
--------------------------------------

The loop bench first took the hold loop's phase at 10 kHz as its low-frequency
phase. With 65 dB of loop gain the OTA's dominant pole sits at tens of kHz, so with
any real hold load the reading fell to 170 degrees at ss_cold and the bench held
back a margin of 80 degrees. The phase is now read where the loop gain peaks,
between the top-plate path's corner and the dominant pole, where their phase shifts
cancel. It reads 179 to 181 degrees at the four corners and would read near 0 for
the positive loop of the review's R1.

Open-loop offset in the small-signal benches
--------------------------------------------

In the hold configuration of the loop and noise benches the top plates reached DC
only through their 100 Mohm paths, so the OTA ran open loop at DC and a few uV of
systematic offset, times its gain, put about 10 mV between the outputs. 20 Gohm
across each sampling capacitor now closes the loop at DC. At 10 kHz the capacitor's
impedance is 6 Mohm, so these resistors do not touch the loop gain where it is read.

Common mode still moving at the end of hold at ff_hot
-----------------------------------------------------

With the 2 pF hold loads, the fft bench at ff_hot read ``cm_settle_us`` 1.8. The
output common mode dips at the start of every hold and had not recovered by its end
at a few input phases, by up to 1.16 mV. The CMFB's 72 fF sense capacitors worked
against about 1.9 pF of sink gates on cmc, so the common-mode loop saw only a few
percent of the output's movement, and its unity-gain frequency was 17 MHz. The sense
capacitors are now 295 fF and the refresh capacitors 659 fF, keeping the ratio near
2.2 for 0.31 of the error left per cycle. The loop bench reads a common-mode UGF of
26 to 31 MHz with 65 to 75 degrees of margin, and the fft bench reads 0.70 us at
ff_hot.

CMFB switches too narrow for the larger capacitors
--------------------------------------------------

After the sense and refresh capacitors grew, the fft bench at ss_cold read SFDR
79.3 dB with HD5 on top, and the common mode at the end of hold followed the signal
envelope. The 1/0.15 um and 2/0.35 um low-threshold gates that place the 659 fF
refresh capacitors across the sense capacitors in p2 have a signal-dependent on
resistance at -40 C, so the charge sharing was not complete by the end of hold. They
are now 4 and 8 um wide, and the same bench reads 90.9 dB at ss_cold.

Common-mode settling read against one sample
--------------------------------------------

The fft post script first took the common mode of the last held sample as the final
value. With the bin-31 input the held common mode keeps a steady pattern that follows
the signal envelope, 1.3 mV peak to peak at ss_cold, so a circuit that had settled in
0.7 us read 5.5 us, depending only on where the record ended. The input repeats every
64 held samples, so the script now compares each hold's common mode with the hold 64
samples later, and the fft bench runs 8 us, which resolves settling up to 1.5 us. The
same records then read 0.6 to 1.0 us at the four corners. ss_hot takes the longest,
0.9998 us, because the outputs stay railed for the first two cycles there.

Noise bench shared one bias cell between two OTAs
-------------------------------------------------

The noise bench hung the hold and the sampling configurations on one bias cell's
``ibias``, so each OTA ran at half its current. Each configuration now has a bias
cell of its own, as the macro has, and carries the top level's wire-load estimates.
With its own bias the operating-point guard then refused the figure at tt and 85 C
(outputs 11.7 mV above vcm), for two reasons. The 1 Gohm DC path that stands for the
CMFB refresh lost against the leakage of the off CMFB switches at 85 C, so it is
now 100 Mohm like the top-plate paths. The rest was cmc sitting above vbref, which
the trim DAC's new reference and the resized sinks removed (see the notes below).
The bench's own DC paths are noiseless resistors, because they stand for charge
held on a capacitor, not for a device.

The sampled term was read as the voltage across Cs. It is now the charge that
passes each top-plate switch before p1a opens, integrated on a copy of the sampling
capacitors, so it is the charge frozen on the top plate referred through Cs. The
bench prints 2kT/(beta Cs) beside it, with beta and Cs measured by an AC run in the
same deck. At tt and 85 C the frozen charge read 63.5 uV against 68.5 uV for
2kT/(beta Cs) with beta 0.844 and Cs 2.50 pF (``signoff sim`` of the noise bench,
first cut OTA).

CMFB slow to leave a railed control node
----------------------------------------

With both outputs at 1.65 V and cmc at 0 V at the start, the fft bench at ss_hot
brought the common mode within 1 mV only after 0.95 us (295 fF sense, 659 fF
refresh, one refresh a cycle). The error fell by only 0.4 a cycle, not the 0.31 of
the capacitor ratio, because cmc balances at a different level in p1, with the
top plates at vcmi, than in hold, and the 1.9 pF of sink gates on cmc trades charge
with the sense capacitors at every phase change. A smaller sense and a larger
refresh capacitor (150 fF and 0.9 pF) improved it to 0.75 us, and a still larger
refresh capacitor made it slower again, since the first cycles are then spent
moving charge at the rails. The fix is a second refresh pair that is charged in
hold and placed across the sense capacitors in p1, so the sense charge is refreshed
twice a cycle and cmc sees the same capacitors in both phases. With 200 fF sense
and two 659 fF refresh pairs, ss_hot reads 0.60 us on the schematic core.

On the extracted core ss_cold still read 0.90 us, and the common mode fell by a
steady 100 to 120 mV a cycle instead of by a ratio. Each refresh capacitor leaves
cmc at a rail and is then connected to vbref, which dragged vbref from 0.7 V down to
0.15 V. vbref was a diode node carrying half an ibias with the gates of half the
sinks on it, so it took about a microsecond to come back, and the refresh charged
the sense capacitors towards the wrong level until it did. A 5 pF MIM on vbref made
it worse (1.0 us), because the same small current then had more charge to restore.
The vbref branch now carries four ibias, and every corner and crossing reads 0.40 us
on the extracted core (fft bench, commit 9a47ffc).

Numerical floor in the fft bench
--------------------------------

After the second refresh pair went in, the fft bench at tt read SNDR 75.7 dB against
SFDR 83.4 dB, with spurs near -84 dBc on odd bins that are no harmonic of bin 31.
The same netlist at ``reltol=1e-4`` read SNDR 87.9 dB and SFDR 89.8 dB, so the floor
was ngspice's, not the circuit's. The fft bench now runs at that tolerance, which
costs about 25 % more CPU. The first cut had the same floor, which is why its SNDR
sat 10 dB under its SFDR.

Output stack out of saturation at ss_hot_rlow
---------------------------------------------

The first cut read SFDR 62.1 dB at ss, 85 C, 1.71 V with R low, HD3 from output
headroom. Its cascode bias diodes (0.5/0.7 um and 0.6/0.5 um) ran deep in strong
inversion, and at that crossing they put the folding nodes at 0.373 V and the load
nodes 0.347 V below vdd, which left the cascodes 0.107 and 0.129 V at 0.4 V from
vcm, with gm/gds near 1.5 (OTA bench operating point). The sizer now places both
nodes from gm/gds targets at that crossing (40 for the cascodes at the end of the
swing, 30 for sinks and loads) and sizes the diodes to track. The folding node sits
at 0.28 V there, and the fft bench reads 83.5 dB SFDR on the schematic.

Slow cascode bias nodes
-----------------------

The wider cascodes put about 3.3 pF on vbnc and on vbpc, which were driven by
diodes at half of ibias. The step bench at ss_cold read 0.329 mV and the fft bench
80.7 dB SFDR there. With two ibias in each diode they read 0.0098 mV and 98.8 dB.

Narrow bias devices against the tables
--------------------------------------

The gm/ID tables are swept at 10 um width, and a 0.65 um wide diode carries 25 %
less current than they predict at ss and 85 C, so the folding node came out about
60 mV above the sizer's figure. Bias diodes are now 2 um wide or more.

Output common mode offset from the sink split
---------------------------------------------

With the real bias at ff_hot, cmc sat 10 mV or more above vbref, and the outputs as
far above vcm. The cmc half of the folding sinks is now 0.95 times the vbref half,
which keeps cmc within 5 mV of vbref from ss_cold to ff_hot on the OTA bench.

Extracted core off its common mode by a model bin
-------------------------------------------------

The first extraction of the resized core put cmc 23 mV below vbref on the OTA bench
at tt, against 2 mV on the schematic. The layout script split every device into an
even number of fingers, so the 7 um sink reference xmrefd was drawn as two 3.5 um
fingers, which fall in another width bin of the kit's model than the 14 um fingers of
the sinks that it mirrors. A device that fits one 20 um finger is now drawn as one,
and the extracted core reads 1.8 mV.

Extracted core five times slower to simulate
--------------------------------------------

The first drawn core had 532 devices in its extraction against about 100 in the
schematic, and the clocks bench took 4 minutes against 49 s. Fingers up to 20 um
wide (above that, LU.3 needs taps inside the rows) and single-finger CMFB switches
brought it to 364 devices and the clocks bench to 2.3 times the schematic's time.
After the OTA was resized and its vbref branch grew, the extraction holds 393
devices and a whole-macro run takes about three times as long as on the schematic.

Layout traps
------------

Cut arrays centred with Python's round-half-to-even left mcon and licon cuts 5 nm
outside their local interconnect (530 KLayout ct.4 and 1066 Magic licon.1 errors);
they are now centred by floor division on the 5 nm grid. One implant per finger
group broke nsdm.1, so each row has one implant. Port labels placed beside their
trunk left fold_p and fold_n unlabelled (33 layout nets against 31), so labels sit
at the middle of each trunk. With nothing between the differential tracks the
extraction read fold_p 165.5 fF against fold_n 155.6 fF; shield tracks give each
pair the same neighbours (172.1 and 170.3 fF). The top-plate straps coupled 19 fF
between topp and topn, now 11.2 fF with 0.8 um straps and a shield between the input
pair's gate tracks.

Trim DAC reference followed the supply
--------------------------------------

The first DAC took its unit current from a diode on vcm into a follower, but the
PMOS diode of its mirror needed about 1.4 V, which left the follower 7.5 to 12 mV in
triode, so the unit current was about (vdd - Vsg)/Rset. One step read 0.653, 0.745
and 0.837 mV at 1.71, 1.80 and 1.89 V, and the lift string pushed 4.1 to 7.6 uA into
the vcm pin. A five-transistor amplifier with a low-threshold NMOS pair now forces vcm
across 13 res_high_po segments matched to the bias resistor, and vcm drives only its
gate. On the trim bench at tt over eight samples the step reads 0.664 to 0.733,
0.646 to 0.712 and 0.629 to 0.694 mV at 1.71, 1.80 and 1.89 V, and the vcm pin
carries -0.007 to +0.002 uA (``.ci/run`` of d233ee8, with the resized OTA). What is
left of the supply dependence, about 2.7 % each way, follows gm1 of the OTA, whose
hold-loop unity-gain frequency moved -1.6 and +1.7 % on the loop bench before the OTA
was resized.

Its compensation was first a MOS capacitor, whose channel was barely on at ss and
-40 C (Vsg 1.26 V against a 1.17 V threshold), and the reference overshot 11.6 % at
ss, -40 C, 1.89 V. It is now a 1.2 pF MIM, and the overshoot after a 10 mV step on
vcm stays under 3.2 % at the four corners and the four crossings (a deck of the DAC
alone in ngspice, 2026-12-26, with the start-up branch below).

That MIM runs from drive to vdd, so it carries drive up with the supply ramp and
the pass and copy devices start off. The amplifier's 0.5 uA tail alone pulled drive
down microseconds later, and until then the DAC drew nothing from the folding nodes,
so the output common mode sat about 4 mV off and a part held without its offset
correction. A start-up branch like the bias cell's now pulls drive down while ref is
low and lets go once ref is up. Row powerup_cm_settling holds the result.

The first vcm pin reading on the trim bench was 13 uA. The bench's vcm source also
fed the tester's 50 ohm input shorts, through which the bootstrapped switches draw
their boost charge. A 0 V ammeter now sits in series with the pin alone.

Advance of p1a from a resistor difference
-----------------------------------------

After the inverter stages were resized (see above), the advance still spread 1.85 to
1 over the corners and crossings, from 144.5 ps at ff, -40 C, 1.89 V to 266.8 ps at
ss, 85 C, 1.71 V with R low, against a window of 2 to 1. p1 and p1a now leave one
node through equal RC stages and equal gates, the late one with twice the
resistance, so the advance is one RC delay: 172 to 263 ps on the clocks bench over
the four corners and five crossings. The capacitors are PMOS gates, because
res_high_po and the MIM move together in the kit's corners and a resistor into a MIM
would spread about 1.8 to 1. A single RC into the NAND first read 169 to 321 ps,
since at ss, -40 C, 1.71 V the gate's weak drive on a slow edge cost about 150 ps,
so the early path got an RC of its own with an identical receiver. The NAND's
full-size late PMOS then helped pull p1a up at ss_cold (p1 took 400 ps to rise, p1a
300 ps), which moved the advance by +44 ps there, so the late PMOS is now a 0.42 um
holder.

Hold window at the next stage's clock edge
------------------------------------------

p2 fell 0.84 ns after clk rose at ff, -40 C, 1.89 V, and the held output moved
1.7 mV by clk + 1 ns at tt and 25 mV at ff_hot. A 26 kohm res_high_po into gate
capacitance after the clock pad now delays every phase together, by about 1 ns at
tt, so p2 falls 1.59 to 2.58 ns after clk over the corners and crossings (clocks
bench). The hold phase starts as much later, and the step bench reads 0.185 mV at
ss_cold against 0.108 mV before.

libngspice traps in the trim bench
----------------------------------

Resuming a stopped transient to a time it had already reached ran it to its end and
restarted it, so the bench now skips that case. ``reset`` drops every ``alter`` and
``option temp`` and returns to the deck's ``.temp``, so the supply reads change the
supply inside the running transient, and the reads settle within 0.5 uV four clock
cycles after each step.

Residue stage at beta 0.45
--------------------------

The later 1.5-bit residue stage will reuse the OTA with a second 2.5 pF capacitor
per side on the top plates, which lowers beta from 0.84 to about 0.45. The residue
bench places the extracted core in hold with such a capacitor per side and reads
the hold loop's phase margin and the settling after the stage's worst residue step
(the output from reset to 0.8 V differential). The figures below come from
``signoff sim signoff/tubahold.toml residue --corner C --samples 0``, run at each
corner one after the other on one core on 2026-12-25, on commit 5792752.

.. list-table::
   :header-rows: 1

   * - corner
     - beta
     - loop unity gain (MHz)
     - phase margin (deg)
     - error 45 ns after the residue step (mV)
     - error 45 ns after a 1.6 V swing (mV)
     - run time (s)
   * - tt
     - 0.455
     - 25.3
     - 85.1
     - 1.16
     - 23.5
     - 23
   * - ss_cold
     - 0.464
     - 18.4
     - 84.9
     - 23.3
     - 546
     - 23
   * - ss_hot
     - 0.457
     - 19.9
     - 85.2
     - 5.92
     - 93.2
     - 22
   * - ff_hot
     - 0.442
     - 35.7
     - 84.9
     - 0.023
     - 0.29
     - 22

The loop is stable with margin at every corner, but the settling misses its
0.8 mV at tt, ss_hot and ss_cold, so the row residue_settling stays pending. The step pushes the top plates 0.41 V apart at tt and 0.47 V at ss_cold,
far outside the input pair's linear range, and the outputs slew (about 14 V/us per
side at ss_cold) before the loop's own time constant, 8.7 ns at ss_cold, takes
over. At ss_cold the top plates are still 0.12 V apart 25 ns after the step.

We checked that the miss is neither numerical nor from the layout. At tt the
reads move by under 0.001 mV with time steps of at most 0.05 ns or with
reltol=1e-4, and the schematic core reads 20.9 mV at ss_cold against 23.3 mV on
the extraction. Meeting the row needs more slew and bandwidth from the OTA at the
slow corners, which means more current. The margin leaves room for it, since the
macro's own hold loop crosses at 52.7 MHz on the same OTA with 79 degrees at tt.

The output moved 0.772 V for the 0.8 V step at tt, so the gain from the driven
nodes is 0.965, not 1. The extraction puts 99 fF of wiring between each bottom
plate and its own top plate, which adds to the flipped capacitor but not to the
schematic copy that stands for the input capacitor. The sample-and-hold does not
see this, because one capacitor samples and holds, but the residue stage must draw
its input capacitors with the same wiring, or its gain will be about 1.8 % low.

Error-and-noise model
---------------------

``tubahold/model.py`` computes one held sample at a time:

.. code-block:: text

   y[n] = S(xs[n]) + g (ns[n] + nh[n]) + step (code - 16)
   t[n] = t0 + n / fs + k dvdd(t0 + n / fs)
   tau  = (50 ohm + Ron(v) + Rtop + r dvdd) Cs

Here xs is the differential charge that each side's bottom plate holds when p1a
falls, at t[n]. It is found by integrating each side's tracking, dv/dt = (vin - v) /
tau(v), over twelve time constants before the sampling instant. k is the sampling
edge's delay per volt of supply and dvdd the supply's deviation from its mean, a
tone, white noise or both. The gates of the bootstrapped switch and the top-plate
switch both swing to vdd, so r, the change of their on-resistance with the supply,
is negative. A higher supply then shortens the lag by |r| Cs dvdd and moves the
sample later, against k. A tone gives the timing sidebands on the signal, and white
noise of rms sigma_v gives each sample its own timing error of about (k - r Cs)
sigma_v, so a record carries its jitter noise. S is the static transfer of the whole
macro, a seventh-order polynomial through a staircase of 21 differential levels over
1.6 Vppd, each visited right after its mirror level as near half the sample rate,
read where the next stage's window opens. g is its slope. ns and nh are the sampled
kT/C and the hold-phase OTA noise, input-referred, drawn from a seeded generator.
The last term is the trim, with the code that the tester's binary search of
``tubahold.trim`` finds on the model's own offset, each read carrying one held
sample's noise.

The staircase holds finite gain, the OTA's static curve, charge injection and the
settling and slew over the real hold time in one curve. The held output is reset in
every sampling phase, so each held value depends on its own sample only. For the
spur breakdown, S is split into its line, the OTA curve, settling and a rest. The
OTA curve comes from the OTA's gain at mid swing and at 0.8 V differential (1/A
rising with the output squared), and the settling from the OTA's full-scale step
(slew, then one time constant, over the hold time from p2 rising to the read). The
rest is the staircase less the other three, so the parts add up to S and no term is
counted twice. The two-point OTA curve is only an estimate of the OTA's share, so
the rest holds charge injection and the error of that estimate, and the two partly
cancel.

Every parameter comes from a run that the model bench makes at its own corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - block run
   * - S, its slope and the offset at code 16
     - staircase through the whole macro, one clock cycle a level, read 0.2 ns
       before clk rises
   * - trim step
     - the same transient, zero input at codes 16 and 24
   * - hold time
     - the same transient, p2 rising to the read
   * - Ron(v), Rtop
     - switch bench (ramp through the bootstrapped switch, top-plate switch at vcmi)
   * - r
     - switch bench again with vdd 20 mV towards the middle of its range, Ron at
       vcm and Rtop
   * - OTA gain at mid and full swing, slew, time constant
     - ota bench (gain search, full-scale step, whose run goes on to 260 ns for the
       tail)
   * - Cs, beta, sampled and hold noise
     - noise bench at 85 C, an estimate from ``.noise``
   * - k, and the delay from clk falling to p1a falling
     - clocks deck (20 mV supply step at 300 ns, p1a's fall before and after)

The noise terms are taken at 85 C at every corner, as the noise row is judged, so
the model's SNDR at the cooler corners is pessimistic by up to 1.9 dB. The model
bench's own transistor run is the fft deck, on the same schematic cells.
model_agreement holds the model's SFDR against that run's read where the window
opens, where the staircase is read too, and the bench prints the worse of both reads
beside it. The clocks deck runs inside the model bench at its corner, so k follows
the clock generator as it stands. The bench gives the model the ripple bench's tone
(40 mVpp at 781.25 kHz on vdd, bin 5 of 64), with its record starting at the first
sampling instant of the fft deck, which the ripple deck shares. The ripple bench's
own run at the same corner gives the transistor figures. The model bench places the
core's cells from the schematic, because it runs at four corners twice in each CI
run (once more for its planted fault) and the fft deck is much slower on the
extraction: 168 s at tt on the schematic on an idle machine, against 452 s on the
extraction in the CI run of 12d9332 with eight runs sharing the cores.

The clean-clone ``.ci/run`` of 70828ef read at each corner (transistor SFDR the worse
of the two reads):

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR, 4096 points (dB)
     - model SFDR, 64 points (dB)
     - transistor SFDR (dB)
     - gap (dB)
     - HD3 by term: tracking, OTA curve, settling, rest (dBc)
   * - tt
     - 71.54
     - 96.33
     - 96.97
     - 0.64
     - -118.0, -94.2, -164.4, -107.3
   * - ss_cold
     - 72.05
     - 95.32
     - 94.45
     - 0.87
     - -121.9, -96.3, -100.8, -102.9
   * - ss_hot
     - 72.02
     - 91.39
     - 91.65
     - 0.26
     - -115.2, -88.9, -119.4, -99.9
   * - ff_hot
     - 70.78
     - 86.14
     - 86.48
     - 0.34
     - -116.3, -81.7, -220.3, -89.6

The SNDR is set by noise at every corner. The spurs stay far inside the amplitudes
that the plan budgeted for HD3 (switch -78, OTA -78, charge injection -76 dBc).

Two runs on copies of commit 36d1f36, before the p2 change and with the staircase
still climbing, tried the model against larger errors at tt. With
the PMOS cascode-bias diode at ten times its length, the transistors read 71.58 dB
SFDR and the model 71.49 dB (ss_hot: 62.82 and 62.72 dB). With every sampling
capacitor unit at a tenth of its side, the model read 48.3 dB SNDR from 2.1 mV of
sampled noise, and the SFDRs agreed within 0.05 dB. The second, on the eight active
units only (the dummies carry no signal), is the planted fault on sndr_model; the
``.ci/run`` of 70828ef caught it at all four corners, at 45.1 to 48.4 dB. The
first was not kept as a fault: at ss_cold it moves the hold configuration's
operating point 335 mV off vcm, so the noise bench refuses it and the model bench
stops, which is no catch.

The model assumes that tracking has settled before each sampling instant (tau well
under the 50 ns of p1) and that the noise is white from one sample to the next.

With the ripple deck's tone the model reads the timing sidebands 0.4 to 1.2 dB above
the transistors at tt and the ss corners, so it errs on the pessimistic side, and
within 0.1 dB at ff_hot. ``signoff sim signoff/tubahold.toml model --corner C
--samples 0`` on commit d58815f (tt and ss_cold) and 2246b81 (ss_hot and ff_hot,
the same code) on 2026-12-26 read:

.. list-table::
   :header-rows: 1

   * - corner
     - k (ps/mV)
     - r Cs (ps/mV)
     - model SFDR with the tone (dB)
     - transistor SFDR with the tone, window opening (dB)
     - net shift fitted to the transistor run (ps/mV)
   * - tt
     - -1.200
     - -0.106
     - 69.56
     - 69.99
     - -1.035
   * - ss_cold
     - -2.575
     - -0.204
     - 62.84
     - 63.68
     - -2.137
   * - ss_hot
     - -1.790
     - -0.228
     - 66.46
     - 67.69
     - -1.358
   * - ff_hot
     - -0.570
     - -0.070
     - 76.34
     - 76.28
     - -0.496

The top spurs are the sidebands on bins 26 and 28 in both, within 0.1 dB of each
other. The fitted shift is a least-squares fit of the ripple run's held samples,
less those of the plain fft run, to dx/dt dvdd, x dvdd and dvdd. It leaves 7 to 22
uV rms, and the terms in x dvdd and dvdd are negligible, so the transistors show a
pure timing modulation. The model's net shift is k - r Cs, -1.094, -2.371, -1.562
and -0.500 ps/mV at the four corners. The same runs hold model_agreement at 0.635,
0.874, 0.257 and 0.374 dB at tt, ss_cold, ss_hot and ff_hot.

The first model with the timing term had k alone and read the sidebands 1.24 dB (tt)
and 1.56 dB (ss_cold) above the transistors, on commit 154bd33. Runs of the clocks
deck on a copy at ss_cold found no drift of the edge between periods and -2.555
ps/mV 1 us after the step, so the step reads the edge's static sensitivity. A switch
run at ss_cold with 1.71 and 1.75 V then showed both switches' on-resistance falling
with the supply (Ron 19.34 to 18.35 ohm, Rtop 23.51 to 21.53 ohm), which the model
now takes as r. Part of what is left at ss_cold comes from the runs themselves. The
edge moves -2.575 ps/mV from 1.73 to 1.71 V but -2.445 ps/mV from 1.73 to 1.75 V, so
the clocks deck's step below the tone's centre reads k about 3 % high, and the
clocks deck with the fft deck's 1 ns step limit and reltol reads -2.51 ps/mV.

Noise bench refused at -40 C inside the model bench
---------------------------------------------------

The first model bench ran the noise deck at each corner's own temperature. At
ss_cold the deck stopped at its guard: the sampling switch's gate stood only 0.51 V
above its source at the operating point, against the 0.6 V that the deck asks
before it trusts the sampling configuration. The noise row never met this, because
it runs at 85 C only. The model bench now takes the noise terms at 85 C, as the row
does.

Input switch still on when p2 rose
----------------------------------

The clocks bench timed the non-overlap at the p1 pin of each switch. The input
switches are bootstrapped, and their own gates come down through two soft buffer
stages and the gate discharge, 0.6 ns after p1 falls at ff_hot and 1.36 ns at
ss_cold. p2 rose 1.06 ns after p1 at ss_cold, so the input switch still conducted
for about 300 ps into the hold. A run of the design review at ss_cold with the
full-scale input read up to 1.1 pC a sample drawn from the input pin as the switch
turned off. The sample itself was safe, because p1a had already opened the top
plates. The clocks bench now also reads each input switch at its boosted gate (off
once the gate is within 0.4 V of the input).

The first fix lengthened the first two stages of the p2 delay chain from L = 0.5 to
1.3 um. That delayed both edges of p2, and the late fall of p2 delayed p1 in turn,
so each sample's reset came about 1.5 ns later at ss_cold. The clean-clone CI run
of 52ddcab then read 91.2 dB SFDR at ss_cold on the extracted core, against 96.6 dB
before, with spurs off the harmonics near -102 dBc, and the model, which saw none
of it in its staircase, missed model_agreement by 3.36 dB there. Now only the rise
of p2 is slow: the pull-down of the first stage and the pull-up of the second have
L = 1.7 um and the other two keep 0.5 um. ``signoff sim`` on 2026-12-25 read the
smallest gap at the boosted gates as 843 ps at ss_cold and 771 ps at ff, -40 C, and
the schematic transistor run of the model bench as 94.4 dB SFDR at ss_cold and 97.0
dB at tt.

Staircase read in the wrong order for the model
-----------------------------------------------

The model's staircase first climbed from -0.8 to +0.8 V, so each level followed a
nearly equal one. Near half the sample rate each held sample follows one of the
opposite sign, and whatever a hold keeps of the one before then has the opposite
effect. With the rise of p2 alone held back by L = 1.3 um stages, the staircase read
2.9 dB more HD3 than the transistors' sine at ss_cold. The staircase now visits
each level right after its mirror level, and the model agreed within 0.87 dB at
ss_cold and 0.64 dB at tt (``signoff sim`` of the model bench on 2026-12-25).

Residue stage slewed on the hold load
-------------------------------------

The residue bench missed 0.8 mV at tt, ss_hot and ss_cold (23.3 mV at ss_cold).
Two causes added up. The OTA cell carried the sample-and-hold's 2 pF hold load, so
the residue stage drove about 6.5 pF per side where it needs 5.5 pF. The
constant-gm bias also gives 12.5 uA at ss_cold against 20 uA at tt, so the tail
current and the slew rate are lowest cold.

The hold load is now a cell of its own (hold_load), placed on the outputs by the
sample-and-hold's netlist and by the benches that stand for it (loop, ota and
noise), and the drawn core no longer holds it. With that alone the residue bench
read 1.69 mV at ss_cold on the extracted core. The sizer then ran at 150 MHz
instead of 120 MHz into its 2 pF, which raises the tail from 17 to 22 times ibias
at the same current densities, so the headroom and gm/ID of the output stack are
unchanged. Both changes are needed, because more current alone would have needed
about 65 % more to carry the hold load as well.

.. list-table::
   :header-rows: 1

   * - corner
     - residue error (mV)
     - residue phase margin (deg)
     - OTA gbw (MHz)
   * - tt
     - 0.0061
     - 82.2
     - 202.8
   * - ss_cold
     - 0.179
     - 82.1
     - 157.3
   * - ss_hot
     - 0.042
     - 82.8
     - 174.1
   * - ff_hot
     - 0.0075
     - 82.1
     - 265.9

The figures come from ``signoff sim signoff/tubahold.toml residue`` and ``ota``
with ``--samples 0`` at each corner on 2026-12-26, on the extracted core. The power
bench reads 2.30 mW at tt against 1.94 mW before.

Noise above the 150 uV target with the application's corrections
-----------------------------------------------------------------

The noise bench held the sampling switch at its DC operating point, where the
boost capacitor keeps no charge, so the gate sat only 0.72 to 0.89 V above the
input at 85 C. The bench now clocks a copy of the switch through one off and one
on phase in a short transient, reads the voltage that its boost capacitor keeps
45 ns into the on phase (1.40 V at ss_hot_rlow, 1.54 V at ff_hot), and places that
voltage across the boost capacitor of every closed input switch through 1 Mohm.
100 Mohm was tried first, and junction leakage at ff_hot pulled the gate 0.35 V
below the stored level.

The integrals now start at 1 Hz. The 100 Mohm and 20 Gohm paths that give the
floating nodes their operating point had set the loop's noise gain below about
1 kHz, which is why flicker noise below 10 kHz looked large in earlier estimates.
These paths are now open in the small-signal analyses (``ac=1e15``), so in the
noise run the top plates and cmc see only capacitors, as in hold. With that, the
band from 1 Hz to 10 kHz adds 0.6 uV of hold noise at ss_hot_rlow (153.98 against
153.41 uV, 2 pF hold load, extra noise runs of the generated deck).

With both corrections, the bench read 170.2 uV at ss_hot_rlow with the 2 pF hold
load and the OTA resized for the residue stage. The noise runs showed where it
comes from. The folding sinks made 114 uV of the 154 uV hold term, the NMOS
cascodes 59 uV, the loads 49 uV, the input pair 49 uV and the PMOS cascodes 35 uV.
The sinks' share is well above what the sizer's ratio of gm predicts. With about
0.26 V on the folding nodes at ss_hot_rlow they run near the edge of saturation,
which is the likely cause, but we did not check it. The sizer can move (gm_s + gm_l)/gm1 only from
2.76 to about 2.3 within the headroom at ss_hot_rlow, and only with NMOS cascodes
twice as wide or more. We therefore raised the hold load instead. With 3 pF the
bench read 155.7 uV and with 4 pF 145.4 uV at ss_hot_rlow, so the hold load is now
4 pF per side. The larger load costs speed in the sample-and-hold but stays inside
every row: the step bench settles to 0.60 mV at ss_cold (limit 0.8, 0.13 mV at
ss_hot), the hold loop keeps 80.3 to 81.1 degrees, and the fft bench reads SFDR
81.2 dB at ss_cold (91.5 dB before), 87.0 dB at ss_hot, 94.2 dB at tt, 85.1 dB at
ff_hot and 83.8 dB at ss_hot_rlow, with cm_settle_us at most 0.50 (``signoff sim``
of the step, loop and fft benches, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - corner (85 C)
     - boosted gate (V)
     - hold term (uV)
     - sampled term (uV)
     - input-referred (uV)
   * - tt
     - 1.49
     - 114.7
     - 66.7
     - 132.7
   * - ss_cold
     - 1.43
     - 108.1
     - 62.2
     - 124.8
   * - ss_hot
     - 1.43
     - 108.1
     - 62.2
     - 124.8
   * - ff_hot
     - 1.54
     - 123.6
     - 72.2
     - 143.2
   * - ss_hot_rlow
     - 1.40
     - 125.9
     - 72.7
     - 145.4

The figures come from ``signoff sim signoff/tubahold.toml noise --samples 0`` and
``signoff sim signoff/crossings.toml noise --samples 0`` on 2026-12-26, with the
hold term integrated to 10 GHz. The rows noise_margin and noise_margin_crossing
hold the figure to 150 uV.

The hold term now ends at 100 GHz like the sampled term, because the review of the
changes (finding J9) read about 2 uV more hold noise between 10 and 100 GHz. At
ss_hot_rlow the bench then read 146.4 uV (hold term 127.1 uV) against 145.4 uV
(``signoff sim`` of the noise bench at ss_hot_rlow on 2026-12-26, commit b1e60d8).

Changes for the application
---------------------------

The macro sits beside a SerDes whose supply noise reaches vdd, and the monitor ADC
will build its 1.5-bit residue stage around the same OTA. The review of the finished
design (findings H1 to H4) showed that neither case was designed for. The plan
changes as below, in the terms of the architecture's blocks, ports and budgets. No
port changes.

Clock generator
  The falling edge of p1a sets the sampling instant. It now leaves clk through the
  input buffer and a few fast gates only, with no poly RC and no long-L stage on its
  way, because every picosecond of delay on vdd moves the sampling instant with the
  supply. p1 falls after p1a by the advance (150 to 300 ps), from p1a's own path, so
  the advance no longer needs an RC tap. The delay that the hold window needs (the
  held output within 0.1 mV from 0.2 ns before clk rises until at least 1 ns after)
  stays only on the fall of p2 and, through the non-overlap latch, on the rise of p1
  and p1a, which close the output short and the top plates again. The 500 ps
  non-overlap is still read at the input switches' boosted gates. Budget: the
  sampling edge's delay from clk moves by at most 0.5 ps per mV of vdd at every
  corner, which puts the timing sidebands of a 40 mVpp tone near -76 dBc at full
  scale against 2.56 ps/mV and -63.7 dBc as landed at ss_cold.

Benches for the supply
  The clocks bench steps vdd by 20 mV inside its transient and prints the sampling
  edge's delay change in ps per mV (project row, at most 0.5 at every corner). A new
  ripple bench is the fft bench with a 40 mVpp tone on vdd at 781.25 kHz (bin 5),
  centred so that vdd stays inside 1.71 to 1.89 V (1.73 V at the ss corners, 1.87 V
  at ff_hot), on the extracted core (project row, SFDR at least 64 dB at every
  corner). Its spur table names the tone's own bin and its sidebands on the signal
  (bins 26 and 28 of 64).

OTA and hold load
  The 2 pF hold load (one cap_mim_m3_1 per output) leaves the ota cell and the drawn
  core and becomes a cell of the sample-and-hold's own netlist, so a stage built
  around the same OTA carries only its own loads. The residue bench then loads the
  core's OTA as the 1.5-bit stage will: two 2.5 pF capacitors per side, the next
  stage's 1 pF, the CMFB, and no hold load. residue_settling (0.8 mV 45 ns after the
  worst residue step) must be met at every corner on the extracted core, and
  residue_phase_margin kept. The cure for the slewing at ss_cold (current, a bias
  whose current holds up cold, or smaller CMFB capacitors) is chosen from the gm/ID
  tables and the sizer. Power stays at most 4.5 mW at tt.

Noise
  The noise bench holds the sampling switch's gate at its boosted level and
  integrates from the lower bound that the monitor's averaging sets, stated in the
  README. A project row noise_margin holds the corrected figure to 150 uV at every
  corner and at ss, 85 C, 1.71 V with R and C low. The levers are the ratio
  (gm_s + gm_l)/gm1 of the folding sinks and loads to the input pair, within the
  headroom at that crossing, and the size of the hold load.

Trim and model
  The trim bench searches at 1.80 V at every process corner and then reads the same
  code at the corner's supply ends, as the tester and the datasheet do; offset_supply
  runs at tt, ss_cold and ff_hot over the eight mismatch samples. model_agreement
  compares the model and the transistor circuit at the same read. The model gains
  the sampling instant's supply sensitivity, read from the clocks bench at the
  corner, as a timing term, and the model bench prints its prediction for the ripple
  bench's tone beside the transistor figure.

As built, the plan changed in three places. The hold load is 4 pF a side, not
2 pF, because the corrected noise bench read 170.2 uV at ss_hot_rlow with 2 pF (see
the note on noise above the 150 uV target). The sizer runs at 150 MHz into 2 pF,
which gives the residue stage its slew current at ss_cold. The model bench gives
the model's ripple figures only, and the ripple bench's own run on the extracted
core gives the transistor figures beside them, because the model bench's own ripple
run made CI too long.

Sampling instant on the supply
------------------------------

The falling edge of p1a left clk through the 26 kohm input RC, the non-overlap latch,
two L = 0.5 um stages, the 12 kohm advance RC and five more gates, about 2.8 ns at
ss_cold, all of it on vdd. The clocks bench read the edge's delay change as
-2.575 ps per mV at ss_cold (``signoff sim signoff/tubahold.toml clocks --corner
ss_cold --samples 0`` on 2026-12-26, commit a0e7c01), which is finding H1 of the
design review.

We now build the generator as the plan for the application describes. p1a falls
through the input buffer, a NOR of clkn and enb, and the p1a drivers, 204 to 315 ps
after clk. p1 follows p1a at its own pin through one inverter and the p1 drivers,
so the top plates always open first. That inverter's PMOS sets the advance through
its threshold on the slow fall of p1a. At ss_cold the advance read 294 ps with
7.5 um and 187 ps with 15 um (the clocks bench's deck in ngspice), and 7.75 um
centres it between ff_cold and ss_cold.

The hold delay now lengthens the end of hold alone. The 26 kohm RC still delays clk,
but a NAND with the undelayed clock replaces the first inverter after it, so the fall
of clk passes at once and only the fall of p2 is late. p1 and p1a rise when enb
falls, and a chain of four inverters with two L = 1 um devices delays that edge
0.80 to 1.44 ns after p2 falls. The p2 latch and its delay chain are unchanged, and
every gate is static CMOS, so the generator draws no static current. The clocks bench
read the following (``signoff sim`` of the clocks bench at each corner on
2026-12-26, commit 0189bdd):

.. list-table::
   :header-rows: 1

   * - corner
     - edge_ps_per_mv
     - advance_ps
     - gap_ps
     - p2_delay_ns
     - sampling_delay_ps
   * - tt
     - 0.195
     - 213.1
     - 1019.9
     - 2.27
     - 258
   * - ss_cold
     - 0.31
     - 286.4
     - 827.6
     - 2.74
     - 310
   * - ss_hot
     - 0.33
     - 260.7
     - 1315
     - 2.86
     - 315
   * - ff_hot
     - 0.14
     - 178.6
     - 848.1
     - 1.99
     - 220
   * - ss_hot_rlow
     - 0.255
     - 259.2
     - 1363.2
     - 2.63
     - 312
   * - ff_cold
     - 0.155
     - 162.8
     - 766.6
     - 1.77
     - 204

At ss_cold the input buffer takes about 105 ps of the 310 ps, the NOR 75 ps, the
inverting branch of the p1a drivers 85 ps and the output stage 50 ps.

p1a now also closes the top plates before p1 closes the input switches and the
output short, by about the advance, so the gap after p2 falls is set by p1a (802 ps
at ff_cold). The smallest gap is the input switches' turn-off before p2 rises at tt,
ss_cold, ss_hot and ff_cold, and p2 to p1a at ff_hot and ss_hot_rlow.

On the extracted core the fft, ripple and step benches and the power bench read
the following (``signoff sim`` of each bench on 2026-12-26, commit 0189bdd). Before
the change the fft bench read SFDR 91.5 dB at ss_cold and the ripple bench 63.7 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - fft sfdr_db
     - fft hold_valid_ns
     - ripple sfdr_db
     - ripple_sideband_dbc
   * - tt
     - 96.0
     - 2.11
     - 95.5
     - -96.4
   * - ss_cold
     - 93.2
     - 2.54
     - 93.1
     - -99.0
   * - ss_hot
     - 90.7
     - 2.73
     - 90.5
     - -96.6
   * - ff_hot
     - 85.7
     - 1.84
     - 85.7
     - -96.6
   * - ss_hot_rlow
     - 83.7
     - 2.43
     -
     -
   * - ff_cold
     - 100.8
     - 1.68
     -
     -

The step bench read 0.069 mV at ss_cold, because the hold now starts about 2.4 ns
earlier, and the power bench 1.93 mW at tt.

The first inverter for p1 was 1/2.5 um. It could not pull p1n against the p1
drivers' keeper through the always-on pass gate, so p1n stayed at 0.6 to 0.7 V and
p1 stayed high, and p2 never rose (the clocks bench's deck in ngspice at ss_cold on
2026-12-26). The inverter's NMOS is
now 3 um and the NOR's series PMOS pair 8 um, so each wins against its keeper at
every corner.

The notes on the advance from a resistor difference and on the hold window at the
next stage's clock edge describe the generator before this change.
