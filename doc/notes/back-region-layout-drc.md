# DRC errors while drawing the back region

The first drawing of the back region failed `signoff run` DRC with capm.2b_a and capm.11. The top plate of the cancelling capacitor is brought down through via3 to a metal3 island, and that island sat 0.7 um from the capacitor's bottom plate. KLayout asks for 1.2 um from a bottom plate to other metal3, and Magic asks for 1.34 um from the MIM itself. The island now lies 1.3 um below the bottom plate and 1.5 um from the MIM, with the top plate on G2_IN and the bottom plate on the g2_sum bus, as in the gain cell's schematic.

The same run gave two met1.2 errors at the g2_sum via on the right-hand ends of Rf5 and Rin. The via pad stood 5 nm outside the link between the two segment contacts and left a 0.13 um notch against them. The pad now stays inside the link on that side.

A trial stop cell with 1 um channel devices failed met1.2 at every such device. The kit's generator widens the gate contact of a long channel to nearly the channel length, so the source and drain lines of the stop cell are now placed at least l/2 + 0.19 um from the device centre.
