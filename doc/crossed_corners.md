# Crossed corners

The table below was made by `make crossed`, which ran
`python3 -m bidiramp.crossed --netlist build/crossed/cells_extracted.spice --netlist-kind 'extracted core' --out build/crossed --jobs 3`.
The netlist is the extracted core. It holds the schematic netlist of bda_ctrl followed by the
bda_core netlist that `signoff extract signoff/core.toml bda_core` writes from the drawn core
(`make layout`), so it is what sign-off simulates. The run took 845 s of wall time and about
42 core-minutes, three runs at a time. It ran on the port network just before the series
inductors went from 0.28 to 0.22 nH, which moved S11 at 24 GHz at the slow corner from -6.12
to -6.41 dB at code 13 and left the trim figures within 0.02 dB; the table was not rerun.

The locked corners pair slow transistors with slow passives at -40 C and 1.425 V, and fast
with fast at 85 C and 1.575 V. The specification's range of 1.425 to 1.575 V and -40 to 85 C
allows other pairings, and the kit gives MOS, HBT, resistor and capacitor corners separately.
We run each block's short benches once at six such crossings. They are defined as
`CROSSED_CORNERS` in `bidiramp/corners.py` and are never run by sign-off or CI.

| bench | how it is run at a crossed corner |
|---|---|
| ctrl | `benches/ctrl.cir` composed as the bench runner composes a deck, after the corner's header and the `[spice]` options of `signoff/bidiramp.toml` (reltol=1e-4, gear) |
| trim, hold | `python3 -m bidiramp.trim hold --corner NAME`, which is the trim search at 27 C and 1.5 V followed by the chosen code at the corner's own supply and temperature. The trim figures are read from the same run's table, so the search runs once |
| sparam | `python3 -m bidiramp.bench benches/sparam.cir --code N --corner NAME`, with N from that search |
| power, swing | `python3 -m bidiramp.bench benches/X.cir --corner NAME` at code 15, as sign-off runs them |

The headers of the trim, sparam, power and swing runs are those of `bidiramp/corners.py`, as
`make bench` and `make trim` use them. They carry no `.option` line, and the trim, power and
swing decks set gear and reltol=1e-4 themselves. As a cross-check, `signoff sim` was run on the
ctrl and sparam benches at the slow corner with `--at vdd=1.575`. Both gave the figures of
slow_cold_high_supply below to the fourth digit (S11 -6.068 dB, delay 2.115 ns).

Met and missed below compare each figure with its row's bounds. This is no sign-off verdict.
Rows with mismatch samples, and the noise, stab and toggle benches, were not run. The power
rows hold at the typical corner only, and their figures are printed here for reference.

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
| trim.code | no row | | 12 | 14 | 15 | 15 | 4 | 4 | |
| trim.gain_fwd_db | trim_gain_fwd | 8.5 to 9.5 dB | 9.024 met | 9.08 met | **6.965 missed** | **6.965 missed** | 9.06 met | 9.06 met | 6.965, slow_transistors_fast_passives |
| trim.gain_rev_db | trim_gain_rev | 8.5 to 9.5 dB | 9.023 met | 9.079 met | **6.965 missed** | **6.965 missed** | 9.059 met | 9.059 met | 6.965, slow_transistors_fast_passives |
| trim.step_max_db | trim_step | at most 0.5 dB | 0.3768 met | 0.465 met | 0.3862 met | 0.3862 met | 0.4734 met | 0.4734 met | 0.4734, fast_transistors_slow_passives |
| trim.span_min_db | trim_span | at least 4 dB | 4.076 met | 5.728 met | 4.625 met | 4.625 met | 5.132 met | 5.132 met | 4.076, slow_cold_high_supply |
| trim.balance_db | no row | | 0.00055 | 0.00076 | 0.00071 | 0.00071 | 0.00065 | 0.00065 | |
| hold.code | no row | | 12 | 14 | 15 | 15 | 4 | 4 | |
| hold.gain_fwd_db | hold_gain_fwd | 7.5 to 10.5 dB | 9.424 met | 8.573 met | **6.965 missed** | **7.139 missed** | 9.06 met | 8.983 met | 6.965, slow_transistors_fast_passives |
| hold.gain_rev_db | hold_gain_rev | 7.5 to 10.5 dB | 9.423 met | 8.573 met | **6.965 missed** | **7.139 missed** | 9.059 met | 8.983 met | 6.965, slow_transistors_fast_passives |
| sparam.gain_min_fwd_db | band_gain_fwd | at least 4 dB | 5.926 met | 6.103 met | 4.201 met | 4.403 met | 6.459 met | 6.357 met | 4.201, slow_transistors_fast_passives |
| sparam.gain_min_rev_db | band_gain_rev | at least 4 dB | 5.925 met | 6.103 met | 4.201 met | 4.403 met | 6.458 met | 6.357 met | 4.201, slow_transistors_fast_passives |
| sparam.s11_max_fwd_db | band_s11_fwd | at most -6 dB | -6.068 met | -7.012 met | -6.943 met | -6.98 met | -6.234 met | -6.253 met | -6.068, slow_cold_high_supply |
| sparam.s22_max_fwd_db | band_s22_fwd | at most -6 dB | -7.073 met | -8.48 met | -8.125 met | -7.981 met | -7.22 met | -7.212 met | -7.073, slow_cold_high_supply |
| sparam.s11_max_rev_db | band_s11_rev | at most -6 dB | -7.071 met | -8.478 met | -8.122 met | -7.979 met | -7.222 met | -7.213 met | -7.071, slow_cold_high_supply |
| sparam.s22_max_rev_db | band_s22_rev | at most -6 dB | -6.07 met | -7.015 met | -6.946 met | -6.983 met | -6.233 met | -6.252 met | -6.07, slow_cold_high_supply |
| sparam.iso_max_fwd_db | isolation_fwd | at most -15 dB | -16.74 met | -17.85 met | -17.16 met | -17.07 met | -16.63 met | -16.67 met | -16.63, fast_transistors_slow_passives |
| sparam.iso_max_rev_db | isolation_rev | at most -15 dB | -16.74 met | -17.85 met | -17.16 met | -17.07 met | -16.63 met | -16.67 met | -16.63, fast_transistors_slow_passives |
| sparam.gd_dev_fwd_ps | group_delay_fwd (stretch) | at most 10 ps | **14.81 missed, stretch** | **13.56 missed, stretch** | **14.34 missed, stretch** | **14.22 missed, stretch** | **12.69 missed, stretch** | **12.79 missed, stretch** | 14.81, slow_cold_high_supply |
| sparam.gd_dev_rev_ps | group_delay_rev (stretch) | at most 10 ps | **14.81 missed, stretch** | **13.55 missed, stretch** | **14.34 missed, stretch** | **14.22 missed, stretch** | **12.69 missed, stretch** | **12.79 missed, stretch** | 14.81, slow_cold_high_supply |
| sparam.gain_8g_fwd_db | no row | | 8.369 | 6.936 | 5.637 | 5.757 | 7.103 | 7.057 | |
| sparam.gain_8g_rev_db | no row | | 8.369 | 6.936 | 5.636 | 5.756 | 7.103 | 7.056 | |
| sparam.s11_8g_fwd_db | no row | | -6.637 | -7.958 | -8.324 | -8.222 | -6.234 | -6.253 | |
| sparam.s22_8g_fwd_db | no row | | -7.963 | -9.311 | -9.704 | -9.699 | -7.22 | -7.212 | |
| sparam.stage_fwd_ma | no row | | 2.88 | 3.482 | 2.778 | 2.198 | 2.493 | 2.999 | |
| sparam.stage_rev_ma | no row | | 2.88 | 3.482 | 2.778 | 2.198 | 2.493 | 2.999 | |
| power.p_fwd_mw | power_fwd (row holds at tt) | at most 27 mW | 6.278 met | 6.559 met | 5.342 met | 3.989 met | 8.98 met | 11.15 met | 11.15, fast_transistors_slow_passives_hot_high_supply |
| power.p_rev_mw | power_rev (row holds at tt) | at most 27 mW | 6.287 met | 6.564 met | 5.347 met | 3.993 met | 8.992 met | 11.16 met | 11.16, fast_transistors_slow_passives_hot_high_supply |
| swing.idle_ua | idle_stage_off | at most 1 uA | 0.005923 met | 0.01141 met | 0.01349 met | 0.02593 met | 0.02045 met | 0.03278 met | 0.03278, fast_transistors_slow_passives_hot_high_supply |
| swing.vce_peak_v | breakdown_vce | at most 3.8 V | 1.781 met | 1.612 met | 1.635 met | 1.566 met | 1.799 met | 1.862 met | 1.862, fast_transistors_slow_passives_hot_high_supply |
| swing.veb_idle_v | breakdown_veb_idle | at most 1 V | 0.2903 met | 0.2787 met | 0.2178 met | 0.2239 met | 0.3947 met | 0.3886 met | 0.3947, fast_transistors_slow_passives |
| swing.vbe_idle_peak_v | no row | | 0.2544 | 0.2457 | 0.1819 | 0.1853 | 0.3686 | 0.3633 | |
| swing.port_peak_v | no row | | 0.2974 | 0.2881 | 0.2236 | 0.2284 | 0.4113 | 0.4055 | |

## Missed rows

| corner | row | figure | value | limit |
|---|---|---|---|---|
| slow_transistors_fast_passives | trim_gain_fwd | trim.gain_fwd_db | 6.965 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_gain_fwd | trim.gain_fwd_db | 6.965 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives | trim_gain_rev | trim.gain_rev_db | 6.965 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives_cold_low_supply | trim_gain_rev | trim.gain_rev_db | 6.965 | 8.5 to 9.5 dB |
| slow_transistors_fast_passives | hold_gain_fwd | hold.gain_fwd_db | 6.965 | 7.5 to 10.5 dB |
| slow_transistors_fast_passives_cold_low_supply | hold_gain_fwd | hold.gain_fwd_db | 7.139 | 7.5 to 10.5 dB |
| slow_transistors_fast_passives | hold_gain_rev | hold.gain_rev_db | 6.965 | 7.5 to 10.5 dB |
| slow_transistors_fast_passives_cold_low_supply | hold_gain_rev | hold.gain_rev_db | 7.139 | 7.5 to 10.5 dB |
| slow_cold_high_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 14.81 | at most 10 ps |
| fast_hot_low_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 13.56 | at most 10 ps |
| slow_transistors_fast_passives | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 14.34 | at most 10 ps |
| slow_transistors_fast_passives_cold_low_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 14.22 | at most 10 ps |
| fast_transistors_slow_passives | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 12.69 | at most 10 ps |
| fast_transistors_slow_passives_hot_high_supply | group_delay_fwd (stretch) | sparam.gd_dev_fwd_ps | 12.79 | at most 10 ps |
| slow_cold_high_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 14.81 | at most 10 ps |
| fast_hot_low_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 13.55 | at most 10 ps |
| slow_transistors_fast_passives | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 14.34 | at most 10 ps |
| slow_transistors_fast_passives_cold_low_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 14.22 | at most 10 ps |
| fast_transistors_slow_passives | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 12.69 | at most 10 ps |
| fast_transistors_slow_passives_hot_high_supply | group_delay_rev (stretch) | sparam.gd_dev_rev_ps | 12.79 | at most 10 ps |

## Failed runs

Every run simulated and printed every figure.

## Trim range with slow transistors and fast passives

At slow_transistors_fast_passives the trim search ends at code 15 with 6.97 dB in both
directions, against 8.5 to 9.5 dB. At -40 C and 1.425 V the same code holds 7.14 dB, against
7.5 to 10.5 dB. Every other row is met there, although the lowest band gain of 4.20 dB is only
0.2 dB above its limit. If these crossings are taken as process corners, trim_gain_fwd,
trim_gain_rev, hold_gain_fwd and hold_gain_rev miss at them with the present bias.

Each stage runs from the reference array of its direction. The bank current leaves that array
through the reference emitter resistor (rppd), the DAC current is steered into the same
resistor, and the stage, which has no emitter resistor, runs at about exp(drop/VT) times the
array's current density. The bank and DAC currents are copies of IPTAT, which does not follow
the rppd sheet resistance (234, 260 and 286 ohm/sq at bcs, typ and wcs), so the drop moves with
the resistor corner. At the locked corners this helps us, because the wcs resistors come with
the slow HBT and raise its current. At this crossing both lower the gain.

We split the loss on copies of the netlist in build/ with a short deck (operating point and S21
at 16 GHz, forward, 27 C, 1.5 V, MOS ss and HBT wcs). One group of resistors was moved to the
other corner by scaling its length by 286/234. These runs are not part of `make crossed`.

| resistors | capacitors | code | stage current | reference emitter drop | S21 at 16 GHz |
|---|---|---|---|---|---|
| wcs (slow corner) | wcs | 0 | 1.68 mA | 65.0 mV | 5.52 dB |
| wcs (slow corner) | wcs | 15 | 4.01 mA | 98.7 mV | 9.60 dB |
| bcs (the crossing) | bcs | 0 | 1.21 mA | 54.9 mV | 2.34 dB |
| bcs (the crossing) | bcs | 15 | 2.78 mA | 83.4 mV | 6.97 dB |
| bcs | wcs | 15 | 2.78 mA | 83.4 mV | 7.19 dB |
| wcs | bcs | 15 | 4.01 mA | 98.7 mV | 9.37 dB |
| bcs, reference emitter resistors at wcs | bcs | 15 | 4.01 mA | 98.7 mV | 8.51 dB |
| bcs, port de-Q resistors at wcs | bcs | 15 | 2.78 mA | 83.4 mV | 7.68 dB |

Of the 2.63 dB lost at code 15, the reference emitter resistor accounts for 1.55 dB (the stage
current falls by 31 %), the port de-Q resistors R_pA and R_pB for 0.72 dB and the MIM
capacitors for 0.23 dB. Even with the bias held at its wcs value the crossing reaches only
8.51 dB at code 15.

Moving the whole range up does not mend it. With the reference emitter resistors 15 % longer
at every corner, code 15 at the crossing gives 8.07 dB, code 0 at fast_transistors_slow_passives
gives 8.95 dB, and the trim span at the slow corner falls from 4.08 dB to 3.61 dB (6.83 to
10.44 dB), below the 4 dB of trim_span.

The opposite crossing, fast transistors with slow passives, trims at code 4 to 9.06 dB and
meets every row. Its largest step of 0.473 dB is the closest to the 0.5 dB limit of any corner
run here.

## Proposed mend

The reference drop has to stop following the rppd sheet resistance, and then the range has to
be centred again. We see two ways, and both need the design review before they are drawn.
The circuits were not changed.

1. Bias the bank and DAC from a current that scales as 1/R, made inside the macro from a
   voltage across a matched rppd. The drop then becomes a resistor ratio times that voltage.
   This moves the bias away from the bench PTAT reference as the specification words it, so
   it is a change of architecture.
2. Keep IPTAT, but keep the bank current out of the resistor that sets the drop, for example
   with the reference emitters grounded and the DAC current fed through a resistor in series
   with the stage bias. The code-0 current is then set by the ratio of stage and reference
   array areas, and only the DAC's share of the drop (about 34 mV at code 15) follows the
   sheet. Scaled from the measured 1.44 times the current for 15.3 mV, the bias loss at the
   crossing would fall from 1.55 dB to about 0.5 dB. This is an estimate and was not
   simulated. With the 0.95 dB that the passives in the RF path still cost, code 15 would give
   about 8 dB, so the top of the range also needs about 0.5 dB more, within the 0.5 dB step.

## Rows proposed for sign-off

Of the two crossings that the locked corners reach with `at = {vdd = ...}`, slow at 1.575 V and
fast at 1.425 V, only the port match comes out worse than at any locked corner. S11 forward and
S22 reverse read -6.068 and -6.070 dB at slow and 1.575 V, against -6.118 and -6.121 dB at slow
and 1.425 V, which leaves 0.07 dB to the -6 dB limit. Every other figure at these two crossings
lies within the worst of tt, slow and fast (ctrl_overlap rises from 0.0023 to 0.0025 V at fast
and 1.425 V, far inside 0.15 V). The locked corners were run once with the same runner for this
comparison (`python3 -m bidiramp.crossed --corner tt --corner slow --corner fast --out
build/locked`, 475 s), and gave no failed run and no missed row other than group delay. The
hold rows already run every corner at both ends of the supply and temperature range.

We propose these rows for `signoff/bidiramp.toml`. They add one sparam run with its trim search
at the slow corner and 1.575 V, about 3.5 minutes. `signoff validate` reads a copy of the
configuration with the first row added. S22 forward and S11 reverse move by the same 0.05 dB
but keep 1.07 dB of margin, so they get no row.

```toml
# port match at the top of the supply range, where the slow corner matches worst
[[spec]]
name = "band_s11_fwd_high_supply"
figure = "sparam.s11_max_fwd_db"
max = -6.0
unit = "dB"
about = "highest |S11| from 8 to 24 GHz, forward, slow corner at 1.575 V (extracted)"
corners = ["slow"]
at = {vdd = 1.575}
reason = "the slow corner at the top of the supply range matches worst of all corners"

[[spec]]
name = "band_s22_rev_high_supply"
figure = "sparam.s22_max_rev_db"
max = -6.0
unit = "dB"
about = "highest |S22| from 8 to 24 GHz, reverse, slow corner at 1.575 V (extracted)"
corners = ["slow"]
at = {vdd = 1.575}
reason = "the slow corner at the top of the supply range matches worst of all corners"
```

Written as `at = {vdd = [1.425, 1.575]}` at every corner instead, the same rows would cost six
sparam runs, about 20 core-minutes. The crossings of transistors and passives cannot be
written this way, because they need corners with their own `res`, `cap` and `hbt` keys.

## Not run

The noise, stab and toggle benches, the mismatch samples and the whole sign-off were not run at
the crossed corners. `make crossed CROSSED_CORE=schematic` was not run.

## Run times

| corner | bench | seconds | command |
|---|---|---|---|
| slow_cold_high_supply | trim and hold | 182 | `python3 -m bidiramp.trim hold --corner slow_cold_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/hold` |
| slow_cold_high_supply | sparam | 16 | `python3 -m bidiramp.bench benches/sparam.cir --code 12 --corner slow_cold_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/sparam` |
| fast_hot_low_supply | trim and hold | 188 | `python3 -m bidiramp.trim hold --corner fast_hot_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/hold` |
| fast_hot_low_supply | sparam | 32 | `python3 -m bidiramp.bench benches/sparam.cir --code 14 --corner fast_hot_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/sparam` |
| slow_transistors_fast_passives | trim and hold | 182 | `python3 -m bidiramp.trim hold --corner slow_transistors_fast_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/hold` |
| slow_transistors_fast_passives | sparam | 18 | `python3 -m bidiramp.bench benches/sparam.cir --code 15 --corner slow_transistors_fast_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/sparam` |
| slow_transistors_fast_passives_cold_low_supply | trim and hold | 180 | `python3 -m bidiramp.trim hold --corner slow_transistors_fast_passives_cold_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/hold` |
| slow_transistors_fast_passives_cold_low_supply | sparam | 13 | `python3 -m bidiramp.bench benches/sparam.cir --code 15 --corner slow_transistors_fast_passives_cold_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/sparam` |
| fast_transistors_slow_passives | trim and hold | 201 | `python3 -m bidiramp.trim hold --corner fast_transistors_slow_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/hold` |
| fast_transistors_slow_passives | sparam | 24 | `python3 -m bidiramp.bench benches/sparam.cir --code 4 --corner fast_transistors_slow_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/sparam` |
| fast_transistors_slow_passives_hot_high_supply | trim and hold | 199 | `python3 -m bidiramp.trim hold --corner fast_transistors_slow_passives_hot_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/hold` |
| fast_transistors_slow_passives_hot_high_supply | sparam | 26 | `python3 -m bidiramp.bench benches/sparam.cir --code 4 --corner fast_transistors_slow_passives_hot_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/sparam` |
| slow_cold_high_supply | swing | 157 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_cold_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/swing` |
| fast_hot_low_supply | swing | 164 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_hot_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/swing` |
| slow_transistors_fast_passives | swing | 139 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_transistors_fast_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/swing` |
| slow_transistors_fast_passives_cold_low_supply | swing | 133 | `python3 -m bidiramp.bench benches/swing.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/swing` |
| fast_transistors_slow_passives | swing | 132 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_transistors_slow_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/swing` |
| fast_transistors_slow_passives_hot_high_supply | swing | 156 | `python3 -m bidiramp.bench benches/swing.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/swing` |
| slow_cold_high_supply | power | 51 | `python3 -m bidiramp.bench benches/power.cir --corner slow_cold_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_cold_high_supply/power` |
| fast_hot_low_supply | power | 65 | `python3 -m bidiramp.bench benches/power.cir --corner fast_hot_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_hot_low_supply/power` |
| slow_transistors_fast_passives | power | 50 | `python3 -m bidiramp.bench benches/power.cir --corner slow_transistors_fast_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives/power` |
| slow_transistors_fast_passives_cold_low_supply | power | 57 | `python3 -m bidiramp.bench benches/power.cir --corner slow_transistors_fast_passives_cold_low_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/slow_transistors_fast_passives_cold_low_supply/power` |
| fast_transistors_slow_passives | power | 58 | `python3 -m bidiramp.bench benches/power.cir --corner fast_transistors_slow_passives --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives/power` |
| fast_transistors_slow_passives_hot_high_supply | power | 62 | `python3 -m bidiramp.bench benches/power.cir --corner fast_transistors_slow_passives_hot_high_supply --netlist build/crossed/cells_extracted.spice --run-dir build/crossed/fast_transistors_slow_passives_hot_high_supply/power` |
| slow_cold_high_supply | ctrl | 5 | `ngspice -b build/crossed/slow_cold_high_supply/ctrl/ctrl.cir` |
| fast_hot_low_supply | ctrl | 3 | `ngspice -b build/crossed/fast_hot_low_supply/ctrl/ctrl.cir` |
| slow_transistors_fast_passives | ctrl | 5 | `ngspice -b build/crossed/slow_transistors_fast_passives/ctrl/ctrl.cir` |
| slow_transistors_fast_passives_cold_low_supply | ctrl | 6 | `ngspice -b build/crossed/slow_transistors_fast_passives_cold_low_supply/ctrl/ctrl.cir` |
| fast_transistors_slow_passives | ctrl | 3 | `ngspice -b build/crossed/fast_transistors_slow_passives/ctrl/ctrl.cir` |
| fast_transistors_slow_passives_hot_high_supply | ctrl | 4 | `ngspice -b build/crossed/fast_transistors_slow_passives_hot_high_supply/ctrl/ctrl.cir` |
