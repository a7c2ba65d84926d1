# Amprel

Amprel is the receive-pixel front end of a linear-mode InGaAs APD flash-lidar readout chip, built as a hard macro on SKY130. It takes the anode current of one avalanche photodiode through an indium bump and gives one clean STOP edge for each return to the time-to-digital converter (TDC) behind it. A 5 uA, 2.5 ns pulse must give exactly one STOP edge, 1.5 uA must give none, and 300 uA must still give exactly one. The macro powers down between ranging windows and wakes in a set number of clock cycles.

The input stage is a regulated cascode (RGC), whose booster loop holds the input node and keeps the input pole far above the detector capacitance. Two self-biased inverter gain stages follow, then a shaper inverter built from the same unit devices as the second gain stage, so that a DC offset current in that stage alone sets the detection threshold. An LDO supplies the chain at 1.4 V, and a small synthesised sequencer wakes the chain for each window and unmasks STOP once it has settled. The RGC input with self-biased gain stages follows "ROIC of ladar based on large array InGaAs linear APD" (Infrared and Laser Engineering, 2020), section 1.3, and the STOP generation after the input stage follows "64x64 InGaAs/InP 3D imaging laser focal plane detector" (Infrared and Laser Engineering, 2018), section 1.3.

```
             VDD 1.8 V                          VLDO 1.4 V
               |                                    |
  IBIAS --> [ amprel_bias ] ----> [ amprel_ldo ] ---+-------------------------+
                                        ^ LDO_EN    |                         |
 IN --+-- [ amprel_rgc ] --Cc1-- [ amprel_gain ] --Cc2-- [ amprel_gain | amprel_shaper ] --+-- [ amprel_stop ] --> STOP
      |    (booster loop)                                 threshold offset IOFS                  ^ STOP_EN
   [ clamp ]                                                                                      |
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

READY rises on the (N + 2)th CLK edge after EN_RANGE rises, for a wake count N, and STOP_EN one edge later. EN_RANGE low clears the sequence at once and READY falls after STOP is masked. The sequencer is described in doc/sequencer.md.

## Results

The figures below come from the schematic: every block as transistors with estimated wire loads, and the whole circuit with the sequencer synthesised to kit cells. They were made by one `make test` run of `signoff run signoff/amprel.toml` on a clean clone (five corners, 20 mismatch samples at each for the pulse rows), which ended SIGNOFF OPEN with every transistor row met and only the parts listed in signoff/pending open. The worst corner is the one that comes closest to the limit.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Transimpedance at 150 MHz, IN to shaper input | 94 dBohm or more | 100.3 dBohm | 98.9 dBohm (ss_cold) |
| Input noise, 1 MHz to 1 GHz, over midband | 180 nA rms or less | 104.5 nA | 123 nA (ss_hot) |
| STOP edges for 5 uA, 300 uA and 1.5 uA | 1, 1 and 0 | 1, 1, 0 | the same at every corner and in all 100 mismatch samples |
| Walk, 5 uA against 300 uA | 2.0 ns or less (1.2 ns stretch) | 0.93 ns | 1.07 ns (ss_cold) |
| Whole circuit, STOP edges for a 5 uA return 50 ns after READY | exactly 1 | 1 | 1 at every corner |
| Whole circuit, STOP edges before that return | 0 | 0 | 0 |
| Whole circuit, STOP edges while READY is low | 0 | 0 | 0 |
| Self-biased stages settled after LDO_EN | 1600 ns or less | 700 ns | 700 ns (tt) |
| Active supply current | 1.2 mA or less at tt | 0.447 mA | |
| Power-down current, CLK running | 2 uA or less at ff_hot | | 0.277 uA (ff_hot) |
| LDO loop phase margin | 45 deg or more | 78.6 deg | 71.2 deg (ss_cold) |
| Booster loop phase margin | 45 deg or more | 103 deg | 98.9 deg (ff_cold) |
| Gain stage loop phase margin | 45 deg or more | 87.8 deg | 79.6 deg (ss_cold) |
| False STOP edges with 20 mV of 125 MHz ripple on VDD (stretch) | 0 | 0 | 0 at every corner |

The same run printed these figures at tt: midband transimpedance 100.6 dBohm at 30 MHz, a band from 3.3 MHz to 315 MHz, an input impedance of 438 ohm at 150 MHz, loaded gains of 78.5 dBohm for the RGC and 10.8 dB and 11.4 dB for the gain stages, VLDO 1.404 V, the shaper input resting at 0.419 V against an estimated trip point of 0.697 V, a 5 uA peak of 0.961 V, and STOP delays of 1.46 ns at 5 uA and 0.52 ns at 300 uA. The estimated threshold referred to the input is 2.56 uA at tt and 3.10 uA at ff_hot. The plan's bandwidth floor of 250 MHz is missed at ff_cold (238 MHz) and ff_hot (189 MHz), and these misses are listed in signoff/pending with the others.

The model, the sequencer's own testbench and reset test, the sequencer's placement and routing, the drawn and extracted core, the planted faults and the datasheet are not built yet.

## Use

The project needs the `signoff` command, which judges every figure against the specification, with ngspice 45, Yosys, the sky130A kit under PDK_ROOT (default /opt/pdk), and Python 3 with NumPy and pytest (requirements.txt). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The main job, the whole circuit with its synthesised sequencer waking up at the typical corner and answering a 5 uA return 50 ns after READY:

    make wake

The tests, the measurement unit tests and then `signoff run` on every configuration in signoff/ over all corners and mismatch samples:

    make test

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: amprel_bias, amprel_ldo, amprel_rgc, amprel_gain, amprel_shaper, amprel_stop, amprel_afe (bump node to STOP), amprel_rx and the top level amprel |
| rtl/ | the sequencer in SystemVerilog |
| synth/ | the Yosys script and the writer of the sequencer's SPICE netlist (built into build/rtl, never committed) |
| bench/ | ngspice testbenches ac, pulse, wake, loops and ripple, with the detector, TDC and driver fixtures |
| meas/ | the measurements that turn each testbench's waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, sequencer description and notes on design failures |
