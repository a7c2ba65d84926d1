.include amprel_rx.spice
.include ../build/flow/amprel_sequencer.spice

.subckt amprel IN IBIAS VDD VSS CLK RST_N EN_RANGE WAKE_LOAD
+ WAKE_CYCLES0 WAKE_CYCLES1 WAKE_CYCLES2 WAKE_CYCLES3 WAKE_CYCLES4 WAKE_CYCLES5 WAKE_CYCLES6 WAKE_CYCLES7
+ STOP READY OVL
xrx IN IBIAS VDD VSS RST_N ldo_en stop_en STOP mask OVL amprel_rx
xsequencer VDD VSS CLK RST_N EN_RANGE WAKE_LOAD
+ WAKE_CYCLES0 WAKE_CYCLES1 WAKE_CYCLES2 WAKE_CYCLES3 WAKE_CYCLES4 WAKE_CYCLES5 WAKE_CYCLES6 WAKE_CYCLES7
+ mask ldo_en stop_en READY amprel_sequencer

* wire estimates
cw_ldo_en ldo_en VSS 15f
cw_stop_en stop_en VSS 15f
cw_mask mask VSS 15f
.ends amprel
