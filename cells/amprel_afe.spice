.include amprel_rgc.spice
.include amprel_gain.spice
.include amprel_shaper.spice
.include amprel_stop.spice

.subckt amprel_afe IN NB IOFS VLDO VDD VSS RST_N LDO_EN STOP_EN STOP MASK OVL

* input stage, booster loop closed on rgc_gb
xrgc IN rgc_out NB rgc_gb rgc_gb ovl_sense VLDO VSS amprel_rgc

* gain stages
* top plate first, bottom plates on the driven side
Xcc1 g1_in rgc_out sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xgain1 g1_in g1_out g1_sum g1_sum VLDO VSS amprel_gain
Xcc2 g2_in g1_out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xgain2 g2_in g2_out g2_sum g2_sum VLDO VSS amprel_gain

* threshold offset
* Carries only the offset current, so it drops about 30 mV. It keeps the wire
* capacitance of the offset line off the summing node.
Xrofs IOFS g2_sum VSS sky130_fd_pr__res_high_po w=0.35 l=9.07

* shaper and stop
xshaper g2_out sh_out VLDO VSS amprel_shaper
xstop sh_out ovl_sense STOP_EN LDO_EN RST_N STOP MASK OVL VDD VSS amprel_stop

.ends
