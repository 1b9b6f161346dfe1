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

RESULTS_TABLE

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45, xschem, Verilator, Magic, Netgen,
KLayout, Yosys, OpenROAD), the SKY130 PDK under `$PDK_ROOT`, Python 3.11, and `signoff`, the
project's sign-off command. `signoff` judges every bench against the locked limits of the
specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the 64-step
staircase at the typical corner, and prints input, code and error for each step:

```
make stair
```

The second builds everything from source, runs the unit tests, runs `signoff run` whole on
every configuration in `signoff/`, and prints the open items:

```
make test
```

Both create a Python environment in `build/venv` from `requirements.txt`. `.ci/run` installs
the system packages it needs and then calls `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | the converter core above the leaf cells |
| `rtl/` | the encoder and its co-simulation wrapper |
| `benches/` | ngspice testbenches and the converter bench scripts |
| `urbis/` | Python support for the converter benches (deck writer, figures) |
| `tests/` | unit tests of the figures and the encoder co-simulation |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review and design failures |

The leaf schematics, the coarse comparator bench and the core netlist were first drafted with
small scripts that are not kept; they are edited directly since. Netlists are made from the
schematics by the Makefile and are never committed.

## Run time

RUN_TIME_TABLE
