* amprel_rx with 20 mV of 125 MHz ripple on VDD and no return
.include ../cells/amprel_rx.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd_source 0 dc {vdd} sin({vdd} 20m 125meg)
rvdd vdd_source vdd 0.2
vbench vbench 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* reset released, enables held high
xrst vbench rst_n vbench driver
xldo_en vbench ldo_en vbench driver
xstop_en vbench stop_en vbench driver

xbump apd in apd_bump
xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop)
tran 0.1n 400n
let vdd = v(vdd)
let stop = v(stop)
wrdata ripple.txt vdd stop
.endc
.end
