# Booster noise at wide bandwidth

The first booster carried 16 uA (w=8 um, 10 kohm load). Its drain noise reaches the input as a voltage at IN and then as a current through the 0.43 pF of detector and bump, so it grows with frequency. Once the gain stages reached 380 MHz, the booster gave 44 % of the output noise and the input noise was 150 nA rms at tt.

The booster was then widened to 60 um at 85 uA with a 2 kohm load, which is the present sizing (Xbst drawn as six fingers of 10 um, Xrb res_high_po w=0.35 l=1.04, which the model gives as 2.0 kohm at tt). On the schematic, before the core was drawn, its share of the output noise power at tt was 17 %, and the input sink (43 uA, flat spectrum) was the largest single contributor at 47 %.

On the core extracted as drawn at commit 5bbc141, an operating point and a noise analysis of a copy of the ac testbench deck at tt (output noise at g2_out from 1 MHz to 1 GHz, broken down by device) gave 86.6 uA in the booster and 42.6 uA in the sink. The booster's share of the output noise power was 13 % there, and the sink's 55 %.
