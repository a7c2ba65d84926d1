.subckt amprel_shaper IN OUT VLDO VSS

* gain stage units, so the trip point tracks gain 2
Xn1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp1 OUT IN VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 OUT IN VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3 OUT IN VLDO VLDO sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
