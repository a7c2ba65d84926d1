# Compensation into the mirror node

Driving the pass gate through one NMOS from the amplifier output makes that path non-inverting, so a Miller capacitor cannot go from VLDO to the amplifier output. Feeding the capacitor into the mirror diode node of the amplifier instead was tried. The local loop through the capacitor, mirror, gate and output capacitor peaked at 60 MHz and the broken-loop phase wrapped through -180 deg near 60 MHz (tt). The design keeps a PMOS stage and an NMOS mirror between the amplifier and the gate, so the path is inverting and ordinary Miller compensation with a 5 kohm zero resistor applies.
