# Start-up overshoot at ff_hot

With the reference node free of capacitance, VREF settled within 10 ns of LDO_EN and VLDO rose at 0.2 V/ns at ff_hot. XM5 is a low-threshold device, so at 1.89 V and 85 C it stays on until the amplifier output is within 0.1 V of VLDO, and VLDO overshot to 1.486 V against 1.376 V final (schematic transient, 1.75 kohm load). A 1 pF capacitor on the reference makes VREF ramp over about 80 ns, and the same run peaks at 1.403 V.
