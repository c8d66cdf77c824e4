current: supply currents over back-to-back conversions at the typical trim code

* The comparator draws more before its signal decision than after it, so its
* average grows with the input. It is judged at the brightest input in range
* of the stated conversion (64 reset and 1024 signal codes), a 475 mV step,
* which is 950 codes after CDS; dark and 256 mV conversions are printed
* beside it. Each average runs from the end of one conversion to the end of
* the next, after a bright conversion that sets the starting state.

* supplies split by block, the reference current counted with the ramp
vdd_cmp vdd_cmp 0 {vdd}
vdd_ramp vdd_ramp 0 {vdd}
vone one 0 {vdd}
vss vss 0 0
iref vdd_ramp iref 1u

xbias vdd_ramp vss iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias
xramp vdd_ramp vss ramp ramp_rst trim0 trim1 trim2 trim3 trim4 vbp_ramp vcp_ramp ramp_gen
xcmp vdd_cmp vss pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp comparator
xload ramp vss cap_cmim w=51.64u l=51.64u

* typical trim code 16
vtrim0 trim0 vss 0
vtrim1 trim1 vss 0
vtrim2 trim2 vss 0
vtrim3 trim3 vss 0
vtrim4 trim4 vss {vdd}

* pixel: steps of 475 (start), 0, 256 and 475 mV, reset level restored in
* each conversion's first cycle
vpixel pixel_open vss pwl(0 0.8 3.9805u 0.8 4.0305u 0.325 45.0605u 0.325 45.1105u 0.8
+ 47.9405u 0.8 47.9905u 0.8 89.0205u 0.8 89.0705u 0.8 91.9005u 0.8 91.9505u 0.544
+ 132.9805u 0.544 133.0305u 0.8 135.8605u 0.8 135.9105u 0.325)
rpixel pixel_open pix 20k
cpixel pix vss 1p

* clock and controls from the tester
vclk clk_open vss pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clk_open clk 50
cclk clk vss 10f
vrst_n rst_n vss pwl(0 0 100n 0 101n {vdd})
vstart start vss pwl(0 0 1120n 0 1121n {vdd} 176.5405u {vdd} 176.5415u 0)

* conversion logic, ramp_len 1024; vlnggen takes vectors most significant bit first
aadc [clk rst_n start cmp one vss] [d_clk d_rst_n d_start d_cmp d_one d_zero] adc_in
.model adc_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
actrl [d_one d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_cmp d_start d_rst_n d_clk]
+ [d_under d_over d_valid d_cds11 d_cds10 d_cds9 d_cds8 d_cds7 d_cds6 d_cds5 d_cds4 d_cds3 d_cds2 d_cds1 d_cds0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_tx d_ramp_rst d_az] null ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/ctrl_cosim.so" delay=200p
adac [d_az d_ramp_rst d_valid d_over] [az_logic ramp_rst_logic valid over] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 input_load=1e-15 t_rise=1n t_fall=1n)
raz az_logic az 1k
rramp_rst ramp_rst_logic ramp_rst 1k

.ic v(az)={vdd} v(ramp_rst)={vdd}
.control
save v(valid) v(over) i(vdd_cmp) i(vdd_ramp)
tran 1n 177.32u 0 20n
meas tran end1 when v(valid)=0.6 rise=1
meas tran end2 when v(valid)=0.6 rise=2
meas tran end3 when v(valid)=0.6 rise=3
meas tran end4 when v(valid)=0.6 rise=4
meas tran dark_avg avg i(vdd_cmp) from=$&end1 to=$&end2
meas tran mid_avg avg i(vdd_cmp) from=$&end2 to=$&end3
meas tran bright_avg avg i(vdd_cmp) from=$&end3 to=$&end4
meas tran ramp_avg avg i(vdd_ramp) from=$&end3 to=$&end4
* a failed measure keeps no value here: each end must follow the last
if end2 le end1 or end3 le end2 or end4 le end3
  echo "conversion ends out of order"
  quit 1
end
* the bright conversion must stay in range: over rises with valid on an
* overflow and holds until the next conversion ends
let over_time = end4 + 20e-9
meas tran bright_over find v(over) at=$&over_time
if bright_over ge 0.6
  echo "the 475 mV conversion overflowed"
  quit 1
end
let comparator_ua = -bright_avg * 1e6
let comparator_dark_ua = -dark_avg * 1e6
let comparator_256mv_ua = -mid_avg * 1e6
let ramp_bias_ua = -ramp_avg * 1e6
echo "comparator_ua = $&comparator_ua"
echo "comparator_dark_ua = $&comparator_dark_ua"
echo "comparator_256mv_ua = $&comparator_256mv_ua"
echo "ramp_bias_ua = $&ramp_bias_ua"
.endc
.end
