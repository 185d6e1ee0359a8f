# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of process, supply, temperature and passives that the specification's ranges allow, from tests/crossings/crossings.toml (`make -j6 crossings`, or the same `signoff sim` calls with the corners side by side, each into its own folder); each row names the commit it ran on, with +changes where the circuit files differed from it. The drawn core and its blocks run from their extractions, as in signoff/correlator.toml, and the other blocks from their schematics (signoff's row lines say 'on the schematic' for every run of this kind of configuration). A row line says whether the locked limit holds at that corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_hot_high | ff | 1.98 V | 85 C | high |
| ss_hot_high | ss | 1.62 V | 85 C | high |

| Corner | Bench | Figures | Rows | Commit |
|---|---|---|---|---|
| ff_hot_low | alpha | positive_before=0.19458, positive_after=0.17909, negative_before=-0.19344, negative_after=-0.17064, alpha=0.99676 | alpha, met on the schematic: 0.996759 (at least 0.995) at ff_hot_low | bc48a49 |
| ff_hot_low | loop | ugf=4.0659e+07..1.3566e+08, phase=-127.98..-90.844, pm_cm_deg=63.996..76.497, pm_dm_deg=52.02..89.156 | pm_dm, missed on the schematic: 52.0201 deg (at least 55) at ff_hot_low; 48 values from 52.02 to 89.156, 6 outside<br>pm_cm, met on the schematic: 63.9956 deg (at least 55) at ff_hot_low; 48 values from 63.996 to 76.497<br>run failed, exit 1 | 5d475fc |
| ff_hot_low | startup | forced_level=1.5423, ramp_settled=1.3011e-06, forced_settled=1.6477e-06, first_period_cm_mv=2.9596, cm_ramp_mv=3.8793, cm_forced_mv=3.2179, cm_error_mv=3.8793, supply_ua=1173, supply_forced_ua=1174.8, settle_ns=301.08 | startup, met on the schematic: 301.08 ns (at most 1280) at ff_hot_low | 05b535a |
| ff_hot_low | latch | none | latch_offset, met on the schematic: 9.414279 mV (at least -15, at most 15) at ff_hot_low, 3sigma of 20 samples; 2 values from -9.3643 to 9.4143 | 05b535a |
| ff_hot_low | offset | none | offset, met on the schematic: 0.8716266 mV (at least -1, at most 1) at ff_hot_low, 3sigma of 3 samples; 2 values from -0.86944 to 0.87163 | 05b535a |
| ff_hot_low | gain | none | gain_27c, missed on the schematic: 15.357 (at least 15.68, at most 16.32) at ff_hot_low temp=85.0 vdd=1.62<br>gain_pvt, met on the schematic: 15.357 (at least 14.72, at most 17.28) at ff_hot_low temp=85.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ff_hot_low temp=85.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.sim.gain/spec/gain/ff_hot_low_temp_85.0_vdd_1.62/command.log<br>run failed, exit 1 | 05b535a |
| ss_cold_low | alpha | positive_before=0.21126, positive_after=0.20545, negative_before=-0.21032, negative_after=-0.19511, alpha=0.9984 | alpha, met on the schematic: 0.998403 (at least 0.995) at ss_cold_low | bc48a49 |
| ss_cold_low | loop | ugf=5.8865e+07..1.841e+08, phase=-131.19..-88.76, pm_cm_deg=64.747..75.855, pm_dm_deg=48.809..91.24 | pm_dm, missed on the schematic: 48.8093 deg (at least 55) at ss_cold_low; 48 values from 48.809 to 91.24, 6 outside<br>pm_cm, met on the schematic: 64.7468 deg (at least 55) at ss_cold_low; 48 values from 64.747 to 75.855<br>run failed, exit 1 | 51d6bd2 |
| ss_cold_low | startup | forced_level=1.5182, ramp_settled=1.2782e-06, forced_settled=1.6414e-06, first_period_cm_mv=-8.6869, cm_ramp_mv=-9.5535, cm_forced_mv=-9.667, cm_error_mv=-9.667, supply_ua=858.79, supply_forced_ua=858.91, settle_ns=278.18 | startup, met on the schematic: 278.175 ns (at most 1280) at ss_cold_low | 05b535a |
| ss_cold_low | latch | none | latch_offset, met on the schematic: -10.24138 mV (at least -15, at most 15) at ss_cold_low, 3sigma of 20 samples; 2 values from -10.241 to 9.5414 | 05b535a |
| ss_cold_low | offset | none | offset, met on the schematic: 0.705367 mV (at least -1, at most 1) at ss_cold_low, 3sigma of 3 samples; 2 values from -0.4007 to 0.70537 | 05b535a |
| ss_cold_low | gain | none | gain_27c, missed on the schematic: 17.142 (at least 15.68, at most 16.32) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_pvt, met on the schematic: 17.142 (at least 14.72, at most 17.28) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ss_cold_low temp=-40.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.sim.gain/spec/gain/ss_cold_low_temp_-40.0_vdd_1.62/command.log<br>run failed, exit 1 | 05b535a |
| ff_hot_high | alpha | positive_before=0.11712, positive_after=0.10057, negative_before=-0.11567, negative_after=-0.094721, alpha=0.99453 | alpha, missed on the schematic: 0.994527 (at least 0.995) at ff_hot_high<br>run failed, exit 1 | bc48a49 |
| ff_hot_high | loop | ugf=3.2456e+07..1.5638e+08, phase=-109.15..-85.491, pm_cm_deg=81.745..91.701, pm_dm_deg=70.849..94.509 | pm_dm, met on the schematic: 70.8492 deg (at least 55) at ff_hot_high; 48 values from 70.849 to 94.509<br>pm_cm, met on the schematic: 81.74465 deg (at least 55) at ff_hot_high; 48 values from 81.745 to 91.701 | 51d6bd2 |
| ff_hot_high | startup | forced_level=1.8605, ramp_settled=1.324e-06, forced_settled=1.6478e-06, first_period_cm_mv=8.0213, cm_ramp_mv=10.102, cm_forced_mv=9.417, cm_error_mv=10.102, supply_ua=1365.3, supply_forced_ua=1366.9, settle_ns=323.96 | startup, met on the schematic: 323.957 ns (at most 1280) at ff_hot_high | 05b535a |
| ff_hot_high | latch | none | latch_offset, met on the schematic: 10.64799 mV (at least -15, at most 15) at ff_hot_high, 3sigma of 20 samples; 2 values from -10.248 to 10.648 | 05b535a |
| ff_hot_high | offset | none | offset, met on the schematic: 0.5114196 mV (at least -1, at most 1) at ff_hot_high, 3sigma of 3 samples; 2 values from 0.10539 to 0.51142 | 9902832 |
| ff_hot_high | gain | none | gain_27c, missed on the schematic: 14.607 (at least 15.68, at most 16.32) at ff_hot_high temp=85.0 vdd=1.98<br>gain_pvt, missed on the schematic: 14.607 (at least 14.72, at most 17.28) at ff_hot_high temp=85.0 vdd=1.98<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ff_hot_high temp=85.0 vdd=1.98, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.sim.gain/spec/gain/ff_hot_high_temp_85.0_vdd_1.98/command.log<br>run failed, exit 1 | 9902832 |
| ss_hot_high | alpha | positive_before=0.11768, positive_after=0.10381, negative_before=-0.117, negative_after=-0.09833, alpha=0.99535 | alpha, met on the schematic: 0.995347 (at least 0.995) at ss_hot_high | bc48a49 |
| ss_hot_high | loop | ugf=3.7926e+07..1.2784e+08, phase=-117.36..-83.223, pm_cm_deg=80.684..87.829, pm_dm_deg=62.639..96.777 | pm_dm, met on the schematic: 62.6385 deg (at least 55) at ss_hot_high; 48 values from 62.639 to 96.777<br>pm_cm, met on the schematic: 80.68365 deg (at least 55) at ss_hot_high; 48 values from 80.684 to 87.829 | 51d6bd2 |
| ss_hot_high | startup | forced_level=1.5514, ramp_settled=1.3047e-06, forced_settled=1.6493e-06, first_period_cm_mv=0.11416, cm_ramp_mv=0.59745, cm_forced_mv=-0.019108, cm_error_mv=0.59745, supply_ua=1079.2, supply_forced_ua=1080.5, settle_ns=304.71 | startup, met on the schematic: 304.713 ns (at most 1280) at ss_hot_high | 05b535a |
| ss_hot_high | latch | none | latch_offset, met on the schematic: -9.940873 mV (at least -15, at most 15) at ss_hot_high, 3sigma of 20 samples; 2 values from -9.9409 to 9.2159 | 05b535a |
| ss_hot_high | offset | none | offset, met on the schematic: 0.9463969 mV (at least -1, at most 1) at ss_hot_high, 3sigma of 3 samples; 2 values from -0.68118 to 0.9464 | 05b535a |
| ss_hot_high | gain | none | gain_27c, missed on the schematic: 15 (at least 15.68, at most 16.32) at ss_hot_high temp=85.0 vdd=1.62<br>gain_pvt, met on the schematic: 15 (at least 14.72, at most 17.28) at ss_hot_high temp=85.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ss_hot_high temp=85.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.sim.gain/spec/gain/ss_hot_high_temp_85.0_vdd_1.62/command.log<br>run failed, exit 1 | 05b535a |
