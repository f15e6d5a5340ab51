# Crossed corners

Made by `python3 -m bidiramp.crossed --netlist build/cells_extracted.spice --netlist-kind 'extracted core' --out build/crossed --jobs 3` on the extracted core (build/cells_extracted.spice).

The table was made by `make crossed` on the drawn core of commit 5274d52, three runs at a time
on an 8-core machine that for under a minute of it also ran the tests and the core's fault
check. Met and missed compare each figure with its row's bounds and are no sign-off verdict.
The mismatch samples and the noise and toggle benches were not run at the crossings.

| corner | MOS | HBT | resistors | capacitors | temperature | supply |
|---|---|---|---|---|---|---|
| slow_cold_high_supply | ss | wcs | wcs | wcs | -40 C | 1.575 V |
| fast_hot_low_supply | ff | bcs | bcs | bcs | 85 C | 1.425 V |
| slow_transistors_fast_passives | ss | wcs | bcs | bcs | 27 C | 1.5 V |
| slow_transistors_fast_passives_cold_low_supply | ss | wcs | bcs | bcs | -40 C | 1.425 V |
| fast_transistors_slow_passives | ff | bcs | wcs | wcs | 27 C | 1.5 V |
| fast_transistors_slow_passives_hot_high_supply | ff | bcs | wcs | wcs | 85 C | 1.575 V |

| figure | row | limit | slow_cold_high_supply | fast_hot_low_supply | slow_transistors_fast_passives | slow_transistors_fast_passives_cold_low_supply | fast_transistors_slow_passives | fast_transistors_slow_passives_hot_high_supply | worst |
|---|---|---|---|---|---|---|---|---|---|
| ctrl.dead_fr_ns | ctrl_dead_fr | at least 0.4 ns | 1.025 met | 1.155 met | 1.312 met | 1.344 met | 0.9392 met | 0.9545 met | 0.9392, fast_transistors_slow_passives |
| ctrl.dead_rf_ns | ctrl_dead_rf | at least 0.4 ns | 1.009 met | 1.132 met | 1.294 met | 1.327 met | 0.9203 met | 0.9336 met | 0.9203, fast_transistors_slow_passives |
| ctrl.delay_fwd_ns | ctrl_delay_fwd | at most 3 ns | 2.115 met | 2.354 met | 2.623 met | 2.682 met | 1.954 met | 1.99 met | 2.682, slow_transistors_fast_passives_cold_low_supply |
| ctrl.delay_rev_ns | ctrl_delay_rev | at most 3 ns | 1.923 met | 2.078 met | 2.339 met | 2.436 met | 1.757 met | 1.762 met | 2.436, slow_transistors_fast_passives_cold_low_supply |
| ctrl.overlap_v | ctrl_overlap | at most 0.15 V | 0.001821 met | 0.002514 met | 0.002552 met | 0.002143 met | 0.001927 met | 0.002294 met | 0.002552, slow_transistors_fast_passives |
| ctrl.idle_on_v | no row | | 7.482e-05 | 0.000265 | 0.0003516 | 0.0006082 | 4.022e-05 | 5.603e-05 | |
| ctrl.enable_overlap_ns | no row | | 0 | 0 | 0 | 0 | 0 | 0 | |
| ctrl.en_off_ns | no row | | 2.471 | 2.495 | 2.609 | 2.669 | 2.348 | 2.329 | |
| ctrl.edge_max_ps | no row | | 131.9 | 153.6 | 162.5 | 164.4 | 126.8 | 138.4 | |
| ctrl.powerup_error_v | no row | | 1.663e-09 | 3e-06 | 4e-06 | 3e-06 | 4.431e-09 | 9.403e-08 | |
| ctrl.idd_static_ua | no row | | 0.0001878 | 0.04388 | 0.000183 | 0.0001697 | 0.0002604 | 0.07763 | |
| trim.code | no row | | 13 | 9 | 15 | 15 | 5 | 5 | |
| trim.gain_fwd_db | trim_gain_fwd | 8.5 to 9.5 dB | 9.034 met | 8.972 met | **8.016 missed** | **8.016 missed** | 9.041 met | 9.041 met | 8.016, slow_transistors_fast_passives |
| trim.gain_rev_db | trim_gain_rev | 8.5 to 9.5 dB | 9.047 met | 8.99 met | **8.032 missed** | **8.032 missed** | 9.056 met | 9.056 met | 8.032, slow_transistors_fast_passives |
| trim.step_max_db | trim_step | at most 0.5 dB | 0.4096 met | 0.4531 met | 0.3519 met | 0.3519 met | **0.5349 missed** | **0.5349 missed** | 0.5349, fast_transistors_slow_passives |
| trim.step_min_db | no row | | 0.1699 | 0.2278 | 0.1755 | 0.1755 | 0.2139 | 0.2139 | |
| trim.span_min_db | trim_span | at least 4 dB | 4.162 met | 5.058 met | **3.861 missed** | **3.861 missed** | 5.468 met | 5.468 met | 3.861, slow_transistors_fast_passives |
| trim.balance_db | no row | | -0.0134 | -0.0173 | -0.0162 | -0.0162 | -0.0148 | -0.0148 | |
| dac.step_min_db | no row | | 0.1742 | 0.2233 | 0.1755 | 0.1818 | 0.2139 | 0.2014 | |
| hold.code | no row | | 13 | 9 | 15 | 15 | 5 | 5 | |
| hold.gain_fwd_db | hold_gain_fwd | 7.5 to 10.5 dB | 9.453 met | 8.613 met | 8.016 met | 8.24 met | 9.041 met | 8.971 met | 8.016, slow_transistors_fast_passives |
| hold.gain_rev_db | hold_gain_rev | 7.5 to 10.5 dB | 9.466 met | 8.63 met | 8.032 met | 8.257 met | 9.056 met | 8.985 met | 8.032, slow_transistors_fast_passives |
| sparam.gain_min_fwd_db | band_gain_fwd | at least 4 dB | 6.196 met | 6.147 met | 5.133 met | 5.402 met | 6.45 met | 6.326 met | 5.133, slow_transistors_fast_passives |
| sparam.gain_min_rev_db | band_gain_rev | at least 4 dB | 6.208 met | 6.162 met | 5.147 met | 5.416 met | 6.463 met | 6.339 met | 5.147, slow_transistors_fast_passives |
| sparam.s11_max_fwd_db | band_s11_fwd | at most -6 dB | -6.841 met | -7.702 met | -7.24 met | -7.117 met | -6.894 met | -6.954 met | -6.841, slow_cold_high_supply |
| sparam.s22_max_fwd_db | band_s22_fwd | at most -6 dB | -7.561 met | -8.805 met | -8.109 met | -7.913 met | -8.144 met | -8.2 met | -7.561, slow_cold_high_supply |
| sparam.s11_max_rev_db | band_s11_rev | at most -6 dB | -7.426 met | -8.642 met | -7.977 met | -7.782 met | -8.17 met | -8.227 met | -7.426, slow_cold_high_supply |
| sparam.s22_max_rev_db | band_s22_rev | at most -6 dB | -6.958 met | -7.836 met | -7.351 met | -7.229 met | -6.878 met | -6.938 met | -6.878, fast_transistors_slow_passives |
| sparam.iso_max_fwd_db | isolation_fwd | at most -15 dB | -17.69 met | -18.7 met | -18.42 met | -18.21 met | -17.56 met | -17.72 met | -17.56, fast_transistors_slow_passives |
| sparam.iso_max_rev_db | isolation_rev | at most -15 dB | -17.7 met | -18.71 met | -18.43 met | -18.22 met | -17.56 met | -17.72 met | -17.56, fast_transistors_slow_passives |
| sparam.gd_dev_fwd_ps | group_delay_fwd (stretch) | at most 10 ps | **16.83 missed, stretch** | **15.52 missed, stretch** | **16.73 missed, stretch** | **16.53 missed, stretch** | **14.83 missed, stretch** | **15.03 missed, stretch** | 16.83, slow_cold_high_supply |
| sparam.gd_dev_rev_ps | group_delay_rev (stretch) | at most 10 ps | **16.83 missed, stretch** | **15.52 missed, stretch** | **16.73 missed, stretch** | **16.53 missed, stretch** | **14.83 missed, stretch** | **15.03 missed, stretch** | 16.83, slow_cold_high_supply |
| sparam.gain_8g_fwd_db | no row | | 9.445 | 7.831 | 7.817 | 7.923 | 8.052 | 8.082 | |
| sparam.gain_8g_rev_db | no row | | 9.46 | 7.849 | 7.834 | 7.94 | 8.067 | 8.098 | |
| sparam.s11_8g_fwd_db | no row | | -7.416 | -8.835 | -9.464 | -9.272 | -6.894 | -6.954 | |
| sparam.s22_8g_fwd_db | no row | | -9.156 | -10.61 | -11.58 | -11.48 | -8.144 | -8.2 | |
| sparam.stage_fwd_ma | no row | | 3.53 | 3.999 | 4.181 | 3.302 | 2.834 | 3.468 | |
| sparam.stage_rev_ma | no row | | 3.53 | 3.999 | 4.181 | 3.302 | 2.834 | 3.468 | |
| stab.k_min_fwd | stability_k_fwd | at least 1 | 1.14 met | 1.414 met | 1.551 met | 1.462 met | 1.064 met | 1.118 met | 1.064, fast_transistors_slow_passives |
| stab.k_min_rev | stability_k_rev | at least 1 | 1.139 met | 1.412 met | 1.55 met | 1.46 met | 1.063 met | 1.117 met | 1.063, fast_transistors_slow_passives |
| stab.k_min_idle | stability_k_idle | at least 1 | 6.115 met | 7.852 met | 7.555 met | 7.28 met | 6.43 met | 6.603 met | 6.115, slow_cold_high_supply |
| stab.delta_max_fwd | stability_delta_fwd | at most 1 | 0.8837 met | 0.9078 met | 0.9034 met | 0.9042 met | 0.8882 met | 0.8867 met | 0.9078, fast_hot_low_supply |
| stab.delta_max_rev | stability_delta_rev | at most 1 | 0.8837 met | 0.9077 met | 0.9034 met | 0.9042 met | 0.8881 met | 0.8866 met | 0.9077, fast_hot_low_supply |
| stab.delta_max_idle | stability_delta_idle | at most 1 | 0.9629 met | 0.9709 met | 0.9711 met | 0.971 met | 0.9627 met | 0.9628 met | 0.9711, slow_transistors_fast_passives |
| power.p_fwd_mw | power_fwd (row holds at tt) | at most 27 mW | 9.823 met | 13.15 met | 10.47 met | 7.826 met | 13.62 met | 17.07 met | 17.07, fast_transistors_slow_passives_hot_high_supply |
| power.p_rev_mw | power_rev (row holds at tt) | at most 27 mW | 9.87 met | 13.19 met | 10.51 met | 7.859 met | 13.67 met | 17.13 met | 17.13, fast_transistors_slow_passives_hot_high_supply |
| swing.idle_ua | idle_stage_off | at most 1 uA | 0.04024 met | 0.03782 met | 0.03604 met | 0.03724 met | 0.0443 met | 0.03784 met | 0.0443, fast_transistors_slow_passives |
| swing.vce_peak_v | breakdown_vce | at most 3.8 V | 1.765 met | 1.615 met | 1.634 met | 1.565 met | 1.768 met | 1.827 met | 1.827, fast_transistors_slow_passives_hot_high_supply |
| swing.veb_idle_v | breakdown_veb_idle | at most 1 V | 0.2803 met | 0.3034 met | 0.2284 met | 0.2341 met | 0.3764 met | 0.3675 met | 0.3764, fast_transistors_slow_passives |
| swing.vbe_idle_peak_v | no row | | 0.2422 | 0.2729 | 0.1964 | 0.1961 | 0.3438 | 0.3388 | |
| swing.port_peak_v | no row | | 0.2905 | 0.3241 | 0.2426 | 0.2446 | 0.3959 | 0.3893 | |

## Missed rows

| corner | row | figure | value | limit |
|---|---|---|---|---|
| slow_transistors_fast_passives | trim_gain_fwd | trim.gain_fwd_db | 8.016 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_gain_fwd | trim.gain_fwd_db | 8.016 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives | trim_gain_rev | trim.gain_rev_db | 8.032 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_gain_rev | trim.gain_rev_db | 8.032 | 8.5 to 9.5 dB |
| fast_transistors_slow_passives | trim_step | trim.step_max_db | 0.5349 | at most 0.5 dB |
| fast_transistors_slow_passives_hot_high_supply | trim_step | trim.step_max_db | 0.5349 | at most 0.5 dB |
| slow_transistors_fast_passives | trim_span | trim.span_min_db | 3.861 | at least 4 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_span | trim.span_min_db | 3.861 | at least 4 dB |
| slow_cold_high_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 16.83 | at most 10 ps |
| fast_hot_low_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 15.52 | at most 10 ps |
| slow_transistors_fast_passives | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 16.73 | at most 10 ps |
| slow_transistors_fast_passives_cold_low_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 16.53 | at most 10 ps |
| fast_transistors_slow_passives | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 14.83 | at most 10 ps |
| fast_transistors_slow_passives_hot_high_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 15.03 | at most 10 ps |
| slow_cold_high_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 16.83 | at most 10 ps |
| fast_hot_low_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 15.52 | at most 10 ps |
| slow_transistors_fast_passives | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 16.73 | at most 10 ps |
| slow_transistors_fast_passives_cold_low_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 16.53 | at most 10 ps |
| fast_transistors_slow_passives | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 14.83 | at most 10 ps |
| fast_transistors_slow_passives_hot_high_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 15.03 | at most 10 ps |

## Failed runs

Every run simulated and printed every figure.

## Run times

| corner | bench | seconds | command |
|---|---|---|---|
| slow_cold_high_supply | trim and hold | 19 | `python3 -m bidiramp.trim hold --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/hold` |
| slow_cold_high_supply | sparam | 6 | `python3 -m bidiramp.bench benches/sparam.cir --code 13 --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/sparam` |
| fast_hot_low_supply | trim and hold | 33 | `python3 -m bidiramp.trim hold --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/hold` |
| fast_hot_low_supply | sparam | 11 | `python3 -m bidiramp.bench benches/sparam.cir --code 9 --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/sparam` |
| slow_transistors_fast_passives | trim and hold | 17 | `python3 -m bidiramp.trim hold --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/hold` |
| slow_transistors_fast_passives | sparam | 7 | `python3 -m bidiramp.bench benches/sparam.cir --code 15 --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/sparam` |
| slow_transistors_fast_passives_cold_low_supply | trim and hold | 15 | `python3 -m bidiramp.trim hold --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/hold` |
| slow_transistors_fast_passives_cold_low_supply | sparam | 4 | `python3 -m bidiramp.bench benches/sparam.cir --code 15 --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/sparam` |
| fast_transistors_slow_passives | trim and hold | 32 | `python3 -m bidiramp.trim hold --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/hold` |
| fast_transistors_slow_passives | sparam | 10 | `python3 -m bidiramp.bench benches/sparam.cir --code 5 --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/sparam` |
| fast_transistors_slow_passives_hot_high_supply | trim and hold | 35 | `python3 -m bidiramp.trim hold --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/hold` |
| fast_transistors_slow_passives_hot_high_supply | sparam | 13 | `python3 -m bidiramp.bench benches/sparam.cir --code 5 --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/sparam` |
| slow_cold_high_supply | dac | 36 | `python3 -m bidiramp.trim sweep --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/dac` |
| fast_hot_low_supply | dac | 97 | `python3 -m bidiramp.trim sweep --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/dac` |
| slow_transistors_fast_passives | dac | 57 | `python3 -m bidiramp.trim sweep --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/dac` |
| slow_transistors_fast_passives_cold_low_supply | dac | 49 | `python3 -m bidiramp.trim sweep --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/dac` |
| fast_transistors_slow_passives | dac | 94 | `python3 -m bidiramp.trim sweep --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/dac` |
| fast_transistors_slow_passives_hot_high_supply | dac | 98 | `python3 -m bidiramp.trim sweep --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/dac` |
| slow_cold_high_supply | swing | 105 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/swing` |
| fast_hot_low_supply | swing | 118 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/swing` |
| slow_transistors_fast_passives | swing | 119 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/swing` |
| slow_transistors_fast_passives_cold_low_supply | swing | 117 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/swing` |
| fast_transistors_slow_passives | swing | 118 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/swing` |
| fast_transistors_slow_passives_hot_high_supply | swing | 122 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/swing` |
| slow_cold_high_supply | power | 57 | `python3 -m bidiramp.bench benches/power.cir --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/power` |
| fast_hot_low_supply | power | 73 | `python3 -m bidiramp.bench benches/power.cir --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/power` |
| slow_transistors_fast_passives | power | 67 | `python3 -m bidiramp.bench benches/power.cir --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/power` |
| slow_transistors_fast_passives_cold_low_supply | power | 63 | `python3 -m bidiramp.bench benches/power.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/power` |
| fast_transistors_slow_passives | power | 64 | `python3 -m bidiramp.bench benches/power.cir --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/power` |
| fast_transistors_slow_passives_hot_high_supply | power | 62 | `python3 -m bidiramp.bench benches/power.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/power` |
| slow_cold_high_supply | stab | 13 | `python3 -m bidiramp.bench benches/stab.cir --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/stab` |
| fast_hot_low_supply | stab | 19 | `python3 -m bidiramp.bench benches/stab.cir --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/stab` |
| slow_transistors_fast_passives | stab | 13 | `python3 -m bidiramp.bench benches/stab.cir --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/stab` |
| slow_transistors_fast_passives_cold_low_supply | stab | 9 | `python3 -m bidiramp.bench benches/stab.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/stab` |
| fast_transistors_slow_passives | stab | 17 | `python3 -m bidiramp.bench benches/stab.cir --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/stab` |
| fast_transistors_slow_passives_hot_high_supply | stab | 20 | `python3 -m bidiramp.bench benches/stab.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/stab` |
| slow_cold_high_supply | ctrl | 10 | `ngspice -b build/crossed/slow_cold_high_supply/ctrl/ctrl.cir` |
| fast_hot_low_supply | ctrl | 5 | `ngspice -b build/crossed/fast_hot_low_supply/ctrl/ctrl.cir` |
| slow_transistors_fast_passives | ctrl | 6 | `ngspice -b build/crossed/slow_transistors_fast_passives/ctrl/ctrl.cir` |
| slow_transistors_fast_passives_cold_low_supply | ctrl | 7 | `ngspice -b build/crossed/slow_transistors_fast_passives_cold_low_supply/ctrl/ctrl.cir` |
| fast_transistors_slow_passives | ctrl | 4 | `ngspice -b build/crossed/fast_transistors_slow_passives/ctrl/ctrl.cir` |
| fast_transistors_slow_passives_hot_high_supply | ctrl | 5 | `ngspice -b build/crossed/fast_transistors_slow_passives_hot_high_supply/ctrl/ctrl.cir` |

Wall time 749 s with 3 runs at once.
