* detector behind the indium bump, current flowing into pin
.subckt apd_bump apd pin
cdet apd 0 0.4p
idark 0 apd 3.4n
rbump apd pad 20
cbump pad 0 30f
vpin pad pin 0
.ends apd_bump

* tdc input: four flip-flop clock pins and wire
.subckt tdc_load stop vbench
xff0 stop 0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xff1 stop 0 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xff2 stop 0 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xff3 stop 0 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
cwire stop 0 30f
.ends tdc_load

* tdc overload flag input: one flip-flop data pin and wire
.subckt flag_load ovl vbench
xff ovl_clock ovl 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1
vclock ovl_clock 0 0
cwire ovl 0 20f
.ends flag_load

* logic input driver on the bench supply
.subckt driver a y vbench
xbuf a 0 0 vbench vbench y sky130_fd_sc_hd__buf_2
.ends driver
