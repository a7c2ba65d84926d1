# Chain bandwidth at ff_hot

The -3 dB bandwidth is 355 MHz at tt but 219 MHz at ff_hot and 277 MHz at ff_cold, against the plan's 250 MHz floor. The high poly corner raises every resistor by 14 % while the wire, junction and gate-drain capacitances stay. At ff_hot the input stage alone loses 2.9 dB at 300 MHz and each gain stage about 1 dB. On an earlier sizing with 362 MHz at tt and 216 MHz at ff_hot, a run with ff_hot transistors and nominal resistors and capacitors gave 283 MHz, and one with tt transistors and high resistors with low capacitors gave 242 MHz.

Tried without reaching 250 MHz at ff_hot within the noise target: a narrower common-gate device (8 instead of 15 um, 222 MHz), and on earlier sizings a lower R_L of 10 kohm (279 MHz at ff_hot, but 150 nA rms at tt and a midband of 98.8 dBohm), and a 28 fF compensation capacitor (273 MHz, 133 nA rms at tt). The binding rows still hold at ff_hot: 100.0 dBohm at 150 MHz, 91 nA rms and 1.0 ns of walk.
