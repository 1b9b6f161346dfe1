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

Every figure is from the schematic, in one run of `signoff run signoff/crossed/crossed.toml -j 8`
on commit 613721a, which took 5.6 minutes of wall time and 43 CPU minutes.

| corner | bench | figures | result |
| --- | --- | --- | --- |
| ss_cold_high_vdd | sw_gates | switch_ron 121 Ohm | met |
| ss_cold_high_vdd | clk_phases | clk_nonoverlap_min 0.536 ns, clk_nonoverlap_max 0.543 ns | met |
| ss_cold_high_vdd | resamp_step | settle_rise 0.00222 %, settle_fall 0.00211 % | met |
| ss_cold_high_vdd | resamp_loop | pm_diff 100 deg, pm_cm 84.6 deg, pm_diff_autozero 92.2 deg, pm_cm_autozero 100 deg | met |
| ss_cold_high_vdd | resamp_start | startup 12 cycles | met |
| ss_cold_high_vdd | vcmh_loop | vcmh_pm 90.5 deg | met |
| ss_cold_high_vdd | fine_offset | fine_offset 3.34 mV sigma | met |
| ss_cold_high_vdd | cmp_coarse_offset | coarse_offset 3.16 mV sigma | met |
| ss_cold_high_vdd | cmp_coarse | coarse_kick 0.167 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.302 ns | met |
| ff_hot_low_vdd | sw_gates | switch_ron 290 Ohm | met |
| ff_hot_low_vdd | clk_phases | clk_nonoverlap_min 0.623 ns, clk_nonoverlap_max 0.627 ns | met |
| ff_hot_low_vdd | resamp_step | settle_rise 0.134 %, settle_fall 0.13 % | met |
| ff_hot_low_vdd | resamp_loop | pm_diff 101 deg, pm_cm 97.9 deg, pm_diff_autozero 93.4 deg, pm_cm_autozero 115 deg | met |
| ff_hot_low_vdd | resamp_start | startup 150 cycles | missed |
| ff_hot_low_vdd | vcmh_loop | vcmh_pm 90.7 deg | met |
| ff_hot_low_vdd | fine_offset | fine_offset 4.52 mV sigma | met |
| ff_hot_low_vdd | cmp_coarse_offset | coarse_offset 3.9 mV sigma | met |
| ff_hot_low_vdd | cmp_coarse | coarse_kick 0.114 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.428 ns | met |
| ss_rc_low | sw_gates | switch_ron 423 Ohm | met |
| ss_rc_low | clk_phases | clk_nonoverlap_min 0.811 ns, clk_nonoverlap_max 0.82 ns | met |
| ss_rc_low | resamp_step | settle_rise 0.0344 %, settle_fall 0.0358 % | met |
| ss_rc_low | resamp_loop | pm_diff 99.6 deg, pm_cm 95.5 deg, pm_diff_autozero 88.3 deg, pm_cm_autozero 114 deg | met |
| ss_rc_low | resamp_start | startup 19 cycles | met |
| ss_rc_low | vcmh_loop | vcmh_pm 90.8 deg | met |
| ss_rc_low | fine_offset | fine_offset 3.68 mV sigma | met |
| ss_rc_low | cmp_coarse_offset | coarse_offset 3.86 mV sigma | met |
| ss_rc_low | cmp_coarse | coarse_kick 0.0807 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.567 ns | met |
| ff_rc_high | sw_gates | switch_ron 98.5 Ohm | met |
| ff_rc_high | clk_phases | clk_nonoverlap_min 0.422 ns, clk_nonoverlap_max 0.423 ns | met |
| ff_rc_high | resamp_step | settle_rise 0.0019 %, settle_fall 0.00173 % | met |
| ff_rc_high | resamp_loop | pm_diff 101 deg, pm_cm 85 deg, pm_diff_autozero 97 deg, pm_cm_autozero 101 deg | met |
| ff_rc_high | resamp_start | startup 15 cycles | met |
| ff_rc_high | vcmh_loop | vcmh_pm 90.3 deg | met |
| ff_rc_high | fine_offset | fine_offset 3.36 mV sigma | met |
| ff_rc_high | cmp_coarse_offset | coarse_offset 3.19 mV sigma | met |
| ff_rc_high | cmp_coarse | coarse_kick 0.19 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.235 ns | met |
| sf_cold | fine_offset | fine_offset 3.5 mV sigma | met |
| sf_cold | cmp_coarse_offset | coarse_offset 3.34 mV sigma | met |
| sf_cold | cmp_coarse | coarse_kick 0.185 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.322 ns | met |
| sf_hot | fine_offset | fine_offset 3.55 mV sigma | met |
| sf_hot | cmp_coarse_offset | coarse_offset 3.53 mV sigma | met |
| sf_hot | cmp_coarse | coarse_kick 0.155 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.384 ns | met |
| fs_cold | fine_offset | fine_offset 3.5 mV sigma | met |
| fs_cold | cmp_coarse_offset | coarse_offset 3.33 mV sigma | met |
| fs_cold | cmp_coarse | coarse_kick 0.144 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.339 ns | met |
| fs_hot | fine_offset | fine_offset 4.02 mV sigma | met |
| fs_hot | cmp_coarse_offset | coarse_offset 3.51 mV sigma | met |
| fs_hot | cmp_coarse | coarse_kick 0.121 LSB, coarse_far_jump 0, coarse_half_lsb 0, coarse_decision 0.414 ns | met |

## Open cases

The residue amplifier's start-up reads 150 cycles, the whole run, at ff_hot_low_vdd against
100. The output common mode in the amplify phase settles 12.3 mV below VCMH there, beyond the
10 mV bound, so it never enters the window. The balance point of the switched-capacitor CMFB
is set by CTRL against VBP from the load replica, and its spread over temperature and supply
is the amplifier's open item in doc/failures.md. The case is listed in `signoff/pending`.

Every other case is met. Two cases that failed in earlier runs are mended. The coarse threshold
shift at ff_rc_high read 1.09 LSB with STC 0.69 ns after PH2 (`signoff sim` of cmp_coarse on
commit ce6c92d) and 0.46 LSB with 0.9 ns (`signoff run` of this file on commit 925fd46), and reads
0.19 LSB with the present delay chain (L = 0.6 um). The coarse comparator offset read 4.19 and
4.40 mV at ff_hot_low_vdd and ss_rc_low from 10 samples (`signoff sim` on commit 6915155), and
reads 3.90 and 3.86 mV there from 40 samples. All of these are schematic figures.
