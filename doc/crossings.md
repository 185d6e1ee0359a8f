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
| ff_hot_low | alpha | positive_before=0.19141, positive_after=0.18352, negative_before=-0.19091, negative_after=-0.17667, alpha=0.99814 | alpha, met on the schematic: 0.998138 (at least 0.995) at ff_hot_low | 05d20f8 |
| ff_hot_low | loop | ugf=4.0922e+07..1.3596e+08, phase=-124.09..-88.652, pm_cm_deg=63.329..75.656, pm_dm_deg=55.912..91.348 | pm_dm, met on the schematic: 55.9123 deg (at least 55) at ff_hot_low; 48 values from 55.912 to 91.348<br>pm_cm, met on the schematic: 63.3286 deg (at least 55) at ff_hot_low; 48 values from 63.329 to 75.656 | d845780 |
| ff_hot_low | startup | forced_level=1.5423, ramp_settled=1.3011e-06, forced_settled=1.6477e-06, first_period_cm_mv=2.9596, cm_ramp_mv=3.8793, cm_forced_mv=3.2179, cm_error_mv=3.8793, supply_ua=1173, supply_forced_ua=1174.8, settle_ns=301.08 | startup, met on the schematic: 301.08 ns (at most 1280) at ff_hot_low | 05b535a |
| ff_hot_low | latch | none | latch_offset, met on the schematic: 9.414279 mV (at least -15, at most 15) at ff_hot_low, 3sigma of 20 samples; 2 values from -9.3643 to 9.4143 | 05b535a |
| ff_hot_low | offset | none | offset, met on the schematic: 0.8716266 mV (at least -1, at most 1) at ff_hot_low, 3sigma of 3 samples; 2 values from -0.86944 to 0.87163 | 05b535a |
| ff_hot_low | gain | none | gain_27c, missed on the schematic: 15.315 (at least 15.68, at most 16.32) at ff_hot_low temp=85.0 vdd=1.62<br>gain_pvt, met on the schematic: 15.315 (at least 14.72, at most 17.28) at ff_hot_low temp=85.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ff_hot_low temp=85.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain_channel4, gain_code_with_blank_channel4, held_offset_mv_channel4, period_memory_pct_channel4, gain_channel1, gain_code_with_blank_channel1 and 8 more); see build/exp/cross/ff_hot_low.gain/spec/gain/ff_hot_low_temp_85.0_vdd_1.62/command.log<br>gain_27c_skew, missed on the schematic: 15.315 (at least 15.68, at most 16.32) at ff_hot_low temp=85.0 vdd=1.62<br>gain_pvt_skew, met on the schematic: 15.315 (at least 14.72, at most 17.28) at ff_hot_low temp=85.0 vdd=1.62<br>run failed, exit 1 | d845780 |
| ss_cold_low | alpha | positive_before=0.20773, positive_after=0.20485, negative_before=-0.20748, negative_after=-0.19678, alpha=0.99896 | alpha, met on the schematic: 0.998961 (at least 0.995) at ss_cold_low | 05d20f8 |
| ss_cold_low | loop | ugf=5.8941e+07..1.8787e+08, phase=-126.49..-83.832, pm_cm_deg=63.049..74.417, pm_dm_deg=53.512..96.168 | pm_dm, missed on the schematic: 53.512 deg (at least 55) at ss_cold_low; 48 values from 53.512 to 96.168, 3 outside<br>pm_cm, met on the schematic: 63.049 deg (at least 55) at ss_cold_low; 48 values from 63.049 to 74.417<br>run failed, exit 1 | d845780 |
| ss_cold_low | startup | forced_level=1.5182, ramp_settled=1.2782e-06, forced_settled=1.6414e-06, first_period_cm_mv=-8.6869, cm_ramp_mv=-9.5535, cm_forced_mv=-9.667, cm_error_mv=-9.667, supply_ua=858.79, supply_forced_ua=858.91, settle_ns=278.18 | startup, met on the schematic: 278.175 ns (at most 1280) at ss_cold_low | 05b535a |
| ss_cold_low | latch | none | latch_offset, met on the schematic: -10.24138 mV (at least -15, at most 15) at ss_cold_low, 3sigma of 20 samples; 2 values from -10.241 to 9.5414 | 05b535a |
| ss_cold_low | offset | none | offset, met on the schematic: 0.705367 mV (at least -1, at most 1) at ss_cold_low, 3sigma of 3 samples; 2 values from -0.4007 to 0.70537 | 05b535a |
| ss_cold_low | gain | none | gain_27c, missed on the schematic: 17.065 (at least 15.68, at most 16.32) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_pvt, met on the schematic: 17.065 (at least 14.72, at most 17.28) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ss_cold_low temp=-40.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain_channel4, gain_code_with_blank_channel4, held_offset_mv_channel4, period_memory_pct_channel4, gain_channel1, gain_code_with_blank_channel1 and 8 more); see build/exp/cross/ss_cold_low.gain/spec/gain/ss_cold_low_temp_-40.0_vdd_1.62/command.log<br>gain_27c_skew, missed on the schematic: 17.153 (at least 15.68, at most 16.32) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_pvt_skew, met on the schematic: 17.153 (at least 14.72, at most 17.28) at ss_cold_low temp=-40.0 vdd=1.62<br>run failed, exit 1 | d845780 |
| ff_hot_high | alpha | positive_before=0.11491, positive_after=0.10566, negative_before=-0.11418, negative_after=-0.1002, alpha=0.99666 | alpha, met on the schematic: 0.996664 (at least 0.995) at ff_hot_high | 05d20f8 |
| ff_hot_high | loop | ugf=3.2564e+07..1.5606e+08, phase=-106.77..-84.283, pm_cm_deg=81.587..91.057, pm_dm_deg=73.234..95.717 | pm_dm, met on the schematic: 73.2337 deg (at least 55) at ff_hot_high; 48 values from 73.234 to 95.717<br>pm_cm, met on the schematic: 81.58734 deg (at least 55) at ff_hot_high; 48 values from 81.587 to 91.057 | d845780 |
| ff_hot_high | startup | forced_level=1.8605, ramp_settled=1.324e-06, forced_settled=1.6478e-06, first_period_cm_mv=8.0213, cm_ramp_mv=10.102, cm_forced_mv=9.417, cm_error_mv=10.102, supply_ua=1365.3, supply_forced_ua=1366.9, settle_ns=323.96 | startup, met on the schematic: 323.957 ns (at most 1280) at ff_hot_high | 05b535a |
| ff_hot_high | latch | none | latch_offset, met on the schematic: 10.64799 mV (at least -15, at most 15) at ff_hot_high, 3sigma of 20 samples; 2 values from -10.248 to 10.648 | 05b535a |
| ff_hot_high | offset | none | offset, met on the schematic: 0.5114196 mV (at least -1, at most 1) at ff_hot_high, 3sigma of 3 samples; 2 values from 0.10539 to 0.51142 | 9902832 |
| ff_hot_high | gain | none | gain_27c, missed on the schematic: 14.962 (at least 15.68, at most 16.32) at ff_hot_high temp=85.0 vdd=1.98<br>gain_pvt, met on the schematic: 14.962 (at least 14.72, at most 17.28) at ff_hot_high temp=85.0 vdd=1.98<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ff_hot_high temp=85.0 vdd=1.98, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain_channel4, gain_code_with_blank_channel4, held_offset_mv_channel4, period_memory_pct_channel4, gain_channel1, gain_code_with_blank_channel1 and 8 more); see build/exp/cross/ff_hot_high.gain/spec/gain/ff_hot_high_temp_85.0_vdd_1.98/command.log<br>gain_27c_skew, missed on the schematic: 14.919 (at least 15.68, at most 16.32) at ff_hot_high temp=85.0 vdd=1.98<br>gain_pvt_skew, met on the schematic: 14.919 (at least 14.72, at most 17.28) at ff_hot_high temp=85.0 vdd=1.98<br>run failed, exit 1 | d845780 |
| ss_hot_high | alpha | positive_before=0.11565, positive_after=0.10684, negative_before=-0.11552, negative_after=-0.10252, alpha=0.99691 | alpha, met on the schematic: 0.996909 (at least 0.995) at ss_hot_high | 05d20f8 |
| ss_hot_high | loop | ugf=3.8363e+07..1.3153e+08, phase=-111.74..-78.348, pm_cm_deg=80.148..86.756, pm_dm_deg=68.261..101.65 | pm_dm, met on the schematic: 68.2612 deg (at least 55) at ss_hot_high; 48 values from 68.261 to 101.65<br>pm_cm, met on the schematic: 80.14791 deg (at least 55) at ss_hot_high; 48 values from 80.148 to 86.756 | d845780 |
| ss_hot_high | startup | forced_level=1.5514, ramp_settled=1.3047e-06, forced_settled=1.6493e-06, first_period_cm_mv=0.11416, cm_ramp_mv=0.59745, cm_forced_mv=-0.019108, cm_error_mv=0.59745, supply_ua=1079.2, supply_forced_ua=1080.5, settle_ns=304.71 | startup, met on the schematic: 304.713 ns (at most 1280) at ss_hot_high | 05b535a |
| ss_hot_high | latch | none | latch_offset, met on the schematic: -9.940873 mV (at least -15, at most 15) at ss_hot_high, 3sigma of 20 samples; 2 values from -9.9409 to 9.2159 | 05b535a |
| ss_hot_high | offset | none | offset, met on the schematic: 0.9463969 mV (at least -1, at most 1) at ss_hot_high, 3sigma of 3 samples; 2 values from -0.68118 to 0.9464 | 05b535a |
| ss_hot_high | gain | none | gain_27c, missed on the schematic: 14.924 (at least 15.68, at most 16.32) at ss_hot_high temp=85.0 vdd=1.62<br>gain_pvt, met on the schematic: 14.924 (at least 14.72, at most 17.28) at ss_hot_high temp=85.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ss_hot_high temp=85.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: trim_code, gain_model, gain_channel4, gain_code_with_blank_channel4, held_offset_mv_channel4, period_memory_pct_channel4, gain_channel1, gain_code_with_blank_channel1 and 8 more); see build/exp/cross/ss_hot_high.gain/spec/gain/ss_hot_high_temp_85.0_vdd_1.62/command.log<br>gain_27c_skew, missed on the schematic: 14.837 (at least 15.68, at most 16.32) at ss_hot_high temp=85.0 vdd=1.62<br>gain_pvt_skew, met on the schematic: 14.837 (at least 14.72, at most 17.28) at ss_hot_high temp=85.0 vdd=1.62<br>run failed, exit 1 | d845780 |
