# Mirror gate filter disturbed at enable

A 500 kohm and 2 pF filter on the mirror gates took a 7 mV step when LDO_EN rose, because the gate charge of the three mirrors changes as their drains leave VSS. The step then decayed with the filter's 1 us time constant, so VLDO sat 18 mV high for a microsecond and IOFS started 10% high (tt, schematic transient). The filter is now 100 kohm and 10 pF, and the amplifier tail mirrors from the unfiltered diode node, which brought the step to 1 mV and the VLDO error below 2 mV.
