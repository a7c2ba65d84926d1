# Model STOP delay 0.21 ns late at ff_hot

With a linear transimpedance and only a clip at the rails, the model's STOP delay for the 5 uA return was within 0.07 ns of the extracted core at four corners, but 0.207 ns late at ff_hot (2.702 ns against 2.495 ns). At ff_hot gain 2 rests at 0.29 V, where its loop gain is lowest, and its gain grows as its output rises. On the 4 uA and 8 uA calibration returns the transistors' shaper input rose 10 to 20 % faster than the model's small-signal response, while the 20 uA and 300 uA returns were compressed instead, by gain 1.

The model now expands its shaper input as x (1 + k x). k is fitted on the rising edges of the 4 uA and 8 uA calibration returns below the trip point, against the model's own linear response to the same returns. The error at ff_hot fell to 0.013 ns, and k is near zero at tt (-0.02 per volt).
