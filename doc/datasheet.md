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
| corners | tt (1.8 V, 27 C), ss and ff at 1.62 V and 1.98 V, -40 C and 125 C |

## Blocks

| cell | contents |
| --- | --- |
| `ladder` | 36 res_high_po segments of 111 Ohm (4.0 kOhm); level m uses tap 2m+3 and its mirror |
| `bias` | 20 uA diode, tail mirrors, cascode bias from a divider, CMFB reference from a level-shifted load replica, 200 uA VCMH buffer with 7 pF of MIM |
| `coarse_cmp` | 120 fF sampling capacitor per side, static preamplifier, StrongARM, dual-rail P and N, SR latch |
| `refsw` | 36 low-Vt NMOS reference gates, nine self-timed windows from the coarse outputs |
| `resamp` | cascoded low-Vt NMOS pair, long PMOS loads, switched-capacitor CMFB, 4 + 1 MIM units per side |
| `fine_cmp` | four MIM units per side, PMOS top-plate reset, StrongARM, SR latch |
| `clkgen` | cross-coupled NOR phase generator with inverter delays |
| `urbis_enc` | SystemVerilog: circular thermometer decode, leap-frog correction, time alignment |

## Timing

Each period is 50 ns. The clock generator derives every phase from CK1 and CK2.

| event | time (ns), tt |
| --- | --- |
| STF rises, fine comparators decide the previous sample | 0 |
| PH2 and STC fall, coarse comparators reset, every reference gate opens | 0.3 and 0.4 |
| PH1 rises, amplifiers auto-zero, bottom plates track, top plates reset | 0.9 |
| PH1E falls, top plates released (sampling instant) | 25.0 |
| PH1 falls, bottom plates released | 25.3 |
| PH2 rises, coarse capacitors move to their threshold taps | 25.9 |
| STC rises, coarse decision | 26.9 |
| reference gates closed, residues settle | about 28 |

The times are those that the `clk_phases` bench printed at tt in the `.ci/run` of commit
bcb834d (schematic), rounded to 0.1 ns.

The encoder registers the coarse thermometer on the rising edge of ENCCLK and the fine
thermometer on the falling edge, and updates the code on the next rising edge, so the code
of a sample appears 75 ns after its sampling instant.

## Performance

The figures below are from the schematic, in the `.ci/run` of commit bcb834d. The README
lists every row with its limit and its status.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| staircase, largest code error (LSB) | 1 | 0 | 0 | 1 | not judged |
| staircase, falling steps | 0 | 0 | 0 | 0 | not judged |
| analog power (mW) | 2.57 | | | | |
| fine comparator offset sigma (mV) | 4.00 | 3.40 | 3.63 | 4.46 | 5.38 |

At ff_hot the converter benches judge nothing because the amplifiers' common mode sits
14.2 mV above VCMH at the end of auto-zero, beyond the 10 mV that shows the CMFB has settled.

![64-step staircase at tt](plots/stair_tt.png)

The plot is made by `tools/plot_stair.py` from the step table that the staircase bench
printed at tt in that run. At tt the code misses the ideal by one LSB at 7.5, 16.5, 47.5 and
56.5 LSB, each half an LSB from a coarse threshold; the cause is not found yet.
