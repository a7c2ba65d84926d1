.subckt amprel_gain IN OUT SUM GATE VLDO VSS

* input and feedback network
* one array of equal segments, so the gain is a ratio of 5 that holds over mismatch and corners
Xrin IN SUM VSS sky130_fd_pr__res_high_po w=0.35 l=18.53
Xrf1 OUT rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.53
Xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.53
Xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=18.53
Xrf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=18.53
Xrf5 rf4 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=18.53
* Cancels the capacitance across the feedback resistor, the inverters' gate-drain
* overlap and about 5 fF of drawn wiring in the interleaved row, which would
* otherwise put a pole near 150 MHz. Sized on the extracted core.
Xcx IN SUM sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* inverter, nine units, loop gain 3.5 at tt
Xn1 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp1 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp4 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp5 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp6 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp7 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn8 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp8 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn9 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp9 OUT GATE VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
