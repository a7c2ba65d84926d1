# Chain bandwidth on the extracted core

The cancelling capacitor Cx of the gain stages was sized on the schematic at 3.31 um square against the inverters' own gate-drain capacitance. With the core drawn and extracted, the ac testbench of signoff/amprel_afe.toml gave a bandwidth of 162 MHz at tt and 111 MHz at ff_hot, against 343 MHz and 193 MHz on the schematic. The transimpedance at 150 MHz still held (96.9 dBohm at worst, ff_hot). Extraction adds 1.65 fF between g1_sum and g1_out in gain 1 and 4.96 fF between g2_sum and g2_out in gain 2, where the shaper gates on g2_out sit between the gain 2 gates in the interleaved row. That capacitance lies across R_f, which Cx no longer cancelled.

Cx was swept on the extracted core at the five corners, redrawing the layout each time (3.7, 4.0, 4.3, 4.8, 5.3 and 5.8 um). The bandwidth at ff_hot rose from 119 MHz to 257 MHz, while the noise at ss_hot rose from 91 to 127 nA rms and the response peaked by up to 2.9 dB at 150 MHz at ss_cold. Cx is now 5.8 um square. Gain 1 is then over-compensated and gain 2 close to flat, because both stages share one cell.
