# Crossed corners

Made by `python3 -m bidiramp.crossed --netlist build/cells_extracted.spice --netlist-kind 'extracted core' --out build/crossed --jobs 3` on the extracted core (build/cells_extracted.spice).

The table was made by `make crossed` on the drawn core of commit 3da5f9a (the same core as
its successors), three runs at a time while two sign-off runs shared the machine, so the run
times below are longer than on a quiet machine. Met and missed compare each figure with its
row's bounds and are no sign-off verdict. The mismatch samples and the noise and toggle
benches were not run at the crossings.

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
| trim.gain_fwd_db | trim_gain_fwd | 8.5 to 9.5 dB | 9.004 met | 8.946 met | **7.989 missed** | **7.989 missed** | 9.013 met | 9.013 met | 7.989, slow_transistors_fast_passives |
| trim.gain_rev_db | trim_gain_rev | 8.5 to 9.5 dB | 9.017 met | 8.963 met | **8.005 missed** | **8.005 missed** | 9.028 met | 9.028 met | 8.005, slow_transistors_fast_passives |
| trim.step_max_db | trim_step | at most 0.5 dB | 0.4093 met | 0.4524 met | 0.3518 met | 0.3518 met | **0.5338 missed** | **0.5338 missed** | 0.5338, fast_transistors_slow_passives |
| trim.step_min_db | no row | | 0.1697 | 0.2275 | 0.1752 | 0.1752 | 0.2136 | 0.2136 | |
| trim.span_min_db | trim_span | at least 4 dB | 4.156 met | 5.049 met | **3.856 missed** | **3.856 missed** | 5.457 met | 5.457 met | 3.856, slow_transistors_fast_passives |
| trim.balance_db | no row | | -0.01331 | -0.01727 | -0.01617 | -0.01617 | -0.01473 | -0.01473 | |
| dac.step_min_db | no row | | 0.1739 | 0.223 | 0.1752 | 0.1816 | 0.2136 | 0.2011 | |
| hold.code | no row | | 13 | 9 | 15 | 15 | 5 | 5 | |
| hold.gain_fwd_db | hold_gain_fwd | 7.5 to 10.5 dB | 9.422 met | 8.586 met | 7.989 met | 8.213 met | 9.013 met | 8.943 met | 7.989, slow_transistors_fast_passives |
| hold.gain_rev_db | hold_gain_rev | 7.5 to 10.5 dB | 9.436 met | 8.604 met | 8.005 met | 8.229 met | 9.028 met | 8.957 met | 8.005, slow_transistors_fast_passives |
| sparam.gain_min_fwd_db | band_gain_fwd | at least 4 dB | 6.149 met | 6.098 met | 5.088 met | 5.356 met | 6.397 met | 6.273 met | 5.088, slow_transistors_fast_passives |
| sparam.gain_min_rev_db | band_gain_rev | at least 4 dB | 6.16 met | 6.113 met | 5.102 met | 5.37 met | 6.409 met | 6.285 met | 5.102, slow_transistors_fast_passives |
| sparam.s11_max_fwd_db | band_s11_fwd | at most -6 dB | -6.817 met | -7.663 met | -7.208 met | -7.085 met | -6.921 met | -6.981 met | -6.817, slow_cold_high_supply |
| sparam.s22_max_fwd_db | band_s22_fwd | at most -6 dB | -7.531 met | -8.754 met | -8.069 met | -7.876 met | -8.178 met | -8.235 met | -7.531, slow_cold_high_supply |
| sparam.s11_max_rev_db | band_s11_rev | at most -6 dB | -7.398 met | -8.593 met | -7.939 met | -7.746 met | -8.204 met | -8.261 met | -7.398, slow_cold_high_supply |
| sparam.s22_max_rev_db | band_s22_rev | at most -6 dB | -6.933 met | -7.795 met | -7.318 met | -7.196 met | -6.905 met | -6.965 met | -6.905, fast_transistors_slow_passives |
| sparam.iso_max_fwd_db | isolation_fwd | at most -15 dB | -17.73 met | -18.75 met | -18.46 met | -18.25 met | -17.6 met | -17.77 met | -17.6, fast_transistors_slow_passives |
| sparam.iso_max_rev_db | isolation_rev | at most -15 dB | -17.73 met | -18.75 met | -18.47 met | -18.25 met | -17.61 met | -17.77 met | -17.61, fast_transistors_slow_passives |
| sparam.gd_dev_fwd_ps | group_delay_fwd (stretch) | at most 10 ps | **16.89 missed, stretch** | **15.57 missed, stretch** | **16.78 missed, stretch** | **16.58 missed, stretch** | **14.89 missed, stretch** | **15.09 missed, stretch** | 16.89, slow_cold_high_supply |
| sparam.gd_dev_rev_ps | group_delay_rev (stretch) | at most 10 ps | **16.89 missed, stretch** | **15.57 missed, stretch** | **16.78 missed, stretch** | **16.58 missed, stretch** | **14.89 missed, stretch** | **15.09 missed, stretch** | 16.89, slow_cold_high_supply |
| sparam.gain_8g_fwd_db | no row | | 9.447 | 7.831 | 7.816 | 7.922 | 8.056 | 8.085 | |
| sparam.gain_8g_rev_db | no row | | 9.462 | 7.849 | 7.833 | 7.94 | 8.071 | 8.101 | |
| sparam.s11_8g_fwd_db | no row | | -7.444 | -8.868 | -9.499 | -9.306 | -6.921 | -6.981 | |
| sparam.s22_8g_fwd_db | no row | | -9.195 | -10.65 | -11.63 | -11.53 | -8.178 | -8.235 | |
| sparam.stage_fwd_ma | no row | | 3.53 | 3.999 | 4.181 | 3.302 | 2.834 | 3.468 | |
| sparam.stage_rev_ma | no row | | 3.53 | 3.999 | 4.181 | 3.302 | 2.834 | 3.468 | |
| stab.k_min_fwd | stability_k_fwd | at least 1 | 1.143 met | 1.419 met | 1.556 met | 1.467 met | 1.067 met | 1.121 met | 1.067, fast_transistors_slow_passives |
| stab.k_min_rev | stability_k_rev | at least 1 | 1.142 met | 1.417 met | 1.555 met | 1.465 met | 1.066 met | 1.12 met | 1.066, fast_transistors_slow_passives |
| stab.k_min_idle | stability_k_idle | at least 1 | 6.187 met | 7.976 met | 7.65 met | 7.377 met | 6.528 met | 6.708 met | 6.187, slow_cold_high_supply |
| stab.delta_max_fwd | stability_delta_fwd | at most 1 | 0.8837 met | 0.9078 met | 0.9034 met | 0.9042 met | 0.8882 met | 0.8867 met | 0.9078, fast_hot_low_supply |
| stab.delta_max_rev | stability_delta_rev | at most 1 | 0.8837 met | 0.9078 met | 0.9034 met | 0.9042 met | 0.8881 met | 0.8866 met | 0.9078, fast_hot_low_supply |
| stab.delta_max_idle | stability_delta_idle | at most 1 | 0.9629 met | 0.971 met | 0.9711 met | 0.971 met | 0.9628 met | 0.9628 met | 0.9711, slow_transistors_fast_passives |
| power.p_fwd_mw | power_fwd (row holds at tt) | at most 27 mW | 9.823 met | 13.15 met | 10.47 met | 7.826 met | 13.62 met | 17.07 met | 17.07, fast_transistors_slow_passives_hot_high_supply |
| power.p_rev_mw | power_rev (row holds at tt) | at most 27 mW | 9.87 met | 13.19 met | 10.51 met | 7.859 met | 13.67 met | 17.13 met | 17.13, fast_transistors_slow_passives_hot_high_supply |
| swing.idle_ua | idle_stage_off | at most 1 uA | 0.01734 met | 0.03714 met | 0.01839 met | 0.006048 met | 0.04269 met | 0.05886 met | 0.05886, fast_transistors_slow_passives_hot_high_supply |
| swing.vce_peak_v | breakdown_vce | at most 3.8 V | 1.764 met | 1.614 met | 1.633 met | 1.564 met | 1.767 met | 1.826 met | 1.826, fast_transistors_slow_passives_hot_high_supply |
| swing.veb_idle_v | breakdown_veb_idle | at most 1 V | 0.2799 met | 0.3033 met | 0.2285 met | 0.2341 met | 0.3759 met | 0.3669 met | 0.3759, fast_transistors_slow_passives |
| swing.vbe_idle_peak_v | no row | | 0.241 | 0.2716 | 0.1956 | 0.195 | 0.3424 | 0.3376 | |
| swing.port_peak_v | no row | | 0.29 | 0.3237 | 0.2424 | 0.2444 | 0.3953 | 0.3888 | |

## Missed rows

| corner | row | figure | value | limit |
|---|---|---|---|---|
| slow_transistors_fast_passives | trim_gain_fwd | trim.gain_fwd_db | 7.989 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_gain_fwd | trim.gain_fwd_db | 7.989 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives | trim_gain_rev | trim.gain_rev_db | 8.005 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_gain_rev | trim.gain_rev_db | 8.005 | 8.5 to 9.5 dB |
| fast_transistors_slow_passives | trim_step | trim.step_max_db | 0.5338 | at most 0.5 dB |
| fast_transistors_slow_passives_hot_high_supply | trim_step | trim.step_max_db | 0.5338 | at most 0.5 dB |
| slow_transistors_fast_passives | trim_span | trim.span_min_db | 3.856 | at least 4 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_span | trim.span_min_db | 3.856 | at least 4 dB |
| slow_cold_high_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 16.89 | at most 10 ps |
| fast_hot_low_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 15.57 | at most 10 ps |
| slow_transistors_fast_passives | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 16.78 | at most 10 ps |
| slow_transistors_fast_passives_cold_low_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 16.58 | at most 10 ps |
| fast_transistors_slow_passives | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 14.89 | at most 10 ps |
| fast_transistors_slow_passives_hot_high_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 15.09 | at most 10 ps |
| slow_cold_high_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 16.89 | at most 10 ps |
| fast_hot_low_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 15.57 | at most 10 ps |
| slow_transistors_fast_passives | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 16.78 | at most 10 ps |
| slow_transistors_fast_passives_cold_low_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 16.58 | at most 10 ps |
| fast_transistors_slow_passives | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 14.89 | at most 10 ps |
| fast_transistors_slow_passives_hot_high_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 15.09 | at most 10 ps |

## Failed runs

Every run simulated and printed every figure.

## Run times

| corner | bench | seconds | command |
|---|---|---|---|
| slow_cold_high_supply | trim and hold | 416 | `python3 -m bidiramp.trim hold --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/hold` |
| slow_cold_high_supply | sparam | 20 | `python3 -m bidiramp.bench benches/sparam.cir --code 13 --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/sparam` |
| fast_hot_low_supply | trim and hold | 293 | `python3 -m bidiramp.trim hold --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/hold` |
| fast_hot_low_supply | sparam | 43 | `python3 -m bidiramp.bench benches/sparam.cir --code 9 --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/sparam` |
| slow_transistors_fast_passives | trim and hold | 457 | `python3 -m bidiramp.trim hold --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/hold` |
| slow_transistors_fast_passives | sparam | 28 | `python3 -m bidiramp.bench benches/sparam.cir --code 15 --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/sparam` |
| slow_transistors_fast_passives_cold_low_supply | trim and hold | 471 | `python3 -m bidiramp.trim hold --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/hold` |
| slow_transistors_fast_passives_cold_low_supply | sparam | 15 | `python3 -m bidiramp.bench benches/sparam.cir --code 15 --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/sparam` |
| fast_transistors_slow_passives | trim and hold | 326 | `python3 -m bidiramp.trim hold --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/hold` |
| fast_transistors_slow_passives | sparam | 42 | `python3 -m bidiramp.bench benches/sparam.cir --code 5 --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/sparam` |
| fast_transistors_slow_passives_hot_high_supply | trim and hold | 339 | `python3 -m bidiramp.trim hold --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/hold` |
| fast_transistors_slow_passives_hot_high_supply | sparam | 42 | `python3 -m bidiramp.bench benches/sparam.cir --code 5 --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/sparam` |
| slow_cold_high_supply | dac | 120 | `python3 -m bidiramp.trim sweep --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/dac` |
| fast_hot_low_supply | dac | 322 | `python3 -m bidiramp.trim sweep --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/dac` |
| slow_transistors_fast_passives | dac | 468 | `python3 -m bidiramp.trim sweep --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/dac` |
| slow_transistors_fast_passives_cold_low_supply | dac | 140 | `python3 -m bidiramp.trim sweep --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/dac` |
| fast_transistors_slow_passives | dac | 293 | `python3 -m bidiramp.trim sweep --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/dac` |
| fast_transistors_slow_passives_hot_high_supply | dac | 333 | `python3 -m bidiramp.trim sweep --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/dac` |
| slow_cold_high_supply | swing | 540 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/swing` |
| fast_hot_low_supply | swing | 587 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/swing` |
| slow_transistors_fast_passives | swing | 550 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/swing` |
| slow_transistors_fast_passives_cold_low_supply | swing | 589 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/swing` |
| fast_transistors_slow_passives | swing | 632 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/swing` |
| fast_transistors_slow_passives_hot_high_supply | swing | 633 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/swing` |
| slow_cold_high_supply | power | 225 | `python3 -m bidiramp.bench benches/power.cir --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/power` |
| fast_hot_low_supply | power | 235 | `python3 -m bidiramp.bench benches/power.cir --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/power` |
| slow_transistors_fast_passives | power | 161 | `python3 -m bidiramp.bench benches/power.cir --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/power` |
| slow_transistors_fast_passives_cold_low_supply | power | 157 | `python3 -m bidiramp.bench benches/power.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/power` |
| fast_transistors_slow_passives | power | 134 | `python3 -m bidiramp.bench benches/power.cir --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/power` |
| fast_transistors_slow_passives_hot_high_supply | power | 127 | `python3 -m bidiramp.bench benches/power.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/power` |
| slow_cold_high_supply | stab | 18 | `python3 -m bidiramp.bench benches/stab.cir --corner slow_cold_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/stab` |
| fast_hot_low_supply | stab | 33 | `python3 -m bidiramp.bench benches/stab.cir --corner fast_hot_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/stab` |
| slow_transistors_fast_passives | stab | 28 | `python3 -m bidiramp.bench benches/stab.cir --corner slow_transistors_fast_passives --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/stab` |
| slow_transistors_fast_passives_cold_low_supply | stab | 18 | `python3 -m bidiramp.bench benches/stab.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/stab` |
| fast_transistors_slow_passives | stab | 34 | `python3 -m bidiramp.bench benches/stab.cir --corner fast_transistors_slow_passives --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/stab` |
| fast_transistors_slow_passives_hot_high_supply | stab | 37 | `python3 -m bidiramp.bench benches/stab.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/stab` |
| slow_cold_high_supply | ctrl | 12 | `ngspice -b build/crossed/slow_cold_high_supply/ctrl/ctrl.cir` |
| fast_hot_low_supply | ctrl | 6 | `ngspice -b build/crossed/fast_hot_low_supply/ctrl/ctrl.cir` |
| slow_transistors_fast_passives | ctrl | 8 | `ngspice -b build/crossed/slow_transistors_fast_passives/ctrl/ctrl.cir` |
| slow_transistors_fast_passives_cold_low_supply | ctrl | 12 | `ngspice -b build/crossed/slow_transistors_fast_passives_cold_low_supply/ctrl/ctrl.cir` |
| fast_transistors_slow_passives | ctrl | 7 | `ngspice -b build/crossed/fast_transistors_slow_passives/ctrl/ctrl.cir` |
| fast_transistors_slow_passives_hot_high_supply | ctrl | 8 | `ngspice -b build/crossed/fast_transistors_slow_passives_hot_high_supply/ctrl/ctrl.cir` |

Wall time 2989 s with 3 runs at once.

## What the crossings show

The bias sets the code-0 current by the ratio of the stage arrays to the reference arrays, and
only the DAC's step follows the rppd sheet. The crossing of slow transistors with fast passives
that trimmed to 6.97 dB with the earlier bias now reaches 7.99 dB at code 15, and its
held gain at -40 C and 1.425 V is 8.21 dB, inside the hold rows. Two crossings still
miss a trim row:

- Slow transistors with fast passives (27 C, 1.5 V): code 15 gives 7.99 dB against
  8.5 dB, and the span is 3.86 dB against 4 dB. The slow HBT's flatter gain curve, the
  fast MIM caps detuning the port match and the 10 % smaller rppd step all lower the top of
  the range.
- Fast transistors with slow passives (27 C, 1.5 V): the largest step is 0.534 dB against
  0.5 dB, between codes 0 and 1. The fast HBT's gain curve is steepest at low current, and the
  wcs rppd makes each step 10 % larger.

Both come from the DAC step following the rppd sheet, which is also what holds the span at
the slow corner and the step at the fast corner among the locked corners, where the kit pairs
the resistor corner with the HBT corner. A step that grows with the code would flatten the
steps in dB at every corner, but the DAC would then no longer give a fixed current ratio per
LSB. These two crossings stay listed in `signoff/pending` as crossed_corners.

Rollett K is now run at every crossing at codes 0 and 15 (stab bench). The 5 ohm base stop in
each stage holds it at 1.066 or more at every crossing (fast transistors with slow passives,
code 15), where the review of the built macro measured 0.928 with the earlier design.
