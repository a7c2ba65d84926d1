# Input clamp diode at ss_hot

The first input clamp was a kit p+/n-well diode (sky130_fd_pr__diode_pd2nw_05v5, 20 um2) from IN to VSS. At ss_hot the operating point of the chain failed (gmin and source stepping both failed and the transient operating point did not finish in 10 minutes), and it converged as soon as the diode was removed. A DC sweep of the diode alone at ss_hot gave 7.6 uA at 0.55 V and 27 uA at 0.60 V, which is a large part of the 43 uA common-gate current with IN near 0.54 V.

The clamp is now a low-threshold PMOS from IN to VSS with its gate on GB and its body on IN. At rest GB sits about 0.7 V above IN, so the device is off at every corner. A large return drives GB low through the booster and turns it on. With 300 uA at tt, IN peaks at 0.89 V and returns to 0.52 V about 5 ns after the pulse.
