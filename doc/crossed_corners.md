# Crossed corners

The locked corners pair slow transistors with a low supply and fast transistors with a high
supply, with resistors and capacitors following the transistors. The crossed corners run each
block's shortest bench where the specification's ranges allow the other pairings: slow
transistors at a high supply, fast transistors at a low supply, resistors and capacitors
against the transistors, and the skewed processes for the comparators. They are outside CI and
do not replace any locked corner.

## Running them

The corners, benches and rows are in `signoff/crossed/crossed.toml`, which the CI wildcard
`signoff/*.toml` does not pick up. You run them all with:

```
make crossed
```

This calls `signoff run signoff/crossed/crossed.toml -j 2`, which takes about 22 minutes on
two cores. To run one bench at a few of the corners while you work, use for example
`signoff sim signoff/crossed/crossed.toml cmp_coarse --corner sf_hot -j 1`.
The rows carry the same limits as the locked rows of the same name, and the two offset rows
use 40 mismatch samples, as at the locked corners.

## Corners

| corner | process | VDD (V) | temperature (C) | resistors and capacitors | benches |
| --- | --- | --- | --- | --- | --- |
| ss_cold_high_vdd | ss | 1.98 | -40 | high | all |
| ff_hot_low_vdd | ff | 1.62 | 125 | low | all |
| ss_rc_low | ss | 1.62 | 125 | low | all |
| ff_rc_high | ff | 1.98 | -40 | high | all |
| sf_cold, sf_hot | sf | 1.8 | -40, 125 | typical | comparators |
| fs_cold, fs_hot | fs | 1.8 | -40, 125 | typical | comparators |

## Results

Every figure is from one run of `signoff run signoff/crossed/crossed.toml -j 8` on commit
e099797, whose simulations took 387 s of wall time. The residue amplifier is the drawn one,
extracted with capacitance only, as in `signoff/urbis.toml`; every other cell is its
schematic. The run ended `SIGNOFF FAIL` on one case, the amplifier's settled common mode at
ss_cold_high_vdd. A rerun on commit 891e206, with that case keyed in `signoff/pending`, gave the
same figures and ended `SIGNOFF OPEN` (5.8 minutes of wall time, 44.5 CPU minutes). The settled common mode and offset of the amplifier (`resamp_offset`, 20
mismatch samples) and the far-code converter bench (`adc_jump`) were added to the crossed
corners with the new CMFB. The fine decision row was not added here and has not been run at
the crossed corners. The table is printed by `tools/crossed_table.py` from the run's
`build/signoff/crossed/spec` folder.

In the corner table that closes this section, the `resamp_loop` rows come from the former
loop bench, which drove the four amplifiers alike and broke each loop by shorting the input
pair's drains. The bench now reads each loop by double injection with the four amplifiers
alike, with neighbours still and alternately, and each row takes the least of the three modes. `signoff sim` of that bench on
the drawing of commit 74d95e5, whose auto-zero switches have their n-well at VCMH, gave at the
four corners that run the amplifier:

| corner | pm_diff (deg) | pm_cm (deg) | pm_diff_autozero (deg) | pm_cm_autozero (deg) |
| --- | --- | --- | --- | --- |
| ss_cold_high_vdd | 94.3 | 91.7 | 72.1 | 82.0 |
| ff_hot_low_vdd | 97.6 | 97.3 | 77.1 | 86.0 |
| ss_rc_low | 95.3 | 97.2 | 72.1 | 83.5 |
| ff_rc_high | 95.6 | 92.0 | 77.8 | 84.6 |

Every one is met. The other benches were not rerun on that drawing.

| corner | bench | figures | result |
| --- | --- | --- | --- |
| ss_cold_high_vdd | sw_gates | switch_ron 121 Ohm | met |
| ss_cold_high_vdd | clk_phases | clk_nonoverlap_min 0.536 ns, clk_nonoverlap_max 0.543 ns | met |
| ss_cold_high_vdd | resamp_step | settle_rise 0.0411 %, settle_fall 0.0405 % | met |
| ss_cold_high_vdd | resamp_loop | pm_diff 97.8 deg, pm_cm 86.5 deg, pm_diff_autozero 72.2 deg, pm_cm_autozero 89.5 deg | met |
| ss_cold_high_vdd | resamp_start | startup 7 cycles | met |
| ss_cold_high_vdd | resamp_offset | resamp_cm 1.88 to 11.1 mV (mean and 3 sigma), resamp_offset 0.248 mV sigma | missed (resamp_cm) |
| ss_cold_high_vdd | vcmh_loop | vcmh_pm 91 deg | met |
| ss_cold_high_vdd | adc_jump | jump_error 0 LSB, common mode at the first judged step +7.2 to +7.2 mV | met |
| ss_cold_high_vdd | fine_offset | fine_offset 3.06 mV sigma | met |
| ss_cold_high_vdd | cmp_coarse_offset | coarse_offset 3.16 mV sigma | met |
| ss_cold_high_vdd | cmp_coarse | coarse_kick 0.167 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.302 ns | met |
| ff_hot_low_vdd | sw_gates | switch_ron 290 Ohm | met |
| ff_hot_low_vdd | clk_phases | clk_nonoverlap_min 0.623 ns, clk_nonoverlap_max 0.627 ns | met |
| ff_hot_low_vdd | resamp_step | settle_rise 0.0553 %, settle_fall 0.0579 % | met |
| ff_hot_low_vdd | resamp_loop | pm_diff 97.6 deg, pm_cm 90.6 deg, pm_diff_autozero 71.5 deg, pm_cm_autozero 92.7 deg | met |
| ff_hot_low_vdd | resamp_start | startup 7 cycles | met |
| ff_hot_low_vdd | resamp_offset | resamp_cm -8.19 to 1.24 mV (mean and 3 sigma), resamp_offset 0.335 mV sigma | met |
| ff_hot_low_vdd | vcmh_loop | vcmh_pm 91 deg | met |
| ff_hot_low_vdd | adc_jump | jump_error 0 LSB, common mode at the first judged step -5.7 to -5.7 mV | met |
| ff_hot_low_vdd | fine_offset | fine_offset 3.3 mV sigma | met |
| ff_hot_low_vdd | cmp_coarse_offset | coarse_offset 3.9 mV sigma | met |
| ff_hot_low_vdd | cmp_coarse | coarse_kick 0.114 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.428 ns | met |
| ss_rc_low | sw_gates | switch_ron 423 Ohm | met |
| ss_rc_low | clk_phases | clk_nonoverlap_min 0.811 ns, clk_nonoverlap_max 0.82 ns | met |
| ss_rc_low | resamp_step | settle_rise 0.144 %, settle_fall 0.145 % | met |
| ss_rc_low | resamp_loop | pm_diff 96.8 deg, pm_cm 90.9 deg, pm_diff_autozero 70.3 deg, pm_cm_autozero 92.2 deg | met |
| ss_rc_low | resamp_start | startup 7 cycles | met |
| ss_rc_low | resamp_offset | resamp_cm -2.66 to 6.64 mV (mean and 3 sigma), resamp_offset 0.324 mV sigma | met |
| ss_rc_low | vcmh_loop | vcmh_pm 91.3 deg | met |
| ss_rc_low | adc_jump | jump_error 0 LSB, common mode at the first judged step +1.4 to +1.7 mV | met |
| ss_rc_low | fine_offset | fine_offset 3.24 mV sigma | met |
| ss_rc_low | cmp_coarse_offset | coarse_offset 3.86 mV sigma | met |
| ss_rc_low | cmp_coarse | coarse_kick 0.0807 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.566 ns | met |
| ff_rc_high | sw_gates | switch_ron 98.5 Ohm | met |
| ff_rc_high | clk_phases | clk_nonoverlap_min 0.422 ns, clk_nonoverlap_max 0.423 ns | met |
| ff_rc_high | resamp_step | settle_rise 0.0267 %, settle_fall 0.0267 % | met |
| ff_rc_high | resamp_loop | pm_diff 98.3 deg, pm_cm 86.5 deg, pm_diff_autozero 73.5 deg, pm_cm_autozero 90.2 deg | met |
| ff_rc_high | resamp_start | startup 8 cycles | met |
| ff_rc_high | resamp_offset | resamp_cm -2.2 to 7 mV (mean and 3 sigma), resamp_offset 0.253 mV sigma | met |
| ff_rc_high | vcmh_loop | vcmh_pm 90.6 deg | met |
| ff_rc_high | adc_jump | jump_error 0 LSB, common mode at the first judged step +0.6 to +0.7 mV | met |
| ff_rc_high | fine_offset | fine_offset 3.05 mV sigma | met |
| ff_rc_high | cmp_coarse_offset | coarse_offset 3.19 mV sigma | met |
| ff_rc_high | cmp_coarse | coarse_kick 0.19 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.235 ns | met |
| sf_cold | fine_offset | fine_offset 3.1 mV sigma | met |
| sf_cold | cmp_coarse_offset | coarse_offset 3.34 mV sigma | met |
| sf_cold | cmp_coarse | coarse_kick 0.185 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.321 ns | met |
| sf_hot | fine_offset | fine_offset 3.24 mV sigma | met |
| sf_hot | cmp_coarse_offset | coarse_offset 3.53 mV sigma | met |
| sf_hot | cmp_coarse | coarse_kick 0.155 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.384 ns | met |
| fs_cold | fine_offset | fine_offset 3.1 mV sigma | met |
| fs_cold | cmp_coarse_offset | coarse_offset 3.33 mV sigma | met |
| fs_cold | cmp_coarse | coarse_kick 0.143 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.339 ns | met |
| fs_hot | fine_offset | fine_offset 3.18 mV sigma | met |
| fs_hot | cmp_coarse_offset | coarse_offset 3.51 mV sigma | met |
| fs_hot | cmp_coarse | coarse_kick 0.121 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.414 ns | met |

## Open case

The amplifier's settled common mode at ss_cold_high_vdd reads +1.9 to +11.1 mV at 3 sigma
around a mean of +6.5 mV, so the upper bound passes the 10 mV of the locked corners' row. The
same run on the schematic amplifier (commit 5bcbc5e) read +0.3 to +9.4 mV. Most of the spread
over the corners is the DC error of the load replica: its current sink has VBP on its drain,
which runs from about 0.25 V at ss to 0.85 V at ff while the amplifier's tail sits near 0.5 V,
so the replica's current follows the process through the sink's output resistance. In
nominal runs of the schematic the replica's DC error read -1.2 mV at ss_cold_high_vdd and
-12.1 mV at ff_hot_low_vdd, and the settled common mode +5.1 and -3.7 mV. Shifting the
replica's width moves every corner together and would push ff_hot_low_vdd (-8.2 mV at 3 sigma)
past the other bound. The attempts are in doc/failures.md, and the case is listed in
`signoff/pending`. The converter itself converts every far-code sample at the crossed corners,
with its common mode +7.2 mV from VCMH at ss_cold_high_vdd, inside the converter benches'
10 mV.

## Earlier cases

Three cases that failed in earlier runs are mended. The residue amplifier's start-up read 150
cycles at ff_hot_low_vdd on commit 613721a, with the output common mode 12.3 mV below VCMH in
the amplify phase. With the whole load on CTRL, a larger replica and four refresh units it
reads 8 cycles there. The coarse threshold shift at ff_rc_high read 1.09 LSB with STC 0.69 ns
after PH2 (`signoff sim` of cmp_coarse on commit ce6c92d) and 0.46 LSB with 0.9 ns (`signoff
run` of this file on commit 925fd46), and reads 0.19 LSB with the present delay chain (L = 0.6
um). The coarse comparator offset read 4.19 and 4.40 mV at ff_hot_low_vdd and ss_rc_low from
10 samples (`signoff sim` on commit 6915155), and reads 3.90 and 3.86 mV there from 40 samples.
