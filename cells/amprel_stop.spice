.subckt amprel_stop IN OVLI STOP_EN LDO_EN RST_N STOP MASK OVL VDD VSS

* level shifter and delayed copy
* IN swings only to VLDO, so every pmos gated by IN is high-threshold
Xsp active IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn active IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdp delayed IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn delayed IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum width
* held rises with the delayed copy and falls only once it has ended and the timer has
* run out, so a return that only grazes the trip point still gives a whole STOP.
Xon1 idle delayed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon2 idle held on2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon3 on2 timer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xop1 op1 delayed VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xop2 idle held op1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xop3 idle timer op1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xip held idle VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin held idle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer, high while it runs
* An RC time of about 2 ns keeps the floor at 1.3 to 1.5 ns over the corners, because
* the poly runs low where the transistors are slow. A long nmos alone spread twice as wide.
* The weak pull-up sets the timer's switching point low, so held and the timer are never
* both half on. With the pull-up at w=2 the operating point had a second solution with
* held near mid-supply, which resolved into a STOP some nanoseconds later.
Xtp timer held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn timer held tr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drawn as a segment of the clear filter's array
Xtr tr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xtc VSS timer VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mask latch, written only while IN and the held copy are both idle
* The opening side waits for idle, one gate after the held copy has ended STOP,
* so a mask that opens late in a return can never start STOP part way through it.
Xwn1 mask_b IN wn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwn2 wn1 idle wn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwn3 wn2 STOP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwp1 mask_b active wp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwp2 wp1 held wp2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwp3 wp2 STOP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold, on exactly while the write is off
Xhn1 mask_b MASK hn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhn2 hn1 active VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhn3 hn1 held VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhp1 mask_b MASK hp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhp2 hp1 IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhp3 hp1 idle VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch output, forced low by the clear
Xmp1 mp1 clear VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmp2 MASK mask_b mp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn1 MASK mask_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn2 MASK clear VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear
* RST_N or LDO_EN low charges the clear node at once, STOP_EN low only through the
* resistor, about 20 ns to the threshold of the output gate. That outlasts the longest
* STOP and still closes a mask that a shaper held active would keep open.
Xfp1 clear RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfp2 clear LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfp3 charge STOP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drawn as seven equal segments in series, 140 um in all
Xrf1 charge rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xrf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xrf5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xrf6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xrf7 rf6 clear VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xcf clear VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xfn1 clear STOP_EN fn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn2 fn1 RST_N fn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn3 fn2 LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stop gate
Xgp1 stop_b MASK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgp2 stop_b held VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgn1 stop_b MASK gn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgn2 gn1 held VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver for four flip-flop clocks and 30 fF
Xdrp STOP stop_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrn STOP stop_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* overload flag
* The sense line from the input clamp ends in a diode, so it swings a few hundred mV
* along the core. Twice its current sets the flag against a sink of about 12 uA, so
* the clamp's leakage at rest never does.
Xrd OVLI OVLI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrm ovl_set OVLI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sink is off in power-down, where the mirror's leakage (about 1 uA at ff_hot) would
* run through it, so the latch input rises to VDD and draws nothing.
Xrr ovl_set LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flag latch, set by the sense and held through STOP until the timer is back
Xln1 ovl_b ovl_set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xln2 ovl_b OVL ln2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xln3 ln2 held VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xln4 ln2 expired VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlp1 lp1 ovl_set VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlp2 ovl_b OVL lp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlp3 ovl_b held lp3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlp4 lp3 expired lp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xep expired timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen expired timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flag driver, one flip-flop data pin and its wire
Xfp OVL ovl_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfn OVL ovl_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
