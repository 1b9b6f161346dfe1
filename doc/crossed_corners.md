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

This calls `signoff run signoff/crossed/crossed.toml -j 2`. To run one bench at a few of the
corners while you work, use for example
`signoff sim signoff/crossed/crossed.toml cmp_coarse --corner sf_hot -j 1`.
The rows carry the same limits as the locked rows of the same name. The two offset rows use
10 mismatch samples in place of 40, so their sigma is a rough figure. For the seeds used here
the first 10 samples of the coarse comparator read 3.71 to 3.88 mV at the locked corners,
where all 40 read 3.18 to 3.78 mV.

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

Every figure is from the schematic. The runs are named in the last column and listed below.

| corner | bench | figures | result | run |
| --- | --- | --- | --- | --- |
| ss_cold_high_vdd | sw_gates | ron_max_ohm 121 Ohm | met | 1 |
| ss_cold_high_vdd | clk_phases | nonoverlap_min_ns 0.536 ns, nonoverlap_max_ns 0.537 ns, stc_lag_ns 0.872 ns | met | 1 |
| ss_cold_high_vdd | resamp_step | settle_rise_pct 0.000131 %, settle_fall_pct 0 % | met | 2 |
| ss_cold_high_vdd | resamp_loop | pm_diff_deg 101 deg, pm_cm_deg 83.1 deg, pm_diff_autozero_deg 93.6 deg, pm_cm_autozero_deg 101 deg | met | 2 |
| ss_cold_high_vdd | resamp_start | cm_settle_cycles 10 cycles | met | 2 |
| ss_cold_high_vdd | fine_offset | offset_mv 3.55 mV sigma | met | 1 |
| ss_cold_high_vdd | cmp_coarse_offset | offset_mv 3.39 mV sigma | met | 1 |
| ff_hot_low_vdd | sw_gates | ron_max_ohm 290 Ohm | met | 1 |
| ff_hot_low_vdd | clk_phases | nonoverlap_min_ns 0.62 ns, nonoverlap_max_ns 0.623 ns, stc_lag_ns 1.12 ns | met | 1 |
| ff_hot_low_vdd | resamp_step | settle_rise_pct 0.0993 %, settle_fall_pct 0.0959 % | met | 2 |
| ff_hot_low_vdd | resamp_loop | pm_diff_deg 101 deg, pm_cm_deg 97.5 deg, pm_diff_autozero_deg 94 deg, pm_cm_autozero_deg 118 deg | met | 2 |
| ff_hot_low_vdd | resamp_start | cm_settle_cycles 289 cycles | missed | 2 |
| ff_hot_low_vdd | fine_offset | offset_mv 4.81 mV sigma | met | 1 |
| ff_hot_low_vdd | cmp_coarse_offset | offset_mv 4.19 mV sigma | missed | 1 |
| ss_rc_low | sw_gates | ron_max_ohm 423 Ohm | met | 1 |
| ss_rc_low | clk_phases | nonoverlap_min_ns 0.811 ns, nonoverlap_max_ns 0.811 ns, stc_lag_ns 1.47 ns | met | 1 |
| ss_rc_low | resamp_step | settle_rise_pct 0.0103 %, settle_fall_pct 0.0129 % | met | 2 |
| ss_rc_low | resamp_loop | pm_diff_deg 99.8 deg, pm_cm_deg 95 deg, pm_diff_autozero_deg 89.3 deg, pm_cm_autozero_deg 116 deg | met | 2 |
| ss_rc_low | resamp_start | cm_settle_cycles 16 cycles | met | 2 |
| ss_rc_low | fine_offset | offset_mv 4.2 mV sigma | met | 1 |
| ss_rc_low | cmp_coarse_offset | offset_mv 4.4 mV sigma | missed | 1 |
| ss_rc_low | cmp_coarse | threshold_shift_lsb 0.0754 LSB, far_jump_errors 0, half_lsb_errors 0, decision_ns 0.566 ns | met | 3 |
| ff_rc_high | sw_gates | ron_max_ohm 98.5 Ohm | met | 1 |
| ff_rc_high | clk_phases | nonoverlap_min_ns 0.417 ns, nonoverlap_max_ns 0.423 ns, stc_lag_ns 0.691 ns | met | 1 |
| ff_rc_high | resamp_step | settle_rise_pct 0.000966 %, settle_fall_pct 0.000777 % | met | 2 |
| ff_rc_high | resamp_loop | pm_diff_deg 101 deg, pm_cm_deg 83.5 deg, pm_diff_autozero_deg 97.7 deg, pm_cm_autozero_deg 103 deg | met | 2 |
| ff_rc_high | resamp_start | cm_settle_cycles 10 cycles | met | 2 |
| ff_rc_high | fine_offset | offset_mv 3.86 mV sigma | met | 1 |
| ff_rc_high | cmp_coarse_offset | offset_mv 3.36 mV sigma | met | 1 |
| ff_rc_high | cmp_coarse | threshold_shift_lsb 1.09 LSB, far_jump_errors 2, half_lsb_errors 6, decision_ns 0.338 ns | missed | 3 |
| sf_cold | fine_offset | offset_mv 3.91 mV sigma | met | 1 |
| sf_cold | cmp_coarse_offset | offset_mv 3.67 mV sigma | met | 1 |
| sf_hot | fine_offset | offset_mv 4.69 mV sigma | met | 1 |
| sf_hot | cmp_coarse_offset | offset_mv 3.79 mV sigma | met | 1 |
| sf_hot | cmp_coarse | threshold_shift_lsb 0.178 LSB, far_jump_errors 0, half_lsb_errors 0, decision_ns 0.389 ns | met | 3 |
| fs_cold | fine_offset | offset_mv 3.62 mV sigma | met | 1 |
| fs_cold | cmp_coarse_offset | offset_mv 3.67 mV sigma | met | 1 |
| fs_cold | cmp_coarse | threshold_shift_lsb 0.414 LSB, far_jump_errors 0, half_lsb_errors 0, decision_ns 0.35 ns | missed | 3 |
| fs_hot | fine_offset | offset_mv 4.15 mV sigma | met | 1 |
| fs_hot | cmp_coarse_offset | offset_mv 3.72 mV sigma | met | 1 |

| run | command | commit |
| --- | --- | --- |
| 1 | `signoff sim signoff/crossed/crossed.toml sw_gates clk_phases cmp_coarse_offset fine_offset -j 1` | 6915155 |
| 2 | `signoff sim signoff/crossed/crossed.toml resamp_step resamp_loop resamp_start -j 1` | ce6c92d |
| 3 | `signoff sim signoff/crossed/crossed.toml cmp_coarse --corner ff_rc_high,ss_rc_low,sf_hot,fs_cold,ss_cold_high_vdd,ff_hot_low_vdd,sf_cold,fs_hot -j 1` | ce6c92d |

Run 3 was stopped after fs_cold, so the coarse comparator bench was not run at ss_cold_high_vdd, ff_hot_low_vdd, sf_cold and fs_hot. Every other case in the corner table was run.

## Open cases

At ff_rc_high the coarse comparators fail (run 3). The threshold shift reads 1.09 LSB against
0.4, two decisions after a far sample and six decisions 0.5 LSB from a threshold go wrong, and
the plates themselves are still 0.65 LSB from their settled value at STC. The phase generator
puts STC 0.69 ns after PH2 there (run 1), because its delay follows the fast transistors,
while the ladder and the coarse capacitors sit at their slow end. At the locked ff corners
the resistors are low, and the shift there reads 0.31 to 0.44 LSB. The STC delay belongs to the phase
generator, so this case is not mended here.

At fs_cold the coarse threshold shift reads 0.414 LSB against 0.4 (run 3), at comparators 2
and 6, while every decision of the bench is right. It is the same tap settling as at
ff_cold, where the locked row reads 0.44 LSB, and it is not mended yet.

The coarse comparator offset reads 4.19 mV at ff_hot_low_vdd and 4.40 mV at ss_rc_low against
4 mV (run 1). These are sigmas of 10 samples, which read high for these seeds (see above), so
both may sit near the limit rather than over it. No 40-sample run was made at these corners.

The residue amplifier's start-up reads 289 cycles at ff_hot_low_vdd against 100 (run 2). The
output common mode in the amplify phase settles 10.0 mV below VCMH there, on the bound
itself, so it drifts in and out of the 10 mV window for most of the run. This case belongs to
the amplifier and is not mended here.
