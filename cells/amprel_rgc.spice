.subckt amprel_rgc IN OUT NB GB GCG OVLI VLDO VSS

* common-gate stage
* weak inversion keeps its gate-source voltage low, which leaves room for the booster load
Xcg OUT GCG IN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.54 V drop at tt keeps the drain 0.3 V above IN with high poly
Xrl VLDO OUT VSS sky130_fd_pr__res_high_po w=0.35 l=11.58

* booster
* 85 uA and wide, because its noise reaches the input through the detector capacitance
* w=60 drawn as six fingers
Xbst1 GB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbst2 GB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbst3 GB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbst4 GB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbst5 GB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbst6 GB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* booster gain 2.9 at tt within the 0.17 V left above the common-gate gate
Xrb VLDO GB VSS sky130_fd_pr__res_high_po w=0.35 l=1.04

* input sink
* 4 times the bias diode
Xsink IN NBF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bias noise filtered at 0.5 MHz
* l=159.6 drawn as seven equal segments in series
Xrfilt1 NB filt1 VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xrfilt2 filt1 filt2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xrfilt3 filt2 filt3 VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xrfilt4 filt3 filt4 VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xrfilt5 filt4 filt5 VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xrfilt6 filt5 filt6 VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xrfilt7 filt6 NBF VSS sky130_fd_pr__res_high_po w=0.35 l=22.8
Xcfilt NBF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* input clamp
* The clamp current is mirrored fifteen times into IN, so IN stays near 1.4 V at 5 mA
* where the plain pmos let it reach 8 V and overstress the booster's gate.
* Off while GB sits above IN; a large return drives GB low through the booster
Xclamp clg GB IN IN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Turns on once GB has fallen about 0.3 V, so the clamp holds on until IN is back near
* rest and the common-gate device is off for about 1 ns after a return instead of 2.
* Its leakage at ff_hot, with GB 0.3 V below VLDO, is taken by the dead-zone sink.
Xtp clg GB VLDO VLDO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dead zone, a quarter of the bias diode
Xdz clg NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirror of 1 to 15, so IN stays below 1.95 V up to 10 mA at ss_hot. A larger ratio
* pulls IN below its rest at the end of a 1 mA return at tt.
Xcd clg clg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drawn as six fingers
Xcl IN clg VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* overload sense
* A copy of the trigger current, drawn from amprel_stop's receiver at the far end of
* the core. It carries three times the trigger current while the clamp conducts and
* nothing at rest.
Xovl OVLI clg VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
