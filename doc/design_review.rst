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
     - ``trim``, ``step``, ``convert`` and ``ramp_inl`` through one search
       routine; ``model`` pending.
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
     - pending (layout, extraction and the analog configuration).
