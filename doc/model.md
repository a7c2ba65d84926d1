# Receive chain model

model/amprel.va holds amprel_rx_model, a behavioural model of amprel_rx in Verilog-A for OpenVAF. Its ports are those of amprel_rx in the same order, so a deck can swap one for the other. `make model` compiles it into build/model/amprel.osdi. A deck loads it with `pre_osdi build/model/amprel.osdi` in its control section and instantiates it as an N device:

    .model amprel amprel_rx_model
    ndut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel

The model is written from smooth functions only, with ddt on inner nodes for every pole and delay and tanh for every decision. OpenVAF compiles cross, timer, transition, idtmod and absdelay, but evaluates them wrongly. The detector, the bump and the TDC load stay in the deck.

## Ports

| Port | Direction | Model |
|---|---|---|
| IN | input | resistance to a rest voltage in parallel with a capacitance, and the input noise current |
| IBIAS | input | resistance to VSS, for the bias diode |
| VDD | supply | constant current while LDO_EN is high |
| VSS | ground | reference of every port |
| RST_N | input | clears the mask latch while low |
| LDO_EN | input | holds the shaper output active while low and for t_settle after it rises, and clears the mask latch while low |
| STOP_EN | input | value written into the mask latch while the shaper and STOP are idle |
| STOP | output | VDD times the mask times the held stop delay, through 100 ohm |
| MASK | output | VDD while the mask latch is open, through 100 ohm |
| OVL | output | VDD while the overload flag is set, through 100 ohm |

Logic inputs switch at VDD/2 through a tanh 50 mV wide.

## Equations

The current into IN alone drives the chain:

    i = (V(IN) - vin_rest) / rin + cin dV(IN)/dt

The transimpedance to the shaper input is a product of two low cut-offs, a complex pair with a zero, a second complex pair and a real pole. Gain 1's saturation is placed after the low cut-offs, as a sixth-order limit at v_limit, because the pairs would otherwise ring far past the trip point after a large return.

    x(s)  = tz s^2 / ((s + w_low1)(s + w_low2)) i(s)
    y     = x / (1 + (x / v_limit)^6)^(1/6)
    z(s)  = (1 + s/w_zero) / (1 + s/(w_pair1 q_pair1) + s^2/w_pair1^2)
            / (1 + s/(w_pair2 q_pair2) + s^2/w_pair2^2) / (1 + s/w_pole) y(s)

The shaper input rests at v_rest. Above its rest it expands with the coefficient k (parameter expansion) and clips at VLDO (v_top), below its rest it clips softly at 0 V, and the kick q of the shaper output is added to it:

    u = z (1 + k z),  v = v_rest + u / (1 + (u / (v_top - v_rest))^6)^(1/6) + q   for z > 0
    v = v_rest + v_rest tanh(z / v_rest) + q                                      for z <= 0

The shaper output o runs from 1, idle with sh_out at VLDO, to 0, active. Its pull-down d is a tanh of the input about v_switch, and each side slews toward its rail and stops within knee of it:

    d = (1 + tanh((v - v_switch) / w_switch)) / 2
    t_shaper do/dt = (1 - d) tanh((1 - o) / knee) - d tanh(o / knee) + 0.02 (1 - d - o)

The last term keeps the slope of the equation from vanishing off the rails, where Newton would otherwise step far out in the operating point.

The kick is the fall of the shaper output coupled back onto its input, through the gate-drain capacitance of the shaper inverter and the wiring beside it. The falling output lifts g2_out, so the kick is regenerative, and a return that has only just reached the switching point is carried through. The model takes it as a band-pass of the output's fall, a low-pass at t_kick less its own low-pass at t_kick_decay:

    q(s) = kick (1 / (1 + s t_kick)) (1 - 1 / (1 + s t_kick_decay)) v_top (1 - o)(s)

While LDO_EN is low, and for t_settle after it rises, the output is held active (a = 1), as the real shaper is held active while the chain is powered down. Otherwise a = 1 - o. The stop delay is a node p slewed up by the active output and down by the idle one, followed by one first-order lag g for the gates behind it, each restored to a logic level by a tanh 0.02 wide:

    dp/dt = (a (tanh((1 - p) / 0.05) + 0.02 (a - p)) / t_rise - (1 - a) tanh(p / 0.05) / t_fall) / 2
    dg/dt = ln 2 / t_gates (sharp(p) - g),   delayed = sharp(g)

From rest, a full step of the output takes p half way in t_rise, and from its top back to half way in t_fall. An output pulse too short to carry p half way gives no STOP, as in the slow delayed copy of amprel_stop, which loses the shaper pulses of returns just below the threshold.

A one-shot holds STOP for at least t_floor from the rise of the delayed copy. Its latch is set by the delayed copy and cleared when a timer, which runs while STOP is high, reaches t_floor. Left undriven, the latch snaps to the nearer rail, so a runt never leaves it half set. STOP is high while the delayed copy or the latch is high, so a STOP longer than t_floor keeps its own width.

The mask latch is a node m drawn toward STOP_EN with a time constant of 0.1 ns while the shaper and STOP are both idle. A clear node charges at once while RST_N or LDO_EN is low and, while STOP_EN is low, reaches its threshold after t_clear. Past that threshold it forces m and MASK low. The outputs are

    STOP = VDD open held,  MASK = VDD open

where open is m restored to a logic level and gated by the clear, and held is STOP's level from the delayed copy and the one-shot.

The overload flag is a latch set while the current into IN exceeds i_ovl and LDO_EN is high. It is held while STOP's held level is high, which is STOP ahead of the mask gate as in the flag latch of amprel_stop, and for t_ovl_hold after that level falls. A timer restarts while the return is above i_ovl or STOP is held, and once it has run for t_ovl_hold the latch is cleared. LDO_EN low clears it at once. The current is compared on an inner node through a tanh 5 % of i_ovl wide.

The input noise current at IN has a white part, a flicker part and a part that rises with frequency, with a power density of

    in_white^2 + in_flicker^2 (1 MHz / f) + in_rise^2 (f / 1 GHz)^2

ngspice gives no noise at the inner nodes of an OSDI device, so the model's own noise is taken at IN and carried to the shaper input by the ratio of its ac run.

## Parameters

The defaults are the tt figures of the model testbench on the extracted core, from the run of `signoff sim signoff/amprel.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` named under Results. t_ovl_hold comes from a later run at tt alone, also named there, and i_ovl from the walk sweep of the extracted core (`make walk-sweep`), because no run of the testbench measures it. Each run named below is a run of that testbench.

| Parameter | tt default | Unit | Source |
|---|---|---|---|
| rin, cin | 450, 54.4 f | ohm, F | admittance of IN from 1 MHz to 1 GHz, ac run |
| vin_rest | 0.5206 | V | V(IN), ac run operating point |
| in_white, in_flicker, in_rise | 4.25, 12.6, 13.1 | pA per root hertz | output noise referred to the input, fitted and scaled to the same rms from 1 MHz to 1 GHz, ac run |
| tz, f_low1, f_low2, f_zero, f_pair1, q_pair1, f_pair2, q_pair2, f_pole | 115.5 k, 2.10 M, 2.10 M, 88.8 M, 239 M, 0.735, 1.02 G, 0.722, 149 M | ohm, Hz | fit of g2_out over the current into IN from 0.3 MHz to 1 GHz in log magnitude and phase, ac run |
| v_rest, v_top | 0.3636, 1.404 | V | g2_out and VLDO, ac run operating point |
| v_limit | 2.57 | V | gain 1's saturated swing on a long 300 uA return, wake run, times the gain from g1_out to g2_out at 30 MHz, ac run |
| expansion | -0.033 | 1/V | rising edges of the 4 uA and 8 uA returns below the trip point, calibration run, against the model's linear run on the same returns |
| v_switch, w_switch, t_shaper, knee | 0.670, 0.210, 0.357 n, 0.126 | V, V, s | sh_out against g2_out of the transistors, calibration run and last core threshold run |
| kick, t_kick, t_kick_decay | 0.067, 0.25 n, 2.5 n | 1, s, s | g2_out of the transistors less the unkicked model run, against the fall of sh_out, last core threshold run |
| t_rise, t_fall, t_gates | 0.878 n, 1.15 n, 0.154 n | s | STOP edges of the transistors against the model's shaper output, calibration run and core threshold runs |
| t_floor | 2.44 n | s | STOP width of the least return that gave STOP, core threshold runs |
| t_settle | 730 n | s | wake run |
| t_clear | 24.4 n | s | wake run |
| i_ovl | 83.7 u | A | geometric mean of the greatest return that left OVL low (70 uA) and the least that set it (100 uA) in the walk sweep of the extracted core at tt, never measured by the testbench |
| t_ovl_hold | 4.94 n | s | fall of STOP to the fall of OVL on the 300 uA return, calibration run |
| i_active | 0.427 m | A | VDD current before the return, wake run |
| r_bias | 75.5 k | ohm | V(IBIAS) over its 10 uA, ac run operating point |

## Testbench

The testbench is a command, `python3 -m bench.model`, with the decks bench/model_*.sp, listed in signoff/amprel.toml as the bench named model. At each corner it simulates amprel_rx with the extracted amprel_afe and the schematics of amprel_bias and amprel_ldo, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the detector, bump, drivers, TDC load and flag load of bench/fixtures.spice. Every run is one ngspice process on one thread in a folder of its own under $SIGNOFF_DIR.

| Run | Deck | Circuit | What it gives |
|---|---|---|---|
| ac | model_ac.sp | transistors | operating point, transimpedance, input admittance and output noise |
| wake | model_wake.sp | transistors | settle time after LDO_EN, active current, and the clear under a long 300 uA return |
| calibration | model_pulse.sp | transistors | returns of 4, 8, 20 and 300 uA for the shaper output, the stop delay and the hold of OVL |
| core_threshold0 to 2 | model_pulse.sp | transistors | the threshold search, the STOP width floor, and returns at the edge of switching |
| linear | model_alone.sp | model | the model's response to the calibration returns, for the expansion |
| unkicked | model_alone.sp | model | the model's response to the last core threshold ladder without the kick |
| transistors, model | model_pulse.sp | transistors, model | the 5 uA comparison return |
| model_noise | model_noise.sp | model | the model's own transimpedance and noise |
| threshold0 to 2 | model_alone.sp | model | the model's threshold search |

The wake run raises LDO_EN with STOP_EN low and judges rgc_out, g1_out, g2_out and VLDO against their values 1600 ns after LDO_EN, where the sequencer raises READY at its default count, within 10 mV. It then raises STOP_EN, starts an 80 ns return of 300 uA and lowers STOP_EN 10 ns into it. The time from the fall of STOP_EN to the fall of MASK is t_clear, and it is taken only if the shaper is still active then.

The threshold is the least return amplitude that gives a STOP edge, found by count. Each ladder is one run with its returns in ascending order. The first ladder spans 0.25 uA to 10 uA, and each further ladder lies strictly inside the bracket of the one before. Every return above the least that gave STOP must give STOP too, and the least of the first ladder must give none and the greatest must give one. Otherwise the search fails. The threshold is the geometric mean of the last bracket. The extracted core takes ladders of 4, 5 and 5 returns, 100 ns apart at a step of 0.1 ns, which finds its threshold within 1.7 %. 100 ns after a return near the threshold, g2_out is still about 2 mV below its rest, which raises the threshold found by about 0.5 %. The model takes ladders of 9, 9 and 9 returns, 300 ns apart at a step of 0.05 ns, which finds its threshold within 0.3 %. Its steps are finer than the effect of that tail, and 100 ns apart its STOP would not be monotonic in amplitude under the planted fault.

The fits are taken on windows from 0.5 ns before each return to 9.5 ns after its start, on a 10 ps grid.

- The shaper output is fitted to sh_out over VLDO, with the model's equation driven by the transistors' g2_out, on the calibration returns and on every return of the last core ladder, which switch the shaper fully and only just.
- The stop delay is fitted to the transistors' STOP edges, with the model's equations driven by the fitted shaper output, on the calibration returns and on every return of the core ladders that gave a whole STOP pulse. Driving it from the model's own output takes up the misfit of that output at large returns. The returns just past the threshold alone tell the slewed node from the gates, and the fit starts from three shares of the delay between them and keeps the best. STOP is held to t_floor in the fit as in the model.
- The kick is fitted on the last core ladder, from g2_out of the transistors less the model's shaper input without a kick, against the fall of sh_out. The time constants come from a fixed logarithmic grid, the gain by least squares at each point of it, and a gain that comes out negative is taken as none.
- The STOP width floor is the width of the STOP pulse of the least return that gave STOP in the core search.
- The hold of the overload flag is the time from the fall of STOP to the fall of OVL on the 300 uA calibration return. OVL must be low before the first return and through the 4, 8 and 20 uA returns, and must rise once on the 300 uA return and fall after its STOP.

The stop delay fit takes the STOP edges of the ladder returns that gave STOP, so the model's threshold is anchored by the timing of the returns just above the core's, and no fit takes the returns that gave none. The 5 uA comparison return runs on its own in the transistors run and in the model run, and no parameter is taken from it. The STOP delay is measured from the half height of the source current to STOP at VDD/2, as in the pulse testbench.

The testbench prints delay_error_ns, the magnitude of the difference in STOP delay, threshold_ua and core_threshold_ua, the thresholds of the model and of the extracted core, threshold_error_pct, the model's threshold less the core's over the core's in percent with its sign, and every parameter as a figure with its unit. It exits non-zero when a run fails, writes no table, or leaves a figure unmeasured, when a threshold search cannot bracket the threshold, when the transimpedance fit misses by more than 0.2 rms in log magnitude and phase, when the shaper output fit misses by more than 0.1 of its swing rms, when the stop delay fit misses STOP by more than 0.2 ns rms, and when OVL does not behave as above on the calibration run.

| Row | Figure | Limit |
|---|---|---|
| model_delay | model.delay_error_ns | 0.3 ns or less |
| model_threshold | model.threshold_ua | 1.5 to 5 uA |
| model_threshold_error | model.threshold_error_pct | -10 to 10 % |

## Results

The figures below come from the model testbench at the five corners, `signoff sim signoff/amprel.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, with the extracted amprel_afe and the schematics of amprel_bias and amprel_ldo. CPU is the user time of the ngspice runs of one corner, with two runs side by side and other work on the machine beside them.

| Corner | STOP delay, transistors | STOP delay, model | delay_error_ns | Threshold, transistors | Threshold, model | threshold_error_pct | CPU |
|---|---|---|---|---|---|---|---|
| tt | 2.532 ns | 2.559 ns | 0.028 | 2.507 uA | 2.525 uA | 0.69 | 86 s |
| ss_cold | 3.081 ns | 3.108 ns | 0.028 | 2.778 uA | 2.820 uA | 1.52 | 82 s |
| ss_hot | 3.017 ns | 3.027 ns | 0.010 | 2.685 uA | 2.718 uA | 1.25 | 74 s |
| ff_cold | 2.156 ns | 2.189 ns | 0.032 | 2.507 uA | 2.525 uA | 0.69 | 81 s |
| ff_hot | 2.411 ns | 2.373 ns | 0.038 | 2.875 uA | 2.820 uA | -1.89 | 76 s |

After the overload flag was added, `signoff sim signoff/amprel.toml model --corner tt --samples 0` gave a t_ovl_hold of 4.94 ns at tt, against 4.965 ns for the 300 uA return of the walk sweep, and the same delay_error_ns and threshold_error_pct as the table. The other corners were not run with the flag, so the model testbench has measured t_ovl_hold at tt only so far.

The model alone with its defaults (bench/model_alone.sp, 0.01 ns step) gave no OVL for a 50 uA return. For a 300 uA return OVL rose 0.11 ns after the return's half height, 1.49 ns ahead of STOP, and fell 4.96 ns after the fall of STOP.

In the five-corner run the model's input noise, 1 MHz to 1 GHz over midband, came within 2.2 nA rms of the transistors' at every corner (91.0 nA at ff_cold to 126.5 nA at ss_hot on the transistors), and the core threshold search took 39 to 45 s of the CPU of each corner.

## Delay against amplitude

`make model-sweep` runs the testbench at the five corners and writes doc/data/model_parameters.csv and doc/data/model_sweep.csv, the model's STOP delay and STOP edge count for 23 return amplitudes from 1.5 uA to 1 mA at each corner and the transistors' at tt for seven of them. The record in doc/data was written by the model before its shaper output, kick and width floor, and for amprel_stop before its one-shot, so its figures near the threshold no longer hold for either.

## Differences from the transistors

The model's shaper output is one slewed node, so it cannot follow sh_out on small and large returns alike. Its misfit is 0.020 to 0.043 of the swing rms over the corners, most of it on the edges of the large returns, and the stop delay fit takes it up, within 0.056 to 0.073 ns rms of the transistors' STOP edges. The STOP width floor is measured at the least return that gave STOP in the core search, which lies within 3.5 % of the threshold, so t_floor is the width of a STOP that only just fired. The supply current is a constant while LDO_EN is high. The model has no transient noise, and its inner nodes take VSS as 0 V.

The overload flag is set by the current into IN, not by the input clamp, so its onset i_ovl is one figure for every corner. The walk sweep of the extracted core set OVL from 100 uA at tt, ss_hot and ff_cold, from 150 uA at ss_cold and from 70 uA at ff_hot, and the model testbench does not measure the onset at any corner, so a card from it keeps the tt default. The transistors' hold after STOP grows with the return, from 4.92 ns at 100 uA to 5.72 ns at 5 mA at tt in the walk sweep, while the model holds for t_ovl_hold at every amplitude, as measured on the 300 uA return. The model clears OVL while LDO_EN is low, where the transistors' flag goes high in power-down and clears once the chain has settled in the next window, before READY.

## Planted fault

tests/cases/bias_offset_mirror_quarter.patch draws XPoo, the output device of the offset mirror in amprel_bias, at a quarter of its width. The row model_threshold (1.5 uA to 5 uA on model.threshold_ua) catches it. In a copy of the project with the patch applied, the model testbench at the five corners gave model thresholds of 0.59 to 0.75 uA against 0.68 to 0.87 uA on the extracted core, so model_threshold and model_threshold_error (-11.6 to -15.4 %) were both missed at every corner, while the delay error stayed within 0.11 ns. g2_out rested at 0.57 to 0.63 V, against 0.36 V at tt without the patch, the expansion reached its bound of 5 per volt and the kick was fitted as none, or 0.006 at ff_hot.
