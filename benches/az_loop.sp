auto-zero loop gain of the comparator

Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp_cmp vbp_cmp2 vbp_ramp vcp_ramp bias

* pixel column
Vpixel pixel_level 0 0.9
Rpixel pixel_level pix 20k
Cpixel pix 0 1p

* ramp generator held in reset at trim code 15, with the neighbours' load
Xramp vdd 0 ramp ramp_rst trim0 trim1 trim2 trim3 trim4 vbp_ramp vcp_ramp ramp_gen
Xload ramp 0 cap_cmim w=51.64u l=51.64u
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0

* auto-zero closed; with az high the comparator ignores ramp_rst
Vaz az 0 {vdd}
Vramp_rst ramp_rst 0 {vdd}
Xcmp vdd 0 pix ramp az ramp_rst vbp_cmp vbp_cmp2 cmp comparator
Ccmp cmp 0 5f

* test currents on the summing node and the stage-1 output
* the loop closes inside the comparator, so it is not cut; two injections
* give the 2x2 impedance matrix of these nodes, and the return ratio of the
* input pair follows from it with the switch path taken as reciprocal
Isum 0 xcmp.sum dc 0 ac 1
Iout1 0 xcmp.out1 dc 0 ac 0

.control
ac dec 40 1k 1g
let z11 = v(xcmp.sum)
let z21 = v(xcmp.out1)
set first = $curplot

alter isum acmag=0
alter iout1 acmag=1
ac dec 40 1k 1g
let z11 = {$first}.z11
let z21 = {$first}.z21
let z12 = v(xcmp.sum)
let z22 = v(xcmp.out1)

* admittances, forward part of the pair, return ratio
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let gfwd = y21 - y12
let loop = -gfwd * y12 / (y11 * y22 - y12 * y12)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi

meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg at=f_unity
let pm = 180 + deg_unity
echo "phase_margin_deg = $&pm"
.endc
.end
