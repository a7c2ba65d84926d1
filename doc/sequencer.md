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
| WAKE_CYCLES[7:0] | input | wake count N, 1 to 255, with 0 taken as 256 |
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
2. The mask latch in amprel_stop takes STOP_EN only while the shaper is idle, so the mask closes at the end of a return in progress, or at once if there is none. A STOP that has begun runs to its natural end. If the shaper stays active, the latch is cleared by force about 20 ns after STOP_EN fell.
3. READY is the OR of MASK and MASK taken through the delay line of five clkdlybuf4s50 cells, so it falls about 2 ns after the mask has closed. The STOP gate closes with the mask, so STOP is low by then.
4. LDO_EN is the OR of the second synchroniser flip-flop and READY, so it falls only after READY.

LDO_EN must wait, because a chain powered down with the mask open holds the shaper at its active level. The latch would then never become transparent again, and STOP and READY would stay high through power-down. READY rises with the mask and falls a delay line after it, so READY is high whenever STOP can be. A window that starts again before READY has fallen keeps LDO_EN high and counts as usual.

## Wake count write

WAKE_LOAD is synchronised in two flip-flops on the load clock, which are cleared while WAKE_LOAD is low. The value on WAKE_CYCLES is taken into a shadow register on the edge after the synchroniser output rises and copied into the wake count on the next edge, once per strobe. The load hold flip-flop samples WAKE_LOAD on falling clock edges and keeps the gate open until the first falling edge after the strobe ends. A strobe can therefore never cut a clock pulse short, and the flags that control the copy are cleared only once the gate has closed. A strobe that ends too early writes either the whole shadow value or nothing.

| Rule | Value |
|---|---|
| WAKE_LOAD high | 4 CLK cycles or more for a certain write |
| WAKE_LOAD low between strobes | 2 CLK cycles or more |
| WAKE_CYCLES | stable from the rise of WAKE_LOAD until its fall |
| WAKE_LOAD and EN_RANGE | never high together |
| Write completed | by the first CLK rising edge after WAKE_LOAD falls |

## Results

The wake testbench of the whole circuit ends its window with a 300 uA return 1.2 ns before the fall of EN_RANGE. Two runs at tt with this version of the sequencer gave the times below, measured from the fall of EN_RANGE to the last fall of each output. The first run simulated amprel_afe from its schematic, the second from the extracted layout, both with the bias, the LDO and the sequencer from their netlists.

| amprel_afe | STOP low | READY low | LDO_EN low | Shortest STOP of the run |
|---|---|---|---|---|
| schematic | 7.8 ns | 9.7 ns | 10.0 ns | 2.57 ns |
| extracted | 8.8 ns | 11.1 ns | 11.4 ns | 2.62 ns |

The figures below come from ngspice transients of build/rtl/amprel_sequencer.spice with no wire capacitance, on the version before the MASK input was added, in which READY fell one delay line after STOP_EN and LDO_EN fell with EN_RANGE. The clocked part is unchanged, and these runs have not been repeated since. Inputs were driven through sky130_fd_sc_hd__buf_2 cells on a separate bench supply, each output was loaded by one sky130_fd_sc_hd__inv_1, and VDD was measured through a 0 V source. The run wrote 5 through WAKE_LOAD (a 36 ns strobe at an odd phase), raised EN_RANGE at an odd phase, lowered it 150 ns later and then stayed in power-down. Currents are averaged over eight whole CLK cycles.

| Corner | READY after EN_RANGE | READY fall after STOP_EN (delay line) | Current after READY | Power-down current |
|---|---|---|---|---|
| tt | 7th edge | 1.73 ns | 21.8 uA | 0.05 uA |
| ss_cold | 7th edge | 2.37 ns | 18.7 uA | below 0.01 uA |
| ss_hot | 7th edge | 2.42 ns | 20.1 uA | 0.02 uA |
| ff_cold | 7th edge | 1.31 ns | 23.9 uA | 0.09 uA |
| ff_hot | 7th edge | 1.45 ns | 25.8 uA | 0.10 uA |

STOP_EN rose on the 8th edge at every corner, and LDO_EN and STOP_EN fell 0.3 to 0.7 ns after EN_RANGE. Two shorter ff_hot runs that stayed in power-down, with the same drivers, gave 0.017 uA with CLK stopped and 0.099 uA with CLK running, so about 0.08 uA is drawn through the clock gate input. In Icarus, the RTL and the gate netlist (kit models with FUNCTIONAL and UNIT_DELAY) gave the same latencies for counts of 1, 5, 37, 200 and 256. In the same runs, 400 strobes of random width and phase wrote the whole value or nothing, every strobe of four cycles or more wrote, and no output was unknown after a reset with EN_RANGE low or high. These logic runs do not model runt pulses or metastability, and neither they nor the ngspice runs above are part of the project's testbenches yet. The self-checking sequencer testbench and the reset test are listed in signoff/pending.
