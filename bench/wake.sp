* amprel wake-up at the default count, a return after READY and a large one at the end of the window
.include ../cells/amprel.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* timing (s)
* EN_RANGE rises while CLK is low, so STOP_EN comes on the 202nd edge of the gated clock and READY a few ns later
.param period=8n
.param enable=133.7n
.param ready={enable + 202*period}
.param first_return={ready + 50n}
.param disable={first_return + 70n}
.param last_return={disable - 1.2n}
* VLDO is below 10 mV about 100 ns after the fall of EN_RANGE at ss_hot, and the power-down
* average then takes ten whole cycles from the next clock edge
.param finish={disable + 110n + 11*period}
.csparam finish={finish}

* supplies, pin current through vmeasure
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_feed 0.2
vmeasure vdd_feed vdd 0
vbench vbench 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* clock, then reset, write 37 and write 200 with strobes rising while CLK is high, then a ranging window
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 3.9n {period})
vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
vload load_source 0 pwl(0 0 19.3n 0 19.4n {vdd} 59.3n {vdd} 59.4n 0 75.7n 0 75.8n {vdd} 115.7n {vdd} 115.8n 0)
ven en_source 0 pwl(0 0 {enable} 0 {enable + 0.1n} {vdd} {disable} {vdd} {disable + 0.1n} 0)
vbit0 bit0 0 pwl(0 {vdd} 66n {vdd} 66.1n 0)
vbit2 bit2 0 pwl(0 {vdd} 66n {vdd} 66.1n 0)
vbit3 bit3 0 pwl(0 0 66n 0 66.1n {vdd})
vbit5 bit5 0 pwl(0 {vdd} 66n {vdd} 66.1n 0)
vbit6 bit6 0 pwl(0 0 66n 0 66.1n {vdd})
vbit7 bit7 0 pwl(0 0 66n 0 66.1n {vdd})
xclk clk_source clk vbench driver
xrst rst_source rst_n vbench driver
xload load_source wake_load vbench driver
xen en_source en_range vbench driver
xw0 bit0 w0 vbench driver
xw1 0 w1 vbench driver
xw2 bit2 w2 vbench driver
xw3 bit3 w3 vbench driver
xw4 0 w4 vbench driver
xw5 bit5 w5 vbench driver
xw6 bit6 w6 vbench driver
xw7 bit7 w7 vbench driver

* returns of 5 uA after READY and 300 uA just before the end of the window, 0.5 ns edges, 2.5 ns at half height
iin 0 apd_source pwl(0 0 {first_return} 0 {first_return + 0.5n} 5u {first_return + 2.5n} 5u {first_return + 3n} 0
+ {last_return} 0 {last_return + 0.5n} 300u {last_return + 2.5n} 300u {last_return + 3n} 0)
vreturn apd_source apd 0
xbump apd in apd_bump

xdut in ibias vdd 0 clk rst_n en_range wake_load w0 w1 w2 w3 w4 w5 w6 w7 stop ready ovl amprel
xtdc stop vbench tdc_load
xflag ovl vbench flag_load
xready ready 0 0 vbench vbench ready_load sky130_fd_sc_hd__inv_1

* klu runs this deck of about ten thousand equations in under half the time of the default solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(en_range) v(ready) v(stop) i(vreturn) i(vmeasure)
+ v(xdut.ldo_en) v(xdut.xrx.vldo) v(xdut.xrx.xafe.rgc_out) v(xdut.xrx.xafe.g1_out) v(xdut.xrx.xafe.g2_out)
tran 0.5n $&finish
let vdd = v(vdd)
let clk = v(clk)
let en_range = v(en_range)
let ldo_en = v(xdut.ldo_en)
let ready = v(ready)
let stop = v(stop)
let iin = i(vreturn)
let ivdd = i(vmeasure)
let vldo = v(xdut.xrx.vldo)
let rgc_out = v(xdut.xrx.xafe.rgc_out)
let g1_out = v(xdut.xrx.xafe.g1_out)
let g2_out = v(xdut.xrx.xafe.g2_out)
wrdata wake.txt vdd clk en_range ldo_en ready stop iin ivdd vldo rgc_out g1_out g2_out
.endc
.end
