# Crossed corners

The locked corners pair slow transistors with low poly resistance and high capacitance, and fast transistors with high resistance and low capacitance. The crossed corners below take the other pairings that the specification's supply and temperature ranges allow, the fast corner at the low supply, the slow corner at the high supply, and the skewed transistor corners. They are defined in corners/crossed.toml, which includes signoff/amprel.toml, and `make crossed` runs the ac, loops, pulse and mask testbenches at each of them, without mismatch. CI never runs them.

| Corner | Transistors | Supply | Temperature | Poly and MIM |
|---|---|---|---|---|
| ss_cold_rhigh | ss | 1.71 V | -20 C | high |
| ss_hot_rhigh | ss | 1.71 V | 85 C | high |
| ff_cold_rlow | ff | 1.89 V | -20 C | low |
| ff_hot_rlow | ff | 1.89 V | 85 C | low |
| ff_hot_vlow | ff | 1.71 V | 85 C | high poly, low MIM |
| ss_cold_vhigh | ss | 1.89 V | -20 C | low poly, high MIM |
| sf_cold | sf | 1.71 V | -20 C | typical |
| fs_hot | fs | 1.89 V | 85 C | typical |

## Results

The figures come from one `make crossed` run at commit 5ca8295, with amprel_afe from its extracted layout and the bias and the LDO from their schematics. The loop figures come from the loops testbench, which breaks each loop in the children's schematics with the wiring of the extracted core as estimates.

| Corner | Transimpedance at 150 MHz (dBohm) | Noise (nA rms) | Bandwidth (MHz) | Edges 1.5, 5, 300 uA | Walk (ns) | Threshold (uA) | VLDO (V) | Shortest STOP (ns) | Mask rows | Phase margins LDO, booster, gain (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rhigh | 105.6 | 102.2 | 297 | 0, 1, 1 | 1.16 | 2.05 | 1.470 | 2.37 | 0, 0, 0 | 74.8, 107.1, 87.9 |
| ss_hot_rhigh | 105.1 | 111.4 | 284 | 0, 1, 1 | 1.18 | 2.29 | 1.422 | 2.61 | 0, 0, 0 | 78.6, 108.6, 88.7 |
| ff_cold_rlow | 101.1 | 103.6 | 354 | 0, 1, 1 | 1.01 | 2.43 | 1.382 | 2.53 | 0, 0, 0 | 79.6, 103.1, 92.5 |
| ff_hot_rlow | 100.1 | 109.7 | 307 | 0, 1, 1 | 1.16 | 2.87 | 1.333 | 2.65 | 0, 0, 0 | 80.4, 107.3, 97.1 |
| ff_hot_vlow | 101.1 | 91.7 | 243 | 0, 1, 1 | 1.22 | 2.96 | 1.369 | 2.25 | 0, 0, 0 | 82.4, 104.2, 98.1 |
| ss_cold_vhigh | 102.3 | 111.0 | 323 | 0, 1, 1 | 1.24 | 2.15 | 1.437 | 2.72 | 0, 0, 0 | 71.0, 118.8, 91.0 |
| sf_cold | 102.9 | 92.1 | 285 | 0, 1, 1 | 1.27 | 2.28 | 1.376 | 1.81 | 0, 0, 0 | 72.6, 99.5, 91.2 |
| fs_hot | 102.6 | 116.0 | 313 | 0, 1, 1 | 1.14 | 2.74 | 1.431 | 2.74 | 0, 0, 0 | 82.2, 109.6, 97.0 |

The mask rows are the runt pulses, STOP edges after the mask closed and STOP high after the clear. The shortest STOP is the lower of the pulse and mask testbenches.

Every binding row of the specification and every project row held at every crossed corner. What failed:

- The stretch row on walk (1.2 ns at most) was missed at ff_hot_vlow (1.22 ns), ss_cold_vhigh (1.24 ns) and sf_cold (1.27 ns). It gates nothing, and the binding limit is 2.0 ns.
- The plan's bandwidth floor of 250 MHz was missed at ff_hot_vlow (243 MHz), as at ff_hot.
- The plan's threshold window of 2.2 to 3.0 uA was missed at ss_cold_rhigh (2.05 uA) and ss_cold_vhigh (2.15 uA), before any mismatch.
- The plan's loop gain of 3 for gain 1 was missed at ff_hot_rlow, ff_hot_vlow, ss_cold_vhigh, sf_cold and fs_hot (2.72 to 2.96).

These plan budgets stand in signoff/pending with the same misses at the locked corners. The wake testbench of the whole circuit was not run at the crossed corners, because each run takes about 17 CPU minutes.
