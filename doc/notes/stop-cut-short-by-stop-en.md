# STOP cut short when STOP_EN falls during a return

In the first cut, STOP was a plain NAND of the level-shifted shaper output and STOP_EN. The design review of the plan (finding R13) records that in the first cut's wake testbench at tt (schematic), a 5 uA return 1.2 ns before the fall of EN_RANGE gave a STOP pulse of about 0.3 ns, because STOP_EN fell while the return was in progress. Such a pulse is a runt clock for the TDC flip-flops.

amprel_stop now takes STOP_EN through a mask latch that is written only while the shaper output is idle, both directly and through a copy delayed by about 0.5 ns, and STOP is the mask AND the delayed copy. A STOP that has begun runs to its end, and a return that starts within a latch delay of an edge of STOP_EN sees the old mask. The wake testbench now ends its window with a 300 uA return at the same place, and the mask testbench places returns across both edges of STOP_EN.
