# Design failures

Each entry is a failure met while building the correlator, with its cause and the fix.

## switchdrv: duplicate device names
The first netlist of the switch driver gave two devices the same name (`xmncnb`), so ngspice stopped with "device already exists". The clear gate and the inverter after it had been named from the same stem. The gate is now `cnd`.

## switchdrv: code delay too long
With six inverters of L = 0.5 um in the code path, the swap came 1.2 ns after the blank at tt and would have come later at ss, cold, low supply, where the flip still has to settle inside the 5 ns blank. The chain now uses L = 0.25 um: the swap breaks 0.58 ns after the code edge at tt, still after the resistor is disconnected when the code leads the blank by 0.25 ns.

## alpha bench: a constant added at every swap
The first alpha bench measured one sign of held charge and gave alpha = 1.0004, above one. Charge injected at every swap does not depend on the held charge, so it adds to the held value and the ratio reads high. The bench now runs the 32 swaps from +160 mV and from -160 mV and takes the ratio of the differences, which removes any such constant.

## noise bench: input-referred density diverges in an integrator
Weighting the whole input-referred density by the integration window gave 0.12 V, because the op-amp's noise referred through an integrator rises with frequency as fast as the window falls. The post script now integrates the input-referred density through the window only up to ten times the window's first null, and takes the output density above that as sampled directly, referred to the input by the correlation gain.

## sequencer: half-clock look-up path
The first sequencer looked the code up between a rising and a falling edge, and static timing at ss_n40C_1v60 showed -2.84 ns on that path. The look-up and the clock-255 decode now sit in rising-edge registers, and the falling-edge registers only copy a register.

## ota: m copies understate matching
Fold sinks written as m copies of one finger gave an offset of 35 mV at 3 sigma in mismatch runs, because the kit's mismatch term divides by the area of one instance and m does not enter it. Matched devices are now single wide instances (18.7 mV at 3 sigma over ten seeds at tt).

## rtrim: trim steps larger than the table
With the string drawn at w = 1.41 um the gain bench measured 1.26 between codes 7 and 11 where the table gives 1.16, and the one-point trim search missed 16 by 8%. The string's capacitance to substrate slows it enough that part of each chip's current lands in the next chip, which costs gain at every sign change and more so on the longer strings of low codes. The string is now w = 0.69 um, and the search measures the step between codes 7 and 11 before it picks the code. The measured step is still 4.8 to 6.0%, so gain_27c stays open at ss_cold and ff_hot.

## rtrim: binary tap tree loads the string
Driven through 1 kOhm by a line that changes sign every chip, the string with its binary tap tree delivered 40.2% of its steady charge per chip at code 0, 82.3% at code 7 and 97.2% at code 15 (tt), because the tree's on switches hung their intermediate nodes on the upstream taps and the string did not settle within the blank. Each tap now has one switch to the output node, driven by a static 4-to-16 decode, and every code delivers at least 99.55% at tt, ss_cold, ff_hot and ff, 85 C, 1.62 V (doc/rtrim.md).

## rtrim: code 15 short of 16 at ss_cold
With the table's top at 95.5 kOhm the measured gain of code 15 at ss_cold, 27 C, 1.8 V was 15.98, and code 0 at ff_hot 15.55. The whole string was scaled by 0.9852, which leaves about 1.4% beyond 16 at both ends (doc/gain_codes.md).

## gain bench: resistance estimate from a failed operating point
The deck that measures R for the search's first estimate left its capacitor node floating, so the operating point failed and silently became a transient one, and the resistances came out non-monotonic. A 1 GOhm resistor across the capacitor gives the node its DC path.

## gain: period memory from the reset (open)
Like-sign periods after opposite ones differed by 0.53% at ss_cold (27 C, 1.8 V) and 0.48% at ff_hot (85 C, 1.62 V) on the schematics, against an aim of 0.3%, and lengthening the reset from 5 to 10 ns brought it to 0.02%. On the extracted core the five-period record (+1, +1, -1, -1, +1) gave 0.560% at ss_cold and 3.185% at tt with the 5 ns reset, 0.097% and 0.910% with 7.5 ns, and -0.027% and -0.538% with the 10 ns reset of the present boundary (commit 4c01bef). At tt half the chip amplitude doubled the figure to -1.077% and a strobe held low left +0.303%, so a part that does not scale with the signal comes with the latch's decision and survives the reset. Replacing the class-AB pseudo-resistors of that op-amp by 1 GOhm gave 0.863% against 0.910%. The tt part is open in signoff/pending.

## latch: input area above the budget
Four input devices of 20 um2 gave 14.6 mV of latch offset at 3 sigma with the kit's lvt pmos mismatch, so each device is 100/0.5 um. The plates then carry about 80 fF in precharge and 0.4 pF while the strobe is high, and the loop bench runs with that load.

## alpha above one: swap pmos turned off first
The alpha bench read 1.0005 at tt and 1.002 at ff_hot, and 1.0024 at ff_hot with the blank held through the 32 swaps, so no resistor was involved. With the pmos removed from the X swap network alone it still read 1.0024, with them removed from the Y network 1.0001, and with the Y pmos kept but their gates tied to vdda (junctions and overlaps in place, no switching) also 1.0001. The cause was drive order: switchdrv took the pmos drives from the first inverter after each non-overlap gate and the nmos drives from the second, so the pmos turned off one inverter delay before the nmos. The Y pmos sit at the op-amp outputs, vcm plus or minus half the held voltage, so the channel charge they released followed the held voltage, and it was shared onto the plates while they were still joined to the summing nodes. Each phase's nmos drive now comes from two inverters after its gate and the pmos drive from an inverter on the nmos drive, so the pmos turn off last. The held-blank alpha became 1.0001 at ff_hot, tt and ss_cold (from 1.0024, 1.0012 and 1.0002), and benches/alpha_blanked.sp keeps the case.

## alpha: swap pmos removed
Removing the pmos from both swap networks gave alpha 0.99962 at ff_hot and 0.99943 at ss_cold, but pm_dm at ff, 85 C, 1.62 V fell from 54.2 to 50.5 degrees, because the pmos lowers the switch resistance at the fast corner at low supply. The pmos stayed, with the drive order above.

## loops: reset configuration at the fast corner
pm_cm read 54.997 degrees at ff_hot and pm_dm 54.2 degrees at ff, 85 C, 1.62 V, both in the reset configuration, where the output sees a light load in unity feedback. Doubling the reset switches cost margin (50.5 to 50.0 degrees), so the switch resistance does not limit it. Doubling or tripling the output devices helped at ff but took pm_dm at ss_cold from 57.6 to 51.8 and 46.8 degrees, since their gates load the first-stage output and add a pole near crossover with Rz. Rz of l = 7 um and l = 3 um and Cc of 11 x 11 um each lost margin at one crossing or another. The output stage now runs at about three times its quiescent current with the same devices (xbon w = 3 um), and Rz is l = 4 um: the worst pm_dm is 59.7 and pm_cm 60.3 degrees on the schematics at ss, -40 C, 1.62 V with res and cap low.

## loops: reset configuration on the drawn core's wiring
With the core-level wiring of the extraction in place of the 20 fF estimates (about 90 to 110 fF of metal3 per plate, and couplings such as xa to ya of 40 fF), pm_dm in the reset configuration fell to 50.1 degrees at tt, 50.9 at ss_cold and 47.8 at ff_hot, and to 39.6 at ss, -40 C, 1.62 V with res and cap low. All of that capacitance sits in the RC ladder that the reset feedback runs through (Y swap, ya, reset switch, xa, X swap). Cc went from 12 x 12 to 13 x 13 um and the output reference from 15 to 40 uA (xbon w = 8 um), so the output stage idles at about 0.55 mA a side: the worst pm_dm on the extracted blocks is then 65.0 degrees at the three corners and 55.2 at the slow, cold, low-resistance crossing.

## loops: a larger Miller capacitor costs alpha
Cc of 15 x 15 um gave pm_dm 59.6 degrees at ss, -40 C, 1.62 V with res and cap low but alpha 0.99365 at ss_cold, and 16 x 16 um alpha 0.9914, because the 160 mV flip settles more slowly (6.3 ns became 11.5 ns at 16 x 16 um) and more error is left on the summing nodes when the blank ends. Cc stops at 13 x 13 um and the rest of the phase comes from output-stage current. A lower input-pair gm (15/1 and 24/0.75 um) and a longer Rz gave less margin.

## startup bench: first period inside the settling window
The start-up figure was read from the last 20 mV crossing of the output common mode up to 2.55 us, and the first period starts at 2.5 us, so at five corners the figure was set by the reset release of that period and not by the recovery from the forced outputs (the 938 ns of earlier runs). Settling is now read up to 2.45 us, and the common mode 90 ns into the first period is printed beside it.

## layout: source and drain metal over the gate contacts
In the first one-transistor cell the metal1 of source and drain ran past the generated device's gate contacts, so LVS found d and s shorted to g. Source and drain now rise to metal2 through vias inside the diffusion.

## layout: metal1 area of unused gate pads
The generated devices' unused gate-contact pads broke the metal1 minimum area (met1.6). Every gate pad is widened to 0.5 um.

## layout: substrate label beside its tap
The vssa label sat next to the tap's metal rather than on it, so the body was extracted as an untied substrate. The label is now on the metal.

## layout: capacitor array spacing
In the Cf array the xb metal3 line ran 0.8 um from a plate edge and the rows sat 1.2 um apart, both under the 1.34 um of capm.11. The line moved to 1.6 um and the rows to 1.8 um apart. The same line first stopped short of the last B unit of the lower row, which LVS gave as three capacitors against two, and now spans the whole row.

## layout: cmfb pair drawn twice its width
Both rows of each common-centroid cmfb pair took the whole unit count, W = 24 um against 12 um in LVS. Each row now takes half the units.

## layout: metal notches and overlapping rows
A well-tap riser's via sat 0.035 um from the first source via (met2.2), 0.3 um metal3 risers between via pads left notches (met3.2), a riser in rows of l = 2 um fell into the channel beside a spine (met3.2), and rows whose tracks lie below their devices overlapped the row underneath (nwell.2a). The riser moved out to 0.6 um past the source and drain, risers and spines widened to 0.4 um, rows now start 0.9 um past their edge, and the stacking uses the real depth of those rows.

## layout: shorts between mirrored blocks
The mirrored blocks ran their wires into the shared channel at the same heights, shorting inp to inn, xa to ya and xb to yb in LVS. Nets of the left side now get spines left of the shared ones and nets of the right side spines to their right, and blocks without a mirror image get heights of their own.

## extracted core: the correlator's rows took 950 CPU minutes
On the extracted core a whole configuration was estimated at about 950 CPU minutes. Magic extracts every finger and every capacitor unit as its own device (249 in the core against 147 once merged), and the static trim decode of sixteen nor4 gates (136 devices) took over half of each time step although its outputs never move. The core's parallel fingers are now merged into one instance each (tiscode/merge_parallel.py, `make merged`), the decode is two nand2 predecodes and sixteen nor2 gates (104 devices), and the long benches take steps of 2 ns at most. One alpha run at tt went from 204 to 134 s with signoff's settings (72 s outside them).

## extracted core: merged fingers drew one finger's mismatch
The first merged netlist gave each merged transistor m = N only. The kit's subcircuits divide their mismatch by sqrt(w l mult), and m leaves mult at 1, so each merged device drew the mismatch of a single finger, sqrt(N) too wide. The offset at tt over four seeds read 0.096 to 0.739 mV. Each merged instance now also has mult = N, and the same four seeds read 0.148 to 0.571 mV.

## extracted core: gain 12% under the schematics
With every code measured at 27 C and 1.8 V (`make gain-codes`), the extracted core at tt gave 14.03 at code 8 against 16.06 on the schematics, a ratio to 957.5 ns / (R Cf) of 0.835 to 0.854 against 0.979 to 0.989. The capacitor array's own fringe adds 44 fF across each 800 fF capacitor (5.5%), alpha falls from about 0.9985 to 0.9962, which costs about 4% over a period, and the summing nodes and plates carry 77 to 121 fF of wiring each. The trim table was scaled to the extracted gains (doc/gain_codes.md).

## extracted core: residual offset three to four times the schematics' spread
At tt over the same four seeds the offset bench gave -0.090 to 0.051 mV on the schematics and 0.148 to 0.571 mV on the extracted core, a 3 sigma figure of 1.02 mV against the 1 mV limit. Removing the plates' wiring capacitance from the extracted netlist (all but the array's own fringe) halved the readings (0.092 to 0.319 mV); removing the summing nodes' moved them to -0.290 to -0.025 mV. The op-amp offset, switched between the summing nodes with the plates' and summing nodes' wiring at every code transition, leaves charge that the swap does not cancel. Mirroring the spine order of the plates and summing nodes evened the couplings (sumb to xa 15.2 fF, suma to xb 17.1 fF, where 15.1 and 3.8 fF were before) but left the spread. The cure is a compact core, with the swaps, the reset switch and the capacitor array beside the op-amp so that the plates' wires are short.

## model: characterization with a steady line read the window high
The first characterization of the integrator took the window from eight blanked chips of a steady line with no swap. It read 1.038 at tt, more charge per chip than the unblanked chips before them gave, and the model's output of one period with seven interferers came out 1.34% (tt), 0.78% (ss_cold) and 1.56% (ff_hot) over the extracted core's. The window is now taken from chips whose line follows a code that swaps at every chip, as in a period, with alpha from the swaps at zero input that follow (tiscode/trim.py). The model then read -0.83%, +0.16% and -1.59% against the transistors.

## offset: the period after the clear holds more offset
With the offset bench's zero-input period moved ahead of the full-scale one, so that it follows the clear rather than a full-scale period, ss_cold over 20 seeds read 1.160 mV (mean 0.320 mV, sigma 0.283 mV) against 1.025 mV after a full-scale period (commit 48ac242). The first period after the clear therefore carries more offset than a period in steady operation, and the bench went back to the zero-input period after a full-scale one (b708e3e). The offset row stays open (signoff/pending).

## simulation speed: solver settings rejected
`.option bypass=1` ran an offset sample 1.55 times faster but moved its held outputs by 1% (0.1959 to 0.1980 V) and its offset by 3.6%, so it is not used. Without signoff's `ngbehavior=hsa` the same sample ran 1.25 times faster but drew different mismatch (0.172 against -0.248 mV), so that setting stays as signoff gives it.

## CI: the reset test found no gate netlist
Once the power bench's netlist came from the flow's routed design, `make all` no longer built the Yosys netlist build/sequencer_gates.v, and the first clean-clone CI run at 225d50c stopped the reset test with no gate netlist (the logic_reset row gave no value). The reset test now runs on the flow's routed netlist, build/sequencer_final.v, which `make all` builds, and `make all` writes the Yosys netlist again (6767aa2).

## sequencer: code look-up too slow at the slow corner
The routed sequencer missed setup by 1.10 ns at ss_n40C_1v60 on the code look-up (the channel mux, the index adder and the 64-entry chip mux into one register, after a 1.34 ns set-flop clock to output). The look-up now runs two clocks ahead, the flow maps no set flops and buffers the ports with buf_2, and setup holds by 0.220 ns (291e67a). The sequencer's power rose with its 14 more flops, and narrower clock-tree buffers brought the whole circuit's power to 3.692 mW (R10).

## layout: X plates coupled to the other half's summing node
The plate and summing spines ran in the order xa sumb suma xb over the whole height of the core, so each X plate ran beside the other half's summing node: the extraction gave xa-suma 4.7 fF against xa-sumb 15.2 fF, and xb-suma 17.1 fF against xb-sumb 4.5 fF. A swap moves each plate from one summing node to the other, which differ by the op-amp offset, so the swap no longer cancelled it: 10 mV forced in series with the op-amp input moved the residual offset of channel 7 by 0.048 mV per mV at tt (5924a1e). Grounded vssa shields between the plate spines and the summing spines alone left xa at 4.9 fF to suma against 2.2 fF to sumb, because xa's track in the swap rows ran beside suma's all the way into the channel. The swap rows now put a and b on the outer tracks with p and n between them in opposite orders in the nmos and pmos rows, and the two plates differ by 0.32 and 0.19 fF; the same forced run gives 0.0044 mV per mV (d372368).

## ota: floating class-AB stacks on the rails at ss_cold
The first floating class-AB control, with a regular nmos output and l = 0.5 um floating pmos, needed 1.35 V or more for the gate stacks on a 1.62 V supply at ss, -40 C, and both stacks starved. The output nmos is lvt and the floating pmos is l = 0.35 um in a well on its own source, at a lower current density.

## ota: quiescent current spreads with the short pmos
The output stage's quiescent current a side, from an operating point on the schematics, is 435 uA at tt, 293 uA at ss_cold (-33%) and 509 uA at ff_hot (1cb7a85). The pmos stack (xpc, xfpc) needs about 1.46 V of the 1.62 V supply at ss_cold, so the floating pair keeps only 0.1 to 0.16 V and the short pmos copies sit at another drain voltage than the output. Longer floating devices, lower current density, shorter or wider output devices and copies at the output's drain voltage were tried on the schematics, and none came within 20%. It is listed in signoff/pending.

## ota: Miller capacitor against the reset configuration's margin
With the output at about 0.2 mA a side, Cc of 13 x 13 um gave alpha 0.99837 on the extracted core at tt but pm_dm 45.2 deg in the reset configuration at ss_cold, and Cc of 15 x 15 um gave 63.5 deg at tt but alpha 0.99532. Cc now is 14 x 14 um with the output at 40 times the stack current (about 0.44 mA a side at tt), which gives pm_dm 58.2 deg at ss_cold and alpha 0.99696 to 0.99728 at the three corners. Loads of 60 uA with sinks of 90 uA, cascode compensation into the fold node (27 to 33 deg), and the fixed sinks at l = 2 um (54.5 deg at ss_cold) were dropped.

## ota: output fingers far from their tap
The 15 um pmos output fingers broke the latch-up tap distance (LU.3) in Magic's full rules. They are now drawn as 10 um fingers.

## cmfb: model width bins under the common mode
The ota's fold sinks (one w = 14 um device in the schematic, w = 7 um fingers in the extraction) and the cmfb diode (w = 4 um) fall in different model width bins, which puts up to 9% of ratio error between them. The uncascoded diode hid it. With the diode cascoded to the fold-node voltage, the sinks are drawn as four fingers of 3.5 um and the diode at 3.88 um, and only extracted start-up runs are used for the common-mode figure. A diode of 4.1 um moved the error the wrong way (-11.6 to -21.8 mV) and left the start-up row unmeasured at ff_hot.

## sequencer: odd swap counts at the period boundary
Chip 0's code was loaded inside the reset, so channels whose chip 63 and chip 0 differ swapped while the capacitors were shorted and integrated 31 swaps, and the residual offset at tt over ten seeds read 1.78 to 1.90 mV on channels 1, 3 and 6 against 0.83 to 1.21 mV on the others. The swap now goes to the low state with the blank before the strobe, and the code leaves that state only for chip 1, after the reset has opened, so every channel strobes and resets in one state and integrates an even count of swaps.

## sequencer: strobe too soon after the boundary swap
The first fixed boundary strobed 2.5 ns after the swap into the low state (commit 87b88af). On channels whose chip 63 is high the held reading dips to 59% of its value about 0.7 ns after that swap, and the latch read it at about 69% (gain 10.65 against 15.4 on channel 3 at tt). The strobe now rises a whole blank after the swap, the reset runs 10 ns from clock 1, and chip 0 is blanked whole; the reading at the strobe on those channels is 4.3% under its value before the swap.

## offset: chip 0 blanked leaves 1.6% of the op-amp offset
With chip 0 blanked the code integrates 31 chips of one sign and 32 of the other, and the op-amp offset leaves 15/945 of itself with the sign of chip 0's code (0.30 mV at 3 sigma of a 19 mV offset), against 2.5/957.5 before. On the layout with unequal plate couplings this added to the leak on channels whose chip 0 is low and subtracted on the others, and the every-channel record at tt read 1.23 to 1.33 mV against 0.78 to 0.92 mV (commit 4c01bef). Blanking chips 1, 53 and 58 as well would balance every channel, at 45 ns of the period and about 4.8% of gain, which the trim string cannot absorb. On the shielded core channel 6, the offset row's channel, reads well inside the row (README).

## trim: chip 0 blanked moved the codes off 16
Blanking chip 0 lowered every gain by about 1.3%, and the trim procedure then chose code 1 at ff_hot, where the extracted core gave 16.423 at 27 C and 1.8 V against the row's 16.32, because the model reads 1.6% low there and codes 0 and 1 straddle 16 (signoff run of commit 4c52fbf). Shortening the whole string by 1.1% put the procedure on codes 0, 8 and 15 at ff_hot, tt and ss_cold (15.995, 16.215 and 16.239), but ss_cold's code 15 reads 17.17 at -40 C and 1.98 V with the old string, and 1% more takes it past the 17.28 of gain_pvt. The last piece of the string (tap 1 to tap 0) is now 1.88 um in place of 5.39 um, which raises code 0 alone by about 2% and leaves every other code as it was.

## cmfb: tail current following the supply
The start-up bench's settled common mode read -10.54 mV at ss_cold and +10.10 mV at ff_hot_high (05b535a). Most of it was the cmfb tails, not the fold sinks: their vsd runs from 0.2 V at ss_cold to 0.9 V at ff_hot, and with l = 2 um their current moved by about 7% each way, at about 1.4 mV of common mode a percent. Tails of l = 4 um held the DC error to 3.5 mV, but their gate area on the 10 uA bias settled too slowly after the supply ramp, and the ramp reading at ss_cold was -20.9 mV. l = 4 um at w = 32 um read -6.7 mV at ss_cold for want of headroom. The tails and their diode are now l = 3 um at w = 48 um in one interleaved row (two rows made the core 20 um taller and cost 0.5 deg of pm_dm at ss_cold), and the error is -5.2 to +6.1 mV over every corner and crossing (27339a5).

## ota: input offset against the phase margin and alpha
The op-amp's own offset is 15.9 mV at 3 sigma over 20 seeds at tt; the pair alone gives 11.9 mV, the fold sinks 3.2, the fixed sinks 1.5 and the loads 1.0 mV sigma, so 8 mV needs at least 2.2 times the pair's area. A pair of 60/1 um read pm_dm 46.6/46.2/43.3 deg at tt/ss_cold/ff_hot, and the same pair with Cc of 16 x 16 um brought pm_dm back to 58.4 deg or more but alpha fell to 0.99070 to 0.99203. Fold sinks in strong inversion (four 1.75/1 um, cmfb diode 1.94/1 um) read 13.6 mV but pm_cm fell to 48.1 deg at ss_cold_low, because the cmc pole follows the diode's gm. A pair of six 5/1 um with sinks of four 2.5/0.75 um read 12.4 mV, but the tail went into triode at ss_cold and the common mode moved by up to 15.6 mV. These ran on the block extractions in a scratch copy; the pair, sinks and loads are unchanged. About 100 fF more on the summing nodes costs 1.75 deg of pm_dm at ss_cold and 50 fF more on the fold nodes 3.4 deg, which a compact core with lighter plates can give back.

## ota: quiescent current and power against the reset configuration's margin
Halving the floating pmos pair's current density moved the ss_cold quiescent current from 290 to 291 uA, and even ideal 10 uA stack currents leave ss_cold 28% under tt, because the stack copies sit at their own gate voltage while the outputs sit at 0.6 V and 1.0 to 1.4 V of vsd; at ss_cold the floating pmos carries 4.4 of its 40 uA. An output ratio of 30 in place of 40 gave 1.76 mW at tt and a ratio of 20 gave 1.40 mW, but pm_dm fell by 3.0 and 7.3 deg at ss_cold. A narrower pmos copy saved 80 to 110 uA at up to 2.2 deg of pm_dm. Copies that see the outputs' drain voltage need another control circuit; the sizes are unchanged and both aims stand in signoff/pending.

## benches: period memory from the simulator's time step
The benches let ngspice take steps of up to 2 ns, and inside the reset it took 1.0 to 1.6 ns, against time constants of tens of picoseconds in the reset switches and plates. The trapezoidal rule keeps such modes flipping sign from step to step without decay, and the reset's opening froze whatever value they had into Cf. The five-period record read +0.453% at ss_cold and -0.287% at ff_hot_high (05b535a), and the gain bench 0.92% at ss_cold, -40 C, 1.98 V; with steps of 0.1 ns the same decks read -0.016% and +0.118%, and 0.05 ns gave +0.130%. The earlier readings of a latch part that survived the reset, and of the 10 ns reset removing the ss_cold part, were this error. Steps of 0.25 ns, the gear method (-0.130% at 2 ns, -0.197% at 0.25 ns), a damped trapezoidal rule (xmu 0.4: -0.252% in the gain bench at ss_cold, -40 C, 1.98 V) and 0.1 ns steps only around each control edge (1.146% there) all missed the converged figure. Every transient bench that integrates now holds its step to 0.1 ns, which also moved alpha at ss_cold from 0.99742 to 0.99687 and the gain at ss_cold, -40 C, 1.98 V from 17.170 to 16.995, and roughly doubles the benches' run time.

## sequencer: strobe ahead of the reset
With the step at 0.1 ns the remaining memory, about 0.12% at ss_cold, -40 C, 1.98 V, scales with the held signal and goes with the strobe held low, so it comes from the latch. The strobe falling 2.5 ns before a shorter reset (7.5 to 15 ns) read -0.68%, because the latch's precharge kick lands on Cf with less reset left to remove it, and a fall 1 ns before the reset read -0.13% and needs an edge the 5 ns clock does not have. The strobe still falls with the reset's rise.

## sequencer: boundary swap unsettled at the strobe
The code went to a fixed low state with the blank half a clock before clock 0, and the strobe rose 5 ns later. On channels whose chip 63 is high that swap flips the op-amp outputs, and the loop settles with a time constant of about 1.6 to 2.2 ns, so the held output at the strobe read 6.5% under its value before the swap on channel 1 at tt (15.04 against 16.08). The gain bench ran channel 0, whose chip 63 is low, and did not see it. With the gain bench on channel 1 (commit f201188) gain_27c read 14.955, 14.653 and 15.312 at tt, ss_cold and ff_hot, and gain_pvt 13.842 to 16.455 with six of twelve cases under 14.72. A strobe a clock later (10 ns after the swap) with a 5 ns reset still read 0.37% (tt) to 0.85% (ss, 85 C, 1.62 V) low, and the shorter reset raised the period memory to +0.235% at tt and -1.61% at ss, 85 C, 1.62 V on channels 0 and 1 alike, against -0.008% and -0.017% with the 10 ns reset. The code now holds chip 63's state through the boundary, so nothing moves before the strobe, and the reset opens in that state, so the swap count stays even. Channel 1 at code 8 then read 16.110 at the strobe at tt against 16.077 before the blank, as channel 0 does, with a memory of -0.026% (scratch runs of the gain deck at commit 3b79e43). The offset bench on channel 6, whose strobe and reset now fall in the high state, read 0.745 mV at tt and 0.814 mV at ss_cold over seeds 1 to 8 against 0.647 and 0.779 mV before, and 0.584 mV at ff_hot; channels 0 and 7, whose chip 63 is low, run exactly as before.

## reset: phase margin with the strings blanked
The loop bench held the strings connected and the swap straight in its reset case, at vcm 0.6 V alone, a state the sequencer never makes: the reset always lies inside the boundary blank, so its strings are steered to vcm. With every state of the loop at vcm 0.55, 0.6 and 0.65 V (commit 5a0690c) the reset with the strings blanked read pm_dm 53.46 deg at ss_cold, vcm 0.55 V, swap straight, at 240 MHz, against 79 to 85 deg while integrating at 145 to 175 MHz. In the reset the 0.3 kOhm switch shorts the capacitor, so the op-amp sits in unity feedback with only the summing nodes' own capacitance on its inputs, a higher feedback factor than the capacitor divider of the integrating state. The extracted op-amp alone cost 18 deg there against its schematic (72.5 deg), most of it in couplings between the two halves' adjacent spines. Three changes were measured at ss_cold, vcm 0.55 V (signoff sim on copies of 5a0690c): the op-amp's internal spines reordered so that a quiet net runs between the two halves' nets, with a grounded shield between the outn and outp spines, gave 58.35 deg; Rz of l = 2 um gave 64.5 deg in the reset but pm_dm 62.8 and pm_cm 58.9 deg at ff_hot and 54.2 deg at ff_hot_low; Cc of 15 x 15 um gave 63.7 deg, but the op-amp's sizing puts each micrometre of Cc at about a third of alpha's margin at ss_cold, and it was not run further. Reset switches of a third the width (2/0.15 um nmos, 1/0.35 um pmos, 1.1 kOhm at ss_cold) are no lower than the 0.82 pF capacitor at the reset loop's crossover, so the capacitor still carries much of the feedback: pm_dm became 66.6, 65.0 and 62.3 deg at tt, ss_cold and ff_hot, with the reset still the worst state, and at the crossings 56.3 deg at ff_hot_low and 51.6 deg at ss_cold_low against 54.8 and 45.0 deg before; R x Cf of about 1 ns leaves the 10 ns reset ten time constants. Only the switches changed; alpha read 0.99695, 0.99683 and 0.99672 at the three corners, the offset 0.746 mV at tt over 20 seeds and gain_pvt 14.750 at ss_cold (signoff sim of each bench on the change). In the clean-clone run R17 the offset row read 0.746, 0.672 and 0.851 mV at tt, ss_cold and ff_hot against 0.724, 0.709 and 0.715 mV in R15; at ff_hot its sigma over the 20 seeds is 0.222 mV, and what raised it there has not been traced.

## sequencer: odd swap counts after a release or a change of channel
With the code holding chip 63's state through the period boundary, each period started in the state in which the one before ended: low after rst_n rose (the code's reset value), or the previous channel's chip 63 after a change of chan. A period on channels 1 to 6 after the release or after a period on channel 0 or 7, and a period on channel 0 or 7 after one on channels 1 to 6, then reset in one state and strobed in the other and kept the op-amp offset that an odd count of swaps leaves. The offset bench started the code in its channel's chip 63 state, as if a period of the same channel had gone before, and never changed channel, so it did not see this. With the bench's controls from the release and a channel 0 period before channel 6 (commit 6b1e30e) channel 6 read 1.113 mV at tt over seeds 1 to 20 in both the first period after the release and the period after the change (signoff sim), against 0.746 mV after a channel 6 period. The code now takes the coming period's chip 63 state at the falling edge in clock 1, 2.5 ns into the reset, so every period resets and strobes in its own state; the load comes from a flop that is count == 0 one clock late, because taking it from count's decode slowed the strobe's half-clock path to -0.224 ns at the slow corner. In the clean-clone run R18 offset_release read 0.747, 0.680 and 0.855 mV and offset_change 0.747, 0.680 and 0.850 mV at tt, ss_cold and ff_hot, beside the offset row's 0.746, 0.672 and 0.851 mV.

## op-amp: flip unsettled when the blank ends at ss, 85 C, 1.62 V
The gain bench ran with the code 0.25 ns ahead of the blank, which at ss, 85 C, 1.62 V was the gain's best case. With the code moving with the blank (the gain bench's second run, commit b4b604c) channel 4 read 14.575 there against the 14.72 limit, and 14.75 with the code ahead (signoff sim at ss_cold). After each swap the summing nodes took a kick of about 150 mV and the op-amp slewed, then settled with a time constant of about 2.2 ns: 17% of the kick was left when the strings reconnected, 3.6 ns after the line edge, and the string integrated it (probe of the gain deck at that point). The loop bench's blanked state crossed over at 103 MHz there against 170 MHz at ss, -40 C, so the loss grows with temperature on top of the strings' 3.2% of resistance from 27 to 85 C.
Screens on the extracted core (period 2 of a two-period deck at trim code 15, against the core as it was) and on the loop bench's blocks, one change at a time: a first-stage load of 60 uA moved nothing (the flip is not slew-limited there); a tail of 150 uA gave +6.3% at 85 C and +4.5% at 27 C; Miller capacitors of 12 x 12 um gave +9.3% and +6.7% but cost 13 deg of pm_dm and 20 deg of pm_cm; 13 x 13 um gave +5.3% and +3.8% and took pm_cm to 53.9 deg at ss_cold_low. Fold sinks at three times the cmfb diode with the fixed share raised to 30 uA lift pm_cm by 7 to 9 deg, and reset nmos of 1.4 um lift pm_dm in the reset by 3.7 deg at ss_cold_low; with both, 13 x 13 um keeps pm_cm at 64 deg or more. The gains at 27 C then rose to 16.40 on ff_hot's code 0, over the 16.32 limit, so every trim piece was made 2.06% longer in resistance (commit 45e2147). signoff sim gain at tt, ss_cold and ff_hot: gain_pvt_skew 15.079 at ss_cold, 85 C, 1.62 V, and 15.079 to 16.971 over the twelve points. At that point channels 0, 5 and 6 read 15.262, 15.084 and 15.085 with the code moving with the blank (the gain bench run by hand in the same folder with SIGNOFF_CHANNEL set), and the loop bench at the crossings read pm_dm 48.8 deg at ss_cold_low and 52.0 deg at ff_hot_low (51.6 and 56.3 before), within a tenth of the listed figures.

## op-amp and trim: two cases lost with the faster flip
With the Miller capacitors of 13 x 13 um, the loop bench of every state read pm_dm 52.02 deg at ff_hot_low and 48.81 deg at ss_cold_low, both in the reset with the swap straight at vcm 0.65 V (`make crossing-loop` at commit 5d475fc, the circuit of d73d7de), against 55; and with the gain bench on channel 1 as well as channel 4, ss_cold at 27 C, 1.8 V and its code 15 read 16.351 on channel 1 against the 16.32 limit (16.158 on channel 4; signoff sim gain at 5d475fc). At ff_hot_high, 85 C, 1.98 V the same commit read 14.725 on channel 4 with the code moving with the blank, at the gain_pvt limit of 14.72, and alpha 0.99675.
Screens on the loop bench's block extractions in the reset state (scratch copies, one change at a time) and on single gain decks of the extracted core: Rz of l = 4 um lifted pm_dm by 2.8 deg at ff_hot_low and 1.6 at ss_cold_low, but l = 4.5 um took channel 4 at ss, 85 C, 1.62 V from 15.08 to 14.50, because the lower zero slows the flip; Miller capacitors of 13.5 um lifted 2.8 deg and cost 0.34 of gain at ss, 85 C, 1.62 V and at ff_hot_high; a larger output-gate tie (34 um) moved nothing; reset switches of 1.0/0.15 um lifted 2.6 deg but the period memory at ss, 85 C, 1.62 V went from -0.43% to +1.08% (0.8/0.15 um: +2.0% at ss, -40 C); both swaps at 6/0.15 um lifted 2.9 deg but ff_hot_high fell to 14.675. The swap on the Y plates carries most of that: the X swap alone gave 0.7 deg and the Y swap alone 2.2.
The Y swap now has nmos of 8 um (its own cell, swap_out, with swap's two rows and a third row of 4 um) and the reset switches 1.2/0.15 and 0.5/0.35 um: pm_dm 55.91 deg at ff_hot_low and 53.51 at ss_cold_low, 65.31, 64.60 and 58.20 at tt, ss_cold and ff_hot, with the period memory at ss, 85 C, 1.62 V at -0.19% (signoff sim on the change). For the gain, code 14 now gives 1.1% less than code 15 gave, so ss_cold takes code 14, where at 27 C, 1.8 V channel 1 read 16.166 (16.177 with the code moving with the blank) and channel 4 15.967, and at 85 C, 1.62 V channel 4 14.837 with the code moving with the blank; code 15 gives 1.5% more, which ff transistors with high passives need: ff_hot_high read 14.919 on channel 4 (signoff sim gain on the change). Tap 9 and every code under it are where they were, so tt and ff_hot keep their codes; the steps from tap 14 to tap 9 are 4.4% against the 3.8% of the rest of the table. The crossings record at commit d845780 (doc/crossings.md) reads gain_pvt met at every crossing (14.919 at ff_hot_high) and alpha 0.99666 or more, and pm_dm 53.51 deg at ss_cold_low, still under 55 and listed in signoff/pending; the clean-clone run R21 met every row at tt, ss_cold and ff_hot.
