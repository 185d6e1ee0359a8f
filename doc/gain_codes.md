# Gain at every trim code

The trim string (spice/rtrim.spice) sets the gain by its resistance alone, so its table is sized from the gain measured at all 16 codes at 27 C and 1.8 V at tt, ss_cold and ff_hot. The gain must rise with the code at every corner, no step may exceed 3.8%, and 16.0 must fall inside the range of codes at every corner with the spare span split between the two ends.

## Method

The record is the command bench gain_codes of tests/records/records.toml (tiscode/gain_codes.py), run by `make gain-codes`:

```
signoff sim tests/records/records.toml gain_codes --corner tt,ss_cold,ff_hot -j 2 --out build/records/gain_codes
```

Each corner is one transient of the analog part of the correlator at 27 C and 1.8 V with 10 mV chips on channel 0. The first period has zero input and gives the held offset. Every following period changes the code during its reset and carries data of the opposite sign to the one before, and its gain is its held output less that offset over the chip amplitude. The ratio of each gain to 957.5 ns / (R Cf), with R and Cf measured by the gain bench's estimate deck at the same corner, is printed as factor<c>, and the gain bench's estimate uses it.

Since every reading follows a period of opposite data, each carries the same share of the period memory, and the steps are exact. The level reads low by half the gap between repeated and alternating data, which the gain bench measured as 0.5% at ss_cold (27 C, 1.8 V), so by about 0.26%.

## Results before the rescale

These runs are the ones the present table was scaled from. They used the string of 95.5 kOhm / 1.038^c. The tt and ss_cold runs used commit 0c9cd30 with the tap-switch string and static decode of the working tree. The ff_hot run came later, with that tree's changed op-amp bias and switch drivers, which were not yet committed. In those runs the first data period followed the zero-input period directly. From it the code 0 reading carries no memory, which makes the first step read 2.99% at ss_cold and 3.81% at ff_hot. tiscode/gain_codes.py now puts a period of opposite data ahead of code 0, so that code 0 follows opposite data like the others.

| Code | tt | Step | ss_cold | Step | ff_hot | Step |
|---|---|---|---|---|---|---|
| 0 | 11.985 |  | 9.339 |  | 15.548 |  |
| 1 | 12.435 | 3.76% | 9.618 | 2.99% | 16.140 | 3.81% |
| 2 | 12.900 | 3.74% | 9.979 | 3.75% | 16.740 | 3.72% |
| 3 | 13.381 | 3.73% | 10.352 | 3.73% | 17.361 | 3.71% |
| 4 | 13.879 | 3.72% | 10.736 | 3.71% | 18.005 | 3.71% |
| 5 | 14.397 | 3.73% | 11.134 | 3.71% | 18.672 | 3.71% |
| 6 | 14.935 | 3.74% | 11.544 | 3.69% | 19.364 | 3.71% |
| 7 | 15.486 | 3.69% | 11.972 | 3.71% | 20.084 | 3.71% |
| 8 | 16.061 | 3.71% | 12.414 | 3.69% | 20.826 | 3.70% |
| 9 | 16.653 | 3.68% | 12.872 | 3.69% | 21.598 | 3.70% |
| 10 | 17.268 | 3.70% | 13.345 | 3.67% | 22.395 | 3.69% |
| 11 | 17.904 | 3.68% | 13.838 | 3.69% | 23.223 | 3.70% |
| 12 | 18.564 | 3.69% | 14.347 | 3.68% | 24.078 | 3.68% |
| 13 | 19.247 | 3.67% | 14.873 | 3.67% | 24.968 | 3.69% |
| 14 | 19.956 | 3.69% | 15.416 | 3.65% | 25.884 | 3.67% |
| 15 | 20.685 | 3.65% | 15.981 | 3.67% | 26.840 | 3.70% |

The gain rises at every code and corner. Apart from the first step, the steps lie between 3.65% and 3.76%. They fall short of the table's 3.8% because the ratio of gain to 957.5 ns / (R Cf) drops by about 0.07% a code as the held output grows (0.989 to 0.979 at tt, 0.980 to 0.961 at ss_cold, 0.974 to 0.964 at ff_hot). The codes span 1.726 : 1 at tt.

At ss_cold code 15 gave 15.981, under 16, and at ff_hot code 0 gave 15.548, 2.9% under 16. The span is 2.8% wider than the corners need.

## Rescale

tiscode/trim_table.py scales every resistance so that both ends clear 16 by the same ratio, since the gain goes as 1 / R:

```
python3 -m tiscode.trim_table --slow SS_COLD_LOG --fast FF_HOT_LOG
```

It gave a scale of 0.9852, a table of 94.1 kOhm / 1.038^c, and a margin of 1.4% at both ends (code 15 at ss_cold about 16.22 and code 0 at ff_hot about 15.78). The string's pieces were resized to that table. The step ratio was kept, since every measured step apart from the first already lies under 3.8%.

## After the rescale

The gain bench's search measures the estimated code and both neighbours at 27 C and 1.8 V, each from two adjacent periods of opposite data (tiscode/gain_bench.py). On the rescaled string it gave:

| Corner | Codes measured | Gains | Trim code | gain_27c |
|---|---|---|---|---|
| tt | 7, 8, 9 | 15.461, 16.037, 16.633 | 8 | 16.037 |
| ss_cold | 13, 14, 15 | 15.064, 15.632, 16.203 | 15 | 16.206 |
| ff_hot | 0, 1, 2 | 15.784, 16.367, 16.976 | 0 | 15.784 |

The slow corner's code 15 and the fast corner's code 0 clear 16 by 1.3% and 1.4%. At ff_hot the next code reads 16.367, over the 16.32 limit, so code 0 is the only one inside 15.68 to 16.32 there. With steps of 3.7% the nearest code can lie up to 1.85% from 16, which leaves little of the 2% limit at any corner.

## On the extracted core

Every figure above is of the schematics, with the op-amp of commit 5abe3ce. With the core simulated from its extraction (commit d18b7ab with that op-amp), the same search at tt gave 14.163, 14.795 and 15.342 at codes 7, 8 and 9, so it kept code 9 and missed 15.68. The estimate from R and Cf gave 16.74 at code 9 with the factor of 0.975 found on the schematics, 9% over what was measured. The core's wiring, about 100 fF on each plate and 70 to 85 fF on each summing node, brings alpha down from about 0.9995 to 0.998, and the op-amp change of commit 40c5d5d to 0.996, and the gain falls with it. The same run read a held offset of 9.97 mV and a period memory of 1.73%. The run of `make gain-codes` on the extracted core at commit b9b5e8f was stopped before it ended, to give the clean-clone CI run the machine, so the table has not been rescaled for the extracted core yet.
