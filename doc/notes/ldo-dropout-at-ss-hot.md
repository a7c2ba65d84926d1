# Dropout at ss_hot

With a 200 um pass device the loop lost regulation (VLDO 1.3% low) at VDD 1.633 V with 1.6 mA at ss_hot, a dropout of 0.27 V (schematic dc sweep of VDD). The gate drive could not pull the gate below about 0.6 V. The pass device is now 300 um at l=0.18 and XM6 and XM7 are shorter, and the same sweep loses regulation at VDD 1.519 V, a dropout of 0.14 V. Leakage of the larger device at ff_hot is 0.12 uA with LDO_EN low.
