# Sequencer layout flow

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow on the sky130hd platform. flow/config.mk holds the design settings and flow/constraint.sdc the constraints. flow/flow.sh runs the whole flow from the RTL to the GDS in the work folder given as its argument, times the routed layout at both corners and prints its figures. `make flow` runs it into build/flow and then writes the routed netlist as the SPICE subcircuit build/flow/amprel_sequencer.spice, which cells/amprel.spice includes, so every whole-circuit testbench simulates the routed sequencer. The signoff bench flow runs the same script with `--routed build/flow`, which copies that routed run into its own folder and times it again, so the figures are those of the layout whose netlist the testbenches simulate.

The script needs FLOW_HOME (the flow folder of OpenROAD-flow-scripts), openroad, yosys, klayout, make and python3, and takes the kit from PDK_ROOT (default /opt/pdk). It exits non-zero when a step of the flow fails or a figure cannot be read. Every run starts from an empty work folder, and the flow runs on one thread with a fixed seed, so two runs give the same layout.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs and times both |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | slowest view of the kit |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | fastest view of the kit |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero |
| DONT_BUFFER_PORTS | 1 | no port buffers (see the clock pin rule below) |
| DONT_USE_CELLS | sky130_fd_sc_hd__dlygate4sd3_1, added to the platform's list | its PMOS model bin stops ngspice at ss |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__clkbuf_4 | lower leakage than the default clkbuf_8 and clkbuf_16 |
| CORE_UTILIZATION | 40 % | |
| PLACE_DENSITY | 0.6 | |
| OR_SEED | 7 | fixed detailed-routing seed |
| DETAILED_ROUTE_ARGS | -or_seed 7 -droute_end_iter 64 -min_access_points 1 -verbose 1 | one access point a pin, to shorten the run |
| NUM_CORES | 1 | |

Both Liberty views lie outside the supply range of 1.71 V to 1.89 V. At 1.60 V the view at -40 C is slower than the one at 100 C, which gave 0.5 ns more setup slack on the first routed layout. The clock trees behind the gates reach 32 flip-flops within about 50 um, and the clkbuf_8 and clkbuf_16 cells of the default trees leak up to three times as much as clkbuf_4 in power-down. With port buffering on, the first run left CLK unbuffered as a clock port but put a clkdlybuf4s15_1 on each of the other 15 ports, MASK and READY among them, which only lengthened the end of a window.

## Constraints

CLK is a 125 MHz clock (8 ns). Every other input is either asynchronous to CLK (EN_RANGE, RST_N, WAKE_LOAD, MASK) or held still while it is sampled (WAKE_CYCLES), and the outputs drive analog blocks. No input or output delay is therefore set, and only the paths between the sequencer's own flip-flops are timed, the recovery and removal checks of the internal clears included. Every input is driven by a sky130_fd_sc_hd__buf_2, as in the wake testbench, and every output is loaded with 20 fF.

The SDC sets a derate of 0.95 on early and 1.05 on late delays, so every repair step of the flow works with it. The final timing loads the routed layout with the parasitics that OpenRCX extracted, applies the same derate again and takes the worst setup and hold slack over both corners.

## Clock pin rule (R11)

CLK must reach the B1 pin of the o31a clock gate (instance clock_gate) through no cell. A buffer ahead of the gate would toggle at 125 MHz in power-down and draw about 2 uA at ff_hot, against a power-down limit of 2 uA. The flow meets the rule in three ways:

- The clk net is dont_touch in the SDC, so neither repair_design nor repair_timing can buffer it.
- DONT_BUFFER_PORTS = 1 turns off buffer_ports for every port.
- The clock tree builder skips the clk net, which has a single sink (CTS-0041), and builds trees only on clk_gated, clk_range and clk_load behind the gates. Those buffers toggle only while the gate is open.

The o31a gate and the five clkdlybuf4s50_1 cells of the READY delay line are dont_touch as well, because the timing-driven placement removes buffers that no constraint needs. range_gate and load_gate must stay free, because the clock tree builder moves their clock inputs onto its buffers, and the flow may resize them.

The script counts the cells on the shortest path from the clk port to clock_gate/B1 in the routed database and prints the count as clock_pin_cells. It stops with an error if that pin cannot be reached from the port, or if the routed layout has lost the o31a gate, either of the other two gates or a cell of the delay line. Two sky130_fd_sc_hd__buf_2 cells planted between the port and the gate in a scratch copy of the routed database gave clock_pin_cells = 2.

## Routed netlist

The script writes the routed netlist with every cell of the layout, the tap and fill cells included. The Makefile reads it in Yosys against the kit's blackbox views of the cells, and synth/spice_netlist.py writes the subcircuit with the port order `VDD VSS CLK RST_N EN_RANGE WAKE_LOAD WAKE_CYCLES0 ... WAKE_CYCLES7 MASK LDO_EN STOP_EN READY`. The order is passed with --ports, which fails if the netlist has other ports. Tap and fill cells are kept as the kit ships them, as subcircuits without devices on VDD and VSS. The subcircuit holds the cells but not the wiring, whose extracted parasitics serve only the flow's own timing.

## Results

The figures below come from `make flow` on the RTL of commit 1dade2f (build/flow), and are taken from the routed layout with its extracted wiring. `signoff sim signoff/amprel.toml flow` on the same RTL gave the same figures.

| Figure | Limit | Result | Corner |
|---|---|---|---|
| setup_slack_ns | 0 or more | 2.463 ns | slow |
| hold_slack_ns | 0 or more | 0.208 ns | fast |
| route_violations | 0 | 0 | |
| clock_pin_cells | 0 | 0 | |

At the other corner, the setup slack is 3.705 ns (fast) and the hold slack 0.703 ns (slow). The die measures 60.3 um by 60.3 um, with 1,515 um2 of cells at 48 % of the core. The platform's KLayout DRC deck found no error in the GDS of the same run (the flow's `drc` target).

| Netlist | Cells with devices | Transistors | Tap and fill cells |
|---|---|---|---|
| Yosys synthesis alone, before the flow | 96 | 1,540 | |
| routed (build/flow) | 101 | 1,638 | 44 and 275 |

The flow's own synthesis maps the counter onto six half adders, and the layout adds 12 clkbuf_4 (nine tree buffers and three load cells that balance the tree), 3 buf_4 from the placement repair and a second conb_1.

The wake testbench ran once on this routed netlist at tt (`signoff sim signoff/amprel.toml wake --corner tt --samples 0`), with amprel_afe extracted from its layout and the bias and the LDO from their schematics. The CI run covers the other corners, and its figures are in the datasheet.

| Figure | Result at tt |
|---|---|
| stop_edges | 1 |
| early_edges | 0 |
| masked_edges | 0 |
| ready_cycles | 201.8 cycles |
| pulse_after_ready_ns | 47.47 ns |
| stop_min_width_ns | 2.641 ns |
| stop_low_ns | 8.835 ns |
| ready_low_ns | 11.36 ns |
| ready_after_stop_ns | 2.521 ns |
| settle_ns | 754.2 ns |
| i_active_ma | 0.4694 mA |
| i_powerdown_ua | 0.1379 uA |

That run took 18.2 minutes on one thread.

## CPU time

One run of the flow takes 2.8 to 3.1 CPU minutes of user and system time on one thread, depending on the load of the machine. CI runs it once, in `make flow`, and the signoff bench only times the routed layout again, in about 5 s.

| Run | User | System | Wall |
|---|---|---|---|
| `make flow`, first run | 152 s | 16 s | 167 s |
| `make flow`, second run | 170 s | 17 s | 189 s |
| whole flow in the signoff bench, before it took the run of `make flow` | 161 s | 16 s | 176 s |
| `signoff sim signoff/amprel.toml flow` with `--routed build/flow` | 4.7 s | 0.8 s | 5 s |

The second run of `make flow` wrote a SPICE netlist identical to the first.
