# Period memory

Five periods (+1, +1, -1, -1, +1) run on channel 0 at 10 mV chips and trim code 7 on the extracted core, without mismatch, at commit 4c01bef. The memory is the share of a period's held output carried into the next, from the like-sign and opposite-sign pairs after the opening period. The two single-sign estimates use +1 after +1 against +1 after -1, and -1 after -1 against -1 after +1. The opening period follows the clear, and its deficit is how much lower than a period in steady operation it reads. The aim is a memory under 0.3% at every corner.

| Corner | Memory (%) | From +1 periods (%) | From -1 periods (%) | Opening period's deficit (%) |
|---|---|---|---|---|
| ss_cold | -0.027 | -0.006 | -0.048 | -0.150 |
| tt | -0.538 | -0.529 | -0.546 | 0.017 |

The largest memory is -0.538% at tt.
