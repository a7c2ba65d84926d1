* tian probe on a known resistive loop
* inverting gain of 10 behind 1k drives 9k through the probe, so T = 9 at dc
* and a 1 ns pole in the amplifier gives a single-pole loop
e1 int 0 0 b 10
r1 int amp 1k
c1 amp 0 1p
r2 amp a 1
vp b a dc 0 ac 1
ip 0 b dc 0 ac 0
rb b 0 9k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e5 1e11
let probe_va = v(a)
let probe_vb = v(b)
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 20 1e5 1e11
let probe_ip = i(vp)
let probe_va = ac1.probe_va
let probe_vb = ac1.probe_vb
wrdata tian.txt probe_va probe_vb probe_ip
.endc
.end
