# Offset on every channel

The offset bench's deck (benches/offset.sp) was run on each channel with that channel's stimulus, at tt over seeds 1 to 10 with mismatch, at commit 05b535a. Odd seeds run the full-scale period at +1 and even seeds at -1, as in CI. The zero-after-zero case has zero input in both periods, and each of its periods is referred to the gain of the same channel and seed. Sigma is the sample standard deviation over the seeds.

| Channel | Chip 63 | Chip 0 | abs(mean) + 3 sigma (mV) | Mean (mV) | Sigma (mV) | Mean after +1 (mV) | Mean after -1 (mV) | Zero after zero, first period (mV) | Zero after zero, second period (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | low | high | 0.715 | +0.152 | 0.188 | +0.156 | +0.147 | 0.722 (+0.167 +/- 0.185) | 0.709 (+0.147 +/- 0.187) |
| 1 | high | low | 0.568 | +0.163 | 0.135 | +0.147 | +0.178 |  |  |
| 2 | high | high | 0.509 | +0.179 | 0.110 | +0.172 | +0.186 | 0.515 (+0.194 +/- 0.107) | 0.495 (+0.175 +/- 0.107) |
| 3 | high | low | 0.711 | +0.167 | 0.182 | +0.147 | +0.187 | 0.736 (+0.181 +/- 0.185) | 0.706 (+0.162 +/- 0.181) |
| 4 | high | high | 0.479 | +0.186 | 0.098 | +0.180 | +0.192 |  |  |
| 5 | high | high | 0.480 | +0.186 | 0.098 | +0.180 | +0.192 |  |  |
| 6 | high | low | 0.735 | +0.174 | 0.187 | +0.150 | +0.199 |  |  |
| 7 | low | low | 0.481 | +0.150 | 0.110 | +0.139 | +0.162 | 0.511 (+0.167 +/- 0.115) | 0.480 (+0.149 +/- 0.110) |

Channel 6 reads worst, at 0.735 mV, and is the channel of the offset row in CI.
