# Offset on every channel

The offset bench's deck (benches/offset.sp) was run on each channel with that channel's stimulus, at tt over seeds 1 to 10 with mismatch, at commit 4c01bef. Odd seeds run the full-scale period at +1 and even seeds at -1, as in CI. The zero-after-zero case has zero input in both periods, and each of its periods is referred to the gain of the same channel and seed. Sigma is the sample standard deviation over the seeds.

| Channel | Chip 63 | Chip 0 | abs(mean) + 3 sigma (mV) | Mean (mV) | Sigma (mV) | Mean after +1 (mV) | Mean after -1 (mV) | Zero after zero, first period (mV) | Zero after zero, second period (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | low | high | 0.783 | +0.409 | 0.125 | +0.338 | +0.479 | 0.729 (+0.417 +/- 0.104) | 0.761 (+0.433 +/- 0.109) |
| 1 | high | low | 1.228 | +0.371 | 0.286 | +0.316 | +0.426 |  |  |
| 2 | high | high | 0.817 | +0.396 | 0.140 | +0.335 | +0.457 | 0.802 (+0.400 +/- 0.134) | 0.824 (+0.414 +/- 0.137) |
| 3 | high | low | 1.323 | +0.374 | 0.316 | +0.316 | +0.433 | 1.342 (+0.379 +/- 0.321) | 1.353 (+0.395 +/- 0.319) |
| 4 | high | high | 0.921 | +0.422 | 0.166 | +0.356 | +0.488 |  |  |
| 5 | high | high | 0.921 | +0.422 | 0.166 | +0.356 | +0.488 |  |  |
| 6 | high | low | 1.334 | +0.376 | 0.319 | +0.321 | +0.431 |  |  |
| 7 | low | low | 1.333 | +0.383 | 0.317 | +0.320 | +0.446 | 1.350 (+0.389 +/- 0.320) | 1.369 (+0.406 +/- 0.321) |

Channel 6 reads worst, at 1.334 mV, and is the channel of the offset row in CI.
