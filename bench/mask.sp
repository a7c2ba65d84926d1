* amprel_rx mask latch: returns across the edges of STOP_EN, and a start with MASK and STOP forced high
.include ../cells/amprel_rx.spice
.include fixtures.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* timing (s)
* The offsets of each group span the point where the return's STOP changes from taken to
* masked, or back, at every corner, on the schematic and on the extracted core. That point
* moves by up to 1 ns between corners and by about 0.5 ns from schematic to layout.
* Every rise of STOP_EN follows the same low time within its group, because the opening
* of the mask depends on how far the clear node in amprel_stop has charged.
.param reset=10n
.param cycle5=40n period5=80n high5=30n
.param cycle300={cycle5 + 6*period5 + 50n} period300=180n high300=80n
.param power_down={cycle300 + 5*period300 + high300 + 40n}
.param finish={power_down + 40n}
.csparam finish={finish}

* supplies
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vbench vbench 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* sequencer outputs in its order: reset with the chain already on, STOP_EN cycles, LDO_EN last
vrst rst_source 0 pwl(0 0 {reset} 0 {reset + 0.1n} {vdd})
vldo_en ldo_en_source 0 pwl(0 {vdd} {power_down} {vdd} {power_down + 0.1n} 0)
vstop_en stop_en_source 0 pwl(0 0
+ {cycle5} 0 {cycle5 + 0.1n} {vdd} {cycle5 + high5} {vdd} {cycle5 + high5 + 0.1n} 0
+ {cycle5 + 1*period5} 0 {cycle5 + 1*period5 + 0.1n} {vdd} {cycle5 + 1*period5 + high5} {vdd} {cycle5 + 1*period5 + high5 + 0.1n} 0
+ {cycle5 + 2*period5} 0 {cycle5 + 2*period5 + 0.1n} {vdd} {cycle5 + 2*period5 + high5} {vdd} {cycle5 + 2*period5 + high5 + 0.1n} 0
+ {cycle5 + 3*period5} 0 {cycle5 + 3*period5 + 0.1n} {vdd} {cycle5 + 3*period5 + high5} {vdd} {cycle5 + 3*period5 + high5 + 0.1n} 0
+ {cycle5 + 4*period5} 0 {cycle5 + 4*period5 + 0.1n} {vdd} {cycle5 + 4*period5 + high5} {vdd} {cycle5 + 4*period5 + high5 + 0.1n} 0
+ {cycle5 + 5*period5} 0 {cycle5 + 5*period5 + 0.1n} {vdd} {cycle5 + 5*period5 + high5} {vdd} {cycle5 + 5*period5 + high5 + 0.1n} 0
+ {cycle300} 0 {cycle300 + 0.1n} {vdd} {cycle300 + high300} {vdd} {cycle300 + high300 + 0.1n} 0
+ {cycle300 + 1*period300} 0 {cycle300 + 1*period300 + 0.1n} {vdd} {cycle300 + 1*period300 + high300} {vdd} {cycle300 + 1*period300 + high300 + 0.1n} 0
+ {cycle300 + 2*period300} 0 {cycle300 + 2*period300 + 0.1n} {vdd} {cycle300 + 2*period300 + high300} {vdd} {cycle300 + 2*period300 + high300 + 0.1n} 0
+ {cycle300 + 3*period300} 0 {cycle300 + 3*period300 + 0.1n} {vdd} {cycle300 + 3*period300 + high300} {vdd} {cycle300 + 3*period300 + high300 + 0.1n} 0
+ {cycle300 + 4*period300} 0 {cycle300 + 4*period300 + 0.1n} {vdd} {cycle300 + 4*period300 + high300} {vdd} {cycle300 + 4*period300 + high300 + 0.1n} 0
+ {cycle300 + 5*period300} 0 {cycle300 + 5*period300 + 0.1n} {vdd} {cycle300 + 5*period300 + high300} {vdd} {cycle300 + 5*period300 + high300 + 0.1n} 0)
xrst rst_source rst_n vbench driver
xldo_en ldo_en_source ldo_en vbench driver
xstop_en stop_en_source stop_en vbench driver

* 5 uA returns across each rise and fall of STOP_EN
ir5_0 0 apd pulse(0 5u {cycle5 - 1n} 0.5n 0.5n 2n 1)
if5_0 0 apd pulse(0 5u {cycle5 + high5 - 2n} 0.5n 0.5n 2n 1)
ir5_1 0 apd pulse(0 5u {cycle5 + 1*period5 - 0.625n} 0.5n 0.5n 2n 1)
if5_1 0 apd pulse(0 5u {cycle5 + 1*period5 + high5 - 1.625n} 0.5n 0.5n 2n 1)
ir5_2 0 apd pulse(0 5u {cycle5 + 2*period5 - 0.25n} 0.5n 0.5n 2n 1)
if5_2 0 apd pulse(0 5u {cycle5 + 2*period5 + high5 - 1.375n} 0.5n 0.5n 2n 1)
ir5_3 0 apd pulse(0 5u {cycle5 + 3*period5} 0.5n 0.5n 2n 1)
if5_3 0 apd pulse(0 5u {cycle5 + 3*period5 + high5 - 1n} 0.5n 0.5n 2n 1)
ir5_4 0 apd pulse(0 5u {cycle5 + 4*period5 + 0.5n} 0.5n 0.5n 2n 1)
if5_4 0 apd pulse(0 5u {cycle5 + 4*period5 + high5 - 0.625n} 0.5n 0.5n 2n 1)
ir5_5 0 apd pulse(0 5u {cycle5 + 5*period5 + 1.25n} 0.5n 0.5n 2n 1)
if5_5 0 apd pulse(0 5u {cycle5 + 5*period5 + high5 - 0.25n} 0.5n 0.5n 2n 1)

* 300 uA returns across each rise and fall of STOP_EN
ir300_0 0 apd pulse(0 300u {cycle300 + 0.25n} 0.5n 0.5n 2n 1)
if300_0 0 apd pulse(0 300u {cycle300 + high300 - 0.625n} 0.5n 0.5n 2n 1)
ir300_1 0 apd pulse(0 300u {cycle300 + 1*period300 + 0.5n} 0.5n 0.5n 2n 1)
if300_1 0 apd pulse(0 300u {cycle300 + 1*period300 + high300 - 0.375n} 0.5n 0.5n 2n 1)
ir300_2 0 apd pulse(0 300u {cycle300 + 2*period300 + 0.875n} 0.5n 0.5n 2n 1)
if300_2 0 apd pulse(0 300u {cycle300 + 2*period300 + high300 - 0.25n} 0.5n 0.5n 2n 1)
ir300_3 0 apd pulse(0 300u {cycle300 + 3*period300 + 1.25n} 0.5n 0.5n 2n 1)
if300_3 0 apd pulse(0 300u {cycle300 + 3*period300 + high300 - 0.125n} 0.5n 0.5n 2n 1)
ir300_4 0 apd pulse(0 300u {cycle300 + 4*period300 + 1.75n} 0.5n 0.5n 2n 1)
if300_4 0 apd pulse(0 300u {cycle300 + 4*period300 + high300} 0.5n 0.5n 2n 1)
ir300_5 0 apd pulse(0 300u {cycle300 + 5*period300 + 2.5n} 0.5n 0.5n 2n 1)
if300_5 0 apd pulse(0 300u {cycle300 + 5*period300 + high300 + 0.25n} 0.5n 0.5n 2n 1)
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load
xmask_load mask 0 0 vbench vbench mask_load sky130_fd_sc_hd__clkdlybuf4s50_1

* mask and STOP high at the start, as they may power up
* Only ports are named, because the inner nets of the extracted core are named otherwise.
.ic v(mask)={vdd} v(stop)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) v(mask) v(stop_en) v(rst_n)
tran 0.2n $&finish
let vdd = v(vdd)
let stop = v(stop)
let mask = v(mask)
let stop_en = v(stop_en)
let rst_n = v(rst_n)
wrdata mask.txt vdd stop mask stop_en rst_n
.endc
.end
