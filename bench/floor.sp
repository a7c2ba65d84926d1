* amprel_stop minimum STOP width, the shaper driven by short pulses of its input
.include ../cells/amprel_shaper.spice
.include ../cells/amprel_stop.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vbench vbench 0 {vdd}
vldo vldo 0 1.4

* reset released, enables held high
xrst vbench rst_n vbench driver
xldo_en vbench ldo_en vbench driver
xstop_en vbench stop_en vbench driver

* shaper input lifted past the trip point for 0.05 to 3.2 ns, 0.2 ns edges, 50 ns apart
* The shortest pulses barely move the shaper output, the longest give STOP its own width.
vpulse g2_out 0 pwl(0 0.3
+ 40n 0.3 40.2n 1.1 40.25n 1.1 40.45n 0.3
+ 90n 0.3 90.2n 1.1 90.3n 1.1 90.5n 0.3
+ 140n 0.3 140.2n 1.1 140.4n 1.1 140.6n 0.3
+ 190n 0.3 190.2n 1.1 190.8n 1.1 191n 0.3
+ 240n 0.3 240.2n 1.1 241.6n 1.1 241.8n 0.3
+ 290n 0.3 290.2n 1.1 293.4n 1.1 293.6n 0.3)
xshaper g2_out sh_out vldo 0 amprel_shaper
cw_sh sh_out 0 7f
xstop sh_out ovli stop_en ldo_en rst_n stop mask ovl vdd 0 amprel_stop
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) v(sh_out) v(g2_out)
tran 0.01n 340n
let vdd = v(vdd)
let stop = v(stop)
let sh_out = v(sh_out)
let g2_out = v(g2_out)
wrdata floor.txt vdd stop sh_out g2_out
.endc
.end
