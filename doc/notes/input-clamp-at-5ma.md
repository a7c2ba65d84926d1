# Input clamp at 5 mA

The release clamped IN with a low-threshold pfet from IN to VSS, gated by GB. At 300 uA it held IN at 0.89 V, but GB cannot fall below VSS, so the pfet's current is set by IN alone above that. IN reached 1.49 V at 1 mA (ss_hot), 2.7 V at 3 mA (tt), 3.36 V at 3 mA (ss_cold) and 8.4 V at 5 mA (tt), far past the 1.95 V that the booster's gate can take.

The pfet now feeds a diode-connected nfet (Xcd), and an nfet of fifteen times its width (Xcl) sinks the mirrored current from IN, so the pfet carries only a sixteenth of the return. On the extracted core IN reached 1.12 to 1.39 V at 5 mA and 1.43 to 1.86 V at 10 mA over the five corners (recovery testbench). The clamp devices raise the wiring capacitance of IN from 18.3 to 26.7 fF (extraction of the drawn core), and the transimpedance and the input noise moved by less than 1% at tt (ac testbench, extracted core).

An inverter from GB driving the clamp nfet was tried first on the schematic. Its slow pull-down held the clamp on after the return, pulled IN 450 mV below its rest and gave a second STOP of the opposite swing, so the clamp must follow the pfet's current rather than switch.
