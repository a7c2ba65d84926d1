# Amprel receive-pixel front end

Amprel is a hard macro on SKY130 that takes the anode current of one linear-mode InGaAs avalanche photodiode through an indium bump and gives one STOP edge for each return to the time-to-digital converter behind it. It is meant to be tiled under an APD array, one macro a pixel. A 5 uA return of 2.5 ns gives exactly one STOP edge, 1.5 uA gives none and 300 uA still gives one. Between ranging windows the macro powers down to well under 2 uA from VDD, while IBIAS keeps flowing. A sequencer clocked at 125 MHz wakes it for each window in a programmable number of cycles.

The input stage is a regulated cascode whose booster loop holds the input node. Two self-biased inverter gain stages follow through MIM coupling capacitors, then a shaper inverter drawn from the same unit devices as the second gain stage, so that an offset current into that stage sets the threshold and the trip points track over process. An LDO supplies the chain at 1.4 V. amprel_stop restores the shaper output to 1.8 V, holds every STOP for a minimum time, latches the overload flag OVL from a copy of the input clamp's trigger current, and holds the STOP mask latch, which changes only while STOP is low.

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
| CLK | input | 1.8 V CMOS | 125 MHz, free-running, also between windows |
| RST_N | input | 1.8 V CMOS | asynchronous reset, active low, presets the wake count to 200 and clears the mask |
| EN_RANGE | input | 1.8 V CMOS | high for a ranging window, asynchronous to CLK |
| WAKE_LOAD | input | 1.8 V CMOS | asynchronous write strobe of the wake count |
| WAKE_CYCLES[7:0] | input | 1.8 V CMOS | wake count N, 0 taken as 256 |
| STOP | output | 1.8 V CMOS | one rising edge for each detected return, high for 1.35 ns or more |
| READY | output | 1.8 V CMOS | high while the STOP mask is open |
| OVL | output | 1.8 V CMOS | overload flag, high from a return that turns the input clamp on until after the fall of its STOP |

## Absolute maximum ratings

| Parameter | Rating | Basis |
|---|---|---|
| Voltage on IN | 1.95 V | gate oxide of the booster, a 1.8 V low-threshold nfet whose gate is IN |
| Return current into IN | 10 mA, 2.5 ns at half height, with the chain enabled (LDO_EN high) | one STOP edge and IN at 1.86 V or less at every corner (recovery testbench, extracted core, CI run) |
| VDD | 1.71 to 1.89 V | range of the specification, every figure of this datasheet |
| Temperature | -20 to 85 C | range of the specification |

With the chain powered down (LDO_EN low), a 10 mA return drives IN above 1.95 V, so this rating fails in power-down. Larger or longer returns were not simulated, and the current density in the clamp's wiring was not checked.

## Operation

### Ranging window

EN_RANGE rising opens the sequencer's clock gate. LDO_EN rises on the second CLK edge after it and powers up the LDO, the bias and the chain. The sequencer counts N edges and raises STOP_EN on edge N + 2. The mask latch takes STOP_EN once the shaper is idle, STOP is then live, and READY rises with the mask. With the default count of 200, READY comes about 202 cycles after EN_RANGE.

The count must cover the chain's start-up. After LDO_EN the shaper input crosses its trip point more than once before the chain settles (twice within 200 ns at tt), and a mask opened between the crossings would pass the second one as a false STOP. The start-up lasted at most 720 ns over the five corners (wake testbench, ff_hot, CI run at d3f1a80), and 788 ns in earlier runs of the same chain, so at 125 MHz the count must be 100 or more.

### Detection

A return is integrated by the input node and amplified to the shaper input. The shaper trips when the return exceeds the threshold, which lies between the 1.5 uA that must be rejected and the 5 uA that must be taken at every corner and mismatch sample. STOP rises 1.0 to 3.9 ns after the half height of the return, earlier for larger returns (`make walk-sweep`).

A return that only grazes the trip point gives a short excursion of the shaper, so amprel_stop holds STOP for a minimum time from its rise. A latch set by the delayed copy of the shaper output stays set until that copy has ended and an RC timer of one poly segment and a MOS capacitor has run out. Driven by pulses of the shaper input from 0.05 to 3.2 ns, amprel_stop gave STOP pulses of 1.36 to 1.48 ns for every pulse up to 0.6 ns and wider ones above, rising with the input's width at every corner (`make stop-floor`, doc/data/stop_floor.csv, amprel_stop and the shaper units alone on the schematic with 7 fF of wiring on the shaper output). A wider STOP is left as the shaper makes it, so the width still rises with amplitude above the floor. The mask latch sees the held copy in place of the shaper, so it still changes only while STOP is low. Returns of 2.5 to 4 uA gave STOP pulses of 1.7 ns or more at every corner, alone and 40 ns after a 300 uA return (recovery testbench), and every return from 3 uA to 5 mA gave exactly one edge at every corner (`make walk-sweep`), as did 10 mA (recovery testbench).

Returns near the threshold were also run with 10 fixed-seed mismatch samples at each corner on the extracted core (walk testbench, `make near-threshold` at commit 9f5f6df, doc/data/near_threshold.csv). The table gives the samples that gave one STOP edge. No sample gave two, and every STOP was 2.25 ns wide or more, above the floor of the minimum-width latch.

| Corner | 2.5 uA | 3 uA | 3.5 uA | 4 uA | Shortest STOP (ns) |
|---|---|---|---|---|---|
| tt | 5 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | 2.38 |
| ss_cold | 0 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | 2.66 |
| ss_hot | 0 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | 2.45 |
| ff_cold | 3 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | 2.32 |
| ff_hot | 0 of 10 | 9 of 10 | 10 of 10 | 10 of 10 | 2.25 |

### Large returns

A return above about 50 uA turns the common-gate device of the input stage off, so IN rises and the booster drives GB low. The input clamp then sinks the return from IN. It is a low-threshold pfet from IN gated by GB, helped by a pfet from VLDO that conducts once GB has fallen about 0.3 V, and its current is mirrored fifteen times into an nfet on IN. With the chain enabled, the clamp holds IN at 1.4 V or less for 5 mA and 1.9 V or less for 10 mA. In power-down VLDO is 0 V and the helper pfet conducts nothing, so a 10 mA return drives IN above 1.95 V. The clamp lets go only when IN is back near its rest. The RGC output and the gain stages are driven to their rails while the return lasts, and the coupling capacitors take charge that they give back over about 50 ns. A 5 uA return 30 ns after a 300 uA or 1 mA return still gives one whole STOP, at most 0.15 ns later than alone, and a 5 uA return 20 ns after one is taken up to 0.58 ns late (recovery testbench, extracted core, section Recovery after large returns). Returns of 50 to 150 uA recover worst, because they stop the common-gate device but do not turn the clamp on, so IN is discharged by the input sink alone. A 5 uA return 30 ns after 70 uA still gives one whole STOP but comes up to 0.87 ns late.

A copy of the clamp's trigger current runs along the core to amprel_stop, where it sets the overload flag OVL. OVL is held while STOP is high and falls once STOP has ended and the minimum-width timer has recharged, 3.6 to 8.5 ns after the fall of STOP (`make walk-sweep`, extracted core), later for larger returns because the trigger current decays slowly after them. A TDC that captures OVL at the fall of STOP therefore reads it with hold time to spare, and OVL is low again well before the STOP of a return 20 ns later ends. The flag marks the returns whose STOP width no longer rises with amplitude (section Walk correction). It is set from 100 uA at tt, ss_hot and ff_cold, from 150 uA at ss_cold and from 70 uA at ff_hot (`make walk-sweep`). OVL is valid while READY is high. In power-down the flag's reference sink is cut, because the mirror's leakage through it would draw about 1 uA at ff_hot, so OVL goes high. It clears once the chain has settled in the next window, before READY.

### End of a window

The clock gate closes with EN_RANGE, so the end of a window runs without CLK:

1. EN_RANGE low, or RST_N low, clears STOP_EN and the count at once.
2. The mask closes when the shaper is idle, so a STOP that has begun runs to its natural end. If the shaper stays active, the latch is cleared by force 23 to 26 ns after STOP_EN fell (model testbench, the shaper held active by a long 300 uA return).
3. READY falls a delay line of about 2 ns after the mask has closed, so STOP is low by then.
4. LDO_EN falls after READY, and the chain powers down.

EN_RANGE low for any length of time ends the window in this order, even when EN_RANGE rises again before READY has fallen. The sequencer's EN_RANGE synchroniser is cleared by EN_RANGE low and sets LDO_EN again only on the second CLK edge after the next rise, so LDO_EN falls after READY and the chain powers down and starts again. A return in progress at the gap can hold READY high past that edge, and LDO_EN then stays high. The next window counts its whole wake count from its own rise of EN_RANGE, which covers the restart of the chain as it covers any start-up.

The sequencer testbench checks this order on short gaps (Sequencer, section Testbenches). It runs the RTL with gates of zero delay around the chain model at tt, and it drops EN_RANGE about 60 ns after READY in three windows, for 0.62, 1.14 and 6.84 ns, with a 5 uA return about 4 ns after each gap. In a run of `python3 bench/sequencer.py` at commit 9edd823, READY fell 0.8 ns after EN_RANGE, in the shortest gap 0.2 ns after EN_RANGE had risen again, and LDO_EN fell to 0 V together with READY in all three windows. LDO_EN rose again on the second CLK edge after the new rise of EN_RANGE, 7.7 to 10.2 ns after it, and READY only on edge N + 2 of the new window, so the return after the gap gave no STOP. The chain model has no LDO, and the fall of VLDO during such a gap was not simulated in any of the project's testbenches.

### Wake count write

WAKE_CYCLES is written by a strobe on WAKE_LOAD while EN_RANGE is low. The strobe is synchronised to CLK, so a strobe that ends too early writes either the whole value or nothing.

| Rule | Value |
|---|---|
| WAKE_LOAD high | 4 CLK cycles or more |
| WAKE_LOAD low between strobes | 2 CLK cycles or more |
| WAKE_CYCLES | stable while WAKE_LOAD is high |
| WAKE_LOAD and EN_RANGE | never high together |
| Wake count N | 100 or more at 125 MHz |

## Electrical characteristics

Every figure below comes from the sign-off testbenches at the five corners of the specification.

amprel_afe, the path from the bump node to STOP, is the netlist extracted from its drawn layout. The bias, the LDO and the routed sequencer are their SPICE netlists, and the loop phase margins are taken on the schematics of the blocks with the extracted wiring of the core as estimates. The input returns are trapezoids with 0.5 ns edges and 2.5 ns at half height, through a 0.4 pF detector and the bump.

The tables of electrical characteristics, recovery, timing, supply currents and model agreement were written by doc/plots/characteristics.py from the signoff run of the CI run on a clean clone at commit d3f1a80. Typical is tt, and each extreme names its corner.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Transimpedance at 150 MHz | 101.1 (ff_hot) | 103.4 | 103.4 (tt) | dBohm |
| Transimpedance at 30 MHz | 99.3 (ss_cold) | 101.4 | 102.6 (ff_cold) | dBohm |
| Low cut-off, -3 dB | 2.83 (ff_hot) | 3.36 | 3.55 (ss_cold) | MHz |
| Bandwidth, -3 dB | 243 (ff_hot) | 323 | 323 (tt) | MHz |
| Input impedance at 150 MHz | 332 (ff_cold) | 431 | 601 (ss_hot) | ohm |
| Input noise, 1 MHz to 1 GHz | 91.0 (ff_cold) | 110.4 | 126.5 (ss_hot) | nA rms |
| STOP edges, 1.5 uA return | 0 | 0 | 0 |  |
| STOP edges, 5 uA return | 1 | 1 | 1 |  |
| STOP edges, 300 uA return | 1 | 1 | 1 |  |
| False STOP edges, 20 mV of 125 MHz on VDD | 0 | 0 | 0 |  |
| Regulated supply VLDO | 1.376 (ff_hot) | 1.404 | 1.431 (ss_cold) | V |
| LDO phase margin | 71.2 (ss_cold) | 78.7 | 82.5 (ff_hot) | deg |
| Booster phase margin | 98.9 (ff_cold) | 104.0 | 120.9 (ss_cold) | deg |
| Gain stage phase margin | 90.3 (tt) | 90.3 | 98.1 (ff_hot) | deg |

The pulse testbench also ran 20 mismatch samples at each corner. All 100 gave no STOP edge for 1.5 uA and exactly one for 5 uA and 300 uA.

The threshold referred to the input lies between 2.4 uA, which gave no STOP, and 2.5 uA, which gave one 4.06 ns after its half height, on the extracted core at tt (transistor points of `make model-sweep`, doc/data/model_sweep.csv). The model testbench's search of the extracted core puts it at 2.51 uA at tt and at 2.51 to 2.88 uA over the corners. The pulse testbench estimates it from the shaper's rest level, trip point and 5 uA peak at 2.34 uA at tt and at 2.12 to 3.07 uA over every corner and mismatch sample. The model's own threshold lies within 2.4 % of the core's at every corner (section Model).

## Recovery after large returns

The recovery testbench sends a 5 uA return alone as the reference, then a 5 uA return 30 ns after a 300 uA, a 1 mA and a 70 uA return, a 5 mA return, the same pairs 20 ns apart, and a 10 mA return. It then sends returns of 2.5, 3, 3.5 and 4 uA alone, 100 ns apart, and a 3.5 uA and a 2.5 uA return 40 ns after a 300 uA return. The added delay is the STOP delay of the second return less that of the same return alone. The shaper input is compared with its rest level 30 ns after the start of the 1 mA return, just before the 5 uA return reaches it. The table comes from the extracted core at the five corners, with no mismatch and with LDO_EN and STOP_EN high throughout.

<!-- recovery table -->
| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| STOP edges, 5 uA return 30 ns after 300 uA | 1 | 1 | 1 |  |
| STOP edges, 5 uA return 30 ns after 1 mA | 1 | 1 | 1 |  |
| Added delay, 5 uA return 30 ns after 300 uA | 0.06 (ss_hot) | 0.09 | 0.15 (ff_hot) | ns |
| Added delay, 5 uA return 30 ns after 1 mA | -0.12 (ss_cold) | -0.05 | 0.11 (ff_hot) | ns |
| STOP edges, 5 uA return 30 ns after 70 uA | 1 | 1 | 1 |  |
| Added delay, 5 uA return 30 ns after 70 uA | 0.42 (ss_cold) | 0.49 | 0.87 (ff_hot) | ns |
| Added delay, 5 uA return 20 ns after 300 uA | 0.08 (ff_hot) | 0.20 | 0.58 (ss_cold) | ns |
| Added delay, 5 uA return 20 ns after 1 mA | -0.00 (ff_cold) | 0.08 | 0.43 (ss_cold) | ns |
| STOP pulse width, shortest, 30 ns pairs and 5 mA | 2.31 (ff_hot) | 2.46 | 2.73 (ss_cold) | ns |
| Shaper input from rest, 30 ns after 1 mA | 1.7 (ss_cold) | 5.8 | 29.3 (ff_hot) | mV |
| STOP edges, 5 mA return | 1 | 1 | 1 |  |
| Highest IN, 5 mA return | 1.12 (ff_cold) | 1.29 | 1.39 (ss_hot) | V |
| STOP edges, 10 mA return | 1 | 1 | 1 |  |
| Highest IN, 10 mA return | 1.43 (ff_cold) | 1.69 | 1.86 (ss_hot) | V |
| STOP pulse width, shortest, 2.5 to 4 uA alone | 2.29 (ff_hot) | 2.43 | 2.72 (ss_cold) | ns |
| STOP pulse width, shortest, 2.5 and 3.5 uA 40 ns after 300 uA | 2.30 (ff_hot) | 2.47 | 2.74 (ss_cold) | ns |
| STOP edges, 3.5 uA return 40 ns after 300 uA | 1 | 1 | 1 |  |
| Added delay, 3.5 uA return 40 ns after 300 uA | -0.05 (ss_cold) | 0.18 | 0.28 (ff_hot) | ns |
<!-- end of recovery table -->

The 20 ns pairs and the 10 mA return are stretch targets of the project. The shaper input is within the project's 20 mV of its rest 30 ns after a 1 mA return at every corner but ff_hot (signoff/pending, doc/notes/recovery-after-overload.md), and the offset left there moves the 5 uA return's STOP by at most 0.11 ns. The 70 uA pair misses the project's 0.3 ns at every corner (signoff/pending). Every return of 2.5 to 4 uA that gave a STOP, alone or 40 ns after 300 uA, gave one of 2.3 ns or more.

## Frequency response and noise

![Transimpedance and input noise density at the five corners](datasheet_ac.png)

The curves come from the ac testbench on the extracted core at the five corners (`signoff sim signoff/amprel.toml ac`, drawn by doc/plots/ac_curves.py). The transimpedance is taken from the current into IN to the shaper input, and the noise density is the output noise over the transimpedance at each frequency. The input noise in the table is the output noise from 1 MHz to 1 GHz over the midband transimpedance.

## Noise and detection probability

ngspice's devices make no noise in transient, so every figure of this section is an estimate from .noise, on the extracted core with the bias and the LDO from their schematics. The shaper input rests below the shaper's trip point by the offset current times the feedback resistor of gain 2, so without a return only a noise excursion across that distance can give a STOP. Rice's formula gives the rate of upward crossings of a level a by stationary Gaussian noise as nu0 exp(-a^2 / (2 sigma^2)). Here sigma is the rms noise at the shaper input and nu0 the square root of the integral of f^2 S(f) over the integral of S(f), where S(f) is the output noise density of the ac testbench and both integrals run from 1 MHz to 1 GHz. The distance a is the trip point less the rest level in the pulse testbench at the same corner.

<!-- noise estimates: written by make noise-estimates from doc/data/noise_estimates.csv -->
| Corner | Shaper input noise (mV rms) | nu0 (MHz) | Rest to trip point (mV) | Distance over rms | False STOP rate (per s) |
|---|---|---|---|---|---|
| tt | 12.99 | 285 | 336 | 25.9 | 2.1e-137 |
| ss_cold | 10.23 | 254 | 272 | 26.5 | 4.0e-145 |
| ss_hot | 12.29 | 264 | 288 | 23.5 | 9.1e-112 |
| ff_cold | 12.23 | 302 | 385 | 31.4 | 5.0e-207 |
| ff_hot | 11.07 | 292 | 409 | 37.0 | 7.3e-289 |

| Corner | Threshold, mean of 20 samples (uA) | Mismatch spread (uA) | Input noise at the peak (uA rms) | Amplitude, 0.1 % STOP (uA) | Amplitude, 50 % STOP (uA) | Amplitude, 99.9 % STOP (uA) | STOP for 1.5 uA | No STOP for 5 uA |
|---|---|---|---|---|---|---|---|---|
| tt | 2.34 | 0.040 | 0.090 | 2.03 | 2.34 | 2.64 | 1.3e-17 | 4.0e-160 |
| ss_cold | 2.18 | 0.044 | 0.082 | 1.89 | 2.18 | 2.47 | 1.4e-13 | 7.7e-201 |
| ss_hot | 2.30 | 0.037 | 0.098 | 1.97 | 2.30 | 2.62 | 1.3e-14 | 1.5e-146 |
| ff_cold | 2.53 | 0.050 | 0.080 | 2.24 | 2.53 | 2.82 | 8.6e-28 | 2.7e-149 |
| ff_hot | 2.98 | 0.050 | 0.081 | 2.69 | 2.98 | 3.28 | 1.3e-55 | 5.8e-101 |
<!-- end of noise estimates -->

The distance is at least 23 times the rms noise at every corner, so noise alone gives no false STOP. The rate is an upper bound, because the pulse testbench reads the trip point at gain 2's input bias, about 15 mV below the shaper's own.

The probability of a STOP against return amplitude combines the spread of the threshold over mismatch with the noise. The threshold is the pulse testbench's estimate, the distance over the rise of the shaper input for a 5 uA return, scaled to 5 uA. Its spread is the standard deviation over the 20 fixed-seed mismatch samples at each corner. The noise is referred to the input through the same rise, 124 to 152 kohm, so it is the noise at the peak of a return and not the midband figure of the electrical characteristics. With both taken as Gaussian and independent, a return of amplitude I gives a STOP with the probability Phi((I - threshold) / sqrt(sigma_mismatch^2 + sigma_noise^2)) in a pixel drawn at random, where Phi is the standard normal distribution. The second table gives the amplitudes for a STOP in 0.1 %, 50 % and 99.9 % of returns, the probability of a STOP for 1.5 uA and that of none for 5 uA. Noise sets most of the spread at every corner.

The trains below carry the noise in transient. They run the pulse testbench's circuit with a current added at the detector node beside the returns, Gaussian noise from a fixed seed whose density is the output density of .noise at the same corner over the transimpedance, from 1 MHz to 1 GHz, written as a piecewise-linear source of 0.25 ns steps. A run without returns checks its level against .noise. Each train holds 30 returns of one amplitude, 120 ns apart. A STOP edge within 20 ns of the start of a return is counted as that return's, and any other as a false STOP.

<!-- noise trains: written by make noise-trains from doc/data/noise_trains.csv -->
| Corner | Return (uA) | Returns | No STOP | One STOP | Two or more | Shortest STOP (ns) | False STOPs between returns |
|---|---|---|---|---|---|---|---|
| tt | 2.3 | 30 | 30 | 0 | 0 |  | 0 |
| tt | 2.5 | 30 | 8 | 22 | 0 | 2.40 | 0 |
| tt | 2.7 | 30 | 0 | 30 | 0 | 2.40 | 0 |
| tt | 3 | 30 | 0 | 30 | 0 | 2.42 | 0 |
| ff_hot | 2.5 | 30 | 30 | 0 | 0 |  | 0 |
| ff_hot | 2.7 | 30 | 29 | 1 | 0 | 2.30 | 0 |
| ff_hot | 2.9 | 30 | 15 | 15 | 0 | 2.29 | 0 |
| ff_hot | 3.1 | 30 | 0 | 30 | 0 | 2.29 | 0 |

| Corner | Shaper input, transient without returns (mV rms) | .noise, 1 MHz to 1 GHz (mV rms) | Ratio | False STOPs |
|---|---|---|---|---|
| tt | 13.25 | 12.99 | 1.019 | 0 |
| ff_hot | 11.08 | 11.07 | 1.001 | 0 |

No run gave a STOP between returns.
<!-- end of noise trains -->

The runs without returns matched .noise within 2 %. The trains have no mismatch. At tt they put the middle of the transition near 2.45 uA, about 0.1 uA above the estimate, and at ff_hot near 2.9 uA, about 0.1 uA below it. At both corners the returns go from at most 1 STOP in 30 to 30 in 30 within 0.4 uA on the grid of 0.2 uA, as the noise alone predicts (about 0.3 uA from 3 % to 97 %). Every STOP was 2.29 ns or longer, no return gave two STOP edges, and 37 us of noise at the two corners gave no false STOP.

The tables come from `make noise-estimates` (doc/data/noise_estimates.csv) and `make noise-trains` (doc/data/noise_trains.csv), run at commit 9f5f6df, whose amprel_stop holds every STOP for at least 1.3 ns and sets the overload flag.

## Timing

![Wake-up and end of a window at tt](datasheet_wake.png)

The wake testbench writes 37 and then 200, opens a window, sends a 5 uA return 50 ns after READY and a 300 uA return 1.2 ns before the fall of EN_RANGE. The figure is its tt run from the CI run, drawn by doc/plots/wake_sequence.py, with the supply current averaged over one CLK period.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| STOP delay, 5 uA return | 2.18 (ff_cold) | 2.55 | 3.10 (ss_cold) | ns |
| STOP delay, 300 uA return | 1.16 (ff_cold) | 1.46 | 1.81 (ss_cold) | ns |
| Walk, 5 uA against 300 uA | 1.02 (ff_cold) | 1.09 | 1.29 (ss_cold) | ns |
| STOP pulse width, shortest | 2.80 (ff_hot) | 2.92 | 3.00 (ss_hot) | ns |
| Start-up, LDO_EN to settled chain | 678 (ss_cold) | 688 | 720 (ff_hot) | ns |
| READY after EN_RANGE, count of 200 | 201.7 (ff_cold) | 201.8 | 202.0 (ss_cold) | cycles |
| EN_RANGE fall to STOP low | 4.2 (ff_hot) | 5.2 | 6.4 (ss_cold) | ns |
| EN_RANGE fall to READY low | 6.1 (ff_hot) | 7.6 | 9.6 (ss_cold) | ns |
| STOP low to READY low | 1.8 (ff_cold) | 2.4 | 3.2 (ss_cold) | ns |

The wake testbench runs with a largest time step of 0.5 ns, so its end-of-window times are resolved to about 0.5 ns. An earlier run at ff_hot put MASK, the READY delay line, STOP and READY inside one solver step of 0.45 ns (doc/notes/wake-time-step-at-window-end.md), and READY then fell only 0.43 ns after STOP.

![STOP delay against return amplitude](datasheet_stop_delay.png)

The STOP delay against amplitude comes from the model with each corner's parameters, from 1.5 uA to 1 mA (`make model-sweep`, doc/data/model_sweep.csv, drawn by doc/plots/stop_delay.py). The points are the extracted core at tt from the same target. The model is within 0.02 ns of them at 5 uA, where its delay is fitted, and runs up to 0.13 ns late from 300 uA to 1 mA. On the sweep's grid it gives no STOP at 2.5 uA and one from 2.97 uA at every corner, where the extracted core gave one at 2.5 uA, and the model testbench puts its threshold within 2.4 % of the core's at every corner (section Model).

## Walk correction

The STOP width is the time that the shaper input spends above its trip point, so it grows with the return's amplitude while the delay shrinks. A TDC that time-stamps both edges of STOP can take the walk out of the rising edge with a table from width to delay. The delay that the table gives at the measured width is subtracted from the time stamp of the rising edge.

The width rises with amplitude up to 50 to 100 uA. Above that the input clamp ends every return at about the same time, whatever its amplitude, so the width falls back to 4 to 6 ns and then stays nearly flat up to 5 mA, while the delay still shrinks by about 0.2 ns. Those are exactly the returns that turn the clamp on, so OVL marks them, and the TDC keeps OVL with its time stamps and uses one table for each value of the flag. The flag is set from the amplitude where the width falls back at each corner (the OVL column below), so the width rises with amplitude among the returns of each flag value up to 100 to 200 uA. Among the flagged returns the width carries no amplitude, and their delays spread over 0.22 to 0.28 ns. That spread is most of the walk left after correction, 0.23 to 0.35 ns from 5 uA to 5 mA with each corner's own table, against 1.1 to 1.4 ns without correction. The project's target of 0.2 ns is not met (signoff/pending, doc/notes/walk-table-overload-flag.md).

![STOP delay and width against return amplitude at the five corners](datasheet_walk.png)

The tables and the plot come from the walk testbench on the extracted core, one return at each of 21 amplitudes from 3 uA to 5 mA at each of the five corners, with no mismatch (`make walk-sweep`, doc/data/walk_sweep.csv, drawn by doc/plots/walk.py). The delay runs from the half height of the return to the rise of STOP through half of VDD, and the width is taken at half of VDD. The same target writes the tables below from that record.

The walk is the spread of the delay, largest less smallest, over the returns from 5 uA to 5 mA. The residual is the same spread after correction, where the table's delay is interpolated linearly in width within the table of the return's flag value. A corner's own table gives back its own entries exactly, so each amplitude is corrected with the table of the other amplitudes of its flag value, and a table left with none keeps its one entry as a constant. That table is twice as coarse around the amplitude, so the residual with the own table is pessimistic for a table of the sweep's spacing. At tt the tt table is the own table. The spread leaves out any offset common to every amplitude, such as the one that the tt table leaves at another corner. An amplitude is listed under "Width does not rise" when its width is not above that of every lower amplitude of the same flag value, because a width there stands for more than one delay. A width marked OVL was taken with the flag high at the fall of STOP. The tables that the residuals use hold only the amplitudes whose width rises, and a width beyond either end of a table is read as that end, as a TDC would read it.

<!-- walk tables: written by make walk-sweep from doc/data/walk_sweep.csv -->
| Amplitude | tt width (ns) | tt delay (ns) | ss_cold width (ns) | ss_cold delay (ns) | ss_hot width (ns) | ss_hot delay (ns) | ff_cold width (ns) | ff_cold delay (ns) | ff_hot width (ns) | ff_hot delay (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 uA | 2.456 | 3.180 | 2.711 | 3.950 | 2.509 | 3.787 | 2.383 | 2.843 | 2.303 | 3.489 |
| 4 uA | 2.725 | 2.740 | 2.839 | 3.341 | 2.783 | 3.259 | 2.642 | 2.368 | 2.486 | 2.695 |
| 5 uA | 2.942 | 2.527 | 3.011 | 3.076 | 3.014 | 3.014 | 2.886 | 2.151 | 2.801 | 2.406 |
| 7 uA | 3.238 | 2.296 | 3.257 | 2.797 | 3.320 | 2.750 | 3.223 | 1.923 | 3.236 | 2.122 |
| 10 uA | 3.548 | 2.118 | 3.507 | 2.584 | 3.622 | 2.547 | 3.587 | 1.752 | 3.682 | 1.916 |
| 15 uA | 3.914 | 1.963 | 3.810 | 2.401 | 3.962 | 2.370 | 4.051 | 1.606 | 4.249 | 1.744 |
| 20 uA | 4.230 | 1.874 | 4.035 | 2.296 | 4.225 | 2.268 | 4.478 | 1.523 | 4.751 | 1.648 |
| 30 uA | 4.819 | 1.770 | 4.453 | 2.173 | 4.709 | 2.149 | 5.248 | 1.426 | 5.615 | 1.538 |
| 50 uA | 5.869 | 1.664 | 5.253 | 2.048 | 5.601 | 2.029 | 6.543 | 1.329 | 7.008 | 1.428 |
| 70 uA | 6.950 | 1.607 | 6.229 | 1.981 | 6.606 | 1.964 | 7.710 | 1.277 | 7.063 OVL | 1.369 |
| 100 uA | 4.909 OVL | 1.556 | 7.836 | 1.922 | 5.712 OVL | 1.905 | 4.199 OVL | 1.229 | 3.948 OVL | 1.317 |
| 150 uA | 5.476 OVL | 1.507 | 5.716 OVL | 1.868 | 5.203 OVL | 1.850 | 5.031 OVL | 1.185 | 4.336 OVL | 1.267 |
| 200 uA | 5.637 OVL | 1.478 | 6.381 OVL | 1.835 | 5.746 OVL | 1.817 | 6.094 OVL | 1.158 | 4.463 OVL | 1.238 |
| 300 uA | 4.890 OVL | 1.444 | 5.662 OVL | 1.803 | 5.007 OVL | 1.785 | 4.523 OVL | 1.127 | 4.095 OVL | 1.205 |
| 500 uA | 4.548 OVL | 1.416 | 5.341 OVL | 1.767 | 4.759 OVL | 1.745 | 4.005 OVL | 1.104 | 4.154 OVL | 1.178 |
| 700 uA | 4.548 OVL | 1.395 | 5.277 OVL | 1.746 | 4.755 OVL | 1.723 | 3.921 OVL | 1.088 | 4.215 OVL | 1.158 |
| 1 mA | 4.556 OVL | 1.384 | 5.252 OVL | 1.733 | 4.770 OVL | 1.708 | 3.926 OVL | 1.073 | 4.265 OVL | 1.143 |
| 1.5 mA | 4.573 OVL | 1.372 | 5.246 OVL | 1.716 | 4.794 OVL | 1.691 | 3.941 OVL | 1.065 | 4.312 OVL | 1.130 |
| 2 mA | 4.587 OVL | 1.362 | 5.243 OVL | 1.705 | 4.810 OVL | 1.680 | 3.951 OVL | 1.058 | 4.342 OVL | 1.120 |
| 3 mA | 4.605 OVL | 1.348 | 5.236 OVL | 1.689 | 4.830 OVL | 1.664 | 3.964 OVL | 1.046 | 4.379 OVL | 1.105 |
| 5 mA | 4.622 OVL | 1.332 | 5.215 OVL | 1.673 | 4.843 OVL | 1.646 | 3.975 OVL | 1.033 | 4.416 OVL | 1.089 |

| Corner | Walk, 5 uA to 5 mA (ns) | Residual, own table (ns) | Residual, tt table (ns) | No single STOP edge | Width does not rise | OVL from |
|---|---|---|---|---|---|---|
| tt | 1.195 | 0.273 | 0.273 | none | 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA | 100 uA |
| ss_cold | 1.403 | 0.228 | 0.459 | none | 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA | 150 uA |
| ss_hot | 1.368 | 0.347 | 0.453 | none | 150 uA, 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA | 100 uA |
| ff_cold | 1.118 | 0.240 | 0.224 | none | 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA | 100 uA |
| ff_hot | 1.317 | 0.280 | 0.358 | none | 100 uA, 150 uA, 200 uA, 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA | 70 uA |

The shortest STOP of the sweep was 2.303 ns wide, for 3 uA at ff_hot.

Among the returns of one flag value the width does not rise with amplitude at tt (300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA), ss_cold (300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA), ss_hot (150 uA, 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA), ff_cold (300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA), ff_hot (100 uA, 150 uA, 200 uA, 300 uA, 500 uA, 700 uA, 1 mA, 1.5 mA, 2 mA, 3 mA, 5 mA), so the table is ambiguous there. Those amplitudes are left out of the tables that the residuals use, and their widths are read as those of narrower returns.
<!-- end of walk tables -->

## Mask latch metastability

A return whose shaper edge arrives close to an edge of STOP_EN meets the mask latch in amprel_stop while it is being written. Each edge has a decision point in the arrival time. At the fall of STOP_EN a return earlier than that point gives a whole STOP and a later one gives none, and at the rise it is the other way round. The decision point at the rise comes 1.0 to 1.9 ns after STOP_EN.

Near the decision point the latch resolves slowly. The time MASK spends between 10 % and 90 % of VDD grows by the resolution constant in the table each time the distance to the decision point shrinks by a factor of e. A STOP that is taken close to the decision point starts late and ends at its usual time, so it is shorter.

| Corner | Edge | Shaper edge at decision, after STOP_EN | Longest MASK transit | Offsets with MASK transit over 1 ns | Resolution constant, before and after | Shortest STOP |
|---|---|---|---|---|---|---|
| tt | fall | 264 ps | 0.82 ns | none seen, 0.05 ps by extrapolation | 86 and 93 ps | 2.66 ns |
| tt | rise | 1289 ps | 1.21 ns | 2.2 to 4.0 ps | 100 and 81 ps | 2.61 ns |
| ss_cold | fall | 339 ps | 1.57 ns | 3.4 to 11 ps | 249 and 201 ps | 2.27 ns |
| ss_cold | rise | 1895 ps | 3.27 ns | 60 to 134 ps | 213 and 306 ps | 0.84 ns |
| ff_hot | fall | 232 ps | 1.14 ns | up to 1.4 ps | 186 and 45 ps | 2.60 ns |
| ff_hot | rise | 983 ps | 0.89 ns | none seen, 0.07 ps by extrapolation | 57 and 69 ps | 2.68 ns |

The figures come from one `make metastability` run at commit af3924a (doc/data/metastability.csv), with amprel_afe extracted from its layout, the bias and the LDO from their schematics, and no mismatch. Each run places one 5 uA return against one edge of STOP_EN. Thirteen bisection steps placed each decision point within 0.37 ps, and returns were then placed 1, 3, 10, 30, 100, 300 and 1000 ps on either side. In that run MASK always came to a rail within 5 ns, and no STOP was shorter than 1 ns. A finer search of eight further returns at the ss_cold rise (`signoff sim corners/metastability.toml metastability`) found STOP pulses of 0.84 ns and 0.98 ns for returns within about 0.02 ps of the decision point, and a MASK transit of 3.27 ns. A window start therefore passes a STOP shorter than 1 ns only for a return inside a band of about 0.02 ps at the slow corner, and the TDC behind the macro must tolerate such a pulse or ignore STOP for the first 5 ns after READY rises.

Not swept: 300 uA returns, mismatch, the corners other than tt, ss_cold and ff_hot, supply ripple, and a rise of STOP_EN after a short low time, when the clear node has not fully charged.

## Supply currents

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply current, window open | 0.297 (ss_cold) | 0.469 | 0.688 (ff_hot) | mA |
| Supply current, power-down, CLK running | 0.125 (ss_cold) | 0.174 | 0.410 (ff_hot) | uA |

The active current is averaged over four CLK cycles after READY and before the first return, and the power-down current over ten CLK cycles with CLK running, once VLDO has fallen below 10 mV after a window. The specification bounds the active current at tt (1.2 mA) and the power-down current at ff_hot (2 uA). The power-down current includes the sequencer's clock gate input, the only gate that CLK reaches in power-down.

## Layout

![amprel_afe layout](amprel_afe_layout.png)

amprel_afe measures 292.6 um by 44.0 um (12,875 um2) and is drawn by layout/amprel_afe.tcl from the kit's Magic device generators. signoff found no DRC error with KLayout's deck or Magic's full rules, an LVS match, and 881 fF of wiring capacitance. The overload flag's sense line runs on met4 over the VSS rail from the clamp's mirror in the input stage to amprel_stop, away from IN, the coupling capacitors and the summing nodes. The sequencer is placed and routed by the stock OpenROAD flow on sky130hd in a block of 60.3 um by 60.3 um with no routing violation, 2.46 ns of setup slack and 0.21 ns of hold slack at the slow and fast corners with a 5% derate (doc/flow.md). The bias and the LDO are not drawn yet.

## Model

model/amprel.va is a Verilog-A model of the receive chain for OpenVAF with the ports of amprel_rx, described in doc/model.md. It includes the kick of the switching shaper onto its input, the STOP width floor and the overload flag. Its parameters are taken at each corner from block runs of the extracted core, and its STOP delay for a 5 uA return and its threshold agree with the transistors as follows (model testbench, CI run):

| Corner | STOP delay, 5 uA, extracted core (ns) | STOP delay, 5 uA, model (ns) | Difference (ns) |
|---|---|---|---|
| tt | 2.532 | 2.558 | 0.026 |
| ss_cold | 3.080 | 3.108 | 0.028 |
| ss_hot | 3.017 | 3.026 | 0.009 |
| ff_cold | 2.156 | 2.188 | 0.032 |
| ff_hot | 2.410 | 2.372 | 0.038 |

| Corner | Threshold, extracted core (uA) | Threshold, model (uA) | Difference |
|---|---|---|---|
| tt | 2.507 | 2.525 | +0.7 % |
| ss_cold | 2.778 | 2.820 | +1.5 % |
| ss_hot | 2.685 | 2.718 | +1.2 % |
| ff_cold | 2.507 | 2.525 | +0.7 % |
| ff_hot | 2.875 | 2.807 | -2.3 % |

Both thresholds are found by a search of returns of 2.5 ns at half height, so they lie on the search's grid of about 1.7 % for the core and 0.3 % for the model.

## Not covered

- The bias and the LDO have no layout, so no figure includes their parasitics, and the loop phase margins are schematic figures.
- ngspice has no periodic noise analysis and its devices are silent in transient. The noise figures, the false STOP rate and the noise of the trains are estimates from .noise of the chain at rest, so they leave out noise that changes with the signal, the noise of the switching shaper and of amprel_stop, and noise from the supply.
- The sequencer logic runs in Icarus with gates of zero delay. Its timing on silicon is covered by the flow's static timing and by the whole-circuit wake testbench at the five corners.
- The crossed corners (doc/crossed_corners.md) were run on the testbenches ac, loops, pulse and mask, not on the wake testbench.
- Substrate coupling between tiled macros, the APD's own capacitance spread beyond 0.4 pF and temperatures outside -20 C to 85 C were not simulated.
