# Front region layout: MIM landings and gain 1 bandwidth

The first drawing of the front region failed DRC in `signoff run` (lvs and drc only, on a scratch configuration of the region) with capm.2b_a and capm.11 at the three places where a MIM top plate comes down through via3 to a metal3 island (NBF beside the filter capacitor, g1_in beside Cx, G2_IN beside Cc2). Each island sat 0.7 um from the capacitor's bottom plate, while KLayout asks for 1.2 um from a bottom plate to other metal3 and Magic asks for 1.34 um from the MIM. The islands now clear both by at least 0.15 um. The same run failed LVS because the G2_IN label lay on a point with no metal under it, and the port is now drawn as a met2 strip to the edge.

With the region extracted and simulated in the ac bench at tt in place of its schematic, the chain bandwidth fell from 343 MHz to 199 MHz. Removing the extracted capacitors one group at a time showed that the coupling between g1_sum and g1_out carried most of the loss. The gate line of the nine inverter units ran in met1 directly under the met2 drain line, and each drain strap sat next to the unit's gate link, which gave 3.5 fF across R_f against the 4.8 fF that Cx is sized for. The gate line now runs under the nfets and the drain line over the pfets, so the two never cross, and the drain straps keep 0.45 um from the gate links. Cx moved next to the summing node and takes g1_in over a met4 strap from the Cc1 top plate. The coupling is now 1.65 fF, of which about 1 fF lies inside the generated devices, and the bandwidth with the extracted region is 237 MHz at tt and 148 MHz at ff_hot.
