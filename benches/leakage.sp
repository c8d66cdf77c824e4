leakage: net leakage of the summing node against hold, auto-zero open

Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias

* pixel at its reset level, ramp held in reset
Vpixel pixel_level 0 0.8
Rpixel pixel_level pix 20k
Cpixel pix 0 1p
Rramp ramp 0 300
Cramp ramp 0 16.1p

Vaz az 0 {vdd}
Vramp_rst ramp_rst 0 {vdd}
Xcmp vdd 0 pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp comparator
Ccmp cmp 0 5f

* forcing sources on both floating gates
* the series resistors start open, so the first operating point is the
* auto-zero loop's own; the branch currents are the leakage into each node
Vsum sum_force 0 0
Rsum sum_force xcmp.sum 1e15
Vhold hold_force 0 0
Rhold hold_force xcmp.hold 1e15

.control
save v(vdd) v(xcmp.sum) v(xcmp.hold) v(cmp) i(vsum) i(vhold)

* auto-zero level, tail boost on
op
let stored = v(xcmp.hold)
let half = v(vdd) / 2
set stored = "$&stored"
set half = "$&half"
echo "stored_hold_v = $stored"

* az open and the ramp released, both gates forced from the stored level
alter vaz dc = 0
alter vramp_rst dc = 0
alter rsum = 1
alter rhold = 1
alter vhold dc = $stored
let low = $stored - 0.04
let high = $stored + 0.04
dc vsum $&low $&high 0.2m
meas dc balance when v(cmp)=$half rise=1
let offset_mv = (balance - $stored) * 1e3
echo "balance_offset_mv = $&offset_mv"

* the span: from balance down to 0.25 V below it
let bottom = balance - 0.25
set bottom = "$&bottom"
set balance = "$&balance"
dc vsum $bottom $balance 1m
let net = i(vsum) - i(vhold)
let net_pa = abs(net) * 1e12
meas dc worst_net max net_pa
let difference_pa = worst_net
meas dc sum_bottom find i(vsum) at=$bottom
meas dc hold_bottom find i(vhold) at=$bottom
meas dc net_top find net at=$balance
let balance_pa = net_top * 1e12
echo "balance_pa = $&balance_pa"
let sum_bottom_pa = sum_bottom * 1e12
let hold_bottom_pa = hold_bottom * 1e12
echo "difference_pa = $&difference_pa"
echo "sum_bottom_pa = $&sum_bottom_pa"
echo "hold_bottom_pa = $&hold_bottom_pa"
.endc
.end
