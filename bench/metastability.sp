* amprel_rx mask latch: one 5 uA return at a set offset from one edge of STOP_EN
.include ../cells/amprel_rx.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* edge and return (s)
* rising=1 takes the rise of STOP_EN, rising=0 its fall. The offset is the start of the
* return against the start of the edge at the source, so the decision lies near minus
* the chain delay.
.param rising=0
.param offset=-2.5n
.param reset=5n
.param edge=20n
.param finish={edge + 15n}
.csparam finish={finish}

* supplies
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vbench vbench 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* sequencer outputs
* STOP_EN before a rise has been low since the operating point, so the clear node starts
* fully charged, as after a power-down.
vrst rst_source 0 pwl(0 0 {reset} 0 {reset + 0.1n} {vdd})
vldo_en ldo_en_source 0 {vdd}
vstop_en stop_en_source 0 pwl(0 {vdd*(1 - rising)} {edge} {vdd*(1 - rising)} {edge + 0.1n} {vdd*rising})
xrst rst_source rst_n vbench driver
xldo_en ldo_en_source ldo_en vbench driver
xstop_en stop_en_source stop_en vbench driver

* return
ireturn 0 apd_source pulse(0 5u {edge + offset} 0.5n 0.5n 2n 1)
vreturn apd_source apd 0
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load
xmask_load mask 0 0 vbench vbench mask_load sky130_fd_sc_hd__clkdlybuf4s50_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) v(mask) v(stop_en) v(xdut.xafe.sh_out) i(vreturn)
* The print step is kept off the decimal grid of the source breakpoints. With 5 ps, quiet
* stretches stepped onto the grid and one run stopped a few ulps short of its end with a
* timestep too small.
tran 4.987p $&finish
let vdd = v(vdd)
let stop = v(stop)
let mask = v(mask)
let stop_en = v(stop_en)
let sh_out = v(xdut.xafe.sh_out)
let iin = i(vreturn)
wrdata metastability.txt vdd stop mask stop_en sh_out iin
.endc
.end
