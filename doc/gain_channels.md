# Gain on every channel

The gain bench (tiscode/gain_bench.py) ran on each channel at tt with mismatch at seeds 1 and 2, at commit 1c9c756. Each part is trimmed by the procedure at 27 C and 1.8 V, and the gain is read just before the strobe from the second and third of four periods (+1, +1, -1, -1) at 10 mV chips.

| Channel | Chip 63 | Seed 1 | Seed 2 | Mean | Trim codes |
|---|---|---|---|---|---|
| 0 | low | 15.955 | 16.056 | 16.006 | 8, 8 |
| 1 | high | 16.033 | 16.130 | 16.081 | 8, 8 |
| 2 | high | 15.915 | 16.022 | 15.968 | 8, 8 |
| 3 | high | 15.920 | 16.027 | 15.974 | 8, 8 |
| 4 | high | 15.802 | 15.918 | 15.860 | 8, 8 |
| 5 | high | 15.804 | 15.920 | 15.862 | 8, 8 |
| 6 | high | 15.810 | 15.925 | 15.867 | 8, 8 |
| 7 | low | 15.847 | 15.957 | 15.902 | 8, 8 |

The channels' means span 15.860 to 16.081 (1.39%). Channel 4 lies farthest from 16 and is the channel of the gain bench and the model bench.
