# Sequencer transient too slow with a 10 ps step

The first ngspice run of the synthesised netlist used `tran 10p 400n`. Because the print step also bounds the largest time step, the run had reached only 150 ns after ten minutes. With `tran 0.1n 350n` the same bench finished in about four minutes at tt, of which about 65 s is spent setting up the kit's transistor models. The edges are still resolved, since the time step is set by the truncation error near each edge.
