noise: input-referred noise over one code period, an estimate from .noise
* ngspice has no periodic noise analysis, so the core is held in one swap state with the resistors connected, a
* 1 GH choke across each capacitor sets the operating point, and the input-referred density from 100 kHz up is
* weighted by the integrate-and-dump window of one period (957.5 ns) in the post script
.include ../spice/core.spice
.include ../spice/rtrim.spice
.include ../spice/swap.spice
.include ../spice/switchdrv.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.param vdd=1.8

vdda vdda 0 {vdd}
vcmsource vcm_source 0 0.6
rvcm vcm_source vcm 100
cvcm vcm 0 10p
iibias vdda ibias 10u
ribias vdda ibias 10meg

* differential test source on a quiet line, 1 kOhm per side
vlinen linen 0 0.6
vinput linep linen dc 0 ac 1
rlinep linep inp 1k
rlinen linen inn 1k

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vcode code 0 {vdd}
vblank blank 0 0
vreset reset 0 0
vclear clear 0 0
vstrobe strobe 0 0

xbias ibias ib_ota ib_cmfb vdda 0 bias
xcore inp inn vcm trim0 trim1 trim2 trim3 code blank reset clear ib_ota ib_cmfb xa ya xb yb vdda 0 core
xlatch yb xb ya xa strobe clear decision decision_b vdda 0 latch
lcfa ya xa 1g
lcfb yb xb 1g

.control
noise v(yb,ya) vinput dec 50 100k 10g
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
