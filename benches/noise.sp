noise: input-referred noise over one code period, an estimate from .noise
* ngspice has no periodic noise analysis, so the core is held in one swap state with the resistors connected, a
* 1 GH choke across each capacitor sets the operating point, and the input-referred density from 100 kHz up is
* weighted by the integrate-and-dump window of one period (957.5 ns) in the post script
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
.param vdd=1.8
.param ramp=0
.param bias_delay=0
.include ../benches/common.spice

vlinen linen 0 0.6
vinput linep linen dc 0 ac 1

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vcode code_in 0 {vdd}
vblank blank_in 0 0
vreset reset_in 0 0
vclear clear_in 0 0
vstrobe strobe_in 0 0

xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog
lcfa xanalog.ya xanalog.xa 1g
lcfb xanalog.yb xanalog.xb 1g

.control
noise v(xanalog.yb,xanalog.ya) vinput dec 50 100k 10g
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
