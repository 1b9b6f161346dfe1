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

Every figure below comes from one run: `.ci/run` on a clean clone of commit 3487310, which
ran `signoff run` whole on `signoff/urbis.toml` and `signoff/resamp.toml` at the five corners.
The first ended `SIGNOFF OPEN` and the second `SIGNOFF PASS`. The view column says what was
simulated. "Schematic" means the leaf cells netlisted from xschem, with estimated wire loads
and junction areas. "Extracted" means the drawn residue amplifier, extracted by Magic with
capacitance only, in the benches of `signoff/resamp.toml`. No figure comes from the model yet.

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

At tt, ss_cold, ff_cold and ff_hot every staircase step and every far-code and over-range
sample converts to its ideal code. At ss_hot the converter benches judge nothing, because
every amplifier's common mode sits 11.6 mV below VCMH at the end of auto-zero, beyond the 10 mV bound that shows the CMFB has settled. About half of it is VCMH
still recovering from the fine comparators' reset kick, and the rest is the CMFB's own offset.

The drawn amplifier meets its rows on its extraction, but in the whole converter its common
mode sits 25 mV below VCMH at tt in scratch runs, so the converter benches and the amplifier
rows of `signoff/urbis.toml` still simulate the schematic amplifier. The residual amplifier
offset, the coarse threshold shift at ff_cold, the model, the encoder's bench, reset test and
flow, and two planted faults are open. Everything open is listed with its figure and reason in
`signoff/pending`, which `make test` prints.

## Converter benches

`adc_stair` and `adc_jump` run the whole converter, every analog block as transistors and the
encoder through d_cosim, in one ngspice transient. Before each run the bench settles four
residue amplifiers with their comparator top plates in a 30-cycle run of its own, at the same
corner and on the same netlists, and starts the converter's CMFB nodes, outputs and summing
nodes there. Two warm-up conversions follow, and the bench judges nothing unless every
amplifier's output common mode is within 10 mV of VCMH at the first judged step.

The converter decks run at `reltol=3e-3`, while every other bench keeps the kit-wide `1e-4`.
The staircase at tt was first run at `1e-4` and `1e-3` on the circuits of commit 0d164c2
(scratch copies of the bench deck, 71 periods): the 64 codes were identical, the largest
difference between the residues at the end of amplify was 0.054 mV against a residue LSB of
62 mV, and the run took 12.7 minutes of CPU at `1e-3` against 25.7 at `1e-4`. Ten-period
converter runs at tt and ss_hot (two warm-up conversions, then 12.5, 60.5, 20.5, 44.5, 7.5 and
56.5 LSB) then compared `1e-3` with `3e-3`: every code was the same, the residues at the end
of amplify differed by at most 0.04 mV, the common mode at the first judged step by at most
0.3 mV, and the CPU time fell from 119 to 92 s at tt and from 103 to 75 s at ss_hot.

The start-up bench runs with a 0.5 ns step: at tt it counted 11 cycles with both 0.1 ns and
0.5 ns, its common mode at the end differed by 0.05 mV, and it took 82 s of CPU instead of
244 s. The amplifier step bench runs with a 0.5 ns step limit too: the settling errors at tt
on the schematic read 0.0076 and 0.0076% against 0.0079 and 0.0075% at 0.1 ns, and 0.0273 and
0.0222% against 0.0285 and 0.0233% at ss_hot on the extraction, with the same gain to four
digits, in 48 instead of 123 s of CPU (`signoff sim` runs of scratch copies of the deck). The
coarse comparator bench keeps 0.2 ns and `1e-4` (doc/failures.md).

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
and the INL are stretch rows. The amplifier in these runs is the extraction that `make` writes
to `build/model/resamp.spice`, because the converter benches still simulate the schematic
amplifier.

`agree` runs the transistor staircase at tt as `adc_stair` does, in its own run, and the
model's nominal instance (no mismatch, no noise) with the gain and settling of its own step
run, and prints the largest code difference and the count of samples that differ by one.

The gain that the model takes is the measured one, 3.21 for the drawn amplifier at tt against
3.68 for the schematic in `signoff sim` runs of the step bench. Which parasitic costs the
extracted amplifier its gain has not been separated yet. A gain error common to the four
amplifiers moves no zero crossing, so the codes do not change, and the lower gain only gives
the fine comparators' offset and noise a larger weight at the input.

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
the system packages it needs and then calls `make test`. `make crossed` runs the blocks at the
crossed corners (doc/crossed_corners.md), and `make layout-plot` redraws the layout picture;
neither is part of CI.

## Layout of the repository

| folder | contents |
| --- | --- |
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | the converter core above the leaf cells |
| `layout/` | the residue amplifier's Magic script, its guide and its picture script |
| `rtl/` | the encoder and its co-simulation wrapper |
| `flow/` | the encoder's flow configuration, constraints and timing script |
| `benches/` | ngspice testbenches, the converter, model and agreement bench scripts, the encoder testbenches and flow script |
| `urbis/` | Python support for the converter benches (deck writer, figures) |
| `tests/` | unit tests of the figures, the encoder co-simulation and the flow reports; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the open items; `signoff/crossed/` is outside CI |
| `doc/` | datasheet, design review, design failures and the crossed corners |
| `tools/` | the datasheet plot script |

The leaf schematics, the core netlist, the coarse comparator bench and the clock lists of the
amplifier step bench were first drafted with small scripts that are not kept; they are edited
directly since. Netlists, the GDS and its extraction are made by the Makefile and signoff in
`build/` and are never committed.

## Residue amplifier layout

One residue amplifier is drawn by `layout/resamp.tcl`, a Magic script built from the kit's
device generators, with its sixteen capacitor units in a common-centroid array inside a ring of
dummies. `layout/README.md` describes the floorplan and how to change a size.
`signoff/resamp.toml` holds its DRC (KLayout and Magic), its LVS against the schematic
without the estimated wire loads, and the amplifier rows on its extraction.

![residue amplifier layout](doc/plots/resamp_layout.png)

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

| figure | limit | printed |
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
not applied. Two runs took 3.5 and 4.0 minutes of wall time and 5.2 and 5.6 CPU minutes, and the
pin access that runs before global routing and again before detailed routing took about two
thirds of the CPU time.

## Planted faults

| fault | slip | caught by |
| --- | --- | --- |
| `tests/faults/resamp_cmfb_swap.patch` | VBP and VCMH swapped on the CMFB precharge switches, in schematic and layout | `startup`, which reads 300 cycles |
| `tests/faults/resamp_unit_swap.patch` | one sampling unit of the array wired to the other side | LVS of `signoff/resamp.toml` |
| `tests/faults/fine_pair_width.patch` | the fine comparator's input pair drawn at W = 1.2 um instead of 12 um | `dnl` through the `model` bench: 0.84 LSB at tt in a `signoff sim` run of a patched copy, from an offset sigma of 10.3 mV |
| `tests/faults/enc_rotation.patch` | the encoder's fine thermometer rotated one position too far | `enc_bench`, which counts 2212 failed cycles of 3162 |

The faults are `[[fault]]` entries, so `signoff run` applies each patch to a copy and checks that
the row or check fails there.

## Run time

The CI run above took 1587 s (26.5 minutes) of wall time on 8 cores and 197.7 minutes of CPU in all
(user and system time of `.ci/run` and everything it started), against the 30 minutes and
200 CPU minutes that keep it inside two hours on a machine with 2 cores. A second run on a
clean clone of commit a8960a8, which changed only documents, comments and pending reasons,
gave the same verdicts in 1751 s (29.2 minutes) and 215.9 CPU minutes, so the CPU budget is
not met with margin; it is listed in `signoff/pending`. The longest runs of the first, as
ngspice CPU time printed by the converter benches:

| corner | staircase settling run (s) | staircase (s) | far-code settling run (s) | far-code run (s) |
| --- | --- | --- | --- | --- |
| tt | 35 | 732 | 27 | 300 |
| ss_cold | 38 | 808 | 26 | 332 |
| ss_hot | 34 | 699 | 24 | 287 |
| ff_cold | 77 | 770 | 53 | 358 |
| ff_hot | 38 | 701 | 28 | 327 |
