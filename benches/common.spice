* supplies and references
* ramp and bias_delay are 0 except in the start-up bench
vdda vdda 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
vccd vccd 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
vcmsource vcm_source 0 0.6
rvcm vcm_source vcm 100
cvcm vcm 0 10p
iibias vdda ibias pwl(0 {bias_delay > 0 ? 0 : 10u} {max(bias_delay, 1p)} {bias_delay > 0 ? 0 : 10u} {bias_delay + 10p} 10u)
ribias vdda ibias 10meg

* line through 1 kOhm per side
rlinep linep inp 1k
rlinen linen inn 1k
