# Trim string

Each side of the integrator takes its input current through one trim string (spice/rtrim.spice), a tapped res_high_po string of w = 0.69 um pieces from the line input to 16 taps. One lvt nmos switch (w = 2 um, l = 0.15 um) runs from each tap to the string's output node r, and a static 4-to-16 decode (spice/trimdec.spice, shared by both strings) turns on exactly one of them. The blank pair then connects r to the summing node, or to vcm for 5 ns around every chip edge. With the 1 kOhm line resistance and about 0.6 kOhm of switches, codes 1 to 15 give 85.4 kOhm / 1.038^c in all, and code 0 sits a step of 1.7% above code 1 (about 83.8 kOhm). The table's top comes from the gains measured at every code (doc/gain_codes.md).

An unselected tap carries only the drain junction of its off switch, and r carries the 16 source junctions. The string therefore settles within the blank, and the gain is set by R and Cf alone. The earlier binary tap tree hung its intermediate nodes, about 150 fF at code 7, on the taps of the string and did not settle, so part of each chip's charge went into the next chip, where the line had changed sign.

## Charge per chip

benches/rtrim.sp drives every code's string, with its own decode, through 1 kOhm from a line that changes sign every chip, into a held virtual ground (a vcm source at the output). The blank pair is toggled around every chip edge with break before make, as the switch drivers do. A second set of strings sees a steady line with the same blanking. Both sets are driven from the two sides of the 10 mV differential pair, so that the switches' charge cancels in the difference. charge<c> is the charge per chip with the alternating line over the charge per chip with the steady line, over chips 4 to 9, and charge_min is the least of the 16.

```
make rtrim-charge
signoff sim tests/records/records.toml rtrim --corner tt,ss_cold,ff_hot,ff_hot_low -j 2 --out build/records/rtrim
```

Every code must deliver at least 99% of its steady charge at tt, ss_cold, ff_hot and ff_hot_low (ff, 85 C, 1.62 V, res and cap low). One corner takes about 7 minutes. The figures below were measured on an earlier string of 94.1 kOhm / 1.038^c, not on the string as built, and have not been measured again.

| Code | Tap tree, tt | Tap switches, tt | Tap tree, ff_hot_low | Tap switches, ff_hot_low |
|---|---|---|---|---|
| 0 | 40.2% | 99.83% | 50.4% | 99.95% |
| 7 | 82.3% | 100.00% | 85.7% | 100.00% |
| 8 | 93.0% | 100.00% | 93.7% | 100.00% |
| 15 | 97.2% | 99.99% | 96.3% | 99.99% |

| Corner | Least charge over the 16 codes | Code |
|---|---|---|
| tt | 99.83% | 0 |
| ss_cold | 99.55% | 0 |
| ff_hot | 99.96% | 0 |
| ff_hot_low | 99.95% | 0 |

The lowest code is the slowest because its current passes every tap of the string. The switch size (w = 2 um) leaves code 0 at ss_cold 0.45% short of its steady charge and adds about 0.5 kOhm, under 1% of the string, so it was kept.

The tap tree's figures come from the same bench on the string of commit d65c740, which takes the trim pins itself. tiscode/rtrim_tree.py rewrites a run of benches/rtrim.sp for it:

```
signoff sim tests/records/records.toml rtrim --corner ff_hot_low --out build/records/rtrim_ff_hot_low
git show d65c740:spice/rtrim.spice > build/records/rtrim_tree.spice
python3 -m tiscode.rtrim_tree build/records/rtrim_ff_hot_low/spec/rtrim/ff_hot_low build/records/tree_ff_hot_low --tree build/records/rtrim_tree.spice
cd build/records/tree_ff_hot_low && ngspice -b run.sp
```
