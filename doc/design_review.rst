Design review findings
======================

The plan was reviewed before design work by reading and hand arithmetic, and a second review of
the plan and the specification added two more cases (S1, S2). This table keeps every finding that
held, with the test or run that covers it. A row that says "not covered yet" names the part that is
missing. Rows in the project's own sign-off configuration (``signoff/legpll.toml``) are named by
their row name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain count at the 0.45 V tap with the band 5 % fast (tt, N 8): the PFD sees a 20 MHz beat and
       the pump sinks about 20 uA through the preset's tap resistance, so the counted gain reads
       22 % low and the trim sets the bandwidth 29 % high.
     - high
     - ``hold`` on the PFD keeps both flip-flops reset, so the pump idles into its dummy from
       PRESET to TRACK.
     - Row ``review_preset_hold``: the preset bench (vpreset, lpf, cp and pfd with ``hold`` high,
       ref at 400 MHz and fb at 420 MHz) holds vctrl within 2 mV of each tap, at all five corners.
       The logic bench's check that ``hold`` is high outside TRACK and LOCKED is not covered yet,
       because the logic is not built.
   * - R2
     - ss, tap on vctrl only, 2.6 k tap: C1 follows through R with a 230 ns time constant, so a
       128-cycle count sees 77 % of the 0.2 V step.
     - high
     - ``lpf`` brings out the C1 plate ``c1``, ``vpreset`` drives both ``c1`` and ``vctrl`` through
       taps of 1 k or less, and 64 settle cycles come before each count.
     - Partly: the preset bench prints ``tap_settle_ns`` at every corner. The counted gain against
       the oscillator bench's gain is a model and logic check, not covered yet.
   * - R3
     - Band search at 0.35 V with "count above 64 means too fast" lands lock at 0.257 V (N 10) or
       0.232 V (N 9); with 8 % top steps against a 9.4 % span at ss the top bands can leave a gap.
     - high
     - Search at the 0.25 V tap for the fastest band at least 15 % of a span below target; steps at
       most 5.5 % and span at least 8 % at every corner.
     - Partly: the oscillator bench's ``band_overlap`` row runs at every corner, ss_hot and ss_cold
       included. The logic-bench case 0.9 of a step past a band and the model's cold starts at
       N 8, 9, 10 are not covered yet, because the logic and the model are not built.
   * - R4
     - tt, N 8, 128 fb cycles at each tap: 12.8 counts of difference, so +-17 % on the gain.
     - high
     - ``calcount`` counts VCO cycles, 96 reference cycles a tap.
     - Partly: the ``cal`` bench and its row ``review_calcount`` (S1). The logic-bench cases with
       count fractions at both ends are not covered yet.
   * - R5
     - A beta-multiplier Icp with both resistors scaled by rscale gives Icp R as 1/(mu rscale):
       +43 % at ff_hot, -27 % at ss_cold.
     - high
     - ``icp_ref`` is a fixed fraction of VDD across a resistor scaled like the filter's R.
     - Rows ``review_icp_ref_low`` and ``review_icp_ref_high``: the bias bench's
       ``icp_ref_x_rscale_ua`` within 5 % of its typical 10 uA at all five corners. The supply alone
       moves it by exactly 5 %, and ff_cold reads 10.503 uA, so ``review_icp_ref_high`` is listed as
       unmet. ``model.bw_err_pct`` is not covered yet.
   * - R6
     - The first-plan loop (40 uA, 5 k, 21 pF, 1.3 pF, 1.5 GHz/V, N 8) crosses unity at 5.68 MHz
       and has its closed-loop -3 dB point at 8.57 MHz; "bandwidth" could read either.
     - medium
     - Bandwidth is the open-loop unity-gain frequency.
     - Partly: ``tests/test_loopcalc.py`` returns 5.68 MHz for that loop and refuses 8.57 MHz. The
       extraction of the crossover from a simulated step belongs to the model and is not covered
       yet.
   * - R7
     - With the bank on one ring node, that stage goes from 23.6 to 85.4 ps and I to Q is off by
       31 ps.
     - medium
     - A ``vco_bank`` on each of the eight ring nodes on one code, and equal dummies for the tap.
     - Row ``review_quad_systematic``: the quad bench, mismatch off, at tt, worst of the four
       successive spacings over the bands that reach 3.2 GHz, at most 1 ps. ``quad_mc`` is not
       built yet.
   * - R8
     - Linear 2.5 uA trim steps from 20 uA are 12.5 % a step at the low codes.
     - medium
     - Geometric steps, Icp = 20 uA x 1.076^trim.
     - Row ``review_trim_steps``: the pump bench's ``trim_ratio_err_pct`` (measured I8/I0 and
       I15/I8 against 1.076^8 and 1.076^7) at most 3 % at every corner; it also prints Icp at
       codes 0, 8 and 15.
   * - S1
     - GAIN counts 96 reference cycles (240 ns). At 3.2 GHz q[9] is clocked about every 160 ns and
       q[10] not at all; on TSPC dynamic nodes 1 nA moves 0.3 fF by 0.3 V in 90 ns, worst at
       ff_hot, so upper bits can flip.
     - high
     - ``calcount`` keeps only bit 0 dynamic, with a keeper; bits 1 to 10 are static flip-flops,
       and its clock is gated by ``calen``.
     - Row ``review_calcount``: the cal bench reads ``calq`` 5 ns after a full 240 ns window at
       2.0 GHz and after a shortened window at 5.5 GHz, at every corner.
   * - S2
     - With mismatch delaying ck180 alone by 6 ps at 3.2 GHz, ck0 to ck90 still reads 78.1 ps, so
       an I to Q figure passes while ck90 to ck180 and ck180 to ck270 are 6 ps off.
     - medium
     - ``quad_error_ps`` is the worst error of all four successive spacings.
     - ``tests/test_measure.py`` places a 6 ps error on each output in turn; the quad bench uses
       that measurement. ``quad_mc`` itself is not built yet.
