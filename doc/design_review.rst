Design review
=============

The architecture was reviewed before any circuit was designed, by reading and arithmetic, and fixed as the table below records. A second reading of the plan added two cases (R1 and R2), and a review of the first circuit added cases 17 to 21, the extracted core cases 22 and 23, and the model, the trim procedure and the sequencer's flow cases 24 to 27, a review of the drawn core cases 28 to 31, the benches' time step case 32, the period boundary's swap case 33, the reset loop's case 34, the release and channel change case 35, the flip settling case 36, and the two cases it lost, 37. Each row gives the failing case, its severity, the fix, and the test or run of this project that covers it, with the figures of that run. Figures marked "make signoff" come from one whole run of the configuration on the schematics, which ``make check`` repeats in CI; "hand run" marks a single deck run outside sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figures
   * - 1
     - After each swap the class-AB output drags the summing nodes by nearly the held voltage, and the input resistors integrate the excursion: alpha about 0.96.
     - serious
     - Each resistor is steered to vcm for 5 ns around every chip edge (blank pair in rtrim, break-before-make in switchdrv), and the swap follows the blank.
     - alpha row at every corner on the schematics and alpha_core on the extracted core (README results, clean-clone runs named there); the held-blank alpha case of finding 19
   * - 2
     - The trim ladder misses the slow corner: the kit's 0.812 pF and the gain losses were left out of the table.
     - serious
     - Geometric table of 16 taps spanning 1.75 : 1 from kit values; the gain bench searches the code by measured gain at 27 C and 1.8 V.
     - gain_27c and gain_pvt rows with trim_code printed (README results); gain at all 16 codes and the table's scaling in doc/gain_codes.md
   * - 3
     - The summing nodes differ by the op-amp offset, so a latch on ya - yb sees vos/16 input-referred.
     - serious
     - The latch has two input pairs and compares ya - xa with yb - xb, the voltage across each capacitor.
     - offset bench on channel 7, 20 seeds a corner: the absolute mean plus 3 sigma at most 0.31 mV (ff_hot) against 1 mV (make signoff, 2026-12-20); without mismatch the eight channels gave 0 to 0.34 uV input-referred at tt, channel 7 the worst (hand run)
   * - 4
     - The decode bench with the sequencer as kit transistors would take 33 to 43 minutes a corner.
     - serious
     - The decode bench runs the sequencer in d_cosim behind the kit output buffers; only the power bench uses the kit-cell netlist.
     - decode bench 365 to 398 s a corner and power bench 277 s in make signoff (2026-12-20); a hand run of the decode bench at tt took 893 s before KLU was set. The decode stimulus holds four periods, the fewest allowed, and minutes = 40 leaves room for the slow corner
   * - 5
     - At ss, -40 C, 1.62 V a transmission gate near mid-rail barely conducts, and worse at the top of the swing.
     - serious
     - Common mode at 0.6 V with LVT nmos switches and pmos input pairs; switch sizes set at the worst node.
     - loop bench: loop bench at ss_cold, outputs at rest and at +/-80 mV per side: pm_dm 66.9 to 81.5 degrees, pm_cm 73.0 to 73.9 degrees (make signoff, 2026-12-20)
   * - 6
     - The first period after rst_n could raise valid from an unsettled SR latch; a chan change mid-period still flags valid.
     - minor
     - clear holds the SR latch while in reset; valid only for a period integrated whole since reset; chan synchronised and taken at clock 0, with no valid for a period in which it changed.
     - sequencer testbench (make test-logic): 30 passed, 0 failed, with the first-period, cut-period and channel-change cases
   * - 7
     - Interference over partial chips is 290/950 of the wanted output, not 16/64.
     - minor
     - Every chip integrates a 15 ns window centred on the flat part of its chip (12.5 ns for chip 0).
     - decode bench with the worst pattern for each polarity: decode bench: 4 decisions, 0 errors at tt, ss_cold and ff_hot (make signoff, 2026-12-20)
   * - 8
     - The blank and swap start a logic delay after the line edge, so every window takes part of the next chip (gain -1% at tt, -4.4% slow and cold).
     - serious
     - Code and blank are launched from the falling clock edge; the core's controls come through the kit output buffers in the gain bench; d_cosim delay set to 0.3 ns.
     - gain bench driven through the real drivers and kit buffers, gain_27c and gain_pvt at ss_cold (README results)
   * - 9
     - An offset-storing reset at 55 degrees leaks 2 to 3% of each period into the next.
     - serious
     - Plate-to-plate reset through 2.5 kOhm switches (ss, 85 C, 1.62 V), read across the capacitors.
     - gain bench: held offset and period memory printed beside the gain; memory 0.78 to 0.95% at 27 C, 1.8 V and up to 1.71% at ss_cold, 85 C, 1.62 V on the schematics (README run R4), and 1.73% at tt on the extracted core, against the 0.1% aim (signoff/pending, gain_history)
   * - 10
     - Held in unity gain while rst_n is low, the ota can lock with outputs and inputs at vdda.
     - serious
     - While rst_n is low both blank switches hold the summing nodes at vcm (switchdrv: conn and tovcm both on under clear); the cmfb pulls the outputs down with the input pair cut off.
     - startup bench from outputs and summing nodes tied to vdda: settle_ns 306 at tt, 905 at ss_cold, 938 at ff_hot, the worse of the supply ramp and the release from vdda (make signoff, 2026-12-20)
   * - 11
     - An offset stored in the old channel's state gives a wrong first reading after a channel change.
     - minor
     - Offset-storing reset removed; no valid for the period in which chan changes.
     - sequencer testbench channel-change cases
   * - 12
     - The summing nodes leave the reset at the ota's settling error, and their parasitics carry 0.25 to 5% of the previous period into the next.
     - serious
     - Latch precharged before the reset, a whole clock of reset, chip 0's blank ending half a clock later.
     - as finding 9; a 10 ns reset took the memory at ss_cold from 0.53% to 0.02% on the schematics (hand run), and the longer reset is listed
   * - 13
     - The latch pairs on the plates, behind the swap and reset switches, cost 17 to 51 degrees at crossover.
     - serious
     - Swaps 0.5 kOhm or less (about 0.3 kOhm on the Y side) and reset 2.5 kOhm at the worst node; latch precharged in both configurations; the loop bench loads the plates with the latch.
     - pm_dm and pm_cm rows at every corner (README results); the loop bench runs on the extracted blocks in doc/crossings.md and at the three corners in doc/failures.md (reset configuration on the core's wiring)
   * - 14
     - Every switch signal from a falling edge cannot place the reset and the strobe's fall in the middle of chip 0's blank.
     - serious
     - The reset, the strobe's fall and the end of chip 0's blank are launched from the rising edge in the middle of that blank.
     - sequencer testbench edge checks: make test-logic, 30 passed, 0 failed: strobe -2.5/0 ns, chip 0 blank -2.5/+5 ns, reset 0/+5 ns, chip 0 code at +2.5 ns, valid +10/+15 ns from clock 0; chips 1 to 63 blank -2.5/+2.5 ns and code at -2.5 ns from the line edge; d_cosim with kit buffers put every buffered edge 0.50 ns after its clock edge
   * - 15
     - At ss, -40 C, 1.62 V the input pair slews the 160 mV flip and leaves 4.6 to 7.6% after the blank.
     - minor
     - Slew budgeted; the flip must settle within the blank after the real driver delay.
     - flip settling 8.6 ns at ss, -40 C, 1.62 V on the extracted blocks against about 2.5 ns (unmet, signoff/pending, ota_flip_settling); alpha at ss_cold meets its row
   * - 16
     - A hold through two 0.5 kOhm switches loses to a locked class-AB output with rst_n low.
     - minor
     - The cmfb's output-side pmos cut off with the outputs at vdda and release the ota's fold nodes, so the outputs fall whatever the input pair does.
     - startup bench: settle_ns 306 at tt, 905 at ss_cold, 938 at ff_hot, the worse of the supply ramp and the release from vdda (make signoff, 2026-12-20)
   * - R1
     - Code may lead blank by more than the swap's non-overlap gap in the routed sequencer, so the resistor sees the flip excursion; 0.06 ns uses the whole budget.
     - serious
     - switchdrv delays the code by about 0.58 ns at tt behind a blank whose resistor switch opens 0.19 ns after its edge; the largest allowed blank-to-code skew is 0.25 ns, and the alpha and gain benches run with the code 0.25 ns ahead of the blank. The constraint in the sequencer flow comes with the flow.
     - alpha and gain benches with the code 0.25 ns ahead of the blank (README results); flow constraint listed in signoff/pending
   * - R2
     - The clock on which the first period starts after rst_n is undefined, so a user may misalign the line by a whole clock.
     - serious
     - Clock 0 of the first period is the second rising edge after E1, the first rising edge that samples rst_n high (rst_n must rise at least 1 ns before E1 and after the edge before it). The decode and power benches place the line by this rule alone.
     - sequencer testbench release checks (1 ns and 4 ns of setup); decode bench with rst_n at 101 ns and clock 0 at 115 ns: decode bench: 4 decisions, 0 errors at tt, ss_cold and ff_hot (make signoff, 2026-12-20)
   * - 17
     - The binary tap tree loads the resistor string, so a code delivers 38% (code 0) to 98% (code 15) of its DC charge per chip and the gain steps are uneven.
     - serious
     - One lvt nmos switch from each tap to the string's output, driven by a static 4-to-16 decode (trimdec) outside the core; the table scaled from the gains measured at all 16 codes.
     - rtrim bench (make rtrim-charge, doc/rtrim.md): codes 0, 7, 8 and 15 deliver 40.2%, 82.3%, 93.0% and 97.2% with the tap tree and 99.83%, 100.00%, 100.00% and 99.99% with the tap switches at tt, and 50.4%, 85.7%, 93.7%, 96.3% against 99.95%, 100.00%, 100.00%, 99.99% at ff, 85 C, 1.62 V; the least of the 16 codes is 99.55% (ss_cold). Gain per code (make gain-codes, doc/gain_codes.md): monotonic at tt, ss_cold and ff_hot, steps 3.65 to 3.76%
   * - 18
     - The gain bench kept the reading farther from 16 of two offset-shifted periods, so a held offset passed for gain error, and the offset bench never saw the strobe, kickback and reset.
     - serious
     - Gain is (H+ - H-)/(2A) from adjacent periods of opposite data; the held offset and the period memory are printed apart; the offset bench reads zero-input periods after full-scale periods of both signs.
     - gain bench at ff_hot, 85 C, 1.62 V (schematics): gain 15.15, held offset 0.0031 mV, period memory 0.48%; offset bench at tt without mismatch: -0.0226 mV after a positive and +0.0225 mV after a negative full-scale period (schematics, hand runs of signoff sim). The figures of the rows on the extracted core are in the README
   * - 19
     - Alpha reads above one, so every swap adds a share of the held charge and the gain spreads by alpha to the power 15.5.
     - serious
     - The swap pmos were turned off one inverter before the nmos, and the Y-side pmos released channel charge that follows the held voltage while the plates were still joined to the summing nodes. Each pmos drive now follows its nmos drive, so the pmos turn off last.
     - alpha bench with the blank held through the 32 swaps (benches/alpha_blanked.sp): 1.0024 before and 1.0001 after at ff_hot, 1.0012 and 1.0001 at tt, 1.0002 and 1.0001 at ss_cold (schematics, signoff sim). The alpha row is in the README
   * - 20
     - One search estimate lands a code off when the steps are uneven.
     - minor
     - The search simulates the estimate and both neighbours in one run and keeps the nearest to 16.
     - gain bench: at tt codes 7, 8 and 9 gave 15.461, 16.037 and 16.633 and code 8 was kept; at ss_cold 15.632 and 16.203 at codes 14 and 15 (schematics, signoff sim). The gain_27c row is in the README
   * - 21
     - The offset bench referred the held offset to the input with a gain from 16 chips, which the op-amp offset moves by about 9% per 10 mV.
     - minor
     - The offset bench takes its gain from whole periods of opposite data.
     - offset bench at tt: gain 15.43 from whole periods; 0.289 mV as the absolute mean plus 3 sigma over three seeds (schematics, signoff sim). The offset row over 20 seeds is in the README
   * - 22
     - On the extracted core the gain falls 11.5% under the schematics (the array's fringe across each capacitor, alpha 0.996, the plates' and summing nodes' wiring), so ss_cold's highest code no longer reaches 16.
     - serious
     - The trim string was scaled to the gains of the extracted core at every code, with the ends read from a line through log(gain) (doc/gain_codes.md); the search leads with a like-sign period so its first pair reads as exactly as the others.
     - gain_codes record on the extracted core at commit 6e74b31 (tt code 8: 14.218, ratio to 957.5 ns / (R Cf) 0.848 to 0.877); gain bench search at 27 C and 1.8 V at commit 80b6d90: 15.814 (tt, code 7), 15.864 (ss_cold, code 14), 16.166 (ff_hot, code 0) (signoff sim)
   * - 23
     - On the extracted core the residual offset spreads three to four times wider than on the schematics, because the op-amp offset leaves charge on the plates' and summing nodes' wiring at every code transition.
     - serious
     - The plate and summing spines were put in an order that is its own mirror image, which evened the couplings but not the spread. The shields of row 31 and the period boundary of row 29 then brought the offset row inside its limit at every corner; a compact core with short plate wires remains the cure for the spread that is left.
     - offset bench at tt over four seeds: -0.090 to 0.051 mV on the schematics, 0.148 to 0.571 mV on the extracted core; 0.092 to 0.319 mV with the plates' wiring capacitance removed from the extraction (signoff sim and hand runs of the same decks, commit 6e74b31); the offset row over 20 seeds is in the README
   * - 24
     - The model's window, taken from blanked chips of a steady line with no swap, read 1.038 at tt, and its output of one period with seven interferers came out 1.3 to 1.6% over the extracted core's, enough to move the trim by a code where two codes lie near 16 (tt, codes 7 and 8).
     - minor
     - The characterization takes the window from chips whose line follows a code that swaps at every chip, as in a period, with alpha from the swaps at zero input that follow; alpha moves to each code's R as 1 - alpha goes as 1 / R.
     - model bench at tt, ss_cold and ff_hot: -0.83%, +0.16%, -1.59% against the extracted core (signoff sim, commit 67ba455); the record ``make gain-search``: the procedure's code equals the transistor search's at all three corners (doc/datasheet.md)
   * - 25
     - The gain bench's transistor search ran three codes at 27 C and 1.8 V in every one of its 15 runs, 12 to 16 minutes each, most of CI's time.
     - minor
     - Each run trims by the trim procedure (string currents, MIM capacitance and the model, tiscode/trim.py) and then runs three periods at its own supply and temperature; the search is kept as a record.
     - gain bench at 27 C and 1.8 V: 15.814 (tt, code 7), 15.882 (ss_cold, code 14), 16.166 (ff_hot, code 0) (signoff sim, commit 67ba455); bench times in the README
   * - 26
     - The routed sequencer missed setup by 1.10 ns at ss_n40C_1v60 on the code look-up (channel mux, index adder and 64-entry chip mux into one register).
     - serious
     - The look-up runs two clocks ahead: the chip index is registered, then the chip of every channel, and the last rising edge only selects the channel. The flow maps no set flops (1.35 to 1.5 ns clock to output at the slow corner) and buffers the ports with buf_2.
     - flow bench on the routed design at commit 291e67a: setup slack +0.220 ns (slow), hold +0.141 ns (fast), code-to-blank skew 0.067 ns, no violation (signoff sim); the logic bench, the reset test and the timing testbench unchanged and passing; the flow rows in CI (README)
   * - 27
     - The first period after the clear holds more offset than a period after a full-scale one: 1.160 mV against 1.025 mV at ss_cold over 20 seeds.
     - serious
     - The offset bench keeps the period after a full-scale one, of either sign with the seed, and the gain bench takes no figure from the first period after the clear. With the boundary of row 29 the zero-after-zero record reads the first period about as the second (doc/offset_channels.md, commit 4c01bef).
     - offset bench with the zero-input period first, ss_cold, 20 seeds (signoff sim, commit 48ac242)
   * - 28
     - The class-AB output's pmos gates were held at bo through a pmos pseudo-resistor whose gate sat at vssa. At ss, -40 C bo is 0.47 V, under that device's threshold, and the pseudo-resistor is hundreds of megohms (676 MOhm in a DC run of the device alone), so the output stage's quiescent current was set by history: after the start-up bench's supply ramp the analog part drew 470 uA at ss_cold and 711 uA after the outputs had been forced, against 1.35 mA a side from an operating point.
     - serious
     - A floating class-AB control (a floating nmos and pmos pair between each side's output gates, biased by two diode stacks that copy the output devices at 1 : 40) sets the quiescent current at DC; cb stays as an AC bypass that charges through the floating pair in about 2 ns. The output stage runs at about 0.44 mA a side at tt, and the analog part draws 2.14 mW at tt against 3.16 mW before.
     - start-up bench on the extracted core from the supply ramp, supply_ua after the ramp and after the forcing at commit 1cb7a85: tt 1187.0, ss_cold 858.4, ff_hot 1364.7 uA, alike before and after the forcing; loop and alpha rows at every corner (README); the quiescent current's spread over the corners (-33% at ss_cold) is open in signoff/pending
   * - 29
     - The offset row ran one channel, 7, and the residual depended on the code's chips at the period boundary: chip 0's state was loaded inside the reset, so channels whose chip 63 and chip 0 differ integrated an odd count of swaps (1.78 to 1.90 mV on channels 1, 3 and 6 at tt over ten seeds, against 0.83 to 1.21 mV on the others), and what remained followed the swap state in which the strobe and the reset fell.
     - serious
     - The swap goes to the low state with the blank half a clock before clock 0, the strobe rises a whole blank later, the reset shorts the capacitors for 10 ns from clock 1, and the code leaves the boundary state only for chip 1, at chip 1's own blank. Every channel strobes and resets in one swap state and integrates an even count of swaps; chip 0 is blanked whole, which leaves 15/945 of the op-amp offset with chip 0's sign. The offset bench alternates the sign of its full-scale period with the seed and runs the worst channel.
     - every-channel offset record at tt over seeds 1 to 10 (``make offset-record``, doc/offset_channels.md) at commit 05b535a, with the layout repair of row 31: 0.479 to 0.735 mV, means +0.150 to +0.186 mV on every channel, sigma 0.098 to 0.188 mV (1.228 to 1.334 and 0.783 to 0.921 mV at commit 4c01bef, before that repair); the offset row in CI on channel 6, highest in that record at the 2 ns step (channel 0 reads higher at 0.1 ns), 20 seeds at each corner (README); the sequencer's benches and flow rows on the new timing
   * - 30
     - The output common mode sat 22 to 25 mV under vcm at ff, 85 C, 1.62 V on the extracted core, because the common-mode loop had little DC gain, so the start-up row's 20 mV band was never re-entered there.
     - moderate
     - The cmfb diode is cascoded to the fold-node voltage by its own cascode bias, so its drain follows the fold sinks', and its degeneration fell from 20 to 8 kOhm. The sinks are drawn as fingers in the diode's model width bin. The cmfb tails and their diode are l = 3 um, because with l = 2 um their current followed their vsd (0.2 V at ss_cold to 0.9 V at ff_hot) by about 7% each way.
     - start-up bench on the extracted core, cm_error_mv at commit 1cb7a85: tt +0.87, ss_cold -10.54, ff_hot +9.24, ff_hot_low +3.88, ss_cold_low -9.67, ff_hot_high +10.10, ss_hot_high +0.60 mV; at commit 27339a5 (signoff sim at each corner and crossing): +1.31, -5.20, +5.56, +2.81, -4.77, +6.10, +2.15 mV, with pm_cm 63.2 deg or more
   * - 31
     - Each X plate coupled to the two summing nodes unequally (xa-suma 4.7 fF against xa-sumb 15.2 fF, xb-sumb 4.5 fF against xb-suma 17.1 fF), so each swap turned the op-amp offset into charge: 10 mV forced in series with the op-amp's input moved the residual of channel 7 by 0.048 mV per mV on the extracted core at tt, against 0.0077 on the schematics.
     - serious
     - Grounded shields between the plate spines and the summing spines, and the swap rows' tracks in opposite orders in the nmos and pmos rows, so that each plate runs beside each summing node alike. ``make merged`` prints the couplings (tiscode/couplings.py).
     - extraction at commit d372368: xa 3.51 / 3.19 fF, xb 2.89 / 3.07 fF to suma / sumb; the same forced run 0.0044 mV per mV (signoff sim of a copy of the offset deck); the model bench's forced-offset run prints offset_slope and offset_rejection at every corner in CI (README)
   * - 32
     - The benches let ngspice take steps of up to 2 ns, and the trapezoidal rule kept the reset switches' and plates' fast modes ringing from step to step; the reset's opening froze that ringing into Cf, which read as period memory (+0.453% at ss_cold in the five-period record, 0.92% in the gain bench at ss_cold, -40 C, 1.98 V) and moved alpha and the held offset.
     - serious
     - Every transient bench that integrates holds its step to 0.1 ns; 0.05 ns gives the same figures. The gear method, a damped trapezoidal rule and fine steps only around the control edges were tried and missed the converged figures.
     - five-period record and gain bench decks at 2, 0.25, 0.1 and 0.05 ns (signoff sim, commit 0913d7b and copies): +0.951%, -0.123%, +0.118% and +0.130% at ss_cold, -40 C, 1.98 V; alpha at ss_cold 0.99742 at 2 ns and 0.99687 at 0.1 ns (signoff sim); ``make period-memory`` at every corner and crossing (doc/period_memory.md)
   * - 33
     - The boundary swap flipped the outputs 5 ns before the strobe on channels with chip 63 high; gain read 6 to 8% low.
     - serious
     - The code holds chip 63's state through the boundary.
     - gain and model benches on channel 4
   * - 34
     - With the strings blanked, the reset's 0.3 kOhm switches gave the op-amp unity feedback: pm_dm 53.5 degrees at ss_cold.
     - moderate
     - Reset switches a third as wide.
     - loop bench, every state, vcm 0.55 to 0.65 V
   * - 35
     - After a release or channel change, periods reset and strobed in different swap states: offset 1.11 mV at tt.
     - serious
     - The code takes the coming period's chip 63 state inside the reset.
     - offset_release and offset_change rows
   * - 36
     - With the code moving with the blank, the flip was unsettled at reconnection: gain 14.575 at ss, 85 C, 1.62 V.
     - moderate
     - Miller capacitors 13 x 13 um; cmfb gain and reset switches lowered; trim string rescaled.
     - gain_27c_skew and gain_pvt_skew rows
   * - 37
     - pm_dm 52.0 degrees in reset at ff, 85 C, 1.62 V; channel 1 16.35 at ss, 27 C.
     - moderate
     - Wider Y swap nmos, narrower reset switches; tap 14 1.6% under 15.
     - crossings record; gain rows on channels 4, 1
