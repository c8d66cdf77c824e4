Cinder-slope datasheet
======================

Cinder-slope is a 10-bit single-slope ADC channel for the column readout of a
global-shutter image sensor on IHP SG13G2. It converts a pixel's reset and
signal levels with digital correlated double sampling (CDS) over a 512 mV
span, with an LSB of 0.5 mV and a 25 MHz counter that counts on both clock
edges. A conversion of 64 reset and 1024 signal codes repeats every 43.96 us.
The channel runs from one supply of 1.08 to 1.32 V over -20 to 85 C.

The pixel and the ramp are summed on one gate of a subthreshold PMOS pair
through two equal MIM capacitors, and the other gate holds the level stored
by auto-zero. Every decision is taken with the summing node back at that
level, so the pair needs no common-mode range over the span, and the
decision delay, which is the same for both ramps, cancels in the CDS
subtraction. The ramp is a cascoded PMOS current source with a 5-bit trim
that integrates onto MIM capacitors and is reset to ground by an NMOS switch.
A bias block mirrors the 1 uA reference current to the comparator and the
ramp. The conversion logic is synthesisable SystemVerilog.

The comparator is the drawn core of the channel. Its figures come from its
extracted layout, while the ramp generator and the bias block are simulated
from their schematics. Noise figures are transient-based AC estimates at the
decision bias, because ngspice devices are silent in a transient.

Block diagram
-------------

.. code-block:: text

                  iref 1 uA
                     |
                +---------+  vbp_cmp, vbp_cmp2        +------------------------+
                |  bias   |-------------------------->|       comparator       |
                +---------+                           |                        |
                     | vbp_ramp, vcp_ramp    pix ---->| Cs -+                  |
                     v                                |     +- sum -> M1       |
  trim[4:0] --> +----------+  ramp (+4 pF) -------->| Cr -+          stage 1 |-> stage 2 -> buffer -> cmp
  ramp_rst ---> | ramp_gen |                          | Ch ---- hold -> M2     |
                +----------+        az, ramp_rst ---->| auto-zero switches     |
                                                      +------------------------+
  clk, rst_n, start, ramp_len[10:0], cmp --> [ ctrl ] --> az, ramp_rst, tx, code[9:0], cds[11:0], valid, over, under

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - 1 uA reference current into the macro
   * - pix
     - analog input
     - column line from the pixel source follower
   * - ramp
     - analog output
     - ramp, shared with the neighbouring channels (4 pF of them)
   * - trim[4:0]
     - input
     - ramp slope trim, binary, 1 % a step, code 0 at -15.5 % of nominal
   * - clk
     - input
     - 25 MHz conversion clock
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released on the second
       rising edge of clk; returns the channel to idle
   * - start
     - input
     - starts a conversion at the next clock edge; held high, conversions
       follow back to back
   * - ramp_len[10:0]
     - input
     - signal-ramp length in codes, taken when a conversion starts; values
       above 1088 are taken as 1088
   * - code[9:0]
     - output
     - CDS code, D_sig - D_rst rounded to whole codes and clipped to 0 to 1023
   * - cds[11:0]
     - output
     - the same result, signed and unclipped
   * - valid
     - output
     - one-cycle strobe with a new result
   * - tx
     - output
     - one-cycle strobe for the pixel's charge transfer
   * - over
     - output
     - no signal decision, or a code above 1023
   * - under
     - output
     - no reset decision, an input below a ramp's start, or a code below 0

Conversion sequence
-------------------

While the channel is idle or in reset, az is closed and the ramp is held at
ground, so the comparator stays auto-zeroed. A conversion runs the sequence
below. cmp is sampled on both clock edges, so both counts are in half codes.

.. list-table::
   :header-rows: 1
   :widths: 20 50 10 10

   * - Cycles
     - Phase
     - az
     - ramp_rst
   * - 1
     - ramp reset to ground (back to back only)
     - 1
     - 1
   * - 2 to 9
     - auto-zero and an 8-code pre-run; az opens on the falling edge of
       cycle 9
     - 1
     - 0
   * - 10
     - stage-1 output pulled to its not-crossed side
     - 0
     - 1
   * - 11 to 74
     - reset ramp, D_rst counted; tx strobes in cycle 73
     - 0
     - 0
   * - 75
     - ramp reset, stage-1 output pulled
     - 0
     - 1
   * - 76 to 75 + ramp_len
     - signal ramp, D_sig counted
     - 0
     - 0

The result and valid are registered two cycles after the signal ramp ends,
while the next conversion's ramp reset and pre-run go on. Back-to-back
conversions are therefore 75 + ramp_len cycles apart (1099 cycles, or 43.96
us, at ramp_len 1024). From idle, valid comes 1100 cycles after start is
sampled.

Each window judges 2 x ramp_len + 1 samples, from its ramp's release to its
reset, because the window flags pass through the same two flops as the
samples of cmp. A decision is the start of the last high run of cmp in its
window, and it counts only if that run holds to the end of the window. A
glitch or a bounce of cmp is therefore passed over. A high run that holds
from the first sample means an input below the ramp's start, and sets under
with a count of 0.

tx comes two cycles before the end of the reset ramp, so the pixel has 120 ns
to settle before the signal ramp is released. A pixel that still moves after
the release would drag the floating ramp through Cs and Cr.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The noise row of the specification is judged on the transient-based AC
estimate at the decision bias. The conversion transient gives the node
voltages where cmp rises, and .noise runs at them with stage 2 held at the
level at which it tripped cmp, through chokes that leave the floating gates
open and silent over the sweep. The output spectrum is referred to the input
through the full measured response and integrated to 2 MHz, as the noise
analysis section of the transient-based AC noise paper (Jung et al.) does.
A seeded transient reference, with white and 1/f noise fitted at the
comparator's input and 100 dark conversions of the whole channel a corner, is
recorded in the noise reference record (``make noise-reference``). It was
made at commit 42b2716, and its figures are of the comparator and the
estimator of that commit. No reference of the present comparator, at dark or
at full scale, has been recorded.

Row noise is the ramp generator's own noise after CDS, referred to the input.
It is common to every column that shares the ramp, so it shows as a row
pattern rather than as pixel noise, and it is not part of the comparator's
figure. It is dominated by the ramp current's white noise integrated over the
signal ramp, so it grows with the code and at full scale is as large as the
comparator's own noise. At a fixed slope its variance falls as the ramp's
capacitance and current rise together, so doubling both (0.4 uA, still well
inside the ramp's current limit) would take it down by about 30 %.

While the summing node sits below hold, a clamp takes the tail current from
out1 once the tail comes within about 0.2 V of it, so the summing node's
device stays saturated at its weak-inversion gate voltage. The net leakage of
the summing node against hold stays under 11.5 pA over the span at every
corner, and the full-scale conversions are within 0.10 % of the trimmed
slope (.ci/run of 5d721c4).

Ramp generator
--------------

The slope source is a cascoded PMOS array of 1 x 8 um atoms mirrored from
the bias block. The base array gives 84.5 % of the nominal current, and the
trim bits add 1, 2, 4, 8 and 16 %, so the 5-bit code spans -15.5 % to
+15.5 % in steps of 1 %. The source integrates onto 12 pF of MIM
capacitance, the 4 pF of the neighbouring channels and each comparator's Cr,
about 16.3 pF in all, with about 0.2 uA. An NMOS reset switch of 5 um
returns the ramp to ground within one cycle. While the ramp runs, its gate is
held about 0.25 V below vss by a capacitive kick, which keeps the ramp node's
leakage far below the 0.1 nA that the INL allows at fast and 85 C. The
reset driver's largest oxide voltage is printed at every corner and held to
the 1.65 V that the process allows.

Input range
-----------

The reset count D_rst spends part of each signal ramp, so the input range at a
ramp length is that length less the reset crossing and the decision latency.
The convert bench measures the range at ramp_len 1024 (969.1 codes at worst,
at fast) and the ramp_len that covers the full 512 mV (1079 at worst) at every
corner (.ci/run of 5d721c4). The range at another length follows by the same
offset of 54.9 codes, so the other rows of the table are derived, not
measured.

.. list-table::
   :header-rows: 1

   * - ramp_len (codes)
     - Signal ramp (us)
     - Input range, worst corner (codes)
   * - 128
     - 5.12
     - 73
   * - 1024
     - 40.96
     - 969
   * - 1088
     - 43.52
     - 1024

Power-up
--------

The bias reference is five matched 2 x 50 um devices and four copies, and it
charges from the 1 uA reference current alone. After a 2 us supply rise the
ramp starts to move 5 to 12 us after the rise begins, and its slope settles
within 1 % of its final value 16 to 21 us after it. The first conversion
whose result may be used must start at least 20 us after the supply begins to
rise, with iref present. The power-up bench starts a conversion on the first
clock edge after that wait at every corner, and it reads the 20 mV step
within 37 to 43 codes.

Tester's procedure
------------------

Power-up
   Apply the supply and iref with rst_n low, release rst_n, and wait 20 us
   from the start of the supply's rise before the first conversion that is
   kept.

Trim search
   The trim code is a pin and is chosen at test. Measure the ramp's slope at
   the ramp pin with ramp_len 1088, between 10 mV and 530 mV of a signal ramp,
   for codes 0 and 31. Predict the code at which the slope reaches 0.5 mV per
   40 ns (12.5 mV/us) by a straight line between them, measure that code and
   its two neighbours, and keep the nearest of the measured codes. Repeat
   around the new nearest code until it no longer moves, with ten codes
   measured at most. The same search, with the ramp loaded by its own
   comparator, sets the code in every bench. The search can leave up to half
   a step of slope error. A step is 1 % of the nominal slope at typical, but
   it grows with the corner's slope, and at fast a step, the carry into
   trim[3] most of all, can be larger than 1 %, so more than 0.5 % (5 LSB at
   1000 codes) can remain. The characteristics' Ramp slope error after trim
   row gives what the search left over the corners in the run they name.

Dark code
   Hold the pixel at its reset level with no transfer and convert with
   ramp_len 64, at least 100 times a column. The mean of cds must lie within
   1 LSB of zero, and the sigma of the column means over the columns must be
   at most 0.7 LSB.

Step
   Step the pixel down by 20 mV at tx and convert with ramp_len 128. The code
   must read 37 to 43.

Noise
   The noise after CDS is below one LSB, so the spread of repeated codes is
   dominated by quantisation. Step the pixel's signal level in steps of 0.05
   LSB over 3 LSB around a code transition, with 200 conversions at each
   step, and fit the fraction that reads the upper code with a Gaussian
   distribution function. Its sigma is the noise after CDS, pixel included.

Linearity
   Drive the pixel's signal level with a slow linear ramp over the span at
   ramp_len 1088, with at least 64 conversions a code. DNL is each code's
   count against the mean count, and INL their running sum against the
   best-fit line.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Area (um2)
     - Source
   * - Comparator
     - 4380
     - drawn as a column strip, 20.0 x 219.0 um (``comparator.area_um2`` of
       the .ci/run of 5d721c4)
   * - Conversion logic
     - 45069
     - stock OpenROAD flow, die of the routed block (14056 um2 of
       standard cells)
   * - Ramp generator and bias
     - not drawn
     - 8851 um2 of MIM capacitance (the 12 pF Cint and the cascode
       decoupling) and 4383 um2 of gate area; both blocks are shared by the
       channels that the ramp drives

The comparator and the logic are per column, so a channel takes 49449 um2
as drawn and routed today. The logic's die comes from the stock flow at 40 %
core utilisation, and a column layout would place its cells in the column's
own pitch.

Model
-----

A timed real-number SystemVerilog model of the analog channel
(model/channel_model.sv) drives the product logic, so the model's code is the
logic's own. It holds the ramp (slope from the trim code, reset level, release
delay and droop), the comparator (the offset that auto-zero stores, the
decision delay t_i and a seeded Gaussian draw a decision) and the pixel's
source follower. The model bench takes these from the transistors at each
corner (trim search, noise run and the dark reset crossing), converts the
20 mV step on the model and on the transistors, and sweeps the model over the
span for INL and DNL. The long sweep (``make model-sweep``) is recorded in the
model sweep record.

Plots
-----

.. figure:: model_sweep.png

   Transfer and INL of the channel from the model, noise off, at every
   corner (``make model-sweep``).

.. figure:: plots/noise.png

   The comparator's input-referred spectrum that the estimate integrates.

.. figure:: plots/trim.png

   Ramp slope error against the trim code at every corner.

.. figure:: layout.png

   The drawn comparator, on its side with pix at the left.
