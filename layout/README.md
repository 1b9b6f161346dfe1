# Residue amplifier layout

The residue amplifier (`resamp`) is drawn by `layout/resamp.tcl`, a Magic script that places
the kit's device generators and joins them with plain metal. `make layout` runs it in batch
and writes `build/gds/resamp.gds`. The GDS and every extraction stay in `build/` and are never
committed.

![resamp layout](../doc/plots/resamp_layout.png)

## Floorplan

The capacitor array sits at the top, the transistor rows below it, and one metal3 trunk per
net runs down the left side. Each row has its own guard ring, a substrate tap ring around the
NMOS rows and an n-well with an n-tap ring around the PMOS rows, whose bottom side carries the
row's supply rail.

| row, top down | units | well |
| --- | --- | --- |
| PMOS switches | MAZP, MAZN, MR1, MR3, MR4 and MR6 of both sides | n-well |
| NMOS CMFB switches | MR2P, MR5P, MR5N, MR2N | substrate |
| input pair | dummy, M1 M2 M2 M1, dummy (units of W = 8 um) | substrate |
| cascodes | dummy, M3 M4, dummy | substrate |
| loads | dummy, M6 M7 M7 M6 M8 M9 M9 M8, dummy (units of 12 and 8 um) | n-well |
| tail | M5, ten fingers of 4 um | substrate |
| input switches | MI1, MI3, MSP, MSN | substrate |
| clock inverters | MI2, MI4 | n-well |

The CMFB switches and the input pair sit next to the array to keep the summing nodes and the
refresh nets short, and the clock inverters sit at the bottom, far from CTRL. Dummies have
every terminal on the row's supply.

The array holds the sixteen MIM units of both sides (3.7 um by 3.7 um) in a 4 by 4 core with a
ring of twenty dummies. Every group of two or four units is placed about the centre of the
core, and each N unit mirrors a P unit about the vertical axis, so the sampling and sense
units are common-centroid and the single feedback and refresh units of the two sides are
mirror images. The dummies are tied to VSS.

| | column 1 | column 2 | column 3 | column 4 |
| --- | --- | --- | --- | --- |
| row 1 | sense P | sampling P | sampling N | sense N |
| row 2 | feedback P | sampling P | sampling N | feedback N |
| row 3 | refresh N | sampling N | sampling P | refresh P |
| row 4 | sense N | sampling N | sampling P | sense P |

## Wiring

Every diffusion and gate is brought out on metal1 to metal2 tracks, drains and sources below
the row and gates above it, and every track runs left to its net's trunk. In the array each
bottom plate reaches a metal2 track in the channel to its right with a metal3 stub, and each
top plate reaches a metal3 track in the channel above it with a metal4 stub. The trunks and
the tracks of a row follow one order, in which every P net is mirrored by its N net, CTRL
runs between VSS and VDD, the clocks are kept a track away from other nets, and the refresh
nets are kept away from CTRL.

Ports are labelled on their trunks in metal3, and so are the inner nets that the benches probe
(XP, XN, DP, DN, CTRL and the others).

## Changing a size

Device sizes are in the `size` table at the top of the script: model, total W, L, fingers
per unit and units. A device split into units is listed by unit in `rows`. Every finger must
stay in the model bin of the schematic's W, because the kit's models are binned by width
(the bins break at 3, 5 and 7 um) and a narrower finger simulates as a different transistor.
That is why the cascodes and the input switches are single devices of W = 10 um. Keep one
finger per unit below L = 0.5 um, because the kit's generator then alternates the gate
contacts between top and bottom, and the script stops on such a device. After a change, run:

```
make layout
signoff extract signoff/resamp.toml resamp
signoff run signoff/resamp.toml
```

The first check takes seconds and writes `build/extracted/resamp.spice`. The benches of
`signoff/resamp.toml` simulate that netlist, with capacitance only. LVS compares the layout
with `build/lvs/resamp.spice`, the schematic netlist without its estimated wire loads, which
the Makefile writes. `signoff/urbis.toml` still simulates the schematic amplifier, because in
the whole converter the extracted amplifier's common mode sits beyond the converter benches'
10 mV bound (doc/failures.md).

## Results

The checks and figures below come from the CI run of commit 3487310, which ran
`signoff run signoff/resamp.toml` whole: DRC, LVS, extraction, every amplifier row at the five
corners on the extracted amplifier (capacitance only, with the bias block and the fine
comparators still as schematics), and the planted fault. It ended `SIGNOFF PASS`.

| check | result |
| --- | --- |
| DRC, KLayout deck on one thread and Magic's full rules | no errors |
| LVS | match |
| area | 89.0 um by 244.2 um, 21,742 um2 |
| extracted wiring capacitance | 695 fF in all, 160 fF of it between VDD and VSS |

The nets that set the amplifier's behaviour carry the following extracted capacitance, each
total counting every coupling once, read from `build/extracted/resamp.spice` that
`signoff extract` wrote for the same commit.

| net | total (fF) | to VSS (fF) |
| --- | --- | --- |
| XP, XN | 58.3, 53.4 | 18.1, 19.4 |
| DP, DN | 17.8, 16.4 | 4.2, 3.5 |
| OUTP, OUTN | 75.8, 73.4 | 15.1, 14.5 |
| CTRL | 75.6 | 28.5 |
| CRBP, CRBN | 30.2, 27.5 | 4.4, 4.6 |

XP and XN couple by 4.7 fF. The schematic carries 2 fF on each inner net.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| settle_rise (%) | at most 1 | 0.0035 | 0.0041 | 0.0285 | 0.0041 | 0.0252 |
| settle_fall (%) | at most 1 | 0.0045 | 0.0001 | 0.0233 | 0.0007 | 0.0094 |
| pm_diff (deg) | at least 55 | 98.9 | 100.0 | 101.2 | 97.8 | 98.5 |
| pm_cm (deg) | at least 55 | 95.1 | 93.2 | 97.6 | 95.9 | 99.0 |
| pm_diff_autozero (deg) | at least 55 | 87.5 | 83.2 | 87.1 | 89.7 | 90.8 |
| pm_cm_autozero (deg) | at least 55 | 111.7 | 112.2 | 117.0 | 112.2 | 115.5 |
| startup (cycles) | at most 100 | 14 | 11 | 20 | 13 | 11 |

The schematic figures of the same rows are in the README. The amplifier alone settles its
common mode within the start-up row at every corner, but in the whole converter the extracted
amplifier sits 25 mV below VCMH at the end of auto-zero at tt (scratch runs), so the converter
benches still simulate the schematic amplifier.

## Planted fault

`tests/faults/resamp_unit_swap.patch` wires the first sampling unit of the second core row
to the N side, so the P side holds three sampling units and the N side five. The `[[fault]]`
entry of `signoff/resamp.toml` remakes the layout from the patched script, and LVS refuses it
because the sampling capacitance on XP and XN no longer matches the schematic.
