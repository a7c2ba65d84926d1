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

RESULTS_TABLE

## Use

The project needs the `signoff` command, which judges every figure against the specification, with ngspice 45, Yosys, Icarus Verilog, the sky130A kit under PDK_ROOT (default /opt/pdk), and Python 3 with NumPy and pytest (requirements.txt). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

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
