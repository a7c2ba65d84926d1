* amprel_rx on a train of returns near the threshold, with the input noise injected
$includes

* circuit of the pulse testbench, taken from bench/pulse.sp without its returns
$circuit

* returns: 0.5 ns edges, 2.5 ns at half height
iin 0 apd_source pwl($returns)

* input noise, a seeded current into the detector node, where the ac testbench drives its source
.include $noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(stop) i(vreturn) v(xdut.xafe.g2_out)
tran 0.1n $finish
let vdd = v(vdd)
let stop = v(stop)
let iin = i(vreturn)
let g2_out = v(xdut.xafe.g2_out)
wrdata trains.txt vdd stop iin g2_out
.endc
.end
