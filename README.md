# Amprel

Amprel is the receive-pixel front end of a linear-mode InGaAs APD flash-lidar readout chip, built as a hard macro on SKY130. It takes the anode current of one avalanche photodiode through an indium bump and gives one clean STOP edge for each return to the time-to-digital converter (TDC) behind it. A 5 uA, 2.5 ns pulse must give exactly one STOP edge, 1.5 uA must give none, and 300 uA must still give exactly one. The macro powers down between ranging windows and wakes in a set number of clock cycles. A weak return 30 ns after a return of up to 1 mA is still taken whole. Returns up to 10 mA keep the input node within the 1.95 V that its devices can take while the chain is enabled, and a 10 mA return into a powered-down chain exceeds it. Every STOP is a whole pulse of 1.35 ns or more that can clock the TDC's flip-flops, its width grows with the return's amplitude, and an overload flag (OVL) marks the large returns whose width no longer does.

The input stage is a regulated cascode (RGC), whose booster loop holds the input node and keeps the input pole far above the detector capacitance. A clamp on the input node, turned on by the booster on large returns and mirrored fifteen times, sinks the return and lets go only when the node is back near its rest. Two self-biased inverter gain stages follow, then a shaper inverter built from the same unit devices as the second gain stage, so that a DC offset current in that stage alone sets the detection threshold. amprel_stop restores the shaper output to 1.8 V, holds every STOP for a minimum time with an RC timer, and latches OVL from a copy of the clamp's trigger current. An LDO supplies the chain at 1.4 V, and a small sequencer, placed and routed by the stock OpenROAD flow, wakes the chain for each window and unmasks STOP after a programmable count. The RGC input with self-biased gain stages follows "ROIC of ladar based on large array InGaAs linear APD" (Infrared and Laser Engineering, 2020), section 1.3, and the STOP generation after the input stage follows "64x64 InGaAs/InP 3D imaging laser focal plane detector" (Infrared and Laser Engineering, 2018), section 1.3.

```
             VDD 1.8 V                          VLDO 1.4 V
               |                                    |
  IBIAS --> [ amprel_bias ] ----> [ amprel_ldo ] ---+-------------------------+
                                        ^ LDO_EN    |                         |
 IN --+-- [ amprel_rgc ] --Cc1-- [ amprel_gain ] --Cc2-- [ amprel_gain | amprel_shaper ] --+-- [ amprel_stop ] --> STOP, OVL
      |    (booster loop)                                 threshold offset IOFS                  ^      |  ^ STOP_EN
   [ clamp ] --- overload sense -----------------------------------------------------------------+ MASK v  |
 CLK, RST_N, EN_RANGE, WAKE_LOAD, WAKE_CYCLES[7:0] --> [ amprel_sequencer ] ----> LDO_EN, STOP_EN, READY
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| IN | input | analog | APD anode through the bump, current flowing into the pin |
| IBIAS | input | analog | 10 uA reference current pushed into the pin, flowing at all times, between windows too |
| VDD | supply | 1.71 to 1.89 V | only supply pin |
| VSS | ground | 0 V | |
| CLK | input | 1.8 V CMOS | 125 MHz, free-running, also between ranging windows |
| RST_N | input | 1.8 V CMOS | asynchronous reset, active low, presets the wake count to 200 |
| EN_RANGE | input | 1.8 V CMOS | high for a ranging window, asynchronous to CLK |
| WAKE_LOAD | input | 1.8 V CMOS | asynchronous write strobe of the wake count, high for 4 CLK cycles or more while EN_RANGE is low |
| WAKE_CYCLES[7:0] | input | 1.8 V CMOS | wake count of 1 to 255 cycles (0 is taken as 256), stable while WAKE_LOAD is high, 100 or more at 125 MHz |
| STOP | output | 1.8 V CMOS | rises once for each detected return and stays high for 1.35 ns or more |
| READY | output | 1.8 V CMOS | high while the STOP mask is open, so STOP is live |
| OVL | output | 1.8 V CMOS | high from a return that turns the input clamp on until after the fall of its STOP, for the TDC to take at that fall |

For a wake count N, the internal STOP_EN rises on the (N + 2)th CLK edge after EN_RANGE rises. STOP_EN opens a mask latch in amprel_stop that changes only while the shaper is idle, so a STOP pulse that has begun always runs to its end and none starts part way through a return. READY rises with the mask, a few nanoseconds after that edge. At the end of a window STOP_EN falls at once, the mask closes when a return in progress has ended (or by force about 25 ns later), READY falls about 2 ns after the mask has closed, and the LDO turns off after READY. The count must cover the chain's start-up of up to 790 ns, because the shaper input of a chain that has just been powered up crosses the trip point more than once (twice within 200 ns of LDO_EN in the wake testbench at tt), and a mask opened between the crossings would pass the second as a false STOP. At 125 MHz this takes a count of 100 or more. The sequencer is described in doc/sequencer.md, and the whole macro in the datasheet, doc/datasheet.md.

## Layout of the core

amprel_afe, the path from IN to STOP, is drawn by layout/amprel_afe.tcl from the kit's Magic device generators. It draws the front region (layout/amprel_afe_front.tcl: the RGC in its own guard ring, Cc1, gain 1 and Cc2) and the back region (layout/amprel_afe_back.tcl: gain 2 and the shaper, the offset resistor and amprel_stop in its own guard ring) in runs of their own, then abuts them and labels the ports. The signal runs left to right, so the 1.8 V STOP edge is at the far end from IN. Gain 2 and the shaper are one row of unit inverters in the order G G S G G G S G G G S G with a dummy at each end, gain 1 is a row of nine units with end dummies, and the input and feedback resistors of each stage are one array of equal segments with end dummies. `make layout` builds build/layout/amprel_afe.gds, which is never committed.

![amprel_afe layout](doc/amprel_afe_layout.png)

The core measures 292.6 um by 44.0 um (12,875 um2), and signoff extracts 881 fF of wiring capacitance from it. amprel_stop's minimum-width timer and the overload flag's receiver and latch grew the back region by 29 um, and the flag's sense line runs on met4 over the VSS rail from the clamp's mirror to amprel_stop. doc/amprel_afe_layout.png is drawn from the GDS by layout/snapshot.py (`make doc/amprel_afe_layout.png`).

## Results

The figures below come from the CI run on a clean clone at commit d3f1a80, on an 8-core machine with nothing else running. In every testbench but loops, amprel_afe is the netlist that signoff extracted from the drawn core, while the bias, the LDO and the routed sequencer are their SPICE netlists, so signoff prints these rows as met on the schematic. The loop rows break each loop in the children's schematics with the extracted wiring of the core as estimates, so they remain schematic figures. The pulse rows ran 20 fixed-seed mismatch samples at each corner. The worst corner is the one that comes closest to the limit. signoff/amprel.toml ended SIGNOFF OPEN, with the project rows recovery_settle and recovery_70u_late as its open items (signoff/pending), and every row of the specification met. The datasheet (doc/datasheet.md) gives the minimum, typical and maximum of every figure.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Transimpedance at 150 MHz, IN to shaper input | 94 dBohm or more | 103.4 dBohm | 101.1 dBohm (ff_hot) |
| Input noise, 1 MHz to 1 GHz, over midband | 180 nA rms or less | 110.4 nA | 126.5 nA (ss_hot) |
| STOP edges for 5 uA, 300 uA and 1.5 uA | 1, 1 and 0 | 1, 1, 0 | the same at every corner and in all 100 mismatch samples |
| Walk, 5 uA against 300 uA | 2.0 ns or less (1.2 ns stretch) | 1.09 ns | 1.29 ns (ss_cold), stretch missed at ss_cold and ss_hot |
| Whole circuit, STOP edges for a 5 uA return 50 ns after READY | exactly 1 | 1 | 1 at every corner |
| Whole circuit, STOP edges before that return | 0 | 0 | 0 |
| Whole circuit, STOP edges while READY is low, a 300 uA return 1.2 ns before the fall of EN_RANGE included | 0 | 0 | 0 |
| Self-biased stages settled after LDO_EN | 1600 ns or less | 688 ns | 720 ns (ff_hot) |
| Active supply current | 1.2 mA or less at tt | 0.470 mA | |
| Power-down current, CLK running | 2 uA or less at ff_hot | | 0.410 uA (ff_hot) |
| LDO loop phase margin (schematic) | 45 deg or more | 78.7 deg | 71.3 deg (ss_cold) |
| Booster loop phase margin (schematic) | 45 deg or more | 104 deg | 98.9 deg (ff_cold) |
| Gain stage loop phase margin (schematic) | 45 deg or more | 90.3 deg | 90.3 deg (tt) |
| False STOP edges with 20 mV of 125 MHz ripple on VDD (stretch) | 0 | 0 | 0 at every corner |
| Model STOP delay for a 5 uA return against the extracted core | 0.3 ns or less | 0.026 ns | 0.038 ns (ff_hot) |
| Sequencer testbench failures (283 cases) | 0 | 0 | |
| Sequencer outputs unknown after reset | 0 | 0 | |
| Flow setup slack, slow and fast corners, 5% derate | 0 ns or more | 2.463 ns | |
| Flow hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.208 ns | |
| Flow routing violations | 0 | 0 | |

The drawn core's own configuration, signoff/amprel_afe.toml, found no DRC error in KLayout's deck or Magic's full rules and an LVS match, and its ac testbench gave a transimpedance at 150 MHz of 101.1 to 103.4 dBohm over the five corners. signoff leaves that row open, because the bias and the LDO in the same testbench have no layout, and signoff/pending says so. That configuration ended SIGNOFF OPEN with this one item.

The project's own rows on the recovery testbench, in the same run:

| Row | Limit | Range over the five corners |
|---|---|---|
| STOP edges, 5 uA return 30 ns after a 300 uA return | exactly 1 | 1 |
| STOP edges, 5 uA return 30 ns after a 1 mA return | exactly 1 | 1 |
| STOP edges for a 1 mA and for a 5 mA return | exactly 1 | 1 |
| Added delay of the 5 uA return, 30 ns after 300 uA | 0.3 ns or less | 0.06 to 0.15 ns |
| Added delay of the 5 uA return, 30 ns after 1 mA | 0.3 ns or less | -0.12 to 0.11 ns |
| STOP edges, 5 uA return 30 ns after a 70 uA return | exactly 1 | 1 |
| Added delay of the 5 uA return, 30 ns after 70 uA | 0.3 ns or less | 0.42 to 0.87 ns, missed at every corner |
| Shortest STOP pulse, 30 ns pairs and 5 mA | 1 ns or more | 2.31 to 2.73 ns |
| Highest voltage of IN, returns up to 5 mA | 1.95 V or less | 1.12 to 1.39 V |
| Shaper input from its rest, 30 ns after a 1 mA return | 20 mV or less | 1.7 to 29.3 mV, missed at ff_hot |
| Shortest STOP pulse, returns of 2.5 to 4 uA alone | 1 ns or more | 2.29 to 2.72 ns |
| Shortest STOP pulse, 3.5 and 2.5 uA returns 40 ns after 300 uA | 1 ns or more | 2.30 to 2.74 ns |
| STOP edges, 3.5 uA return 40 ns after a 300 uA return | exactly 1 | 1 |
| Added delay of that 3.5 uA return | 0.3 ns or less | -0.05 to 0.28 ns |
| Stretch: STOP edges of the 5 uA return 20 ns after 300 uA and 1 mA | exactly 1 | 1 |
| Stretch: added delay of those returns | 0.3 ns or less | 0.00 to 0.58 ns, missed at ss_cold |
| Stretch: shortest STOP of those pairs | 1 ns or more | 2.63 to 2.89 ns |
| Stretch: STOP edges and highest IN for a 10 mA return, chain enabled | 1, 1.95 V or less | 1, 1.43 to 1.86 V |

The other project rows held at every corner:

| Row | Limit | Range over the five corners |
|---|---|---|
| Shortest STOP pulse, pulse testbench | 1 ns or more | 2.80 to 3.01 ns |
| Shortest STOP pulse, wake testbench | 1 ns or more | 2.61 to 3.06 ns |
| STOP pulses shorter than 1 ns, mask testbench | 0 | 0 |
| STOP after the mask closed, mask testbench | 0 | 0 |
| STOP or MASK high after a reset from both forced high, mask testbench | 0 | 0 |
| Fall of EN_RANGE to STOP low | 40 ns or less | 4.2 to 6.4 ns |
| Fall of EN_RANGE to READY low | 40 ns or less | 6.1 to 9.6 ns |
| READY low after STOP low | 0 ns or more | 1.8 to 3.2 ns |
| READY after the last written count of 200 | 200 to 203 cycles | 201.7 to 202.0 cycles |
| First return after READY | 45 to 55 ns | 49.9 to 52.3 ns |
| Model threshold as a return amplitude | 1.5 to 5 uA | 2.53 to 2.82 uA |
| Model threshold against the extracted core's, both found by a search | 10% or less | -2.3 to +1.5% |
| Cells between the CLK pin and its clock gate (R11) | 0 | 0 |

The same run printed these figures at tt: midband transimpedance 101.4 dBohm at 30 MHz, a band from 3.4 MHz to 323 MHz, an input impedance of 431 ohm at 150 MHz, VLDO 1.404 V, and STOP delays of 2.55 ns at 5 uA and 1.46 ns at 300 uA. The threshold referred to the input is estimated by the pulse testbench at 2.34 uA at tt and at 2.12 to 3.07 uA over every corner and mismatch sample, and the model testbench's search of the extracted core put it at 2.51 uA at tt and 2.51 to 2.88 uA over the corners. The plan's bandwidth floor of 250 MHz is missed at ff_hot (243 MHz), its threshold window of 2.2 to 3.0 uA at ss_cold and ff_hot, and its loop gain of 3 for gain 1 at ss_cold (2.69), and these misses are listed in signoff/pending. The crossed corners are recorded in doc/crossed_corners.md. The model is described in doc/model.md, the sequencer in doc/sequencer.md and its flow in doc/flow.md.

## CPU time

The CI run at commit d3f1a80 took 95 CPU minutes of user time and 21.1 minutes of wall time (`time bash .ci/run` on a clean clone beside the project), with up to eight runs side by side. Runs of nearly the same tree at 32fecfe and 685fe40 took 108 and 114 CPU minutes, and the release's run at e627e93 took 140, most of the difference being the wake runs (11 minutes each here against 18.6 there). A CI machine of 2 cores needs about 50 minutes. The times below are the wall time of each run at d3f1a80, on one thread each, taken from the times of its files.

| Run | Runs | Time a run | Total |
|---|---|---|---|
| wake testbench | 5 | 11.0 min | 58.5 min |
| pulse testbench | 105 | 7 s | 13.7 min |
| model testbench | 5 | 79 s | 6.4 min |
| recovery testbench | 5 | 66 s | 5.4 min |
| planted faults of signoff/amprel.toml (model testbench at five corners, sequencer and loops) | 3 | | 3.0 min |
| `make flow` (once, before signoff) | 1 | about 2.5 min | 2.5 min |
| mask testbench | 5 | 29 s | 2.4 min |
| ripple testbench | 5 | 10 s | 0.9 min |
| sequencer testbench | 1 | 29 s | 0.5 min |
| loops testbench | 5 | 5 s | 0.4 min |
| amprel_afe configuration (DRC, LVS, extraction, ac, layout fault) | 1 | 20 s | 0.3 min |
| ac testbench | 5 | 3 s | 0.2 min |
| flow testbench (timing of the routed run) and reset test | 2 | 2 s | 0.1 min |

The wake testbench is listed first, so its five runs start first, and they set the wall time. It simulates about 2.1 us of the whole circuit with the routed sequencer, whose 1,638 transistors are most of the deck.

## Use

The project needs the `signoff` command, which judges every figure against the specification, with ngspice 45 (with d_cosim and its Icarus bridge), Icarus Verilog, OpenVAF, Yosys, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT (default /opt/pdk), and Python 3 with NumPy and pytest (requirements.txt). The plots of the datasheet also need matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The main job, the whole circuit with its routed sequencer and the extracted core waking up at the typical corner and answering a 5 uA return 50 ns after READY:

    make wake

The tests, the measurement unit tests and then `signoff run` on every configuration in signoff/ over all corners and mismatch samples:

    make test

The crossed corners, outside CI, with their logs in build/crossed:

    make crossed

The records that are too long for CI, each written to doc/data with the command that made it in its first line: the model's STOP delay against return amplitude at every corner (`make model-sweep`), the extracted core's STOP delay, width and overload flag from 3 uA to 5 mA at every corner with the datasheet's walk tables (`make walk-sweep`), returns of 2.5 to 4 uA over 10 mismatch samples at every corner (`make near-threshold`), the minimum STOP width of amprel_stop alone (`make stop-floor`), the noise estimates from .noise with the false-STOP rate and the probability of a STOP against amplitude (`make noise-estimates`), trains of returns near the threshold with the input noise injected (`make noise-trains`), and the metastability window of the STOP mask (`make metastability`). `SWEEP_JOBS` sets how many runs of the two sweeps go side by side (2 unless set). The datasheet's plots are drawn from a `make test` run and those records by `make plots`.

## Planted faults

Each fault is a patch in tests/cases that signoff applies to a copy of the project, and each must make a passing check fail.

| Fault | Patch | Caught by |
|---|---|---|
| The LDO's Miller capacitor returned to VSS instead of VLDO | ldo_miller_to_ground.patch | row ldo_stability (signoff/amprel.toml) |
| The middle shaper unit of the interleaved row drawn as a gain 2 unit | layout_shaper_unit_on_gain.patch | lvs (signoff/amprel_afe.toml) |
| XPoo of the threshold offset mirror drawn at a quarter of its width | bias_offset_mirror_quarter.patch | row model_threshold, a figure of the model (signoff/amprel.toml) |
| The wake count compared before its increment, so every count ends one cycle late | sequencer_count_off_by_one.patch | row sequencer_bench (signoff/amprel.toml) |

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: amprel_bias, amprel_ldo, amprel_rgc, amprel_gain, amprel_shaper, amprel_stop, amprel_afe (bump node to STOP), amprel_rx and the top level amprel |
| layout/ | the Magic scripts that draw amprel_afe, and the snapshot script for its picture |
| rtl/ | the sequencer in SystemVerilog, and its reset testbench for Icarus in rtl/tb |
| model/ | the Verilog-A model of the receive chain for OpenVAF |
| flow/ | the OpenROAD flow settings, constraints and script of the sequencer |
| synth/ | the writer of the sequencer's SPICE netlist from the routed netlist (built into build/flow, never committed) |
| bench/ | ngspice testbenches ac, pulse, recovery, wake, mask, loops, ripple, walk, floor, metastability and the noise trains, with the detector, TDC, flag and driver fixtures, the model testbench and its sweep, the walk and near-threshold sweeps, the noise estimates, the sequencer testbench, and the shared reader and writer of their records (bench/records.py) |
| meas/ | the measurements that turn each testbench's waveforms into figures |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| corners/ | the configurations of the crossed corners, the walk sweep and the metastability sweep |
| tests/ | unit tests of the measurements, their input cases and the planted faults |
| doc/ | datasheet with its plots and their scripts (doc/plots) and recorded sweeps (doc/data), design review, model, sequencer and flow descriptions, crossed corners and notes on design failures |
