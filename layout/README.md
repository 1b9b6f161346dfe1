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

The figures below come from scratch runs of this layout: `signoff run signoff/resamp.toml`
for the checks, and `signoff sim signoff/urbis.toml BENCH --corner C` for the benches, which
simulate the extracted amplifier (capacitance only) with the bias block and the fine
comparators still as schematics.

| check | result |
| --- | --- |
| DRC, KLayout deck on one thread and Magic's full rules | no errors |
| LVS | match |
| area | 89.0 um by 244.2 um, 21,742 um2 |
| extracted wiring capacitance | 697 fF in all, 161 fF of it between VDD and VSS |

The nets that set the amplifier's behaviour carry the following extracted capacitance, each
total counting every coupling once.

| net | total (fF) | to VSS (fF) |
| --- | --- | --- |
| XP, XN | 58.3, 53.4 | 18.1, 19.4 |
| DP, DN | 17.8, 16.4 | 4.2, 3.5 |
| OUTP, OUTN | 75.8, 73.5 | 15.1, 14.5 |
| CTRL | 75.5 | 28.5 |
| CRBP, CRBN | 30.2, 27.5 | 4.4, 4.6 |

XP and XN couple by 4.7 fF. The schematic had carried 2 fF on each inner net.

The amplifier rows of the specification, on the extracted amplifier, are all met. The
schematic column gives the worst figure of the README, from the schematic with its former
2 fF wire loads.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | schematic, worst |
| --- | --- | --- | --- | --- | --- | --- | --- |
| settle_rise (%) | at most 1 | 0.0172 | 0.0012 | 0.0037 | 0.0128 | 0.0513 | 0.0066 (ss_hot) |
| settle_fall (%) | at most 1 | 0.0158 | 0.0084 | 0.0341 | 0.0161 | 0.0412 | 0.0104 (ss_hot) |
| pm_diff (deg) | at least 55 | 99.1 | 100.4 | 101.5 | 98.0 | 98.7 | 98.2 (ff_cold) |
| pm_cm (deg) | at least 55 | 96.9 | 94.7 | 99.3 | 98.0 | 101.2 | 84.8 (ss_cold) |
| pm_diff_autozero (deg) | at least 55 | 88.1 | 84.5 | 87.9 | 90.0 | 90.9 | 89.5 (ss_cold) |
| pm_cm_autozero (deg) | at least 55 | 112.5 | 111.5 | 117.1 | 113.8 | 117.0 | 106.0 (tt) |
| startup (cycles) | at most 100 | 12 | 12 | 20 | 10 | 0 | 14 (ss_hot) |

At the end of auto-zero the extracted amplifier's output common mode sits -7.8, -9.9, -7.6,
-8.2 and +4.8 mV from VCMH at tt, ss_cold, ss_hot, ff_cold and ff_hot. The settled CTRL
differs by at most 2.3 mV from the values that the converter benches preset on it.

## Planted fault

`tests/faults/resamp_unit_swap.patch` wires the first sampling unit of the second core row
to the N side, so the P side holds three sampling units and the N side five. The `[[fault]]`
entry of `signoff/resamp.toml` remakes the layout from the patched script, and LVS refuses it
because the sampling capacitance on XP and XN no longer matches the schematic.
