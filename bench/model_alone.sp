* amprel_rx model alone on detector returns
.include $root/bench/fixtures.spice
$model

vdd vdd 0 $vdd
vrst rst_n 0 $vdd
vldo_en ldo_en 0 $vdd
vstop_en stop_en 0 $vdd
ibias 0 ibias 10u

* returns: 0.5 ns edges, 2.5 ns at half height
iin 0 apd_source pwl($returns)
vreturn apd_source apd 0
xbump apd in apd_bump

ndut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel
* four flip-flop clock pins and the wire of tdc_load
cstop stop 0 40f
* one flip-flop data pin and the wire of flag_load
covl ovl 0 22f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$load
save v(stop) v(ovl) i(vreturn) v(ndut#shaper) v(ndut#pole) v(ndut#shaper_out)
tran $step $finish
let stop = v(stop)
let iin = i(vreturn)
let shaper = v(ndut#shaper)
let chain = v(ndut#pole)
let output = v(ndut#shaper_out)
let ovl = v(ovl)
wrdata pulse.txt stop iin shaper chain output ovl
.endc
.end
