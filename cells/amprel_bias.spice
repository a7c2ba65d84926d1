.subckt amprel_bias VDD VLDO VSS IBIAS LDO_EN NB IOFS IREF ITAIL
XDin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bench bias diode, always on
XRnb IBIAS NB VSS sky130_fd_pr__res_high_po w=1 l=1 $ strap to the chain's own filter

* mirror gate filter
* The mirror gates hang on a 100 kohm and 10 pF filter (160 kHz), because the diode's noise copied into
* IREF was the largest noise term on VLDO. The capacitor is large so that the gate charge of the mirrors
* switching on moves nbf by about 1 mV, since it then settles with the filter's 1 us time constant.
XRf IBIAS nbf VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
XCf nbf VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, start-up kick 1 mV
Cw_nbf nbf VSS 20f $ route to three mirrors

* reference current, 10 uA sourced
XNr nr nbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode
XSr pr LDO_EN nr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 10 mV drop
XPrd pr pr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm for noise, headroom at 1.71 V
XPro IREF pr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XPrd
XPru pr LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off state, minimum size

* amplifier tail, 15 uA sunk
* Taken from the unfiltered diode node, because tail noise is common mode and the tail would add most of the
* start-up kick to the filter.
XNt1 nt IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XNt2 nt IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XSt ITAIL LDO_EN nt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, tail node near 0.3 V

* offset current, sourced from VLDO
* IOFS is 0.48 uA per um of XPoo width (3.5 uA at w=7.3). Change only the width of XPoo to move it.
XNo no nbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as the diode
XSo po LDO_EN no VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XPo1 po po VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2 uA, sized for matching
XPo2 po po VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XPo3 po po VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XPo4 po po VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XPo5 po po VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XPoo IOFS po VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=7.3 l=8 ad=2.12 as=2.12 pd=15.18 ps=15.18 $ 3.5 uA at tt, threshold 2.3 uA on the extracted core
.ends amprel_bias
