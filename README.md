# tiscode-correlator

An analog code correlator for a SKY130 sensor-interface chip. Up to eight sensor channels share one differential line, each spread by its own cyclic shift of a 64-chip extended M-sequence at 50 Mcps. The correlator recovers one channel: it integrates the line through two trimmed res_high_po strings into a fully differential RC integrator whose two cap_mim_m3_1 capacitors are swapped at every code transition, so the line is integrated with the sign of the code and the op-amp offset sums to zero over the 32 high and 32 low chips. A StrongARM latch reads the voltage across each capacitor at the end of every 1.28 us period and a synthesised sequencer registers the sign as `data`.

```
 inp --[rtrim]--[blank]--+--[swap X]--+--Cf_a--+--[swap Y]--+-- ota outputs -- cmfb
 inn --[rtrim]--[blank]--+  ota inputs +--Cf_b--+  ya, yb    |
        |                                        +-- reset_switch: each Cf shorted plate to plate
        sel0..15                                 +-- latch (two-pair StrongARM on ya-xa and yb-xb) -- sequencer
 trim0..3 -- trimdec (static 4-to-16)
 ibias -- bias -- ota, cmfb
 clk, rst_n, chan -- sequencer (sky130_fd_sc_hd) -- kit buffers -- switchdrv -- swap, blank and reset switches
          [ core: rtrim x2, swap x2, Cf_a, Cf_b, reset_switch, ota, cmfb ]
```

## Results

| Row | Limit | Figure (worst) | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| alpha_core: retention per code transition, core alone | at least 0.995 | 0.99713 (to 0.99741) | ss_cold | extracted core | R9 | met |
| alpha: retention per code transition | at least 0.995 | 0.99725 (to 0.99743) | ff_hot | extracted core | R9 | met |
| offset: residual input-referred offset, absolute mean + 3 sigma, 20 seeds | within +/-1 mV | 1.025 mV (mean 0.191, sigma 0.278); 1.003 mV at ff_hot, 0.920 mV at tt | ss_cold | extracted core | R9 | missed at ss_cold and ff_hot, pending |
| gain_27c: correlation gain, trim set at 27 C | 15.68 to 16.32 | 15.814 (15.814 to 16.166; codes 7, 14 and 0) | tt, 27 C, 1.8 V | extracted core | R9 | met |
| gain_pvt: gain with the 27 C trim over supply and temperature | 14.72 to 17.28 | 14.837 (14.837 to 17.024) | ss_cold, 85 C, 1.62 V | extracted core | R9 | met |
| gain_untrimmed (reported) | none | 15.825 at tt (12.508 at ss_cold, 20.727 at ff_hot) | 27 C, 1.8 V | extracted core | R9 | reported |
| pm_dm: differential loop phase margin, latch load | at least 55 deg | 64.98 deg (64.98 to 90.61) | ss_cold | extracted blocks and core wiring | R9 | met |
| pm_cm: common-mode loop phase margin, latch load | at least 55 deg | 77.22 deg (77.22 to 98.14) | ff_hot | extracted blocks and core wiring | R9 | met |
| startup: output common mode within 20 mV of vcm | at most 1280 ns | 329.6 ns (277.2 to 329.6) | ss_cold | extracted core | R9 | met |
| decode_typical, decode: wrong or missing decisions, 5 mV among seven 5 mV interferers | 0 | 0 | tt, ss_cold, ff_hot | extracted core | R9 | met |
| power: supply power while decoding | at most 4 mW | 3.378 mW | tt | extracted core | R9 | met |
| latch_offset: latch input offset, absolute mean + 3 sigma, 20 seeds | within +/-15 mV | 8.81 mV | tt | schematic (the latch is not drawn) | R9 | met |
| model: model against extracted transistors | at most 3% | none | | | | pending, not built |
| noise (stretch): input-referred over one period, estimate from .noise | at most 100 uV | 81.8 uV (70.9 to 81.8) | ff_hot | extracted core | R9 | met (estimate) |
| logic_bench, logic_reset | 0 | none | | | | pending, not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | none | | | | pending, not built |

"Extracted core" is the core extracted whole from its layout (capacitance only) with the parallel fingers of each device merged into one instance (`make merged`, tiscode/merge_parallel.py), which signoff checks against the schematic before it simulates it; every row of signoff/correlator.toml that includes the core runs on it. "Extracted blocks and core wiring" is the loop bench on ota, cmfb, swap, reset_switch and rtrim extracted one by one, with the core-level wiring of the core's extraction written into the deck. "Schematics" are the drawn blocks' schematics, which carry no wire loads once drawn. The switch drivers, the trim decode, the bias, the latch and the kit output buffers are not drawn and run from their schematics with wire-load estimates everywhere.

| Run | What was run | Commit |
|---|---|---|
| R9 | `.ci/run` in a clean clone beside ../shared: `signoff run` on signoff/core.toml (SIGNOFF PASS) and signoff/correlator.toml (SIGNOFF OPEN, the offset row and the parts not built on the pending list), 4106 s on 8 cores | 9c5ad21 |

Earlier runs on the schematics are named in doc/design_review.rst and doc/gain_codes.md with their commits.

## Bench times

| Bench | Runs in CI | Minutes a run, measured | Where measured |
|---|---|---|---|
| gain | 15 | 12 to 13 at 27 C, 1.8 V (a search of 9 periods), 14 to 16 elsewhere (a search of 7 periods, then 4 at the run's own supply and temperature), eight runs side by side | R9 |
| offset | 60 | 2.4 to 3.4 (two periods), 167 CPU minutes in all | R9 |
| decode | 3 | 11.8 to 14.2 | R9 |
| power | 1 | 5.9 | R9 |
| alpha | 3, and 3 of alpha_core | 2.6 to 2.7 | R9 |
| loop, startup, noise, latch | 3, 3, 3, 20 | under 1 each | R9 |

The whole `.ci/run` R9 took 4106 s (68 minutes) on 8 cores: about 9 minutes for signoff/core.toml and 59 for signoff/correlator.toml, against the 30 minutes aimed at; it is listed in signoff/pending (ci_time).

## Ports, timing and operation

doc/datasheet.md gives the ports, the timing, the operation, the trim procedure, the model and the changes from the source design at 2.5 V, with the rows of the last CI run at each corner and the datasheet's plots.

## Tools and commands

The project needs the sign-off command `signoff` on the PATH, with ngspice, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, Magic, Netgen and KLayout, and the Python packages of requirements.txt (pytest, cocotb for the sequencer's logic bench, matplotlib for the plots). Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which the check prints.

| Command | What it does |
|---|---|
| `make signoff` | The main job: builds the sequencer for co-simulation, takes it through the stock OpenROAD flow to a routed kit-cell netlist, draws and extracts the core, then runs `signoff run` on every configuration in signoff/ side by side and prints signoff/pending |
| `make check` | The tests, as CI runs them (`.ci/run` installs what they need and calls this): the build, the sequencer testbench in Icarus, pytest, and the main job; it fails on `SIGNOFF FAIL` or any failing step |

While designing, one bench runs at one corner with `make sim BENCH=loop CORNER=ss_cold` (`signoff sim signoff/correlator.toml BENCH --corner CORNER`). Records too long for CI are make targets whose results go into doc/:

| Command | Record |
|---|---|
| `make rtrim-charge` | doc/rtrim.md, charge per chip of every trim code against a steady line |
| `make gain-codes` | doc/gain_codes.md, the gain at all 16 codes at 27 C and 1.8 V at tt, ss_cold and ff_hot |
| `make -j6 crossings` | doc/crossings.md, each block's shortest bench at the crossings of process, supply, temperature and passives (tests/crossings/crossings.toml) |
| `make layout-image` | doc/core_layout.png, the drawn core |
| `make gain-search` | the trim procedure's code against the transistor search of three codes at 27 C and 1.8 V at tt, ss_cold and ff_hot (doc/datasheet.md, trim procedure) |
| `make model-records` | doc/model_records.md, the model's linearity, decision margin, trimmed gain of 1,000 drawn parts and the source design's offset test |
| `make period-wave` | one period's held output at tt beside the model, for the datasheet's plot |
| `make datasheet-plots` | doc/datasheet_*.png from the records above |

## Layout

The integrator core is drawn in Magic by one script, layout/core.tcl, which places the kit's devices and draws every wire. `make layout` writes each block (ota, cmfb, swap, reset_switch, rtrim and the capacitor array) as its own cell and then the core into build/layout/. The op-amp input pair is laid out A B B A with dummies, each cmfb pair is common-centroid over two rows with dummies, Cf_a and Cf_b are eight 10 x 10 um MIM units in the pattern A B B A / B A A B with their top plates on the X side, the two strings sit side by side at the same height, and the X and Y swap networks are mirrored about the central channel. The spines of the plates and summing nodes run in an order that is its own mirror image under the exchange of the two halves (xa sumb suma xb on one side, ya outn outp yb on the other), so each plate couples to the other half's signals as its twin does. Every size is one line in the table at the top of the script.

![core layout](doc/core_layout.png)

signoff/core.toml (kind analog) holds the core and its blocks to zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and a capacitance-only extraction, and runs alpha_core on the extracted core. In signoff/correlator.toml the same layouts replace the schematics, so every deck that includes the core simulates its extraction, with the parallel fingers of each device merged into one instance whose m and mult are the finger count (`make merged`); signoff matches that netlist against the schematic before it simulates it. The loop bench cuts the loop inside the core, so it runs on the blocks extracted one by one (ota, cmfb, swap, reset_switch, rtrim), and the core-level wires between them (plates, outputs and summing nodes) are capacitors written in the deck from the core's extraction. The switch drivers, the trim decode, the bias and the latch are not drawn and keep wire-load estimates in their schematics.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: ota, cmfb, swap, reset_switch, rtrim, trimdec, switchdrv, bias, latch; core.spice (the drawn integrator core) and correlator.spice are the levels above |
| rtl/ | sequencer.sv, the Yosys script and the gate-netlist writer |
| flow/ | The stock OpenROAD flow's configuration of the sequencer, its constraints and the scripts that time the routed design and write its netlist |
| benches/ | ngspice decks, one a bench, and common.spice, the supplies, references and line source impedance that they share |
| tiscode/ | Python: the code, the stimulus generator, measurements, the model and its bench, the trim procedure, the gain bench, the logic, reset and flow benches, the records, the trim table, the finger merge of the extracted core, post scripts and plots |
| layout/ | The Magic script of the core and the script of its picture |
| tests/ | pytest tests, the sequencer testbenches (logic/: the SystemVerilog timing testbench, the cocotb testbench around the model and the reset test), generated stimuli (cases/), planted faults (faults/), and the crossing and record configurations (crossings/, records/) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The datasheet and its plots, the design review table, design failures, records of the trim string, the gain per code, the model and the crossings, and the layout picture |
