# Calibration deck

The calibration deck is a short whole-converter run whose CPU time serves as the unit of CI's
run time. Machines of the kind that runs CI differ by up to three times in speed, so a CPU time
in seconds says little on its own. `.ci/run` therefore runs this deck first and divides CI's
CPU time by the CPU time of one of its periods, measured on the same machine in the same run.

The deck is the converter benches' deck at tt, as `adc_jump` writes it, on the schematic of
every leaf cell netlisted from xschem. The residue amplifier is its schematic netlist without
the estimated wire loads, as in a `signoff sim ... --schematic` run, and no extraction is used.
It runs at `reltol=3e-3` with a 1 ns step limit on one thread, and the encoder runs through
d_cosim. The amplifiers start from the values of the far-code bench's settling run at tt,
which are written into the deck as `.ic` lines. The deck runs ten periods:

| periods | input (LSB) | expected code |
| --- | --- | --- |
| 1 and 2, warm-up | 31.5, 31.5 | not judged |
| 3 to 8, judged | 12.5, 60.5, 20.5, 44.5, 7.5, 56.5 | 12, 60, 20, 44, 7, 56 |
| 9 and 10 | code latency | |

## Files

| file | contents |
| --- | --- |
| `calibration.sp` | the deck |
| `header.spice` | the kit header of the tt corner, with the kit reached through a link named `pdk` |
| `cells.spice` | the leaf cells as the `--schematic` run netlisted them |
| `urbis_core.spice` | the converter core |
| `make_deck.py` | the script that wrote the four files above |
| `calibrate.py` | the runner behind `make calibrate` |

The deck and its three netlists are frozen and are never edited, not even when the design
changes, because the period measures the machine only while the circuit stays the same.
`make_deck.py` refuses to write over them. If a new deck is ever needed, give it a folder of
its own and say in the run-time table of the top README which deck a figure was counted in.

## How the deck was made

The deck was made from commit 506551c with these commands, after `make all`, with
`build/venv/bin` first on `PATH` and the PDK at `$PDK_ROOT`:

```
signoff sim signoff/urbis.toml adc_jump --corner tt --schematic
python3 tools/calibration/make_deck.py build/signoff/urbis.sim.adc_jump/spec/adc_jump/tt
```

`make_deck.py` takes the start values from the run's `settle.txt` through `settled_state()`
and writes the deck with `deck()` of `urbis/converter.py`. It copies the run's header and cell
netlist and `spice/urbis_core.spice`, and it replaces the kit's path with `pdk/` and the
encoder library's path with `./urbis_enc_cosim.so`, so that the deck holds no path of the
machine it was made on.

## Running it

```
make calibrate
```

This builds the encoder library and the Python environment if needed, then `calibrate.py`
copies the deck into a fresh `build/calibration/`, links `pdk` to `$PDK_ROOT` and the encoder
library to `build/cosim/urbis_enc_cosim.so`, and runs `ngspice -b`. The CPU time of ngspice
(user and system) is taken from the resource usage of the finished child. The run must end
without an ngspice error at 500 ns, and the six judged samples must give their expected codes,
read as the converter benches read them. Only then is the CPU time of one period (the total
divided by ten) written to `build/calibration/period_cpu_s` and printed. Any failure stops
`make calibrate` with a message and a non-zero exit.

Note that ngspice runs on without the encoder when d_cosim cannot load its library, so the
runner counts a "failed to load" line in the log as an error.
