Design review findings
======================

The plan was reviewed before design work by reading and hand arithmetic. A second review of the
plan and the specification added two cases (S1, S2), and a review of the revised plan after the
first release added five (V1 to V5). The next table holds the cases found while the loop was closed
at every corner, and the later ones the reviews of the plan for release 0.3 and 1.0 (W), of the
design after release 0.3 steps 1 and 2 (X) and of the pump's redesign for matching (Y). Each row gives the failing case, its severity, the fix and the test or run that
covers it. Rows of the sign-off configuration (``signoff/legpll.toml``) are named by their row
name, and each runs at all five corners unless its row says otherwise. A row that says "not
covered yet" names the part that is missing.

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
       ref at 400 MHz and fb at 420 MHz through the last 48 of each tap's 104 cycles) holds vctrl
       within 2 mV of each tap over its last 40 cycles, two whole periods of the 20 MHz beat. Row ``logic_bench``:
       every case of the logic bench checks, cycle by cycle, that ``hold`` is high outside TRACK
       and LOCKED.
   * - R2
     - ss, tap on vctrl only, 2.6 k tap: C1 follows through R with a 230 ns time constant, so a
       128-cycle count sees 77 % of the 0.2 V step.
     - high
     - ``lpf`` brings out the C1 plate ``c1``, ``vpreset`` drives both ``c1`` and ``vctrl`` through
       taps of 1 k or less, and 64 settle cycles come before each count.
     - The preset bench prints ``tap_settle_ns``. The model fits the tap resistance from its own
       preset run and counts through it. Row ``review_gain_slope`` holds the counted gain within
       5 % of the oscillator's local slope at lock. It is missed at ss_hot (6.51 %) and ss_cold
       in the CI run on d23db3f and listed in ``signoff/pending``.
   * - R3
     - Band search at 0.35 V with "count above 64 means too fast" lands lock at 0.257 V (N 10) or
       0.232 V (N 9); with 8 % top steps against a 9.4 % span at ss the top bands can leave a gap.
     - high
     - Search at the 0.25 V tap for the fastest band at least a margin below target; steps at most
       5.5 % and span at least 8 % at every corner. The margin is 3.0 % of the target, 15 % of a
       20 % span, because 1.2 % (15 % of the smallest span) and 2.5 % put lock at 0.265 V.
     - Row ``band_overlap``. Rows ``review_lock_vctrl_low`` and ``review_lock_vctrl_high``: the
       model's cold starts at N 8, 9 and 10 lock within 0.27 to 0.43 V. The logic bench's cases
       with the target 0.9 and 0.1 of a step past a band (row ``logic_bench``).
   * - R4
     - tt, N 8, 128 fb cycles at each tap: 12.8 counts of difference, so +-17 % on the gain.
     - high
     - ``calcount`` counts VCO cycles over 160 reference cycles a tap.
     - Row ``review_calcount`` (S1). Row ``logic_bench``: cases with count fractions n + 0.05 with
       m + 0.95 and the reverse.
   * - R5
     - A beta-multiplier Icp with both resistors scaled by rscale gives Icp R as 1/(mu rscale):
       +43 % at ff_hot, -27 % at ss_cold.
     - high
     - ``icp_ref`` follows VDD across a resistor scaled like the filter's R. It follows three
       quarters of a supply step, so the rows' 5 % window is not taken by the supply alone.
     - Rows ``review_icp_ref_low`` and ``review_icp_ref_high`` (the bias bench's
       ``icp_ref_x_rscale_ua`` within 5 % of 10 uA) and row ``bandwidth_trim``.
   * - R6
     - The first-plan loop (40 uA, 5 k, 21 pF, 1.3 pF, 1.5 GHz/V, N 8) crosses unity at 5.68 MHz
       and has its closed-loop -3 dB point at 8.57 MHz; "bandwidth" could read either.
     - medium
     - Bandwidth is the open-loop unity-gain frequency, fitted from a simulated step with the
       linear loop.
     - ``tests/test_loopcalc.py``: the linear loop crosses unity at 5.68 MHz for that loop, not
       at 8.57 MHz. ``tests/test_model_loop.py``: the fit to that loop's sampled step returns
       5.68 MHz, not 8.57 MHz. Row ``bandwidth_trim`` uses that fit.
   * - R7
     - With the bank on one ring node, that stage goes from 23.6 to 85.4 ps and I to Q is off by
       31 ps.
     - medium
     - A ``vco_bank`` on each of the eight ring nodes on one code, and equal dummies for the tap.
     - Row ``review_quad_systematic``: the quad bench, mismatch off, at tt, worst of the four
       successive spacings over the bands that reach 3.2 GHz, at most 1 ps. Row
       ``quad_error_mc`` is not built yet.
   * - R8
     - Linear 2.5 uA trim steps from 20 uA are 12.5 % a step at the low codes.
     - medium
     - Geometric steps, Icp = 20 uA x 1.076^trim.
     - Row ``review_trim_steps``: the pump bench's ``trim_ratio_err_pct`` (measured I8/I0 and
       I15/I8 against 1.076^8 and 1.076^7) at most 3 %; it also prints Icp at codes 0, 8 and 15.
   * - S1
     - GAIN counts for 240 ns. At 3.2 GHz the upper bits are clocked rarely or not at all; on TSPC
       dynamic nodes 1 nA moves 0.3 fF by 0.3 V in 90 ns, worst at ff_hot, so upper bits can flip.
     - high
     - ``calcount`` keeps only bit 0 dynamic, with a keeper and an rvt precharge device; bits 1 to
       10 are static flip-flops (``cal_flop``), and the counter's clock is gated by ``calen``.
     - Row ``review_calcount``: the cal bench stops the tap low after 170 counts and high after 85
       counts at 2.0 GHz for the rest of a 240 ns window, counts a 20 ns window at 5.5 GHz, and
       reads ``calq`` 5 ns after each window.
   * - S2
     - With mismatch delaying ck180 alone by 6 ps at 3.2 GHz, ck0 to ck90 still reads 78.1 ps, so
       an I to Q figure passes while ck90 to ck180 and ck180 to ck270 are 6 ps off.
     - medium
     - ``quad_error_ps`` is the worst error of all four successive spacings.
     - ``tests/test_measure.py`` places a 6 ps error on each output in turn and reads 6 ps back
       each time. The quad bench uses that measurement. Row ``quad_error_mc`` is not built yet.
   * - V1
     - ss_hot, 0.45 V, top band at 4.233 GHz with about 27 fF a ring node: at ``wl = 2`` the top
       band falls to about 3.9 GHz and ``osc_high`` fails.
     - high
     - Range planned for ``wl = 2`` with 5 % on both ends: slvt ring devices, a resized bank.
     - The vco bench at ``wl = 2`` at every corner (block note of the oscillator): ``f_high``
       4.289 GHz at ss_hot and ``f_low`` 2.775 GHz at ff_hot, both 5 % clear. Rows ``osc_low`` and
       ``osc_high`` at ``wl = 1``.
   * - V2
     - tt, N 8, band 6 locks at 0.291 V where the slope is 4.02 GHz/V, but the 0.25 to 0.45 V count
       reads 3.32 GHz/V (+21 %); passives and the pump's gain move the crossover by 7.4 % and
       8.6 % unseen.
     - high
     - The logic counts between the taps that bracket lock; a straighter tuning curve; cascoded
       trim mirrors for the pump's gain; every measured term in the block note "Bandwidth ledger".
     - Rows ``review_gain_slope`` and ``bandwidth_trim`` (every N and every band that locks it).
       In the CI run on d23db3f ``bandwidth_trim`` is met (13.5 % worst, ss_hot), and
       ``review_gain_slope`` is missed at ss_hot (6.51 %) and ss_cold and listed in
       ``signoff/pending``.
   * - V3
     - The mismatch model has no length term; longer channels give at best 3.7 % sigma against
       the 2 % row.
     - high
     - Area on every matched pair (64 times the fins of release 0.2, sram thresholds), with small
       cascodes on their own biases above it, landed in 5721709 (attempt 2, design notes, Pump
       mismatch): 2.96 % worst, 1.30 % sigma. A third attempt (twice the up sources and halves,
       four times the stealing pair) read 1.85 % but raised the loop's static phase error to 9.71
       ps at ss_cold, over its 8 ps row, and is not landed.
     - Row ``cp_mismatch_mc`` (``cp_mc``, 32 seeds at tt), listed in ``signoff/pending`` with
       2.96 %. ``make cp-budget`` gives each pair's share (doc/cp_budget.md).
   * - V4
     - ss passives with a 1.5 MHz zero: a 100 ps step still drifts 2.4 ps over the last 40 cycles
       of a 380 ns run, so a fixed drift bound fails a converging loop.
     - medium
     - Settled means a tail fitted over the last 64 cycles leaves under 1 ps to go; the settling
       run, first judged 96 cycles after the step, goes on in 16-cycle blocks up to 352 cycles until
       it does; the lock flags must be quiet over the last 32 cycles.
     - ``tests/test_measure.py``: in the tail fit 2 ps to go fails, 0.5 ps passes, and a ramp
       and a growing oscillation fail. The flags must be quiet over the last 32 cycles. Row
       ``loop_lock``, ss_hot among its corners.
   * - V5
     - After a phase step the first comparison is the step itself, so a peak-error metric is near
       zero by construction; a model without the passive spread at ss would pass.
     - medium
     - ``model_error_pct`` is the worst relative difference of the fitted crossover, the
       undershoot peak and the time to settle within 5 %.
     - ``tests/test_model_compare.py``: a loop that differs in its zero alone gives more than 20 %.
       Row ``model_vs_transistors``.

Cases found while closing the loop at every corner
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ss_cold, ten-cycle run: ``vctrl`` rose after the reference stepped 150 ps late, with the
       pump amplifier's ``ctl`` still rising after power-up, a stray reference edge at the step and
       a preset 0.33 % slow.
     - high
     - The slow nodes start where the settling run left them, the step switches 0.2 ns before a
       source edge, the preset is refined to 100 ppm, and the correction is read as charge.
     - Row ``loop_lock``: the ten-cycle run, with the reference stepped 50 ps late, must count right
       and take charge off the filter. Until release 0.3 a second run with a 150 ps step ran beside
       it and read the same at every corner.
   * - C2
     - Kvco/f moved 4.7 times over corners (0.35 /V at ss_hot, 1.65 /V cold) against the trim's
       factor of 3.
     - high
     - A third share of the ring current, Vgs over a resistor, nearly flat over temperature.
       Kvco/f now moves 1.81 times at the lock points.
     - Row ``bandwidth_trim``. Table of Kvco/f over corners and N in the block note of the
       oscillator.
   * - C3
     - ff_cold: ``icp_ref x rscale`` read 10.503 uA against 10.5, because the supply alone moves it
       by exactly the window.
     - medium
     - ``icp_ref`` follows three quarters of a supply step.
     - Rows ``review_icp_ref_low`` and ``review_icp_ref_high``.
   * - C4
     - The counter's upper bits were counted through 240 ns at 2 GHz, 20 to 26 CPU minutes a
       corner, close to the 30 CPU minutes that a bench may take at one corner.
     - low
     - Retention is shown with the tap stopped through the window.
     - Row ``review_calcount``. In the CI run on d23db3f the cal bench took 824 (ss_hot) to
       1049 (ff_cold) CPU seconds a corner.
   * - C5
     - A calibration that can't succeed, a loss of lock, an N write in lock and a power-down
       must each end in a known state.
     - high
     - CAL_FAIL holds the codes with ``hold`` high; loss of lock sets a sticky flag cleared by
       writing 1; an N write or recalibrate restarts from PRESET without the flag; ``pd`` restarts
       from BIAS.
     - Rows ``logic_bench``, ``logic_cases`` and ``logic_reset``, and the fault
       ``logic_band_margin_sign``.
   * - C6
     - A trim segment wired to the wrong bit leaves the pump gain off its geometric steps, which the
       gain count can't see.
     - medium
     - None needed in the design; the model bench must see it.
     - Fault ``model_trim_bit``, caught by row ``bandwidth_trim``.

Review of the plan for release 0.3 and 1.0
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - tt, N 8: the oscillator's bias share copies the beta multiplier's 10 uA core 34 times with no
       filtering, about -72 dBc/Hz at 1 MHz and 10 ps from 1 to 100 MHz after the loop against the
       4 ps row; the threshold and control shares and the ring add 2 to 3 ps each.
     - high
     - An RC at 0.33 MHz on the bias and threshold mirror gates (40 k, 12 pF), bypassed while
       ``hold`` is high; the two mirror diodes at 80 uA so that 12 pF still settle before the first
       band count; the control branch at four times its current, mirror 4.1. The model carries the
       filters' release when ``hold`` falls.
     - Row ``jitter``: the noise bench at tt prints each share (bias core, bias, threshold, control,
       ring, pump, filter resistor, edges). Before the filter it read 12.84 ps (12.22 ps bias core),
       after it 2.28 ps (design notes, Noise). The seeded-noise cross-check ``make noise-check``
       (``doc/noise_check.md``). Rows ``lock_time`` and ``review_lock_vctrl_low`` and
       ``review_lock_vctrl_high``: model cold starts at every corner with the filter and its switch
       in the fitted V-I stage.
   * - W2
     - Sizing the pump for 0.8 % sigma by area puts about 51 fF from 2300 fins on the switched node
       ``nd``: 2 fC a cycle, about 60 ps of static error.
     - high
     - A shared slvt cascode of 20 fins above the enlarged down side, output and replica alike, on
       its own gate bias ``vcn``; the up side keeps its 72-fin cascode on ``vcp``. Landed in
       5721709.
     - Rows ``static_phase``, ``ref_spur`` and ``loop_lock`` at five corners (README), and the
       pump's charge a cycle into ``out`` at 0.25, 0.30 and 0.45 V, which the pump bench prints
       at every corner (no row holds it). The third attempt's wider pair and 80-fin cascode on
       ``nd`` raised the static error to 9.71 ps at ss_cold.
   * - W3
     - A swap of output and replica branches needs the amplifier to settle within a 2.5 ns cycle,
       which at the 14 times spread of its crossover breaks ``cp_amp_pm`` at the fast end.
     - high
     - Not taken: area is the first choice. Cascoding both sides of ``rep`` put a second pole inside
       the amplifier loop (2.5 degrees at tt); a Miller capacitor across the stealing stage
       narrowed the crossover's spread to 18.8 to 105 MHz (5.6 times) with 103 degrees or more,
       and a swap would still need the loop to settle within a 2.5 ns cycle.
     - Row ``cp_amp_pm`` at five corners (``cp``, Tian's double injection at the amplifier's
       input).
   * - W4
     - Release 0.2 already took about 540 CPU minutes with the faults, about 5 hours on a machine of
       2 cores against CI's 120 minutes.
     - medium
     - Each bench has a CPU budget (design notes, CPU budgets), the planned mismatch runs and the
       flow included. The model is fitted only as far as each bench reads it, the loop and noise
       benches run the band table only where the logic reads it, the loop bench runs one ten-cycle
       run, and the cal, div, preset and lock-detector benches check their rows with fewer or
       cheaper runs, their longer searches moved to make targets. Not met: the whole run takes 207
       CPU minutes against the aim of 150 for what is built today.
     - The per-bench CPU table of the whole CI run on 58db28a (README, Run time): 28 minutes 37 s
       on 8 cores, 207 CPU minutes, 9640 CPU seconds of benches, against 303 CPU minutes on
       02412a8. Listed in ``signoff/pending`` as ``runtime_ci_aim``.

Review of the design after release 0.3 steps 1 and 2
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ss_hot, N 8: ``review_gain_slope`` reads one cold start's two rounded 160-cycle counts, whose
       difference (about 67 counts) can be two counts off, so rounding alone moves the row by up to
       3 % against a figure of 4.74 % under a 5 % limit. The model holds the gate filters settled
       while ``hold`` is high, so it can't show a BIAS state that is too short.
     - low
     - The row reads the oscillator cycles that each gain window held before the counter rounded
       them, so it measures the tuning curve's bend alone, and the counts' rounding (up to two
       counts of the difference) is a line of its own in the bandwidth ledger. The bench prints the
       gain as the logic read it beside it (``gain_slope_read_err_pct``). A transistor run of the
       bias, the V-I stage and the ring from a 10 ns supply ramp with ``hold`` high (``make
       bias-settle``, ``doc/bias_settle.md``) puts the ring current within 0.1 % 216 ns and within
       0.01 % 253 ns after the supply is up at ss_cold, against a BIAS state of 250 ns, a first band count at about
       470 ns and a first gain count at about 1 us.
     - Row ``review_gain_slope`` (model bench, every corner). ``make bias-settle`` at ss_cold and tt,
       run outside CI (design notes, Model and calibration).
   * - X2
     - ss_cold, N 8: a band that reads 248 of 256 counts at the 0.25 V tap, which follows the supply
       to 0.2375 V, can run at 249/256 of the target, and with Kvco/f of 0.958 /V it locks at about
       0.266 V, under R3's 0.27 V. The corners meet R3 only because of where the targets fall.
     - low
     - Band margin 35 permille in place of 30 (limits 247, 278 and 309 counts), so such a band
       locks at 0.271 V at worst.
     - Rows ``review_lock_vctrl_low`` and ``review_lock_vctrl_high`` at every corner (model bench).
       ``make lock-range`` (``doc/lock_range.md``): the model fitted at eight temperatures from -40
       to 105 C at ss with 0.665 V and at ff with 0.735 V, which puts band 10 at its limit (247 of
       247) at ss and -40 C, where N 8 locks at 0.2765 V, the lowest of the sweep; every point meets
       R3.

Review of the pump's redesign for matching (release 0.3 step 4)
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The pump's charge a cycle at zero phase error fell by about 4 fC per volt of control: -0.676
       fC at 0.45 V at ss_hot, 19.9 ps of static error at the up current. The kick on the light
       cascode gates through their overlap and the charge of the wide sources on ``px`` and ``ns``,
       moved through short cascodes with little headroom at the top of the range.
     - high
     - 0.4 pF from ``vcp`` to vdd and from ``vcn`` to vss; the output, replica and diode-side
       cascodes at 80 nm, whose higher threshold brings the sources near their triode edge so that
       ``px`` and ``ns`` hardly move; the up dummy at 4 fins and the down dummy at 14, which centre
       the charge on mid range. Worst 5.75 ps (ss_hot), 1.2 to 1.6 fC/V. Its cost: the cascodes'
       offsets now count in the mismatch run (3.72 % worst against 2.96 %), left to the fourth
       attempt at that row (design notes, Pump charge at zero phase error).
     - Row ``review_charge_static`` at every corner (pump bench, charge at 0.25 to 0.45 V in 0.05 V
       steps, worst as static error). Loop bench at every corner before and after (design notes),
       and the charge deck with the loop's edge drivers at tt and ss_hot (scratch), which finds the
       share of the loop's static error that comes from the detector's input edges.
   * - Y2
     - The loop's static error at ss_cold (6.27 ps) and the worst draw of the mismatch run (mc28)
       together could miss 8 ps for the draw of either sign.
     - high
     - Y1 first. A make target runs the loop bench with one named draw's offsets on bias, pump and
       amplifier, on a copy, for either sign.
     - ``make loop-draw SEED=mc28 SIGN=+ CORNER=ss_cold`` and the same with SIGN=- and at tt
       (``doc/loop_draws.md``, generated with its figures and verdicts; a run over 8 ps is listed
       there as a miss).
   * - Y3
     - ``cp_mismatch_mc`` reads 2.96 % worst against 2 % (the known miss).
     - high
     - Not taken here: this step is a repair. The fourth attempt comes once the whole specification
       is built; the trade of Y1's repair against it is measured (design notes).
     - Row ``cp_mismatch_mc`` (``cp_mc`` at tt), listed in ``signoff/pending`` with its figure.
   * - Y4
     - The charge deck read 30 to 40 ns after a cold start, before the amplifier had settled.
     - low
     - One run from power-up with ``hold`` high, released after the clocks start; the run goes on
       until the slowest code-10 crossover has settled to 1 % and reads the eight cycles after.
     - Pump bench at every corner (it prints the cycles it waits and reads).
       ``tests/test_cp_measure.py`` (the settling count).
   * - Y5
     - The Miller zero was checked at code 10 only; at code 0 and 105 C 1/gm of the stealing
       transistor comes near Rz.
     - low
     - The pump bench's loop-gain run adds codes 0 and 15, up on, at 0.25, 0.35 and 0.45 V at the
       105 C corners, and ``cp_amp_pm`` takes the worst code: 83.9 degrees at ss_hot and 82.3 at
       ff_hot, both at code 0. Rz's comment gives the measured range.
     - Row ``cp_amp_pm`` (figures ``pm_code0_min_deg`` and ``pm_code15_min_deg`` at ss_hot and
       ff_hot). ``tests/test_cp_sites.py``.
   * - Y6
     - ``doc/cp_budget.md`` and the pump's block note held older pumps' figures.
     - low
     - ``make cp-budget`` rerun on the repaired pump; the block note's tables redone.
     - ``make cp-budget CORNER=tt`` (``doc/cp_budget.md``).
   * - Y7
     - ``doc/crossings.md`` predated the pump's change.
     - low
     - The crossings of the pump, bias, detector and preset benches rerun on the repaired pump;
       every row met. The other benches' rows are carried from the earlier table, which says so.
     - ``make crossings CROSSING_BENCHES=cp,bias,pfd,preset`` (``doc/crossings.md``).

Review of the four-cycle trim search (release 1.0 step 2)
---------------------------------------------------------

TRIM went from one cycle with a test of all 15 midpoints at once to a binary search over four
cycles with one midpoint test. The search gave the old trim for all 1,572,864 combinations of the
11-bit count difference, N = 8, 9 and 10, and the 8-bit target (an Icarus testbench that starts
the sequencer in TRIM and compares it with the one-cycle module, 0 mismatches on bd1f66a and again
on 5c888b6), and the model's cold starts cut at 820 cycles still end in TRACK
with ``hold`` high at N = 8, 9 and 10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A TARGET write inside TRIM changed the target between the search's steps. 77 to 100 on the
       second to fourth TRIM edge gave trim 7, which fits neither target (6 and 10).
     - low
     - The target is registered as TRIM begins.
     - Logic case ``inputs_during_trim`` (fails on the first version with trim 7).
   * - Z2
     - The search ran in ``trim_q``, so ``pd`` or a restart inside TRIM left a partial code (0 or 4
       after a trim of 9) on the pump and in CODES.
     - low
     - The search runs in a register of its own and ``trim`` changes on the last TRIM cycle alone.
     - Logic case ``inputs_during_trim`` (power-down two cycles into the search).
   * - Z3
     - A TRIM_OVR enable written inside TRIM applies to the search that is running, three cycles later
       than the one-cycle TRIM allowed.
     - low
     - None needed: the override is applied on TRIM's last cycle, and the register section tells you
       to write the override and then CTRL.
     - Logic case ``band_and_trim_override``.
   * - Z4
     - The logic's block note and the design notes still described the one-cycle table.
     - low
     - Both reworded, and the routed-layout results are taken again from the next whole run.
     - The flow bench in the whole CI run.

Review of the pump's fifth attempt (release 1.0 step 3)
-------------------------------------------------------

The pump steers each side's idle current into ``rep`` in place of the two dummy diodes, with every
matched pair twice as wide as attempt 4j. The benches were changed first, so that every reading of
the pump uses states with both sides alike, and the new reading reproduced the landed pump's figures
at tt before the pump changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the idle currents in ``rep`` a one-sided DC state has no balance. Up alone rails
       ``ctl``, and down alone doubles the down current, so ``cp_mismatch`` would read 67 %, and the
       mismatch run, the model fit's down sites and the loop-gain sites read the same states.
     - high
     - The down current is the up current less the net current into ``out`` with both switches
       on, in the pump bench, the mismatch run and the model fit. The loop-gain sites sit at both
       idle and both on. On the landed pump at tt the new reading gave the same figures (42.03 uA,
       0.0143 %, 102.1 degrees, 3.72 % at mc28). The model fit's up sites start ``ctl`` at 0 V,
       where an up site without a balance ends, since from 0.33 V their sweeps failed at ss_cold.
     - Pump bench and mismatch run at tt on the landed pump and on the new one (design notes,
       Attempt 5); tests of the mismatch run's reading and of the seeded node sets.
   * - P2
     - The amplifier's offset becomes the step on the idle ``pu`` and ``nd``. With 4-fin inputs
       it would cost 2.4 to 3.4 ps a sigma at ss_cold and up to 9 ps on the worst draw, which the
       DC mismatch run does not see.
     - high
     - Input pairs of 32 fins and mirror loads of 16, the n pair in sram thresholds. The
       mismatch run prints ``v(rep) - v(out)`` for every seed: the largest is +9.63 mV (mc30),
       against -21.7 mV (mc05) on the landed pump's 4-fin inputs. mc30 + at ss_cold still reads
       9.56 ps of static error in the loop, a listed miss in ``signoff/pending``.
     - ``cp_mismatch_mc`` (``offset_max_mv``, ``offset_seed``); ``make loop-draw`` at ss_cold and
       tt with mc28 and mc30, both signs (doc/loop_draws.md).
   * - P3
     - A one-sided pulse moves its side's whole current onto ``rep``, which the model's static
       pump does not have. The loop bench's model error rose from 1.6 to 6.0 % (landed) to 12.8 to
       15.7 % at four corners and 46.8 % at ss_cold.
     - high
     - 0.1 pF from ``rep`` to vss, and the Miller network at 3.5 k and 0.7 pF, which keeps the
       amplifier's margin at 68.6 degrees or more with it. The model error reads 2.56 % at ss_hot and 3.60 % at
       ff_hot, and 2.74 to 5.22 % over the five corners (loop bench on ef612b9). From the 0.35 V
       tap at tt the transistor loop locks in 126 cycles and the model in 127.
     - ``model_vs_transistors`` and ``cp_amp_pm`` at every corner; ``make pull-in`` at tt
       (doc/pull_in.md).
   * - P4
     - A source follower idles its node a VGS away from ``out``, and with both followers the
       charge read 10.45 to 14.87 ps.
     - high
     - Followers are not used; the idle currents are steered into ``rep``.
     - None beyond P1 to P3.
   * - P5
     - The pump bench and the mismatch run were at or over their CPU budgets, wider candidates took
       longer, and the whole CI stood at 200.4 of its 200 CPU minutes.
     - high
     - The pump bench took 142.5 CPU s timed alone at ss_hot (150) and the mismatch run 22 s at
       tt (360), which starts every seed from one nominal pair's power-up. The whole run's CPU
       stands in ``runtime_ci_aim``.
     - The per-bench CPU table of the whole CI run; ``runtime_ci_aim`` in ``signoff/pending``.
   * - P6
     - 0.65 % sigma does not give 1.6 % worst, because mc28 reads 2.4 to 2.7 sigma in every
       candidate.
     - low
     - Every matched pair at about twice 4j's fins: 0.638 % one sigma in the budget and 0.598 %
       in the run, 1.358 % worst (mc28, 2.27 sigma).
     - ``cp_mismatch_mc`` at tt; ``make cp-budget`` (doc/cp_budget.md).

Review of the datasheet after release 1.0
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The datasheet named no reference drive for the static error, and ``pd`` read as stopping
       the clocks.
     - medium
     - The operating conditions name the loop bench's drive; the pins and start-up say the
       oscillator keeps running.
     - No run; documents alone.
