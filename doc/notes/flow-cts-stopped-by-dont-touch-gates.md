# Clock tree stopped by dont_touch clock gates

With range_gate and load_gate also marked dont_touch, the clock tree step stopped with ODB-0370 ("Attempt to disconnect term B of dont_touch instance range_gate"). The tree builder puts buffers on clk_gated and must move the clock inputs of both gates onto them, which a dont_touch instance forbids.

Only the o31a clock gate and the delay line are dont_touch now. The other two gates may be resized, and the flow script accepts any drive strength of and2 and o21a for them. Buffers on clk_gated toggle only while the o31a gate is open, so they draw nothing from CLK in power-down.
