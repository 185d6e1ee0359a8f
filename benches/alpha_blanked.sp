alpha_blanked: retention per code transition with no resistor connected during the swaps
* as the alpha bench, but the blank is held from chip 16 to chip 48 of both periods, so that only the swap
* networks, the op-amp and the latch act on the held charge
.include ../spice/correlator.spice
.include ../spice/core.spice
.include ../spice/rtrim.spice
.include ../spice/trimdec.spice
.include ../spice/swap.spice
.include ../spice/swap_out.spice
.include ../spice/reset_switch.spice
.include ../spice/switchdrv.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.include ../tests/cases/alpha_blanked_stimulus.spice
.param vdd=1.8
.param ramp=0
.param bias_delay=0
.include ../benches/common.spice

* trim code 7
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* the analog part of the correlator, its switch controls from the stimulus
xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog

.option klu
* steps of 0.1 ns at most: longer ones leave the reset and swap switches ringing in the trapezoidal rule
.tran 0.5n 2290n 0 0.1n
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)
.meas tran positive_before find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=367.4n
.meas tran positive_after find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=1007.4n
.meas tran negative_before find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=1647.4n
.meas tran negative_after find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=2287.4n
.meas tran alpha param='((positive_after-negative_after)/(positive_before-negative_before))^(1/32)'
.end
