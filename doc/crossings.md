# Crossings

Each block's shortest bench is run once, outside CI, at the crossings of process, supply, temperature and passives that the specification's ranges allow. The corners are in tests/crossings/crossings.toml, which includes signoff/correlator.toml, and `make -j6 crossings` runs every bench at every corner and writes this page with tiscode/crossings.py.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_hot_high | ff | 1.98 V | 85 C | high |
| ss_hot_high | ss | 1.62 V | 85 C | high |

The whole target has not yet run to its end on the final circuit. A run started at commit b9b5e8f beside the clean-clone CI run was stopped to give CI the machine, so the table below gathers the runs that did finish, each with its commit and netlist. "Extracted blocks" means the loop bench on ota, cmfb, swap, reset_switch and rtrim extracted one by one, with the core-level wiring of the core's extraction in the deck; "extracted core" means the core extracted whole. The op-amp's Miller capacitors and output reference changed at 40c5d5d (Cc 13 x 13 um, xbon w = 8 um), so earlier alpha and startup figures are of the circuit before that change.

| Corner | Bench | Figure | Limit | Netlist | Commit |
|---|---|---|---|---|---|
| ff_hot_low | loop | pm_dm 58.2 deg, pm_cm 76.7 deg (worst of 6) | at least 55 | extracted blocks | b9b5e8f |
| ss_cold_low | loop | pm_dm 55.2 deg, pm_cm 76.7 deg | at least 55 | extracted blocks | 40c5d5d (its files, run before it was made) |
| ff_hot_high | loop | pm_dm 72.5 deg, pm_cm 92.0 deg | at least 55 | extracted blocks | 40c5d5d (its files, run before it was made) |
| ss_hot_high | loop | pm_dm 63.5 deg, pm_cm 91.1 deg | at least 55 | extracted blocks | 40c5d5d (its files, run before it was made) |
| ff_hot_low | latch | 9.41 mV, 3 sigma of 20 seeds | within +/-15 mV | schematic | b9b5e8f |
| ss_cold_low | latch | -10.24 mV, 3 sigma of 20 seeds | within +/-15 mV | schematic | 166a61d |
| ff_hot_high | latch | 10.65 mV, 3 sigma of 20 seeds | within +/-15 mV | schematic | 166a61d |
| ff_hot_low | alpha | 0.99805 | at least 0.995 | extracted core | 166a61d |
| ss_cold_low | alpha | 0.99784 | at least 0.995 | extracted core | 166a61d with the op-amp change in progress |
| ff_hot_low | alpha, startup | 0.99957, 943.5 ns | 0.995, 1280 ns | schematics | 5abe3ce |
| ss_cold_low | alpha, startup | 0.99952, 894.5 ns | 0.995, 1280 ns | schematics | 5abe3ce |
| ff_hot_high | alpha, startup | 0.99876, 943.9 ns | 0.995, 1280 ns | schematics | 5abe3ce |
| ss_hot_high | alpha, startup | 0.99888, 350.9 ns | 0.995, 1280 ns | schematics | 5abe3ce |
| ff_hot_low | rtrim charge per chip | least of 16 codes 99.95% | at least 99% | schematic | 5a4bc19 |

The startup figures of 5abe3ce were read with the old window, which ended inside the first period (doc/failures.md). Not run to the end on any netlist: offset on three seeds and gain at one point at the four crossings, latch at ss_hot_high, and alpha and startup on the extracted core with the final op-amp. These stay listed in signoff/pending.
