* supplies and references
* ramp and bias_delay are 0 except in the start-up bench
vdda vdda 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
vccd vccd 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
.param vcm_dc=0.6
vcmsource vcm_source 0 {vcm_dc} $ the reference, 0.6 V (0.55 to 0.65 V)
rvcm vcm_source vcm 100
cvcm vcm 0 10p
iibias vdda ibias pwl(0 {bias_delay > 0 ? 0 : 10u} {max(bias_delay, 1p)} {bias_delay > 0 ? 0 : 10u} {bias_delay + 10p} 10u)
ribias vdda ibias 10meg

* line through 1 kOhm per side
rlinep linep inp 1k
rlinen linen inn 1k
