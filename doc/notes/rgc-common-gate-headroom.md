# Common-gate headroom with high poly resistance

With the sink mirrored from the bias diode, the drop across R_L scales with the poly sheet resistance. A version with 20 kohm and 30 uA (0.6 V at tt) left the common-gate drain 0.14 V above IN with tt transistors and high poly resistance. The common-gate device left saturation and the bandwidth fell from 362 MHz to 242 MHz in that run.

R_L is now 12.5 kohm with a 43 uA sink, so the drop is 0.54 V at tt. The drain stays 0.34 V above IN at ff_hot and 0.31 V above it at ff_cold.
