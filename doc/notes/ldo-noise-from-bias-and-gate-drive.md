# VLDO noise

The first schematic gave 603 uV rms on VLDO from 1 MHz to 1 GHz (tt, .noise with 0.8 mA load). Most of it was the IBIAS diode and its copy into IREF, multiplied by the 26 kohm of the reference. The mirror gates were filtered, the reference resistor drop was cut from 0.22 V to 0.09 V and the IREF PMOS mirror was made longer, which brought the total to about 450 uV.

The remaining noise, 468 uV, is mostly the gate drive (XM5 to XM8). Their current noise is multiplied by the 1:120 ratio of XM8 to the pass device and lands on the output capacitor near the 6 MHz loop crossover. Source degeneration of XM6 and XM7 with 10 kohm gave only 6% and cost drive at 1.6 mA, so it was not kept. A lower ratio would lower it at the price of drive current.
