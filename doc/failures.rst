Design failures
===============

Each failure met while designing the channel, with its cause and its fix.
Figures name the scratch or bench run that showed them.

Ramp generator and bias
-----------------------

Untrimmed ramp current 18 to 36 % high
   Cause: the l = 4 um NMOS mirrors of the reference ran in weak inversion,
   with the diode at 0.26 V and the outputs near 0.94 V, so drain-induced
   barrier lowering set the ratio. Fix: a stacked-diode reference that
   cascodes every mirror. The ramp current now stays between 202.8 and
   206.6 nA over the three corners (ramp scratch decks at each corner).

Ramp reference cascode in triode
   Cause: the small PMOS units of the ramp source have only 0.15 to 0.35 V of
   source-gate voltage, less than their own drain voltage plus a cascode's
   saturation voltage. Fix: a plain diode of 197 units. The ratio error left
   is 0.1 % at typical and 1.4 % at fast, which trim absorbs.

NMOS on the negative pump node leaked 1.2 nA at fast
   Cause: with its body at vss, the source junction of an NMOS whose source
   sits 0.25 to 0.3 V below vss is forward-biased. Fix: the three NMOS on the
   pump node sit in an isolated p-well whose body is the pump node.

Pump droop of 72 mV over a ramp at fast
   Cause: gate tunnelling in the NMOS that holds the pump, and off current in
   the pull-ups and the clamp (1.2 nA in all). Fix: a smaller holding NMOS,
   the clamp driven from the switch gate in place of a separate inverter, two
   clamp devices in series and a guard PMOS on the gate pull-up. The leakage
   is now 0.25 nA and the droop 11 mV.

Slope mismatch of 4.3 to 4.6 % sigma
   Cause: the ramp's copy of the reference was one 1 x 4 um NMOS near gm/Id
   of 20, and the reference diode itself was no better, so no copy of it
   could match to 1 %. Ten mismatch samples of ``ramp_match`` left margins
   down to -1.2 codes at slow and -3.5 at fast. Fix: the bottom diode is five
   separate 2 x 50 um units near gm/Id of 11, and every copy is one more
   such unit. The slope sigma is now 0.58 to 0.65 % (``ramp_match``, 10
   samples at slow and fast).

Shared width draw of the ramp atoms
   Cause: the kit draws width and length mismatch once an instance and does
   not divide it by m, so an array of 0.5 um atoms moved by 0.7 % as one.
   Fix: atoms of 1 x 8 um, whose width draw is worth 0.34 %.

Gate oxide of the kick delay at 1.81 V
   Cause: the long first stage of the kick delay dumped its channel charge
   onto kick0 at each fast edge of rst_n and threw it 0.45 V past the rails,
   so Xdel1_n saw 1.81 V at fast (``ramp_inl``, oxide figure). Fix: 20 fF of
   cap_cmim on kick0. The largest oxide voltage is now the static one of
   Xgate_n, 1.60 V at fast against the 1.65 V rating.

Reset from the top of the ramp incomplete at slow
   Cause: a 4 um switch is current-limited while its drain is high, and left
   63 uV (0.13 LSB) after one cycle from 544 mV. Fix: a 5 um switch, which
   leaves 0.7 uV.

Ramp slow to start after power-up
   Cause: the bias reference's 1400 um2 of matched gate (five 2 x 50 um units
   and four copies) charges from the tester's 1 uA alone. After a 2 us supply
   rise the ramp starts to move 5 us (fast), 9 us (typical) and 12 us (slow)
   after the rise begins, and its slope is within 1 % of its final value only
   at 16, 18 and 21 us (``power_up`` at each corner, scratch runs). The
   conversion started at 10.7 us read 31, 56 and 38 (.ci/run of 3ddee0e).
   Shrinking the reference would undo the ramp's matching. Fix: the stated
   wait is 20 us, and the ``power_up`` bench starts its third conversion on
   the first clock edge after it.

Conversion logic
----------------

No d_cosim library from vlnggen
   Cause: vlnggen names the library after its first argument that ends in
   ``.v``, so with only ``.sv`` sources it wrote a hidden file called ``.so``.
   Fix: the Makefile links the wrapper into the build folder as a ``.v`` file,
   and fails when the library is missing, because ngspice exits 0 after a
   vlnggen error.

Outputs unknown or wrong until the first clock edge
   Cause: rst_n is low from time zero, so the asynchronous reset never sees a
   falling edge. Icarus left the outputs unknown and Verilator started az at 0.
   Fix: every flop resets to 0, and az and ramp_rst are driven inverted from
   flops, so the zero state is the reset state.

Unknown test on a known word in Icarus
   Cause: ``$isunknown`` on the concatenation of code, cds, over and under
   returned 1 with every bit known in this Icarus. Fix: the model's testbench
   compares the word's XOR reduction with ``1'bx``.

Model linearity with noise from code density
   Cause: at 8 points a code, the code density of a noisy sweep measured its
   own counting statistics, and read DNL of 0.63 to 0.76 LSB. Fix: the noisy
   sweep is judged by its distance from the best-fit line, binned over 16
   codes, and the noiseless sweep by its transition levels.

Flow figures lost or ambiguous
   Cause: the stock flow pipes OpenROAD through tee, so a failed step exited
   0, and the router leaves an empty DRC report when it ends clean, which a
   cut-off file also gives. Fix: the flow's report script ends with a line of
   its own, and the violation count must agree with the router's metrics.

Comparator
----------

Stage 2 tripped too early at fast
   Cause: a 0.3/2 um stage-2 NMOS switched at 0.23 V at fast, just above the
   low level of stage 1, so stage 2 never slewed. t_i was 1.41 us and cmp
   fired early. Fix: a 0.3/6 um NMOS, which trips near the auto-zero level.

Reset crossing too early in the ramp
   Cause: with no built-in offset, the reset crossing came only 3 codes into
   the ramp, before stage 1 had left its reset state, and a 20 mV step read
   39.2 codes. Fix: a 2 fF cap_cmim from hold to a late az driver stores
   about -2.3 mV as az opens, which puts the crossing 15 to 21 codes into the
   ramp.

Gate leakage of the input pair at fast
   Cause: a 10/2 um input pair draws 356 pA of gate tunnelling current at the
   bottom of the span at fast, so a 500 mV input read 11.4 codes low. Fix, in
   part: a 4/1 um pair draws 79 pA and reads 3.3 codes low. This is still
   above the 15 pA budget for the difference of the two gate nodes (see the
   design review, R3).

Summing node on the mirror's diode side
   Cause: in the first cut, a pixel 500 mV down puts the summing node 0.15 to
   0.22 V below hold, and M1 goes into triode with its whole gate voltage
   across the oxide, so 74 pA more leak into sum than into hold at fast
   (``leakage``, extracted). A comparator was built in which the summing
   node's transistor drives the diode side of the NMOS mirror, hold closes
   the auto-zero loop around out1, sum is sampled on a boosted target node,
   and stage 2 works in current mode. It met the leakage row (11 pA at fast,
   2.3 typical, 0.8 slow, extracted) and held noise at 148, 175 and 148
   uVrms with t_i of 1.10 to 1.13 us. It lost the reset decision after a
   bright row at every corner: at slow the back-to-back conversion after
   500 mV had none, and at typical and fast the restart after a bright idle
   crossed at codes 34 and 40, past the window. The ramp reset kicks sum
   0.12 V down through the closing sum switch, the target sources kick
   vbp_cmp up by 15 mV, and the sum switch has about 400 kohm near 0.5 V at
   slow, so sum has not settled when az opens. Three attempts are recorded
   against the leakage row:

   1. The diode-side comparator itself: 11 pA at fast, but no reset decision
      after a bright row.
   2. Its sum switch widened to 2 um: 41 pA at fast and 58.4 deg of phase
      margin at slow.
   3. Its target's hold switch opened before the sum switch closes: slow and
      fast lost more decisions.

   Fix, at the time: none, so the first-cut comparator stayed in the design
   and the leakage row stayed open with its best figure, 73.8 pA at fast
   (.ci/run of 423ffa0).

Summing node kept on the mirror's output side, M1 saturated
   Cause: with sum below hold the mirror caps M1 at M2's current, so out1
   rises to the tail, the tail stays at hold plus M2's vgs, and M1's gate
   swing grows with the summing node's distance below hold. The fourth
   attempt keeps the topology and gives the tail current a path that
   engages only then. The attempts were run on the schematic at each corner
   with the noise bench's estimator and the leakage deck (scratch runs):

   4. A clamp that takes the tail current from the tail node itself once
      the tail comes within about 0.2 V of out1. It met the leakage row
      (6.8 pA at fast), but it starves the pair, and a starved pair has an
      operating point about 4.6 mV below the balance at which stage 2 sits
      at its trip level. The decision could then come from a starved pair.
   5. A clamp that takes the tail current from out1, with its sense device
      at a fixed gate-source level (pair and sense device on the tail well).
      At slow the clamp held out1 below stage 2's trip at the bottom of the
      span, and stage 2 flipped there (out2 at 0.86 V).
   6. A clamp driven by a replica of the stage-2 nmos, so that its level
      follows stage 2's trip. The narrow replica sat 94 to 160 mV above the
      trip, which raised M1's gate-drain voltage and the leakage to 15 to
      19 pA at fast; a shorter replica sat below the trip, and the
      comparator stopped deciding.

   Fix: the clamp takes the tail current from out1 as in attempt 5, its
   sense device sits in the vdd well, whose body effect holds its level
   nearly constant over the corners, and the stage-2 nmos trips lower
   (0.3/3 um), so out1 stays 30 to 60 mV above stage 2's trip over the span
   at every corner. The pair sits in a well on the tail, which lowers its
   vgs and with it the leakage.

Tee middles pulled down by a collapsed mirror
   Cause: with M1 saturated, M2 turns off and the mirror node falls to
   0.05 to 0.1 V, and the tee middles on it pulled the open switches' far
   ends down with it. With an ideal clamp the leakage difference was 36 pA
   at fast, against 17.7 pA with the tee middles on a fixed level (scratch
   leakage deck). Fix: a tee level of its own, 20 nA into a long nmos
   diode about 20 mV under the mirror's balanced level. A 15 um diode with
   10 nA sat lower and left 15.3 pA at fast.

Auto-zero loop margin lost to out1's load
   Cause: the clamp's sense device and a 0.6/6 um stage-2 nmos added gate
   area on out1, and the auto-zero loop kept only 64.6 deg at slow on the
   schematic. Fix: a 0.3/3 um stage-2 nmos of the same strength and a
   3/0.15 um sense device, which left 79.3 deg (az_loop at slow, scratch
   run).

Reset crossings spread by the switched boost mirror
   Cause: the auto-zero boost switched two extra mirror units in with the
   tail boost, so auto-zero stored the offset of a mirror that is gone once
   az opens. Over 8 mismatch samples at slow the crossing spread with a sigma
   of 3.7 codes (0.84 mV), and without the offset capacitor some samples
   crossed before the reset ramp began (scratch runs of the dark transient
   with its own fixture). With the boost on the tail alone the sigma was 0.9
   codes. Fix: the mirror alone carries the boost, 1.25 um wide so that the
   level that auto-zero stores at 2 uA a side stays at 0.48 to 0.52 V.

Restart after a bright idle crossed too early at slow
   Cause: with a 2.4 uA boost, auto-zero had not absorbed the pixel's 475 mV
   return after 8 cycles at slow, and the restart's reset crossing fell 16
   codes earlier than the dark one, before the ramp began (convert at slow
   and typical on the extraction, scratch runs). Fix: the boost to 4 uA on
   the wider mirror, and the offset capacitor back on a 1.5 pF hold
   capacitor, which lifts hold by about 1.7 mV. The restart then reads 40
   at every corner (convert, schematic, scratch runs).

Decision delay 40 % longer at slow than at fast
   Cause: stage 2 slews from near ground to the buffer's threshold, and the
   threshold of a current-limited inverter follows the nmos threshold, 0.40
   V at slow against 0.24 V at fast. With t_i long enough for the noise at
   fast, the reset decision at slow left too little of the reset window.
   Fix: a plain inverter with a weak 0.15/10 um pmos, whose strength grows
   with the supply as the nmos threshold falls, so it trips at 0.28 to 0.35
   V and t_i is 0.98 to 1.13 us over the corners on the extraction.

Reset decision late at fast after a bright row
   Cause: after a full-scale row the common mode of sum and hold was still
   settling when az opened, 38 mV above its level after a dark row, and the
   back-to-back conversion crossed at code 32.9 at fast, the last code that
   its decision delay allows (convert at fast, extraction, scratch run).
   Fix: the buffer that trips lowest at fast shortens t_i there by about
   4 codes, which leaves the crossing at code 32.7 against a limit of 35.5.

Comparator above 2 uA over a bright conversion
   Cause: until the signal decision, XM9's 0.4 uA flowed through XM8 beside
   the 1.6 uA tail, 2.04 uA in all at typical, so a conversion's average grew
   with the input. A 475 mV step averaged 2.09 uA against 1.93 uA for the
   256 mV rows that the current bench had converted (current at typical,
   schematic ramp and bias, extraction). Fix: XM9 at 0.2 uA with Cbl halved
   to two units, so that out2 slews as before; 1.89 uA at 475 mV.

Reset decision 8 to 11 codes later at fast with stage 2 at 0.2 uA
   Cause: the 0.3 x 3 um XM8 sank 0.2 uA with out1 lower than it sank 0.4
   uA, so out1 had to fall further before stage 2 tripped. The least reset
   margin of 20 samples at fast fell from 12.7 to under 2 codes, and one
   sample's reset decision left the window (dark at fast, extraction).
   On the schematic (dark at fast, two samples each), where the 0.4 uA stage
   left 20.1 codes, Cbl units of 10.5 to 11.5 um or an XM8 of 0.15 x 3 or
   0.3 x 6 um left 13.7 to 18.0. Fix: XM8 0.15 x 6 um, a quarter of the width
   over length, which trips with out1 higher: 22.2 codes on the schematic,
   and 13.2 codes at least of 20 samples on the extraction.

Integration and measurement
---------------------------

Dark conversion early after a short idle
   Cause: to save CPU time the dark conversions were started 0.3 us after
   reset in place of 2 us. The simulation starts from an operating point taken
   with az forced high, and one mismatch sample at fast (sample 6) then saw cmp
   rise 560 ns before the summing node crossed in the noiseless reset window
   (.ci/run of 69c15af). Fix: the noiseless transient keeps its 2 us idle. The
   seeded run starts 0.3 us after reset with a warm-up conversion of a
   one-code signal ramp, and the judged dark conversion follows it back to
   back.

Ramp noise analysis stopped
   Cause: the .noise run of the ramp named the supply, which has no AC value,
   as its input, and the pump node floats while the ramp runs, so the
   operating point did not converge. Fix: a separate AC input that drives
   nothing, and a nodeset for the pump.

Noise estimate not taken at the decision
   Cause: the small-signal fixture swept the open-loop comparator to its
   balance and held the floating gates through 1 Gohm. At fast the operating
   point it found had out2 at 1.141 V and cmp at vdd, while the transient
   tripped at out2 = 0.280 V, and at typical the response had no flat
   passband. The output spectrum was referred through the passband gain and
   one pole, while the second pole sits near 0.3 MHz, inside the window's
   noise bandwidth, so the estimate read 24 to 36 % low. Fix: .noise at the
   transient's node voltages where cmp rises, with stage 2 held at that
   level by a servo through 1e12 H chokes that are open over the whole
   sweep and silent; the spectrum is referred through the full measured
   response and integrated to 2 MHz.

Fixture's mismatch sample not the transient's
   Cause: the small-signal fixture instantiated the comparator on its own,
   so the kit's mismatch draws, taken in the order of the devices, gave it
   another sample than the channel of the transient. Over mismatch samples
   the static balance then had no relation to the decision (the crossing
   that it gave spread with a sigma of 12 codes, while the decisions spread
   by 1 to 3.5). Fix: the fixture instantiates the channel with the same
   devices in the same order, and the crossings then follow the decisions
   to within 0.7 codes.

Kicks and bounces at the ramp's release
   Cause: the stage-1 reset kicks the summing node across its balance for a
   few ns as the ramp is released, and cmp, falling slowly from the last
   decision, can bounce through its threshold there. The decision checks
   took the first crossing and the first rise in a window, so real
   decisions of mismatch samples failed at slow and fast (dark, scratch
   runs). Fix: the crossing that a decision follows is the last one before
   cmp rises, the summing node must not fall back below its balance before
   the rise, and a rise counts only once cmp has fallen to a fifth of the
   supply in the window.

Fixture's operating point stalled
   Cause: a servo of 20 V/V on the summing node's choke, with the new clamp
   in the comparator, made ngspice's operating point fail, and the transient
   operating point that it falls back to cannot settle through 1e12 H. The
   fixture reported stage 2 at 1.2 V. A servo of 1 V/V converged, but left
   stage 2 up to 5.1 mV off its trip level in mismatch samples at fast.
   Fix: nodesets at the transient's own inner node voltages, from which a
   servo of 100 V/V converges. A fixture whose stage 2 is more than 5 mV
   off its trip level fails the run.

Noise estimate five times too high
   Cause: the input-referred PSD from .noise rises above the second pole of
   the comparator, and the single-pole H_OTA of the estimator does not fall
   fast enough to cancel it, so 10 MHz to 1 GHz was counted (1018 uVrms at
   typical). Fix: the input PSD is the output PSD referred through the
   passband gain and the single-pole H_OTA, so the real poles stay in the
   estimate. The passband is the peak of the response, because the large
   resistors that hold the floating gates at DC cut the response below a few
   hundred hertz. That referral read low in turn, and the estimate is now
   referred through the full response and stops at 2 MHz, where the same
   rise begins.

Decision level not found in the noise bench
   Cause: 1e15 ohm resistors meant to hold the summing node and hold at their
   decision levels were weaker than the leakage of the open auto-zero
   switches, so the DC sweep never moved the comparator. Fix: 1 Gohm,
   whose corner at 160 Hz is far below the band that CDS passes.

Operating point of the channel failed at fast
   Cause: the d_cosim outputs read 0 at the operating point, so az was open,
   the comparator's gates floated and the operating point alternated with the
   logic until ngspice gave up. Fix: the operating point is taken with az and
   ramp_rst held at vdd by .ic, the state that reset gives. A start from zero
   (uic) was tried first and read a 20 mV step as 36 codes at typical,
   because 2 us after power-up is too short for the channel to settle.

Full-scale noise estimate 4 % off
   Cause: H_CDS^2 ripples with a period of 1/T_CDS in frequency, which the
   .noise grid of 40 points a decade cannot follow for a full-scale T_CDS
   of 44 us. The first cut read 191.1 uVrms at typical for that interval.
   Fix: the spectrum is interpolated in log-log onto 2000 points a decade
   before it is integrated, which read 183.6 uVrms for the same comparator
   (``noise`` at typical, scratch run).

Balance offset moved by gate leakage
   Cause: the small-signal fixture holds both floating gates through
   1 Gohm, so each pA of leakage moves a gate by 1 mV from its source. The
   balance offset taken from the sources was up to a few mV off, and at fast
   some mismatch samples read cmp rising before the summing node crossed.
   Fix: the offset is the difference of the gate voltages themselves where
   cmp crosses.

Decisions ahead of the static balance
   Cause: in the dark bench's mismatch samples the comparator tripped 19 to
   81 ns before the summing node reached the balance that the dc sweep gives
   (samples 4, 6 and 8 at slow and typical, in runs of ``.ci/run`` on
   30bb72c and b001e84 that were stopped once they had failed), so a check
   that allowed no lead failed comparators that follow their input. Fix: cmp may lead the static crossing by 3 codes (120 ns,
   0.7 mV at the summing node). A comparator that ignores its input and trips
   a fixed time after the ramp starts is still caught.

Stage 2's decision level off by 0.4 V
   Cause: stage 2's balance level was read at the dc balance, where a
   high-gain comparator jumps between two sweep points. At fast it read
   1.14 V, and then 0.68 V, while cmp switched with stage 2 near 0.26 V in
   the transient, so t_i could not be found for one mismatch sample of the
   dark bench. Fix: the level is stage 2's voltage where cmp rises in the
   same transient.

Dark run stopped with a timestep too small
   Cause: the seeded noise source stepped every 20 ns on the clock's own
   edges, and one mismatch sample (seed 9 at typical) stopped at 80 ns on the
   shared breakpoint. Fix: the noise steps are delayed 7 ns from the clock
   edges.

Comparator layout
-----------------

Narrow NMOS gate open in LVS
   Cause: the kit's PCell starts the poly of a 0.15 um device at another
   height, so the gate strap missed it. Fix: the strap reaches down to the
   PCell's own poly.

Minimum-area and notch errors on Metal1 to Metal3
   Cause: via pads and the gate bar were under the minimum area, and
   0.29 um pads on 0.26 um tracks left 0.14 um notches. Fix: inner pads of
   0.29 x 0.5 um, a 0.36 um gate bar, and tracks and stubs 0.29 um wide.

Offset capacitor under the MIM area rule
   Cause: the kit's smallest cap_cmim, 1.14 x 1.14 um, is under the 1.3 um2
   of MIM.f, and its TopMetal1 is narrower than TM1.a allows. Fix: 1.14 x
   1.15 um, with TopMetal1 over its whole metal5 plate.

Wiring capacitance of the first draft
   Cause: every net's vertical spine ran at the right edge of the block,
   which put 118 fF on out1 and 116 fF on mirror and left 60.5 deg of phase
   margin in the auto-zero loop at slow. Fix: each spine runs at the free
   column nearest its net's devices, and each channel orders its tracks by
   the side from which their terminals come.

Layout errors passed unseen
   Cause: ``klayout -r`` takes SystemExit as success, so every check in the
   drawing script that ended it with ``sys.exit`` left the last GDS in place
   and ``make layout`` passed. Fix: the script raises an exception, which
   KLayout reports and which fails the make target.

No room for the spines in the strip
   Cause: every terminal facing down stacked up to metal4, so the pair rows
   and the boost rows, whose drains and sources face each other, blocked
   almost every column, and the switch drivers' spines had to cross the pair.
   Fix: in each channel the side with fewer terminals stacks up to metal4,
   the boost, tail, mirror and stage-2 rows all face the same way, both
   switch groups share one row above the pair, and the spine with the
   fewest free columns is placed next.

Notches between the hold units' top plates
   Cause: units 0.6 um apart leave 0.87 um between their TopMetal1 plates,
   under TM1.b. Fix: one TopMetal1 piece over the whole hold column.

Metal3 area and endcap errors in the strip
   Cause: a track whose terminals share one column was a single 0.29 um pad,
   and the lanes under the input column ended at their last via.
   Fix: tracks are at least 0.5 um long, and lanes reach 0.75 um past their
   last plate's middle.

PMOS body open beside the offset capacitor
   Cause: with XCoffset in the switch row, the capacitor split the row's
   nwell, and two PMOS lost their tie. Fix: XCoffset moved beside the hold
   column, so the row's nwell is one run again.

Hold coupled to az_n_late by 0.57 fF
   Cause: the hold bar ran over XCoffset's az_n_late plate, and Magic counts
   66 aF/um for an edge of TopMetal1 over metal5 against 43 aF/um2 for the
   overlap. After that was mended, the az_n_late spine beside the hold column
   still ran 54 um within the 8 um fringe halo of the hold plate (0.31 fF,
   ``signoff extract``). Fix: TopMetal1 exactly as large as XCoffset's metal5
   plate and joined from the side, the hold column's vss plate reaching over
   the spine with a 0.3 um window around the capacitor, and the switch
   drivers' nets off the hold bar's side. The coupling is now 0.19 fF, of
   which the plate's own overlap is 0.18 fF.

Out1 coupled to az_n by 10.6 fF
   Cause: the two spines ran side by side at the minimum pitch over most of
   the strip (``signoff extract``). Fix: the spines of the noisy nets keep
   2.5 um from those of out1 and mirror, which brought out1 from 37.3 to
   30.3 fF.

Pair dummies kept by LVS
   Cause: with their drain and source on the tail but their gates on vdd,
   the dummies in the tail well were compared as one more PMOS (``signoff
   extract``). Fix: every terminal of a dummy is on the tail, which LVS
   drops as shorted.

No room for the switch drivers' spines
   Cause: with the tee level and the clamp bias rows between the logic and
   the switches, the az_p spine ran past 27 rows and found no free column.
   Fix: the tee level closes the strip at its top end, above every row that
   the drivers reach.

Generated buried layer too narrow in a tail row
   Cause: XMclamp_sense drawn as two 3 um fingers made its row's nwell
   3.62 um tall. The kit's deck derives an nBuLay from NWell shrunk by 1.5 um
   and grown by 0.5 um, and that piece met the ntap's own nBuLay at a 0.58 um
   neck (NBL.a). Fix: three 2 um fingers, so that no row's nwell reaches
   3 um.

TopMetal1 notches in the Cbl column
   Cause: the 12.7 um cmim draws its TopMetal1 0.65 um inside the metal5
   plate, where the 12.87 um one leaves 0.735 um, so the one-piece top plate
   left a 0.085 um notch (TM1.b). Fix: the script reads the inset from the
   PCell.

Out2 bar too near the hold plate
   Cause: a channel holding a bar's track started right at the top of the
   hold column, 0.9 um from its TopMetal1 (TM1.b), and the end of the out2
   bar then faced the hold plate with 0.10 fF. Fix: such a channel starts
   0.85 um above a column, and the Cbl column stands at the right with the
   out2 bar near the right edge, which leaves 0.02 fF.

Merged Via3 over a stub
   Cause: once a spine could cross a stub of its own net, a spine 0.07 um
   beside the stub put two via3 squares into one non-square via (V3.a). Fix:
   such a spine runs exactly over the stub.

Phase margin of 57.0 deg at slow
   Cause: the new schematic keeps 64.6 deg at slow and loses about a quarter
   of a degree for each femtofarad on out1. The first drawing ran the
   clamp_sense spine 1.2 um from out1 (3.3 fF), and once that was moved
   out1 still carried 35.7 fF (``signoff extract``), with XM8 above the tail
   and logic rows and the out1 spine under the hold column's metal5. Fix:
   clamp_sense among the noisy nets, XM8, XMreset and the clamp devices
   directly above the mirror rows, the out1 spine beside the hold column over
   a drain stub of the pair, and the out1 and sum_tee tracks with an empty
   level on either side. out1 carries 20.5 fF and the loop keeps 60.9 deg
   (``signoff sim`` az_loop at slow).

No room for the az_n_late spine beside the hold column
   Cause: with the tee level under the six Ch units and the logic above
   stage 2, the az_n_late spine, on which XCoffset stands, had to pass the
   out2 bar and the stubs of the buffer and the clamp row in the 3.8 um
   beside the column. Fix: the logic rows lie under the hold column, so the
   spine ends below its top.

Phase margin of 63.9 deg at slow on the six-unit hold column
   Cause: XM8's drain puts out2 in the channel above it, and a bar drops
   only to channels above every column, so XM8 stood above the six Ch units
   and the out1 spine ran 96 um, mostly under the hold column's metal5. out1
   carried 31.7 fF, and at slow each femtofarad there costs about 0.4 deg
   (az_loop on the extraction, with and without out1's wiring). Fix: XM8 directly above the clamp row, under the
   hold column, with the drains of XM8 and XMclear joined by a metal4 spine to
   the out2 bar, which starts above the column. out1 fell to 21.7 fF.

Out1 coupled to mirror by 3.0 fF
   Cause: the az_n_late spine stood in the middle of the space beside the
   hold column, so out1, which keeps 2.5 um from it, went under the column
   0.8 um from the mirror spine (``signoff extract``). Fix: a spine beside a
   column takes the far side of the free space, and out1 runs between it and
   the column. out1 carries 19.2 fF, 1.0 fF of it to mirror, and the loop
   keeps 69.3 deg at slow.

TopMetal1 notch at the offset capacitor's lead
   Cause: XCoffset stood 1.35 um from the hold plate's TopMetal1, and its
   lead, one bar wide, left notches against the taller plate (TM1.b). A lead
   as tall as the plate mended the notch but raised hold to az_n_late from
   0.193 to 0.205 fF. Fix: XCoffset stands at the far side of the free space
   with the lead one bar wide, and the script refuses a place nearer than one
   bar's width to the column.

Hold coupled to az_n_late above the hold column
   Cause: with the logic rows just above the hold column, the track of
   XIaz3's output ran 3.6 um above the hold plate and added 7 aF (Magic on a
   copy of the strip with that track cut). Fix: the logic rows lie under the column, where
   its metal5 shields the track.
