# Gain on every channel

The gain bench (tiscode/gain_bench.py) ran on each channel at tt with mismatch at seeds 1 and 2, at commit 2710f74. Each part is trimmed by the procedure at 27 C and 1.8 V, and the gain is read just before the strobe from the second and third of four periods (+1, +1, -1, -1) at 10 mV chips.

| Channel | Chip 63 | Seed 1 | Seed 2 | Mean | Trim codes |
|---|---|---|---|---|---|
| 0 | low | 16.056 | 16.162 | 16.109 | 8, 8 |
| 1 | high | 16.112 | 16.215 | 16.163 | 8, 8 |
| 2 | high | 16.042 | 16.153 | 16.098 | 8, 8 |
| 3 | high | 16.046 | 16.157 | 16.102 | 8, 8 |
| 4 | high | 15.975 | 16.093 | 16.034 | 8, 8 |
| 5 | high | 15.975 | 16.093 | 16.034 | 8, 8 |
| 6 | high | 15.980 | 16.098 | 16.039 | 8, 8 |
| 7 | low | 15.993 | 16.107 | 16.050 | 8, 8 |

The channels' means span 16.034 to 16.163 (0.81%). Channel 4 reads lowest and channel 1 highest; with one static trim code for every channel these two bound the others, and the gain bench runs both. The model bench runs channel 4.
