# Delay inverter PMOS in a bad model bin at ss

The delayed copy in amprel_stop is an inverter on IN with a high-threshold PMOS, because IN only reaches VLDO. With that PMOS at 0.42 um by 0.4 um, an operating point with the gate at 1.4 V and the source at VDD drew 15 uA at ss_cold and 17 uA at ss_hot, against picoamperes at 0.35 um and 1 um, so the bin at 0.4 um is wrong at ss. At 0.42 um by 0.5 um ngspice stopped at ss with negative Dsub and Pclm, like the PMOS of dlygate4sd3.

The PMOS is 0.42 um by 0.35 um, which leaks at most 1.8 nA at ff_hot in the same check. With an NMOS of 0.42 um by 1 um, the copy is delayed by 0.31 to 0.49 ns over the five corners in a cell testbench with VLDO held at 1.4 V.
