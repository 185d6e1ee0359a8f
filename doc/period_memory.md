# Period memory

Five periods (+1, +1, -1, -1, +1) run on channel 0 at 10 mV chips and trim code 7 on the extracted core, without mismatch, at commit 05b535a. The memory is the share of a period's held output carried into the next, from the like-sign and opposite-sign pairs after the opening period. The two single-sign estimates use +1 after +1 against +1 after -1, and -1 after -1 against -1 after +1. The opening period follows the clear, and its deficit is how much lower than a period in steady operation it reads. The aim is a memory under 0.3% at every corner.

| Corner | Memory (%) | From +1 periods (%) | From -1 periods (%) | Opening period's deficit (%) |
|---|---|---|---|---|
| ff_hot | 0.040 | 0.040 | 0.041 | 0.018 |
| ff_hot_high | -0.287 | -0.287 | -0.287 | -0.145 |
| ff_hot_low | 0.007 | 0.006 | 0.008 | 0.115 |
| ss_cold | 0.453 | 0.467 | 0.438 | -0.348 |
| ss_cold_low | -0.094 | -0.096 | -0.091 | -0.056 |
| ss_hot_high | -0.097 | -0.103 | -0.091 | 0.245 |
| tt | -0.130 | -0.129 | -0.132 | -0.100 |

The largest memory is 0.453% at ss_cold.
