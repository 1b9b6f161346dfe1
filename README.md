# URBIS

URBIS is a 6-bit, 20 MS/s two-step interpolating analog-to-digital converter on SKY130 for
sensor hubs that capture an inverter's phase-node and current-sense waveforms. It uses
four-residue interpolation with leap-frog reference switching: a 3-bit coarse flash picks four
of eighteen reference levels, four switched-capacitor residue amplifiers with a gain of 4
subtract them from the held input, and a circular quantizer of sixteen interpolating StrongARM
comparators resolves the code between adjacent residues. Reference and signal pass through the
same amplifier, so interstage gain error moves no zero crossing and a single-stage amplifier is
enough. The target is no missing codes from -40 to 125 C without trim.

The method follows Coady, *Pipelined Multi-step Interpolating A/D Converter*, master's thesis,
MIT, 1995, sections 3.4, 4.4, 4.5 and 6.2.

```
            REFT REFB                       IBIAS
              |   |                           |
          +---v---v---+   even taps    +------v------+  VBN VBC VBP VCMH
          |  ladder   |--------------->| coarse_cmp  |x7 ------------------+
          | 36 x 111R |                |  (flash)    |--P1..7,N1..7--+     |
          +-----------+                +------^------+               |     |
             | odd taps                       |                      v     |
             v                                |                +-----------+
       +-----------+  CS0..CS3  +-----------+ |                |  refsw    |
       |  refsw    |----------->|  resamp   |x4 residues       | windows   |
       | 36 gates  |            | gain of 4 |----R0..R3---+    +-----------+
       +-----------+            +-----^-----+             |
                                      |                   v
  VINP, VINN -------------------------+------------> +-----------+  Q0..15
                                                      | fine_cmp  |x16 -----+
  CK1, CK2 --> clkgen --> PH1 PH1E PH2 STC STF        | (circle)  |         |
                     \--> ENCCLK ------------------+  +-----------+         |
                                                   v                        v
                                            +-----------------------------------+
                              T1..T7 ------>| urbis_enc (SystemVerilog, d_cosim) |--> code[5:0]
                                            +-----------------------------------+
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 74d95e5, which ran
`signoff run` whole on `signoff/resamp.toml` and `signoff/urbis.toml` at the five corners.
Both ended `SIGNOFF PASS`, with no row missed. The CI run of commit 63a8b6f, whose changes since
touch documents, comments and the way the benches read their wave files, gave every figure the
same and ended `SIGNOFF PASS` for both. So did the CI run of commit aecee5b. The view column says what a bench simulated:

| view | meaning |
| --- | --- |
| schematic | leaf cells netlisted from xschem, with estimated wire loads and junction areas |
| schematic, amplifier extracted | the same, with the drawn residue amplifier extracted by Magic (capacitance only) in place of its schematic |
| model | the error-and-noise model, with its parameters from block runs of the drawn amplifier and the schematic comparators at the same corner |
| logic | the encoder RTL or its routed netlist |

The table is printed by `tools/results_table.py` from the run's `spec/values.csv` and the
converter benches' logs. `doc/datasheet.md` gives it with the model's parameters and the plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | view |
| --- | --- | --- | --- | --- | --- | --- | --- |
| staircase error at tt (LSB) | at most 1 | 0 |  |  |  |  | schematic, amplifier extracted |
| staircase falling steps at tt | 0 | 0 |  |  |  |  | schematic, amplifier extracted |
| staircase error (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 | schematic, amplifier extracted |
| staircase falling steps | 0 | 0 | 0 | 0 | 0 | 0 | schematic, amplifier extracted |
| far-code and over-range error (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 | schematic, amplifier extracted |
| analog power (mW) | at most 7.5 | 4.597 |  |  |  |  | schematic, amplifier extracted |
| continuous sine, largest code-centre error (LSB) | at most 1 | 0.444 | 0.5438 | 0.4613 | 0.5075 | 0.5105 | schematic, amplifier extracted |
| continuous sine, fitted sampling instant after PH1E (ns) | -1 to 1 | -0.2076 | -0.2283 | -0.322 | -0.1545 | -0.1847 | schematic, amplifier extracted |
| continuous sine, largest residue-resolved input error (LSB) | at most 0.25 | 0.0471 | 0.1207 | 0.1491 | 0.041 | 0.0434 | schematic, amplifier extracted |
| continuous sine, largest correction used (LSB) | at most 0.8 | 0 | 0 | 0 | 0 | 0 | schematic, amplifier extracted |
| continuous sine, SNDR below an ideal quantizer (dB) | at most 0.5 | 0 | 0.373 | 0 | 0.065 | 0.065 | schematic, amplifier extracted |
| DNL, 95th-percentile instance of 200 (LSB) | at most 0.6 | 0.2206 | 0.2173 | 0.2366 | 0.2208 | 0.2495 | model |
| SNDR at 9.9 MHz, 5th-percentile instance (dB) | at least 35.5 | 36.92 | 36.94 | 36.9 | 36.92 | 36.87 | model |
| DNL at 40 MS/s, stretch (LSB) | at most 0.6 | 0.2394 | 0.2394 | 0.28 | 0.2328 | 0.2696 | model |
| INL, 95th-percentile instance, stretch (LSB) | at most 0.5 | 0.2224 | 0.2132 | 0.2366 | 0.23 | 0.2471 | model |
| model against transistors, largest code difference | at most 1 | 0 |  |  |  |  | model and schematic, amplifier extracted |
| model against transistors, samples one code apart | at most 6 | 0 |  |  |  |  | model and schematic, amplifier extracted |
| amplifier settling, rising step (%) | at most 1 | 0.07821 | 0.06803 | 0.4517 | 0.005646 | 0.1161 | schematic, amplifier extracted |
| amplifier settling, falling step (%) | at most 1 | 0.09019 | 0.07106 | 0.4546 | 0.02433 | 0.142 | schematic, amplifier extracted |
| phase margin, differential, amplify, least of three modes (deg) | at least 55 | 94.9 | 94.41 | 95.25 | 95.49 | 96.74 | schematic, amplifier extracted |
| phase margin, common mode, amplify, least of three modes (deg) | at least 55 | 93.77 | 92.65 | 94.3 | 94.2 | 95.41 | schematic, amplifier extracted |
| phase margin, differential, auto-zero, least of three modes (deg) | at least 55 | 73.8 | 58.18 | 74.45 | 75.37 | 81.47 | schematic, amplifier extracted |
| phase margin, common mode, auto-zero, least of three modes (deg) | at least 55 | 83.5 | 82.19 | 83.07 | 85.15 | 85.63 | schematic, amplifier extracted |
| phase margin, differential, amplify, four amplifiers alike (deg) | at least 55 | 98.25 | 98.41 | 98.23 | 99.16 | 99.24 | schematic, amplifier extracted |
| phase margin, differential, amplify, four amplifiers neighbours still (deg) | at least 55 | 95.92 | 95.67 | 96.13 | 96.63 | 97.46 | schematic, amplifier extracted |
| phase margin, differential, amplify, four amplifiers alternating (deg) | at least 55 | 94.9 | 94.41 | 95.25 | 95.49 | 96.74 | schematic, amplifier extracted |
| phase margin, common mode, amplify, four amplifiers alike (deg) | at least 55 | 93.77 | 92.65 | 94.3 | 94.45 | 95.68 | schematic, amplifier extracted |
| phase margin, common mode, amplify, four amplifiers neighbours still (deg) | at least 55 | 94.15 | 93.51 | 95.18 | 94.2 | 95.41 | schematic, amplifier extracted |
| phase margin, common mode, amplify, four amplifiers alternating (deg) | at least 55 | 94.68 | 94.08 | 95.73 | 94.69 | 95.89 | schematic, amplifier extracted |
| phase margin, differential, auto-zero, four amplifiers alike (deg) | at least 55 | 87.14 | 76.33 | 88.1 | 87.41 | 93.33 | schematic, amplifier extracted |
| phase margin, differential, auto-zero, four amplifiers neighbours still (deg) | at least 55 | 79.42 | 65.46 | 79.94 | 80.66 | 86.77 | schematic, amplifier extracted |
| phase margin, differential, auto-zero, four amplifiers alternating (deg) | at least 55 | 73.8 | 58.18 | 74.45 | 75.37 | 81.47 | schematic, amplifier extracted |
| phase margin, common mode, auto-zero, four amplifiers alike (deg) | at least 55 | 90.95 | 92.42 | 91.61 | 92.31 | 92.56 | schematic, amplifier extracted |
| phase margin, common mode, auto-zero, four amplifiers neighbours still (deg) | at least 55 | 85.63 | 85.71 | 85.91 | 86.66 | 87.11 | schematic, amplifier extracted |
| phase margin, common mode, auto-zero, four amplifiers alternating (deg) | at least 55 | 83.5 | 82.19 | 83.07 | 85.15 | 85.63 | schematic, amplifier extracted |
| amplifier start-up (cycles) | at most 100 | 7 | 8 | 8 | 6 | 7 | schematic, amplifier extracted |
| VCMH buffer phase margin (deg) | at least 55 | 90.83 | 91.47 | 91.57 | 90.37 | 90.49 | schematic, amplifier extracted |
| fine comparator offset sigma, 40 samples (mV) | at most 5 | 2.911 | 2.931 | 3.082 | 2.954 | 3.064 | schematic |
| fine comparator offset sigma, 100 samples (mV) | at most 5 |  |  |  |  | 2.681 | schematic |
| fine decision margin before PH1, 0.1 LSB (ns) | at least 0 | 0.303 | 0.5431 | 0.3477 | 0.2607 | 0.1564 | schematic |
| amplifier tracking, stored error beyond the delay (LSB) | at most 0.2 | 0.0161 | 0.0788 | 0.0297 | 0.0099 | 0.0148 | schematic, amplifier extracted |
| amplifier tracking, delay less the coarse comparator's (ns) | -0.4 to 0.4 | -0.0723 | -0.0786 | -0.163 | -0.022 | -0.0482 | schematic, amplifier extracted |
| amplifier residual offset sigma, 20 samples (mV) | at most 0.5 | 0.202 | 0.1445 | 0.1633 | 0.2577 | 0.2362 | schematic, amplifier extracted |
| amplifier settled common mode, mean and 3 sigma of 20 samples (mV) | -10 to 10 | -4.447 to 5.372 | -2.155 to 7.77 | -5.334 to 4.245 | -2.782 to 7.298 | -9.85 to 0.1803 | schematic, amplifier extracted |
| coarse comparator offset sigma, 40 samples (mV) | at most 4 | 3.45 | 3.225 | 3.413 | 3.619 | 3.815 | schematic |
| coarse threshold shift at the strobe (LSB) | at most 0.4 | 0.1533 | 0.1197 | 0.1038 | 0.2012 | 0.1658 | schematic |
| coarse errors after a far sample | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| coarse errors 0.5 LSB from a threshold | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| coarse decision time (ns) | at most 1 | 0.3585 | 0.4955 | 0.5513 | 0.2386 | 0.3159 | schematic |
| input and reference gate resistance (Ohm) | at most 500 | 175.2 | 300.7 | 423.3 | 98.54 | 164.6 | schematic, amplifier extracted |
| PH1 to PH2 non-overlap, shortest (ns) | at least 0.3 | 0.5851 | 0.8494 | 0.8112 | 0.4223 | 0.4705 | schematic |
| PH1 to PH2 non-overlap, longest (ns) | at most 1.0 | 0.5891 | 0.8593 | 0.8202 | 0.4231 | 0.4748 | schematic |
| fine strobe width (ns) | at least 3 | 5.764 | 8.253 | 8.308 | 3.991 | 4.686 | schematic |
| fine strobe end to plate release (ns) | at least 10 | 19.37 | 16.94 | 16.87 | 21.11 | 20.41 | schematic |
| encoder bench failures | 0 | 0 |  |  |  |  | logic |
| encoder bench vectors | at least 1000 | 3162 |  |  |  |  | logic |
| encoder outputs unknown after reset | 0 | 0 |  |  |  |  | logic |
| encoder routing violations | 0 | 0 |  |  |  |  | logic |
| encoder setup slack, slow, 5% derate (ns) | at least 0 | 9.149 |  |  |  |  | logic |
| encoder hold slack, slow, 5% derate (ns) | at least 0 | 1.529 |  |  |  |  | logic |
| encoder setup slack, fast, 5% derate (ns) | at least 0 | 9.615 |  |  |  |  | logic |
| encoder hold slack, fast, 5% derate (ns) | at least 0 | 0.539 |  |  |  |  | logic |

Every row of the specification is met at every corner, on the drawn amplifier. The staircase
and the far-code and over-range samples convert to their ideal codes, and the model meets DNL
and SNDR with margin. The converter benches judge their codes only once every amplifier's
common mode is within 10 mV of VCMH at the first judged step, and it read +0.9 to +8.6 mV over
the five corners and four converter benches. The largest figures are at ss_cold, where the
converter's common mode is still settling from its start. The amplifier's settled common mode
over 20 mismatch samples, bias block included, stays within -9.9 and +7.8 mV of VCMH at
3 sigma, with ff_hot nearest its bound (-9.77 mV over 60 samples). Other drawings of the
amplifier, whose renumbered devices take fresh mismatch draws from the same seeds, read -9.6 to
-12.1 mV there with 20 samples, so that row holds only within the scatter of its own figure
(open in `signoff/pending`).

A continuous sine at 9.375 MHz converts with every code's centre within 0.55 LSB of the input
at one fitted sampling instant, 0.15 to 0.32 ns before PH1E falls, and uses none of the
correction range at any corner. The input that the residue lines resolve lies within 0.15 LSB
of the input (0.12 LSB at ss_cold). Its 32 codes are those of an ideal quantizer on the same
samples at tt and ss_hot, and their SNDR lies 0.07 dB below the ideal quantizer's at ff_cold
and ff_hot and 0.37 dB below at ss_cold (limit 0.5 dB).

The residue amplifiers' loops are measured by double injection (`benches/resamp_loop.py`) with
the four amplifiers driven alike, with neighbours still and alternately, because the fine
comparators' interpolation units couple each residue to its neighbours. The alternating mode gives the least margin, and the auto-zero
differential loop at ss_cold is the tightest case: 58.2 degrees, against 55. The auto-zero
switches are standard-Vt 4/0.15 um devices whose n-well sits at VCMH, where both their
terminals are in auto-zero, so they have no body effect: 4.6 kOhm at ss_cold instead of the
10 kOhm of a well at VDD (operating points of the device alone at VCMH), which also lets the
summing node hold while the input tracks.

Each fine comparator has a static preamplifier between its interpolation top plates and its
StrongARM, so the strobe draws no input-dependent charge from the residue lines and a fine
transition no longer moves with the coarse decision (Coarse-threshold sweeps, below). Its
interpolation units are 5 um MIM (53 fF), and the drawn amplifier's settling error at ss_hot
is 0.45%, well inside 1%. The fine decision with 0.1 LSB at the input completes 0.16 ns before
PH1 rises at ff_hot, the least margin of any corner. The analog power at tt is 4.60 mW, 0.48 mW
more than before the preamplifiers (4.12 mW in the CI run of commit 9223606).

At the crossed corners, which CI does not run, the amplifier's settled common mode at
ss_cold_high_vdd reached +11.1 mV at 3 sigma before the present sizing, and every other case
was met (doc/crossed_corners.md, not rerun on this design except the loop margins, whose least
is 72.1 degrees in auto-zero at ss_rc_low). What is still open is listed with
its reason in `signoff/pending`, which `make test` prints.

## Converter benches

`adc_stair` and `adc_jump` run the whole converter, every analog block as transistors and the
encoder through d_cosim, in one ngspice transient. Before each run the bench settles four
residue amplifiers with their comparator top plates in a 30-cycle run of its own, at the same
corner and on the same netlists, and starts the converter's CMFB nodes, outputs and summing
nodes there. Two warm-up conversions follow, and the bench judges nothing unless every
amplifier's output common mode is within 10 mV of VCMH at the first judged step.

`adc_sine` converts a continuous sine in the same way (see below), and `agree` runs the
staircase at tt for the model comparison.

The converter decks run at `reltol=1e-3`, while every other bench keeps the kit-wide `1e-4`.
The continuous-sine deck of commit b52ae9e was run at `3e-3`, `1e-3` and `1e-4` at ss_cold, ff_cold and ff_hot,
each from the same start values. Every code was the same in all three. Against `1e-4`, the
residue lines at the fine strobe moved by up to 0.029 LSB at the input at `3e-3`, which the
decks used before, and by up to 0.010 LSB at `1e-3`. A near-threshold decision can afford
0.02 LSB, so `1e-3` was kept. It costs about 1.2 times the CPU of `3e-3`, and `1e-4` about 2.6
times (doc/failures.md).

Note that ngspice lowers `trtol` from 7 to 1 for a circuit with XSPICE devices, so the
encoder's bridges put the conversion run at `trtol=1`, and that a `trtol` of 2 already cost
codes at ss_cold (doc/failures.md).

The start-up bench runs with a 0.5 ns step: at tt it counted 11 cycles with both 0.1 ns and
0.5 ns, its common mode at the end differed by 0.05 mV, and it took 82 s of CPU instead of 244 s.
It watches 150 cycles, one and a half times the limit of 100, so an amplifier that settles late
or never reads more than the limit. The amplifier step bench runs with a 0.5 ns step limit too:
the settling errors at tt on the schematic read 0.0076 and 0.0076% against 0.0079 and 0.0075%
at 0.1 ns, and 0.0273 and 0.0222% against 0.0285 and 0.0233% at ss_hot on the extraction, with
the same gain to four digits, in 48 instead of 123 s of CPU (`signoff sim` runs of scratch
copies of the deck). The coarse comparator bench keeps 0.2 ns and `1e-4` (doc/failures.md).

The amplifier offset bench (`resamp_offset`) also gives the settled output common mode over
mismatch. Its CMFB starts balanced at the operating point, and twelve periods with the input
at the reference level follow. The common mode is taken over the last 4 ns of each amplify
phase, and the figure is the mean of the last four periods, whose slope must stay under
0.3 mV a period or the run fails. With the present CMFB the common mode moves by less than
0.3 mV a period after four periods. A 13th period gives the offset, and a 14th samples a
2 LSB step, from which the same run measures the gain that refers the offset to the input. The
bench runs at a 0.25 ns step limit: against 0.1 ns, four mismatch samples at tt read the same
offsets within 0.2 uV and common modes within 0.18 mV, and a 22-period version of the deck took
4.95 s of CPU against 8.7 s (scratch copies of the deck on the schematic of commit e9c8e5d).

## Continuous input

The held staircase gives the circuit most of a phase to recover after each step, so `adc_sine`
drives the converter with a continuous sine through the bench's 50 Ohm. It runs at -0.5 dBFS
and 9.375 MHz, 15 cycles in 32 samples, so the samples fall on 32 evenly spaced phases of the
sine, its zero crossings and peaks included. One settling run and one transient at each corner
give every figure:

| figure | limit | how it is taken |
| --- | --- | --- |
| `sampling_instant_ns` | -1 to 1 ns | the shift of the sampling instants, against the fall of PH1E, that fits code + 0.5 to the input by least squares |
| `centre_error_max_lsb` | at most 1 LSB | the largest distance of a code's centre from the input at the fitted instant |
| `resolved_error_max_lsb` | at most 0.25 LSB | the input at which adjacent residues cross zero at the rise of STF, each residue taken as its change since PH1E fell, against the input at the fitted instant |
| `correction_max_lsb` | at most 0.8 LSB | how far that residue-resolved input lies outside the segment of the coarse code |
| `sndr_loss_db` | at most 0.5 dB | the SNDR of the 32 codes below that of an ideal 6-bit quantizer fed the same input samples |

The ideal is taken from v(REFT) - v(REFB) at the core's pins in the same run, because the
10 Ohm into the 4 kOhm string shortens the span by about 0.5%. The 0.8 LSB of correction is
what the 2 LSB range leaves after three sigma of coarse offset and the tap transient at the
strobe. A 32-sample record can beat the ideal quantizer on the same samples, so the SNDR loss
can be negative. The bench prints every sample with its input, code, coarse code,
residue-resolved input and correction:

```
signoff sim signoff/urbis.toml adc_sine --corner tt
```

## Coarse-threshold sweeps

A code centre leaves every fine comparator at least half an LSB from its threshold, so the
staircase cannot show a transition that moves with the coarse decision. `adc_threshold`
(`benches/adc_threshold.py`) steps the held input by 1/16 LSB over one LSB centred on a coarse
threshold, 17 samples after two warm-up conversions at the first point, with the whole
converter on transistors, the drawn amplifier extracted and the encoder through d_cosim, at
`reltol=1e-4`. The points are placed on the reference span at the core's pins, which an
operating point of the ladder at the corner predicts, and the printed inputs use the span read
in the run (the two agree within 0.01 %). The bench prints every sample's coarse count and
code and every code change with its position. The row `threshold_monotonic` allows no falling
step.

`signoff/threshold/threshold.toml` runs the bench at the five corners and at each of the seven
thresholds. The 35 runs took 10435 s of CPU and 31 minutes of wall time on 6 cores, about 300 s
each, which CI cannot pay for, so they run as a make target outside CI. `JOBS` sets the cores
(8 by default), and `tools/threshold_table.py` prints the table below from the run folder:

```
make thresholds JOBS=8
python3 tools/threshold_table.py build/signoff/threshold
```

Each cell gives the code changes of one sweep in LSB from the threshold, and a falling one is
marked. The figures come from `make thresholds JOBS=6` started on commit 1ac6cfe, the drawing of
commit 74d95e5 with the auto-zero switches' n-well at VCMH (schematic, amplifier extracted); a
change to how the benches read their wave files, commit 001f359, landed while it ran. They are
the same to the last digit as on commit 9cf6ad0, before that switch change. Every sweep changed
code once, between the two samples on either side of the threshold, so each transition lies
within 1/16 LSB of its threshold at every corner, and no code fell:

| threshold (LSB) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 8 | -0.032 | +0.030 | -0.032 | -0.033 | -0.033 |
| 16 | -0.032 | +0.031 | +0.031 | -0.032 | -0.032 |
| 24 | -0.032 | +0.031 | +0.031 | -0.032 | -0.032 |
| 32 | -0.031 | +0.031 | +0.031 | -0.031 | -0.031 |
| 40 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 |
| 48 | -0.031 | -0.031 | -0.031 | -0.030 | -0.030 |
| 56 | -0.030 | -0.030 | +0.032 | -0.030 | -0.030 |

A transition moved by the coarse decision shows as a code that falls where the coarse count
changes, or as a transition far from its threshold. On commit 07deade, before the fine
comparators had their preamplifiers, eight of the 35 sweeps fell by one code at ss_cold and
ss_hot (doc/failures.md). Steps of 1/16 LSB cannot resolve a smaller dependence. Scratch copies
of the deck at ss_cold (schematic, amplifier extracted, the comparator of commit 1ce862c) with
the coarse count held at either value over the sweep put the transition at 24 LSB 0.02 to
0.04 LSB apart for the two counts, against 0.25 LSB before the preamplifiers.

## Amplifier tracking bench

`resamp_track` (`benches/resamp_track.py`, figures in `urbis/tracking.py`) measures when the
residue amplifiers and a coarse comparator take their sample of a moving input. It builds the
converter's front end around the four drawn amplifiers: the phase generator driven by CK1 and
CK2, the bias block, the ladder with all seven coarse comparators, and the fine comparators'
top plates (`benches/resamp_load_plates.inc`), with the sixteen comparators' PH1E inverters and
strobe gates as loads. In the amplify phase each amplifier's bottom plates take the level that
the converter would give it for that sample, from a source through 10 Ohm, the ladder's
Thevenin resistance and a reference gate, which a copy of the reference gates' NAND and driver
opens on STC. The window therefore opens about one coarse decision earlier than in the
converter.

The input is a sine of 9.375 MHz (15 cycles in 32 periods) at -0.5 dBFS about 0.40 V, through
50 Ohm per side, so PH1E falls at every phase of the sine over 32 periods, peaks and zero
crossings included. A short first run finds PH1E's fall at the corner, and the sine's phase
puts the third release exactly on a zero crossing. The input stands still until the first
release, which gives the still-input reference, and one moving sample follows as warm-up. A
second run holds the sine's value at each sampling instant for one period, stepped 2 ns after
STF as the staircase does.

The stored error of a sample is the input that a still-input auto-zero would have left as the
same charge on the summing nodes, less the sine at PH1E's fall, in LSB at the converter input.
The bench reads the summing nodes, the outputs and the bottom plates differentially once PH1EB
has reached 3/4 of the supply, so the auto-zero switches are off, and takes them against the
first release. The summing node's and the feedback unit's capacitance, as ratios to the
sampling units, are fitted for each amplifier from the charge that every sample keeps from
release to the end of amplify in both runs. On the extraction they read 2.05 to 2.33 and
0.272 to 0.287 over the corners (1.76 to 1.93 and 0.264 to 0.275 with the 0.6/0.35 um
auto-zero switches and the 16 um pair). As a check, the change of each output at the end of
amplify from the held run to the moving run is taken back through the held run's transfer (a
cubic), and it must match the difference of the two runs' charge errors within 0.25 LSB, or
the run fails.

The errors of the four amplifiers are fitted together as e = -tau s + r by least squares, with
s the sine's slope at PH1E's fall in LSB/ns, so a positive tau is a sample older than PH1E's
fall. The coarse comparator of threshold 24 LSB is read as the average of its differential top
plates over the 0.5 ns before STC, on their taps, and the held run's transfer refers its
change to the input. A delay difference moves the residues' sample against the coarse code by
delay_diff_ns times the slope, at most 1.78 LSB/ns for this sine, out of the 2 LSB correction
range.

| figure | meaning |
| --- | --- |
| delay_ns | tau of the four amplifiers |
| remainder_lsb | largest magnitude of r over the four amplifiers |
| coarse_delay_ns | tau of the coarse comparator |
| coarse_remainder_lsb | largest magnitude of the coarse comparator's r |
| delay_diff_ns | delay_ns less coarse_delay_ns |
| coarse_gap_lsb | largest difference between an amplifier's stored error and the coarse comparator's on the same sample |
| held_error_lsb | largest charge error of the held run, the staircase's own tracking error |
| check_gap_lsb | largest difference between the amplify-phase and the charge errors |

The figures below come from the CI run of commit 74d95e5, with the drawn amplifier extracted.
The CPU time is that of the three ngspice runs together.

| corner | delay_ns | remainder_lsb | coarse_delay_ns | coarse_remainder_lsb | delay_diff_ns | coarse_gap_lsb | held_error_lsb | check_gap_lsb | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.2292 | 0.0161 | 0.3016 | 0.0229 | -0.0723 | 0.1408 | 0.0038 | 0.0063 | 110 |
| ss_cold | 0.3598 | 0.0788 | 0.4384 | 0.0509 | -0.0786 | 0.1879 | 0.0077 | 0.0105 | 94 |
| ss_hot | 0.3045 | 0.0297 | 0.4675 | 0.0887 | -0.1630 | 0.3083 | 0.0098 | 0.0200 | 99 |
| ff_cold | 0.1813 | 0.0099 | 0.2032 | 0.0456 | -0.0220 | 0.0541 | 0.0075 | 0.0075 | 125 |
| ff_hot | 0.2028 | 0.0148 | 0.2510 | 0.0247 | -0.0482 | 0.0925 | 0.0126 | 0.0119 | 99 |

The auto-zero switches are standard-Vt 4/0.15 um devices with their n-well at VCMH, which hold
the summing node while the bottom plates track, and the coarse reset switches are 5/0.35 um, so
the two paths lag PH1E's fall by similar amounts. The amplifiers' sample differs from the
coarse comparator's by at most 0.16 ns (ss_hot), 0.30 LSB at the sine's zero crossing, and by
at most 0.31 LSB on any sample. The amplifiers lag 0.18 to 0.36 ns, the most at ss_cold, where
the switch has the least overdrive, and their remainder, largest where the sine turns and of
the input's sign, reaches 0.08 LSB there. With the switch's well at VDD the CI run of commit
c63390f read a lag of 0.61 ns and a remainder of 0.17 LSB at ss_cold, a sample expanded by
about 0.6%. With the 0.6/0.35 um low-Vt
switches and 2/0.35 um coarse reset switches of commit ee4ad38 the amplifiers lagged 0.60 to
1.05 ns at tt and ss_hot, their remainder reached 0.38 LSB at ss_hot, and the two samples
differed by up to 0.56 LSB. doc/failures.md gives the attempts in between.

The bench runs at `reltol=1e-3` with a 0.5 ns step limit, checked against `1e-4` and 0.1 ns as
noted in the bench. Each of its three ngspice runs simulates about 610 transistors (200 in the
four extracted amplifiers, 231 in the coarse comparators and 94 in the phase generator) at
about four time points a nanosecond.

## Error-and-noise model

`urbis/model.py` converts inputs through the converter's equations: the held input, each
residue as gain times input minus level plus offset, the interpolated zero crossings of the
circle with their unit capacitors, the coarse decision with its offset and the 2 LSB of
correction, comparator and sampling noise, and the encoder's decode. `doc/model.md` gives the
equations, the parameters and the figures.

The `model` bench (`benches/model.py`) makes the parameters at its own corner from block runs
through the kit header and netlist that `signoff` hands it: the drawn amplifier's step and its
residual offset over 8 mismatch seeds, 16 seeds of the fine comparator offset, 8 of the
coarse comparator offset, 64 units of the drawn MIM size, four ladders, and a noise estimate
from `.noise`. It then runs a Monte Carlo of 200 instances with a fixed seed and prints
`dnl_p95_lsb` and `inl_p95_lsb` by code density at 100 hits per code,
`dnl_p95_40msps_lsb` with the settling error of a 7.5 ns window, and `sndr_p5_db` for 2027
cycles in 4096 samples at -0.5 dBFS. `dnl` and `sndr` bind at every corner; the 40 MS/s DNL
and the INL are stretch rows. The amplifier in these runs is the drawn one, extracted, as in
every other bench of `signoff/urbis.toml` that lists it.

`agree` runs the transistor staircase at tt as `adc_stair` does, in its own run, and the
model's nominal instance (no mismatch, no noise) with the gain and settling of its own step
run, and prints the largest code difference and the count of samples that differ by one.

The gain that the model takes is the measured one. Over the corners its step runs read 3.30
to 3.58 on the drawn amplifier in the CI run of commit 74d95e5. A gain error common to the
four amplifiers moves no zero crossing, so the codes do not change, and the lower gain only
gives the fine comparators' offset and noise a larger weight at the input.

## Encoder benches

`enc_bench` runs `rtl/urbis_enc.sv` in Verilator on thermometers from `ideal_thermometers()` in
`urbis/model.py` and compares every code with `decode()`. The 3162 cycles sweep the range in
quarter-LSB steps, pair every coarse code with the fine thermometer of every code, add one to
three fine bubbles or one coarse bubble to every code, go to 1.5 times full scale beyond both
ends, and finish with 512 random pairs of bits (seed 20).

A sample whose coarse thermometer is registered on rising edge k and whose fine thermometer is
registered on the falling edge after it must show its code from rising edge k+1 to rising edge
k+2. The bench reads the code 12.5 ns after each rising edge and 12.5 ns before the next one.
Each input carries its sample only for the 25 ns around its own edge and the inverted sample
otherwise, so a register on the wrong edge reads a wrong code.

Reset is asserted 5 ns after a rising edge and released 20 ns before one. The code must be 0
from the assertion through the first rising edge after release, because both input registers
are cleared, and the sample registered on that edge appears one edge later. The bench starts in
reset and asserts it twice more, for three cycles and for one.

`enc_reset` runs the encoder in Icarus with every input unknown (X) and the clock running,
asserts reset, drives known samples and releases reset. It reads the code 1 ns after every
clock edge from the assertion on and counts the unknown (X or Z) bits. The code must be unknown
before reset, or the test stops with an error, because otherwise it could not see an unknown bit.

Both write their vectors and logs in the run folder, or in `build/enc_bench` and
`build/enc_reset` when you run them alone:

```
signoff sim signoff/urbis.toml enc_bench
signoff sim signoff/urbis.toml enc_reset
```

## Getting started

You need ngspice 45, xschem, Verilator, Magic, Netgen and KLayout on `PATH`, the SKY130 PDK
under `$PDK_ROOT` (with `PDK=sky130A`), Python 3.11, and `signoff`, the project's sign-off
command. `signoff` judges every bench against the locked limits of the specification. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the 64-step
staircase at the typical corner, and prints input, code and error for each step:

```
make stair
```

The second builds everything from source (netlists, the encoder library and the amplifier
layout), runs the unit tests, runs `signoff run` whole on every configuration in `signoff/`,
and prints the open items:

```
make test
```

Both create a Python environment in `build/venv` from `requirements.txt`. `.ci/run` installs
the system packages it needs, measures the calibrated period with `make calibrate` and then
calls `make test`. `make crossed` runs the blocks at the crossed corners
(doc/crossed_corners.md), `make thresholds` runs the coarse-threshold sweeps, and
`make layout-plot` redraws the layout picture. None of the three is part of CI.

## Layout of the repository

| folder | contents |
| --- | --- |
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | the converter core above the leaf cells |
| `layout/` | the residue amplifier's Magic script, its guide and its picture script |
| `rtl/` | the encoder and its co-simulation wrapper |
| `flow/` | the encoder's flow configuration, constraints and timing script |
| `benches/` | ngspice testbenches, the converter, model and agreement bench scripts, the encoder testbenches and flow script |
| `urbis/` | the error-and-noise model, the model's block runs, the converter benches' deck writer and figures, and the tracking bench's figures |
| `tests/` | unit tests of the figures, the encoder co-simulation and the flow reports; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the open items; `signoff/crossed/` and `signoff/threshold/` are outside CI |
| `doc/` | datasheet, model guide, design review, design failures and the crossed corners; `doc/plots/` holds the plots and the model's plot script |
| `tools/` | the staircase and step plot scripts, the results, crossed-corner and threshold table scripts, and the frozen calibration deck in `tools/calibration/` |

The leaf schematics, the core netlist, the coarse comparator bench and the clock lists of the
amplifier step bench were first drafted with small scripts that are not kept; they are edited
directly since. Netlists, the GDS and its extraction are made by the Makefile and signoff in
`build/` and are never committed.

## Residue amplifier layout

One residue amplifier is drawn by `layout/resamp.tcl`, a Magic script built from the kit's
device generators. Its fourteen sampling, feedback and CMFB sense units sit in a
common-centroid array inside a ring of dummies at the top, and its eight CMFB refresh units in
an array of their own at the bottom right, with their wiring on trunks of their own, away from
the outputs, bottom plates, amplifier inputs and CTRL. `layout/README.md` describes the
floorplan and how to change a size. `signoff/resamp.toml` holds its DRC (KLayout and Magic),
its LVS against the schematic without the estimated wire loads, and the amplifier rows on its
extraction. `signoff/urbis.toml` gives `resamp` the same layout, so every bench there that
lists the amplifier simulates the extraction, the converter benches and the model included.

![residue amplifier layout](doc/plots/resamp_layout.png)

The picture shows the drawing of commit 74d95e5, redrawn by `make layout-plot`.

## Encoder flow

The encoder is taken from `rtl/urbis_enc.sv` to GDS by the stock OpenROAD flow on sky130hd.
Its configuration, constraints and timing script are in `flow/urbis_enc/`. The bench
`enc_flow` runs `benches/enc_flow.py`, which runs the flow one stage at a time in a fresh
folder, counts the violations in the detailed router's final DRC report, and times the routed
netlist with the flow's extracted SPEF in OpenSTA, once with the slow and once with the fast
Liberty, with derates of 0.95 early and 1.05 late on cells and nets. The bench fails if the
flow fails, if `check_setup` reports anything, if a loaded net has no parasitics, or if a
report can't be read. You can run it on its own:

```
signoff sim signoff/urbis.toml enc_flow
```

It works in `enc_flow/` under the bench's run folder, or in `build/enc_flow/` when you start
`python3 benches/enc_flow.py` by hand, and never writes into the flow's own folder.

| port | register edge | constraint |
| --- | --- | --- |
| clk | | 50 ns period |
| coarse[6:0] | rising | settled 22 ns before the edge |
| fine[15:0] | falling | settled 24.5 ns before the edge, changes 0.5 ns after the rising edge |
| code[5:0] | rising | sampled 5 ns before the next rising edge |
| rst_n | none | asynchronous, at most 10 ns to every register, no hold check |

Every input is driven by an `inv_2` and every output carries 10 fF. The flow repairs timing
at both corners (`ss_100C_1v60` and `ff_n40C_1v95`) with a hold margin of 0.1 ns, on a die of
60 um by 60 um, with `OR_SEED = 1` and 2 threads.

| figure | limit | CI run of 7542aa7 |
| --- | --- | --- |
| route_violations | 0 | 0 |
| setup_slack_slow_ns | at least 0 | 9.149 |
| hold_slack_slow_ns | at least 0 | 1.529 |
| setup_slack_fast_ns | at least 0 | 9.615 |
| hold_slack_fast_ns | at least 0 | 0.539 |

The worst setup path at both corners is the reset's 10 ns bound. The worst path between
registers runs from a fine register through the rotation, the fine count and the adder to the
code register and has 14.97 ns of slack at the slow corner. The SPEF comes from the flow's
own extraction with the platform's nominal rules, so the minimum and maximum RC corners are
not applied.

Pin access, the search for legal via positions on every cell pin, is the costliest step of
the flow on this small design. Global routing runs it and stores the access points in the
database, and the detailed router takes them from there (`-no_pin_access` in
`DETAILED_ROUTE_ARGS`) instead of searching again. Cells that the detailed router would insert
itself, such as antenna diodes, have no stored access points. This design needs none, because
its antenna check finds no violation after routing. The per-stage timing summaries
(`SKIP_REPORT_METRICS`) are left out, because the bench times the routed netlist itself.

## Planted faults

| fault | slip | caught by |
| --- | --- | --- |
| `tests/faults/resamp_cmfb_swap.patch` | VBP and VCMH swapped on the CMFB precharge switches, in schematic and layout | `startup` on the extraction, which reads 150 cycles, the whole run, at every corner |
| `tests/faults/resamp_unit_swap.patch` | one sampling unit of the array wired to the other side | LVS of `signoff/resamp.toml` |
| `tests/faults/fine_pair_length.patch` | the fine comparator's preamplifier pair drawn at L = 7 um instead of 0.7 um | `dnl` through the `model` bench: 0.62 to 0.98 LSB over the corners |
| `tests/faults/enc_rotation.patch` | the encoder's fine thermometer rotated one position too far | `enc_bench`, which counts 2212 failed cycles of 3162 |

The faults are `[[fault]]` entries, so `signoff run` applies each patch to a copy and checks that
the row or check fails there. The CMFB fault's build redraws the layout (`make -B layout`), so
its copy simulates the faulty drawing. The figures are those of the faulty copies in the CI run
of commit 74d95e5.

## Run time

`.ci/run` counts its CPU in calibrated periods, because CPU seconds can only be compared
between runs on the same machine, and machines of this kind differ by up to three times. A
calibrated period is the CPU time of one period of the calibration deck in
`tools/calibration/`, ten periods of the whole converter at tt on the schematic netlists of
commit 506551c, which `make calibrate` runs on one thread at the start of the same CI run. The
deck and its netlists are frozen, so the unit follows the machine and not the design. The last
lines of `.ci/run` give the calibrated period, then the wall time and the CPU time of
`.ci/run` and everything it started, each in seconds and in calibrated periods.
`tools/calibration/README.md` describes the deck and how it was made.

The CI run of commit 74d95e5 on a clean clone, with a copy of shared/ beside it, an empty
HOME and nothing else running, took 1359 s (22.7 minutes) of wall time on 8 cores and 8649 s
of CPU (144.2 CPU minutes), that is 338 and 2148 calibrated periods of 4.026 s. This machine
ran the calibration deck 2.2 times as fast as the one of the CI run of commit 9223606, whose
calibrated period was 8.975 s, so the wall time holds the 30 minutes here. On that slower
machine 30 minutes are 200 calibrated periods, so the wall time is still 1.7 times too long
there, and the CPU misses the aim of 1000 calibrated periods, which would land within two hours
on 2 cores of the slowest machine seen (signoff/pending). The converter benches took these CPU
times, summed over their settling and conversion runs and the corners:

| bench | runs | CPU (s) | calibrated periods | calibrated periods at c63390f |
| --- | --- | --- | --- | --- |
| `adc_stair` | 5 | 2159 | 536 | 578 |
| `adc_jump` | 5 | 1032 | 256 | 267 |
| `agree` | 1 | 485 | 120 | 128 |
| `adc_sine` | 5 | 1299 | 323 | 351 |
| `resamp_track` (three runs a corner) | 5 | 527 | 131 | 163 |
| `resamp_loop` (24 AC runs a corner) | 5 | 126 | 31 | |

The CI run of commit 63a8b6f, with the same figures, took 1677 s (28.0 minutes) of wall time
and 11065 s of CPU, 365 and 2409 calibrated periods of 4.594 s, on the same machine, and that of
commit aecee5b, again with the same figures and `SIGNOFF PASS` for both configurations, took
1529 s (25.5 minutes) and 9874 s, 272 and 1759 calibrated periods of 5.614 s.

The calibrated period itself read 4.026 s in the run of commit 74d95e5 against 3.135 s in the CI run of commit
c63390f on the same machine, 28 % more, while the converter benches' CPU seconds rose by 3 to
23 % with no change to their decks, so the machine ran slower this time, and the count of 2148
periods against 2434 reflects the scatter of the period more than a saving. The loop bench
reads each loop by double injection in three modes of the four amplifiers, 24 AC runs a corner
instead of 8; it printed no CPU time in the CI run of commit c63390f, and a `signoff sim` run
took 12 s at ss_cold as a deck and takes 20 s now. The rest is spread over the block benches,
the model's block runs and the planted faults, which were not timed one by one. The
coarse-threshold sweeps are not part of CI (Coarse-threshold sweeps, above).

On eight cores of the slower machine the CPU alone needs about 40 minutes, so the 30 minutes
cannot be held there without cutting a gate, a corner or a sample. The levers tried are these.
The amplifier's own configuration keeps DRC, LVS and the loop margins only, because the step,
start-up and offset rows run on the same extraction in `signoff/urbis.toml`. The converter
decks run at `reltol=1e-3` rather than `1e-4`, which would cost 2.6 times as much for residues
within 0.01 LSB. `set xtrtol=7`, which would restore ngspice's own truncation control next to
the encoder's XSPICE bridges, moved a residue line by 0.88 V at ff_cold and was not kept
(doc/failures.md, where the earlier converter levers are listed too). The CI run of commit
9223606 took 2787 s of wall time and 18706 s of CPU there.

Earlier runs on clean clones, counted in CPU minutes before the calibrated period existed:

| commit | machine | configurations | converter `reltol` | CPU minutes | wall minutes | result |
| --- | --- | --- | --- | --- | --- | --- |
| fb2adcb | slower | both at once | 1e-3 | 287.1 | 44.8 | failed (start-up at ss_cold, since fixed) |
| 87aa579 | slower | one after the other | 3e-3 | 218.9 | 33.2 | passed, `SIGNOFF OPEN` |
| 961fe49 | slower | one after the other | 3e-3 | 198.6 | 30.8 | passed, `SIGNOFF OPEN` |
| f724bd4 | this one | one after the other | 3e-3 | 112.7 | 18.7 | passed, `SIGNOFF OPEN` |
| 613721a | this one | one after the other | 3e-3 | 108.1 | 17.0 | passed, `SIGNOFF OPEN` |
| 2d99499 | this one | one after the other | 3e-3 | 96.4 | 15.0 | passed, `SIGNOFF OPEN`, the same figures as 613721a |
| 8bdc171 | this one, shared | one after the other | 3e-3 | 142.6 | 35.4 | passed, `SIGNOFF OPEN`, the same figures as 613721a; for its first 28 minutes an earlier run that had not stopped ran 8 more simulations on the same cores, so its times are not budget figures |
| 7542aa7 | this one | one after the other | 3e-3 | 99.4 | 15.9 | passed, `SIGNOFF PASS` for both configurations, with the drawn amplifier in every converter bench |
| fcb23e3 | this one | one after the other | 3e-3 | 93.4 | 15.0 | passed, `SIGNOFF PASS` for both, every figure the same as 7542aa7 (the commits between change documents, tests and the crossed corners only); tools run with no HOME set |
| 97aa160 | this one | one after the other | 3e-3 | 90.8 | 14.8 | passed, `SIGNOFF PASS` for both, every figure the same as 7542aa7; clean clone with nothing beside it, so the lock check was not applicable |

In the run of 7542aa7 the benches of `signoff/urbis.toml` took about these CPU times, summed
over the corners. The converter and model benches print theirs. For the block benches the time
from a run folder's first file to its last write stands in, which is close to the CPU time
because each ngspice run uses one core.

| bench | runs | CPU seconds |
| --- | --- | --- |
| `adc_stair`, with its settling runs | 5 | 1763 |
| `adc_jump`, with its settling runs | 5 | 731 |
| `cmp_coarse` | 5 | about 528 |
| `model`, printed block runs | 5 | 351 |
| `resamp_offset` | 100 | about 354 |
| `agree`, with its settling run | 1 | 328 |
| `fine_offset` | 260 | about 300 |
| `cmp_coarse_offset` | 200 | about 243 |
| `resamp_start` | 5 | about 143 |
| every other bench | 33 | about 336 |

The planted faults took 221 s of wall time, the whole of `signoff/resamp.toml` about 5 minutes,
and the build and unit tests the rest.

### Cheaper benches

The coarse comparator bench and the encoder flow were made cheaper without changing a gate,
corner, sample or judged step. Each change was measured with `signoff sim` against the same
bench at commit e1a5594 on this machine, which other runs shared at the time, so the CPU
seconds of one run scatter by about 20 %. The changes that were tried and not kept, all of them
on the converter benches, are listed in doc/failures.md.

| bench | change | before (e1a5594) | after | figures |
| --- | --- | --- | --- | --- |
| `cmp_coarse` | KLU solver (ca0effd) | 213.5 s at tt, 200.8 s at ff_cold | 140.1 s, 126.4 s | every decision the same, each threshold error within 0.0006 LSB and each decision time within 1 ps; `threshold_shift_lsb` 0.1541 and 0.2027 against 0.1541 and 0.2029 |
| `enc_flow` | detailed routing with the access points that global routing stored, no per-stage metrics (3d9ea24) | 150.0 s, 108 s of wall time | 90.8 s, 69 s | the same DEF, 0 violations, slacks of 9.149, 1.529, 9.615 and 0.539 ns as before |

The coarse comparator runs after the change are those of commit e11858b and the flow run that
of commit f6e8435, both with the bench of the commit named in the table. The two flow changes
were also measured one at a time on scratch copies of the configuration: taking the stored
access points cut the detailed routing step from 54 to 7.5 s of CPU and the bench from 150 to
120 s, and leaving out the metrics took it to 111 s.

The first measurement of this machine, at commit e1a5594, gave 13 s of CPU for the settling
run and 149 s for the 26 periods of the far-code run at tt, 213.5 s for the coarse comparator
bench at tt and 150.0 s for the encoder flow. Run again later on a less loaded machine, the
unchanged far-code bench took 10 and 89 s.

The converter benches are unchanged. About half of their time points come from `trtol=1`,
which ngspice imposes because of the encoder's XSPICE bridges: without the encoder the
far-code deck took 2882 time points against 5950. A looser `trtol` cost codes at ss_cold, and
no other option, step limit or bridge delay saved a measurable amount of time with the same
codes and residues, so that half stays until the encoder is joined to the analog run in
another way (doc/failures.md).

Scaled by the measured fractions, these changes take about 12 CPU minutes off the coarse
comparator bench and about 7 off the flow on the slower machine of 961fe49. The CI run of
7542aa7, with the new rows and the extracted amplifier in every converter bench, took 99.4 CPU
minutes on this machine, inside the 150 aimed at. On a machine twice as slow it would take
about 200, so the staircase and the far-code runs, whose time is mostly the `trtol=1` that
the encoder's bridges impose, are the next place to cut.
