# Model threshold raised by its own shaper delay

The first version of the model delayed its comparator through two equal poles. At tt its threshold came out at 3.49 uA, while the extracted core gave STOP for a 2.7 uA return and none for 2.6 uA (scratch runs of amprel_rx with returns 0.1 uA apart). The comparator's trip point is fitted from the STOP delays of the calibration returns, so it already stands for the shaper's slow response near its trip. The two poles then also filtered out the short comparator pulses of returns just above it.

The delay is now four stages, each restored to a logic level by a tanh, so only comparator pulses shorter than one stage (about 0.3 ns at tt) are lost. The model's threshold at tt fell to 3.27 uA, with the same delay error. The rest of the gap is the shaper's kick, which the model leaves out. Once the shaper switches, the transistors' gain 2 output rises 40 to 60 mV above the model's, and that carries a return that has just reached the trip point on through the delayed copy in amprel_stop.
