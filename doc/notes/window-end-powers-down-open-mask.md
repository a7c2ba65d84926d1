# Mask left open when the chain powers down first

With a mask latch that changes only while the shaper is idle, the first sequencer dropped LDO_EN together with STOP_EN. A return whose STOP was running when EN_RANGE fell would then see the offset current and the input sink turn off and VLDO fall to VSS, which holds the shaper at its active level. The latch could never become transparent again, and STOP and READY would stay high into the next window. The design review of the plan shows the case as finding R15, before any run.

The end of a window is now ordered. STOP_EN falls at once, the mask closes when the shaper is idle, or by force about 20 ns later through an RC clear in amprel_stop, READY falls one delay line after the mask has closed, and LDO_EN is held by READY. The latch is also cleared by RST_N low and by LDO_EN low, so it cannot power up open. The wake testbench prints the times from the fall of EN_RANGE to STOP low and to READY low.
