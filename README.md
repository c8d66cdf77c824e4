# Cinder-slope

Cinder-slope is a 10-bit single-slope ADC channel for the column readout of a
global-shutter image sensor on IHP SG13G2. It converts a pixel's reset and
signal levels with digital correlated double sampling over a 512 mV span
(0.5 mV LSB), counting a 25 MHz clock on both edges. A conversion of 64 reset
and 1024 signal codes takes 43.96 us back to back. The analog blocks are
hand-written SPICE on sg13_lv devices and cap_cmim capacitors, and the
conversion logic is synthesisable SystemVerilog, simulated with the analog
blocks in ngspice through d_cosim and Verilator.

The pixel and the ramp are summed on one gate of a subthreshold PMOS pair
through two equal MIM capacitors, and the other gate holds its auto-zero level.
Every decision therefore happens with the summing node back at its auto-zero
level, so the pair needs no common-mode range over the span and the decision
delay cancels in the CDS subtraction. The comparator is sized for noise by a
transient-based AC estimate taken at the decision bias, because ngspice
devices are silent in a transient. While the summing node sits below hold, a
clamp takes the tail current from the pair's output, so the summing node's
device stays saturated and its gate leakage stays small.
It is the drawn core of the channel: it is laid out from the kit's PCells and
simulated from its extraction, while the ramp generator and the bias block are
simulated from their schematics.

```
               iref 1 uA
                  |
             +---------+   vbp_cmp, vbp_cmp2       +-------------------------+
             |  bias   |-------------------------->|       comparator        |
             +---------+                           |                         |
                  | vbp_ramp, vcp_ramp    pix ---->| Cs 0.5p --+             |
                  v                                |           +- sum -> M1  |
 trim[4:0] -> +----------+  ramp (+4 pF) -------->| Cr 0.5p --+     stage 1 |-> stage 2 -> buffer -> cmp
 ramp_rst --> | ramp_gen |                         | Ch 1.5p ---- hold -> M2 |
              +----------+         az, ramp_rst -->| auto-zero switches      |
                                                   +-------------------------+
 clk, rst_n, start, ramp_len[10:0], cmp --> [ ctrl ] --> az, ramp_rst, tx, code[9:0], cds[11:0], valid, over, under
```

## Results

Every figure below comes from `.ci/run` in a clean clone of commit 5d721c4 on
2026-12-21 (`signoff run` on both configurations, 16.5 minutes on 8 cores,
99 core-minutes). The comparator is simulated from its extracted layout in
every row, and the ramp generator and the bias block from their schematics.
The model rows come from the timed real-number model with its parameters
measured on that netlist at the same corner, and the logic rows from Icarus
and the stock OpenROAD flow. The noise figures are transient-based AC
estimates at the decision bias, because ngspice devices are silent in a
transient. The datasheet (`doc/datasheet.rst`) holds the same figures as
electrical characteristics.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| function: worst code error of four conversions (LSB) | at most 12 | 0 | 2 | 1 | met |
| function_typical (LSB) | at most 7 | 0 | | | met |
| conversion_time, back to back (us) | at most 44 | 43.96 | | | met |
| noise_cds, worst CDS interval from dark to full scale, estimate at the decision bias (uVrms) | at most 200 | 142.3 | 123.0 | 165.5 | met |
| noise_cds_margin, the project's own row (uVrms) | at most 170 | 142.3 | 123.0 | 165.5 | met |
| noise_cds_stretch (uVrms) | at most 120 | 142.3 | 123.0 | 165.5 | missed (stretch, gates nothing) |
| dark_code_mean, 20 mismatch samples (LSB) | -1 to 1 | 0.05 | 0.10 | 0.10 | met |
| dark_code_sigma, 20 mismatch samples (LSB) | at most 0.7 | 0.39 | 0.31 | 0.45 | met |
| reset_margin, least of 20 mismatch samples, the project's own row (codes) | at least 12 | 16.1 | 20.8 | 13.2 | met |
| az_loop_stability, phase margin (deg) | at least 60 | 101.6 | 69.1 | 101.0 | met |
| slope_trimmed (%) | -1 to 1 | +0.05 | -0.16 | -0.15 | met |
| ramp_inl (LSB) | at most 0.5 | 0.092 | 0.100 | 0.044 | met |
| step_20mv (LSB) | 37 to 43 | 40 | 40 | 40 | met |
| current_comparator, averaged over a conversion of a 475 mV step, the worst input in range (uA) | at most 2 | 1.89 | | | met |
| current_ramp_bias, reference included (uA) | at most 8 | 2.03 | | | met |
| model_agreement, model against transistors for the 20 mV step (LSB) | at most 1 | 0 | 0 | 0 | met |
| logic_bench, failed checks | 0 | 0 | | | met |
| logic_bench_checks, conversions checked | at least 100 | 265 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup_slack, worst of slow and fast with a 5 % derate (ns) | at least 0 | 1.689 | | | met |
| flow_hold_slack, worst of slow and fast with a 5 % derate (ns) | at least 0 | 0.099 | | | met |
| gain_remainder, gain error of the full-scale conversions less the trimmed slope error, the project's own row (%) | -0.25 to 0.25 | +0.04 | +0.04 | -0.09 | met |
| restart_after_bright, the project's own row (LSB) | 37 to 43 | 40 | 39 | 40 | met |
| power_up_step, the project's own row, first conversion 20 us after the supply begins to rise (LSB) | 37 to 43 | 40 | 40 | 40 | met |
| ramp_oxide, the project's own row (V) | at most 1.65 | 1.46 | 1.32 | 1.60 | met |
| ramp_mismatch_sigma, 10 samples, the project's own row (%) | at most 1 | | 0.64 | 0.58 | met |
| ramp_trim_margin, 10 samples, mean less 3 sigma, the project's own row (codes) | at least 0 | | 2.29 | 3.78 | met |
| az_leakage, net leakage of sum and hold over the span, the project's own row (pA) | at most 15 | 2.96 | 1.07 | 11.44 | met |

`signoff run` ended SIGNOFF PASS on `signoff/cinder_slope.toml` and SIGNOFF
OPEN on `signoff/comparator.toml`, whose one row waits for the bias block and
the ramp generator to be drawn (see Open items). The same run printed these
figures beside the rows.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| trim code chosen by the search | 16 | 26 | 5 |
| slope error at mid code 16, untrimmed (%) | +0.05 | -9.19 | +12.20 |
| codes for 500 mV (1088), 256 mV (1024), 475 mV (1024) and the 20 mV restart | 1000, 512, 950, 40 | 1002, 513, 952, 39 | 1001, 513, 951, 40 |
| gain error of the 500 mV and 475 mV conversions (%) | -0.04, -0.01 | +0.18, +0.21 | +0.06, +0.09 |
| input range at ramp_len 1024 (codes) | 975 | 981 | 969 |
| ramp_len that covers 512 mV | 1073 | 1067 | 1079 |
| comparator current averaged over a dark, a 256 mV and a 475 mV conversion (uA) | 1.71, 1.81, 1.89 | | |
| t_i, decision delay (us) | 1.05 | 1.18 | 1.00 |
| tau_o, stage-2 time constant at the decision bias (us) | 1470 | 1530 | 22.2 |
| stage 2 at the operating point and its trip level (V) | 0.3375, 0.3375 | 0.3759, 0.3759 | 0.2915, 0.2915 |
| noise after CDS at the dark interval (uVrms) | 124.9 | 105.3 | 147.6 |
| row noise after CDS from the ramp, worst interval and dark (uVrms) | 157.7, 31.4 | 155.1, 29.1 | 175.2, 35.4 |
| step bench: 1-code and 2-code inputs (cds), reset crossing code, latency L (codes) | 1, 2, 14.6, 26.8 | 1, 2, 10.1, 30.0 | 1, 2, 19.3, 25.5 |
| power-up: start of the first conversion that reads the step (us after the supply begins to rise) | 20.0 | 20.0 | 11.9 |
| model: INL and DNL over the span, noise off, 4096 points (LSB) | 0.14, 0.25 | 0.13, 0.25 | 0.13, 0.25 |
| comparator.area_um2 (um2) | 4380 | | |

The input range at ramp_len 1024 is 969 codes at worst, so a full 512 mV span
needs ramp_len 1079 (46.2 us). After a 2 us supply rise the bias reference
charges from the 1 uA reference alone, so the stated wait before the first
conversion is 20 us. The model's INL and DNL in the bench are the sweep's own
resolution (a quarter code), and the long sweep (`make model-sweep`, recorded
in `doc/model_sweep.rst`) puts them at 0.047 and 0.062 LSB at worst. At the
decision bias the dominant pole of stage 2 sits near 110 Hz at typical and
slow and near 7 kHz at fast, so tau_o is far longer than t_i everywhere and
the window H_OTA H_W tends to one of length t_i.

The estimate takes .noise at the node voltages that the conversion transient
had when cmp rose, with stage 2 held at that level, and refers the output
spectrum to the input through the full measured response up to 2 MHz, as the
noise analysis section of the transient-based AC noise paper (Jung et al.)
does. The seeded transient reference in `doc/noise_reference.rst` (`make
noise-reference`) was made at commit 42b2716, and its figures are of the
comparator and the estimator of that commit; no reference of the present
comparator, at dark or at full scale, has been recorded. The ramp's own noise
is row noise, common to every column, and at full scale it is as large as the
comparator's; it is listed in `signoff/pending`.

## Comparator layout

The comparator is the drawn core, laid out as a column strip of 20.0 um
pitch. `layout/comparator.py` places the kit's PCells one at a time and wires
them itself, and `make layout` writes `build/layout/comparator.gds`. The
tables at the top of the script hold every size, connection and placement,
so a new device or unit count is an edit there.

From the bottom, the strip holds the input column and then the rows of
transistors, with the hold column and the load capacitor lying over the rows.
The input column stacks Cs and Cr in 12.87 um units (Cs1, Cr1, Cr2, Cs2), so
they share one centroid. pix enters at the bottom edge on a metal3 lane under
the Cs plates, and ramp crosses the strip on a metal4 line under a Cr plate.
The input pair above is split into four 1.5 x 1 um units a side, placed
common-centroid in two rows (BAAB under ABBA) and closed at both ends by
dummies with every terminal on the tail. Each pair row sits in an nwell tied
to the tail by a tap of its own. The script keeps nwells of different nets
1.8 um apart, within a row and from one row to the next.

The switches of both tees share the row above the pair. Every other device
on out1 follows directly, so that the out1 spine stays short: the mirror rows,
with XMclamp in a tail well of its own at the end of one, then XMreset with
XMclamp_sense, and XM8 with XMclear and the clamp's bias mirror. The tail,
logic and boost rows come next, then the clamp bias, XM9 and the buffer, and
the tee level's source and its four 15 um devices close the strip. The six Ch
units lie over the rows from the switches to the boost rows, and the two Cbl
units over the rows from the tee level's source upwards. The bottom plates of
each column are one piece of vss metal5, which shields the rows from hold and
out2. cmp leaves at the top edge on metal4.

XCoffset stands beside the hold column at its middle, on the az_n_late spine.
Its TopMetal1 is exactly as large as its metal5 plate and joins the hold
plate through a lead one bar wide, because an edge of either plate over the
other couples more than their overlap. The hold column's vss metal5 reaches
across the free side as well, with a 0.3 um window around XCoffset, so it
covers the spines that run beside the column. The az_n_late spine takes the
far side of that space.

sum and hold run on TopMetal1 bars and drop to metal3 only in the two
channels of the pair's gates, where the tail's track lies between theirs.
The sum bar crosses every Cs and Cr unit in the same way, so both couple
equally to sum. The out2 bar drops only once, between XM9 and the buffer,
above the hold column. The drains of XM8 and XMclear, which lie under the
hold column, reach it on a metal4 spine. The out1 spine runs beside the hold
column, between it and the az_n_late spine, and the tracks of out1 and
sum_tee keep an empty level on either side. At slow, each femtofarad on out1
costs the auto-zero loop about 0.4 deg of phase margin. The nets of az,
ramp_rst, their drivers, out2, out2_n, cmp and clamp_sense keep off the side
of the sum and hold bars and 2.5 um away from the out1 and mirror spines.
Every port but pix and cmp runs on a line across the whole width, vss and vdd
spines run along the sides, and no other shape comes nearer than 0.9 um to a
side, so identical strips abut in either orientation.

![Comparator layout, on its side with pix at the left](doc/layout.png)

| Extracted wiring capacitance (fF), extraction of 5d721c4 | |
|---|---|
| sum to pix | 2.54 |
| sum to ramp | 2.57 |
| hold to pix | 0.03 |
| hold to ramp | 0.00 |
| hold to az_n_late | 0.19 |
| sum to hold | 0.77 |
| total on sum | 22.1 |
| total on hold | 28.8 |
| total on out1 | 19.8 |
| total on mirror | 20.9 |
| total on tail | 37.7 |
| total on out2 | 28.8 |
| total on clamp_sense | 9.6 |

Of the coupling between hold and az_n_late, 0.18 fF is the overlap of
XCoffset's own plates outside its MIM area. The strip is 20.0 x 219.0 um
(`comparator.area_um2` = 4380 in the run named under Results). It has no
error in the kit's KLayout DRC deck and matches its schematic in LVS, and
four strips side by side, alternately mirrored, had no DRC error either
(scratch run on the drawing of 5d721c4). On its extraction the auto-zero loop
keeps 69.1 deg of phase margin at slow, 101.6 deg at typical and 101.0 deg at
fast. `signoff/comparator.toml` signs the drawing off (DRC, LVS, extraction
and a planted layout fault). Its one row, the auto-zero loop's stability,
stays open until the bias block and the ramp generator are drawn, because its
bench holds both, as `signoff/pending` explains.

## Plots

The plots are generated by `doc/plots/make_plots.py` (`make plots`, which
needs matplotlib) from the folders of the sign-off run named under Results.

![Ramp slope against trim code](doc/plots/trim.png)

The trim search measures the two end codes and then the codes around the
predicted one, with the ramp loaded by the channel's own comparator.

![Dark conversion at typical](doc/plots/decision.png)

The summing node passes its balance point and stage 2 follows after the
decision delay t_i. The stage-1 reset pulls stage 2 back before each ramp.

![Pixel-referred comparator noise](doc/plots/noise.png)

The input-referred spectrum that the noise estimate integrates, referred from
the output through the full response at the decision bias, up to 2 MHz.

![Model transfer and INL](doc/model_sweep.png)

The channel model's transfer and INL at every corner, noise off, from the long
sweep of `make model-sweep`.

## Getting started

The project needs `signoff`, the sign-off command installed on the design
machines, and only a last line of `SIGNOFF PASS` from it is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on rows listed in
`signoff/pending`, and is not a sign-off. The other tools are ngspice 45 with
its vlnggen script, Verilator, Yosys with read_slang, Icarus Verilog, KLayout,
the stock OpenROAD flow (ORFS) under `$FLOW_HOME` and the IHP SG13G2 PDK under
`$PDK_ROOT`. The Python measurement code needs numpy and
scipy (`requirements.txt`).

| Command | What it does |
|---|---|
| `make check` | builds the logic and the comparator's layout, runs the tests, then `signoff run` on `signoff/comparator.toml` and `signoff/cinder_slope.toml`, and prints the open items; `.ci/run` calls it |
| `make layout` | draws the comparator into `build/layout/comparator.gds` (KLayout and the kit's PCells) |
| `make layout-image` | renews `doc/layout.png` from that GDS |
| `make convert` | converts four rows with the whole channel at the typical corner, printing each code |
| `make crossings` | runs each block's shortest bench at the corner crossings and writes `doc/crossings.rst` |
| `make noise-reference` | measures the noise estimate against a seeded transient reference, dark at typical and fast and full scale at fast, and writes `doc/noise_reference.rst` |
| `make model-sweep` | records the model's long linearity sweep at every corner in `doc/model_sweep.rst` and `doc/model_sweep.png` |
| `make logic`, `make reset-test` | the logic's self-checking bench around the model, and its reset test, in Icarus |
| `make flow` | the logic through the kit's stock OpenROAD flow (`flow/run.py`), with its violations and slack at the slow and fast corners |
| `make plots` | renews the plots from the last whole sign-off run (needs matplotlib) |

Other targets are `make lint`, `make synth` (Yosys, cell count) and `make cosim`
(the d_cosim library alone). While designing, `signoff sim CONFIG BENCH
--corner NAME --out build/signoff/NAME` runs one bench at one corner, and two
runs at once need distinct `--out` folders.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `comparator`, `ramp_gen`, `bias`, and `channel`, which wires them |
| `layout/` | `comparator.py`, the comparator's drawing, and `snapshot.py`, which renders it |
| `rtl/` | `ctrl.sv`, the conversion logic, and `ctrl_cosim.sv`, its d_cosim wrapper |
| `model/` | `channel_model.sv`, the timed real-number model of the analog channel, and `model_tb.sv`, which runs it with `rtl/ctrl.sv` |
| `flow/` | the stock OpenROAD flow script of the logic, its configuration and constraints |
| `benches/` | the benches that signoff runs, as plain decks or Python command benches, and `crossings.toml`, the configuration of `make crossings` |
| `cinder/` | measurement code: noise estimator, trim search, ramp slope and INL, oxide voltage, crossing times, decision checks, deck assembly |
| `tests/` | pytest tests of the measurement code and the model, the logic's testbenches and reset test, and `faults/`, the planted faults |
| `signoff/` | both configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, corner crossings, noise reference, model sweep, layout picture and plots |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| iref | input | 1 uA reference current into the macro |
| pix | analog input | column line from the pixel source follower |
| ramp | analog output | ramp shared with the neighbouring channels (4 pF of them) |
| trim[4:0] | input | ramp slope trim, binary, 1 % a step, code 0 at -15.5 % |
| clk | input | 25 MHz conversion clock |
| rst_n | input | reset, active low, asserted asynchronously and released on the second rising edge; returns to idle |
| start | input | starts a conversion at the next clock; held high, conversions follow back to back |
| ramp_len[10:0] | input | signal-ramp length in codes, taken when a conversion starts; above 1088 taken as 1088, 0 as 1 |
| code[9:0] | output | CDS code, D_sig - D_rst rounded to whole codes and clipped to 0..1023 |
| cds[11:0] | output | the same result, signed and unclipped |
| valid | output | one-cycle strobe with a new result |
| tx | output | one-cycle strobe for the pixel's charge transfer |
| over, under | output | over: no signal decision, or code above 1023; under: no reset decision, an input below a ramp's start, or code below 0 |

## Conversion sequence

While idle or in reset, az is closed and the ramp is held at ground, so the
comparator stays auto-zeroed. cmp is sampled on both clock edges, so both
counts are in half codes. The window flags pass through the same two flops as
the samples, so each window judges 2 x ramp_len + 1 samples from its ramp's
release to its reset. A decision is the start of the last high run of cmp in
its window, and it counts only if that run holds to the window's end, because
a real decision keeps cmp high until stage 1 is reset. A high run that holds
from the first sample is an input below the ramp's start.

| Cycles | Phase | az | ramp_rst |
|---|---|---|---|
| 1 | ramp reset to ground (back to back only) | 1 | 1 |
| 2 to 9 | auto-zero and 8-code pre-run; az opens on the falling edge of cycle 9 | 1 | 0 |
| 10 | stage-1 output pulled to its not-crossed side | 0 | 1 |
| 11 to 74 | reset ramp, D_rst counted; tx strobes in cycle 73 | 0 | 0 |
| 75 | ramp reset, stage-1 output pulled | 0 | 1 |
| 76 to 75 + ramp_len | signal ramp, D_sig counted | 0 | 0 |

The result and valid are registered two cycles after the signal ramp ends,
while the next conversion's ramp reset and pre-run go on, so back-to-back
conversions are 1099 cycles apart at ramp_len 1024. rst_n asserts every flop
at once and is released through a two-flop synchroniser.

tx comes two cycles before the end of the reset ramp so that the pixel has
120 ns to settle before the ramp is released again. A pixel still moving after
the release would drag the floating ramp through Cs and Cr.

## Open items

Every row that is not met yet, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which `make check`
prints.
