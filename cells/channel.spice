* cinder-slope channel: bias, ramp generator and comparator

.subckt channel vdd vss iref pix ramp az ramp_rst trim0 trim1 trim2 trim3 trim4 cmp
xbias vdd vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias
xramp vdd vss ramp ramp_rst trim0 trim1 trim2 trim3 trim4 vbp_ramp vcp_ramp ramp_gen
xcmp vdd vss pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp comparator

* estimated wire loads between the blocks
xw_ramp ramp vss cparasitic c=20f
xw_vbp_cmp vbp_cmp vss cparasitic c=5f
xw_vbp_cmp2 vbp_cmp2 vss cparasitic c=5f
xw_vbp_ramp vbp_ramp vss cparasitic c=5f
xw_vcp_ramp vcp_ramp vss cparasitic c=5f
xw_cmp cmp vss cparasitic c=5f
.ends channel
