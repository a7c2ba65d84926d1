* amprel_rx STOP delay and width for one return of a set amplitude
.include ../cells/amprel_rx.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param amplitude=5u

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

* one return: 0.5 ns edges, 2.5 ns at half height, after 40 ns of rest
* STOP fell within 14 ns of the half height of a 5 mA return at every corner. The run
* goes on to 60 ns after the return, so a longer overload recovery still fits.
iin 0 apd_source pwl(0 0 40n 0 40.5n {amplitude} 42.5n {amplitude} 43n 0)
vreturn apd_source apd 0
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) v(ovl) i(vreturn)
* a 0.025 ns step keeps the edges within 3 ps of a 0.01 ns run, where 0.1 ns was 9 ps off
tran 0.025n 100n
let vdd = v(vdd)
let stop = v(stop)
let ovl = v(ovl)
let iin = i(vreturn)
wrdata walk.txt vdd stop ovl iin
.endc
.end
