# Sequencer

The sequencer is rtl/amprel_sequencer.sv. `make flow` takes it through the stock OpenROAD flow on sky130hd (doc/flow.md) and writes the routed netlist as one SPICE subcircuit, build/flow/amprel_sequencer.spice, with synth/spice_netlist.py. Every cell comes from the kit's SPICE library with VPB and VNB tied to VDD and VSS, and the tap and fill cells of the layout are kept. The whole-circuit testbenches simulate this netlist.

## Ports

The subcircuit port order is `VDD VSS CLK RST_N EN_RANGE WAKE_LOAD WAKE_CYCLES0 ... WAKE_CYCLES7 MASK LDO_EN STOP_EN READY`.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 125 MHz, free-running |
| RST_N | input | asynchronous reset, clears the sequence and presets the wake count to 200 |
| EN_RANGE | input | ranging window, asynchronous to CLK |
| WAKE_LOAD | input | asynchronous write strobe of the wake count |
| WAKE_CYCLES[7:0] | input | wake count N, 1 to 255, with 0 taken as 256, and 100 or more at 125 MHz to cover the chain's start-up |
| MASK | input | state of the STOP mask latch in amprel_stop |
| LDO_EN | output | EN_RANGE after two synchroniser flip-flops, held by READY at the end of a window |
| READY | output | the STOP mask, rising with it and falling one delay line after it |
| STOP_EN | output | set at the end of the wake count, cleared at once by EN_RANGE low |

## Clocking

CLK enters one static gate, an o31a opened by EN_RANGE, WAKE_LOAD or the load hold flip-flop, and is split behind it into a range clock and a load clock. In power-down no flip-flop is clocked, and CLK drives that single gate input. An enable can rise at any phase of CLK, so the first gated pulse can be a runt. On that pulse only the synchroniser flip-flops see a changed input, because every other flip-flop's next state equals its present state until a synchroniser output has changed.

## Wake sequence

EN_RANGE rising releases the asynchronous clear of the range flip-flops and opens the range clock. LDO_EN rises on the second clock edge after EN_RANGE, the counter then counts N edges, STOP_EN is set on edge N + 2. The mask latch in amprel_stop takes STOP_EN once the shaper is idle, and READY rises with the mask through one OR gate. The shaper of a chain that has just been powered up starts at its active level, so with a count shorter than the chain's start-up READY comes when the shaper first becomes idle rather than at the count. If EN_RANGE rises while CLK is high, the partial pulse can count as the first edge, and READY then rises one edge earlier. The counter holds once STOP_EN is set, so only the clock pins of the twelve range flip-flops toggle for the rest of the window.

## End of a window

The clock gate closes with EN_RANGE, so the end of a window is ordered by logic and by amprel_stop alone, never by CLK edges:

1. EN_RANGE low (or RST_N low) clears STOP_EN and the count at once.
2. The mask latch in amprel_stop takes STOP_EN only while the shaper is idle, so the mask closes at the end of a return in progress, or at once if there is none. A STOP that has begun runs to its natural end. If the shaper stays active, the latch is cleared by force about 25 ns after STOP_EN fell.
3. READY is the OR of MASK and MASK taken through the delay line of five clkdlybuf4s50 cells, so it falls about 2 ns after the mask has closed. The STOP gate closes with the mask, so STOP is low by then.
4. LDO_EN is the OR of the second synchroniser flip-flop and READY, so it falls only after READY.

LDO_EN must wait, because a chain powered down with the mask open holds the shaper at its active level. The latch would then never become transparent again, and STOP and READY would stay high through power-down. READY rises with the mask and falls a delay line after it, so READY is high whenever STOP can be.

EN_RANGE low clears the synchroniser at once, so a gap of any length ends the window in the order above, also when EN_RANGE rises again before READY has fallen. LDO_EN falls once READY has fallen and rises again on the second CLK edge after the next rise of EN_RANGE, so the chain powers down and starts again. The next window counts its whole wake count from its own rise, which covers the restart of the chain. Only if READY is still high at that second edge, held by a return in progress at the gap, does LDO_EN stay high through the gap.

## Wake count write

WAKE_LOAD is synchronised in two flip-flops on the load clock, which are cleared while WAKE_LOAD is low. The value on WAKE_CYCLES is taken into a shadow register on the edge after the synchroniser output rises and copied into the wake count on the next edge, once per strobe. The load hold flip-flop samples WAKE_LOAD on falling clock edges and keeps the gate open until the first falling edge after the strobe ends. A strobe can therefore never cut a clock pulse short, and the flags that control the copy are cleared only once the gate has closed. A strobe that ends too early writes either the whole shadow value or nothing.

| Rule | Value |
|---|---|
| WAKE_LOAD high | 4 CLK cycles or more for a certain write |
| WAKE_LOAD low between strobes | 2 CLK cycles or more |
| WAKE_CYCLES | stable from the rise of WAKE_LOAD until its fall |
| WAKE_LOAD and EN_RANGE | never high together |
| Write completed | by the first CLK rising edge after WAKE_LOAD falls |

## Testbenches

The sequencer testbench, bench/sequencer.py, runs the RTL in Icarus through ngspice's d_cosim, with the Verilog-A model of the receive chain (doc/model.md) at its tt defaults in place of amprel_rx. From seed 11 it writes one deck of 40 windows, with EN_RANGE and WAKE_LOAD at random CLK phases, windows cut short, resets in three places, writes of 1, 37, 200, 255 and 0 (taken as 256), short strobes and two writes in a row, and 218 returns of 1.5, 5 and 300 uA at both ends of windows, inside them, while the chain settles and in power-down. Three windows drop EN_RANGE about 60 ns after READY for a gap of 0.5 to 0.7 ns, 0.8 to 1.2 ns or 5 to 7 ns and raise it again, with a 5 uA return just after the gap. READY falls 0.8 ns after EN_RANGE in this testbench, so the shortest gap ends while READY is still high. A second copy of the model, never masked, gives the expected STOP for every return and the settle time. Where the chain settles after the count has ended, the returns meant for the rise of READY are placed with the model's settle time, which the testbench reads from the default of t_settle in model/amprel.va, the value that both copies run with. The checks are in meas/sequencer.py, and each failure is counted by kind:

| Failure | Counted when |
|---|---|
| count | STOP_EN does not rise on edge N + 2 of the last completed write |
| ready_time | READY does not rise at STOP_EN, or once the chain has settled if that is later |
| ready_unsettled | READY rises before the chain has settled |
| ready_held | READY is still high 40 ns after a window ends, or, in a window that starts again sooner, when READY is due to rise |
| ldo_time | LDO_EN does not rise on edge 2 of a window, unless READY still holds it high then |
| ldo_off_in_ready | LDO_EN falls while READY is high |
| stop_not_ready | STOP is high while READY is low |
| ready_fall_in_stop | READY falls while STOP is high |
| stop_cut | a STOP is shorter than the model's pulse for the same return |
| stop_stray | a STOP comes with no return to cause it |
| return_missed | a return inside a settled READY window gives no STOP |
| unknown | an output stays between 30 % and 70 % of the supply for more than 1 ns |

The kit's functional gate models carry no delay, so in this testbench READY falls with the mask rather than a delay line after it. The d_cosim output delay of 0.3 ns stands in for clock to output.

The reset test, rtl/tb/amprel_sequencer_reset_tb.sv, runs six copies of the RTL in Icarus with EN_RANGE low and high and WAKE_LOAD low and high through RST_N, and counts LDO_EN, STOP_EN and READY that are unknown after reset.

## Results

The CI run on a clean clone at commit 2d675d6 gave 0 failures in 250 cases of the sequencer testbench (34 windows, 23 writes, 193 returns) and 0 unknown outputs in 72 checks of the reset test. In the same run the wake testbench of the whole circuit, with the routed sequencer and the extracted core, gave the figures below. It ends its window with a 300 uA return 1.2 ns before the fall of EN_RANGE, and the times are measured from the fall of EN_RANGE to the last fall of each output.

| Corner | READY after EN_RANGE | STOP low | READY low | READY after STOP | Shortest STOP | Power-down current |
|---|---|---|---|---|---|---|
| tt | 201.8 cycles | 8.95 ns | 11.43 ns | 2.48 ns | 2.64 ns | 0.126 uA |
| ss_cold | 202.0 cycles | 9.20 ns | 12.29 ns | 3.10 ns | 2.39 ns | 0.098 uA |
| ss_hot | 202.0 cycles | 9.31 ns | 12.52 ns | 3.22 ns | 2.69 ns | 0.109 uA |
| ff_cold | 201.7 cycles | 9.17 ns | 11.15 ns | 1.98 ns | 2.65 ns | 0.120 uA |
| ff_hot | 201.7 cycles | 9.86 ns | 10.29 ns | 0.43 ns | 2.70 ns | 0.419 uA |

At ff_hot READY fell only 0.43 ns after STOP, against 2.0 to 3.2 ns at the other corners. A diagnostic run of the same deck that also saved MASK and the delay line showed MASK, the delay line, STOP and READY all falling inside one solver step of 0.45 ns. The wake testbench resolves the end of a window to about 0.5 ns (doc/notes/wake-time-step-at-window-end.md).

With the three windows restarted after a gap, a run of `make sequencer-bench` gave 0 failures in 283 cases (40 windows, 25 writes, 218 returns). In each of those windows READY and LDO_EN fell together, LDO_EN rose again on edge 2 after the new rise of EN_RANGE and STOP_EN on edge N + 2, with the partial pulse counted as the first edge where EN_RANGE rose while CLK was high. No STOP came while READY was low.

A second run of that deck showed that it placed the returns meant for the rise of READY one edge late at counts of 200 and more, and with a settle time of 613 ns at counts of 1 and 37. They came 2 to 18 ns after READY or up to 70 ns before it, and in no window did a return in progress hold the mask at its opening. With edge N + 2 and the model's settle time, a run of `python3 bench/sequencer.py` gave 0 failures in the same 283 cases. Those returns came from 6 ns before to 10 ns after the rise of READY, and in eight windows a return in progress held the mask, so READY rose at the end of its STOP.
