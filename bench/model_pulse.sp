* amprel_rx or its model on detector returns
$includes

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

* returns: 0.5 ns edges, 2.5 ns at half height, 60 ns apart
iin 0 apd_source pwl($returns)
vreturn apd_source apd 0
xbump apd in apd_bump

$dut
xtdc stop vbench tdc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$load
save v(stop) v(ovl) i(vreturn) $shaper $output
tran $step $finish
let stop = v(stop)
let iin = i(vreturn)
let shaper = $shaper
let output = $output
let ovl = v(ovl)
wrdata pulse.txt stop iin shaper output ovl
.endc
.end
