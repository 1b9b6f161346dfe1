# Design failures

Each entry is a failure met while designing, with its cause and the fix. The figures in
these notes come from the scratch simulations run while each fix was made, at tt unless a
corner is named, and are not repeated in CI; the README gives the signed-off figures.

## Residue amplifier and bias
- **No lvt PMOS at L = 0.15 um.** ngspice reported "could not find a valid modelname" because pfet_01v8_lvt has no model below L = 0.35 um. Every lvt PMOS switch now uses L = 0.35 um.
- **PMOS switch at VCMH too resistive.** A pfet_01v8 W = 2 um measured about 35 kOhm at 1.15 V and ss_cold. Switches on VCMH and on the outputs became pfet_01v8_lvt.
- **Loads near triode at the hot corners.** W = 20 um, L = 1 um loads had 0.41 to 0.45 V of saturation voltage against 0.48 to 0.62 V across them. They were widened to a total of W = 40 um.
- **CMFB reference off at ff_hot.** A plain diode replica for VBP left CTRL up to 16 mV from the value needed. An input-pair replica under the load replica brought it within 4 mV.
- **Loop bench operating point lost to leakage.** A 1 TOhm resistor meant to set CTRL in the operating point lost to switch leakage. It was replaced by a current servo behind a 1e12 s low-pass, which acts in the operating point and not in the AC analysis.
- **Floating gates in the amplify-phase operating point.** The outputs railed and the loop gain read 1.8 instead of about 70. A DC-only servo now holds each gate at its own output, as auto-zero leaves it.
- **Slow CMFB recovery.** With every load gate on CTRL (about 460 fF), the CMFB recovered from a railed output by about 2% per cycle. The loads were split 24/16 between VBP and CTRL, and the refresh capacitor became one unit.
- **Amplify-phase common mode 33 mV low.** Switch charge on CTRL and on the amplifier inputs caused it. Matched transmission-gate areas, two sense units, minimum-width refresh switches and a W = 4 um auto-zero switch brought it to 1 to 4 mV.
- **VCMH 8 mV low in the converter.** The top-plate resets draw their charge from VCMH at every PH1 rise, and a buffer with a 20 uA tail could not restore it, so the amplifiers' common mode read 10.5 mV above VCMH at the end of auto-zero. The buffer tail became 100 uA, and the error fell to about 0.1 mV.
- **Amplifier common mode 23 mV above VCMH at ff_hot in the converter.** A scratch converter run at ff_hot settled 22.5 mV above VCMH at the end of auto-zero, from three causes. The 46 top-plate resets pulled VCMH down 65 mV at PH1 rise, and 23 ns later it was still 6 mV low, because the kick through the buffer's input gate had moved its reference tap (about 0.7 MOhm) by 25 mV. VBP, with 1 pF, was still 2 to 4 mV from its settled value when the CMFB sampled it at PH1 rise. The remaining 13 mV came from the lvt PMOS on the CTRL side of the refresh gates, which left part of its channel charge on CTRL every cycle. The single amplifier of resamp_start shows it as well (13.1 mV in auto-zero at ff_hot). A 200 uA buffer, 0.8 pF on its reference and 4 pF on VBP brought the converter to +15 mV, and a minimum standard-Vt PMOS on CTRL brought it to +4.3 mV (scratch runs at ff_hot). With the replica below and the 0.8 um fine comparator tail, the common mode at the end of auto-zero settles at -7.3, +6.5, -6.6, -6.8 and +3.5 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (scratch runs of 11 periods at mid-scale).
- **Plain diode VBP replica.** With VBP from a diode-connected copy of the loads, the CTRL needed sat 10 mV below VBP at ss_cold, because the copy saw 0.39 V more source-drain voltage than the loads. A PMOS level shift from RT now lifts the copy's drain toward that of the loads, by 0.30 V at ss_cold and 0.05 V at tt, and runs in triode at ff, where no shift is needed (scratch converter runs).
- **Minimum-width NMOS in the refresh gates.** These NMOS barely conduct at VBP and CTRL and only add clock feedthrough. At 0.42 um the ff_hot common mode fell by 4 to 5 mV, but ss_cold moved to -9.4 mV before the replica was fixed, so the widths were kept at 1 um.
- **Converter start values from the single amplifier.** resamp_start, one amplifier with its neighbours held, settles CTRL 13 to 17 mV above what the converter settles to at tt and ff_hot, and from there the first judged step read -11.2 mV in a scratch converter run at tt. The converter benches now settle all four amplifiers with their comparator top plates in a short run of their own before each conversion run, and with two warm-up conversions the first judged step reads within 1 mV of the common mode that later periods settle to at tt, ss_cold and ss_hot (the saved waveforms of the CI run of commit ed50e0c).
- **Replica scaled by width.** A VBP replica of twice the width (8 um tail unit, 16 um load) moved the converter common mode by +24 mV at both ff_hot and ss_cold, because the model bins by width. Replica devices must keep the widths of the devices that they copy and scale by multiplier.
- **Extracted amplifier in the converter.** With the drawn amplifier in the whole converter, scratch runs put every amplifier's common mode 25 mV below VCMH at the end of auto-zero at tt and 9.5 mV below at ss_cold, against the 10 mV that the converter benches require, although every code was right. The extracted amplifier alone reads -11.4 mV at tt in resamp_start, against -2.9 mV for the schematic, and the fine strobe's reset kick adds to it in the converter. The switched-capacitor CMFB turns any stray charge q on CTRL into an offset of about q over one refresh unit (30 fF), so a few tenths of a femtofarad of clock coupling already give millivolts. The converter and the amplifier rows of signoff/urbis.toml therefore still use the schematic with its estimated wire loads, and the extracted rows are judged in signoff/resamp.toml. A larger refresh capacitor and a CMFB reference that settles inside the phase are the next steps (open).
- **Converter common mode at ss_hot (open).** With the fine strobe ending early in phase 1, the comparators' reset kick lands on VCMH through the held top plates and lifts it by about 30 mV at ss_hot. The buffer brings it back only to about 6 mV above its settled value by the end of auto-zero, so every amplifier's common mode reads 11.5 to 11.6 mV below VCMH there, beyond the converter benches' 10 mV bound (CI run, converter benches at ss_hot). At the other corners it reads -8.8 to +3.6 mV. A faster sinking path in the VCMH buffer, or a strobe that ends while the plates still float, is the next step.
- **Offset bench with the reference gate on the wrong phase.** The offset bench drove the gate's inverter with WIN high in the amplify phase, so the reference gate opened at the start of amplify, its channel charge pulled both bottom plates about 200 mV down, and they floated. A nominal run showed the amplifier inputs 114 mV lower in amplify than in auto-zero, and capacitor mismatch turned that step into offset (1% on one feedback unit moved the offset by 0.32 mV). WIN is now low in amplify, as in the step and start-up benches. The earlier offset figures (0.41 to 0.75 mV over the corners, and the model's 0.30 to 0.47 mV) came from that bench.
- **Residual offset 0.60 mV at tt and 0.71 mV at ff_cold.** With the corrected bench and W = 4 um auto-zero switches the offset missed its 0.5 mV (`signoff sim` runs, 20 samples). A 5 mV shift on one gate of a nominal run moved the input-referred offset by 0.27 mV for the auto-zero switch, 0.31 mV for the input pair, 0.08 mV for the VBP load and 0.04 mV for the CTRL load at ff_cold, but the switch has by far the larger mismatch. Three changes were tried. Half-width dummy switches on PH1E made it worse (0.70 and 0.96 mV on the old bench) because they turn on before the switch turns off and add their own mismatch. Loads of L = 2 um halved the pair's share but did not move the sigma on the old bench. Narrower switches did: at W = 2 um the offset read 0.43 mV at tt and 0.53 mV at ff_cold, and at W = 1 um 0.31, 0.25, 0.25, 0.38 and 0.36 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot. At tt the auto-zero loop kept 74 deg of differential margin. The narrower switch also puts less charge on the amplifier inputs at the end of auto-zero, and the drawn amplifier's amplify-phase common mode rose by 3 to 6 mV, so resamp_start on the extraction read 150 cycles at ss_cold (+13.1 mV against 10 mV) in the CI run of a09b74c, where the 4 um switch had read +9.8 mV. With the refresh MIMs of that extraction scaled to twice their area the start-up still read +10.8 mV at ss_cold (scratch runs of the CI decks). A shift of the load replica moves every corner alike. Without the larger refresh MIM, the 3 mV that ss_cold needs would leave the converter benches 0.2 mV inside their bound at ss_hot (-6.8 mV there with the 1 um switch), and with it the margin at both ends would be about 1 mV. The switch is therefore back at 4/0.35 um and the offset row stays open until the common mode's spread over the corners shrinks. Scratch copies of the schematic start-up deck that also print VBP and CTRL show where ss_cold's excess comes from: there the amplify-phase common mode reads +7.8 mV while CTRL sits only 2.6 mV below VBP, so about 10 mV comes from switch charge in the CMFB, against -3.3 to +2.3 mV at the other four corners. The refresh transmission gates on CTRL have the least overdrive at ss_cold (CTRL at 0.70 V with a 1.62 V supply, in the start-up bench). With the 1 um switch, their NMOS at 0.42 um and at 2 um instead of 1 um moved every corner up or down together (ss_cold +14.8 and +10.1 mV on the extraction, and the auto-zero common mode down to -31 mV at ff_cold with 2 um) without closing the gap between ss_cold and the other corners, so the CMFB needs a reference or a switch that holds its charge balance at ss_cold (open).
- **Residue amplifiers' sample of a moving input.** With the 9.375 MHz sine of `resamp_track`, the four drawn amplifiers with 0.6/0.35 um auto-zero switches lagged PH1E's fall by 0.60 ns at tt and 1.05 ns at ss_hot, and departed from a pure delay by up to 0.17 and 0.38 LSB where the sine turns, while the coarse comparator's sample lagged by 0.73 and 1.15 ns, so an amplifier's sample and the coarse comparator's differed by up to 0.56 LSB (ss_hot, `signoff sim` runs of commit ee4ad38). The auto-zero switch carries the four sampling units' tracking current into an output that the fine comparators load with about 0.9 pF, and the summing node moves with it. The entries below are the attempts on it. The standard-Vt 4/0.15 um switch, the 32/0.3 um input pair and the 5/0.35 um coarse reset switches are kept, and the bench then reads as follows (`signoff sim` of resamp_track on commit f23a8a6, amplifier extracted).

| corner | delay_ns | remainder_lsb | coarse_delay_ns | delay_diff_ns | coarse_gap_lsb |
| --- | --- | --- | --- | --- | --- |
| tt | 0.254 | 0.022 | 0.300 | -0.046 | 0.099 |
| ss_cold | 0.613 | 0.170 | 0.441 | 0.173 | 0.364 |
| ss_hot | 0.346 | 0.040 | 0.467 | -0.121 | 0.240 |
| ff_cold | 0.195 | 0.011 | 0.203 | -0.008 | 0.030 |
| ff_hot | 0.217 | 0.014 | 0.253 | -0.035 | 0.081 |

  ss_cold is still the weak corner (open), because the standard-Vt switch has the least overdrive there (11.3 kOhm at VCMH against 2.7 kOhm at ss_hot), and a wider switch lowers the settled common mode at ff_hot beyond its bound (below).

- **Tracking error against the switch width.** A scratch AC deck holds four schematic amplifiers in auto-zero with the fine top plates on their outputs and drives the input through 50 Ohm. It gives hx, the differential summing-node voltage per volt of differential input at 9.375 MHz, and the stored sample is expanded by about -1.6 Re(hx), the factor being the summing node's capacitance over the four sampling units. With the kept design it reads 0.58% at ss_cold, and 0.58% of the sine's 30 LSB amplitude is the 0.17 LSB remainder of `resamp_track` there. For pfet_01v8_lvt switches of L = 0.35 um, with their junction resistances scaled to the width, it reads:

| switch | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| lvt 0.6/0.35 um | 0.70% | 1.29% | 1.75% | 0.29% | 0.48% |
| lvt 1/0.35 um | 0.41% | 0.74% | 1.00% | 0.17% | 0.28% |
| lvt 2/0.35 um | 0.17% | 0.32% | 0.44% | 0.07% | 0.12% |
| lvt 4/0.35 um | 0.06% | 0.13% | 0.16% | 0.02% | 0.03% |
| standard 4/0.15 um | 0.07% | 0.69% | 0.15% | 0.03% | 0.02% |
| standard 6/0.15 um | 0.03% | 0.47% | 0.07% | 0.01% | -0.01% |
| standard 4/0.15 um, 32 um pair (kept) | 0.07% | 0.58% | 0.14% | 0.03% | 0.02% |

- **Wider low-Vt switch with a slower opening edge.** A lvt 2/0.35 um switch read an offset sigma of 0.56 mV at ff_cold (`signoff sim` of resamp_offset on a scratch copy of the schematic netlist, 20 samples). A 10 mV shift on one switch's gate in a nominal run of the offset bench moved the offset by 0.31 mV with the amplifier's own PH1EB edge (55 ps from 10 to 90%), by 0.32 mV with a 0.5 um inverter PMOS (160 ps), and by 0.68 mV with a 0.42/0.5 um one (480 ps), whose PH1EB passes half the supply 150 ps after PH1 does, so the switch still conducts when the bottom plates are released. With the 160 ps edge the mismatch run read 0.58 mV. PH1 falls 0.3 ns after PH1E, while the auto-zero loop needs about 0.6 ns, so no edge that ends before PH1 is slow enough for the loop to take the channel charge back, and about two thirds of it stays on the summing node at any edge speed, judging by the offset that a millivolt of threshold gives. Not kept.

- **Longer loads for more gain.** Loads of 80/2 um with a 144/2 um replica raised the gain at ff_cold from 3.800 to 3.835 but left the offset per millivolt of input-pair mismatch at 0.060 mV (nominal runs with a gate shift, standard 8/0.15 um switch). The pair's offset reaches the output mostly through the switch: it puts the two switches' sources at different voltages, and their channel charges differ by their gate capacitance times that offset, which gain does not reduce. With the 0.6 um switch the same shift gave 0.012 mV per mV for the pair and 0.010 for the switch. Not kept.

- **Wider input pair.** A 32/0.3 um pair raises gm from 1.40 to 1.71 mS at tt at the same 94 uA, and halves the area term of its mismatch. With the standard 6/0.15 um switch it took the ss_cold expansion from 0.47% to 0.39%, and with the 4/0.15 um switch from 0.69% to 0.58%. The gate capacitance on the summing node grows from 23 to 44 fF, so the measured gain falls from 3.80 to 3.72 at ff_cold. Fourteen tail units instead of ten took an 8/0.15 um switch from 0.35% to 0.29% at ss_cold, but would need the load replica resized for the new current density, so the tail is unchanged. The 32 um pair is kept, drawn as four 8 um units per side.

- **Standard-Vt auto-zero switch.** Its threshold mismatch coefficient is 5.86 mV um against 10.9 mV um for the low-Vt device, and it allows L = 0.15 um, so for the same on-resistance its channel-charge mismatch is two to four times smaller. At VCMH a 4/0.15 um device measures 2.2, 11.3, 2.7, 1.6 and 1.3 kOhm at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 13.5, 20.5, 20.5, 9.1 and 11.2 kOhm for the lvt 0.6/0.35 um switch (nominal operating points). The wider choices failed on the common mode. With a 6/0.15 um switch and the 32 um pair the schematic read an offset of 0.25, 0.17, 0.20, 0.32 and 0.29 mV, and the extraction 0.35, 0.22, 0.27, 0.45 and 0.40 mV, but the extraction's settled common mode reached -11.6 mV at ff_hot (3 sigma of 20 samples, `signoff sim` runs on scratch copies). With the 16 um pair it read -10.9 mV there. The switch's charge lifts the summing nodes' common mode by 28 mV in the amplify phase, against 6 mV with the 0.6 um switch, and the tail current then rises by 0.6 uA from auto-zero to amplify instead of 0.15 uA, so CTRL and the output settle lower (nominal runs at ff_hot). Scratch runs of 60 mismatch samples of the schematic offset bench at ff_hot give the size of it:

| design | common mode mean (mV) | common mode sigma (mV) | offset sigma (mV) |
| --- | --- | --- | --- |
| lvt 0.6/0.35 um switch, 16 um pair | -0.74 | 1.48 | 0.310 |
| lvt 0.6/0.35 um switch, 32 um pair | -1.24 | 1.48 | 0.311 |
| standard 4/0.15 um switch, 32 um pair | -2.03 | 1.70 | 0.289 |
| standard 6/0.15 um switch, 16 um pair | -2.38 | 1.71 | 0.341 |
| standard 6/0.15 um switch, 32 um pair | -2.71 | 1.71 | 0.339 |

  The kept 4/0.15 um switch gives an offset of 0.207, 0.137, 0.159, 0.273 and 0.244 mV on the schematic and 0.202, 0.125, 0.160, 0.262 and 0.245 mV on the extraction, with the extraction's settled common mode inside -9.50 and +7.93 mV at 3 sigma (`signoff sim` of resamp_offset on commit b0995d4). The margin of 0.5 mV at ff_hot is the least of any corner.

- **Coarse reset switches against the amplifiers' delay.** The coarse top plate lags a moving input by about its reset switch's resistance times the plate's capacitance, while the amplifiers' lag fell with the new switch, so the coarse sample came out 0.33 ns later than the residues' at ss_cold with 8/0.35 um reset switches (delay_diff_ns of 0.059, 0.333, 0.043, 0.055 and 0.047 at tt, ss_cold, ss_hot, ff_cold and ff_hot, `signoff sim` of resamp_track on commit daace4b). The low-Vt reset follows temperature less than the amplifiers' standard-Vt switch, so no width matches every corner. At 5 um the difference stays within 0.17 ns. The local PH1E inverter was scaled with the switch (2.1/1.05 um instead of 0.84/0.42 um), because with 8 um switches on the old inverter PH1EB reached half the supply only 22 ps before PH1 at tt and 9 ps after it at ss_cold, and the plates would then follow the bottom plates' release. With the scaled inverter it passes half the supply 87 to 114 ps after PH1E and 187 to 213 ps before PH1 (nominal runs of the coarse offset bench's clocks). The wider reset switches add their own charge mismatch to the comparator: the offset sigma read 3.49, 3.27, 3.45, 3.69 and 3.85 mV at 8 um (`signoff sim` runs of cmp_coarse_offset on a scratch copy of the netlist, 40 samples) and reads 3.45, 3.23, 3.41, 3.62 and 3.82 mV at 5 um, against 3.38, 3.18, 3.38, 3.56 and 3.79 mV at 2 um (CI run of commit 7542aa7), and the threshold shift at the strobe reads 0.153, 0.120, 0.104, 0.201 and 0.166 LSB with every far-jump and half-LSB decision right (`signoff sim` of cmp_coarse_offset and cmp_coarse on commit f23a8a6).

- **Auto-zero loop margin with the four amplifiers moving alternately.** The loop bench drove the four amplifiers alike and broke each loop by shorting the input pair's drains, the mildest of the ring's modes and a method that reads about 2.5 degrees high. Driven in the ring's three modes, with the loop gain read by double injection at the input pair's gates, the auto-zero differential loop read 73.3, 62.2 and 53.6 deg at ss_cold alike, with neighbours still and alternately, against 55, and 71.0 to 80.5 deg alternately at the other corners (`signoff sim` of resamp_loop on commit 9f76354, extracted). When neighbours move opposite, the top plates of the comparators between them stand still, so the outputs lose the phase lead that the plates' reset switches give when all four move together, and the pole of the summing node through the auto-zero switch lies near the 109 MHz crossover. The standard-Vt 4/0.15 um switch, its n-well at VDD, measures 10.0 kOhm at VCMH at ss_cold against 2.0 kOhm at tt. Scratch runs of the bench on the extraction with the switch alone edited, ss_cold, alternating: a 1 Ohm resistor in its place 92.5 deg, the ceiling; a standard 8/0.15 um switch with its well at VDD 56.4 deg, since the crossover rises with it; the well at VCMH, where both terminals sit in auto-zero, at 3, 3.5, 4, 5 and 6 um 56.2, 57.2, 58.2, 60.2 and 62.0 deg. With its well at VCMH the switch conducts better at every corner (4.6, 1.65 and 1.09 kOhm at ss_cold, tt and ff_hot for 4 um), so it also puts more channel charge on the summing nodes, and the settled common mode at ff_hot, the row nearest its bound, moves down: nominal runs of the offset bench at ff_hot on one extraction with the switch edited read -4.05 mV with the 4 um switch and its well at VDD, -4.39, -4.04 and -3.68 mV with its well at VCMH at 4, 3.5 and 3 um.
  Each change of the drawing renumbers the extracted devices, so the same seeds give each drawing a fresh mismatch draw, and the settled common mode's 3-sigma figure of 20 samples at ff_hot scattered from -9.64 to -12.10 mV over the five drawings below (`signoff sim`, extracted). The 4 um switch with its well at VCMH (commit 74d95e5) is kept: 58.2 deg at ss_cold, a settled common mode of -9.85 mV at ff_hot (-9.77 mV over 60 samples), a tracking remainder at ss_cold of 0.079 LSB (0.169 with the well at VDD) and a residue-resolved sine input of 0.12 LSB there (0.30). Its VCMH trunk, which now reaches the auto-zero row at the top, runs beside OUTN's and couples 16.0 fF to OUTN against 1.1 fF to OUTP; in a nominal scratch run with that coupling set to 1.05 fF the offset at ff_hot read 0.69 mV instead of 0.34 mV, so it offsets another asymmetry of the drawing rather than adding one. Drawings tried and not kept: VCMH moved to the last trunk, beside VINN (3.3 fF to OUTN), read -10.40 mV at ff_hot; a 3.5 um switch on that trunk order read -12.10 mV at ff_hot and +10.00 mV at ss_cold, and on the former order -10.73 mV at ff_hot; a 3.2 um switch on the new order read -9.64 mV at ff_hot and 56.5 deg, but its continuous sine at ss_cold lost 0.64 dB of SNDR against 0.5 (0.37 dB with the 4 um switch). The common mode at ff_hot therefore stands within the scatter of its own figure from its bound on every drawing. Against an ideal switch of the same resistance, a nominal scratch run puts 1.7 mV of the -4.4 mV at ff_hot on the switch's charge; the rest is the CMFB's own error there. signoff/pending keeps this as an open item.

## Comparators
- **Fine offset 4.9 mV.** The latch NMOS added 0.4 mV per mV of its own mismatch. Latch NMOS of 4/0.5 um and a narrower tail gave 3.7 mV.
- **Undecided SR latch.** The common-mode dip on the latch nodes set both SR inputs. Inverters with a low switching point now drive the latch.
- **Double-tail latch.** It gave 8.7 mV of offset and was dropped.
- **Fine offset 4.5 mV at ss_cold.** The weak PMOS reset left the strobe kick unsettled. The reset became pfet_01v8_lvt 2/0.35 um.
- **Slow regeneration at ss_cold.** Near-threshold decisions were still open 2 ns after STF. The latch PMOS became 8/0.15 um.
- **Coarse comparators kicking each other.** Comparators c and 8-c share taps, and a StrongARM straight on the plates moved them by about 22 mV at the strobe, so comparator 1 was wrong at +1 LSB. A static preamplifier now isolates the latch.
- **Switched preamplifier.** A preamplifier enabled by PH2 dropped its own turn-on charge on the taps and lagged. It became a static one.
- **Coarse offset 5.8 mV.** The preamplifier gain was about 1.9. More preamplifier current and larger latch devices gave 3.3 mV.
- **Tap gate too resistive.** A 3/0.15 um lvt gate measured 1.06 to 1.27 kOhm at 0.67 V at ss. The gates became W = 9 um.
- **Kick figure blind to the preamplifier.** The tap-only figure read 0.19 LSB while landings 0.5 LSB from a threshold failed. The figure now includes the preamplifier error at STC.
- **Coarse preamplifier slower than the tap kick.** At ss_hot the coarse thresholds sat up to 0.86 LSB off at the strobe and two landings 0.5 LSB from a threshold after a far sample went wrong. The plates had settled to 0.15 LSB by STC, but the preamplifier output, with its pole near 600 MHz, was still recovering from a swing of about 130 mV after the PH2 landing (scratch cmp_coarse runs at ss_hot). Three times the current through loads of 1.4/20.1 um and a 16/0.35 um pair moved the pole to about 1.1 GHz at a gain near 3, and the shift fell to 0.15 LSB at ss_hot and 0.26 LSB at tt. Loads of 0.35/4.03 um, with the same speed, gave 4.4 mV of offset sigma at tt, so they were widened.
- **Coarse bench blind to the reference gates.** On the staircase at tt, comparators 2 and 6 put 16.5 and 47.5 LSB on the wrong side. A short converter run at tt showed comparator 2's preamplifier still on the wrong side at STC (0.53 LSB at the input) and the reference gates of the comparators that had already decided kicking taps 10 and 26 about 0.4 ns later, while comparator 2 was still regenerating. The coarse bench had neither the reference gates, whose junctions also slow the taps, nor the phase generator's edges, and read 0.38 LSB at tt. With both, and with steps 0.5 LSB either side of every threshold, it read 0.58 LSB and put 16.5 LSB on the wrong side of comparator 2, as the converter did. The faster preamplifier above fixes both.
- **Coarse kick 0.44 LSB at ff_cold (open).** The coarse bench now takes its phases from the phase generator, which puts STC 0.69 ns after PH2 at ff_cold against 1.01 ns at tt (clk_phases at both corners). The taps are then less settled at the strobe, and the threshold shift reads 0.44 LSB there while every decision of the bench is still right. A faster preamplifier (24/0.35 um pair, loads of 1.4/12.1 um, output pole near 2.7 GHz at ff_cold) followed the tap transient more closely and read 0.55 LSB, with one wrong decision 0.5 LSB from threshold 2 (scratch cmp_coarse run at ff_cold), so it was not kept.
- **Undecided coarse latch in the offset search.** At ss_cold one sample's bisection landed within 60 uV of its threshold and both outputs still sat at 0.4 V 3.3 ns after STC. The search now takes such an input as the threshold.
- **Fine offset 5.4 mV at ff_hot, latch resized.** With the bench's top plates at 1.15 V the fine comparator met 4.0 mV at every corner, but VCMH is 13/19 of VDD (1.35 V at 1.98 V), and there the input pair runs at a larger overdrive and its gain over the latch falls. Latch PMOS of 8/0.3 um gave 5.47 mV and a 3 um tail with 6 um latch NMOS gave 5.93 mV at ff_hot, so neither was kept.
- **Fine offset 5.4 mV at ff_hot, tail lengthened.** The 1.5/0.15 um tail let the input pair's source fall fast, so at a VCMH of 1.35 V the pair integrated at a large overdrive. Tails of 0.3, 0.5 and 0.8 um length gave 4.73, 4.34 and 4.09 mV at ff_hot, and the 0.8 um tail gave 3.89 mV at ff_cold and 3.22 mV at ss_cold (scratch runs of the fine_offset bench, 40 samples each). For comparison, the 0.15 um tail with VCMH held at 1.25 V gave 4.46 mV at ff_hot. The tail is now 1.5/0.8 um.
- **Fine decision after PH1.** The `fine_decision` bench (0.1 LSB at the converter input, the residues moving to the other side of zero once PH1 rises) found the comparator of commit e1a5594 still deciding when PH1 rose: Q reached 90% of VDD 1.56 to 2.91 ns after STF while PH1 came 0.72 to 1.26 ns after it, so the margin read -0.90, -1.26, -1.64, -0.52 and -0.83 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot (`signoff sim` runs). At ss_hot the drains took 0.96 ns to fall half way, regeneration 1.4 ns more, and the output inverters and SR latch another 0.58 ns. The fixes below brought the margin to 0.06 to 0.31 ns (commit 9cddfef).
- **Fast fine comparator on the 30 fF units.** A 24/0.25 um pair, a 6/0.8 um tail, 4/0.25 um latch NMOS, 4 um latch PMOS and a wider SR latch decided 0.01 to 0.07 ns before PH1, but read 5.39 mV of offset sigma at ff_hot without the kick-cancel caps and 6.13 mV with them (`signoff sim` runs, 40 samples). The stronger tail runs the pair at a larger overdrive, and 2% of width on one pair device alone moved the offset by 6 mV at ff_hot (scratch sensitivity run without mismatch). Pairs of 24/0.15 and 36/0.15 um read 6.39 and 7.39 mV, because the short channel matches far worse than its area suggests.
- **Kick-cancel caps removed.** On the 30 fF units without the 1.5 um cross caps the comparator of commit e1a5594 read 4.10 mV at ff_hot against 4.80 mV with them (`signoff sim` runs, 40 samples), and a staircase at tt without them converted every step to its ideal code (scratch `signoff sim` run of adc_stair on the design of commit 98b163f). With the 7/0.8 um tail and 76 fF units of commit 7a1e231, also without them, the staircase at tt missed by one code at all fourteen steps next to a coarse threshold (7.5 LSB read 6, 8.5 LSB read 9, and so on) and adc_jump read 1 LSB (`signoff sim` runs at tt). A short scratch converter run showed the comparator nearest its threshold, 0.5 LSB away, deciding wrong while the others on its residue lines decided strongly, as in the earlier kick failure below. With the 1.5 um caps back (commit 61772f2) every code at tt was right, but the staircase at ff_cold and ff_hot still read 6 at 7.5 LSB and 57 at 56.5 LSB. Caps of 2 um (commit ee3ed87) gave every code at tt, ff_cold and ff_hot, and on the 6 um units the caps lower the offset at ff_hot as well (3.21 mV with 1.5 um, 3.14 mV with 2 um and 3.58 mV without, `signoff sim` runs, 40 samples). They cost 20 to 40 ps of decision time.
- **Wider SR latch alone.** Output inverters of 1/3.5 um and an SR latch of 2.5/1 um cut the decision at ss_hot from 2.91 to 2.45 ns, far from the 1.25 ns to PH1, and neither moved the offset.
- **Network units of 5 um without kick-cancel caps.** With a 9/0.8 um tail and 4.2/0.35 um latch NMOS the offset read 4.12 mV at ff_hot, too close to the 4.2 mV target, so the units went to 6 um (76 fF), where a 7/0.8 um tail read 3.58 mV (`signoff sim` runs, 40 samples).
- **Network units of 6 um.** They load each residue line 2.5 times as much as the 30 fF units, and the extracted amplifier's settling error at ss_hot rose from 0.028% to 0.77% against the 1% limit (`signoff sim` of signoff/resamp.toml, commit ee3ed87). With the 2 um kick-cancel caps, 5 um units (53 fF) read 3.50 mV at ff_hot and 0.27% of settling error, with 58 against 65 ps of decision margin there, so the units are 5 um (commit 9cddfef).
- **Strobe slowed by the stronger tails.** Sixteen 7/0.8 um tails put about 0.8 pF on STF, and with the old 14/6 um driver the margin to PH1 fell to -0.04 ns at ff_hot (scratch fine_decision run). The driver and its NAND were doubled, and the NAND now takes CK1 straight, two inverters sooner.
- **ENCCLK lead shrank.** With STF two stages sooner, ENCCLK led it by only 2 ps at ss_cold (`signoff sim` of clk_phases). Its predriver now takes CK1 straight too and both its inverters were widened, which gave 58 to 101 ps over the corners.
- **Fine transitions that followed the coarse code.** `make thresholds` on commit 07deade (the input stepped by 1/16 LSB over one LSB centred on each coarse threshold, drawn amplifier extracted, `reltol=1e-4`) found one falling step at 8, 16, 24 and 32 LSB at ss_cold and at 16, 24, 32 and 56 LSB at ss_hot, and none at tt, ff_cold and ff_hot. At 24 LSB and ss_cold the code read 23 up to 23.81 LSB, 24 from 23.87, 23 again at 24.00 and 24.06 once the coarse count had turned from 2 to 3, and 24 from 24.12. Scratch copies of that deck at 1/32 LSB steps, with coarse comparator 3's tap moved 4.65 mV up or down by a source in series so that the count stayed 2 or 3 over the whole sweep, put the transition of xfc6, which decides code 24 for either count, at 23.83 LSB with the count at 2 and at 24.08 LSB with it at 3. With the other fifteen fine comparators held in reset it lay between 23.97 and 24.00 for both counts, and delaying the fall of PH2 and STC by 1.5 ns changed no decision. At the rise of STF every StrongARM input pair turned on and drew a channel charge that followed its own input from its floating top plates, and so through the 53 fF units from the residue lines: 2.5 fC at 100 mV and 7.5 fC at 300 mV in a scratch run of one comparator on stiff inputs at ss_cold. The residue lines moved by 10 to 27 mV within 0.4 ns of the strobe, with signs set by the residues and so by the coarse code, and the deciding comparator's own plates by about 10 mV (0.3 LSB). The cross caps cancel the regeneration kick, not this one. A static preamplifier now sits between the plates and the latch, as in the coarse comparator, and draws at most 0.20 fC for any input up to 750 mV, the largest a plate sees (scratch kick runs at the five corners). The same scratch decks then put xfc6's transition between 23.97 and 23.98 LSB with the count held at 2 and between 24.00 and 24.01 LSB with it held at 3, so about 0.03 LSB of the dependence remains. `make thresholds` on commit 9cf6ad0 then read one code change at every threshold and corner, within 1/16 LSB of the threshold, and no falling step.
- **Preamplifier sizing.** A first cut with a 12/0.5 um pair, 16 kOhm loads and the 12/0.5 um latch pair left 0.36 to 0.38 fC of kick at ff_cold and ff_hot, because the latch pair's turn-on pulled the preamplifier outputs down by about 0.65 V and that reached the plates through the preamplifier's gate-drain capacitance. Larger cross caps (2.2 to 3 um) left 0.33 to 0.36 fC. A cascode with its gate at VDD stopped shielding once the dip took the output below its source (0.20 to 0.25 fC). A smaller latch pair alone read 0.27 to 0.33 fC with more offset, and 100 to 120 um loads without hold capacitors 0.47 to 0.53 fC. 10 um hold capacitors cut the kick to 0.10 fC but gave a 6 to 8 ns output time constant, too slow to forget the residue transient before the strobe. The 12/0.7 um pair, 21 kOhm loads, 6 um hold capacitors and a 6/0.5 um latch pair read 2.91 to 3.08 mV of offset sigma and at most 0.18 fC (schematic, `signoff sim` runs of fine_offset of commit 1ce862c, 40 samples, and scratch kick runs at the five corners). Pairs of 12/0.5, 16/0.5, 8/0.5, 10/0.8 and 12/1.0 um traded offset (2.70 to 3.25 mV at tt) against kick (0.14 to 0.24 fC) and plate load (30 to 73 fF), and 12/0.7 um was kept. A width slip on the pair (W = 1.2 um) raised the offset only to 7.6 mV, because the small pair also loads the plates less, so the planted slip is on its length.
- **Plate load modelled as 57 fF to ground.** The amplifier benches' model of the fine top plates first carried the preamplifier's differential input capacitance (57 fF at tt) from each plate to ground. Its source follows a common-mode input, so the gate shows only 19 fF in common mode, and the model overstated the common-mode load (resamp_cm at ff_hot read -9.17 to +0.87 mV at 3 sigma). Each plate now carries 19 fF to ground and each pair of plates 19 fF between them, and resamp_cm at ff_hot reads -9.51 to +0.51 mV, as with the 20 fF plates before the preamplifier (`signoff sim` of commit c63390f, amplifier extracted).

## Layout
- **Source and drain shorted by a gate contact.** The kit's generator alternates the gate contacts of a short-channel device with two fingers between top and bottom, and the bottom contact crossed the metal1 leads of both diffusions, so LVS found VINP shorted to CSP. Every unit under L = 0.5 um is now a single finger, and the script stops if a device has gate contacts below its diffusion.
- **Rows overlapping.** A row with thirteen drain and source tracks grew below the guard ring of the row under it, which shorted VBP to VDD. Each row now starts from the top of the one below and sizes its own track channel.
- **MIM spacing to other metal3.** In the first DRC run of the layout, Magic and KLayout found 125 and 29 violations of the 1.34 um spacing from a MIM to unrelated metal3 and the 1.2 um spacing from a bottom plate to other metal3. The array pitch became 9.8 um by 10.4 um, with the top-plate tracks at least 1.5 um beyond the bottom plates.
- **Extracted amplifier off its common mode.** The first extracted `resamp_start` runs at tt never brought the output common mode within 10 mV of VCMH (15 to 67 mV at the end of auto-zero, against 1.6 mV for the schematic at tt). Scratch runs of the same deck with parts of the parasitics removed found two causes. The input pair, loads and cascodes had been split into fingers of 4 to 5 um, which the kit's models put in other width bins than the schematic's W = 10 to 24 um devices (22 mV with no parasitics at all). Every finger now stays in its schematic device's bin, which gave 0.5 mV with no parasitics. The rest came from the clock trunks and tracks running side by side (10 to 12 fF between PH1E and PH1EB, PH1 and PH1B, PH1B and PH1E), which moved the edges of the local inverters that drive the CMFB switches (33 mV at tt, -11 mV with the clock couplings removed). The clocks are now one free trunk or track apart and the inverters sit next to the CMFB rows.
- **Floating dummy capacitors.** Dummy units with their plates shorted but otherwise floating made the operating point of the loop bench singular in a scratch run of the extracted amplifier at tt, so its amplify-phase margins were not printed. A metal4 strap through the dummy ring now ties it to VSS.
- **Extracted amplifier in the converter, coupling to the refresh units.** A scratch far-code run at tt with the extraction swapped into the converter put the common mode 20.2 mV below VCMH at the first judged step. Short scratch runs (two warm-up conversions and one at 12.5 LSB) with groups of the extracted capacitors removed split it. With every extracted capacitor the common mode read -20.0 mV, without any -3.7 mV, without the 40 capacitors on the refresh units' plates (CRTP, CRBP, CRTN, CRBN) -2.1 mV, and without only their couplings to signal nets (outputs, bottom plates, amplifier inputs, CTRL and clocks) -7.1 to -8.0 mV. The largest are OUTP to CRTP (5.4 fF), XP to CRBP (3.4 fF) and CSP to CRTP (3.2 fF), from the adjacent column and header tracks. On the layout with the 1 um auto-zero switch, where the same short run read -20.3 mV, moving the refresh nets to the outer header tracks and spacing them a free track from the outputs in the columns shorted CSN to OUTN and OUTP to VSS in LVS, because the wider columns ran into the next units. Half a track cut OUTP to CRTP to 1.8 fF but moved the common mode only to -17.9 mV, and broke a spacing rule, so the change was reverted. A larger refresh capacitor alone is not enough. With the two refresh MIMs of the extraction scaled to twice and three times their area, the short run read -14.9 and -12.3 mV, while the single amplifier of resamp_start on the extraction moved toward VCMH at every corner (+7.3 mV at ss_cold and -6.7 mV at ss_hot for twice the area, against +9.8 and -8.7 mV). The refresh units have to leave the capacitor array, with their wiring away from the outputs, bottom plates and amplifier inputs, for the drawn amplifier to hold the converter's common mode. Fixed with the new CMFB: four refresh units per side in an array of their own, on their own trunks with VSS shields, leave at most 0.6 fF between a refresh plate and any signal net (extraction of commit 58ced13), and the converter's common mode at the first judged step read -2.7 to +2.0 mV over the five corners (CI run of commit 7542aa7).
- **Refresh array, P and N trunks side by side.** The first drawing with the refresh units in an array of their own (commit eb949be) coupled CRTP to CRTN by 11.6 fF and CRBP to CRTN by 2.1 fF in its extraction, from the four refresh trunks at 1 um pitch and from columns that held units of both sides, so the refresh switches loaded the outputs with each other's plates. Columns of one side each (P N N P), 2 um between the header tracks and 3 um between the P and N trunk pairs brought CRTP to CRTN to 1.6 fF (commit 97a5fd3), and top-plate tracks that change places from one channel to the next brought CRBP to CRTN to 1.6 fF (commit 73578b8).
- **Clock tracks onto CTRL in the refresh switch rows.** On the drawing of commit 97a5fd3, `signoff sim signoff/resamp.toml resamp_start --corner tt` read 150 cycles, with the common mode 1.9 mV above VCMH at the end of auto-zero but 20.3 mV above it in the amplify phase. CTRL coupled to PH1 and PH1E (falling as the amplify phase starts) by 1.31 and 1.13 fF, and to PH1B and PH1EB by 0.33 and 0.61 fF, and CTRL floats in that phase. A scratch run of the same deck without the CTRL to clock couplings read +2.0 mV, so the 1.5 fF excess of falling over rising clock cost about 18 mV. Reversing the order of the gate tracks moved 0.75 fF from the falling to the rising clocks, so most of it came from the clock track next to the devices of the four rows that switch CTRL, which runs beside the CTRL track over its whole length. VSS shield tracks next to the devices on both sides of those rows cut the couplings to 0.54, 0.35, 0.33 and 0.61 fF, and the bench then read 7 cycles, +1.8 mV in auto-zero and +1.3 mV in the amplify phase (commit 73578b8, tt). The other corners and the converter were not rerun.

- **CMFB balance point spread by mismatch and corners.** With the offset bench run until the common mode settled (twenty periods, eight mismatch samples a corner, scratch copies of the deck on the design of commit e1a5594), the amplifier's settled common mode read a sigma of 8.2 to 9.5 mV and means of -3.1 to +9.6 mV, because one 8/1 um low-Vt replica set VBP and 24 of the 40 um of load sat on VBP, which multiplied the replica's mismatch by 2.5. Moving the whole load onto CTRL as standard-Vt pfet_01v8 (whose threshold mismatch coefficient is about half the low-Vt one) cut the sigma to 1.4 mV, but the mean sat at +12.6 to +15.6 mV. A run with the refresh capacitance quadrupled split that into about +5 to +7 mV of DC replica error and +4 to +5 mV of refresh-switch charge. Four refresh units instead of three changed it by only 1.4 mV. A cascoded level shift that held the replica's drain at VCMH spread the DC error over the corners by 6.8 mV, against 5.4 mV for a plain low-Vt diode shift, so the plain diode was kept. With separate mismatch switches, the bias block gave 1.9 mV of the 2.0 mV sigma and the amplifier 0.7 mV, mostly the 16/1 um current sink whose current error the pfet converts at a larger Vov. Doubling sink and replica to 160 uA brought the sigma to 1.5 to 1.6 mV. A replica of 72 um instead of the 64 um that matches the loads' current density then centres the nominal common mode at +1.0, +2.4, +0.3, +3.0 and -2.9 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot.
- **Auto-zero switch width and the offset.** Referred through the measured gain of 3.71 to 3.86 instead of 4, the 4/0.35 um auto-zero switches gave an offset sigma of 0.57 to 0.82 mV on the new CMFB (20 samples a corner, scratch runs). At 1/0.35 um it read 0.27 to 0.40 mV, and with the CMFB's balance point now centred the narrower switch no longer pushes start-up past its bound (7 and 8 cycles at ss_cold and ff_hot on the schematic). On the drawn amplifier, which measures a gain of 3.45 to 3.66, the 1 um switch read 0.30 to 0.45 mV (the 0.45 mV at ff_cold), above the 0.4 mV that leaves room for a 20-sample sigma's scatter. Runs with the switch's mismatch switched off read 0.08 mV instead of 0.43 mV at ff_cold on the schematic, so the switch is nearly all of it; at 0.6/0.35 um the extraction reads 0.23 to 0.35 mV, with the auto-zero differential margin at 64 degrees.
- **Settled-common-mode bench tripped by numerical noise.** The first version of the offset bench required the common mode of the last period to move by less than 0.3 mV from the one before. At ff_cold two of 20 mismatch samples failed it, with the common mode steady at 2.2 to 2.4 mV for six periods and then 0.43 mV higher in the last one (`signoff sim` of commit fb8df99 with the schematic amplifier). Averaging each period over its last 4 ns did not remove the jump, which is the numerical noise of `reltol=1e-4` on a 1.2 V node. The bench now takes the mean of the last four periods and requires their slope to be under 0.3 mV a period, which read 0.06 and 0.11 mV for those two samples.
- **Settled common mode at the crossed corner ss_cold_high_vdd.** With the drawn amplifier the row read +1.9 to +11.1 mV at 3 sigma there (`signoff run` of signoff/crossed/crossed.toml on commit e099797), against the 10 mV of the locked corners. Nominal schematic runs split the settled common mode into the replica's DC error (CTRL needed minus VBP at the operating point) and the rest: the DC error read -1.2, -12.1, -6.6, -3.7, -4.8, -7.1 and -10.7 mV at ss_cold_high_vdd, ff_hot_low_vdd, tt, ss_cold, ss_hot, ff_cold and ff_hot, so it follows the process, and the refresh-switch part +5.0 to +10.5 mV. A replica without the low-Vt level shift narrowed the settled spread between the two crossed extremes from 8.8 to 7.5 mV, and a current sink cascoded at the tail's voltage by an input-pair replica, with a follower from the cascode down to VBP, spread the seven corners over 7.9 mV against 8.8 mV. Neither was enough to keep both crossed extremes inside 10 mV at 3 sigma with a 1.55 mV sigma, so the bias block was left as it is, and the case is open.

## Clock generator and encoder
- **Undefined phase state at time zero.** With both clocks low at the start, the NOR pair had no defined state. The benches start with CK2 high.
- **Short non-overlap.** Feedback taken straight from the phase lines gave 0.25 ns at tt. Two long-channel inverters in each feedback path raised it to 0.58 ns.
- **Phase offsets off target.** PH1E lead, PH2 fall and STC lag were 0.09, 0.20 and 1.24 ns at tt. The PH1 and PH2 delay chains became six inverters and the STC delay was trimmed to L = 0.4 um.
- **ENCCLK behind STF.** It came 14 ps after STF, so the encoder could miss the fine result. Its two output inverters were enlarged.
- **Fine strobe ended at the sampling edge.** STF followed CK1 and fell 30 ps before PH1E, so every fine comparator went back to reset just as its top plates were released. The rising DP, DN and tail nodes kicked the floating plates up by about 0.6 V through the input pair, the plates pushed every residue output up by 0.48 V in common mode, and the comparators then decided with their inputs 0.25 V above VCMH. On the staircase at tt this gave one-LSB misses at 7.5, 16.5, 47.5 and 56.5 LSB (scratch converter runs at tt, with T1 to T7, Q0 to Q15, the residues and the top plates saved). STF is now a pulse that ends 3.7 to 7.7 ns after it starts (an RC of res_high_po and a MIM unit into a NAND), while PH1E still holds the plates, and the plates sit within 20 mV of VCMH at the decision. The misses at 7.5 and 56.5 LSB went away with it.
- **Fine comparators kicking each other.** With the strobe fixed, the staircase at tt still missed by one LSB at 16.5 and 47.5 LSB, where the coarse comparator had decided on the wrong side and thirteen fine comparators decided strongly one way. Their input pairs' gate-drain charge moved the two residue lines shared with the deciding comparator by about 0.5 LSB during the strobe, and its +20 mV input became -7 mV (scratch converter runs at tt). Cross-coupled kick-cancel capacitors from each drain to the opposite gate fixed both steps. MOS dummies of 6 um and MIM units of 2 um raised the offset at ff_hot to more than 7 mV, because they feed the latch imbalance back to the gates, so 1.5 um MIM units were kept (fine_offset 4.11 mV at ff_cold and 5.65 mV at ff_hot, against 4.46 and 5.38 without).
- **Co-simulation library misnamed.** vlnggen names the library after a `.v` source and exits 0 on a failed build. The make rule builds in its own folder, checks for the library and renames it.

## Converter benches
- **Converter start far from settled.** Setting only the CMFB control node by `.ic` left the output common mode 235 mV low, because the amplifier's common-mode gain turns a millivolt on CTRL into tens of millivolts at the output. The converter benches now also start the outputs and inputs at VCMH, with the clocks in the amplify phase.
- **CI over its time budget.** The first CI run with every block in place took 44 minutes of wall time and 285 CPU minutes. The amplifier step bench ran with a 20 ps step limit and took about 7 minutes a run, twice over, and the coarse bench about 8.7 minutes a corner. A 0.1 ns limit in the step bench changed its figures by less than 2% (0.00787 against 0.00776% at tt) in 90 s, and a 0.2 ns limit in the coarse bench moved the threshold shift from 0.263 to 0.261 LSB at tt in 320 s. The converter benches dropped a warm-up conversion and one of the two threshold pairs per coarse threshold, and the two configurations now run at once.
- **Slow whole-converter runs.** A 200 ps step limit gave about 20 minutes for the staircase with ideal stand-ins. The KLU solver and a 1 ns limit cut the device-load time by a third.
- **Continuous input expanded about mid-scale.** The first continuous-sine runs (`adc_sine`, 9.375 MHz at -0.5 dBFS, 32 samples, drawn amplifier extracted, `signoff sim` of commit b52ae9e) read the input resolved by the residue lines 0.28, 0.51, 0.60, 0.14 and 0.22 LSB from the input at tt, ss_cold, ss_hot, ff_cold and ff_hot, every error pointing away from mid-scale, and at ss_cold and ss_hot some codes' centres lay 1.15 and 1.16 LSB from the input. The held staircase cannot show it, because the circuit has most of a phase to settle after each step. An AC run of four amplifiers in auto-zero (schematic, scratch deck) gives the cause. At 9.375 MHz the differential summing node moves by -0.0109 + 0.0116j volts per volt of input at ss_hot (-0.0044 + 0.0063j at tt), because the tracking current of the four sampling units flows through the 0.6 um auto-zero switch into outputs loaded by the fine comparators' units. Referred through the summing node's charge, the real part expands the sample by about 1.8 % at ss_hot, which is the 0.6 LSB at the sine's peaks. At 2 and 4 um the same runs give -0.0034 and -0.0017 for the real part at ss_hot. The coarse comparators sample about 0.4 ns earlier than the residue path (their top plates are reset through a 2/0.35 um switch), so at the zero crossings the residue-resolved input lay 0.81 to 1.10 LSB outside its coarse segment at tt and the ss corners. With the standard-Vt 4/0.15 um auto-zero switches, the 32/0.3 um input pair and the 5/0.35 um coarse reset switches (the attempts are under Amplifier tracking bench and Residue amplifier and bias), the CI run of commit 9223606 read the residue-resolved input 0.08 to 0.11 LSB from the input except 0.27 LSB at ss_cold, no correction used at any corner, and every code's centre within 0.77 LSB of the input. ss_cold and its SNDR loss of 1.05 dB stayed open, the SNDR loss until the fine comparators' preamplifiers and the residue-resolved input until the auto-zero switches' well moved to VCMH (both entries below and above).

## Bench scripting
- **ngspice control traps.** A `>` inside `let` is taken as a redirect, `$c.bp` is read as a variable name, vectors defined in a transient plot vanish after `destroy all`, and `min()` and `max()` take one argument. The benches use `gt` and `lt`, `{$c}`, vectors defined before the first analysis, and loops over `vecmax`.
- **Converter common mode at ss_hot, second attempt.** In 10-period converter runs (two warm-up conversions at mid-scale, then 12.5, 60.5, 20.5 and 44.5 LSB), the amplifiers' common mode at the end of auto-zero of the first judged period read -8.8, +3.9, -11.6, -6.9 and -1.1 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot. VCMH itself was 5.7 mV above its amplify-phase value at that instant at ss_hot, but the amplifiers sat 12 mV below VCMH in the amplify phase too, so the CMFB's own offset was the larger part. A four times larger MIM on the buffer reference (3.2 pF) left VCMH's overshoot unchanged. The offset is the difference between the CTRL that the amplifier needs and VBP from the load replica, and the replica's width sets it steeply, because VBP also biases the fixed loads: at W = 7.6 um instead of 8 um every corner moved up by 17 to 25 mV. At W = 7.93 um the same runs read -5.3, +6.7, -7.9, -3.7 and +3.1 mV, inside the converter benches' 10 mV at every corner, but the single amplifier of resamp_start, with its neighbours held at VCMH, then settled 10.4 mV (schematic) and 13.1 mV (extracted) above VCMH in the amplify phase at ss_cold, so start-up read 300 cycles there (CI run of commit fb2adcb). The single amplifier and the converter differ by up to 8 mV at one corner, and the common mode spreads over 15 mV between ss_cold and ss_hot, so a shift cannot serve both; the replica is back at 8 um. The spread over temperature has to shrink, which needs a replica whose drain sits where the loads' drains sit at every corner. The steep slope also means that the mismatch of the replica against the loads moves the common mode by several millivolts; the converter runs have no mismatch.
- **Comparator noise from a balanced operating point.** With the strobe fully high, the operating point of the StrongARM has its integrating nodes pulled low and the input pair in triode, so `.noise` gave a gain of 0.27 from the residues and a band that ran off the end of the sweep. The model's estimate holds the strobe part way up and takes the level with the highest gain (0.50 of VDD at tt, 0.91 mV over 71 to 398 MHz).
- **Coarse comparator bench at `reltol=1e-3`.** At ff_cold the threshold shift read 0.351 LSB against 0.441 at `1e-4` (`signoff sim` runs of a scratch copy), so the bench stays at the kit-wide `1e-4`. A 0.5 ns step limit in place of 0.2 ns read 0.444 LSB and saved only 13% of the CPU time (433 against 499 s), so the step limit stays too.
- **Extracted amplifier gain.** The model's step runs read a gain of 3.21 on the extraction at tt against 3.68 on the schematic (3.05 to 3.29 over the corners on the extraction). The codes do not depend on it, but the fine comparators' offset counts about 15% more at the input.
- **Coarse strobe too early at ff_cold.** With the STC delay chain at L = 0.4 um, STC rose 0.69 ns after PH2 at ff_cold and the coarse thresholds were still 0.44 LSB off at the strobe. At L = 0.5 um STC follows PH2 by 0.90, 1.34 and 1.98 ns at ff_cold, tt and ss_hot (`signoff sim` of clk_phases), and the threshold shift at ff_cold read 0.160 LSB in a `signoff sim` run of cmp_coarse, with no far-jump or half-LSB error.
- **Coarse strobe too early at ff with high resistors and capacitors.** With the delay chain at L = 0.5 um the crossed corner ff_rc_high (ff, -40 C, 1.98 V, res and cap high) read a threshold shift of 0.46 LSB, because the slower ladder had not recovered from the coarse capacitors' landing when STC rose. At L = 0.6 um STC follows PH2 by 1.15 ns at ff_cold and 2.54 ns at ss_hot, and the shift read 0.19 LSB at ff_rc_high and 0.20 LSB at ff_cold (`signoff sim` runs). At ff_cold the shift on the plates grew from 0.16 to 0.20 LSB while the part through the preamplifier fell from 0.14 to 0.03 LSB. The plates are watched for 0.2 ns after STC, so the larger part is most likely the latch's own kick, which was not separated.
- **Converter common mode at ss_hot, third attempt.** Two scratch converter runs at ss_hot split the 11.8 mV. With the fine comparators never strobed the common mode at the first judged step read -3.7 mV, and with the fine strobe running but VCMH from an ideal source it read -5.4 mV, so about 6 mV came from the wobble that the strobe's reset kick puts on VCMH. With the VCMH reservoir at 14 pF and 29 pF instead of 7 pF it read -9.1 and -6.2 mV. At 29 pF the five corners read -5.6, +6.8, -6.2, -5.3 and +3.2 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, the VCMH buffer's phase margin rose to 91 and 90 degrees at ss_hot and ff_hot, and the single amplifier of resamp_start at ss_cold did not move (12 cycles, 7.6 mV in the amplify phase). The reservoir is now 29 pF of MIM, about 14,400 um2.
- **CI over its budget.** With the model, agreement and flow benches added, a clean-clone CI run took 287.1 CPU minutes and 44.8 minutes of wall time (commit fb2adcb), with the two sign-off configurations running at once and each converter period costing about 14 s of CPU instead of about 10. Running the configurations one after the other, the converter decks at `reltol=3e-3`, a 0.5 ns step in the amplifier step bench, eight bisection steps for the comparator offsets and fewer model seeds for the coarse and amplifier offsets brought it to 218.9 and then 198.6 CPU minutes and 33.2 and 30.8 minutes (commits 87aa579 and 961fe49). It is still listed as open.

## Amplifier tracking bench
- **Charge referred through the unit count.** With four sampling units, one feedback unit and a summing-node capacitance fitted from the held run alone, the tracking bench read a delay of 0.95 to 1.08 ns at tt against 0.60 ns from the amplify-phase outputs. The extraction puts the feedback at 0.27 of the sampling capacitance instead of 0.25, and in the held run the summing node moves in step with the output, so the fit could not tell the node's capacitance from the feedback. Both ratios are now fitted from both runs, where the tracking error moves the summing node on its own, and the two readings agree within 0.012 LSB at tt.
- **Still reference without its bottom plate.** Referring the charge to the still sample's summing node and output alone left every error 0.063 LSB high at tt, because PH1 has started to fall when PH1EB reaches the reading level and has moved the bottom plates by about 1 mV. The still sample's bottom plates now enter the reference as well.
- **Coarse plates read at one time point.** At a 0.5 ns step the floating coarse top plates ring by about 2 mV from step to step, and one reading before STC put the coarse remainder at 0.114 LSB against 0.071 LSB at 0.1 ns (tt). The plates are now averaged over the 0.5 ns before STC, and the two steps agree within 0.002 LSB.
- **One coarse comparator on the input.** With only the comparator that is read, the input's 50 Ohm carried six sampling capacitors fewer than in the converter, and both delays read 46 ps less at tt. All seven are on the bench.

## Run time
The levers below were tried on the converter benches of commit e1a5594 and not kept. Unless
an entry names `signoff sim` runs, they were run as scratch copies of the far-code deck that
`signoff sim` wrote at tt (26 periods), with ngspice started on its own and without the
start-up file that `signoff` writes. That deck unchanged took 5950 time points, 1696 rejected
ones and 31419 Newton iterations, with the same codes as the bench. The machine was shared with
other runs, so the CPU seconds of one deck scatter by about 20 % and the counts decide.
- **Converter decks at `reltol=3e-3`.** The continuous-sine deck of commit b52ae9e (`signoff sim` of `adc_sine`, whose decks were then rerun by hand with only the tolerance changed, from the same start values) was run at `3e-3`, `1e-3` and `1e-4` at ss_cold, ff_cold and ff_hot. Every code was the same in all three. Against `1e-4`, the residue lines at the fine strobe moved by up to 0.010, 0.029 and 0.026 LSB at the input at `3e-3`, and by up to 0.005, 0.010 and 0.006 LSB at `1e-3`, at ss_cold, ff_cold and ff_hot, taken through each run's own gain (3.45 to 3.67). The 0.02 LSB that a near-threshold decision can afford rules out `3e-3`, so the converter decks run at `1e-3`. The conversion runs took 457, 530 and 409 s of CPU at `3e-3`, 573, 596 and 496 s at `1e-3`, and 1213, 1201 and 1044 s at `1e-4`, on a shared machine. `set xtrtol=7` with `1e-3` at ff_cold (507 s) kept the codes but put one residue line 0.88 V away at a fine strobe, so it was not kept.
- **Truncation tolerance ignored.** `trtol` of 1 and 20 gave exactly the same run as the deck without it, as did `itl4=40` and the code-model input steps `convstep` and `convabsstep` of 10. ngspice sets `trtol` to 1 for the whole circuit whenever it holds an XSPICE device, and only `set xtrtol` overrides that, so the encoder's bridges put the converter decks at `trtol=1`. The same deck without the encoder and its bridges took 2882 time points.
- **`xtrtol` of 2, 3 and 7.** With `set xtrtol=2` and the 2 ns step limit the staircase at tt kept its 64 codes in 32 % fewer time points (10515 against 15504) and 209 s of CPU against 309 s, and the far-code runs at tt, ss_hot, ss_cold and ff_cold kept theirs. At ss_cold, though, two residues in each of the periods of 7.5 and 56.5 LSB differed by 0.9 V from the bench, because a coarse decision 0.5 LSB from T1 went the other way, while a reference run at `reltol=1e-3` matched the bench within 0.05 mV. The staircase at ss_cold then read 8, 19 and 49 at 10.5, 20.5 and 50.5 LSB, with one falling step, and at ss_hot a largest error of 1 LSB (`signoff sim` runs of commit 8b03f02, since reverted). At 3 (3907 time points at tt) residues in several periods differed by 0.9 V for the same reason, and at 7 (2946 time points, without the start-up file of `signoff`) 13 of the 22 far-code samples at tt were wrong, the first 60.5 LSB reading 49. The decks stay at 1.
- **Gear integration.** `method=gear` took 8569 time points and 187 s of CPU against 151 s, with the same codes.
- **Looser absolute tolerances.** `abstol=1e-10 vntol=1e-5` saved 3 % of the iterations (30580) with the same codes, while the residues at the end of amplify moved by up to 0.10 mV, so they were not kept.
- **`reltol=1e-2`.** It cut the iterations by 29 % (22378) but converted the 12.5 LSB sample after 60.5 LSB to code 10 instead of 12.
- **Encoder bridge delays.** Delays of 100 ps instead of 1 ps on the bridges into the encoder took 31437 iterations against 31419, with the same codes.
- **Settling run at a 2 ns step limit.** It took 25 % fewer time points than at 1 ns (3006 against 4023 at tt) and moved the start values by up to 0.7 mV. With the conversion run at 2 ns as well, the codes stayed those of the bench at every corner, but the common mode at the first judged step of the far-code run at ss_cold read +6.25 mV against +6.95 mV, while with the settling run back at 1 ns it read +6.96 mV (`signoff sim` runs of commit f6e8435 and a scratch copy). The few seconds it saves a run do not pay for that, so the settling run keeps 1 ns.
- **Conversion run at a 2 ns step limit.** The staircase at tt took 7 % fewer time points than at 1 ns (14456 against 15504), the far-code deck 4 % fewer iterations (30180 against 31419), and every staircase code at the five corners stayed as in the bench, with the residues at tt within 0.04 mV (`signoff sim` runs of commit 14fc28e). Run side by side with the bench at 1 ns, though, the far-code run at tt took 98 s of CPU against 89 s, so the larger steps saved nothing measurable and the limit is back at 1 ns.
