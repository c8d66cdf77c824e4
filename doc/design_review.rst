Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. A second review of the plan
added four cases (S1 to S4). Each row gives the failing case, its severity, the
fix, and the test or run that covers it. A run named as pending is listed in
``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trimmed into 16.1 pF, the ramp in the channel also drives this channel's
       Cr in series with the summing node (0.27 pF), so every code reads 1.7 %
       high (520.7 for 256 mV).
     - high
     - The trim search loads the ramp with the channel itself (4 pF bench load
       and the comparator with az open). Every trim-dependent bench runs the
       same search.
     - ``trim``, ``step``, ``convert``, ``ramp_inl`` and ``model`` through
       one search routine.
   * - R2
     - A reset switch of 300 ohm at slow leaks 2 to 15 nA at fast and 85 C with
       the ramp at 0.544 V. The leakage grows with the ramp, so trim cannot
       remove it and the INL reaches 0.7 to 5 LSB.
     - high
     - Ramp-node leakage budget of 0.1 nA at fast, 85 C and 0.544 V. The
       switch is sized by it (see the ramp generator section of the datasheet).
     - ``ramp_inl`` at fast, which prints the switch leakage at the top of the
       ramp.
   * - R3
     - Minimum transmission gates leak 0.1 to 0.5 nA at fast. Over a 256 mV
       conversion that is 9 to 48 LSB, and a summing node below vss at full
       span makes it ten times worse.
     - high
     - Every NMOS switch terminal on the summing node and Ch stays 0.15 V above
       vss at fast over the span, or its off gate goes beyond the rail. The
       net leakage difference of the two nodes is budgeted at 15 pA.
     - ``convert`` (500 mV with a 1088-code ramp at every corner), ``dark`` at
       fast.
   * - R4
     - A 4 mV auto-zero residual moves the reset crossing by 17.6 codes, out
       of the 64-code window either way. az falling on the edge on which
       ramp_rst rises loses up to half the pre-run.
     - high
     - The crossing must land between codes 2 and 64 - L - 4, so the residual
       is held between -4 and +1.4 mV. Idle and reset hold az closed and the
       ramp in reset. az opens on the falling clock edge, half a cycle before
       ramp_rst rises.
     - ``convert`` (first conversion after reset, back to back after a full
       span row), ``dark``; both print D_rst. ``tests/test_ctrl.py`` checks
       the az edge.
   * - R5
     - After the reset decision stage 1 sits at a rail, and a dark pixel gives
       too little overdrive to bring it back, so dark inputs read -1 to -7
       codes or lose their signal decision.
     - high
     - While ramp_rst is high and az is low, a switch pulls the stage-1 output
       to its not-crossed side.
     - ``dark`` rows at every corner; ``step`` converts 1 and 2 codes.
   * - R6
     - The dark rows judged the clipped code, so a -3 LSB offset read 0 with
       sigma 0.
     - high
     - The logic brings out the signed, unclipped cds[11:0], and the dark
       bench judges it.
     - ``dark``; ``tests/test_ctrl.py`` checks a negative cds.
   * - R7
     - The noise floor 2.2 sqrt(S_in / t_i) was left out of the budget. At
       t_i = 0.3 us the thermal term alone is 207 uV at 27 C.
     - high
     - t_i between 0.8 and 1.2 us at every corner (L at most 33 codes). The
       budget is 150 uV at 27 C and about 172 uV at 85 C.
     - ``noise`` at every corner, printing t_i, tau_o and T_CDS.
   * - R8
     - With both dark crossings at the same clock phase, whole-code counts
       give sigma 0.707 LSB from quantisation alone.
     - medium
     - cmp is sampled on both clock edges, counts are in half codes and the
       result is rounded to whole codes.
     - ``dark_code_sigma``; ``tests/test_ctrl.py`` checks the rounding.
   * - R9
     - From idle, a 1099-cycle sequence with start taking effect at the next
       clock exceeded 44 us.
     - medium
     - A conversion from idle begins with the pre-run (1098 cycles). Back to
       back a conversion is 1099 cycles, 43.96 us.
     - ``conversion_time``; ``tests/test_ctrl.py`` checks both periods.
   * - S1
     - The pixel is still falling when the ramp is released after tx. The
       floating summing node couples it into the ramp (0.227 pF against
       16.4 pF), about 8 LSB high for a 500 mV row.
     - high
     - tx is asserted in the 63rd cycle of the reset count, so the pixel has
       three cycles (120 ns) before the ramp is released, and the conversion
       stays at 1099 cycles. A reset decision is latched by code 60 within
       the residual budget, so the early tx cannot disturb it.
     - ``convert`` (500 mV rows), ``tests/test_ctrl.py`` checks the tx cycle.
   * - S2
     - A restart from idle after a bright row puts 250 fC on the summing node
       in the first pre-run cycle, and the plain tail leaves the auto-zero
       residual near +10 mV.
     - high
     - The comparator boosts its tail while az is closed. ``convert`` adds a
       bright back-to-back row, a 2 us idle with the pixel held at its signal
       level, and a restart.
     - ``convert`` (fourth conversion).
   * - S3
     - A comparator that never decides gives equal counts in both windows and
       a perfect dark code, so failures improve the dark rows.
     - high
     - A decision is a low-to-high transition of cmp inside its window, and a
       missing one sets over or under. A dark sample voids the run when cmp
       does not rise inside either window, or when over or under is set with
       an unclipped result. under alone with a negative cds is the clip flag,
       which a dark pixel reaches with noise.
     - ``dark``; ``tests/test_ctrl.py`` checks a stuck-high cmp.
   * - S4
     - Noise and dark code are signed off on the schematic, not on the drawn
       and extracted comparator.
     - high
     - The comparator gets its layout and a configuration of kind analog
       that holds the noise and dark rows on the extracted netlist.
     - ``noise`` and ``dark`` on the extraction at every corner;
       ``signoff/comparator.toml`` (DRC, LVS, extraction).

Review of the first cut
-----------------------

The netlists, benches and sign-off run of the first cut were read again, and
the logic was run in Icarus. These cases followed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the pixel 500 mV down, sum sits 0.15 to 0.22 V, the mirror caps
       M1 at M2's current and out1 rises to the tail. M1 in triode puts its
       whole gate voltage across the oxide, so 72 to 117 pA flow into sum
       against 8 pA into hold at fast, and 500 mV reads 5 codes low.
     - high
     - Not mended yet. A comparator with the summing node on the mirror's
       diode side met the leakage row, but lost reset decisions after a
       bright row (see the design failures), so the first cut stays.
     - ``az_leakage`` at every corner (net leakage of sum and hold over the
       span, at most 15 pA), pending; ``convert`` at fast.
   * - C2
     - Noise was judged at the dark CDS interval only. The full-scale
       interval read 212.7 uVrms at fast, above 200.
     - high
     - ``noise.cds_uvrms`` is the worst over the CDS intervals from dark to
       full scale, with both ends printed, and the spectrum is resampled so
       that the full-scale interval is integrated correctly. On the
       extracted comparator t_i is 0.87 to 0.96 us.
     - ``noise`` at every corner; ``budget_noise`` in the pending list.
   * - C3
     - The ramp's copy of iref was one 1 x 4 um NMOS with 3 to 6 % of current
       mismatch, and the trim had only 4 to 5 % left at slow and fast.
     - high
     - The reference diode is five 2 x 50 um units near gm/Id of 11 and every
       copy is one more unit. The ramp atoms are 1 x 8 um. The trim range
       covers the corners plus three sigma.
     - ``ramp_mismatch_sigma`` and ``ramp_trim_margin``, 10 mismatch samples
       at slow and fast.
   * - C4
     - A comparator that trips a fixed time after each ramp release read
       cds 0 in the dark, and t_i taken from the next crossing in either
       direction lowered the noise estimate.
     - medium
     - t_i runs from the summing node's rising crossing of its balance to
       stage 2's rising crossing of the level at which the buffer switches
       cmp. Every channel bench fails a run in which cmp rises before the
       summing node crosses its balance, cmp is still high when it crosses,
       or the reset crossing falls outside codes 2 to 64 - L - 4. The dark
       bench checks this on its noiseless transient, because injected noise
       may trip cmp early.
     - ``dark``, ``noise``, ``step``, ``convert``, ``power_up``;
       ``tests/test_conversion.py``.
   * - C5
     - D_rst is 26 to 43 codes, so at ramp_len 1024 inputs above about 981
       codes have no signal decision.
     - medium
     - The input range at ramp_len 1024 and the ramp_len that covers 512 mV
       are measured and stated. ``convert`` converts 475 mV at ramp_len 1024.
     - ``convert`` (third conversion, ``range_1024_codes`` and
       ``ramp_len_full_span``).
   * - C6
     - A start from zero read a 20 mV step as 36 codes after 2 us.
     - medium
     - The bias reference charges from the tester's 1 uA, so the ramp's slope
       settles 16 to 21 us after the supply begins to rise. The stated wait
       is 20 us, and the first conversion after it must read the 20 mV step.
     - ``power_up_step`` at every corner (``power_up`` prints the start of
       the first good conversion).
   * - L1
     - cmp high through the whole signal window, after a reset decision,
       read cds 1013 with over set.
     - medium
     - A high run that holds from the first sample of a window, taken as the
       ramp is released, is an input below the ramp's start: under, with a
       count of 0. The reset window follows the same rule.
     - ``logic`` (stuck high in the reset window, the signal window, both,
       and a one-code ramp).
   * - L2
     - A 10 ns glitch before the real crossing became the decision and read
       cds -5 for 5, with no flag.
     - medium
     - The decision is the start of the last high run of cmp in its window,
       and counts only when that run holds to the window's last two samples,
       because a real decision keeps cmp high until stage 1 is reset.
     - ``logic`` (glitches before each decision, a bounce after it, a glitch
       on the first or the last sample alone); the planted logic fault.
   * - L3
     - Through the two-flop synchronisers a rise in the ramp-reset cycle (10
       or 75) was counted, and the last 1.5 cycles of each ramp were never
       looked at, so ramp_len 0 or 1 never sampled its ramp.
     - medium
     - The window flags pass through two flops as the samples of cmp do, so
       each window judges 2 x ramp_len + 1 samples from the ramp's release to
       its reset. The result is registered two cycles after the signal ramp
       ends, and back-to-back conversions stay 1099 cycles apart.
     - ``logic`` (rises in cycles 10 and 75, decisions 5 ns after a release
       and 15 to 75 ns before a reset, ramp_len 0, 1 and 2);
       ``conversion_time``.
   * - L4
     - rst_n released near a clock edge with start high let busy leave reset
       one edge before cycle and length, and raised valid after 77 cycles.
     - medium
     - rst_n asserts every flop at once and is released through a two-flop
       synchroniser, so every flop leaves reset on one rising edge.
     - ``logic`` (rst_n asserted mid-conversion and released 0.1 ns either
       side of an edge, with start high and low); ``reset_test``.
   * - N1
     - The estimate refers the output spectrum through the passband gain and
       one fitted pole, so the later poles stay in it. For a white input and
       a second pole between 0.5 and 5 MHz it reads 3 to 26 % below the
       referral through the whole response.
     - medium
     - The estimator and the datasheet state it. A seeded transient
       reference (white and 1/f noise fitted through the full response at
       the comparator's input, 100 dark conversions a corner) read 145.6
       uVrms at typical and 170.5 at fast against estimates of 103.6 and
       143.4, so the estimate reads 29 and 16 % low at the dark interval.
       The noise row stays judged on the estimate, as the specification
       sets it, and the datasheet gives both.
     - ``make noise-reference`` (doc/noise_reference.rst, commit 42b2716).

Review of the second landing
----------------------------

The netlists, the extracted comparator, the benches and the run's waveforms of
the second landing (run of 2a15e7a) were read again, single benches were rerun
at single corners, a seeded full-scale noise reference was made at fast, and
the logic was exercised in Icarus against a reference written from the port
table. The logic, its reset test and the flow held. These cases followed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The .noise operating point came from a swept balance of the open-loop
       comparator, not from the decision: at fast out2 sat at 1.141 V with
       cmp at vdd, while the transient tripped at 0.280 V. The referral
       through the passband gain and one pole read 24 to 36 % low, because
       the second pole is near 0.3 MHz. Referred as the transient-based AC
       noise paper does, the full-scale noise at fast was 210.2 uVrms against
       a seeded reference of 222.4.
     - serious
     - .noise at the transient's node voltages where cmp rises, with stage 2
       held at that level by a servo through chokes that are open and silent
       over the sweep, and the same channel instance, so that a mismatch
       sample is the transient's own. The spectrum is referred through the
       full response and integrated to 2 MHz. A fixture whose stage 2 sits
       more than 5 mV off its trip level fails the run. The comparator was
       redesigned for 170 uVrms at every corner: a 1.6 uA tail, 6 um2 of
       pair a side, and a decision delay of 1.0 to 1.2 us whose spread over
       the corners a buffer that tracks the supply keeps small.
     - ``noise`` at every corner (``noise_cds`` and ``noise_cds_margin``,
       which prints out2 and cmp at the operating point). The noise reference
       record (``make noise-reference``) holds the comparator and estimator of
       commit 42b2716; no reference of the present comparator, at dark or at
       full scale, has been recorded.
   * - E2
     - With sum below hold the mirror capped M1 at M2's current, out1 rose to
       the tail and M1 sat in triode with its whole gate swing across the
       oxide, 72 of the 76 pA of leakage at fast.
     - serious
     - A clamp takes the tail current from out1 once the tail comes within
       about 0.2 V of it, so M1 stays saturated at its weak-inversion vgs. The
       pair sits in a well on the tail, the tee middles get a level of their
       own, and the stage-2 nmos trips below the clamp's level at every
       corner. The attempts that failed are in the design failures.
     - ``az_leakage`` at every corner; ``convert`` (``gain_remainder``).
   * - E3
     - The ramp's row noise after CDS equals the comparator's temporal noise.
     - serious
     - Not in this landing: the ramp's bias is to be sampled or filtered during
       the ramp reset, with a quieter source. It stays printed as row noise.
     - ``noise`` (``row_cds_uvrms``); listed in ``signoff/pending``.
   * - E4
     - A decision and a bright undecided channel disturb the shared ramp, which
       a fixed 4 pF load cannot show.
     - moderate
     - Not in this landing: a measurement of the ramp's disturbance per channel
       comes with the ramp's redesign, and an array of channels later.
     - listed in ``signoff/pending``.
   * - E5
     - hold to az_n_late was 2.24 fF beside the 2.15 fF of XCoffset, so the
       reset crossing sat at codes 23 to 31; ramp to sum was 4.91 fF against
       pix to sum 3.48 fF, about -3.8 LSB at 1024 codes.
     - moderate
     - The comparator is redrawn with symmetric top-plate wiring of Cs and Cr
       (2.54 and 2.57 fF) and hold shielded from the switch drivers, so that
       the hold to az_n_late coupling is the offset capacitor's own (0.19
       fF). The offset capacitor lifts hold by 1.7 mV on a hold capacitor of
       1.5 pF, and the mirror alone carries the auto-zero boost, so that no
       switched mirror leaves its mismatch after auto-zero.
     - ``convert`` (``gain_remainder`` within 0.25 %); ``dark``
       (``reset_margin``, 12 codes over every mismatch sample).
   * - E6
     - The model converts ideal codes at every level, the transistors read 4 to
       8 codes low at 475 to 500 mV.
     - medium
     - Not in this landing: gain and leakage against level are to be taken from
       the transistors.
     - listed in ``signoff/pending``.
   * - E7
     - comparator:spec:az_loop_stability was listed as a tool fault, but
       signoff fails a row whose bench holds an undrawn block by design.
     - process
     - The pending row names bias and ramp_gen as not drawn yet; it closes when
       they are drawn.
     - ``signoff/pending``.
   * - E8
     - No circuit fault moves a figure of the model.
     - specification
     - Not in this landing: the fault comes with the model's full-scale terms.
     - listed in ``signoff/pending``.
   * - E9
     - The comparator was drawn 110.1 x 91.4 um, which no column can hold.
     - moderate
     - The comparator is a strip 20.0 um wide, pix entering at one end and cmp
       leaving at the other, with the ramp, the biases, az, ramp_rst and the
       supplies on lines across the strip. The logic's split into a shared
       sequencer and a per-column counter comes with the column array.
     - ``comparator.area_um2``, DRC of four strips side by side (scratch run).
   * - E10
     - The comparator averaged 2.09 uA over a 475 mV conversion at typical;
       the current bench converted 256 mV only.
     - moderate
     - Stage 2 at 0.2 uA, Cbl halved, XM8 0.15 x 6 um.
     - ``current`` at 475 mV (``current_comparator``).
   * - E11
     - The search was said to leave at most 0.5 % of slope error; at fast a
       step, the carry into trim[3] most, can exceed 1 %.
     - low
     - Datasheet: half a step, more than 0.5 % at fast.
     - ``slope_trimmed``.
