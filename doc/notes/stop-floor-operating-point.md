# Operating point of the STOP floor

The minimum width in amprel_stop is a latch: held rises with the delayed copy of the shaper output, and a hold branch keeps it up until the delayed copy has ended and the timer (an inverter from held into a poly segment and a MOS capacitor) has run down. At DC the timer is the inverse of held, so held at rest is the only logic solution.

The first cut drew the timer's pull-up at w=2. In the pulse testbench with 20 mismatch samples, one sample at ss_cold (sample 19) gave a STOP from 9.2 to 11.9 ns, before any return, and row pulse_1u5_mismatch counted it against the 1.5 uA return (extracted core). ngspice's operating point, reached by gmin stepping, had held at 0.79 V, idle at 0.81 V and the timer at 1.24 V, and the circuit left that state only some nanoseconds into the transient, through a whole STOP. The pull-up held the timer high while held was already half way up, so the hold branch and the pull-ups of idle were both half on, and the map from held to held crossed the diagonal in the middle.

A weaker hold branch (w=0.42) removed that STOP but made the middle state stable: at ff_hot 11 of 20 samples sat with held near 1.2 V and idle near 0.9 V for the whole run, with the mask closed.

The timer's pull-up is now w=0.42, l=1, so the timer's switching point lies low and it is already near VSS wherever held could turn the hold branch on. In the pulse testbench with 20 mismatch samples at each of the five corners (extracted core, inner nodes printed), every one of the 100 runs started with held at VSS and idle and the timer at VDD, and none gave a STOP for 1.5 uA. The weak pull-up only slows the recharge after a STOP, which ends long before the next return. A stretcher without a loop was also simulated (the delayed copy charging a timer that is run down through the poly after it falls), but the delayed copy of a shaper pulse of 0.4 ns charged it only part way and gave a STOP of 0.74 to 0.87 ns at tt (amprel_stop alone, schematic).
