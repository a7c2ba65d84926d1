# Loop gain of gain stage 1 at ss_cold

The loop gain of each stage at 30 MHz (Tian's method, loop broken between SUM and GATE) is 3.5 at tt. At ss_cold, stage 1 reaches only 2.75 (8.8 dB), while stage 2 reaches 4.2. Stage 1 drives the 20 kohm input resistor of stage 2, and at ss_cold its inverter current falls to about 40 % of tt, so that load sets its open-loop gain.

Eleven units instead of nine gave 2.97 at ss_cold, but the bandwidth fell to 280 MHz at tt and 168 MHz at ff_hot. Nine units were kept. The midband stays at 98.2 dBohm at ss_cold, inside its window.
