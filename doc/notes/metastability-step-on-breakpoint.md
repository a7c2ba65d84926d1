# Metastability testbench stopped at its last time point

The first metastability deck ran `tran 5p` to 35 ns. One run at tt, the fall of STOP_EN with the return 1062.5 ps before it, stopped exactly at 35 ns with a timestep too small of 6e-24 s, after all of its data had been written. In the quiet stretches the accepted time points lay on multiples of the 5 ps print step, which is also the largest step, and so did the final time, so the last step was left a few ulps short. A `stop when` at 34.9 ns, on the same grid, failed in the same way, and `option delmin=1e-18` changed nothing, while a final time 1.1 ps later ran to the end.

The print step is now 4.987 ps, which no breakpoint of the deck shares, and the same run ends with a step of 4.04 ps.
