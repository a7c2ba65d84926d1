# Walk table and the overload flag

Once the input clamp was mirrored into IN, every return above about 100 uA ended at nearly the same time, so the STOP width rose only up to 50 to 100 uA and fell back to 4 to 6 ns above. A width there stood for a return of 20 to 50 uA as well as for any large one, and the width-to-delay table left 0.28 to 0.59 ns of walk from 5 uA to 1 mA (walk sweep of the extracted core at commit 4b633b4).

The clamp's own trigger current now tells the two apart. A copy of it (Xovl in amprel_rgc) runs to a receiver at the far end of the core, where it sets a latch (OVL) that is held through STOP and cleared once the minimum-width timer has recharged. The latch must be set for every return whose width falls back, at every corner, and for none whose width still rises. The onset differs by corner (100 uA at tt, 150 uA at ss_cold, 70 to 100 uA at ff_hot), so the flag has to come from the clamp rather than from a fixed level in the chain.

| Sense copy and receiver, extracted core | Flag set from | Held after the fall of STOP | Result |
|---|---|---|---|
| copy 1 to 1 (w=2), mirror 1 to 4, sink w=0.42 l=8 | 100 uA at ff_hot, 150 uA at tt and ss_hot, 300 uA at ss_cold and ff_cold | 0.6 to 9.5 ns | the line must swing about 0.4 V before the receiver conducts, which took longer than the clamp conducts near its onset |
| copy 1 to 3 (w=6), mirror 1 to 4 | 100 uA, 150 uA at ss_cold, 70 uA at ff_hot | 2.4 to 12.8 ns | the clamp's slow tail on clg kept the flag set long after STOP |
| copy 1 to 3, mirror 1 to 1 | 100 uA at tt, ff_cold and ff_hot, 150 uA at ss_cold and ss_hot | 0.5 to 5.2 ns | 100 uA at ss_hot, whose width falls, left unflagged |
| copy 1 to 3, mirror 1 to 2 | 100 uA at tt, ss_hot and ff_cold, 150 uA at ss_cold, 70 uA at ff_hot | 0.5 to 8.6 ns | kept, each corner flagged from where its width falls |
| the same, with the timer's weaker pull-up (doc/notes/stop-floor-operating-point.md) | the same | 3.6 to 8.5 ns | as kept, recorded by `make walk-sweep` |

The figures are from the walk testbench on the extracted core (returns of 50 uA to 5 mA at the five corners). Before that, a copy of a fifth (w=0.42) into a standard-threshold diode set the flag only at 5 mA even on the schematic, where the line has no wiring capacitance.

With the flag, the walk sweep keeps one table for each flag value, and the residual from 5 uA to 5 mA with each corner's own table came to 0.23 to 0.35 ns (`make walk-sweep`, doc/data/walk_sweep.csv), against the target of 0.2 ns. What remains is the spread of the delay among the flagged returns, 0.22 ns at tt (100 uA to 5 mA) and up to 0.28 ns at ff_hot, because their widths carry no amplitude. Meeting 0.2 ns needs a width that keeps rising under the clamp, for example a STOP held for a time that grows with the logarithm of the clamp's charge, which was not tried.
