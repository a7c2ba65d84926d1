# Threshold spread over corners

With an offset of 3.1 uA, the threshold referred to the input was 2.56 uA at tt but 2.995 uA at ff_hot, at the upper limit before any mismatch. At ff_hot the offset voltage grows with the poly resistance while the 5 uA peak at the shaper input is lower, because the bandwidth is lower there.

The offset is now 2.95 uA. The threshold is 2.44 uA at tt and ranges from 2.41 uA (ss_hot) to 2.86 uA (ff_hot) over the five corners. It is taken as the distance from the rest level of g2_out to the gain stage trip point, divided by the 5 uA peak above rest.
