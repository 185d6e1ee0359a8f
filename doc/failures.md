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

## latch: input area above the budget
Four input devices of 20 um2 gave 14.6 mV of latch offset at 3 sigma with the kit's lvt pmos mismatch, so each device is 100/0.5 um. The plates then carry about 80 fF in precharge and 0.4 pF while the strobe is high, and the loop bench runs with that load.

## alpha above one (open)
The alpha bench reads 1.0005 at tt and 1.002 at ff_hot with the held charge of either sign, so some mechanism adds a share of the held charge at every swap. It is not found yet. It inflates the gain by about alpha to the power 15.5 and is listed in signoff/pending.

## common-mode loop at ff_hot (open)
The common-mode loop has 54.997 degrees at ff_hot in one configuration of the loop bench, against 55. The op-amp's own bench, with a simpler network, gave 68 degrees there; the core's plate loads and the larger latch take the rest. It is listed in signoff/pending.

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
