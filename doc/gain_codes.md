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

The figures above are of the schematics. With the core simulated from its extraction, the parallel fingers merged (signoff/correlator.toml, `make merged`), the same record at commit 6e74b31 (string of 94.1 kOhm / 1.038^c) gave:

| Code | tt | Step | ss_cold | Step | ff_hot | Step |
|---|---|---|---|---|---|---|
| 0 | 10.619 |  | 8.369 |  | 14.198 |  |
| 1 | 11.071 | 4.26% | 8.673 | 3.64% | 14.699 | 3.53% |
| 2 | 11.468 | 3.59% | 9.050 | 4.34% | 15.298 | 4.08% |
| 3 | 11.917 | 3.92% | 9.351 | 3.33% | 15.806 | 3.32% |
| 4 | 12.336 | 3.52% | 9.738 | 4.13% | 16.431 | 3.95% |
| 5 | 12.809 | 3.83% | 10.059 | 3.30% | 16.987 | 3.38% |
| 6 | 13.248 | 3.43% | 10.452 | 3.91% | 17.653 | 3.92% |
| 7 | 13.756 | 3.83% | 10.806 | 3.39% | 18.245 | 3.35% |
| 8 | 14.218 | 3.36% | 11.216 | 3.79% | 18.947 | 3.85% |
| 9 | 14.768 | 3.87% | 11.600 | 3.42% | 19.593 | 3.41% |
| 10 | 15.269 | 3.39% | 12.029 | 3.70% | 20.341 | 3.82% |
| 11 | 15.850 | 3.81% | 12.447 | 3.47% | 21.035 | 3.41% |
| 12 | 16.384 | 3.37% | 12.903 | 3.66% | 21.826 | 3.76% |
| 13 | 17.006 | 3.80% | 13.351 | 3.47% | 22.578 | 3.45% |
| 14 | 17.581 | 3.38% | 13.828 | 3.57% | 23.427 | 3.76% |
| 15 | 18.239 | 3.74% | 14.314 | 3.51% | 24.223 | 3.40% |

The extracted core reads 11.5% under the schematics at tt (code 8: 14.218 against 16.061). The ratio to 957.5 ns / (R Cf) is 0.850 to 0.868 at tt, 0.848 to 0.869 at ss_cold and 0.857 to 0.877 at ff_hot, against 0.961 to 0.989 on the schematics: the capacitor array's own fringe puts 44 fF across each 800 fF capacitor, the core's wiring takes alpha from about 0.9985 to 0.996, and the summing nodes and plates carry 77 to 121 fF of wiring each (doc/failures.md).

The steps alternate between about 3.3% and 4.3% from code to code. Every reading subtracts the held offset of the first, zero-input period, and the held offset after a full-scale period differs from it by about 1 mV at the output; since the data sign alternates with the code, that difference adds to one code and takes from the next. A line through log(gain) against the code (tiscode/trim_table.py, `--fit`) removes it: its step is 3.64% at tt, 3.63% at ss_cold and 3.63% at ff_hot, under the 3.8% of the table, and the gain rises with the code at every corner. The raw steps are kept in the table above as read.

### Rescale for the extracted core

```
python3 -m tiscode.trim_table --slow ss_cold/command.log --fast ff_hot/command.log --top 94.1e3 --fit
```

gave a scale of 0.893 and a margin of 0.48% at both ends (the codes span 1.717 : 1 at tt against the 1.697 that ss_cold and ff_hot need). The ratio to 957.5 ns / (R Cf) falls by about 0.12% a code as R falls, and the scale moves the table by three codes, so both ends would lose about 0.4%. The top was set 0.4% lower again, to 83.7 kOhm, which balances that, and the string's pieces were resized (spice/rtrim.spice, the size table of layout/core.tcl). The gain bench's estimate factor became 0.86, the middle of the extracted ratios.

### After the rescale

The gain bench's search at 27 C and 1.8 V on the extracted core, `signoff sim signoff/correlator.toml gain --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.8`:

| Corner | Codes measured | Gains | Trim code | gain_27c |
|---|---|---|---|---|
| tt | 7, 8, 9 | 15.814, 16.364, 16.943 | 7 | 15.814 |
| ss_cold | 13, 14, 15 | 15.345, 15.864, 16.416 | 14 | 15.864 |
| ff_hot | 2, 1, 0 | 17.367, 16.753, 16.166 | 0 | 16.166 |

These are from commit 80b6d90. A first run with the rescaled string and the search as it was, whose first pair followed the clear, read 15.579 at code 7 at tt, kept code 8 at 16.364 and missed the 16.32 limit; the same code 7 read 15.825 in the run's last pair, after a like-sign period. The search now leads with a period of the first pair's data at its code (tiscode/gain_bench.py), so every pair follows a like-sign period, and it keeps code 7.

With the 27 C trim, the same commit gave 16.390, 17.024, 14.837 and 15.182 at ss_cold for -40 C at 1.62 and 1.98 V and 85 C at 1.62 and 1.98 V (`--corner ss_cold --at temp=-40,85 --at vdd=1.62,1.98`), inside the 14.72 to 17.28 of gain_pvt. The README gives the gain rows at every corner from the CI run.

## Rescaled for the faster op-amp

With Miller capacitors of 13 x 13 um (commit 45e2147) the flip after each swap settles further before the blank ends, and the trimmed gains at 27 C and 1.8 V rose: the gain bench on channel 4 read 16.404 at ff_hot's code 0 and 15.900 at ss_cold's code 14, where code 15 would give about 16.49 (signoff sim gain at ss_cold and ff_hot, 27 C, 1.8 V, before the rescale). Every piece of the string was then made 2.06% longer in resistance, to 85.4 kOhm / 1.038^c, and the gain bench read 16.087 at ff_hot's code 0, 16.158 at ss_cold's code 15 and 16.051 at tt's code 8 (signoff sim gain at commit 45e2147). This record has not been run again on that circuit; the tables above are of the earlier string and op-amp.

## Top of the table moved

At commit 05d20f8 the top of the string moved (spice/rtrim.spice): code 14 gives 1.1% less gain than code 15 gave and code 15 1.5% more, the steps from code 14 down to code 9 are 4.4%, and code 9 and every code under it are unchanged. ss_cold now takes code 14. This record has not been run since, so its codes 10 to 15 are those of the earlier table (signoff/pending, trim_steps).
