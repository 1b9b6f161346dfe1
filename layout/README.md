# Residue amplifier layout

The residue amplifier (`resamp`) is drawn by `layout/resamp.tcl`, a Magic script that places
the kit's device generators and joins them with plain metal. `make layout` runs it in batch
and writes `build/gds/resamp.gds`. The GDS and every extraction stay in `build/` and are never
committed.

![resamp layout](../doc/plots/resamp_layout.png)

The picture shows the drawing of commit b0995d4, with the refresh units in their own array at
the bottom right. `make layout-plot` redraws it from the current script.

## Floorplan

The main capacitor array sits at the top, the transistor rows below it, and one metal3 trunk
per net runs down the left side. The refresh capacitors have an array of their own at the
bottom right, beside the refresh switches and more than 200 um below the main array, and the four
refresh nets have their own trunks between those switches and that array. Each row has its
own guard ring, a substrate tap ring around the NMOS rows and an n-well with an n-tap ring
around the PMOS rows, whose bottom side carries the row's supply rail. The auto-zero switches'
n-well is tied to VCMH instead of VDD (a third entry in the row list of `resamp.tcl`): both
their terminals sit at VCMH in auto-zero, so they have no body effect.

| row, top down | units | well |
| --- | --- | --- |
| auto-zero switches | MAZP, MAZN | n-well on VCMH |
| input pair | dummy, M1 M2 M2 M1 M1 M2 M2 M1, dummy (units of W = 8 um) | substrate |
| cascodes | dummy, M3 M4, dummy | substrate |
| loads | dummy, M8 M9 M9 M8 M8 M9 M9 M8, dummy (units of W = 10 um) | n-well |
| tail | M5, ten fingers of 4 um | substrate |
| input switches | MSP, MSN | substrate |
| clock inverters | MI2, MI4 | n-well |
| clock inverters | MI1, MI3 | substrate |
| refresh switches, N side | MR2N, MR5N | substrate |
| | MR3N, MR6N | n-well |
| | MR1N, MR4N | n-well |
| refresh switches, P side | MR1P, MR4P | n-well |
| | MR3P, MR6P | n-well |
| | MR2P, MR5P | substrate |

The loads are standard-Vt PMOS like their dummies, and the load row is common-centroid with
four units per side. The clock inverters sit next to the refresh switches that they drive.
Dummies have every terminal on the row's supply.

The main array holds the sampling, feedback and CMFB sense units of both sides (3.7 um by
3.7 um) in a 4 by 4 core with a ring of twenty dummies. Every group of two or four units is
placed about the centre of the core, and each N unit mirrors a P unit about the vertical axis,
so the sampling and sense units are common-centroid and the single feedback units of the two
sides are mirror images. The two core places left over are dummies, one at each end of the
third row. Every dummy is tied to VSS, the ring by a metal4 strap through the top plates and
the two inner ones by a metal4 strap to the ring.

| | column 1 | column 2 | column 3 | column 4 |
| --- | --- | --- | --- | --- |
| row 1 | sense P | sampling P | sampling N | sense N |
| row 2 | feedback P | sampling P | sampling N | feedback N |
| row 3 | dummy | sampling N | sampling P | dummy |
| row 4 | sense N | sampling N | sampling P | sense P |

The refresh array holds the four refresh units of each side in a 2 by 4 core with a ring of
sixteen dummies tied to VSS. Each column holds units of one side only, and the columns are
placed as P N N P, so the two sides are common-centroid.

| | column 1 | column 2 | column 3 | column 4 |
| --- | --- | --- | --- | --- |
| row 1 | refresh P | refresh N | refresh N | refresh P |
| row 2 | refresh P | refresh N | refresh N | refresh P |

## Wiring

Every diffusion and gate is brought out on metal1 to metal2 tracks, drains and sources below
the row and gates above it. In the main array each bottom plate reaches a metal2 track in the
channel to its right with a metal3 stub, and each top plate reaches a metal3 track in the
channel above it with a metal4 stub. The trunks and the tracks of a row follow one order, in
which every P net is mirrored by its N net, CTRL runs between VSS and VDD, and the clocks are
kept a track away from other nets.

The refresh nets (CRTP, CRBP, CRTN, CRBN) never enter the left-hand trunks. Their tracks run
right, to four trunks placed at least 2 um clear of every row, with 3 um between the P pair
and the N pair, and from there to the refresh array. The top plates of the refresh array join
their trunks on metal4, and its bottom plates join them on header tracks below the rows, so no
refresh wire comes near a signal net on the way. The rules below keep them away from the
outputs, the bottom plates, the amplifier inputs and CTRL inside the switch rows too, because
every femtofarad of coupling from a switching node onto a refresh plate moves the output
common mode by several millivolts.

- Each refresh switch is drawn with its refresh terminal on the right.
- A row holds at most one switch on OUTP, OUTN or CTRL, and that switch comes first. A row's
  other tracks can then leave to the left and its refresh track to the right without
  crossing the output or CTRL wiring.
- In a row with a refresh net, the other nets take the tracks next to the devices, outputs and
  CTRL first, and a VSS shield track separates them from the refresh track below.
- In a row that switches CTRL with a clock, VSS shield tracks are placed next to the devices on
  both sides, between CTRL and the clock tracks. CTRL floats in the amplify phase, and without
  the shields CTRL coupled 1.5 fF more to the falling clocks (PH1, PH1E) than to the rising
  ones, mostly through the clock track next to these rows' devices, which moved the output
  common mode by about 18 mV (doc/failures.md).
- In the refresh array the P and N header tracks are 2 um apart, and the two top-plate tracks
  of a channel change places from one channel to the next.

Ports are labelled on their trunks in metal3, and so are the inner nets that the benches probe
(XP, XN, DP, DN, CTRL, the refresh nets and the others).

## Changing a size

Device sizes are in the `size` table at the top of the script: model, total W, L, fingers
per unit and units. A device split into units is listed by unit in `rows`. Every finger must
stay in the model bin of the schematic's W, because the kit's models are binned by width
(the bins break at 3, 5 and 7 um) and a narrower finger simulates as a different transistor.
That is why the cascodes and the input switches are single devices of W = 10 um. Keep one
finger per unit below L = 0.5 um, because the kit's generator then alternates the gate
contacts between top and bottom, and the script stops on such a device. The script also stops
if a row reaches within 2 um of the refresh trunks. After a change, run:

```
make layout
signoff extract signoff/resamp.toml resamp
signoff run signoff/resamp.toml --only drc,lvs
```

The extraction takes seconds and writes `build/extracted/resamp.spice`. The benches of
`signoff/resamp.toml` simulate that netlist, with capacitance only. LVS compares the layout
with `build/lvs/resamp.spice`, the schematic netlist without its estimated wire loads, which
the Makefile writes. `signoff run signoff/resamp.toml` without `--only` also runs every
amplifier row at the five corners and the planted fault, which takes much longer.
`signoff/urbis.toml` gives `resamp` the same layout, so every bench there that lists the
amplifier, the converter benches and the model included, simulates this extraction.

## Results

`.ci/run` on a clean clone of commit 74d95e5 ran `signoff run signoff/resamp.toml`: DRC, LVS,
the extraction, the loop rows at the five corners and the planted fault, and it ended
`SIGNOFF PASS`. That drawing has the standard-Vt 4/0.15 um auto-zero switches in an n-well on
VCMH and the 32 um input pair. The capacitances further down come from its extraction.

| check | result |
| --- | --- |
| DRC, KLayout deck on one thread and Magic's full rules | no errors |
| LVS | match, 49 devices and 14 ports |
| area | 99.9 um by 319.2 um, 31,881 um2 |
| extracted wiring capacitance | 781 fF in all, 138 fF of it between VDD and VSS |

The nets that set the amplifier's behaviour carry the following extracted capacitance, each
total counting every coupling once.

| net | total (fF) | to VSS (fF) |
| --- | --- | --- |
| XP, XN | 45.9, 45.2 | 17.9, 18.4 |
| DP, DN | 21.0, 21.1 | 5.1, 4.2 |
| OUTP, OUTN | 79.3, 81.0 | 22.2, 17.3 |
| CTRL | 101.6 | 48.1 |
| CRTP, CRTN | 29.1, 29.6 | 15.6, 14.8 |
| CRBP, CRBN | 28.2, 28.7 | 11.7, 12.1 |

XP and XN couple by 6.3 fF. The schematic carries 2 fF on each inner net. VCMH's trunk, which
reaches the auto-zero row at the top, runs beside OUTN's and couples 16.0 fF to OUTN against
1.1 fF to OUTP. doc/failures.md gives what moving it did. CTRL couples to the clocks by
0.54 fF (PH1), 0.35 fF (PH1E), 0.33 fF (PH1B) and 0.61 fF (PH1EB).

The refresh nets couple to the signal nets as follows. The remaining couplings sit inside the
refresh switches themselves, between the two terminals of MR1 (output side) and of MR2 and
MR3 (CTRL side).

| net | OUTP or OUTN (fF) | XP or XN (fF) | CSP or CSN (fF) | CTRL (fF) |
| --- | --- | --- | --- | --- |
| CRTP | 0.139 to OUTP, 0 to OUTN | 0 | 0 | 0.002 |
| CRBP | 0 | 0 | 0 | 0.592 |
| CRTN | 0.140 to OUTN, 0 to OUTP | 0 | 0 | 0 |
| CRBN | 0.005 to OUTN, 0 to OUTP | 0 | 0 | 0.592 |

Between the two sides, CRTP couples to CRTN by 1.57 fF, CRBP to CRTN by 1.63 fF and CRBN to
CRTP by 0.86 fF.

The loop rows of that run take the least margin over three modes of the four amplifiers
(alike, neighbours still, alternating), read by double injection (`benches/resamp_loop.py`):

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| pm_diff (deg) | at least 55 | 94.9 | 94.4 | 95.2 | 95.5 | 96.7 |
| pm_cm (deg) | at least 55 | 93.8 | 92.6 | 94.3 | 94.2 | 95.4 |
| pm_diff_autozero (deg) | at least 55 | 73.8 | 58.2 | 74.4 | 75.4 | 81.5 |
| pm_cm_autozero (deg) | at least 55 | 83.5 | 82.2 | 83.1 | 85.2 | 85.6 |

`signoff/urbis.toml` in the same CI run judged the step, start-up, offset and common-mode rows
on the same extraction, and the converter benches on it; the README's results table gives
them.

## Planted fault

`tests/faults/resamp_unit_swap.patch` wires the first sampling unit of the second core row
to the N side, so the P side holds three sampling units and the N side five. The `[[fault]]`
entry of `signoff/resamp.toml` remakes the layout from the patched script, and LVS refuses it
because the sampling capacitance on XP and XN no longer matches the schematic.
