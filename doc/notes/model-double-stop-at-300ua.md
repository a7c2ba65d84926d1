# Model gave two STOP edges for 300 uA

With its transimpedance linear up to a clip at the shaper input, the model drove its chain about fifty times past the swing on a 300 uA return. The ringing of the complex pairs after the return, a few percent of that, crossed the trip point again, and at tt the model gave a second STOP edge about 2.5 ns after the first. The transistors give one, because gain 1 saturates at its rail (0.67 V below its rest at tt, from about 20 uA on) and the RGC output at 0.40 V above its rest, from about 50 uA on.

The model now limits its chain where gain 1 sits, after the low cut-offs and ahead of the pairs, at gain 1's saturated swing referred to the shaper input (2.57 V at tt). The swing comes from the long 300 uA return of the wake run, and the gain from g1_out to g2_out at 30 MHz from the ac run. The 300 uA return then gave one STOP edge, and the delay for 5 uA moved by 4 ps.
