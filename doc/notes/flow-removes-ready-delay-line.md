# READY delay line removed by the flow

The first run of the stock OpenROAD flow on the sequencer routed a netlist without any of the five clkdlybuf4s50_1 cells of the READY delay line. Yosys had kept them, because the RTL marks them (* keep *), but the timing-driven global placement removes every buffer that no timing constraint needs (RSZ-0026 reported 7 buffers removed), and the attribute does not reach OpenROAD. READY would then have fallen with the mask instead of about 2 ns after it.

The SDC now marks the delay line, the o31a clock gate and the clk net as dont_touch, which the database keeps through every later step, and the placer then removed only 2 other buffers. The flow script stops with an error unless the routed layout holds the five delay cells and the three clock gates.
