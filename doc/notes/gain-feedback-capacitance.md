# Gain stage bandwidth and the feedback capacitance

The first gain stage had seven units of 1.5/0.25 um NMOS and 3/0.35 um PMOS with R_f = 100 kohm. The inverter's gate-drain capacitance lies across R_f, and each stage fell 2.4 dB by 300 MHz. The chain reached only 219 MHz at tt.

The PMOS is now 1.0 um wide, since the low-threshold PMOS is strong in strong inversion and its capacitance bought little transconductance. A 24 fF MIM capacitor across R_in sets the same time constant as R_f and its parallel capacitance, so the ratio of the two branches stays flat. The chain reaches 355 MHz at tt.

The MIM capacitance falls at ff while the gate-drain capacitance does not, so the stage is under-compensated at ff and over-compensated at ss. On an earlier sizing, 28 fF instead of 20 fF raised the bandwidth at ff_hot from 211 MHz to 273 MHz, but the input noise at tt rose to 133 nA rms and ss_cold showed more peaking, so 24 fF was kept.
