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
| alpha_core: retention per code transition, core alone | at least 0.995 | 0.99596 (to 0.99618) | ff_hot | extracted core | R1 | met |
| alpha: retention per code transition | at least 0.995 | 0.99830 (to 0.99863) | ss_cold | schematics | R2 | met on the schematics |
| offset: residual input-referred offset, absolute mean + 3 sigma, 20 seeds | within +/-1 mV | 0.37 mV over 8 seeds at tt (0.067 to 0.196 mV); -0.189 to 0.172 mV over 2 seeds at each corner, and 0.356 mV over 20 seeds at ff_hot, with the bench of two periods | tt; ff_hot | schematics | R3, R8 | met at ff_hot over 20 seeds; tt and ss_cold in part |
| gain_27c: correlation gain, trim set at 27 C | 15.68 to 16.32 | 15.785 (15.785 to 16.21; codes 8, 15 and 1) | tt, 27 C, 1.8 V | schematics | R4 | met on the schematics |
| gain_pvt: gain with the 27 C trim over supply and temperature | 14.72 to 17.28 | 14.854 (14.854 to 16.864) | ss_cold, 85 C, 1.62 V | schematics | R4 | met on the schematics |
| gain_untrimmed (reported) | none | 15.233 at tt (11.933 at ss_cold, 20.112 at ff_hot) | 27 C, 1.8 V | schematics | R4 | reported |
| pm_dm: differential loop phase margin, latch load | at least 55 deg | 65.0 deg (65.0 to 66.4) | ss_cold | extracted blocks and core wiring | R5 | met |
| pm_cm: common-mode loop phase margin, latch load | at least 55 deg | 77.2 deg (77.2 to 95.6) | ff_hot | extracted blocks and core wiring | R5 | met |
| startup: output common mode within 20 mV of vcm | at most 1280 ns | 330 ns (277 to 330) | ss_cold | extracted core | R5 | met |
| decode_typical, decode: wrong or missing decisions, 5 mV among seven 5 mV interferers | 0 | 0 | tt, ss_cold, ff_hot | schematics; extracted core at tt | R6, R8 | met |
| power: supply power while decoding | at most 4 mW | 3.38 mW | tt | extracted core | R5 | met |
| latch_offset: latch input offset, absolute mean + 3 sigma, 20 seeds | within +/-15 mV | 8.81 mV at tt; 9.41 to 10.65 mV at three crossings | tt | schematic | R7 | met |
| model: model against extracted transistors | at most 3% | none | | | | pending, not built |
| noise (stretch): input-referred over one period, estimate from .noise | at most 100 uV | 75.6 uV | tt | schematics | R6 | met (estimate) |
| logic_bench, logic_reset | 0 | none | | | | pending, not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | none | | | | pending, not built |

"Extracted core" is the core extracted whole from its layout (capacitance only) with the parallel fingers of each device merged into one instance (`make merged`, tiscode/merge_parallel.py), which signoff checks against the schematic before it simulates it; every row of signoff/correlator.toml that includes the core runs on it. "Extracted blocks and core wiring" is the loop bench on ota, cmfb, swap, reset_switch and rtrim extracted one by one, with the core-level wiring of the core's extraction written into the deck. "Schematics" are the drawn blocks' schematics, which carry no wire loads once drawn. The switch drivers, the trim decode, the bias, the latch and the kit output buffers are not drawn and run from their schematics with wire-load estimates everywhere.

| Run | What was run | Commit |
|---|---|---|
| R1 | `signoff run signoff/core.toml` in a clean clone under .ci/run, SIGNOFF PASS (DRC, LVS, extraction, alpha_core, the planted layout fault) | b9b5e8f |
| R2 | alpha bench in `signoff run signoff/correlator.toml`, stopped after the offset bench had begun | ec01d11 |
| R3 | offset bench of four periods (zero input after full-scale periods of both signs), 8 of 20 seeds at tt, in the same run; CI now runs the bench of two periods | ec01d11 |
| R4 | `signoff sim signoff/correlator.toml gain --corner tt,ss_cold,ff_hot`, every at-point | 6d7ee96 |
| R5 | loop, startup, alpha and power benches on the extracted blocks and core, from a configuration outside signoff/ with the same files | 40c5d5d |
| R6 | `signoff sim` of decode and noise at tt before the op-amp's last change (decode also on the extracted core at d18b7ab) | 985864a |
| R8 | `signoff sim` of decode at ss_cold and ff_hot, and of offset at the three corners on 2 seeds and at ff_hot on 20, with the final circuit | 8c4f424, 67e1f02 |
| R7 | latch offset in `make signoff` at tt (the latch has not changed since), and at three crossing corners | c85b0d9, b9b5e8f |

## Bench times

| Bench | Runs in CI | Minutes a run, measured | Where measured |
|---|---|---|---|
| alpha | 3, and 3 on the extracted core | 2.7 to 3.0 (schematics), 3.4 (extracted core) | R2, R1 |
| offset | 60 | about 5.5 for four periods with eight runs side by side, so about 2.8 for two | R3 |
| gain | 15 | 13 to 15 with eight runs side by side | R4 |
| decode | 3 | 5.4 (schematics), 14.3 (extracted core) at tt | R6 |
| power | 1 | about 5 | earlier runs |
| loop, noise, latch | 3, 3, 60 | under 1 each | R5, R6 |

A whole `.ci/run` with these benches takes an estimated 70 to 80 minutes on 8 cores, over the 30 minutes aimed at; it is listed in signoff/pending (ci_time). The clean-clone run R1 ended the core's configuration in 9 minutes and was stopped in the correlator's offset bench.

## Ports and timing

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | Sequencer supply, same voltage as vdda |
| inp, inn | input | Shared line, common mode vcm, up to +/-40 mV differential, up to 1 kOhm per side |
| vcm | input | Line and output common-mode reference, 0.6 V |
| ibias | input | 10 uA into an nmos diode |
| trim0 to trim3 | input | Static gain trim code; the gain rises by one step per code |
| clk | input | 200 MHz, four clocks per chip |
| rst_n | input | Reset, active low, asserted asynchronously |
| chan0 to chan2 | input | Wanted channel, synchronised and taken at clock 0 of each period |
| data | output | Decision of the last whole period, 1 for a positive correlation |
| valid | output | High for clock 2 of the period after the one decided |

A period is 256 clocks, and chip n of the line must occupy clocks 4n to 4n+3. Clock 0 of the first period after reset is the second rising edge after E1, where E1 is the first rising edge that samples rst_n high; rst_n must rise at least 1 ns before E1 and at least 1 ns after the edge before it. The first valid pulse carries the decision of that first period, in clock 2 of the next one. A period in which chan changes gives no valid pulse.

## Tools and commands

The project needs the sign-off command `signoff` on the PATH, with ngspice, Icarus Verilog, Yosys, Magic, Netgen and KLayout. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which the check prints.

| Command | What it does |
|---|---|
| `make signoff` | The main job: builds the sequencer for co-simulation and as a kit-cell netlist and the core's layout, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make check` | The tests, as CI runs them (`.ci/run` installs what they need and calls this): the build, the sequencer testbench in Icarus, pytest, and the main job; it fails on `SIGNOFF FAIL` or any failing step |

While designing, one bench runs at one corner with `make sim BENCH=loop CORNER=ss_cold` (`signoff sim signoff/correlator.toml BENCH --corner CORNER`). Records too long for CI are make targets whose results go into doc/:

| Command | Record |
|---|---|
| `make rtrim-charge` | doc/rtrim.md, charge per chip of every trim code against a steady line |
| `make gain-codes` | doc/gain_codes.md, the gain at all 16 codes at 27 C and 1.8 V at tt, ss_cold and ff_hot |
| `make -j6 crossings` | doc/crossings.md, each block's shortest bench at the crossings of process, supply, temperature and passives (tests/crossings/crossings.toml) |
| `make layout-image` | doc/core_layout.png, the drawn core |

## Layout

The integrator core is drawn in Magic by one script, layout/core.tcl, which places the kit's devices and draws every wire. `make layout` writes each block (ota, cmfb, swap, reset_switch, rtrim and the capacitor array) as its own cell and then the core into build/layout/. The op-amp input pair is laid out A B B A with dummies, each cmfb pair is common-centroid over two rows with dummies, Cf_a and Cf_b are eight 10 x 10 um MIM units in the pattern A B B A / B A A B with their top plates on the X side, the two strings sit side by side at the same height, and the X and Y swap networks are mirrored about the central channel. Every size is one line in the table at the top of the script.

![core layout](doc/core_layout.png)

signoff/core.toml (kind analog) holds the core and its blocks to zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and a capacitance-only extraction, and runs alpha_core on the extracted core. In signoff/correlator.toml the same layouts replace the schematics, so every deck that includes the core simulates its extraction. The loop bench cuts the loop inside the core, so it runs on the blocks extracted one by one (ota, cmfb, swap, reset_switch, rtrim), and the core-level wires between them (plates, outputs and summing nodes) are capacitors written in the deck from the core's extraction. The switch drivers, the trim decode, the bias and the latch are not drawn and keep wire-load estimates in their schematics.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: ota, cmfb, swap, reset_switch, rtrim, trimdec, switchdrv, bias, latch; core.spice (the drawn integrator core) and correlator.spice are the levels above |
| rtl/ | sequencer.sv, the Yosys script and the gate-netlist writer |
| benches/ | ngspice decks, one a bench, and common.spice, the supplies, references and line source impedance that they share |
| tiscode/ | Python: the code, the stimulus generator, measurements, the gain bench and post scripts |
| layout/ | The Magic script of the core and the script of its picture |
| tests/ | pytest tests, the sequencer testbench (logic/), generated stimuli (cases/), planted faults (faults/), and the crossing and record configurations (crossings/, records/) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design failures, records of the trim string, the gain per code and the crossings, and the layout picture |
