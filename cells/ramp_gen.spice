.subckt ramp_gen vdd vss ramp ramp_rst trim0 trim1 trim2 trim3 trim4 vbp_ramp vcp_ramp

* slope source
* one atom is the bias reference's own device at about 1 nA, half a trim step,
* so the base is 84.5 % and the trim bits are 1, 2, 4, 8 and 16 %
* 1 x 8 um atoms keep each array's weak-inversion mismatch near 0.2 %. The kit
* scales the vt draw of an m array by its whole area but gives it one width
* draw, which moves a 1 um atom's current about 0.3 %.
Xsrc_base src vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=169
Xsrc0 bit0 vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=2
Xsrc1 bit1 vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=4
Xsrc2 bit2 vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=8
Xsrc3 bit3 vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=16
Xsrc4 bit4 vbp_ramp vdd vdd sg13_lv_pmos w=1u l=8u m=32

* trim switches
Xsw0 src trim0_n bit0 vdd sg13_lv_pmos w=0.5u l=0.5u
Xsw1 src trim1_n bit1 vdd sg13_lv_pmos w=0.5u l=0.5u
Xsw2 src trim2_n bit2 vdd sg13_lv_pmos w=0.5u l=0.5u
Xsw3 src trim3_n bit3 vdd sg13_lv_pmos w=0.5u l=0.5u
Xsw4 src trim4_n bit4 vdd sg13_lv_pmos w=0.5u l=0.5u

Xtrim0_p trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xtrim0_n trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtrim1_p trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xtrim1_n trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtrim2_p trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xtrim2_n trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtrim3_p trim3_n trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xtrim3_n trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtrim4_p trim4_n trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xtrim4_n trim4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* cascode
* wide, so its vsg and the headroom it takes stay small
Xcas ramp vcp_ramp src vdd sg13_lv_pmos w=10u l=1u

* integrating capacitor, 12 pF
Xcint0 ramp vss cap_cmim w=44.7u l=44.7u
Xcint1 ramp vss cap_cmim w=44.7u l=44.7u
Xcint2 ramp vss cap_cmim w=44.7u l=44.7u
Xcint3 ramp vss cap_cmim w=44.7u l=44.7u

* reset switch
* 5 um keeps Ron near 180 ohm at ss, 1.08 V and -20 C
Xrst ramp gate vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* reset drivers
* the switch gate swings from vdd down to pump, which the falling edge of
* ramp_rst kicks 0.23 to 0.28 V below vss for the whole ramp. Its off leakage
* then drops from several nA to a few tens of pA at ff and 85 C.
Xin_p rst_n ramp_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xin_n rst_n ramp_rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* the pmos with its gate at vss keeps the pull-up's drain above vss while
* gate sits below it, which cuts the pull-up's drain leakage into pump
Xgate_p gate_up rst_n vdd vdd sg13_lv_pmos w=0.3u l=1u
Xgate_guard gate vss gate_up vdd sg13_lv_pmos w=0.3u l=0.13u
* gate_n carries vdd plus the pump depth across its oxide, 1.60 V at ff
* against the 1.65 V that the process allows, and its small area keeps the
* tunnelling current out of pump low
Xgate_n gate rst_n pump pump sg13_lv_nmos w=0.15u l=0.13u

* pump clamp
* gate drives the clamp, so pump returns to vss while the switch is on
* the short nmos leaks least in this kit, and two in series leak less again
Xclamp0 pump gate clamp_mid pump sg13_lv_nmos w=0.3u l=0.13u
Xclamp1 clamp_mid gate vss pump sg13_lv_nmos w=0.3u l=0.13u

* kick delay
* the kick must come after gate has reached pump, else the charge drains to
* vss through the clamp
Xdel0_p kick0 rst_n vdd vdd sg13_lv_pmos w=0.3u l=2u
Xdel0_n kick0 rst_n vss vss sg13_lv_nmos w=0.15u l=2u
Xdel1_p kick1 kick0 vdd vdd sg13_lv_pmos w=0.3u l=1u
Xdel1_n kick1 kick0 vss vss sg13_lv_nmos w=0.15u l=1u
Xdel2_p kick kick1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xdel2_n kick kick1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* the long first stage dumps its channel charge onto kick0 at each fast edge of
* rst_n, which threw kick0 0.45 V past the rails and put 1.8 V on the oxide of
* the next stage at ff. 20 fF on kick0 keeps that bump near 0.15 V.
Xdel_hold kick0 vss cap_cmim w=3.65u l=3.65u

* pump capacitors
* 0.26 pF of kick over 1.1 pF in all sets the depth near 0.22 vdd
Xpump_kick pump kick cap_cmim w=13u l=13u
Xpump_hold pump vss cap_cmim w=24u l=24u

* isolated p-well of the nmos on pump
Xwell pump vdd vss isolbox w=8u l=6u

* wire loads
Xw_src src vss cparasitic c=5f
Xw_gate gate vss cparasitic c=2f
Xw_pump pump vss cparasitic c=3f
Xw_rst_n rst_n vss cparasitic c=2f
Xw_kick kick vss cparasitic c=2f

.ends ramp_gen
