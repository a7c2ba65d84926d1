# Receive chain model

model/amprel.va holds amprel_rx_model, a behavioural model of amprel_rx in Verilog-A for OpenVAF. Its ports are those of amprel_rx in the same order, so a deck can swap one for the other. `make model` compiles it into build/model/amprel.osdi. A deck loads it with `pre_osdi build/model/amprel.osdi` in its control section and instantiates it as an N device:

    .model amprel amprel_rx_model
    ndut in ibias vdd 0 rst_n ldo_en stop_en stop mask amprel

The model is written from smooth functions only, with ddt on inner nodes for every pole and delay and tanh for every decision. OpenVAF compiles cross, timer, transition, idtmod and absdelay, but evaluates them wrongly. The detector, the bump and the TDC load stay in the deck.

## Ports

| Port | Direction | Model |
|---|---|---|
| IN | input | resistance to a rest voltage in parallel with a capacitance, and the input noise current |
| IBIAS | input | resistance to VSS, for the bias diode |
| VDD | supply | constant current while LDO_EN is high |
| VSS | ground | reference of every port |
| RST_N | input | clears the mask latch while low |
| LDO_EN | input | holds the comparator active while low and for t_settle after it rises, and clears the mask latch while low |
| STOP_EN | input | value written into the mask latch while the comparator is idle |
| STOP | output | VDD times the mask times the delayed comparator, through 100 ohm |
| MASK | output | VDD while the mask latch is open, through 100 ohm |

Logic inputs switch at VDD/2 through a tanh 50 mV wide.

## Equations

The current into IN alone drives the chain:

    i = (V(IN) - vin_rest) / rin + cin dV(IN)/dt

The transimpedance to the shaper input is a product of two low cut-offs, a complex pair with a zero, a second complex pair and a real pole. Gain 1's saturation is placed after the low cut-offs, as a sixth-order limit at v_limit, because the pairs would otherwise ring far past the trip point after a large return.

    x(s)  = tz s^2 / ((s + w_low1)(s + w_low2)) i(s)
    y     = x / (1 + (x / v_limit)^6)^(1/6)
    z(s)  = (1 + s/w_zero) / (1 + s/(w_pair1 q_pair1) + s^2/w_pair1^2)
            / (1 + s/(w_pair2 q_pair2) + s^2/w_pair2^2) / (1 + s/w_pole) y(s)

The shaper input rests at v_rest. Above its rest it expands with the coefficient k (parameter expansion) and clips at VLDO (v_top), and below its rest it clips softly at 0 V:

    u = z (1 + k z),  v = v_rest + u / (1 + (u / (v_top - v_rest))^6)^(1/6)   for z > 0
    v = v_rest + v_rest tanh(z / v_rest)                                        for z <= 0

The comparator is c = (1 + tanh((v - v_trip) / 5 mV)) / 2. While LDO_EN is low, and for t_settle after it rises, the comparator is held active, as the real shaper is held active while the chain is powered down. The delay is four stages, each a first-order lag restored to a logic level by a tanh 0.02 wide. A rising step reaches the end after t_rise and a falling step after t_fall. Only comparator pulses shorter than one stage, about 0.3 ns at tt, are lost.

The mask latch is a node m drawn toward STOP_EN with a time constant of 0.1 ns while the comparator and its delayed copy are both idle. A clear node charges at once while RST_N or LDO_EN is low and, while STOP_EN is low, reaches its threshold after t_clear. Past that threshold it forces m and MASK low. The outputs are

    STOP = VDD open delayed,  MASK = VDD open

where open is m restored to a logic level and gated by the clear.

The input noise current at IN has a white part, a flicker part and a part that rises with frequency, with a power density of

    in_white^2 + in_flicker^2 (1 MHz / f) + in_rise^2 (f / 1 GHz)^2

ngspice gives no noise at the inner nodes of an OSDI device, so the model's own noise is taken at IN and carried to the shaper input by the ratio of its ac run.

## Parameters

The defaults are the tt figures of the model testbench on the extracted core, from the run that `make model-sweep` started (build/model/runs). Each run named below is a run of that testbench.

| Parameter | tt default | Unit | Source |
|---|---|---|---|
| rin, cin | 450, 34.3 f | ohm, F | admittance of IN from 1 MHz to 1 GHz, ac run |
| vin_rest | 0.5206 | V | V(IN), ac run operating point |
| in_white, in_flicker, in_rise | 4.24, 12.6, 12.6 | pA per root hertz | output noise referred to the input, fitted and scaled to the same rms from 1 MHz to 1 GHz, ac run |
| tz, f_low1, f_low2, f_zero, f_pair1, q_pair1, f_pair2, q_pair2, f_pole | 115.5 k, 2.10 M, 2.10 M, 90.5 M, 238 M, 0.724, 1.06 G, 0.687, 158 M | ohm, Hz | fit of g2_out over the current into IN from 0.3 MHz to 1 GHz in log magnitude and phase, ac run |
| v_rest, v_top | 0.3636, 1.404 | V | g2_out and VLDO, ac run operating point |
| v_limit | 2.57 | V | gain 1's saturated swing on a long 300 uA return, wake run, times the gain from g1_out to g2_out at 30 MHz, ac run |
| expansion | -0.031 | 1/V | rising edges of the 4 uA and 8 uA returns below the trip point, calibration run, against the model's linear run on the same returns |
| v_trip, t_rise, t_fall | 0.7997, 1.282 n, 1.683 n | V, s | calibration run |
| t_settle | 729 n | s | wake run |
| t_clear | 24.0 n | s | wake run |
| i_active | 0.427 m | A | VDD current before the return, wake run |
| r_bias | 75.5 k | ohm | V(IBIAS) over its 10 uA, ac run operating point |

## Testbench

The testbench is a command, `python3 -m bench.model`, with the decks bench/model_*.sp, listed in signoff/amprel.toml as the bench named model. At each corner it simulates amprel_rx with the extracted amprel_afe and the schematics of amprel_bias and amprel_ldo, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the detector, bump, drivers and TDC load of bench/fixtures.spice. Every run is one ngspice process on one thread in a folder of its own under $SIGNOFF_DIR.

| Run | Deck | Circuit | What it gives |
|---|---|---|---|
| ac | model_ac.sp | transistors | operating point, transimpedance, input admittance and output noise |
| wake | model_wake.sp | transistors | settle time after LDO_EN, active current, and the clear under a long 300 uA return |
| calibration | model_pulse.sp | transistors | returns of 4, 8, 20 and 300 uA for the trip point and the delays |
| linear | model_alone.sp | model | the model's response to the calibration returns, for the expansion |
| transistors, model | model_pulse.sp | transistors, model | the 5 uA comparison return |
| model_noise | model_noise.sp | model | the model's own transimpedance and noise |
| threshold0, threshold1 | model_alone.sp | model | the model's threshold |

The wake run raises LDO_EN with STOP_EN low and judges rgc_out, g1_out, g2_out and VLDO against their values 1600 ns after LDO_EN, where the sequencer raises READY at its default count, within 10 mV. It then raises STOP_EN, starts an 80 ns return of 300 uA and lowers STOP_EN 10 ns into it. The time from the fall of STOP_EN to the fall of MASK is t_clear, and it is taken only if the shaper is still active then.

The trip point and delays are fitted on the calibration returns. The delay from g2_out crossing g2_sum (the operating point of gain 2's like units, taken as the shaper's static trip point) to the STOP edge is fitted as d0 + dv / slope, with the slope of g2_out at the crossing. In a scratch run at tt with returns from 3 uA to 1 mA, this law fitted the extracted core within 15 ps. The comparator's trip is then v_trip = g2_sum + dv, and t_rise and t_fall are the mean delays from g2_out crossing v_trip to the rise and fall of STOP.

The comparison is not circular. The 5 uA return runs on its own in the transistors run and in the model run, and no parameter is taken from it. The trip point and delays come from the 4, 8, 20 and 300 uA returns, the expansion from the 4 and 8 uA returns, and the threshold from the model alone. The STOP delay is measured from the half height of the source current to STOP at VDD/2, as in the pulse testbench. The testbench prints delay_error_ns, the magnitude of the difference, and every parameter as a figure with its unit. It exits non-zero when a run fails, writes no table, or leaves a figure unmeasured, and when the transimpedance fit misses by more than 0.2 rms in log magnitude and phase.

The threshold is the least return amplitude that gives STOP in the model alone, found in two rounds of 16 geometric steps from 0.1 uA to 20 uA, with returns 300 ns apart. Each round must give STOP for every amplitude above its first and for none below it.

## Results

The figures below come from the model testbench at the five corners as `make model-sweep` ran it (build/model/runs), with the extracted amprel_afe and the schematics of amprel_bias and amprel_ldo. CPU is the user time of the ngspice runs of one corner.

| Corner | STOP delay, transistors | STOP delay, model | delay_error_ns | Threshold, model | Settle | Noise, transistors | Noise, model | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 2.692 ns | 2.699 ns | 0.007 | 3.30 uA | 729 ns | 109.9 nA | 109.0 nA | 68 s |
| ss_cold | 3.287 ns | 3.289 ns | 0.002 | 3.80 uA | 684 ns | 110.1 nA | 108.0 nA | 68 s |
| ss_hot | 3.161 ns | 3.181 ns | 0.020 | 3.63 uA | 723 ns | 125.9 nA | 124.8 nA | 64 s |
| ff_cold | 2.247 ns | 2.234 ns | 0.013 | 3.15 uA | 735 ns | 90.6 nA | 90.6 nA | 65 s |
| ff_hot | 2.495 ns | 2.485 ns | 0.010 | 3.38 uA | 735 ns | 92.0 nA | 92.5 nA | 54 s |

`make model-sweep` took 6.7 CPU minutes of user time, about one of them for the sweep, with two runs side by side and the other work on the machine beside them. With a step of 0.01 ns in place of 0.05 ns, the model's delay for 5 uA at tt moved by 7 ps.

## Delay against amplitude

doc/data/model_sweep.csv holds the model's STOP delay and STOP edge count for 23 return amplitudes from 1.5 uA to 1 mA at each corner, with the parameters of doc/data/model_parameters.csv, and the transistors' at tt for seven of them. `make model-sweep` writes both files. The model gives one STOP edge for every return from 4.2 uA up at every corner and none up to 3 uA. At tt it compares with the transistors as follows.

| Return | Transistors | Model |
|---|---|---|
| 1.5 uA | no STOP | no STOP |
| 2.6 uA | no STOP | no STOP |
| 2.7 uA | 3.697 ns | no STOP |
| 5 uA | 2.692 ns | 2.699 ns |
| 30 uA | 1.938 ns | 1.943 ns |
| 300 uA | 1.618 ns | 1.652 ns |
| 1 mA | 1.573 ns | 1.593 ns |

## Differences from the transistors

The model's threshold is higher than that of the transistors. At tt the extracted core gave STOP for a 2.7 uA return and none for 2.6 uA (transistor points of `make model-sweep`), where the model's threshold is 3.30 uA. Once the shaper switches, its kick lifts the transistors' g2_out 40 to 60 mV above the model's, which carries a return that has just reached the trip point on through amprel_stop. The model leaves the kick out.

The model's STOP pulse for 5 uA is 0.09 to 0.42 ns shorter than that of the transistors, most at ss_cold (1.94 ns against 2.36 ns). The model holds its comparator active for t_settle after LDO_EN. In the wake run at tt the transistors' shaper went idle 14 ns after LDO_EN, was active again from about 50 ns to 200 ns while g2_out swung up to 1.09 V, and stayed idle after that. The supply current is a constant while LDO_EN is high. The model has no transient noise, and its inner nodes take VSS as 0 V.

## Planted fault

tests/cases/bias_offset_mirror_quarter.patch draws XPoo, the output device of the offset mirror in amprel_bias, at a quarter of its width. The row model_threshold (1.5 uA to 5 uA on model.threshold_ua) catches it. In a copy of the project with the patch applied, the model testbench gave a threshold of 0.82 uA at tt and 1.02 uA at ss_cold, with g2_out resting at 0.599 V against 0.364 V at tt, while its delay error stayed within 0.13 ns. The expansion then reaches its bound of 5 per volt.
