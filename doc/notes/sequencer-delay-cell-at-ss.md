# Sequencer delay cell stops ngspice at the ss corners

The first netlist built the READY release delay from three sky130_fd_sc_hd__dlygate4sd3_1 cells. It simulated at tt, ff_cold and ff_hot, but at ss_cold and ss_hot ngspice stopped before the transient with a BSIM4 parameter check failure (Dsub = -0.14 and Pclm = -0.19) in the pfet_01v8_hvt model bin of the cell's 0.42 um by 0.5 um PMOS. Every deck that includes the sequencer netlist would fail at those corners in the same way.

The delay is now five sky130_fd_sc_hd__clkdlybuf4s50_1 cells, whose long PMOS is 0.82 um wide and falls in a bin that passes the check. A single cell gave a falling delay of 0.41 ns at ss_cold, 0.31 ns at tt and 0.24 ns at ff_cold in a short scratch deck driven by a buf_2.
