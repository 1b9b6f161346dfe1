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

Every figure below is from the schematic (leaf cells netlisted from xschem, with estimated
wire loads and junction areas) with the transistors simulated in ngspice; none is from the
model or an extracted layout yet. All come from one run: `.ci/run` on a clean clone of
commit bcb834d, which ran `signoff run signoff/urbis.toml` whole at the five corners and
ended `SIGNOFF OPEN`.

| row | limit | result | worst corner | status |
| --- | --- | --- | --- | --- |
| staircase error at typical | at most 1 LSB | 1 LSB | tt | met |
| staircase falling steps at typical | 0 | 0 | tt | met |
| staircase error, every corner | at most 1 LSB | 1 LSB at tt and ff_cold, 0 at ss_cold and ss_hot | ff_hot not judged | open |
| staircase falling steps, every corner | 0 | 0 at four corners | ff_hot not judged | open |
| far-code alternation error | at most 1 LSB | 1 LSB at tt and ff_cold, 0 at ss_cold and ss_hot | ff_hot not judged | open |
| analog power | at most 7.5 mW | 2.57 mW | tt | met |
| amplifier settling, rising step | at most 1% | 0.0066% | ss_hot | met on the schematic |
| amplifier settling, falling step | at most 1% | 0.0104% | ss_hot | met on the schematic |
| phase margin, differential, amplify | at least 55 deg | 98.2 deg | ff_cold | met on the schematic |
| phase margin, common mode, amplify | at least 55 deg | 84.8 deg | ss_cold | met on the schematic |
| phase margin, differential, auto-zero | at least 55 deg | 89.5 deg | ss_cold | met on the schematic |
| phase margin, common mode, auto-zero | at least 55 deg | 106.0 deg | tt | met on the schematic |
| amplifier start-up | at most 100 cycles | 14 cycles | ss_hot | met |
| fine comparator offset sigma (40 samples) | at most 5 mV | 5.38 mV (3.40 to 4.46 elsewhere) | ff_hot | open |
| coarse threshold shift at the strobe | at most 0.4 LSB | 0.86 LSB (0.23 to 0.38 at tt and ff) | ss_hot | open |
| coarse errors after a far sample | 0 | 2 | ss_hot | open |
| coarse decision time | at most 1 ns | 0.67 ns | ss_hot | met |
| input and reference gate resistance | at most 500 Ohm | 423 Ohm | ss_hot | met |
| PH1 to PH2 non-overlap | 0.3 to 1.0 ns | 0.42 to 0.85 ns | ff_cold, ss_cold | met |
| DNL, SNDR, model agreement, encoder bench, reset test and flow | | not built | | open |

At ff_hot the converter benches refuse to judge, because the amplifiers' common mode sits
14.2 mV above VCMH at the end of auto-zero against the 10 mV bound that proves the CMFB has
settled. The staircase at typical misses the ideal code by one LSB at four steps (7.5, 16.5,
47.5 and 56.5 LSB), each within half an LSB of a coarse threshold, in mirror pairs about
mid-scale. Everything still open is listed with its figure in `signoff/pending`, and
`signoff run` therefore ends `SIGNOFF OPEN`.

## Getting started

You need ngspice 45, xschem and Verilator on `PATH`, the SKY130 PDK under `$PDK_ROOT` (with
`PDK=sky130A`), Python 3.11, and `signoff`, the project's sign-off command. `signoff` judges every bench against the locked limits of the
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
| `tools/` | the datasheet plot script |

The leaf schematics, the core netlist, the coarse comparator bench and the clock lists of the
amplifier step bench were first drafted with small scripts that are not kept; they are edited
directly since. Netlists are made from the schematics by the Makefile and are never committed.

## Run time

The whole-converter benches are the long runs. Their times below are ngspice's time in that
CI run, with eight simulations at once on 8 cores and one ngspice thread each. The staircase
bench's `minutes` is 40, from its slowest corner.

| corner | staircase (71 periods) | far-code alternation (41 periods) |
| --- | --- | --- |
| tt | 27.9 min | 17.8 min |
| ss_cold | 32.1 min | 19.4 min |
| ss_hot | 26.8 min | 16.2 min |
| ff_cold | 32.0 min | 17.1 min |
| ff_hot | 26.8 min (not judged) | 14.9 min (not judged) |

The whole of `.ci/run` took 2675 s (44.6 minutes) of wall time on 8 cores in that run, against
the 30 minutes the plan aims at, because each corner of the staircase alone takes about half
an hour of one core.
