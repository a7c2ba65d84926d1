# Recovery after an overload

At the release, a 5 uA return 20 to 30 ns after a 300 uA return gave no STOP at most corners, and IN reached 8.4 V for 5 mA at tt. A return that drives the RGC output to VLDO for a few nanoseconds pushes about 0.2 V across gain 1's input resistor, and gain 1's output to VSS pushes about 0.3 V across gain 2's. Both coupling capacitors take that charge and give it back through the input resistors with about 50 ns, so the shaper input rests up to 170 mV low 30 ns later and the next return must climb further to the trip point. A diagnostic deck at tt and ff_hot with VLDO from an ideal source gave the same offset, so the supply dip is not the cause.

Even a 5 uA return alone leaves the shaper input 16 to 19 mV low 30 ns after it (extracted core of the release, recovery testbench), because that is the linear tail of the two high-pass sections. The recovery target of 20 mV at 30 ns after a 1 mA return therefore needs the overload to leave no more charge on the coupling capacitors than a 5 uA return does.

Every figure below is the shaper input against its rest level 30 ns after the start of a 1 mA return, from a copy of the recovery testbench that also printed the inner nodes. The first four ran on the schematic at tt, ss_cold and ff_hot, the fifth on the extracted core at the five corners (recovery testbench), and the sixth on the extracted core at tt and ff_hot (the copy of the recovery testbench described with it).

| Attempt | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|
| Release, extracted | -165 mV | -126 mV | -168 mV | |
| 1. Clamp current mirrored 1 to 10 into IN | -116 mV | -80 mV | -151 mV | IN 1.5 V at 5 mA, overload 2 ns shorter |
| 2. Attempt 1 and a branch that sinks the input sink's current from the RGC output while the clamp conducts | -25 mV | +5 mV | -95 mV | two STOP edges for the 1 mA return at ss_cold |
| 3. Attempt 2 with the clamp also turned on by GB falling | +109 mV | +95 mV | +42 mV | IN and the RGC output pulled below rest, two STOP edges at tt and ss_cold, a 0.89 ns STOP at 5 mA |
| 4. Attempt 1 with Cc1 doubled | -92 mV | -59 mV | -131 mV | 2 dB less offset for four times the area |
| 5. Attempt 1 turned on by GB falling, with a dead zone, mirror 1 to 15, extracted | 20.3 mV | 25.2 mV | 42.5 mV | kept, 10.8 mV at ss_hot and 34.4 mV at ff_cold |
| 6. Attempt 5 and a pfet that bounds the RGC output from above, its gate from a replica of the output's rest level, extracted | +0.8 mV | not run | -28.3 mV | the 3.5 uA return 40 ns after 300 uA lost at ff_hot, the 70 uA pair still late |

The branch of attempt 2 holds the RGC output near rest only while the clamp conducts. The clamp lets go while IN is still above its rest, the common-gate device is still off, and the output rises again for about 2 ns, which the shaper sees as a second return. Attempt 3 holds the branch on until IN is back, but the branch and the common-gate device then both pull the output, and the chain swings the other way.

The design keeps attempt 5. A low-threshold pfet turned on by GB (Xtp) feeds the clamp's mirror, so the clamp holds IN down until it is back near its rest and the common-gate device is off for about 1 ns less after a return. At ff_hot GB rests 0.3 V below VLDO, and Xtp alone leaked about 1.8 uA into the mirror, 18 uA into IN once mirrored, which raised the input noise from 192 to 207 nA on the schematic. A sink of a quarter of the bias current on clg (Xdz) takes that leakage, and the noise was back to 193 nA. A high-threshold pfet in its place leaked nothing but turned on too late, and the 300 uA pair came 0.26 ns late at ff_hot. A mirror ratio of 1 to 22 (w=45) gave -30 mV at ff_cold and ff_hot on the schematic but +39 mV at tt, because it pulls IN below rest at the end of the return.

With attempt 5 on the extracted core, every 5 uA return 30 ns after a 300 uA or 1 mA return gives one STOP of 2.0 ns or more, at most 0.27 ns later than alone (300 uA, ff_cold). Returns of 50 to 150 uA recover worst. They turn the common-gate device off but lower GB by only about 0.45 V, too little to turn the clamp on past its dead zone, so IN is discharged by the input sink alone and the chain stays driven for about 4 ns. A sweep of such returns on the extracted core put a 5 uA return 30 ns after 70 uA 0.41 to 0.73 ns late, and the recovery testbench now carries that case. The schematic gave 0.14 to 0.20 ns for the same case, so the clamp's trigger cannot be tuned on the schematic. A trigger four times as strong with a dead zone four times as deep gave no gain at 70 uA on the schematic and a larger offset after 1 mA (60 mV at tt, 145 mV at ff_cold). The 1 mA return itself leaves the RGC output about 0.19 V below rest for a few nanoseconds after the clamp lets go, which returns part of Cc1's charge, so the 1 mA pair recovers better than the 300 uA pair. The 20 mV target is met at ss_hot only.

Attempt 6 bounds the RGC output from above, so that a return that turns the common-gate device off leaves less charge on Cc1. A replica branch from VLDO sets a node about 0.1 V above the output's rest level: a high-poly resistor of eight 22.8 um segments (182 um), a pfet_01v8_lvt diode (w=4 l=1) and an nfet_01v8 sink on NBF (w=1 l=2, a sixteenth of the input sink). A pfet_01v8_lvt clamp (w=8 l=1) with its source on the RGC output, its gate on the diode and its drain on VSS takes the load resistor's current above that level. The devices were added to the netlist of the extracted core and not drawn, because the attempt failed before a layout was worth drawing. Its figures come from a copy of the recovery testbench that printed the inner nodes and also carried the 3.5 uA return 40 ns after a 300 uA return, run for 2400 ns. On the unchanged core that copy read 20.6 mV at tt and 46.1 mV at ff_hot for the offset after 1 mA, where the recovery testbench itself read 20.2 and 42.4 mV, so the rows below compare within the copy.

| Core (copy of the recovery testbench, extracted) | Corner | Offset 30 ns after 1 mA | 5 uA 30 ns after 70 uA, late | 3.5 uA 40 ns after 300 uA, late |
|---|---|---|---|---|
| Attempt 5, unchanged | tt | -20.6 mV | 0.47 ns | 0.26 ns |
| Attempt 5, unchanged | ff_hot | -46.1 mV | 0.61 ns | 0.42 ns |
| Attempt 6 | tt | +0.8 mV | 0.41 ns | 0.22 ns |
| Attempt 6 | ff_hot | -28.3 mV | 0.61 ns | no STOP |
| Ideal bound 80 mV above rest | tt | +57.0 mV | 0.20 ns | -0.02 ns |
| Ideal bound 80 mV above rest | ff_hot | +21.9 mV | 0.19 ns | 0.00 ns |
| Ideal bound 80 mV either side of rest | ff_hot | +14.5 mV | 0.16 ns | 0.06 ns |

The bound of attempt 6 is soft. The clamp works near weak inversion, where its current grows by e for 45 mV or more at ff_hot, so holding the output against the 40 to 50 uA that the load resistor carries with the common-gate device off takes a standing current at rest. At ff_hot the clamp carried 0.68 uA at rest and pulled the output 11 mV below its rest level, yet the output still rose 0.33 V during the 70 uA return (0.48 V without the clamp). Its conductance at rest lowers the gain, so the 5 uA reference came 0.11 ns later, 3 uA alone gave no STOP, and the 3.5 uA return after 300 uA gave none either, which fails a row of the recovery testbench. A clamp twice as wide (w=16) carried 1.18 uA at rest and gave 24.4 mV and 0.74 ns at ff_hot, the 3.5 uA return again lost. The first sizing (seven segments, diode w=1 l=0.35, clamp w=2 l=0.35) gave 26.4 mV, 0.54 ns and 0.58 ns at ff_hot and lost 3 uA alone. The replica's level also moves against the rest level over the corners (0.15 V above it at tt, 0.11 V at ff_hot), because the input sink does not carry exactly sixteen times the replica's current. The ac and pulse testbenches were not run for attempt 6, and ss_cold, ss_hot and ff_cold were not run, because it fails the recovery testbench at ff_hot.

The ideal rows replace the clamp with a current that is zero below a fixed level and rises by 1 mA per volt above it, the level set from each corner's rest level in the unchanged run. They show what a bound can give. The 70 uA pair and the 3.5 uA return then meet 0.3 ns at both corners, but a bound from above alone leaves the undershoot after the 1 mA return unbalanced, and the offset turns positive (57 mV at tt). A bound on both sides gave +14.5 mV at ff_hot. A bound on the RGC output therefore serves only if it acts both ways, is sharp to within about 40 mV, and draws no current at rest. That takes an amplifier referenced to the rest level rather than a single device, whose own noise and offset would need the ac and pulse testbenches with mismatch. The design keeps attempt 5, and the cells are unchanged.

The remaining offset would need a baseline restorer that acts within about 1 mV at gain 1's input, because gain 1 and gain 2 multiply it by about 17 at the shaper input. A one-sided device across an input resistor turns on only at its threshold voltage, and one biased near threshold carries a standing current that gain 2's summing node would add to the threshold offset. Such a restorer is not part of the present design.

The overload flag later added a sense device (Xovl, w=6) on clg, which carries a copy of the clamp's trigger current to amprel_stop. Its gate adds about a fifth to the capacitance of clg, so the clamp's mirror lets go more slowly after a large return and the RGC output dips a little longer below its rest. On the extracted core the shaper input 30 ns after the start of a 1 mA return came within 5.8 mV (tt), 1.7 mV (ss_cold), 14.5 mV (ss_hot) and 13.3 mV (ff_cold) of its rest, and 29.3 mV at ff_hot, and the 3.5 uA return 40 ns after 300 uA came at most 0.28 ns late. The 70 uA pair, which never turns the clamp on, came 0.42 to 0.87 ns late (recovery testbench). That change was made for the flag, not for the recovery, and it is not counted as a design for either row.
