.subckt amprel_rx IN IBIAS VDD VSS RST_N LDO_EN STOP_EN STOP MASK OVL
xbias VDD vldo VSS IBIAS LDO_EN nb iofs iref itail amprel_bias
xldo VDD VSS vldo LDO_EN iref itail fb fb amprel_ldo
xafe IN nb iofs vldo VDD VSS RST_N LDO_EN STOP_EN STOP MASK OVL amprel_afe

* wire estimates
cw_vldo vldo VSS 40f
cw_nb nb VSS 20f
cw_iofs iofs VSS 20f
.ends amprel_rx
