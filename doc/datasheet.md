# Analog code correlator for SKY130

The correlator recovers one sensor channel from a differential line that carries up to eight channels, each spread by its own cyclic shift of a 64-chip extended M-sequence at 50 Mcps. It integrates the line through two trimmed res_high_po strings into a fully differential RC integrator whose two cap_mim_m3_1 capacitors are swapped at every transition of the wanted channel's code. The held charge is therefore the integral of the line times the code, and a constant op-amp offset integrates to nearly zero because the code has 32 high and 32 low chips. At the end of each 1.28 us period a StrongARM latch takes the sign of the voltage across the capacitors, and the sequencer registers it as `data`.

The technique is that of the source design, Shimizu et al., "Low power analog matched filter with offset cancellation for DS-CDMA" (IEICE Transactions C, 2005), sections 2 and 3, moved from 2.5 V and 0.25 um to SKY130 at 1.62 to 1.98 V over -40 to 85 C.

![layout of the integrator core](core_layout.png)

## Operation

### Code and channels

The code is the m-sequence a[n+6] = a[n] xor a[n+5] started from six ones, with one low chip appended, so chip 0 is the most significant bit of 0xFD59BB49C5E51840. Channel k (0 to 7) sends chip n of a period as code[(n + 8k) mod 64] times its data bit. Chip 0 is not integrated, and over the 63 integrated chips the magnitudes of a channel's correlations with the seven others sum to 19 or 21 of 63, so seven equal interferers take at most 21/63 of the wanted output, on channels 1, 2, 4 and 7 (tiscode/code.py). Transmitters are chip- and period-synchronous with the receiver's clock; code acquisition is outside this IP.

### Integration

Each side's string carries the line through R into a summing node of the op-amp. Between the summing nodes and the op-amp outputs sit the two capacitors Cf_a and Cf_b, whose plates are joined by two swap networks: X on the summing-node side, Y on the output side. When the code is high the networks are straight and when it is low they are crossed, so every chip adds s v t / (R Cf) to the difference of the two capacitors' voltages, where s is the code's sign, v the line and t the chip's window.

A swap makes the class-AB outputs flip, and the summing nodes move while the loop recovers. Each string is therefore steered to vcm for 5 ns around every chip edge (the blank), and the swap happens at the start of the blank. A chip integrates for 15 ns. Chip 0 carries the period boundary and is not integrated, so a period integrates 63 chips, 945 ns.

### Period boundary and readout

Half a clock before clock 0 the blank rises and the code holds the ending period's chip 63 state, so the swap networks do not move at the period boundary. A whole blank later, at the falling edge in clock 0, the strobe rises and the latch compares (ya - xa) with (yb - xb), the voltage across each capacitor, which is the held charge over Cf whatever the swap state and the op-amp offset. At the rising edge of clock 1 the strobe falls and the reset shorts each capacitor plate to plate for two clocks. Half a clock later, inside the reset, the code takes the coming period's chip 63 state, which differs from the ending one's after a change between channels 0 or 7 and channels 1 to 6, and after the release of rst_n, which leaves the code low. The code moves to chip 1's state at chip 1's own blank, with the capacitors empty and the strings still blanked. Every period, the first after the release and after a change of channel too, therefore starts at the reset's opening and ends at its strobe in its own chip 63 state, and integrates an even count of swaps between them. The sequencer registers the latch output as `data` with a `valid` pulse in clock 2 of the following period.

Chip 0 is blanked whole, so the 32 high and 32 low chips are integrated as 31 and 32 and the op-amp offset leaves 15/945 of itself (1.6%) with the sign of chip 0's code. A swap at the boundary would flip the op-amp outputs 5 ns before the strobe, and the loop needs longer than that to settle, so the code does not move between the boundary blank's start and the strobe. A swap inside the reset flips what the capacitors still hold 2.5 ns into it, and the 7.5 ns of reset after it empty that. A period's strobe and reset opening take place in its own chip 63 state, which is high on channels 1 to 6 and low on channels 0 and 7.

While rst_n is low, the latch is cleared and both blank switches of each string hold the summing nodes at vcm.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | Sequencer supply, the same voltage as vdda |
| inp, inn | input | Shared line, common mode vcm, up to +/-40 mV differential, source impedance up to 1 kOhm per side |
| vcm | input | Line and output common mode, 0.6 V (0.55 to 0.65 V) |
| ibias | input | Bias reference, 10 uA into an nmos diode |
| trim0 to trim3 | input | Static gain trim code, 0 to 15; the gain rises by about 3.6% a code, and by about 1.7% from code 0 to code 1 |
| clk | input | 200 MHz, four clocks a chip |
| rst_n | input | Reset, active low, asserted asynchronously |
| chan0 to chan2 | input | Wanted channel, synchronised and taken at clock 0 of each period |
| data | output | Decision of the last whole period, 1 for a positive correlation |
| valid | output | High for clock 2 of the period after the one decided |

## Timing

| Quantity | Value |
|---|---|
| Clock | 5 ns, 200 MHz |
| Chip | 4 clocks, 20 ns; chip n of the line occupies clocks 4n to 4n+3, its edges at rising clock edges plus the transmitters' delay (at most 2.5 ns) |
| Period | 64 chips, 256 clocks, 1.28 us |
| Blank | 5 ns around each chip edge, from the falling edge before it to the falling edge after it; at the period boundary from the falling edge in clock 255 to the falling edge in clock 4 (25 ns), which covers chip 0 |
| Integration window | 15 ns a chip for chips 1 to 63, none for chip 0, 945 ns a period |
| Code at the boundary | the ending period's chip 63 state from the falling edge in clock 255 (low after the release), the coming period's chip 63 state from the falling edge in clock 1, inside the reset; chip 1's state from the falling edge in clock 3 |
| Strobe | from the falling edge in clock 0 to the rising edge of clock 1 (2.5 ns), a whole blank after the last integration window closes |
| Reset | clocks 1 and 2, plate to plate (10 ns) |
| Code to blank skew | under 0.25 ns at the sequencer's outputs (flow row) |
| Release | clock 0 of the first period after reset is the second rising edge after E1, the first rising edge that samples rst_n high; rst_n must rise at least 1 ns before E1 and at least 1 ns after the edge before it |
| First decision | the first valid pulse carries the first whole period after reset |
| Channel change | a period in which chan changes gives no valid pulse |

## Electrical characteristics

Every row of the specification, with its worst figure at each corner from the clean-clone CI run named in the last column (README, runs). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The gain rows are taken at the supplies and temperatures that the specification names, with the trim set at 27 C and 1.8 V for each corner by the trim procedure below. The offset and latch rows are |mean| + 3 sigma over 20 mismatch seeds.

<!-- rows: generated by python3 -m tiscode.datasheet_rows from the CI run's spec/values.csv; edit that script, not the table -->
| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| alpha | at least 0.995 | 0.99831 | 0.99802 | 0.99823 | extracted core | R21 | met |
| offset | -1 to 1 mV | 0.62334 | 0.61922 | 0.74271 | extracted core | R21 | met |
| gain_27c | 15.68 to 16.32 | 16.169 | 16.166 | 16.155 | extracted core | R21 | met |
| gain_pvt | 14.72 to 17.28 | 16.871 | 14.924 | 16.84 | extracted core | R21 | met |
| gain_untrimmed | reported | 15.481 | 12.179 | 20.28 | extracted core | R21 | reported |
| pm_dm | at least 55 deg | 65.308 | 64.599 | 58.202 | extracted blocks, core wiring | R21 | met |
| pm_cm | at least 55 deg | 74.115 | 83.252 | 63.349 | extracted blocks, core wiring | R21 | met |
| startup | at most 1280 ns | 224.16 | 260.43 | 192.49 | extracted core | R21 | met |
| decode_typical | at most 0 | 0 |  |  | extracted core, sequencer in co-simulation | R21 | met |
| decode | at most 0 | 0 | 0 | 0 | extracted core, sequencer in co-simulation | R21 | met |
| power | at most 4 mW | 2.6633 |  |  | extracted core, routed sequencer as kit-cell transistors | R21 | met |
| latch_offset | -15 to 15 mV | -8.8052 |  |  | schematic (the latch is not drawn) | R21 | met |
| model | at most 3 % | 1.267 | 0.3068 | 2.05 | model against the extracted core | R21 | met |
| noise | at most 100 uV | 75.7 | 68.63 | 79.78 | extracted core, estimate from .noise | R21 | met (stretch) |
| logic_bench | at most 0 | 0 |  |  | sequencer RTL and the model | R21 | met |
| logic_reset | at most 0 | 0 |  |  | sequencer RTL and routed netlist | R21 | met |
| flow_violations | at most 0 | 0 |  |  | routed sequencer | R21 | met |
| flow_setup_slack | at least 0 ns | 0.1998 |  |  | routed sequencer | R21 | met |
| flow_hold_slack | at least 0 ns | 0.1332 |  |  | routed sequencer | R21 | met |
| offset_release | -1 to 1 mV | 0.62033 | 0.61514 | 0.7454 | extracted core | R21 | met |
| offset_change | -1 to 1 mV | 0.62077 | 0.62384 | 0.74168 | extracted core | R21 | met |
| gain_27c_skew | 15.68 to 16.32 | 16.205 | 16.177 | 16.203 | extracted core | R21 | met |
| gain_pvt_skew | 14.72 to 17.28 | 16.942 | 14.837 | 16.905 | extracted core | R21 | met |
| alpha_core | at least 0.995 | 0.99833 | 0.9981 | 0.99822 | extracted core alone | R21 | met |
<!-- end rows -->

The extracted core is the integrator core (strings, swaps, capacitors, reset switches, op-amp and common-mode feedback) extracted from its layout with capacitance only, its parallel fingers merged. The switch drivers, the trim decode, the bias and the latch are not drawn and run from their schematics with estimated wire loads. Noise is an estimate from .noise, because ngspice has no periodic noise analysis. The gain bench runs each point twice, with the code 0.25 ns ahead of the blank (gain_27c, gain_pvt) and with the code moving with the blank, and gain_27c_skew and gain_pvt_skew judge whichever of the two lies farther from 16. One static trim code serves every channel, so the gain rows run channel 4 and channel 1 at each corner's trim and judge the gain farther from 16; channel 4 reads lowest and channel 1 highest in the every-channel record (`make gain-channels`, doc/gain_channels.md, commit 2710f74: the channels' means at tt span 16.034 to 16.163 over two seeds, channel 5 reading as channel 4 to three decimals). The model row compares the model's output of one period, channel 4 among seven interferers at 5 mV, with the extracted core's at code 7.

| Figure | Value | Run |
|---|---|---|
| Period memory, share of a period's held output carried into the next, at 10 mV chips and trim code 7 | at most 0.116% in size at every corner and crossing (ff_hot_high); the share is larger at the line's full scale of 40 mV | `make period-memory`, doc/period_memory.md, commit 046cdf0 |
| Output common mode after the supply ramp, from vcm | -5.20 to +6.10 mV over every corner and crossing | start-up bench (signoff sim) at commit 27339a5 |
| Offset on every channel at tt, abs(mean) + 3 sigma over ten seeds, with the 2 ns time step | 0.479 to 0.735 mV (channel 6 highest); with the 0.1 ns step channel 0 reads higher than channel 6 | `make offset-record`, doc/offset_channels.md, commit 05b535a |
| Analog supply current at tt after the supply ramp | 1187 uA (2.14 mW), 862 uA at ss_cold, 1361 uA at ff_hot | start-up bench (signoff sim) at commit 27339a5 |
| Supply power at tt by block, op-amp in the reset configuration | ota 1.98 mW (1.102 mA), cmfb 0.10 mW (0.056 mA), bias 0.02 mW (the 10 uA reference) | operating point of the schematics with a supply each, hand run at commit 4eff512 |

Every transient bench holds ngspice's time step to 0.1 ns. With 2 ns steps the trapezoidal rule left the reset and swap switches ringing, which read as up to 0.95% of period memory and moved alpha at ss_cold from 0.99687 to 0.99742.

## Trim procedure

The gain of a part is set by R Cf, which the process spreads by +28% and -25% between the slow and fast corners. Each part is trimmed once on the test floor:

1. Hold rst_n low. Both blank switches of each string then hold its output at vcm.
2. Force inp to vcm + 50 mV and measure the current into inp at each of the 16 trim codes. Each code's R is 50 mV over that current plus the line's source resistance of 1 kOhm.
3. Take the capacitance of one Cf's MIM units from the wafer's process monitor.
4. Compute the gain of every code with the model: Cf as the integrator sees it is the MIM capacitance times the characterized ratio for the part's corner (the array's fringe and the plates' wiring), and the window and alpha come from the same characterization, with alpha moved to each code's R as 1 - alpha goes as 1 / R (the source design's section 3, equation 9).
5. Program the code whose modelled gain is nearest to 16.

The gain bench in CI trims each corner by this procedure from simulations of the same corner: the string measurement of step 2 (through each code's own trim decode) and the integrator's characterization at code 7 (tiscode/trim.py). The record `make gain-search` also runs the former transistor search, which measures the procedure's code and both neighbours and keeps the gain nearest to 16:

| Corner | Procedure's code | Search's code | Model, codes measured | Transistors, codes measured |
|---|---|---|---|---|
| tt | 7 | 7 | 15.186, 15.741, 16.315 (codes 6, 7, 8) | 15.267, 15.796, 16.360 |
| ss_cold | 14 | 14 | 15.349, 15.899, 16.465 (codes 13, 14, 15) | 15.345, 15.864, 16.416 |
| ff_hot | 0 | 0 | 15.988, 16.580, 17.193 (codes 0, 1, 2) | 16.166, 16.764, 17.379 |

The procedure chose the search's code at every corner (record `make gain-search` at commit 7810e53, with the printout of 2f285f7). The model reads 0.3 to 0.5% low at tt, up to 0.3% high at ss_cold and 1.1% low at ff_hot. Over 1,000 parts drawn from the kit's spreads the procedure put every part within 16 +/- 2% at 27 C, and 974 within +/-8% over supply and temperature (doc/model_records.md).

## Model

The model (tiscode/model.py) is the period's held output as a sum over the 64 chips:

H = sum over n of s_n (v_n - vos) t_n w / (R Cf) x alpha^(T_n)

where s_n is the wanted code's sign, v_n the line, t_n the window (15 ns, none for chip 0), w the window factor, vos the op-amp offset and T_n the number of code transitions after chip n up to the strobe. The reset leaves a share m of a period's output in the next. Its parameters come from block simulations at the same corner: R of every code from the string measurement, and R Cf, the window factor and alpha from the characterization, which drives the analog part with a steady line, with a line that follows a code swapping at every chip, and with swaps at zero input, each for both signs of the line. The gain of a channel alone follows as (w / (R Cf)) sum of t_n alpha^(T_n), and the residual offset as the output at zero line over the gain plus a leak L vos: with alpha = 1 and no leak it is vos x 15 / 945 with the sign of chip 0, and alpha weights the late chips more. The leak L is what the swaps and the period boundary leave beside the windows, and the model takes it from a run at the same corner with 10 mV forced in series with the op-amp's input (tiscode/offset_leak.py), so that the model's residual offset equals the transistors' slope on channel 0 there. The model bench prints that slope as offset_slope and its inverse as offset_rejection. The noise over one period is sqrt((8 k T R + en^2) / (2 x 945 ns)) for the two resistors and an op-amp density en. The record `make model-noise` takes R at code 7 from the string measurement and en from a .noise run of the op-amp with its cmfb and bias in unity-gain feedback (the extracted op-amp and cmfb), as the rms density from 1 to 100 MHz:

| Corner | en | Resistors alone | Model |
|---|---|---|---|
| tt | 24.5 nV/rtHz | 33.5 uV | 37.9 uV |
| ss_cold | 19.8 nV/rtHz | 30.9 uV | 34.1 uV |
| ff_hot | 28.6 nV/rtHz | 34.6 uV | 40.3 uV |

(record `make model-noise`, its script as in commit 586595d on the circuit of commit 225d50c). The noise row's estimate, a .noise run of the whole core held in one swap state and weighted by the period's window from 100 kHz up, reads about twice the model's. It keeps the op-amp's flicker noise between 100 kHz and 1 MHz, which the swaps would chop, and the op-amp's noise gain set by the summing nodes' capacitance, which the model leaves out. Neither figure is a periodic noise analysis, which ngspice does not have.

doc/model_records.md holds the model's records: linearity from 0 to 40 mV per chip, the worst decision margin over every data pattern of the interferers, the trimmed gain of 1,000 drawn parts and the source design's offset test with seven interferers.

## Changes from the source design

The source design ran at 2.5 V in 0.25 um at 200 Mcps and dissipated 0.6 mW (its section 5). This design runs from 1.62 to 1.98 V over -40 to 85 C, and these changes follow:

| Change | Reason |
|---|---|
| Common mode of the line and outputs at 0.6 V | At 1.62 V, ss, -40 C a transmission gate at mid-rail has both devices near or below threshold, even in LVT. At 0.6 V the LVT nmos of every gate keeps about 0.25 V of overdrive at the summing nodes and 0.15 V at the top of the output swing, and the op-amp and the latch take pmos input pairs |
| Blank of 5 ns around every chip edge | The class-AB output drags the summing nodes after a swap, and a resistor connected through that recovery integrates the excursion and loses about 2 / (wu R Cf) of the charge at each swap (4% at 100 MHz). The source design keeps its resistors connected and bounds the loss by the op-amp's gm (its equation 10) |
| Latch reads across each capacitor | The summing nodes differ by the op-amp offset, so ya - yb carries s vos. Comparing (ya - xa) with (yb - xb) with two input pairs gives the held charge alone |
| Plate-to-plate reset | Shorting each capacitor empties it in a switch time constant whatever the op-amp does (about 2.3 ns through the 2.5 kOhm switches at ss, 85 C, 1.62 V, four time constants of the 10 ns reset); a reset through the op-amp would need about 70 degrees of phase margin to settle in one clock. The switches are higher than the capacitor at the reset loop's crossover, and the Y swap, in the op-amp's feedback path, has nmos of 8 um against the X swap's 4 um, so the reset, in which the op-amp has its highest feedback factor, keeps its phase margin |
| 4-bit trim string per side | R Cf spreads by +28% and -25% over the kit's corners, against the +/-2% gain row, and res_high_po drifts about 500 ppm/K |
| 50 Mcps, 64 chips, 1.28 us periods | The rate that the specification sets, four clocks of 200 MHz a chip; chip 0 carries the period boundary (the strobe and a 10 ns reset in chip 63's state) and is not integrated |
| Floating class-AB output | A class-AB control coupled through a capacitor and a pseudo-resistor held its quiescent current only as long as the pseudo-resistor conducted, and at ss, -40 C its gate sat under threshold; the floating pair's stacks set the current at DC |

## Plots

Each plot is made by `make datasheet-plots` (tiscode/plots.py) from the record named in its caption.

![gain against trim code](datasheet_gain_codes.png)

![correlation output against chip amplitude](datasheet_linearity.png)

![decision margin](datasheet_margin.png)

![one period's held output](datasheet_period.png)

The held output of the extracted core in the last plot is the raw voltage across the capacitors of a period that follows a +1 period, so it carries the held offset and the period memory as well as the correlation (67.3 mV at the strobe against the model's 59.2 mV). The model bench removes both by taking half the difference with the inverted period.

## Open items

The items listed in signoff/pending are open, each with its best figure: the op-amp's flip settling at the slow corner, the crossings (alpha at ff_hot_high, pm_dm at the low-supply crossings, gain_pvt at ff_hot_high), the alpha budget, CI's run time, the output stage's quiescent current over the corners, the analog power, the op-amp's own offset, the offset rejection on channel 0 and the spread of the offset between channels.
