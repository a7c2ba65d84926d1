# Wake testbench resolves the end of a window to about 0.5 ns

The wake testbench at ff_hot gave READY low only 0.43 ns after STOP low, against 2.0 to 3.2 ns at the other corners, although READY is held a delay line of five clkdlybuf4s50 cells after the mask. A diagnostic run of the same deck at ff_hot that also saved MASK and the first and last nodes of the delay line showed the cause in the waveform. After the quiet stretch of the 300 uA return the solver stepped from 9.71 ns to 10.16 ns after the fall of EN_RANGE, and MASK, both delay line nodes, STOP and READY all fell inside that one step. The delay line cannot be seen at that resolution, and the measured gap is an artefact of the step.

The deck runs `tran 0.5n`, so the largest step is 0.5 ns, and the truncation error check accepted a step in which a chain of gates switched completely. The end-of-window times of the wake testbench (STOP low, READY low and READY after STOP) are therefore resolved to about 0.5 ns. A smaller largest step over the whole 2.1 us run costs CPU time that CI does not have, and the deck is unchanged. The order of STOP, the mask and READY at the end of a window is shown at a finer step by the mask testbench (0.1 ns) and by the metastability sweep.
