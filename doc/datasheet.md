# URBIS datasheet

URBIS is a 6-bit, 20 MS/s two-step interpolating ADC on SKY130. A 3-bit coarse flash picks
four of eighteen reference levels, four switched-capacitor residue amplifiers with a gain of 4
subtract them from the held input, and a circular quantizer of sixteen StrongARM comparators
interpolates between adjacent residues. Reference and signal pass through the same amplifier,
so its gain error moves no zero crossing.

## Pins

| pin | direction | description |
| --- | --- | --- |
| VINP, VINN | in | differential input, 1.0 V peak-to-peak, common mode 0.40 V |
| REFT, REFB | in | reference top and bottom, 0.68 V and 0.12 V |
| IBIAS | in | 20 uA bias current |
| CK1, CK2 | in | two-phase clock, CK1 high in the first half of each 50 ns period |
| code[5:0] | out | time-aligned output code, 75 ns after the sampling instant |
| rst_n | in | active-low encoder reset |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Operating conditions

| quantity | value |
| --- | --- |
| sample rate | 20 MS/s |
| full scale | 16/9 of REFT minus REFB (0.996 V differential) |
| LSB | 15.56 mV differential |
| VCMH (top-plate common mode) | 13/19 of VDD, from the bias block |
| input beyond full scale | clamps to code 0 or 63; the next sample converts normally |
| corners | tt (1.8 V, 27 C), ss and ff at 1.62 V and 1.98 V, -40 C and 125 C |

## Blocks

| cell | contents |
| --- | --- |
| `ladder` | 36 res_high_po segments of 111 Ohm (4.0 kOhm); level m uses tap 2m+3 and its mirror |
| `bias` | 20 uA diode, tail mirrors, cascode bias from a divider, CMFB reference VBP from a standard-Vt load replica (72/1 um, 160 uA) with a low-Vt diode level shift and 4 pF on VBP, VCMH buffer of 200 uA with 29 pF of MIM |
| `coarse_cmp` | 120 fF sampling capacitor per side, static preamplifier of about 100 uA, StrongARM, dual-rail P and N, SR latch |
| `refsw` | 36 low-Vt NMOS reference gates, nine self-timed windows from the coarse outputs |
| `resamp` | cascoded low-Vt NMOS pair, standard-Vt 40/1 um PMOS loads driven by CTRL, switched-capacitor CMFB with two sense and four refresh units per side, 4 + 1 MIM units per side; drawn in Magic, 99.9 um by 315.8 um, the refresh units in an array of their own |
| `fine_cmp` | four 53 fF MIM units per side, PMOS top-plate reset, static preamplifier (12/0.7 um pair, 21 kOhm loads, 11 to 24 uA) so the strobe draws no charge from the residue lines, StrongARM with a 7/0.8 um tail and cross-coupled kick-cancel units, SR latch |
| `clkgen` | cross-coupled NOR phase generator with inverter delays, fine strobe as a 4.0 to 8.3 ns pulse, coarse strobe 1.15 to 2.5 ns after PH2 |
| `urbis_enc` | SystemVerilog: circular thermometer decode, leap-frog correction, time alignment; routed on sky130hd in 60 um by 60 um |

## Timing

Each period is 50 ns. The clock generator derives every phase from CK1 and CK2.

| event | time (ns), tt |
| --- | --- |
| STF rises, fine comparators decide the previous sample | 0 |
| fine decision complete, Q or QB at 90% of VDD, 0.1 LSB input | 0.8 |
| PH2 and STC fall, coarse comparators reset, every reference gate opens | 0.5 and 0.5 |
| PH1 rises, amplifiers auto-zero, bottom plates track, top plates reset | 1.0 |
| STF falls, fine comparators reset while their top plates are held | 5.8 |
| PH1E falls, top plates released (sampling instant) | 25.1 |
| PH1 falls, bottom plates released | 25.4 |
| PH2 rises, coarse capacitors move to their threshold taps | 26.0 |
| STC rises, coarse decision | 27.7 |
| reference gates closed, residues settle | about 28 |

The times are those that the `clk_phases` bench printed at tt in `signoff sim` runs of commit
9cddfef and the `fine_decision` bench in the CI run of commit 74d95e5 (schematic), counted from
the rise of STF and rounded to 0.1 ns. A fine decision of 0.1 LSB ends 0.16 to 0.54 ns before
PH1 rises over the five corners in that run. STC follows PH2 by 1.15 to 2.54 ns over
the corners, so the kick of the coarse capacitors on the taps has fallen
to at most 0.20 LSB at the strobe. The fine strobe is a pulse that ends 4.0 to 8.3 ns after it
starts over the five corners, so every fine comparator is back in reset well before its top
plates are released.

The encoder registers the coarse thermometer on the rising edge of ENCCLK and the fine
thermometer on the falling edge, and updates the code on the next rising edge, so the code
of a sample appears 75 ns after its sampling instant.

## Performance

The figures below come from `.ci/run` on a clean clone of commit 74d95e5, which ran
`signoff run` whole on `signoff/resamp.toml` and then `signoff/urbis.toml` at the five corners.
The view column says what each bench simulated:

| view | meaning |
| --- | --- |
| schematic | leaf cells netlisted from xschem, with estimated wire loads and junction areas |
| schematic, amplifier extracted | the same, with the drawn residue amplifier extracted by Magic (capacitance only) |
| model | the error-and-noise model, its parameters from block runs at the same corner |
| model and schematic, amplifier extracted | the model's nominal instance against the transistor staircase |
| logic | the encoder RTL in Verilator or Icarus, or its routed netlist in OpenSTA |

`signoff` labels the model and logic rows with the configuration's netlists, because those are
what it hands the benches; the view column says what the bench did with them. The table is
printed by `tools/results_table.py` from the run's `spec/values.csv` and the converter
benches' logs.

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

Every row of the specification is met at every corner. The staircase and the far-code and
over-range samples convert to their ideal codes at all five corners on the drawn amplifier,
with every amplifier's common mode between +0.9 and +8.6 mV from VCMH at the first judged
step. The amplifier's residual offset is 0.14 to 0.26 mV sigma on the extraction, referred to
the input through the gain that the same run measures, and its settled common mode over
mismatch stays within 10 mV of VCMH at 3 sigma at every corner, at ff_hot by 0.15 mV, which is
less than the figure's scatter between mismatch draws (README, Results). The DNL at 40 MS/s and the INL
are stretch rows, which are printed and gate nothing.

Input stepped by 1/16 LSB over one LSB centred on each of the seven coarse thresholds changes
code once, within 1/16 LSB of the threshold, at every corner, with no falling step (`make
thresholds`, outside CI, started on commit 1ac6cfe, schematic with the amplifier extracted).

A continuous 9.375 MHz sine at -0.5 dBFS converts with every code's centre within 0.55 LSB of
the input at one fitted sampling instant, 0.15 to 0.32 ns before PH1E falls, and the input
that the residue lines resolve lies within 0.15 LSB of the input at every corner. The 32 codes
are an ideal quantizer's at tt and ss_hot, and their SNDR lies 0.07 to 0.37 dB below the ideal
quantizer's on the same samples at the other corners, the most at ss_cold.

The residue amplifiers' loop margins are measured by double injection with the four amplifiers
driven alike, with neighbours still and alternately, since the fine comparators' units couple
neighbouring residues. The least, 58.2 degrees, is the auto-zero differential loop at ss_cold
in the alternating mode; the auto-zero switches' n-well sits at VCMH, so they have no body
effect there.

The model's codes agree with the transistors' on every step of the staircase at tt. Power is
4.60 mW at tt with the drawn amplifier, against the limit of 7.5 mW. The encoder's setup slack
is set at both corners by the 10 ns bound on its asynchronous reset.

## Model parameters

The `model` bench takes these parameters from its own block runs at each corner (doc/model.md)
in the same CI run. The amplifier figures are those of the drawn amplifier's extraction. The
two noise figures are estimates: `fine_noise_mv` from `.noise` of the comparator held as a
preamplifier, and `sampling_noise_mv` from kT/C of the measured sampling units.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| `gain` | 3.48 | 3.576 | 3.486 | 3.403 | 3.303 |
| `settle_pct` | 0.09019 | 0.07106 | 0.4546 | 0.02433 | 0.142 |
| `settle_40msps_pct` | 7.504 | 7.014 | 14.08 | 3.866 | 8.862 |
| `resamp_offset_mv` | 0.1434 | 0.1052 | 0.1074 | 0.1875 | 0.1608 |
| `cap_sigma_pct` | 0.1319 | 0.1287 | 0.1287 | 0.1353 | 0.1353 |
| `fine_offset_mv` | 2.775 | 2.786 | 2.983 | 2.758 | 2.894 |
| `coarse_offset_mv` | 3.865 | 3.64 | 3.797 | 3.999 | 4.15 |
| `ladder_sigma_mv` | 0.3442 | 0.3463 | 0.3353 | 0.351 | 0.3402 |
| `fine_noise_mv` | 0.7589 | 0.663 | 0.3619 | 0.5326 | 1.054 |
| `sampling_noise_mv` | 0.2644 | 0.2153 | 0.2814 | 0.2532 | 0.3309 |

## Plots

![64-step staircase at tt](plots/stair_tt.png)

The staircase is drawn by `tools/plot_stair.py` from the step table that `adc_stair` printed at
tt in the CI run of commit 7542aa7.

![DNL and INL of the 95th-percentile instances](plots/model_dnl_inl.png)

![spectrum of the 5th-percentile SNDR instance](plots/model_spectrum.png)

The DNL, INL and spectrum are drawn by `doc/plots/model_plots.py` from the parameters that the
`model` bench wrote at ff_hot, the corner of the highest DNL, in the CI run of commit 7542aa7.

![residue amplifier step](plots/resamp_step.png)

The step is drawn by `tools/plot_step.py` from the output that `resamp_step` wrote on the
extracted amplifier at tt in `signoff/resamp.toml`, in the CI run of commit 7542aa7. The
dotted line marks the end of the 20 ns settling window.

![residue amplifier layout](plots/resamp_layout.png)

The layout picture is made by `layout/plot.py` (`make layout-plot`) from the GDS that
`layout/resamp.tcl` writes, here the drawing of commit 74d95e5, which the CI run of that commit
found DRC clean and LVS matched at 31,881 um2. The sampling, feedback and CMFB sense units
sit in the array at the top and the CMFB refresh units in their own array at the bottom right.
