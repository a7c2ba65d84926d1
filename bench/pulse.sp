* amprel_rx pulse response to 1.5, 5 and 300 uA returns
.include ../cells/amprel_rx.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vbench vbench 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* reset released, enables held high
xrst vbench rst_n vbench driver
xldo_en vbench ldo_en vbench driver
xstop_en vbench stop_en vbench driver

* returns: 0.5 ns edges, 2.5 ns at half height
* 60 ns apart, with the rest level settled before each
iin 0 apd_source pwl(0 0 40n 0 40.5n 1.5u 42.5n 1.5u 43n 0
+ 100n 0 100.5n 5u 102.5n 5u 103n 0
+ 160n 0 160.5n 300u 162.5n 300u 163n 0)
vreturn apd_source apd 0
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) i(vreturn) v(xdut.vldo) v(xdut.xafe.g2_sum) v(xdut.xafe.g2_out)
tran 0.1n 200n
let vdd = v(vdd)
let stop = v(stop)
let iin = i(vreturn)
let vldo = v(xdut.vldo)
let g2_out = v(xdut.xafe.g2_out)
let g2_sum = v(xdut.xafe.g2_sum)
wrdata pulse.txt vdd stop iin vldo g2_sum g2_out
.endc
.end
