# tuba-hold

tuba-hold is a hard macro for SKY130: a 10 MS/s fully differential bootstrapped
flip-around sample-and-hold with a 5-bit production offset trim. It is the front end
of the monitor ADC in an optical-link transceiver, which digitises received power and
laser bias beside a noisy SerDes. It runs from one supply of 1.71 to 1.89 V over
-40 to 85 C. Users of the macro should start from the datasheet, `doc/datasheet.rst`.

Each side samples the input onto one 2.5 pF MIM capacitor through a constant-Vgs
bootstrapped switch. The capacitor's top plate is opened first by the advanced phase
p1a, so the sampling instant does not depend on the input (bottom-plate sampling).
In hold the same capacitor is flipped across a folded-cascode OTA as its feedback
capacitor, so the held output equals the sampled input with no capacitor ratio in the
gain. A switched-capacitor CMFB with two refresh pairs, one for each phase, sets the
output common mode to vcm. A constant-gm bias feeds every block, and a 5-bit current
DAC in the OTA's folding branch trims the offset at the tester. Its unit current is
vcm across a poly resistor matched to the bias resistor, so one step follows 1/gm1
of the OTA and changes by only about 5 % from 1.71 to 1.89 V.

The core (OTA, CMFB and the common-centroid sampling-capacitor pair) is drawn, and
every whole-macro figure below comes from its extracted netlist. The OTA widths are
written by a sizer from gm/ID tables of the kit's devices.

```
            clk ──► clockgen ──► p1, p1a (falls early), p2 and their complements
                                  │
 inp ─R─► bootstrap_switch(p1) ─► csp bottom ─┬─ p2 switch ─► outp ──┬─ 1 pF next stage
                                  csp top ────┼─ p1a ─► vcmi          │
                                              └──────► ota inn        │  p1 short outp-outn
                                                 ota ─ trim_dac ◄── trim[4:0]
                                                  ▲         outp ─────┘
                                         cmfb ────┘ (senses outp, outn; refreshed from vcm)
                              bias ─► ibias, vcmi
```

The negative side mirrors the positive one, with csn's top plate on the OTA's inp.

![drawn core](doc/core_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, 1.6 Vppd full scale, common mode vcm within 100 mV |
| outp, outn | output | held output, common mode vcm, 1 pF next-stage load per side |
| vcm | input | common-mode reference, 0.85 V, 10 pF decoupling on the host side; it drives one gate and draws no DC current (a mean of -0.014 uA of switching charge on the power bench at tt) |
| clk | input | 10 MHz CMOS clock; high samples, low holds; edges of at most 500 ps rail to rail, because a slower edge moves the sampling instant with vdd (0.44 ps/mV at ss_cold with 500 ps edges, 0.72 with 1 ns). clk must run continuously while vdd is up. After clk has stayed low long enough for the outputs to drift to a rail, the first sample puts more than VDD across an input switch at ss and 85 C. |
| trim4 to trim0 | input | static offset trim code, offset binary (16 is the middle); a higher code raises outp - outn by 0.52 to 0.60 mV a code at tt and 1.80 V over eight mismatch samples, for a range near -8.4 to +7.8 mV at the smallest step |

The next stage samples the held output on clk rising. The held output stays within
0.1 mV of its value from 0.2 ns before clk rises at the pins until at least 1 ns
after, at every corner and crossing (row hold_valid, figure ``fft.hold_valid_ns``),
because the clock generator delays the fall of p2 against clk, so p2 keeps the hold
loop closed until at least 1.5 ns after the edge. The output short then closes. The
fft bench judges SFDR and SNDR on samples taken where this window opens and where it
closes, and reports the worse.

## Results

The tables come from `.ci/run` on a clean clone of commit d9e80dd, which ran
`signoff run` on the three configurations; `python -m tubahold.datasheet --markdown`
wrote them from each run's `spec/values.csv`. The datasheet gives the same runs as
minimum, typical and maximum, written by `make datasheet`. Each cell is the worst
value at that corner, with the mismatch samples and temperatures of the row folded
in. Corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, R and C high), ss_hot
(1.71 V, 85 C, R and C high), ff_hot (1.89 V, 85 C, R and C low). Noise runs at 85 C
at every corner, and the trim rows at 27 C over eight mismatch samples.

The fft, ripple, powerup, step, power, clocks, ota, residue and trim rows and
phase_margin_hold come from the extracted core with the other blocks as schematics and estimated wire loads
between the cells. The noise rows and phase_margin_cmfb place the core's cells from
the schematic, and startup, switch_stress and flip_switch_ron do not include the
core. sndr_model and model_agreement come from the error-and-noise model, fitted to
block runs on the schematic at each corner. An empty cell was not measured there.
Every row is met.

The noise figure is input-referred rms from .noise, an estimate because ngspice has
no periodic noise analysis. The sampling switches sit at their boosted gate, and
both terms integrate from 1 Hz. The monitor ADC averages many samples of a slow
signal (received power, laser bias) into one reading. Averaging removes white noise
but passes flicker noise below the reciprocal of its window at full weight, so we
count the band down to 1 Hz, below any window the monitor uses, and treat slower
drift as offset. In hold the top plates see only capacitors, so the OTA's flicker
noise reaches the output at the flat closed-loop gain. The band from 1 Hz to 10 kHz
adds under 1 uV at ss, 85 C, 1.71 V with R and C low, so the figure does not hinge
on the exact bound.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| function_typical | >= 50 | dB | 94.82 |  |  |  |
| function | >= 50 | dB | 94.82 | 85.26 | 87.96 | 84.73 |
| sfdr | >= 64 | dB | 95.4 | 85.62 | 88.27 | 84.98 |
| cmfb_settling | <= 1 | us | 0.3998 | 0.3998 | 0.2998 | 0.3998 |
| settling | <= 0.8 | mV | 0.0048 | 0.3184 | 0.0721 | 0.0022 |
| noise | <= 170 | uV | 133.5 | 125.4 | 125.4 | 144.2 |
| offset_trimmed | <= 1 | mV | 0.2693 | 0.2431 |  | 0.2496 |
| offset_untrimmed (stretch) | reported | mV | 3.167 | 3.146 |  | 3.22 |
| phase_margin_hold | >= 55 | deg | 80.39 | 80.43 | 81.09 | 80.33 |
| phase_margin_cmfb | >= 55 | deg | 79 | 76.25 | 77.62 | 80.32 |
| power | <= 4.5 | mW | 2.29 |  |  |  |
| sndr_model | >= 60 | dB | 72.48 | 72.91 | 72.94 | 71.64 |
| model_agreement | <= 3 | dB | 0.096 | 0.329 | 0.082 | 0.088 |
| startup | >= 10 | uA | 20.05 | 12.28 | 18.84 | 32.86 |
| switch_stress | <= 1 |  | 0.979 | 0.9778 | 0.9845 | 0.9656 |
| clock_gap | >= 500 | ps | 1020 | 827.4 | 1315 | 848.1 |
| sfdr_typical_stretch (stretch) | >= 70 | dB | 95.4 |  |  |  |
| offset_over_temperature_stretch (stretch) | <= 2 | mV | 0.3839 |  |  |  |
| flip_switch_ron | <= 300 | ohm | 66.55 | 155.9 | 135.1 | 50.64 |
| hold_valid | >= 1 | ns | 2.17 | 2.559 | 2.737 | 1.85 |
| cmfb_settling_margin | <= 0.7 | us | 0.3998 | 0.3998 | 0.2998 | 0.3998 |
| sfdr_mismatch | >= 64 | dB | 94.69 |  |  |  |
| sampling_edge_supply | <= 0.5 | ps/mV | 0.195 | 0.31 | 0.33 | 0.14 |
| ripple_sfdr | >= 64 | dB | 95.83 | 86.5 | 88.37 | 85.12 |
| p1a_advance | >= 150 and <= 300 | ps | 213.2 | 286.3 | 260.6 | 178.5 |
| gbw | >= 120 | MHz | 202.8 | 157.3 | 174.1 | 265.9 |
| offset_supply | <= 1 | mV | 0.323 | 0.2856 |  | 0.2981 |
| startup_slow_ramp | >= 10 | uA | 20.05 | 12.45 | 18.84 | 32.86 |
| noise_margin | <= 150 | uV | 133.5 | 125.4 | 125.4 | 144.2 |
| residue_phase_margin | >= 55 | deg | 82.17 | 82.15 | 82.76 | 82.12 |
| residue_settling | <= 0.8 | mV | 0.0061 | 0.1795 | 0.0421 | 0.0075 |
| powerup_cm_settling | <= 1 | us | 0.3998 | 0.6998 | 0.3998 | 0.2998 |

The crossings of the specification's ranges that are kept as rows, on the extracted
core but for noise_crossing, which places the core's cells from the schematic
(ss_hot_rlow is ss, 1.71 V, 85 C with R and C low; ff_cold is ff, 1.89 V, -40 C with
R and C low; noise runs at 85 C at both):

| row | limit | unit | ss_hot_rlow | ff_cold |
|---|---|---|---|---|
| function_crossing | >= 50 | dB | 82.65 | 99.27 |
| sfdr_crossing | >= 64 | dB | 82.98 | 100.5 |
| cmfb_settling_crossing | <= 1 | us | 0.3998 | 0.3998 |
| cmfb_settling_margin_crossing | <= 0.7 | us | 0.3998 | 0.3998 |
| hold_valid_crossing | >= 1 | ns | 2.514 | 1.683 |
| clock_gap_crossing | >= 500 | ps | 1363 | 767.1 |
| sampling_edge_supply_crossing | <= 0.5 | ps/mV | 0.255 | 0.155 |
| p1a_advance_crossing | >= 150 and <= 300 | ps | 259 | 162.9 |
| noise_crossing | <= 170 | uV | 146.4 | 144.2 |
| noise_margin_crossing | <= 150 | uV | 146.4 | 144.2 |

The drawn core alone (signoff/core.toml: DRC, LVS, extraction, and the OTA bench on
the extracted core; 52,765 um2):

| row | limit | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core_gbw | >= 120 | MHz | 202.8 | 157.3 | 265.9 |

The held outputs and the 64-point spectrum of the fft bench at tt from the same run
(`python -m tubahold.plots`):

![fft bench at tt](doc/fft_tt.png)

## Status

| view | state |
|---|---|
| schematic, every block | transistors and kit passives only; OTA widths from the sizer |
| schematic simulation | noise bench, the CMFB half of the loop bench and the model bench, which place the core's cells from the schematic |
| layout of the core | drawn by `layout/core.py` (OTA, CMFB, sampling capacitors), 52,765 um2; the 4 pF hold load per side is a cell of the sample-and-hold's netlist and is not drawn in the core |
| DRC, LVS of the core | clean in KLayout and Magic, netgen match |
| extraction, extracted simulation | capacitance extraction of the core; fft, ripple, powerup, step, power, clocks, ota, residue, trim and the hold loop run on it at every corner, fft and clocks at two crossings |
| layout of the other blocks | not drawn (switches, bootstrapped switches, clock generator, bias, trim DAC, hold load) |
| gm/ID tables and sizer | `make tables`, `python -m tubahold.size`, checked in CI |
| error-and-noise model | `tubahold/model.py`, fitted at each corner by the model bench to block runs on the schematic; rows sndr_model and model_agreement met |
| datasheet | `doc/datasheet.rst`, tables and curves written by `make datasheet` from the clean-clone run of d9e80dd |

Rows and parts that are not met or not built are listed in `signoff/pending`, each
with its reason. CI prints that list.

## Running

```
make fft          # whole macro at tt: SFDR, SNDR and the spur tables; CORNER=ss TEMP=-40 for another corner
make model        # error-and-noise model at the four corners
make check        # unit tests, tables and sizer check, core GDS, then signoff run on the three configurations in signoff/
```

Every target that runs Python first makes the environment in .venv (numpy, scipy,
gdstk, matplotlib, pytest) if it is missing or older than pyproject.toml, so a fresh
clone needs no separate step. `make setup` makes it alone.

`make tables` sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt 27 C, ss 85 C and
ss -40 C into gm/ID, ID/W, gm/gds, fT and intrinsic-delay tables in build/tables,
with the bias current at each corner. `python -m tubahold.size --gbw 150e6 --cl 2e-12`
then writes the OTA widths into `cells/ota.spice`, and `make size-check` fails when
the committed widths differ from what it would write.

`make datasheet` writes the results, the pending list and the curves of
`doc/datasheet.rst` from the last runs in build/signoff (`RUNS=` names another
folder). It refuses a run whose recorded inputs differ from the files now, so a run
must follow every change to a netlist, a bench deck or the core's GDS.

`make gds` draws the core into build/gds/core.gds, `make layout` then runs
`signoff run signoff/core.toml` (DRC, LVS, extraction and the OTA bench on the
extracted core at three corners), and `make picture` redraws doc/core_layout.png.

`make trim SEED=3` runs the tester procedure at tt and 27 C on the mismatch draws of
seed 3 (signoff draws at least two samples, numbered 30001 and 30002 for seed 3) and
prints the code with the offset before and after trim for each. `make step`,
`make powerup`, `make loop`, `make residue`, `make noise`, `make ota`, `make clocks`,
`make switch` and `make startup` run the other benches at tt. `make crossings` runs each block's bench
at the two crossings that no CI configuration holds (signoff/outside/crossings.toml).

`make model` runs the model bench at the four corners, each into build/model/CORNER.
The bench makes its own block runs at the corner (a staircase through the whole
macro, the switch, ota, noise and clocks decks, and the fft deck as its transistor
run), fits the error-and-noise model of `tubahold/model.py` to them, and prints the
model's 4096-point SNDR on bin 2003, its 64-point SFDR on bin 31 against the
transistor run read where the window opens, its SFDR and timing sidebands with the
ripple bench's supply tone, which the datasheet gives beside the ripple bench's own
figures at the same corner, and the spur breakdown by term. The design notes give the model's equations and the run behind each parameter.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines.
Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice with
its shared library (libngspice, which the trim bench drives), the SKY130 kit under
`$PDK_ROOT`, Magic, netgen and KLayout, which signoff runs for DRC, LVS and
extraction. The Python packages come from PyPI: numpy, scipy, gdstk and matplotlib,
all served under those names.

## Documents

- `doc/datasheet.rst`: the macro for its users (ports, hold window, operating
  conditions, results over the corners, trim procedure, open items)
- `doc/benches.rst`: what each bench runs and prints, its CPU time, and the runs at
  the crossings outside CI
- `doc/design_review.rst`: the review's findings and the run that covers each
- `doc/design_notes.rst`: design failures met, with cause and fix
