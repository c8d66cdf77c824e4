.subckt comparator vdd vss pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp

* switch drivers
* az_n_late rises only after az_p has fallen, so the tee middles meet their
* level after the series switches have opened
XIaz1 az_n az vdd vss comparator_inverter
XIaz2 az_p az_n vdd vss comparator_inverter
XIaz3 az_n_late az_p vdd vss comparator_inverter
XNreset out1_reset_n ramp_rst az_n vdd vss comparator_nand
XIreset out1_reset out1_reset_n vdd vss comparator_inverter

* input network, top plates on the floating nodes
* cs and cr in two units each, interleaved in the drawn column; ch in six
* units of the same size, so that every unit fits the column strip
XCs1 sum pix cap_cmim w=12.87u l=12.87u
XCs2 sum pix cap_cmim w=12.87u l=12.87u
XCr1 sum ramp cap_cmim w=12.87u l=12.87u
XCr2 sum ramp cap_cmim w=12.87u l=12.87u
XCh1 hold vss cap_cmim w=12.87u l=12.87u
XCh2 hold vss cap_cmim w=12.87u l=12.87u
XCh3 hold vss cap_cmim w=12.87u l=12.87u
XCh4 hold vss cap_cmim w=12.87u l=12.87u
XCh5 hold vss cap_cmim w=12.87u l=12.87u
XCh6 hold vss cap_cmim w=12.87u l=12.87u

* auto-zero offset
* the smallest cmim (1.3 um2 of mim at least) lifts hold by about 1.7 mV
* as az opens, which puts the reset crossing 13 to 21 codes into the reset
* ramp, so a restart after a bright idle still crosses after stage 1 has
* left its reset state
XCoffset hold az_n_late cap_cmim w=1.14u l=1.15u

* auto-zero switches
* each is a tee whose middle sits on the tee level while open, so no switch
* terminal on sum or hold faces a rail (leakage at fast)
XSsum1 sum sum_tee az_p az_n vdd vss comparator_switch
XSsum2 sum_tee out1 az_p az_n vdd vss comparator_switch
XSsum3 sum_tee az_n_late tee_level vss sg13_lv_nmos w=0.15u l=0.13u
XShold1 hold hold_tee az_p az_n vdd vss comparator_switch
XShold2 hold_tee mirror az_p az_n vdd vss comparator_switch
XShold3 hold_tee az_n_late tee_level vss sg13_lv_nmos w=0.15u l=0.13u

* tee level
* the mirror node collapses while the summing node is far below hold, so the
* tee middles get a level of their own, 20 nA into a 0.15 x 60 um nmos diode
* drawn as four in series, about 20 mV under the mirror's balanced level
XMtee_source tee_level vbp_cmp vdd vdd sg13_lv_pmos w=0.3u l=12u
XMtee_level1 tee_level tee_level tee_step1 vss sg13_lv_nmos w=0.15u l=15u
XMtee_level2 tee_step1 tee_level tee_step2 vss sg13_lv_nmos w=0.15u l=15u
XMtee_level3 tee_step2 tee_level tee_step3 vss sg13_lv_nmos w=0.15u l=15u
XMtee_level4 tee_step3 tee_level vss vss sg13_lv_nmos w=0.15u l=15u

* tail, 1.6 uA
XMtail tail vbp_cmp vdd vdd sg13_lv_pmos w=1u l=4u m=8

* auto-zero boost to 4 uA
* the mirror carries it alone, so the offset that auto-zero stores is the
* one that the mirror keeps after it; a switched boost mirror of its own
* left 0.8 mV of mismatch between the two
XMboost boost vbp_cmp vdd vdd sg13_lv_pmos w=1u l=4u m=12
XMboost_sw tail az_n boost vdd sg13_lv_pmos w=1u l=0.13u

* input pair, weak inversion, in a well of its own on the tail
* 6 um2 of gate a side sets the balance of 1/f noise against gate
* leakage at fast; the well on the tail lowers vgs, and with it the leakage
* four units a side, common-centroid in the drawn pair
XM1a out1 sum tail tail sg13_lv_pmos w=1.5u l=1u
XM1b out1 sum tail tail sg13_lv_pmos w=1.5u l=1u
XM1c out1 sum tail tail sg13_lv_pmos w=1.5u l=1u
XM1d out1 sum tail tail sg13_lv_pmos w=1.5u l=1u
XM2a mirror hold tail tail sg13_lv_pmos w=1.5u l=1u
XM2b mirror hold tail tail sg13_lv_pmos w=1.5u l=1u
XM2c mirror hold tail tail sg13_lv_pmos w=1.5u l=1u
XM2d mirror hold tail tail sg13_lv_pmos w=1.5u l=1u

* mirror load
* sized for the boosted 2 uA a side, in strong inversion near its zero-tc
* point, which holds the auto-zero level at 0.48 to 0.52 V and keeps the
* summing node above 0.23 V over the span
XM3 out1 mirror vss vss sg13_lv_nmos w=1.25u l=10u
XM4 mirror mirror vss vss sg13_lv_nmos w=1.25u l=10u

* summing-node clamp
* while the summing node sits below hold, out1 would rise to the tail and put
* m1 in triode with its whole gate swing across the oxide; once the tail is
* within about 0.2 V of out1 the sense device lets go of clamp_sense and the
* clamp takes the tail current from out1, so m1 stays saturated with the tail
* a weak-inversion vgs above the summing node; the clamp is off at a decision,
* where out1 sits about 0.4 V below the tail
XMclamp_bias clamp_bias vbp_cmp vdd vdd sg13_lv_pmos w=0.3u l=12u
XMclamp_mirror clamp_bias clamp_bias vss vss sg13_lv_nmos w=0.3u l=2u
XMclamp_sink clamp_sense clamp_bias vss vss sg13_lv_nmos w=0.15u l=2u
XMclamp_sense clamp_sense out1 tail vdd sg13_lv_pmos w=3u l=0.15u
XMclamp vss clamp_sense out1 tail sg13_lv_pmos w=4u l=0.3u

* stage-1 output reset
* out1 is shorted to the tail, its not-crossed level, which leaves the tail
* current and the mirror where they are
XMreset out1 out1_reset_n tail vdd sg13_lv_pmos w=0.5u l=0.13u

* stage 2 and band limit
* xm9's current flows through xm8 until the decision, so it is 0.2 uA, which
* keeps the average over a bright conversion under the 2 uA of the
* specification; cbl sets t_i by the 0.2 uA slew. xm8 is narrow and long, so
* that it trips at 0.2 uA with out1 high, which leaves more of the reset
* window after the reset decision, and still below the level to which the
* clamp holds out1 at every corner, with 0.9 um2 of gate on out1
XM8 out2 out1 vss vss sg13_lv_nmos w=0.15u l=6u
XM9 out2 vbp_cmp2 vdd vdd sg13_lv_pmos w=1u l=4u
XMclear out2 out1_reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XCbl1 out2 vss cap_cmim w=12u l=12u
XCbl2 out2 vss cap_cmim w=12u l=12u

* buffer
* the weak pmos grows with the supply as the nmos threshold falls, so the
* first inverter trips at 0.28 to 0.35 V over the corners, lowest at fast,
* where the reset window is shortest; it draws under 0.6 uA while out2 slews
* through it
XMbuffer_p out2_n out2 vdd vdd sg13_lv_pmos w=0.15u l=10u
XMbuffer_n out2_n out2 vss vss sg13_lv_nmos w=0.3u l=3u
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
