* amprel_rx small signal and noise for the model
.include $header
.include $netlist
.include $root/cells/amprel_rx.spice
.include $root/bench/fixtures.spice
.include $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

ireturn 0 apd dc 0 ac 1
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vin = v(in)
let g2_out = v(xdut.xafe.g2_out)
let g2_sum = v(xdut.xafe.g2_sum)
let vldo = v(xdut.vldo)
let vbias = v(ibias)
print vin g2_out g2_sum vldo vbias > op.txt
ac dec 40 1e4 1e10
let g2_out = v(xdut.xafe.g2_out)
let g1_out = v(xdut.xafe.g1_out)
let vin = v(in)
let iin = i(v.xbump.vpin)
wrdata ac.txt g2_out g1_out vin iin
noise v(xdut.xafe.g2_out) ireturn dec 40 1e5 1e10
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
