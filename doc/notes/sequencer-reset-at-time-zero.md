# Sequencer reset missed at time zero in RTL simulation

In the first Icarus run of the RTL, the testbench set rst_n and en_range low in their declarations. The sequencing and load flip-flops stayed unknown after reset, and the first ranging window gave no READY. Their asynchronous clears come from derived nets (en_range AND rst_n, and the load gate term), which were already low when the flip-flop processes started, so no falling edge reached them.

The gate netlist did not show the fault, because the kit's flip-flop models clear on the level. The testbench now drives the inputs from an initial block at time zero, after which the RTL and the gate netlist agree. A testbench of the RTL must either do the same or pulse rst_n after time zero.
