* amprel_rx transimpedance, band, input impedance and noise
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
ac dec 50 1e4 1e10
let g2_out = v(xdut.xafe.g2_out)
let g1_out = v(xdut.xafe.g1_out)
let rgc_out = v(xdut.xafe.rgc_out)
let vin = v(in)
let iin = i(v.xbump.vpin)
wrdata ac.txt g2_out g1_out rgc_out vin iin
noise v(xdut.xafe.g2_out) ireturn dec 50 1e6 1e9
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
