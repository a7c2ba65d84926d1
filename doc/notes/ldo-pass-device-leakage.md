# Pass device leakage and threshold

A pfet_01v8 of l=0.15 leaks 36 nA per um at ff_hot with 1.89 V across it, so a pass device of that length alone breaks the 0.3 uA power-down budget. At l=0.18 it is 0.13 nA per um. The regular pfet_01v8 also needs 1.36 V of gate-source voltage at 10 uA with w=2 l=1 (tt), so every PMOS mirror that must work at 1.71 V uses pfet_01v8_lvt, and the regular device is kept only where leakage matters.
