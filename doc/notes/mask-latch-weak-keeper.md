# Mask latch with a weak keeper cut STOP at ss_cold

The first draft of the mask latch held its state with a weak, always-on keeper (0.42 um by 1 um devices) that every write had to overpower. In a cell testbench of amprel_stop driven by amprel_shaper at ss_cold (schematic, outside the project's testbenches), STOP_EN falling 0.34 ns before a 2 ns return left the latch node part way when the return closed the latch. The keeper took about a nanosecond to resolve it, after the delayed copy had already started STOP, so STOP ended after 1.10 ns instead of 2.08 ns.

The hold is now a clocked inverter that is on exactly while the write is off, with full-size devices, and the clear acts on the latch output through a NOR. In the same testbench every return then gave either a whole STOP or none. Near the fall of STOP_EN the offsets went down to 20 ps apart at tt and 2 to 5 ps apart at ss_cold, for 2 ns and 10 ns returns. Near the rise they went down to 20 ps apart at tt and 50 ps apart at ss_cold, for 2 ns returns.
