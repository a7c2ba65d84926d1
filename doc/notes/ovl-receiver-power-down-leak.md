# Power-down leakage of the overload flag's receiver

The overload flag's receiver in amprel_stop is a low-threshold pfet diode on the sense line with a mirror of twice its width, whose drain (ovl_set) is held low by a long nfet sink. The first cut tied the sink's gate to VDD, so that ovl_set never floated.

The CI run on a clean clone at commit 685fe40 gave a power-down current of 1.307 uA at ff_hot and 0.395 to 0.531 uA at the other corners (wake testbench, CLK running), against 0.093 to 0.432 uA before the flag. A probe deck of amprel_rx with LDO_EN and STOP_EN low (extracted core) drew 1.01 uA from VDD at ff_hot, with ovl_set standing at 58 mV. In power-down the sense line floats up to VDD, and the low-threshold mirror, at a gate-source voltage of nearly zero, leaks about 1 uA at ff_hot into the sink.

The sink's gate is now LDO_EN, so in power-down ovl_set rises to VDD, where the mirror has no voltage across it and the latch input draws nothing. The same probe then drew 0.25 uA at ff_hot and under 2 nA at tt, first with a separate nfet gated by LDO_EN in series with the sink and then with the sink gated directly, which does the same with one device less. The flag is set in power-down as a result, and it clears once the chain has settled in the next window, before READY.
