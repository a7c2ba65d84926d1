* amprel_rx recovery: a 5 uA return after 300 uA, 1 mA and 70 uA returns, returns of 5 and 10 mA, and returns near the threshold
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

* returns: 0.5 ns edges, 2.5 ns at half height, the gap counted from start to start
* Every case starts 200 ns after the last, and the cases that need a settled chain
* come first. The 20 ns pairs and the 10 mA return are the stretch cases.
* 70 uA is about the largest return that the input clamp leaves alone, so it is
* the slowest to recover.
* Returns near the threshold come 100 ns apart, because their tails are linear and small.
.param gap=30n short=20n late=40n
iin 0 apd_source pwl(0 0
+ 40n 0 40.5n 5u 42.5n 5u 43n 0
+ 240n 0 240.5n 300u 242.5n 300u 243n 0
+ {240n + gap} 0 {240.5n + gap} 5u {242.5n + gap} 5u {243n + gap} 0
+ 440n 0 440.5n 1m 442.5n 1m 443n 0
+ {440n + gap} 0 {440.5n + gap} 5u {442.5n + gap} 5u {443n + gap} 0
+ 640n 0 640.5n 70u 642.5n 70u 643n 0
+ {640n + gap} 0 {640.5n + gap} 5u {642.5n + gap} 5u {643n + gap} 0
+ 840n 0 840.5n 5m 842.5n 5m 843n 0
+ 1040n 0 1040.5n 300u 1042.5n 300u 1043n 0
+ {1040n + short} 0 {1040.5n + short} 5u {1042.5n + short} 5u {1043n + short} 0
+ 1240n 0 1240.5n 1m 1242.5n 1m 1243n 0
+ {1240n + short} 0 {1240.5n + short} 5u {1242.5n + short} 5u {1243n + short} 0
+ 1440n 0 1440.5n 10m 1442.5n 10m 1443n 0
+ 1640n 0 1640.5n 2.5u 1642.5n 2.5u 1643n 0
+ 1740n 0 1740.5n 3u 1742.5n 3u 1743n 0
+ 1840n 0 1840.5n 3.5u 1842.5n 3.5u 1843n 0
+ 1940n 0 1940.5n 4u 1942.5n 4u 1943n 0
+ 2040n 0 2040.5n 300u 2042.5n 300u 2043n 0
+ {2040n + late} 0 {2040.5n + late} 3.5u {2042.5n + late} 3.5u {2043n + late} 0
+ 2240n 0 2240.5n 300u 2242.5n 300u 2243n 0
+ {2240n + late} 0 {2240.5n + late} 2.5u {2242.5n + late} 2.5u {2243n + late} 0)
vreturn apd_source apd 0
xbump apd in apd_bump

xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) i(vreturn) v(in) v(xdut.vldo) v(xdut.xafe.g2_out)
tran 0.1n 2400n
let vdd = v(vdd)
let stop = v(stop)
let iin = i(vreturn)
let vin = v(in)
let vldo = v(xdut.vldo)
let g2_out = v(xdut.xafe.g2_out)
wrdata recovery.txt vdd stop iin vin vldo g2_out
.endc
.end
