* amprel_rx model, small signal at the shaper input and noise at the input
.include $root/bench/fixtures.spice
$model

vdd vdd 0 $vdd
vrst rst_n 0 $vdd
vldo_en ldo_en 0 $vdd
vstop_en stop_en 0 $vdd
ibias 0 ibias 10u
ireturn 0 apd dc 0 ac 1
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
op
ac dec 40 1e4 1e10
let g2_out = v(ndut#pole)
let vin = v(in)
let iin = i(v.xbump.vpin)
wrdata ac.txt g2_out vin iin
* ngspice gives no noise at the inner nodes of an OSDI device, so the noise is taken at IN,
* which alone drives the chain, and carried to the shaper input by the ratio of the ac run
noise v(in) ireturn dec 40 1e5 1e10
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
