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
| `bias` | 20 uA diode, tail mirrors, cascode bias from a divider, CMFB reference from a level-shifted load replica with 4 pF on VBP, VCMH buffer of 200 uA with 7 pF of MIM |
| `coarse_cmp` | 120 fF sampling capacitor per side, static preamplifier of about 100 uA, StrongARM, dual-rail P and N, SR latch |
| `refsw` | 36 low-Vt NMOS reference gates, nine self-timed windows from the coarse outputs |
| `resamp` | cascoded low-Vt NMOS pair, long PMOS loads, switched-capacitor CMFB, 4 + 1 MIM units per side; drawn in Magic, 89.0 um by 244.2 um |
| `fine_cmp` | four MIM units per side, PMOS top-plate reset, StrongARM with cross-coupled kick-cancel units, SR latch |
| `clkgen` | cross-coupled NOR phase generator with inverter delays, fine strobe as a 3.7 to 7.7 ns pulse, coarse strobe 0.9 to 2.0 ns after PH2 |
| `urbis_enc` | SystemVerilog: circular thermometer decode, leap-frog correction, time alignment; routed on sky130hd in 60 um by 60 um |

## Timing

Each period is 50 ns. The clock generator derives every phase from CK1 and CK2.

| event | time (ns), tt |
| --- | --- |
| STF rises, fine comparators decide the previous sample | 0 |
| PH2 and STC fall, coarse comparators reset, every reference gate opens | 0.3 and 0.4 |
| PH1 rises, amplifiers auto-zero, bottom plates track, top plates reset | 0.9 |
| STF falls, fine comparators reset while their top plates are held | 5.3 |
| PH1E falls, top plates released (sampling instant) | 25.0 |
| PH1 falls, bottom plates released | 25.3 |
| PH2 rises, coarse capacitors move to their threshold taps | 25.8 |
| STC rises, coarse decision | 26.8 |
| reference gates closed, residues settle | about 28 |

The times are those that the `clk_phases` bench printed at tt in the CI run of commit
3487310 (schematic), counted from the rise of STF and rounded to 0.1 ns. The fine strobe is
a pulse: it ends 3.7 to 7.7 ns after it starts over the five corners, so every fine comparator
is back in reset well before its top plates are released.

The encoder registers the coarse thermometer on the rising edge of ENCCLK and the fine
thermometer on the falling edge, and updates the code on the next rising edge, so the code
of a sample appears 75 ns after its sampling instant.

## Performance

Every figure is from the CI run of commit 3487310. "Extracted" figures come from the drawn
residue amplifier in `signoff/resamp.toml`; every other figure is from the schematic.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | view |
| --- | --- | --- | --- | --- | --- | --- | --- |
| staircase error (LSB) | at most 1 | 0 | 0 | not judged (CM -11.62 mV) | 0 | 0 | schematic |
| staircase falling steps | 0 | 0 | 0 | not judged (CM -11.62 mV) | 0 | 0 | schematic |
| far-code and over-range error (LSB) | at most 1 | 0 | 0 | not judged (CM -11.62 mV) | 0 | 0 | schematic |
| analog power (mW) | at most 7.5 | 3.71 |  |  |  |  | schematic |
| amplifier settling, rising step (%) | at most 1 | 0.0035 | 0.0041 | 0.0285 | 0.0041 | 0.0252 | extracted |
| amplifier settling, rising step (%) | at most 1 | 0.0079 | 0.0064 | 0.0165 | 0.0024 | 0.0188 | schematic |
| amplifier settling, falling step (%) | at most 1 | 0.0045 | 0.0001 | 0.0233 | 0.0007 | 0.0094 | extracted |
| amplifier settling, falling step (%) | at most 1 | 0.0075 | 0.0057 | 0.0179 | 0.0023 | 0.0182 | schematic |
| phase margin, differential, amplify (deg) | at least 55 | 98.9 | 100.0 | 101.2 | 97.8 | 98.5 | extracted |
| phase margin, differential, amplify (deg) | at least 55 | 99.1 | 100.5 | 101.4 | 97.9 | 98.4 | schematic |
| phase margin, common mode, amplify (deg) | at least 55 | 95.1 | 93.2 | 97.6 | 95.9 | 99.0 | extracted |
| phase margin, common mode, amplify (deg) | at least 55 | 88.2 | 86.3 | 90.5 | 89.0 | 91.8 | schematic |
| phase margin, differential, auto-zero (deg) | at least 55 | 87.5 | 83.2 | 87.1 | 89.7 | 90.8 | extracted |
| phase margin, differential, auto-zero (deg) | at least 55 | 92.4 | 87.6 | 91.8 | 94.3 | 95.6 | schematic |
| phase margin, common mode, auto-zero (deg) | at least 55 | 111.7 | 112.2 | 117.0 | 112.2 | 115.5 | extracted |
| phase margin, common mode, auto-zero (deg) | at least 55 | 108.6 | 109.7 | 114.0 | 108.8 | 111.9 | schematic |
| amplifier start-up (cycles) | at most 100 | 14 | 11 | 20 | 13 | 11 | extracted |
| amplifier start-up (cycles) | at most 100 | 14 | 12 | 18 | 12 | 11 | schematic |
| VCMH buffer phase margin (deg) | at least 55 | 88.0 | 89.2 | 89.2 | 87.0 | 87.0 | schematic |
| fine comparator offset sigma, 40 samples (mV) | at most 5 | 3.50 | 3.28 | 3.29 | 3.81 | 4.79 | schematic |
| amplifier residual offset sigma, 20 samples (mV) | at most 0.5 | 0.57 | 0.46 | 0.42 | 0.75 | 0.69 | schematic |
| coarse comparator offset sigma, 40 samples (mV) | at most 4 | 3.39 | 3.18 | 3.39 | 3.55 | 3.78 | schematic |
| coarse threshold shift at the strobe (LSB) | at most 0.4 | 0.26 | 0.10 | 0.13 | 0.44 | 0.31 | schematic |
| coarse errors after a far sample | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| coarse errors 0.5 LSB from a threshold | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| coarse decision time (ns) | at most 1 | 0.37 | 0.50 | 0.55 | 0.25 | 0.33 | schematic |
| input and reference gate resistance (Ohm) | at most 500 | 175 | 301 | 423 | 99 | 165 | schematic |
| PH1 to PH2 non-overlap, shortest (ns) | at least 0.3 | 0.58 | 0.85 | 0.81 | 0.42 | 0.47 | schematic |
| PH1 to PH2 non-overlap, longest (ns) | at most 1.0 | 0.59 | 0.85 | 0.81 | 0.42 | 0.47 | schematic |
| fine strobe width (ns) | at least 3 | 5.32 | 7.51 | 7.66 | 3.68 | 4.37 | schematic |
| fine strobe end to plate release (ns) | at least 10 | 19.7 | 17.4 | 17.3 | 21.3 | 20.6 | schematic |

At ss_hot the converter benches judge nothing: every amplifier's common mode sits -11.62 mV
from VCMH at the end of auto-zero, beyond the 10 mV that shows the CMFB has settled. The
residual amplifier offset misses the 0.5 mV of the error budget at tt and at the fast corners,
and the coarse threshold shift misses 0.4 LSB at ff_cold, where STC comes only 0.7 ns after PH2.

![64-step staircase at tt](plots/stair_tt.png)

The plot is made by `tools/plot_stair.py` from the step table that the staircase bench
printed at tt in that run. Every step converts to its ideal code.

![residue amplifier layout](plots/resamp_layout.png)

The layout picture is made by `layout/plot.py` (`make layout-plot`) from the GDS of the same
commit.
