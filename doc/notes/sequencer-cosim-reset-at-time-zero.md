# Sequencer outputs unknown in the d_cosim testbench after a reset from time zero

In the first ngspice run of the RTL through d_cosim, RST_N was held low from time zero and released at 10 ns. From the third CLK edge of the first window STOP_EN sat at half the supply, the level that the bridge gives an unknown output, and READY never rose. d_cosim sets every input of the Icarus model to 0 as the simulation starts, so RST_N and the clears derived from it were already low when the flip-flop processes began, no falling edge reached them, and the wake count was never preset to 200. It is the effect described in the note "Sequencer reset missed at time zero in RTL simulation", reached another way.

The sequencer testbench now starts RST_N, EN_RANGE and WAKE_LOAD high, pulls RST_N low at 2 ns and the other two at 4 ns, and releases RST_N at 30 ns, before the first CLK edge. Every clear then sees a real falling edge. The testbench also counts an output of the sequencer that stays between 30 % and 70 % of the supply for more than 1 ns as a failure.
