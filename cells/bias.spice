.subckt bias vdd vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp

* reference stack
* the cascode diode on top holds every mirror drain at the bottom diode's own
* vgs, so the 1:5 ratios hold for any drain above about 0.45 V
Xref_cas iref iref ref_mid vss sg13_lv_nmos w=1u l=4u m=5

* the bottom diode is five separate 2 x 50 um units near gm/id of 11, and each
* copy is one more unit, so the ramp's copy matches the reference to about
* 0.5 % where a 1 x 4 um copy in weak inversion missed it by 4 %
Xref_bot0 ref_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u
Xref_bot1 ref_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u
Xref_bot2 ref_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u
Xref_bot3 ref_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u
Xref_bot4 ref_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u

* comparator bias, 0.2 uA each
Xcmp_pd vbp_cmp vbp_cmp vdd vdd sg13_lv_pmos w=1u l=4u
Xcmp_cas vbp_cmp iref cmp_mid vss sg13_lv_nmos w=1u l=4u
Xcmp_bot cmp_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u

Xcmp2_pd vbp_cmp2 vbp_cmp2 vdd vdd sg13_lv_pmos w=1u l=4u
Xcmp2_cas vbp_cmp2 iref cmp2_mid vss sg13_lv_nmos w=1u l=4u
Xcmp2_bot cmp2_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u

* ramp source reference, 197 atoms of the ramp's own source at 0.2 uA
Xramp_pd vbp_ramp vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=197
Xramp_cas vbp_ramp iref ramp_mid vss sg13_lv_nmos w=1u l=4u
Xramp_bot ramp_mid ref_mid vss vss sg13_lv_nmos w=2u l=50u

* ramp cascode level
* a long diode in moderate inversion sits 0.25 to 0.33 V above the
* cascode's own vsg, which leaves the ramp source that much drain headroom
Xcasc_pd vcp_ramp vcp_ramp vdd vdd sg13_lv_pmos w=0.5u l=10u
Xcasc_bot vcp_ramp ref_mid vss vss sg13_lv_nmos w=2u l=50u
Xcasc_dec vcp_ramp vss cap_cmim w=10u l=10u

* wire loads
Xw_ref_mid ref_mid vss cparasitic c=2f
Xw_cmp_mid cmp_mid vss cparasitic c=1f
Xw_cmp2_mid cmp2_mid vss cparasitic c=1f
Xw_ramp_mid ramp_mid vss cparasitic c=1f

.ends bias
