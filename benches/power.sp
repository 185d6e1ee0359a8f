power: supply power of the whole circuit while decoding, the sequencer as kit-cell transistors
* averaged over 16 chips after the first reset; rst_n rises at 101 ns and clock 0 of the first period is 115 ns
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
.include ../build/sequencer.spice
.include ../tests/cases/decode_stimulus.spice
.param vdd=1.8
.param ramp=0
.param bias_delay=0
.include ../benches/common.spice

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vchan chan 0 0

vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 101n 0 101.05n {vdd})
rreset reset_source rst_n 50

xcorrelator vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 clk rst_n chan chan chan data valid correlator

.option klu
.tran 0.5n 441n
.save i(vdda) i(vccd)
.meas tran analog_current avg i(vdda) from=120n to=440n
.meas tran digital_current avg i(vccd) from=120n to=440n
.meas tran power_mw param='-1000*vdd*(analog_current+digital_current)'
.end
