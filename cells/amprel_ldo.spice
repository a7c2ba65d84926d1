.subckt amprel_ldo VDD VSS VLDO LDO_EN IREF ITAIL FB FBIN
XIp enb LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three gates
XIn enb LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives three gates

* reference, 0.84 V at tt
XRref IREF refd VSS sky130_fd_pr__res_high_po w=1 l=26 $ 8.8 kohm, sets 1.40 V at tt
XDref refd refd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, small corner spread
XCref IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF soft start, no overshoot at ff_hot
Cw_iref IREF VSS 10f $ route from bias

* error amplifier
XM1 am FBIN ITAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vgs keeps the tail saturated
XM2 amp IREF ITAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM1
XM3 am am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ headroom at 1.71 V
XM4 amp am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3
Cw_itail ITAIL VSS 10f $ route from bias

* miller compensation
XRz amp ccz VSS sky130_fd_pr__res_high_po w=1 l=15 $ 5 kohm zero, phase margin 69 deg at 0.4 mA
XCc ccz VLDO sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF, unity gain near 6 MHz

* gate drive
* The pass gate sits on a diode (XM8), so it follows VDD ripple, and the drive current is mirrored onto it.
XSm vdrv enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, 15 mV drop
XM5 drv amp vdrv VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM4 at balance
XM6 drv drv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion for noise
XM7 gate drv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM6
XM8 gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 1/120 of the pass device
XMpass VLDO gate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=60 ad=87 as=87 pd=635 ps=635 $ 0.14 V dropout at ss_hot 1.6 mA
Cw_gate gate VSS 30f $ gate line along the pass device

* divider, 0.6 of VLDO
XR1a VLDO r1 VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm unit, 7 uA string
XR1b r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR1c r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR1d r3 FB VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR2a FB r5 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR2b r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR2c r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR2d r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR2e r8 r9 VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit
XR2f r9 VSS VSS sky130_fd_pr__res_high_po w=1 l=60 $ unit

* output capacitor
* Copies share one mismatch draw, which does not matter for a decoupling array.
XCout VLDO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF, sets the output pole and the ripple at 125 MHz

* power-down
* The compensation node is pulled to VSS, not VDD, so Cc starts near its working charge and the first
* 100 ns are not spent slewing it.
XSg gate LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate to VDD
XSa amp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum size
XSo VLDO enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV within 60 ns at ss_hot
.ends amprel_ldo
