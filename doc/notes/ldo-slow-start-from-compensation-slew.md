# LDO start-up limited by compensation slew

With the compensation node pulled to VDD in power-down, the Miller capacitor held 1.8 V while its working charge is about -0.5 V. At enable the 20 uA tail had to slew it through 2.3 V before the gate drive turned on, and VLDO reached 1% of its final value 410 ns after LDO_EN rose (tt, schematic). The node is now pulled to VSS and the gate drive is cut by a series switch in the source of XM5 instead, so the capacitor starts near its working charge. The same run then settled in 116 ns, before the reference capacitor was added.
