.subckt comparator vdd vss pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp

* switch drivers
* az_n_late rises only after az_p has fallen, so the hold tee middle meets
* the level node after the series switch has opened
XIaz1 az_n az vdd vss comparator_inverter
XIaz2 az_p az_n vdd vss comparator_inverter
XIaz3 az_n_late az_p vdd vss comparator_inverter
XNreset out1_reset_n ramp_rst az_n vdd vss comparator_nand
XIreset out1_reset out1_reset_n vdd vss comparator_inverter

* input network, top plates on the floating nodes
* cs and cr in two units each, for a common-centroid array
XCs1 sum pix cap_cmim w=12.87u l=12.87u
XCs2 sum pix cap_cmim w=12.87u l=12.87u
XCr1 sum ramp cap_cmim w=12.87u l=12.87u
XCr2 sum ramp cap_cmim w=12.87u l=12.87u
XCh1 hold vss cap_cmim w=18.2u l=18.2u
XCh2 hold vss cap_cmim w=18.2u l=18.2u

* auto-zero offset
* the smallest cmim lifts hold by about 2.3 mV as az opens, so stage 1 has
* left its reset state before the reset decision
* 1.15 um, because 1.14 x 1.14 is under the smallest MIM area that the layout rules allow
XCoffset hold az_n_late cap_cmim w=1.14u l=1.15u

* auto-zero level and replica bias, 0.2 uA
* a long nmos diode near its zero-tc point holds about 0.45 V at every corner,
* which keeps the summing node above 0.2 V over the span
XMlevel_source level vbp_cmp vdd vdd sg13_lv_pmos w=1u l=4u
XMlevel level level vss vss sg13_lv_nmos w=0.3u l=20u

* auto-zero target of the summing node, 4 uA during auto-zero
* twenty copies of the level diode at its current density take the charge
* that the summing node dumps when the pixel returns from a bright row, so
* the level itself is never disturbed; while az is open the target is tied
* to the level, which keeps the sum switch off with no voltage across it
XMtarget_sw target_top az_n vdd vdd sg13_lv_pmos w=4u l=0.13u
XMtarget_source target vbp_cmp target_top vdd sg13_lv_pmos w=1u l=4u m=20
XMtarget target target target_n vss sg13_lv_nmos w=0.3u l=20u m=20
XMtarget_nsw target_n az_p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtarget_hold target az_n_late level vss sg13_lv_nmos w=0.3u l=0.13u

* auto-zero switches
* sum is sampled on the target node; hold closes the loop around stage 1, and
* its tee middle sits on the level node while open, so no switch terminal on
* sum or hold faces a rail (leakage at fast)
XSsum sum target az_p az_n vdd vss comparator_switch
XShold1 hold hold_tee az_p az_n vdd vss comparator_switch
XShold2 hold_tee out1 az_p az_n vdd vss comparator_switch
XShold3 hold_tee az_n_late level vss sg13_lv_nmos w=0.3u l=0.13u

* tail, 1.2 uA
XMtail tail vbp_cmp vdd vdd sg13_lv_pmos w=1u l=4u m=6

* auto-zero boost to 3.6 uA
* the mirror grows with the tail, so the stored level and the headroom at slow stay put
XMboost boost vbp_cmp vdd vdd sg13_lv_pmos w=1u l=4u m=12
XMboost_sw tail az_n boost vdd sg13_lv_pmos w=1u l=0.13u
XM3b out1 mirror boost3 vss sg13_lv_nmos w=2u l=8u m=2
XM4b mirror mirror boost4 vss sg13_lv_nmos w=2u l=8u m=2
XM3b_sw boost3 az_p vss vss sg13_lv_nmos w=0.5u l=0.13u
XM4b_sw boost4 az_p vss vss sg13_lv_nmos w=0.5u l=0.13u

* input pair, weak inversion, two units a side for a common-centroid layout
* sum drives the diode side of the mirror, so M1 stays saturated however far
* the summing node sits below hold; the well is tied to the tail, which lowers
* vsg and with it the gate leakage at fast
XM1a mirror sum tail tail sg13_lv_pmos w=2u l=1u
XM1b mirror sum tail tail sg13_lv_pmos w=2u l=1u
XM2a out1 hold tail tail sg13_lv_pmos w=2u l=1u
XM2b out1 hold tail tail sg13_lv_pmos w=2u l=1u
XMdummy mirror hold mirror tail sg13_lv_pmos w=2u l=0.13u

* mirror load
* moderate inversion keeps the diode low enough that M1 keeps 0.1 V across
* it with the summing node 0.25 V down
XM3 out1 mirror vss vss sg13_lv_nmos w=2u l=8u
XM4 mirror mirror vss vss sg13_lv_nmos w=2u l=8u

* stage-1 output reset
* out1 is pulled to ground, its not-crossed level
XMreset out1 out1_reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage-1 current inverter
* a copy of the level diode turns out1 into a current that reaches 0.2 uA
* exactly at the auto-zero level; its limit of 0.4 uA sets the stage-2 slew
XMinvert invert_diode out1 invert_limit vss sg13_lv_nmos w=0.45u l=20u
XMinvert_limit invert_limit level vss vss sg13_lv_nmos w=0.3u l=20u m=2
XMinvert_diode invert_diode invert_diode vdd vdd sg13_lv_pmos w=1u l=1u

* stage 2 and band limit
* twice the inverter current against a 0.4 uA copy of the level diode, so
* out2 rises at the decision and slews at 0.4 uA into cbl, which sets t_i
XM8 out2 invert_diode vdd vdd sg13_lv_pmos w=1u l=1u m=2
XM9 out2 level vss vss sg13_lv_nmos w=0.3u l=20u m=2
XMclear out2 out1_reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XMclear_az out2 az_p vss vss sg13_lv_nmos w=0.3u l=0.13u
XCbl out2 vss cap_cmim w=18.2u l=18.2u

* buffer
* the first stage is a copy of the level diode against a copy of its 0.2 uA,
* so stage 2 trips at the auto-zero level and t_i follows Cbl and the level
XMbuffer_load out2_n vbp_cmp2 vdd vdd sg13_lv_pmos w=1u l=4u
XMbuffer_n out2_n out2 vss vss sg13_lv_nmos w=0.3u l=20u
XIbuffer cmp out2_n vdd vss comparator_inverter

.ends comparator

.subckt comparator_inverter out in vdd vss
XMp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends comparator_inverter

.subckt comparator_nand out a b vdd vss
XMpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMna out a stack vss sg13_lv_nmos w=0.6u l=0.13u
XMnb stack b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends comparator_nand

.subckt comparator_switch a b on on_n vdd vss
XMn a on b vss sg13_lv_nmos w=0.3u l=0.13u
XMp a on_n b vdd sg13_lv_pmos w=0.3u l=0.13u
.ends comparator_switch
