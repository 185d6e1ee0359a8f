# Period memory

Five periods (+1, +1, -1, -1, +1) run on channel 0 at 10 mV chips and trim code 7 on the extracted core, without mismatch, at commit 046cdf0. The memory is the share of a period's held output carried into the next, from the like-sign and opposite-sign pairs after the opening period. The two single-sign estimates use +1 after +1 against +1 after -1, and -1 after -1 against -1 after +1. The opening period follows the clear, and its deficit is how much lower than a period in steady operation it reads. The aim is a memory under 0.3% at every corner.

| Corner | Memory (%) | From +1 periods (%) | From -1 periods (%) | Opening period's deficit (%) |
|---|---|---|---|---|
| ff_hot | -0.010 | -0.010 | -0.010 | 0.043 |
| ff_hot_high | -0.116 | -0.117 | -0.116 | 0.015 |
| ff_hot_low | 0.003 | 0.003 | 0.003 | 0.079 |
| ss_cold | -0.018 | -0.018 | -0.018 | -0.005 |
| ss_cold_low | -0.002 | -0.002 | -0.002 | -0.015 |
| ss_hot_high | -0.017 | -0.017 | -0.017 | -0.029 |
| tt | -0.008 | -0.008 | -0.008 | -0.012 |

The largest memory is -0.116% at ff_hot_high.
