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
