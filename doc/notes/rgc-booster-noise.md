# Booster noise at wide bandwidth

The first booster carried 16 uA (w=8 um, 10 kohm load). Its drain noise reaches the input as a voltage at IN and then as a current through the 0.43 pF of detector and bump, so it grows with frequency. Once the gain stages reached 380 MHz, the booster gave 44 % of the output noise and the input noise was 150 nA rms at tt.

The booster now carries 85 uA in a 60 um device with a 2 kohm load. Its share of the output noise power at tt is now 17 %, and the input sink (43 uA, flat spectrum) is the largest single contributor at 47 %.
