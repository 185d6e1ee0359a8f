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
| ff_hot_low | alpha | positive_before=0.20576, positive_after=0.19528, negative_before=-0.20649, negative_after=-0.18115, alpha=0.99716 | alpha, met on the schematic: 0.997164 (at least 0.995) at ff_hot_low | 285fd79 |
| ff_hot_low | loop | ugf=6.5451e+07..1.5564e+08, phase=-121.7..-99.439, pm_cm_deg=76.725..79.125, pm_dm_deg=58.305..80.561 | pm_dm, met on the schematic: 58.3046 deg (at least 55) at ff_hot_low; 6 values from 58.305 to 80.561<br>pm_cm, met on the schematic: 76.7245 deg (at least 55) at ff_hot_low; 6 values from 76.725 to 79.125 | 285fd79 |
| ff_hot_low | startup | the measure forced_settled found nothing, and other figures rest on it; see build/signoff/crossings.ff_hot_low.startup/spec/startup/ff_hot_low/run.log | startup, not measured: 1 of 1 runs gave no value: at ff_hot_low, the measure forced_settled found nothing, and other figures rest on it; see build/signoff/crossings.ff_hot_low.startup/spec/startup/ff_hot_low/run.log<br>run failed, exit 1 | 285fd79 |
| ff_hot_low | latch | none | latch_offset, met on the schematic: 9.414279 mV (at least -15, at most 15) at ff_hot_low, 3sigma of 20 samples; 2 values from -9.3643 to 9.4143 | 285fd79 |
| ff_hot_low | offset | none | offset, missed on the schematic: 1.220776 mV (at least -1, at most 1) at ff_hot_low, 3sigma of 3 samples; 2 values from -0.39575 to 1.2208, 1 outside<br>run failed, exit 1 | 285fd79 |
| ff_hot_low | gain | none | gain_27c, missed on the schematic: 15.394 (at least 15.68, at most 16.32) at ff_hot_low temp=85.0 vdd=1.62<br>gain_pvt, met on the schematic: 15.394 (at least 14.72, at most 17.28) at ff_hot_low temp=85.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ff_hot_low temp=85.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: gain_code0, gain_code1, gain_code2, gain_estimate, trim_code, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.ff_hot_low.gain/spec/gain/ff_hot_low_temp_85.0_vdd_1.62/command.log<br>run failed, exit 1 | 285fd79 |
| ss_cold_low | alpha | positive_before=0.22284, positive_after=0.21877, negative_before=-0.22166, negative_after=-0.20367, alpha=0.99841 | alpha, met on the schematic: 0.998411 (at least 0.995) at ss_cold_low | 285fd79 |
| ss_cold_low | loop | ugf=1.1005e+08..2.1234e+08, phase=-124.78..-101.87, pm_cm_deg=76.678..78.131, pm_dm_deg=55.215..77.927 | pm_dm, met on the schematic: 55.2152 deg (at least 55) at ss_cold_low; 6 values from 55.215 to 77.927<br>pm_cm, met on the schematic: 76.6776 deg (at least 55) at ss_cold_low; 6 values from 76.678 to 78.131 | 285fd79 |
| ss_cold_low | startup | forced_level=1.5845, ramp_settled=1.3174e-06, forced_settled=1.6188e-06, first_period_cm_mv=11.553, settle_ns=317.39 | startup, met on the schematic: 317.395 ns (at most 1280) at ss_cold_low | 285fd79 |
| ss_cold_low | latch | none | latch_offset, met on the schematic: -10.24138 mV (at least -15, at most 15) at ss_cold_low, 3sigma of 20 samples; 2 values from -10.241 to 9.5414 | 285fd79 |
| ss_cold_low | offset | none | offset, met on the schematic: 0.6190782 mV (at least -1, at most 1) at ss_cold_low, 3sigma of 3 samples; 2 values from 0.13943 to 0.61908 | 285fd79 |
| ss_cold_low | gain | none | gain_27c, missed on the schematic: 17.077 (at least 15.68, at most 16.32) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_pvt, met on the schematic: 17.077 (at least 14.72, at most 17.28) at ss_cold_low temp=-40.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ss_cold_low temp=-40.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: gain_code2, gain_code1, gain_code0, gain_estimate, trim_code, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.ss_cold_low.gain/spec/gain/ss_cold_low_temp_-40.0_vdd_1.62/command.log<br>run failed, exit 1 | 285fd79 |
| ff_hot_high | alpha | positive_before=0.12322, positive_after=0.11078, negative_before=-0.12197, negative_after=-0.097827, alpha=0.99496 | alpha, missed on the schematic: 0.994962 (at least 0.995) at ff_hot_high<br>run failed, exit 1 | 285fd79 |
| ff_hot_high | loop | ugf=4.7226e+07..2.1843e+08, phase=-107.58..-81.153, pm_cm_deg=92.007..94.714, pm_dm_deg=72.423..98.847 | pm_dm, met on the schematic: 72.423 deg (at least 55) at ff_hot_high; 6 values from 72.423 to 98.847<br>pm_cm, met on the schematic: 92.00726 deg (at least 55) at ff_hot_high; 6 values from 92.007 to 94.714 | 285fd79 |
| ff_hot_high | startup | the measure forced_settled found nothing, and other figures rest on it; see build/signoff/crossings.ff_hot_high.startup/spec/startup/ff_hot_high/run.log | startup, not measured: 1 of 1 runs gave no value: at ff_hot_high, the measure forced_settled found nothing, and other figures rest on it; see build/signoff/crossings.ff_hot_high.startup/spec/startup/ff_hot_high/run.log<br>run failed, exit 1 | 285fd79 |
| ff_hot_high | latch | none | latch_offset, met on the schematic: 10.64799 mV (at least -15, at most 15) at ff_hot_high, 3sigma of 20 samples; 2 values from -10.248 to 10.648 | 285fd79 |
| ff_hot_high | offset | none | offset, missed on the schematic: 1.24965 mV (at least -1, at most 1) at ff_hot_high, 3sigma of 3 samples; 2 values from -0.69073 to 1.2496, 1 outside<br>run failed, exit 1 | 285fd79 |
| ff_hot_high | gain | none | gain_27c, missed on the schematic: 15.032 (at least 15.68, at most 16.32) at ff_hot_high temp=85.0 vdd=1.98<br>gain_pvt, met on the schematic: 15.032 (at least 14.72, at most 17.28) at ff_hot_high temp=85.0 vdd=1.98<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ff_hot_high temp=85.0 vdd=1.98, no line 'gain_untrimmed = number' was printed (only: gain_code13, gain_code14, gain_code15, gain_estimate, trim_code, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.ff_hot_high.gain/spec/gain/ff_hot_high_temp_85.0_vdd_1.98/command.log<br>run failed, exit 1 | 285fd79 |
| ss_hot_high | alpha | positive_before=0.12428, positive_after=0.11379, negative_before=-0.12681, negative_after=-0.10462, alpha=0.99565 | alpha, met on the schematic: 0.995652 (at least 0.995) at ss_hot_high | 285fd79 |
| ss_hot_high | loop | ugf=6.0041e+07..1.4273e+08, phase=-116.48..-87.21, pm_cm_deg=91.107..92.79, pm_dm_deg=63.522..83.631 | pm_dm, met on the schematic: 63.5216 deg (at least 55) at ss_hot_high; 6 values from 63.522 to 83.631<br>pm_cm, met on the schematic: 91.10693 deg (at least 55) at ss_hot_high; 6 values from 91.107 to 92.79 | 285fd79 |
| ss_hot_high | startup | forced_level=1.5963, ramp_settled=1.341e-06, forced_settled=1.646e-06, first_period_cm_mv=10.428, settle_ns=340.97 | startup, met on the schematic: 340.971 ns (at most 1280) at ss_hot_high | 285fd79 |
| ss_hot_high | latch | none | latch_offset, met on the schematic: -9.940873 mV (at least -15, at most 15) at ss_hot_high, 3sigma of 20 samples; 2 values from -9.9409 to 9.2159 | 285fd79 |
| ss_hot_high | offset | none | offset, met on the schematic: 0.9921716 mV (at least -1, at most 1) at ss_hot_high, 3sigma of 3 samples; 2 values from -0.2121 to 0.99217 | 285fd79 |
| ss_hot_high | gain | none | gain_27c, missed on the schematic: 14.837 (at least 15.68, at most 16.32) at ss_hot_high temp=85.0 vdd=1.62<br>gain_pvt, met on the schematic: 14.837 (at least 14.72, at most 17.28) at ss_hot_high temp=85.0 vdd=1.62<br>gain_untrimmed, not measured: 1 of 1 runs gave no value: at ss_hot_high temp=85.0 vdd=1.62, no line 'gain_untrimmed = number' was printed (only: gain_code13, gain_code14, gain_code15, gain_estimate, trim_code, gain, held_offset_mv, period_memory_pct); see build/signoff/crossings.ss_hot_high.gain/spec/gain/ss_hot_high_temp_85.0_vdd_1.62/command.log<br>run failed, exit 1 | 285fd79 |
