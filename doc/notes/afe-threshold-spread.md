# Threshold spread over corners

With an offset of 3.1 uA, the threshold referred to the input was 2.56 uA at tt but 2.995 uA at ff_hot, at the upper limit before any mismatch. At ff_hot the offset voltage grows with the poly resistance while the 5 uA peak at the shaper input is lower, because the bandwidth is lower there.

The offset was then lowered to 2.95 uA (XPoo w=6.15 um in amprel_bias). The threshold was 2.44 uA at tt and ranged from 2.41 uA (ss_hot) to 2.86 uA (ff_hot) over the five corners. It is taken as the distance from the rest level of g2_out to the gain stage trip point, divided by the 5 uA peak above rest.

Both offsets predate the drawn core, so the figures above come from the schematic. The offset is now 3.5 uA (XPoo w=7.3 um), raised when the core was drawn and judged extracted. The CI run at commit 2d675d6 estimated the threshold in the same way on the extracted core (pulse testbench) at 2.31 uA at tt and at 2.09 to 3.04 uA over the five corners with 20 mismatch samples at each.
