* amprel_rx loop gains, each loop opened by a tian probe
* amprel_afe ties rgc_gb, g1_sum and g2_sum, so its children are placed here with the same wiring and the ties opened
.include ../cells/amprel_rgc.spice
.include ../cells/amprel_gain.spice
.include ../cells/amprel_shaper.spice
.include ../cells/amprel_stop.spice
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

xbump apd in apd_bump

* bias and ldo, as in amprel_rx
xbias vdd vldo 0 ibias ldo_en nb iofs iref itail amprel_bias
xldo vdd 0 vldo ldo_en iref itail fb fbin amprel_ldo
cw_vldo vldo 0 40f
cw_nb nb 0 20f
cw_iofs iofs 0 20f

* receive chain, as in amprel_afe
xrgc in rgc_out nb rgc_gb rgc_gcg ovl_sense vldo 0 amprel_rgc
xcc1 g1_in rgc_out sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xgain1 g1_in g1_out g1_sum g1_gate vldo 0 amprel_gain
xcc2 g2_in g1_out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xgain2 g2_in g2_out g2_sum g2_gate vldo 0 amprel_gain
xrofs iofs g2_sum 0 sky130_fd_pr__res_high_po w=0.35 l=9.07
xshaper g2_out sh_out vldo 0 amprel_shaper
xstop sh_out ovl_sense stop_en ldo_en rst_n stop mask ovl vdd 0 amprel_stop
* wiring of the drawn core, rounded from its extraction
cw_in in 0 14f
cw_rgc rgc_out 0 26f
cw_g1 g1_out 0 39f
cw_g1f g1_out g1_sum 1.7f
cw_g2in g2_in 0 8f
cw_g2 g2_out 0 7f
cw_g2f g2_out g2_sum 5f
xtdc stop vbench tdc_load
xflag ovl vbench flag_load

* probes: v(b) - v(a) is the injected voltage, the current goes into b
vp_ldo fbin fb dc 0 ac 0
ip_ldo 0 fbin dc 0 ac 0
vp_booster rgc_gcg rgc_gb dc 0 ac 0
ip_booster 0 rgc_gcg dc 0 ac 0
vp_gain1 g1_gate g1_sum dc 0 ac 0
ip_gain1 0 g1_gate dc 0 ac 0
vp_gain2 g2_gate g2_sum dc 0 ac 0
ip_gain2 0 g2_gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

alter @vp_ldo[acmag] = 1
ac dec 40 1e3 1e11
let ldo_va = v(fb)
let ldo_vb = v(fbin)
alter @vp_ldo[acmag] = 0
alter @ip_ldo[acmag] = 1
ac dec 40 1e3 1e11
let ldo_ip = i(vp_ldo)
alter @ip_ldo[acmag] = 0

alter @vp_booster[acmag] = 1
ac dec 40 1e3 1e11
let booster_va = v(rgc_gb)
let booster_vb = v(rgc_gcg)
alter @vp_booster[acmag] = 0
alter @ip_booster[acmag] = 1
ac dec 40 1e3 1e11
let booster_ip = i(vp_booster)
alter @ip_booster[acmag] = 0

alter @vp_gain1[acmag] = 1
ac dec 40 1e3 1e11
let gain1_va = v(g1_sum)
let gain1_vb = v(g1_gate)
alter @vp_gain1[acmag] = 0
alter @ip_gain1[acmag] = 1
ac dec 40 1e3 1e11
let gain1_ip = i(vp_gain1)
alter @ip_gain1[acmag] = 0

alter @vp_gain2[acmag] = 1
ac dec 40 1e3 1e11
let gain2_va = v(g2_sum)
let gain2_vb = v(g2_gate)
alter @vp_gain2[acmag] = 0
alter @ip_gain2[acmag] = 1
ac dec 40 1e3 1e11
let gain2_ip = i(vp_gain2)

let ldo_va = ac1.ldo_va
let ldo_vb = ac1.ldo_vb
let ldo_ip = ac2.ldo_ip
let booster_va = ac3.booster_va
let booster_vb = ac3.booster_vb
let booster_ip = ac4.booster_ip
let gain1_va = ac5.gain1_va
let gain1_vb = ac5.gain1_vb
let gain1_ip = ac6.gain1_ip
let gain2_va = ac7.gain2_va
let gain2_vb = ac7.gain2_vb
wrdata loops.txt ldo_va ldo_vb ldo_ip booster_va booster_vb booster_ip gain1_va gain1_vb gain1_ip gain2_va gain2_vb gain2_ip
.endc
.end
