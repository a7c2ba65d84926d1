# Amprel

Amprel is the receive-pixel front end of a linear-mode InGaAs APD flash-lidar readout chip, built as a hard macro on SKY130. It takes the anode current of one avalanche photodiode through an indium bump and gives one clean STOP edge for each return to the time-to-digital converter (TDC) behind it. A 5 uA, 2.5 ns pulse must give exactly one STOP edge, 1.5 uA must give none, and 300 uA must still give exactly one. The macro powers down between ranging windows and wakes in a set number of clock cycles.

The input stage is a regulated cascode (RGC), whose booster loop holds the input node and keeps the input pole far above the detector capacitance. Two self-biased inverter gain stages follow, then a shaper inverter built from the same unit devices as the second gain stage, so that a DC offset current in that stage alone sets the detection threshold. An LDO supplies the chain at 1.4 V, and a small synthesised sequencer wakes the chain for each window and unmasks STOP once it has settled. The RGC input with self-biased gain stages follows "ROIC of ladar based on large array InGaAs linear APD" (Infrared and Laser Engineering, 2020), section 1.3, and the STOP generation after the input stage follows "64x64 InGaAs/InP 3D imaging laser focal plane detector" (Infrared and Laser Engineering, 2018), section 1.3.

```
             VDD 1.8 V                          VLDO 1.4 V
               |                                    |
  IBIAS --> [ amprel_bias ] ----> [ amprel_ldo ] ---+-------------------------+
                                        ^ LDO_EN    |                         |
 IN --+-- [ amprel_rgc ] --Cc1-- [ amprel_gain ] --Cc2-- [ amprel_gain | amprel_shaper ] --+-- [ amprel_stop ] --> STOP
      |    (booster loop)                                 threshold offset IOFS           (mask latch) |  ^ STOP_EN
   [ clamp ]                                                                                    MASK v  |
 CLK, RST_N, EN_RANGE, WAKE_LOAD, WAKE_CYCLES[7:0] --> [ amprel_sequencer ] ----> LDO_EN, STOP_EN, READY
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| IN | input | analog | APD anode through the bump, current flowing into the pin |
| IBIAS | input | analog | 10 uA bias current pushed into the pin, not drawn from VDD |
| VDD | supply | 1.71 to 1.89 V | only supply pin |
| VSS | ground | 0 V | |
| CLK | input | 1.8 V CMOS | 125 MHz, free-running, also between ranging windows |
| RST_N | input | 1.8 V CMOS | asynchronous reset, active low, presets the wake count to 200 |
| EN_RANGE | input | 1.8 V CMOS | high for a ranging window, asynchronous to CLK |
| WAKE_LOAD | input | 1.8 V CMOS | asynchronous write strobe of the wake count, high for 4 CLK cycles or more while EN_RANGE is low |
| WAKE_CYCLES[7:0] | input | 1.8 V CMOS | wake count of 1 to 255 cycles (0 is taken as 256), stable while WAKE_LOAD is high |
| STOP | output | 1.8 V CMOS | rises once for each detected return |
| READY | output | 1.8 V CMOS | high while the chain is settled and STOP is live |

READY rises about 2 ns after the (N + 2)th CLK edge after EN_RANGE rises, for a wake count N, and STOP_EN on the next edge. STOP_EN opens a mask latch in amprel_stop that changes only while the shaper is idle, so a STOP pulse that has begun always runs to its end and none starts part way through a return. At the end of a window STOP_EN falls at once, the mask closes when a return in progress has ended (or by force about 20 ns later), READY falls about 2 ns after the mask has closed, and the LDO turns off after READY. The sequencer is described in doc/sequencer.md.

## Layout of the core

amprel_afe, the path from IN to STOP, is drawn by layout/amprel_afe.tcl from the kit's Magic device generators. It draws the front region (layout/amprel_afe_front.tcl: the RGC in its own guard ring, Cc1, gain 1 and Cc2) and the back region (layout/amprel_afe_back.tcl: gain 2 and the shaper, the offset resistor and amprel_stop in its own guard ring) in runs of their own, then abuts them and labels the ports. The signal runs left to right, so the 1.8 V STOP edge is at the far end from IN. Gain 2 and the shaper are one row of unit inverters in the order G G S G G G S G G G S G with a dummy at each end, gain 1 is a row of nine units with end dummies, and the input and feedback resistors of each stage are one array of equal segments with end dummies. `make layout` builds build/layout/amprel_afe.gds, which is never committed.

![amprel_afe layout](doc/amprel_afe_layout.png)

The core measures 258.3 um by 44.0 um (11,366 um2), and signoff extracts 717 fF of wiring capacitance from it. doc/amprel_afe_layout.png is drawn from the GDS by layout/snapshot.py (`make doc/amprel_afe_layout.png`).

## Results

The figures below come from one `make test` run at commit 5ca8295 on an 8-core machine. In every testbench but loops, amprel_afe is the netlist that signoff extracted from the drawn core, while the bias, the LDO and the sequencer are their SPICE netlists. signoff therefore prints these rows as met on the schematic. The loop rows break each loop in the children's schematics, with the extracted wiring of the core as estimates, so they remain schematic figures. The pulse rows ran 20 fixed-seed mismatch samples at each corner. The worst corner is the one that comes closest to the limit.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Transimpedance at 150 MHz, IN to shaper input | 94 dBohm or more | 103.5 dBohm | 101.1 dBohm (ff_hot) |
| Input noise, 1 MHz to 1 GHz, over midband | 180 nA rms or less | 109.9 nA | 125.9 nA (ss_hot) |
| STOP edges for 5 uA, 300 uA and 1.5 uA | 1, 1 and 0 | 1, 1, 0 | the same at every corner and in all 100 mismatch samples |
| Walk, 5 uA against 300 uA | 2.0 ns or less (1.2 ns stretch) | 1.08 ns | 1.27 ns (ss_cold), stretch missed at ss_cold, ss_hot and ff_hot |
| Whole circuit, STOP edges for a 5 uA return 50 ns after READY | exactly 1 | 1 | 1 at every corner |
| Whole circuit, STOP edges before that return | 0 | 0 | 0 |
| Whole circuit, STOP edges while READY is low, a 300 uA return 1.2 ns before the fall of EN_RANGE included | 0 | 0 | 0 |
| Self-biased stages settled after LDO_EN | 1600 ns or less | 730 ns | 735 ns (ff_cold) |
| Active supply current | 1.2 mA or less at tt | 0.448 mA | |
| Power-down current, CLK running | 2 uA or less at ff_hot | | 0.434 uA (ff_hot) |
| LDO loop phase margin (schematic) | 45 deg or more | 78.7 deg | 71.3 deg (ss_cold) |
| Booster loop phase margin (schematic) | 45 deg or more | 104 deg | 98.8 deg (ff_cold) |
| Gain stage loop phase margin (schematic) | 45 deg or more | 90.4 deg | 90.4 deg (tt) |
| False STOP edges with 20 mV of 125 MHz ripple on VDD (stretch) | 0 | 0 | 0 at every corner |

The drawn core's own configuration, signoff/amprel_afe.toml, found no DRC error in KLayout's deck or Magic's full rules and an LVS match, and its ac testbench gave a transimpedance at 150 MHz of 101.1 to 103.5 dBohm over the five corners. signoff leaves that row open, because the bias and the LDO in the same testbench have no layout, and signoff/pending says so.

The project's own rows held at every corner in the same run:

| Row | Limit | Range over the five corners |
|---|---|---|
| Shortest STOP pulse, pulse testbench | 1 ns or more | 2.35 to 2.65 ns |
| Shortest STOP pulse, wake testbench | 1 ns or more | 2.39 to 2.70 ns |
| STOP pulses shorter than 1 ns, mask testbench | 0 | 0 |
| STOP after the mask closed, mask testbench | 0 | 0 |
| STOP or MASK high after a reset from both forced high, mask testbench | 0 | 0 |
| Fall of EN_RANGE to STOP low | 40 ns or less | 8.8 to 9.6 ns |
| Fall of EN_RANGE to READY low | 40 ns or less | 11.0 to 12.2 ns |
| READY low after STOP low | 0 ns or more | 1.8 to 2.9 ns |
| READY after the last written count of 200 | 200 to 203 cycles | 201.6 to 201.8 cycles |
| First return after READY | 45 to 55 ns | 47.3 to 48.8 ns |

The same run printed these figures at tt: midband transimpedance 101.4 dBohm at 30 MHz, a band from 3.4 MHz to 325 MHz, an input impedance of 432 ohm at 150 MHz, loaded gains of 78.5 dBohm for the RGC and 11.3 dB and 11.7 dB for the gain stages, VLDO 1.404 V, the shaper input resting at 0.364 V against an estimated trip point of 0.700 V, a 5 uA peak of 1.089 V, and STOP delays of 2.70 ns at 5 uA and 1.62 ns at 300 uA. The threshold referred to the input is estimated at 2.31 uA at tt and at 2.09 to 3.04 uA over every corner and mismatch sample. The plan's bandwidth floor of 250 MHz is missed at ff_hot (244 MHz), its threshold window of 2.2 to 3.0 uA at ss_cold and ff_hot, and its loop gain of 3 for gain 1 at ss_cold (2.69), and these misses are listed in signoff/pending. The crossed corners are recorded in doc/crossed_corners.md.

The model, the sequencer's own testbench and reset test, the sequencer's placement and routing, two of the four planted faults and the datasheet are not built yet.

## CPU time

The times below are the wall time of each run in the same `make test` run, on one thread each, with up to eight runs side by side and the crossed-corner sweep running beside it for its first six minutes. That run took 114 CPU minutes of user time and 26 minutes of wall time. The CI run on a clean clone of commit 6a546e1 gave the same figures in 118 CPU minutes of user time and 25 minutes of wall time on the same machine. A CI machine of 2 cores needs about an hour.

| Testbench | Runs | Time a run | Total |
|---|---|---|---|
| wake | 5 | 17 min | 87 min |
| pulse | 105 | 15 s | 27 min |
| mask | 5 | 80 s | 6.4 min |
| ripple | 5 | 28 s | 2.3 min |
| loops | 5 | 11 s | 1.0 min |
| ac | 5 | 5 s | 0.4 min |
| amprel_afe configuration (DRC, LVS, extraction, ac, layout fault) | 1 | 40 s | 0.7 min |

The pulse deck places its three returns 60 ns apart in 200 ns with a 0.1 ns print step, where it had them 200 ns apart in 700 ns with a 50 ps step. Both decks ran at tt, ss_cold and ff_hot on the extracted core, and the delays, walk and threshold agreed within 0.015 ns and 0.01 uA, at a third of the time.

## Use

The project needs the `signoff` command, which judges every figure against the specification, with ngspice 45, Yosys, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT (default /opt/pdk), and Python 3 with NumPy and pytest (requirements.txt). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The main job, the whole circuit with its synthesised sequencer and the extracted core waking up at the typical corner and answering a 5 uA return 50 ns after READY:

    make wake

The tests, the measurement unit tests and then `signoff run` on every configuration in signoff/ over all corners and mismatch samples:

    make test

The crossed corners, outside CI, with their logs in build/crossed:

    make crossed

## Planted faults

Each fault is a patch in tests/cases that signoff applies to a copy of the project, and each must make a passing check fail.

| Fault | Patch | Caught by |
|---|---|---|
| The LDO's Miller capacitor returned to VSS instead of VLDO | ldo_miller_to_ground.patch | row ldo_stability (signoff/amprel.toml) |
| The middle shaper unit of the interleaved row drawn as a gain 2 unit | layout_shaper_unit_on_gain.patch | lvs (signoff/amprel_afe.toml) |

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: amprel_bias, amprel_ldo, amprel_rgc, amprel_gain, amprel_shaper, amprel_stop, amprel_afe (bump node to STOP), amprel_rx and the top level amprel |
| layout/ | the Magic scripts that draw amprel_afe, and the snapshot script for its picture |
| rtl/ | the sequencer in SystemVerilog |
| synth/ | the writer of the sequencer's SPICE netlist from the routed netlist (built into build/flow, never committed) |
| bench/ | ngspice testbenches ac, pulse, wake, mask, loops and ripple, with the detector, TDC and driver fixtures |
| meas/ | the measurements that turn each testbench's waveforms into figures |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| corners/ | the configuration of the crossed corners |
| tests/ | unit tests of the measurements, their input cases and the planted faults |
| doc/ | design review, sequencer description, crossed corners, layout picture and notes on design failures |
