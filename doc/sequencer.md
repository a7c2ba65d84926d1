# Sequencer

The sequencer is rtl/amprel_sequencer.sv. `make sequencer` synthesises it with Yosys to sky130_fd_sc_hd cells against the typical Liberty file and writes build/rtl/amprel_sequencer.v (gate netlist), build/rtl/amprel_sequencer.json and build/rtl/amprel_sequencer.spice. The SPICE file is one subcircuit written by synth/spice_netlist.py, with every cell taken from the kit's SPICE library and VPB and VNB tied to VDD and VSS.

## Ports

The subcircuit port order is `VDD VSS CLK RST_N EN_RANGE WAKE_LOAD WAKE_CYCLES0 ... WAKE_CYCLES7 LDO_EN STOP_EN READY`.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 125 MHz, free-running |
| RST_N | input | asynchronous reset, clears the sequence and presets the wake count to 200 |
| EN_RANGE | input | ranging window, asynchronous to CLK |
| WAKE_LOAD | input | asynchronous write strobe of the wake count |
| WAKE_CYCLES[7:0] | input | wake count N, 1 to 255, with 0 taken as 256 |
| LDO_EN | output | EN_RANGE after two synchroniser flip-flops |
| READY | output | high from the end of the wake count until a delayed copy of STOP_EN has fallen |
| STOP_EN | output | READY one clock later, cleared at once by EN_RANGE low |

## Clocking

CLK enters one static gate, an o31a opened by EN_RANGE, WAKE_LOAD or the load hold flip-flop, and is split behind it into a range clock and a load clock. In power-down no flip-flop is clocked, and CLK drives that single gate input. An enable can rise at any phase of CLK, so the first gated pulse can be a runt. On that pulse only the synchroniser flip-flops see a changed input, because every other flip-flop's next state equals its present state until a synchroniser output has changed.

## Wake sequence

EN_RANGE rising releases the asynchronous clear of the range flip-flops and opens the range clock. LDO_EN rises on the second clock edge after EN_RANGE, the counter then counts N edges, READY rises on edge N + 2 and STOP_EN on edge N + 3. If EN_RANGE rises while CLK is high, the partial pulse can count as the first edge, and READY then rises one edge earlier. The counter holds once READY is high, so only the clock pins of the twelve range flip-flops toggle for the rest of the window.

EN_RANGE low or RST_N low clears LDO_EN, STOP_EN and the count at once. READY is the OR of the internal ready flip-flop and STOP_EN delayed by five clkdlybuf4s50 cells, so it falls after STOP_EN by more than the STOP mask gate and driver delay.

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

The figures below come from ngspice transients of build/rtl/amprel_sequencer.spice with no wire capacitance. Inputs were driven through sky130_fd_sc_hd__buf_2 cells on a separate bench supply, each output was loaded by one sky130_fd_sc_hd__inv_1, and VDD was measured through a 0 V source. The run wrote 5 through WAKE_LOAD (a 36 ns strobe at an odd phase), raised EN_RANGE at an odd phase, lowered it 150 ns later and then stayed in power-down. Currents are averaged over eight whole CLK cycles.

| Corner | READY after EN_RANGE | READY fall after STOP_EN | Current after READY | Power-down current |
|---|---|---|---|---|
| tt | 7th edge | 1.73 ns | 21.8 uA | 0.05 uA |
| ss_cold | 7th edge | 2.37 ns | 18.7 uA | below 0.01 uA |
| ss_hot | 7th edge | 2.42 ns | 20.1 uA | 0.02 uA |
| ff_cold | 7th edge | 1.31 ns | 23.9 uA | 0.09 uA |
| ff_hot | 7th edge | 1.45 ns | 25.8 uA | 0.10 uA |

STOP_EN rose on the 8th edge at every corner, and LDO_EN and STOP_EN fell 0.3 to 0.7 ns after EN_RANGE. Two shorter ff_hot runs that stayed in power-down, with the same drivers, gave 0.017 uA with CLK stopped and 0.099 uA with CLK running, so about 0.08 uA is drawn through the clock gate input. In Icarus, the RTL and the gate netlist (kit models with FUNCTIONAL and UNIT_DELAY) gave the same latencies for counts of 1, 5, 37, 200 and 256. In the same runs, 400 strobes of random width and phase wrote the whole value or nothing, every strobe of four cycles or more wrote, and no output was unknown after a reset with EN_RANGE low or high. These logic runs do not model runt pulses or metastability, and neither they nor the ngspice runs above are part of the project's testbenches yet. The self-checking sequencer testbench and the reset test are listed in signoff/pending.
