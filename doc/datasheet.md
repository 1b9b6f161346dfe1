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
| `bias` | 20 uA diode, tail mirrors, cascode bias from a divider, CMFB reference from a load replica, VCMH buffer with 7 pF of MIM |
| `coarse_cmp` | 120 fF sampling capacitor per side, static preamplifier, StrongARM, dual-rail P and N, SR latch |
| `refsw` | 36 low-Vt NMOS reference gates, nine self-timed windows from the coarse outputs |
| `resamp` | cascoded low-Vt NMOS pair, long PMOS loads, switched-capacitor CMFB, 4 + 1 MIM units per side |
| `fine_cmp` | four MIM units per side, PMOS top-plate reset, StrongARM, SR latch |
| `clkgen` | cross-coupled NOR phase generator with inverter delays |
| `urbis_enc` | SystemVerilog: circular thermometer decode, leap-frog correction, time alignment |
