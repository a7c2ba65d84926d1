* amprel_rx wake from LDO_EN, then a mask closed by force under a long return, for the model
.include $header
.include $netlist
.include $root/cells/amprel_rx.spice
.include $root/bench/fixtures.spice
.include $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, pin current through vmeasure
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_feed 0.2
vmeasure vdd_feed vdd 0
vbench vbench 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg

* reset released, LDO_EN rising, STOP_EN low through the wake as the sequencer holds it
* STOP_EN then falls while a long 300 uA return holds the shaper active, so the mask
* can only close through the clear.
vldo_en ldo_en_source 0 pwl(0 0 $enable 0 $enable_end {vdd})
vstop_en stop_en_source 0 pwl(0 0 $stop_on 0 $stop_on_end {vdd} $stop_off {vdd} $stop_off_end 0)
xrst vbench rst_n vbench driver
xldo_en ldo_en_source ldo_en vbench driver
xstop_en stop_en_source stop_en vbench driver

iin 0 apd pwl(0 0 $hold 0 $hold_top 300u $hold_end 300u $hold_off 0)
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ldo_en) v(stop_en) v(stop) v(mask) i(vmeasure) v(xdut.vldo) v(xdut.xafe.rgc_out) v(xdut.xafe.g1_out)
+ v(xdut.xafe.g2_out) v(xdut.xafe.sh_out)
tran 0.5n $finish
let ldo_en = v(ldo_en)
let stop_en = v(stop_en)
let stop = v(stop)
let mask = v(mask)
let sh_out = v(xdut.xafe.sh_out)
let ivdd = i(vmeasure)
let vldo = v(xdut.vldo)
let rgc_out = v(xdut.xafe.rgc_out)
let g1_out = v(xdut.xafe.g1_out)
let g2_out = v(xdut.xafe.g2_out)
wrdata wake.txt ldo_en stop_en stop mask ivdd vldo rgc_out g1_out g2_out sh_out
.endc
.end
