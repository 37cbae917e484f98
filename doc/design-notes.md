# Design notes

Each failure met while the blocks and the loop were designed is kept here with its cause, its fix and
the run that showed it. All runs are on the schematic (pre-layout). The design of each block is
described in `doc/blocks/`.

Several notes share one cause: ngspice's trapezoidal rule on the ASAP7 compact models can step into a
state that evaluates to NaN, which stops a run with "timestep too small" at a node that is not
moving, often just after a clock edge. No single option cures it everywhere. The decks use a wire
load on every net, supplies that ramp from zero instead of an operating point, and a tight charge
tolerance or a small step where their edges need it, and `legpll.sim` runs a deck again with
tighter step control when it stops this way.

## Loop and testbenches

- The ring did not start, or the operating point failed, when the ring was kicked by `.ic` on a ring
  node (loop_vco deck, tt). The operating point with a forced ring node and the dynamic divider
  flops fell through gmin and source stepping. Every loop deck now ramps its supplies and code
  levels from zero in 100 ps; the ring then starts by itself within 1 ns.
- Runs stopped with "timestep too small ... trouble with node xb3.mid" at random times (loop_vco
  deck, tt, band 15 and band 0). Removing single groups of devices moved the failure instead of
  curing it, so it is a numerical fault of the trapezoidal rule on the compact models, not a circuit
  fault. The sign-off header sets `reltol=1e-4`, the oscillator decks hold the step to 3 ps, every
  code driver net carries a wire load, and `legpll.sim` runs a deck again with `trtol=1`, then with
  `trtol=1 chgtol=1e-16`, when it stops this way. The retry is logged in the run's command log.
- The whole-loop elaboration check with `.op` took 271 s and failed (netlists, tt). It now runs a
  0.2 ps transient with `uic`, which parses and binds every device in about a second.
- The behavioural oscillator's phase integrator started at 3e15 cycles (behavioural loop, tt),
  because the operating point put the frequency current through the integrator's leak resistor. The
  current is now zero in the operating point.
- The first band search assumed that a higher code runs slower (loop, tt). The bank removes
  capacitance for a high bit, so band 15 is the fastest. The search now measures bands 0 and 15 first
  and orders the codes by frequency.
- The oscillator gain at 3.2 GHz is 3.2 to 3.7 GHz/V at tt (loop's own oscillator runs), not the
  first cut's 1.5 GHz/V, so even trim 0 (20 uA) gave a 7.2 MHz crossover with the first-cut filter.
  The filter was redone from the measured gain. A larger C1 would have kept the zero at 1.5 MHz, but
  the preset taps must still settle onto C1 within 64 reference cycles, so C1 stays at 20 pF and R
  falls to 3.6 k (zero at 2.2 MHz), with C2 at 1.5 pF. That gives 59 degrees of margin and puts the
  6 MHz crossover at trim 0 to 15 for gains of 1.5 to 4.4 GHz/V and N = 8 to 10.
- One whole transistor loop run is too slow for sign-off. The alignment run (14 ns of the whole loop
  on transistors at tt) took 216 s of CPU, 15 s a nanosecond at a 3 ps step, so a 395 ns settling run
  costs about 100 minutes a corner. A 395 ns run at tt (first-cut filter and bank) was stopped by a
  60-minute limit after 47 minutes of CPU on a loaded machine. The loop bench therefore uses the
  two-run form: a settling run with the transistor bias, detector, pump, filter, preset and lock
  detector around a behavioural oscillator and divider fitted at that corner, and ten reference
  cycles of the whole loop on transistors, started in lock, which check the divider's count and the
  sign of the correction. The whole loop bench takes about 26 minutes of CPU at tt (1550 s in
  `signoff sim signoff/legpll.toml loop --corner tt`): 2.5 minutes of oscillator runs, 2 minutes of
  alignment, 7.5 minutes for the ten cycles and 14 minutes for the settling run.

## Oscillator

| run | failure | cause | fix |
|---|---|---|---|
| scratch ring, tt | ring latched at 0.5 V supply | keepers at 0.5 of the main inverters lost to the eight-inverter latch | keepers made equal to the main inverters |
| scratch ring, all corners | frequency spread 2.1 between ss_hot and ff_cold | ring fed from a voltage | ring fed from a current through `vtail` |
| scratch ring, ss_hot | band span 4 to 6 % | plain slvt control device, its gain falls at high temperature | degenerated control device, slope set by the resistor |
| vco bench, ss_cold and ff_cold | operating point did not converge | not found, it sits in the code lines at -40 C | supplies ramped from 0 in 100 ps, no operating point and no `.ic` |
| scratch, ff_hot and ff_cold | band 0 at 0.25 V at 3.49 and 3.11 GHz, above 3.0 GHz | ideal bank capacitors scale with `cscale` (0.8 at ff) while `ivco_ref` is 1.7 times typical at ff_hot | bank of gate capacitors, which grow at ff |
| scratch, ss_cold | no frequency in a 2.5 ns run | `vtail` charged its 1 pF from the fixed share for 2 ns after the supply ramp | `vtail` capacitor halved, bench waits 2 ns before the first band |
| vco bench, tt | worst step 9 % at band 7 to 8 | bank weights above binary | binary weights and a fixed capacitor, steps now largest at the top band |
| vco bench, tt | too few edges for a period in 1 ns at 2.4 GHz | a window of two periods holds only two rising edges | frequency taken from rising and falling edges together |
| quad bench, tt | band pass stopped with "timestep too small" and ran again with a tighter tolerance, 331 s in all | a 4 ps step on trap | 3 ps step |
| vco bench, tt | 0.25 V plateaus read 0.6 % high | the control fell 0.2 V at each band change and `vtail` had not settled | the control steps up in even bands and down in odd ones, so every step is 0.1 V |
| model bench, tt, before and after the band table was split into runs of four bands | bands 4 to 7 and 12 to 15 read 0.10 to 0.26 % slower when code bit 2 had switched earlier in the same run than when it was held from the start, still 112 ns after the switch | the bank: a plate whose switch is off has no other path and floats, so its level and the capacitance it adds follow the code's history. In a scratch run of the fit's deck with bit 2 switching inside the run (bands 0 to 7, netlists of the CI run on 451f9e3), the mean of one cell's `plate2` over 0.5 ns fell from 0.70 V when the bit switched to 0.57 V at tt and to 0.44 to 0.49 V at ss_hot over the next 40 ns, still moving | not mended. The fit holds the top two bits from the start of each run, as the loop's oscillator and whole-loop runs do; with that table the counted gain at ss_hot reads 6.51 % off the local slope (at most 4.9 % before) and the bandwidth error there rose from under 9.9 to 13.5 % (model bench, CI runs on 4f3463d and 451f9e3). Tried: a keeper resistor from each plate to vdd, scaled with its capacitor (100 k for the 64-fin one to 800 k for the 8-fin one, RC about 1.4 ns, 28 times the capacitor's reactance at 3.5 GHz). In the same scratch deck (`build/work/keeper`, tt and ss_hot) bands 4 to 7 then read within 0.05 % of the table taken with bit 2 held from the start, except the first plateau after the switch (-0.09 % at tt), every band read 0.1 to 0.3 % slower, and the vco rows stayed met at all five corners (osc_high 4.607 GHz at ss_hot). But the counted gain still read 6.27 % off the local slope at ss_hot and 6.17 % at ss_cold (model bench), and the whole-loop runs at ff_cold stalled in three of seven runs (alignment and ten-cycle runs, which had never stalled before; a ten-cycle run then took 1898 s of CPU at the tightest step control; runs `loop_ff_cold`, `loop2_ff_cold`). The plate's swing, held near vdd, reaches 0.19 V above it each cycle (0.43 to 0.89 V at tt), against 0.16 V without the keeper. Taken out again; a keeper to a level that keeps the plate's swing inside the rails is the next try (open) |
| crossing ss_hot with rscale and cscale 0.8, `wl = 2` (vco bench, run `base_ssx`) | band 0 at 0.25 V at 3.089 GHz against the 3.0 GHz row (3.22 GHz at `wl = 1`) | every share of the ring current follows rscale, while the bank's gate capacitance does not follow cscale | bank units of 10 fins (10, 20, 40 and 80 fins) and a 40-fin fixed capacitor, switches scaled with them. Band 0 now reads 2.784 GHz there (run `a_ssx`), and at the five corners osc_high is lowest at ss_hot (4.162 GHz, 4.290 before). The top step at ff_cold grew from 5.14 to 5.91 %, and to 6.52 % with slow passives, above the band plan's 5.5 %. A larger fixed capacitor would hold it but take the top band at ss_hot nearer 4.0 GHz |
| crossing ff_cold with rscale and cscale 1.2, `wl = 2` (vco bench, run `base_ffx`) | no figure: "1 rising edges are too few for a period" in band 0 at 0.25 V | band 0 ran at about 1.6 GHz, and a 1.0 ns window held one rising edge | the frequency is taken from either direction that has two edges, and the plateau is 1.5 ns (a 1.15 ns window, enough down to 1.3 GHz). Band 0 reads 1.686 GHz there with the wider bank (run `a_ffx`) |
| history deck, tt and ss_hot, `wl = 2` (`make vco-history` on the bank of the row above, scratch runs) | bands 12 to 15 at 0.35 V read 0.45 to 0.49 % slower at tt (0.053 to 0.075 % at ss_hot) when bits 3 and 2 switched 8 ns earlier than when they were held from the start. The open plates swung 0.37 to 0.82 V at tt, above the 0.7 V supply | the open plates float (row on floating plates) | a keeper per plate (lvt NMOS, one fin, 200 nm) from the plate to its own ring node, gated by the band bit. The bands then read within 0.013 % at tt and 0.001 % at ss_hot against the 0.05 % bar, and the open plates stay at 0.01 to 0.38 V. 38 to 45 s of CPU a corner for both runs |
| vco bench with the keepers and the 40-fin fixed capacitor, `wl = 2` (scratch runs `k_*`) | osc_high at ff_cold with slow passives read 3.991 GHz, under the 4.0 GHz row, and 4.116 GHz at ss_hot | the keeper holds the open plate near the node's low level, where its capacitor is still partly in, so the top band runs about 2.7 % slower at tt | fixed capacitor 34 fins. osc_high then reads 4.159 GHz there and 4.230 GHz at ss_hot, and osc_low 2.831 GHz at ss_hot with fast passives (runs `m_*`). The top step at ff_cold rose to 7.37 % (7.81 % with slow passives), above the band plan's 5.5 %, which is open. The model bench was not run on this bank |

A second bank was built beside the keepers and not taken (branch `bank-shared-plates`, commit
10b70fb). Each plate is shared by the same capacitor on all eight ring nodes, whose currents into it
cancel, and a static gate drives it to vdd (capacitor in) or vss (out), so no plate floats. The bank
is split at bit 3, with a lower half about 1.4 times larger and a 33-fin step capacitor. On the vco
bench at `wl = 2` it held the largest step under 5.5 % at every corner (5.30 % at ff_cold, 5.72 %
with slow passives), against 7.37 % and 7.81 % with the keepers, and met every oscillator row at the
five corners and both passive crossings (band 0 at 2.882 GHz at ss_hot with fast passives). Its
history run read every band within 0.045 % of the held table at tt and ss_hot. But the model bench
at ss_cold read the counted gain 5.98 % off the local slope (N 8 in band 7 at 0.323 V, under the
0.3325 V tap), where the keepers' bank reads 4.30 %, so the keepers stay. Its noise estimate at tt
was 2.15 ps (ring 1.23 ps). Runs in scratch folders of that commit, schematic, not kept.

### Gain over frequency (vco bench and scratch decks, wl = 1 unless stated)

| run | failure | cause | fix |
|---|---|---|---|
| vco bench, all corners, first sizes | Kvco/f 0.35 /V at ss_hot to 1.65 /V cold (4.7 times), more than the trim's factor of 3 | the fixed share followed `ivco_ref`, 1.65 times higher hot than cold, while a resistor set the control slope, and at ss_hot the mirrors left saturation | a third share of Vgs over a resistor, almost flat over temperature, and the mirrors resized (rows below) |
| scratch DC sweep of `vco_vi`, five corners, first sizes | control slope over total current 1.46 /V at ss_hot to 2.66 /V at ss_cold, and the output fell 12 % from 0.5 to 0.55 V on `vtail` at ss_hot | as above | as above |
| scratch ring on a forced current, ss_hot | the top band needed 0.55 to 0.6 V on `vtail` from a 0.665 V supply | lvt ring devices | slvt ring devices, about 75 mV lower |
| scratch vco bench, threshold and control shares only | Kvco/f ratio 1.56, but ss_hot reached only 4.085 GHz at wl = 2 and the top step at ff_cold was 5.71 % | no share rose with temperature, and the 25-fin fixed capacitor left the top step large | a bias share added back and a 32-fin fixed capacitor |
| scratch vco bench, 45 % bias share | 4.114 GHz at ss_hot and wl = 2, Kvco/f ratio 2.20, ss_hot span 8.9 % | PMOS mirrors at 2.5 uA a fin in triode at ss_hot | mirrors at half that density, ring at 64/48 fins, bias share 40 % |
| scratch vco bench, ff_hot | band 0 at 0.25 V at 3.04 GHz, above the 3.0 GHz row | the wider ring devices narrowed the bank's range | 8-fin bank units and a 34-fin fixed capacitor, the design now in `spice/` |

## Oscillator gate filters

The V-I stage's bias and threshold mirrors now carry a gate filter each (160 k, 3 pF), shorted by a
transmission gate while `hold` is high, and the control branch runs at four times its current with a
mirror of 4.1 (Oscillator design notes, Gate filters). Unless a run is named as a scratch deck, the
figures come from `signoff sim signoff/legpll.toml BENCH --corner C` on the schematic at `wl = 1`,
runs under `build/runs/BENCH_C`.

- Noise before the change (scratch `.noise` of `bias` and `vco_vi` at tt, vctrl 0.307 V, `vtail` held
  at 0.4378 V): 2.24e-10 A/sqrt(Hz) into `vtail` at 1 MHz, 92 % of it the beta multiplier's core
  through the two mirrors; through the linear loop at tt, 1 to 100 MHz, 12.3 ps (scratch arithmetic).
  An RC of 25 k and 16 pF on both gates (the first scratch try) gave 2.3 ps, and with the control
  branch at four times its current 1.7 ps, but bypassed, its capacitor hangs on the diode node: with
  20 pF there, the stage's current was still 57 % short 300 ns after power-up at tt (scratch
  transient, ideal bypass). The slew of `ivco_ref` into the capacitor from vdd, not the diode's
  1/gm (2.8 k at tt), sets the settling.
- Settling with an ideal bypass, capacitors of 2, 3 and 5 pF on both diode nodes, five corners (scratch
  transients from a 10 ns supply ramp, hold high, `vtail` held): 5 pF came within 0.1 % of the current
  only 322 ns after the ramp at ss_cold, past the first band count at 320 ns, and 2 pF within 5 % after
  114 ns there. No size settles within the 40 cycles of the bias state at ss_cold and leaves the
  resistor's noise below its diode's (that needs about 8 pF on the bias filter and 140 pF on the
  threshold filter at a 480 ns time constant; Oscillator design notes, Noise of the V-I stage).
- With the transmission gates (scratch transients, same deck): 4 pF with 4-fin gates reached 0.1 % after
  376 ns at ss_cold, 4 pF with 8-fin gates after 341 ns, 3.5 pF after 314 ns and 3 pF after 271 ns
  (chosen). With the control branch at four times its current, the stage's noise through the linear
  loop gave 2.33 ps at 3 pF, 2.14 ps at 4 pF and 2.02 ps at 5 pF with a 500 ns time constant, and
  3.25 ps at 1.5 pF with 405 ns (scratch `.noise`, tt). The final stage gives 2.37 ps, the two
  resistors about 60 % of its power.
- Dropped: the threshold branch at four times its current and no threshold filter (5 pF on the bias
  filter alone) gave 2.46 ps, because the core's noise also reaches `Nfixed` through `Nthbias` and
  the threshold loop, which the threshold filter takes out; `Nthbias` fed from the filtered bias gate
  gave 1.98 ps against 2.02 ps, too little for the change.
- Model bench, tt, first run: "the release run is too short before the fall". The release deck's 2 ns
  step limit left fewer than two samples in the 1.5 ns windows about the control step. The fit now
  reads the current there by interpolation.
- The release fit with the header's tolerances read a time constant of 660 ns against the filter's
  488 ns (R + 1/gm of the diode, times C), and the held current wandered by 20 nA, since a reltol of
  1e-4 on 0.89 mA is 89 nA, about the size of the release itself (scratch runs of the fit's deck,
  tt). The release deck sets `reltol=1e-6 abstol=1e-13 vntol=1e-9`, which gives 491 ns with 0.6 nA
  rms left over the fit; `reltol=1e-7` stopped with "timestep too small" at the hold edge with
  every step control.
- The oscillator bench at five corners, `wl = 1` and `wl = 2`, met `osc_low`, `osc_high` and
  `band_overlap`, with 70 to 131 s of CPU a corner (Oscillator design notes, Measured figures), and
  every end moved by under 0.4 % against the stage before.
- Bias bench, tt: `startup_ns` 11.9, `icp_ref` 10.00 uA, `ivco_ref` 20.56 uA, 15 s of CPU. Pump bench,
  tt: mismatch 0.035 %, trim steps 0.72 % off, amplifier margin 78.9 deg, 19 s of CPU. Quadrature
  bench, tt: 0.0014 ps over the five bands that reach 3.2 GHz, 87 s of CPU. Logic bench: 18 cases,
  none failed, on the regenerated typical set.
- Model bench at the five corners (CPU seconds of ngspice in the last column):

| corner | lock_time (us) | bandwidth_trim (%) | divider_headroom (%) | gain_slope (%) | lock vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 2.255 | 5.61 | 71.4 | 2.11 | 0.3025 to 0.3358 | 579 |
| ss_hot | 2.265 | 12.9 | 94.5 | 5.73, missed | 0.3274 to 0.3414 | 486 |
| ss_cold | 2.305 | 9.27 | 78.2 | 5.71, missed | 0.2735 to 0.3028 | 570 |
| ff_hot | 2.2225 | 8.56 | 67.4 | 3.53 | 0.3228 to 0.3445 | 476 |
| ff_cold | 2.2725 | 8.79 | 56.3 | 2.81 | 0.3040 to 0.3363 | 682 |

  `review_gain_slope` stays missed at ss_hot and ss_cold (6.51 % and 6.41 % in the CI run on 451f9e3),
  and the lowest lock point, 0.2735 V at ss_cold (N 8), is 3.5 mV above R3's 0.27 V.
- Loop bench:

| corner | locked | static phase (ps) | spur (dBc) | power (mW) | model error (%) | settled at (cycles) | band, trim | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.71 | -94.1 | 0.979 | 1.33 | 112 | 4, 6 | 1337 |
| ss_hot | 1 | 0.93 | -93.7 | 0.895 | 5.18 | 128 | 5, 11 | 1049 |
| ff_cold | 1 | 2.39 | -86.5 | 1.169 | 2.41 | 112 | 4, 3 | 1509 |

  At tt and ss_hot every run of the loop and model benches finished at the default step control. At ff_cold the oscillator run
  stalled ("timestep too small") at the default control and at `trtol=1` and finished at the
  tightest, and the first alignment run stalled once and finished at `trtol=1`, which the later
  whole-loop runs kept (`align_step_level` 1); that run read +0.10 % off 3.2 GHz and the second
  -0.0004 %. The power at tt rose from 0.958 mW (CI run on d23db3f) with the control branch's added
  current.

## Charge pump and bias

- Follower amplifier in the bias (tt, hand run of the bias alone). A single-stage amplifier with
  a p input pair left `vsense` 30 mV below the divider, because the follower gate had to sit above
  the input pair's common source and pushed the input device into triode. A low-threshold follower
  and a second gain stage fixed it, and a second stage of twice the load diode's fins removed its
  2.4 mV offset.
- Bias start-up (tt, same run). A stacked always-on pull-up sourced 4 uA and held the start-up
  transistor half on, adding current to the core. It became a skewed inverter on `vbn`.
- Amplifier loop margin (bench cp, tt). With 0.5 pF on `ctl` the loop crossed at 530 to 630 MHz
  with 45 to 56 degrees. 2 pF brought it to 72 degrees or more.
- Loop-gain break (bench cp, tt). A 1 kH inductor with a 1 F injection capacitor gave numerical
  garbage above 10 MHz at two of ten points (margins of 0 and -360 degrees). A 1 G resistor with a
  1 uF capacitor gives clean curves.
- Trim ratios (bench cp, tt 3.6 %, ss_hot 4.9 %). Every bit fell short in proportion to the log of
  its step. Longer mirrors and stronger segment switches did not help, since the cause is the
  drain-induced threshold shift of the last diode in weak inversion. Oversized steps brought it to
  0.3 % at tt and 2.2 % at ss_hot.
- Mismatch at 0.45 V (bench cp, ss_hot 0.71 %, ff_hot 0.60 %). `ctl` sat at 0.27 V, which put the
  n input pair into triode when the p pair was off, and the down switch dropped 83 mV. The stealing
  and injecting pair went from 14 to 6 fins (ctl near 0.32 V) and the four switches and their
  steering partners to low-threshold devices, which gave 0.25 % and 0.27 %.
- Loop-gain operating point (bench cp, ss_cold and ff_cold). The ten-site AC deck fell through
  gmin and source stepping into a transient operating point that did not finish. Node sets of
  0.33 V on `ctl` and of the control voltage on `rep` at every site fixed both corners.
- ngspice (hand run of pump pulses, tt): `tran 1p 41n 0 2p` stopped with "timestep too small" at
  the third pulse edge. The same run with the step limit in `.options maxstep` ran through.

- Pump gain spread (cp and bias benches, five corners). Icp/icp_ref at trim 0 ran from 1.842 at
  ss_cold to 2.134 at ff_hot (14.9 %), which the gain count can't see, because each mirror's
  output drain sat up to 0.24 V from its diode. Gate-tied slvt cascodes on every mirror device
  brought the spread to 3.4 % (2.3 % from tt).
- Cascodes on lvt mirrors alone (scratch operating point, five corners) still left the gain at 2.011
  to 2.092, because only 0.10 to 0.13 V sat across each mirror device. The first mirror became rvt
  (0.17 V).
- An nmos_rvt n mirror stopped the bias bench's zero-supply start with "Transient op failed,
  timestep too small" at ss_cold and ff_cold, even after both retries. That mirror went back to lvt.
- Trim ratios with shared cascodes (cp bench: tt 2.78 %, ff_hot 3.79 %, ss_hot 4.15 %). A
  switched-in segment changed the shared cascode's current density. Each segment now has its own
  cascode, switched at its drain, which gives 0.50 to 1.13 %.
- Amplifier margin (cp bench, ff_cold 46.1 deg). The cascoded replica raised the amplifier's loop
  gain by 4 to 5 dB. 4 pF on `ctl` gives 67.8 deg on the final pump (63.5 deg at `wl = 2`).
- Loop lock at tt with twice the fins on the up cascode (loop bench on a scratch copy). The ten-cycle
  correction came out with the wrong sign and the static phase error grew to 3.95 ps, because
  0.115 fC a cycle was shared at `pu` against 0.043 fC before. One-to-one cascodes at `vbp` and a
  12-fin up dummy brought it to 0.028 fC, and the loop locked with 1.61 ps.
- `review_icp_ref_high` missed at ff_cold (bias bench, 10.503 uA against 10.5), because `icp_ref`
  was exactly proportional to VDD and the rows' window is exactly the supply's 5 %. A 30 % share of
  `vref` now comes from `vzero`, a long single-fin diode that moves about 1 % over corners, so
  `icp_ref` follows three quarters of a supply step (9.63 to 10.39 uA). The bandwidth error this
  leaves is +1.3 % at ss and -1.1 to -1.4 % at ff.
- Trim steps at the crossing of slow transistors and fast passives (cp bench, ss_hot with rscale
  and cscale 0.8, wl = 2 on 2b377d1 and wl = 1 in the crossing run on 8deec15): 4.35 % off 1.076
  against the 3 % row, with 1.80 % at ss_hot itself. `icp_ref` rises to 12.3 uA, a quarter over tt
  and 53 % over ss_hot, and code 15 put 70 uA through the 36-fin up source. `vbp` fell to 0.31 V, the up cascode sat
  53 mV short of saturation with `pu` at 0.425 V, and the up mirror read 4.7 % low at code 15
  against 0.8 % low at code 8 (scratch DC run of three pumps at codes 0, 8 and 15). The whole
  `vbp` mirror got twice the fins, cascodes included, so every ratio stays and the density halves.
  Scratch DC runs of the same deck: mirror devices alone at twice the fins 3.52 %, at four times
  3.73 % (cascode saturated, but the up source deep in triode lowers the output resistance),
  cascodes at 40 nm 5.74 %, rvt mirror devices 9.05 %, the whole mirror at three times 1.34 %.
  Twice the fins is the final design, with 1.93 % at the crossing.
- The cp bench at wl = 2 (`signoff sim signoff/legpll.toml cp --corner C`, the crossings with the
  `--at` settings of `make crossings`) gives the figures below. Those of the 36-fin pump, run with
  the same decks on a copy of the tree, are in parentheses, and the CPU time is the new pump's.

| corner | trim_ratio_err_pct | mismatch_pct | pm_min_deg | CPU (s) |
|---|---|---|---|---|
| tt | 0.57 (0.72) | 0.035 (0.035) | 71.0 (75.9) | 13.1 |
| ss_hot | 0.97 (1.80) | 0.085 (0.161) | 82.2 (84.8) | 9.0 |
| ss_cold | 0.52 (0.66) | 0.039 (0.040) | 62.6 (74.8) | 16.5 |
| ff_hot | 0.77 (1.13) | 0.120 (0.157) | 72.8 (77.2) | 10.1 |
| ff_cold | 0.48 (0.58) | 0.022 (0.022) | 58.0 (63.5) | 13.7 |
| ss_hot, rscale and cscale 0.8 | 1.93 (4.35) | 0.294 (0.300) | 85.0 (87.4) | 11.4 |
| ff_cold, rscale and cscale 1.2 | 0.43 (0.47) | 0.032 (0.035) | 58.7 (63.0) | 12.4 |
| ss_cold, vdd 0.735 V | 0.46 (0.55) | 0.034 (0.035) | 66.2 (72.2) | 12.3 |
| ff_hot, vdd 0.665 V | 0.97 (1.64) | 0.168 (0.288) | 76.7 (80.4) | 9.2 |

  The larger replica costs the amplifier 3 to 12 degrees of margin. The doubled up cascode adds
  drain capacitance on `pu`, which once cost lock at tt (see the pump block's notes). The loop bench
  at tt, wl = 2, on copies of the tree with either pump, locked with both: static phase error 1.35
  against 1.28 ps, spur -93.6 against -94.0 dBc, model error 2.8 against 2.4 %, ten-cycle
  corrections -1.112 and -0.349 mV against -1.110 and -0.348 mV, about 1000 CPU seconds each. The
  pfd bench, which loads the detector with the pump's switches, gave a 67.2 ps reset at tt. The
  model and noise benches and the loop bench at the other corners were not run on the new pump.
- The loop-gain deck's operating point failed at ss_cold with a 0.735 V supply (crossing run on
  8deec15, wl = 1). The ten sites fell through gmin and source stepping, and the transient operating
  point stopped with "timestep too small", so the pump rows had no figure. The deck found its point
  at every other corner and crossing with node sets of 0.33 V on `ctl` and the control voltage on
  `rep` alone. On 2b377d1 it finds it at that crossing too, through gmin stepping. The only change in
  its circuit since 8deec15 is the bias's 32-fin `ivco_ref` output (02a1f27), and a scratch copy with
  the 8-fin output failed again after 185 CPU seconds, so the deck had only been lucky. As the vco
  and model decks do, the bench now powers the ten sites up first (`cp_ac_start`). Supplies and code
  levels ramp from zero in 1 ns, `ctl` starts at 0.33 V, the break is closed by 1 ohm and 1 fF, and
  60 ns are run with `uic`. The loop-gain deck then takes a `.nodeset` on every node at the end of
  that run and finds its operating point in one Newton solve. Its break is 1 G and 1 uF as before,
  so it measures the same loop. The scratch copy with the 8-fin output then ran in 10.8 + 0.4 CPU
  seconds with 75.98 degrees, and the 36-fin pump gave the same margins with both decks to 0.001
  degree at ss_cold with 0.735 V (wl = 1). The bench now takes 9 to 17 CPU seconds a corner, 7 to 14
  of them in the power-up run.

- The bias bench's deck stopped with "timestep too small" 15.5 ps into the run at ff with 0.735 V and
  -20 C under every step control, in the model fit of `make lock-range`. Its loads' bias levels (the
  pump's output and amplifier node, the V-I stage's control) were sources at their working levels
  from time zero while the supply stayed at zero for 1 ns. They now ramp with the supply, and the
  deck runs through there in 11 s. At the five corners the bench reads the same figures to 0.002 ns
  and 0.0001 uA (`signoff sim`, schematic, before and after).

## Pump mismatch

The mismatch run `cp_mc` draws a threshold offset for every transistor of the bias, the pump and its
amplifier (`delvtrand`, 10 mV over the square root of the device's fins), 32 seeds named mc01 to
mc32, one site of bias and pump a seed and state in one DC sweep at tt and code 10. Its first run
(signoff sim cp_mc at tt on 54bbc3d, the pump as landed) reads 12.08 % worst (mc28) and 6.62 %
sigma at 0.35 V. The single-device budget (`make cp-budget`, doc/cp_budget.md) gives 6.73 % from
one-sigma shifts summed pair by pair, so the draw and the budget agree. The stealing and injecting
pair (6 fins, 4.30 %), the fixed halves (14 fins, 4.15 %) and the up sources (72 fins, 3.05 %) set it;
the up cascodes add 0.39 % and the amplifier 0.26 %.

Attempt 1 (scratch, on 54bbc3d, not landed). Every mirror device at `vbp` and `vbn` was made 64
times wider (up sources and their diode 4608 and 4992 fins, fixed halves 1792, stealing and
injecting pair 768 in nmos_sram at 80 nm), at the same current, so that each pair's share falls by
about 8 to 11 times. The cascodes kept their former sizes, so `pu` and `nd` carry no more
capacitance than before, which the charge shared at each edge needs (review W2). A shared slvt
cascode now sits above the down-side sinks, output and replica alike. The cascodes take their gates
from two new lvt diodes at the cascodes' current a fin, `vcp` and `vcn`, each fed an eighth of the
up current. With lvt mirror devices at a hundredth of their former current a fin, `vbp` sat only
0.07 V below the supply at ss_hot, above the cascode's source, and the diode's cascode left
saturation. The mirror devices went to sram thresholds, which gave 0.23 V at tt. The currents came
within 1.6 % of the landed pump's at every corner but ff_cold, whose DC operating point failed
("Transient op failed, timestep too small").

| figure (tt, cp and cp_mc benches) | landed pump | attempt 1 |
|---|---|---|
| cp_mc worst over 32 seeds | 12.08 % (mc28) | 2.90 % (mc28) |
| cp_mc sigma at 0.35 V | 6.62 % | 1.27 % |
| systematic mismatch (cp) | 0.035 % | 0.006 % |
| amplifier loop DC gain | 45 to 66 dB | 74 to 80 dB |
| amplifier margin, worst | 71.0 degrees | 2.5 degrees |
| cp_mc CPU | 135 s | 675 s |

The margin failed at every corner that ran (2.5 degrees at tt, 16.7 at ss_hot, -1.3 at ss_cold,
7.9 at ff_hot). With the down side cascoded as well as the up side, `rep` is a high-impedance node
on both sides. Its pole falls below the crossover that the 4 pF on `ctl` sets (200 to 240 MHz at
tt), so the loop has two poles inside its bandwidth. The next attempt moves the compensation across
the stealing stage: a capacitor from `ctl` to `rep` with a series resistor above 1/gm of the
stealing transistor, which splits the two poles as in a two-stage amplifier. The sigma still has to
halve again for 2 % worst with margin (about 0.6 %), so the up sources, which now set the largest
share, need about four times the fins once more. The run time grows with the device count of the
sweep's operating point, and the 675 s must come under the 10-minute budget.

Attempt 2 (landed in 5721709, widened by attempt 3). Attempt 1's devices, with four changes.

- Compensation. A Miller capacitor across the stealing stage, 0.5 pF from `rep` through 5 k to
  `ctl`, in the pump, and 0.2 pF in place of the 4 pF on the amplifier's output. Cm splits the
  amplifier's pole and the pole at `rep`, as in a two-stage amplifier; Rz, above 1/gm of the stealing
  transistor (1 to 2 k), makes the zero of Cm's feed-forward a left-half-plane one.
- Loop-gain deck. The break moved from `ctl` to the wire into the amplifier's input, which every
  path of the loop crosses, the one through Cm included, and the deck reads the gain by Tian's
  double injection (a voltage through a 0 V source, then a current beside it, in two AC runs). On the
  landed release 0.2 pump both decks read the same margins to 0.1 degree at tt (71.0 degrees worst).
  A synthetic loop with a known gain, driven through a 10 k source into a 1 pF load, read 99.01
  at DC against 100/1.01 from its equation.
- Cascode biases. In attempt 1 `vcp` took its current from `vbn`, and the `vbn` branch's cascode
  took its gate from `vcp`, so zero current in both was a second operating point. `vcp` now copies
  the `vcn` diode (2 fins), and the quarter branch's cascode takes `vbp` again.
- Operating point at ff_cold. The single-site DC run stopped with "Transient op failed, timestep
  too small" at ff_cold with codes 10 and 15, every node NaN after gmin and source stepping, while a
  power-up transient settled to a clean point (rep 0.3505 V against 0.35 V on `out`). Putting the
  up source and its replica back to 72 lvt fins cleared it; the flavour alone did not (all lvt at
  the wide sizes also failed). A `.nodeset` on `vbp` (vdd - 0.3 V) and `vcp` (vdd - 0.32 V) in the
  pump cleared codes 0, 10 and 15 at ff_cold.

The mismatch run started its 64 wide sites from ngspice's own guess and took 675 CPU s for attempt
1. It now takes the operating point of one nominal site, up on and down on, as a node set for every
seed's site, and took 29 CPU s (tt, attempt 2's devices).

| figure (schematic) | landed pump (release 0.2) | attempt 2 |
|---|---|---|
| cp_mc worst over 32 seeds, tt | 12.08 % (mc28) | 2.96 % (mc28) |
| cp_mc sigma at 0.35 V, tt | 6.62 % | 1.30 % |
| cp_mc CPU, tt | 135 to 175 s | 29 s |
| systematic mismatch, five corners (cp) | 0.022 to 0.120 % | 0.005 to 0.085 % |
| amplifier margin, five corners (cp) | 58.0 to 82.2 degrees | 103.1 to 111.5 degrees |
| amplifier crossover, five corners (cp) | 14 times spread | 18.8 to 105 MHz |

The run-by-run figures: cp at five corners in a scratch copy of 5721709's tree before its commit,
cp_mc at tt with 0.5 pF and 1 pF in place of 0.2 pF and 0.5 pF (a DC run, which the capacitors don't
touch). The one-sigma budget of attempt 2's devices (`make cp-budget`, doc/cp_budget.md) is led by
the stealing and injecting pair (768 fins, 0.97 %), the up sources (4608, 0.74 %), the fixed halves
(1792, 0.56 %), the shared down cascode (20 fins, 0.35 %) and the up cascode (72, 0.21 %), 1.40 %
in all, which the run's 1.30 % sigma matches.

Two failures on the way to attempt 2's capacitors:

- The model's pump fit (`fit_cp` in the loop bench, tt) read down currents 10 % above the up
  currents at code 0 and a slope of -100 %/V with 1 pF and 0.5 pF. The fit reads each control
  plateau 15 to 20 ns after the step, and the slower amplifier loop took 50 to 80 ns to follow a
  0.1 to 0.2 V step on `out` to 0.1 %. With 0.5 pF and 0.2 pF the down current at code 0 is within
  0.03 % of the up current 20 ns after the step, 1.4 % at code 15; the plateaus went from 20 to 30
  ns.
- With 2 pF or 4 pF on `ctl` beside the Miller capacitor the margin stays above 82 degrees, but
  the settling after a step on `out` grows slower still. Not taken.

The loop at tt with attempt 2 and 0.5 pF and 1 pF (scratch, loop bench) locked with a static phase
error of 3.60 ps against 0.12 ps for the release 0.2 pump in the CI run on e5ebd91, and a spur of
-94.3 dBc. With the landed 0.2 pF and 0.5 pF and the offsets of the worst draw (mc28) on every
transistor of the pump and its amplifier (the bias as drawn nominal), the loop bench at tt locked
with a static phase error of 6.54 ps and a spur of -101.6 dBc (scratch copy of 5721709's tree).
The whole CI run on 5721709 (clean clone, empty HOME, attempt 2 with its landed capacitors) met
every row it met before: static phase error 3.49 ps at tt, 0.65 at ss_hot, 6.27 at ss_cold, 0.11 at
ff_hot and 1.13 at ff_cold (release 0.2 in the CI run on e5ebd91: 0.12, 1.16, 4.37, 0.99, 1.51), spurs
-94.2 to -86.0 dBc, amplifier margin 103.1 to 111.5 degrees, lock at five corners, and
`cp_mismatch_mc` at 2.96 %. It failed its Miller fault: with the capacitor on vss the loop-gain run at
ff_cold found an operating point with the loop's gain below unity and gave no figure (below).

Attempt 3 (b10bb94 to 78e81f5, returned to attempt 2's devices in 4c23dfa). Twice the fins on the
up sources (9216), the fixed halves (3584) and
every bias device at `vbp` and `vbn`, four times on the stealing and injecting pair (3072), and 80
fins on the shared down cascode, each chosen from attempt 2's budget for about 0.86 % sigma.

- Operating point. A step between attempts 2 and 3, twice the fins on every matched device with
  1536 on the pair and 20 on the cascode, failed the single-site operating point at ff_cold with
  the node set, at codes 10 and 15 (it converged at tt, ss_hot and ff_hot). The failed runs end
  with branch currents of 1e9 to 1e23 A in the code-level sources, so Newton's steps run away
  before gmin stepping starts. The mismatch run of attempt 3 from the nominal site's operating
  point reached its answer at tt only after 1723 CPU s, through dynamic gmin stepping with a
  singular matrix at a device's thermal node. Fix: the pump bench's DC sweep and the mismatch run
  now start from a 100 ns power-up run of the same deck, every node set from its end. The DC sweeps
  then take 0.2 to 16 s; the power-up runs 12 to 14 s for the pump bench's five sites and 236 s for
  the mismatch run's 64.
- Result (scratch runs on b10bb94's tree): cp_mc at tt 1.845 % worst (mc28), 0.883 % sigma at 0.35
  V, 252 CPU s; cp at five corners 102.9 to 109.6 degrees of amplifier margin, ctl at 0.30 V at tt;
  bias at tt, ss_cold and ff_cold met.

Four failures came up while attempt 3 was checked:

- The Miller fault (`circuit_miller_net`, the Miller capacitor on vss; CI run on 5721709). The
  pump bench read -5.5 to -12 degrees at four corners, but at ff_cold the loop rang at the end of
  the power-up run, the node set taken from its last point led the loop-gain run's operating point
  to a state with the loop's gain below unity, and the bench stopped without a figure, which the
  sign-off does not count as caught. With attempt 3 the DC sweep's operating point failed as well
  at ff_cold and ss_cold. Fix: the node sets are the mean of the power-up run's last 2 ns (the end
  value where the pump has settled), and `rep` is set to its site's control voltage in the
  loop-gain run. The DC sweeps then ran at both corners with the fault, but the loop-gain run at
  ff_cold still gave no figure, so the fault was replaced by a stealing transistor entered at 40 nm
  (`circuit_steal_length`), which reads 25.5 to 34.6 % of mismatch at tt, ss_hot and ff_cold
  against the 1 % of `cp_mismatch` (scratch cp runs).
- The ten-cycle run at ss_cold (CI run on 7b97a1b, stopped before its faults). The loop locked at
  four corners, but at ss_cold the ten cycles after the release pumped +0.084 mV for a reference 45
  ps late, the wrong sign, so `loop_lock` read 0, and the static phase error read 9.71 ps against the
  8 ps row. `ctl` sat at 0.18 V at the release against 0.34 V settled (0.03 V at tt, 0.02 V at
  ff_cold). The run starts every node of the pump from the settling run, but the devices' internal
  drain nodes start from zero, which ngspice does not let a `.ic` set. A restart of the bias and pump
  alone at ss_cold from their settled nodes pulled `rep` from 0.30 to 0.05 V and `ctl` from 0.347 to
  0.12 V in 10 ns, and both were back within 3 and 34 mV 20 ns later; with the supply at full from
  the start it did the same, so the ramp is not the cause. Fix: the ten-cycle run releases the hold
  ten periods later (31 ns).
- The static phase error (same CI run). The settling run locked at every corner, but its static
  error read 3.54 ps at tt, 2.75 at ss_hot, 9.71 at ss_cold, 2.54 at ff_hot and 0.81 at ff_cold,
  against 3.49, 0.65, 6.27, 0.11 and 1.13 for attempt 2 (CI run on 5721709): 9.71 ps misses the 8
  ps of `static_phase`. With the worst draw's offsets on the pump, attempt 3 at tt read 5.51 ps and
  -97.3 dBc (scratch loop bench), against 6.54 ps for attempt 2. The two changes that touch the
  switched side are the wider pair, whose gate-drain capacitance couples the sinks' drain into
  `ctl`, and the 80-fin cascode's drain on `nd`; they have not been run apart. Not mended: the pump
  went back to attempt 2's devices, and `cp_mismatch_mc` stays in `signoff/pending` with 2.96 %.
- The mismatch budget's text gave the CPU of its last ngspice run; it now counts the power-up run
  as well.

The whole CI run on 4c23dfa (attempt 2's devices with the power-up starts, the stealing-length
fault and the later ten-cycle release; clean clone, empty HOME) met every row it met before and
caught its three faults: static phase error 3.49 ps at tt and 6.27 ps at ss_cold, the ten-cycle runs
right at every corner with `ctl` settled at the release (0.331 V at tt, 0.369 V at ss_cold),
amplifier margin 103.1 to 111.5 degrees, `cp_mismatch_mc` 2.96 % (mc28) in 228 CPU s. The row stays
in `signoff/pending` with attempt 2's figure; the next attempt is attempt 3's devices with the
static error found and removed, starting with the pair and the down cascode run apart.

### Attempt 4

Attempt 4 (scratch copies of 7d6b137, not landed) started from the repaired pump of 5f4150d, whose
mismatch run reads 3.72 % worst (mc28) and 1.46 % sigma at tt. Every candidate kept the current
paths and changed fin counts and lengths, and the last trials also changed the dummies. Each was run
with `signoff sim signoff/legpll.toml cp_mc --corner tt` for the row and `signoff sim
signoff/legpll.toml cp --corner ss_hot` for the charge a cycle, which was the worst corner for the
charge in every earlier trial. No candidate with the landed dummies met both 2 % in the mismatch run
and the 8 ps of `review_charge_static` at ss_hot. The last trials replaced a dummy with a follower
of the output and met both at ss_hot, but not yet at every corner (below). The detector bench and
the loop bench were not run, and the pump stays as it is.

When a cascode is widened, its bias diode and the diode-side cascodes are widened with it, so that
every cascode keeps its current a fin and the stack keeps its levels. The mirror sizes called
"attempt 3's" are those of attempt 3: up sources and their replica 9216 fins, fixed halves 3584,
stealing and injecting pair 3072, every bias device at `vbp` and `vbn` twice the fins.

| candidate | up / down cascodes, fins | mirrors | cp_mc worst (mc28), sigma | ss_hot charge at 0.25 / 0.45 V, fC | charge_static_ps |
|---|---|---|---|---|---|
| landed (cp_mc from the CI run on 80c7987) | 72 / 20, 80 nm | as landed | 3.72 %, 1.46 % | +0.127 / -0.196 | 5.75 |
| 4a | 288 / 80, 80 nm | as landed | 2.87 %, 1.19 % | not run | not run |
| 4b | 288 / 80, 80 nm | attempt 3's | 2.18 %, 0.876 % | +0.474 / -0.288 | 13.56 |
| 4c | 144 / 40, 80 nm | attempt 3's | 2.57 %, 1.02 % | not run | not run |
| 4d | 576 / 160, 80 nm | attempt 3's | 1.91 %, 0.802 % | +0.967 / -0.424 | 27.92 |
| 4e (attempt 3) | 72 / 80, 80 nm | attempt 3's | 2.60 %, 1.088 % | +0.178 / -0.247 | 7.04 |
| 4f | 72 / 20, 40 nm | attempt 3's | 2.40 %, 0.920 % | +0.282 / -0.260 | 7.93 |
| 4g | 72 / 20, 80 nm, cascode bias diodes at 80 nm | attempt 3's | 2.33 %, 0.892 % | +0.379 / -0.290 | 10.45 |
| 4h | 72 / 20, 40 nm | 4f with up sources 18432 and halves 7168 | 2.21 %, 0.819 % | +0.349 / -0.279 | 9.48 |
| 4i | 144 / 60, 80 nm | up sources 36864, halves 14336, pair 6144 | not run | +0.459 / -0.258 | 11.85 |
| 4j | 288 / 288, 80 nm | attempt 3's | 1.93 %, 0.836 % (371 CPU s) | not run | not run |

4i with the two steering switches at 6 fins in place of 16 read 15.85 ps, and with a 96-fin up
cascode and those switches 13.91 ps. At ss_hot every candidate met `cp_mismatch` (0.21 to 0.52 %)
and `cp_amp_pm` (73.6 to 93.4 degrees). `review_trim_steps` read 0.85 to 2.13 % but missed at 4i
(3.73 %, and 3.35 % with the 96-fin cascode), where the 8-fold mirrors move the trim mirror's
drains. The cp_mc runs took 273 to 322 CPU s and the cp runs 165 to 292 CPU s at ss_hot, with the
machine loaded to about 8 on 8 cores; the landed pump's cp bench took 138 CPU s at ss_hot beside
them.

The run time of the cp bench grows with the mirrors. With attempt 3's mirrors the loop-gain sites'
power-up of 40 ns no longer settles the bias, and the loop-gain run's operating point falls through
gmin and source stepping: 90 to 115 CPU s for `cp_ac` against 3 s for the landed pump. A power-up of
80 ns gave 3 s again and the same margins to 0.1 degree (4f at ss_hot, 165 CPU s in all against
232), so a pump with wider mirrors needs that change to the bench as well. With the mirrors of 4i
even 80 ns was too short.

#### Why mc28 is the worst draw

In mc28 all five matched pairs move the mismatch the same way. In sigmas of one device, output less
replica, mc28 draws -1.83 on the up sources, -1.37 on the up cascodes, +0.63 on the fixed halves,
+1.72 on the stealing and injecting pair and +1.06 on the down cascode, and each of these, weighted
by its device's share, lowers the up current against the down current. With 4b's shares it sums to
-2.02 % at 0.35 V, near the run's figure, and it reads 2.4 to 2.7 times the run's sigma in every
candidate. The row therefore needs about 0.75 to 0.8 % sigma, and no single pair can be left large.

`make cp-budget CORNER=tt` on 4b (scratch, 547 CPU s) gives 0.998 % at 0.35 V: down cascode 0.548 %,
up sources 0.465 %, fixed halves 0.445 %, up cascodes 0.377 %, stealing and injecting pair 0.368 %,
amplifier 0.059 %. The up sources and halves fall by less than the square root of their fins, since
at half the current a fin their gm/I rises.

#### What the charge costs

The charge's slope over the control range is set by what the switched nodes trade with `out` on each
edge (section Pump charge at zero phase error). Read from the table at ss_hot:

- Cascode fins. Every fin of cascode drain on `pu` or `nd` adds about 8 aF to the slope: 4b to 4d
  (368 fins more) moved it from 3.8 to 7.0 fC/V, and 4e to 4b (216 fins) from 2.1 to 3.8 fC/V.
- Mirror fins. Under the 80 nm cascodes the sources sit in triode and hold `px` and `ns` still, so
  attempt 3's mirrors cost nothing that the table can resolve (the landed pump's 1.6 fC/V and 60
  down cascode fins give 4e's 2.1). Under 40 nm cascodes twice those mirrors added 0.4 fC/V (4f to
  4h), and the mirrors of 4i about 1 fC/V.
- Headroom. The 40 nm cascodes (4f) and the 80 nm cascode bias diodes (4g) give the sources more
  drain voltage (`px` 0.566 V against 0.619 V at ss_hot in 4g), which lowers the cascodes' shares,
  but `px` and `ns` then follow `pu` and `nd`, and the slope rose to 2.7 and 3.3 fC/V.

Even with the zero crossing centred, 8 ps at ss_hot (0.28 fC at 35 uA) allows at most 2.8 fC/V,
which the table reaches only with cascodes near the landed sizes. Every way to lower the cascodes'
shares, wider or with more headroom, raises the slope, and the row needs those shares at about half
of 4b's. The trade is the one that attempt 3 met in the loop, and the decoupling of `vcp` and `vcn`
does not change it.

#### Dummies that follow the output

The charge's slope comes from the fixed idle levels of `pu` and `nd`. A scratch trial replaced a
dummy diode with a source follower whose gate is `out` (a 256-fin slvt pmos from `dumpu` to vss for
the up side, an nmos from vdd to `dumpd` for the down side), so the idle level moves with the
output. The follower's gate-source voltage (0.10 to 0.13 V at ss_hot with 256 fins, 0.14 to 0.20 V
with 32) then sits between the idle level and `out`, and at the ends of the range it leaves the
cascode of that side out of saturation when the side is idle, which gives a slope of the opposite
sign. At ss_hot:

| trial (scratch) | fC at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 V | charge_static_ps |
|---|---|---|
| landed pump, both followers, 32 fins | -0.728 / -0.372 / +0.052 / +0.474 / +0.826 | 24.22 |
| 4b, both followers, 32 fins | -0.960 / -0.239 / +0.341 / +0.993 / +1.767 | 51.53 |
| 4d, both followers, 32 fins | -0.641 / +0.151 / +0.694 / +1.358 / +2.282 | 66.83 |
| 4d, both followers, 256 fins | -0.034 / +0.126 / +0.210 / +0.306 / +0.508 | 14.87 |
| 4b, both followers, 256 fins | -0.217 / -0.047 / +0.046 / +0.153 / +0.358 | 10.45 |
| 4j, both followers, 256 fins | -0.378 / -0.227 / -0.130 / +0.001 / +0.255 | 10.83 |
| 4b, up follower, down diode as landed | +0.288 / +0.218 / +0.192 / +0.225 / +0.378 | 11.03 |
| 4b, up diode as landed, down follower | -0.031 / +0.021 / -0.036 / -0.144 / -0.307 | 8.95 |
| 4b, up diode at 3 fins, down follower | +0.108 / +0.159 / +0.101 / -0.007 / -0.173 | 5.04 |
| 4j, up diode as landed, down follower | -0.190 / -0.158 / -0.213 / -0.300 / -0.424 | 12.36 |
| 4j, up diode in rvt, down follower | +0.095 / +0.127 / +0.071 / -0.018 / -0.146 | 4.27 |

The down follower with the landed up diode flattens the lower half of the range, where the down
side's swing was largest, and the up diode then sets the upper half. With the up diode raised (3
fins, or 4 fins in rvt), 4b read 5.04 ps and 4j 4.27 ps, against 13.56 ps for 4b with the landed
dummies: the slope falls from 3.8 to 1.2 fC/V although the cascodes are 4 and 14 times the landed
fins. The one run of 4b at another corner, with the up diode at 3 fins at ff_hot, read +0.114 /
+0.167 / +0.108 / -0.008 / -0.161 fC (2.93 ps, margin 69.3 degrees). The mismatch run of 4j with the
down follower and the rvt up diode read 1.93 % (mc28) and 0.836 % sigma in 351 CPU s (cp_mc at tt,
scratch), the same as 4j with the landed dummies, since the dummies carry only the idle currents.
The same pump in the cp bench at tt met `cp_mismatch` (0.020 %), `cp_amp_pm` (101.7 degrees) and
`review_trim_steps` (0.44 %), but its charge read -0.245 / -0.091 / -0.134 / -0.220 / -0.314 fC
(7.54 ps) in 195 CPU s: the rvt diode's level moves between corners differently from the follower's,
so the curve sits 0.2 fC lower at tt than at ss_hot. At ff_hot it met every pump row (charge +0.055
/ +0.082 / +0.013 / -0.097 / -0.230 fC, 4.09 ps, margin 71.7 degrees, mismatch 0.17 %, trim steps
1.21 %, 139 CPU s). At ss_cold and ff_cold its DC sites' power-up stopped with "Transient op failed,
timestep too small", also with the retries, so both cold corners gave no figure; 4j with the landed
dummies was not run there, so whether the followers or the wider devices stop it is not known. With
both followers the mismatch run's DC sweep fell into gmin stepping after a 339 s power-up and was
stopped after 19 CPU minutes.

The follower's gate sits on `out`, so it adds its gate capacitance and any gate leakage to the loop
filter's node. These trials are a change of the pump's steering, run at ss_hot, and at the other
four corners for 4j with the rvt up diode only; before such a pump lands it needs its own review,
the pump benches at every corner, the detector bench and the loop bench.

#### Next step

The fourth attempt leaves `cp_mismatch_mc` at the landed 3.72 %. Within the topology, every
candidate that kept the charge under 8 ps at ss_hot read 2.40 % or more in the mismatch run, and the
one candidate under 2 % whose charge was run with the landed dummies (4d) read 27.9 ps. The measured
way forward is 4j's devices (1.93 %) with idle levels that follow the output, which read 4.27 ps at
ss_hot with those devices (5.04 ps for 4b, against 13.56 ps with the landed dummies). Three things
are open before it can land: an up dummy whose level tracks the follower's over the corners (the rvt
diode leaves 7.54 ps at tt), the operating point of the DC sites at ss_cold and ff_cold, and the run
time of the pump bench (195 CPU s at tt against its 150 s) and of the mismatch run (351 s against
360 s, with the machine loaded). The loop bench was not run on any candidate. Steering both idle
currents into a node held at the output's voltage, as proposed in section Pump charge at zero phase
error, is the other form of the same cure.

### Attempt 5: the reading with both switches on (P1)

The fifth attempt steers each side's idle current into `rep` in place of the dummy diodes (design
review, P1 to P6). A state with one side on then has no balance: up alone leaves `rep` short of the
stealing current and rails `ctl`, and down alone takes twice the down current. Before the pump was
changed, every bench that read one-sided states was changed to read only states with both sides
alike:

- The pump bench and the mismatch run read the up current with up alone on, which no idle current
  reaches, and the down current as the up current less the net current into `out` with both
  switches on, where `rep` carries the replica alone.
- The model fit's down sites are sites with both switches on, read the same way.
- The amplifier's loop-gain sites sit at both idle and both on, and the edge codes at the hot corners
  run with both idle, the state that holds lock.
- The mismatch run prints `v(rep) - v(out)` with both on for every seed, and the seed of the largest
  one.

On the landed pump at tt (schematic; `signoff sim` of cp and cp_mc and the fit's pump sites alone, on
81d7dee and on the commit that changed the benches):

| figure at tt | one-sided reading (81d7dee) | both-on reading |
|---|---|---|
| up and down current at 0.35 V (cp) | 42.027 / 42.028 uA | 42.027 / 42.028 uA |
| cp_mismatch (cp) | 0.01436 % | 0.01433 % |
| cp_amp_pm, worst of ten sites (cp) | 102.1 degrees | 102.1 degrees, the same at each site to 0.1 |
| cp_mismatch_mc, worst over 32 seeds (cp_mc) | 3.7235 % (mc28), CI run on c36b2a8 | 3.7235 % (mc28), 1.463 % sigma |
| model fit, down current of codes 0 to 15 | 20.342 to 60.928 uA | the same to 0.1 nA |
| model fit, down slope | -6.819 %/V | -6.819 %/V |

The mismatch run's largest amplifier offset on the landed pump, whose inputs have 4 fins, is
-21.7 mV (mc05), and mc28 reads -4.0 to +3.6 mV over the sweep. The pump bench took 73 CPU s at tt
(68 s on 81d7dee beside it) and the mismatch run 198 CPU s.

### Attempt 5: idle currents in rep

Each side's idle current now flows into `rep` through a steering switch (`Nupst` on the up side,
`Ndnst` on the down side) in place of the two dummy diodes. The amplifier holds `rep` at `out`, so
an idle `pu` or `nd` sits at the output's voltage at every control voltage, and an edge moves it
only by the amplifier's offset. The matched devices are twice 4j's fins (up sources and replica
18432, fixed halves 7168, stealing and injecting pair 6144, output and replica cascodes 576 at
80 nm, every bias device at `vbp` and `vbn` scaled to keep its current a fin). The amplifier's input
pairs went from 4 to 32 fins and its mirror loads from 2 to 16, and the n input pair went to sram
thresholds, so that its tail stays below `ctl` at the 0.45 V end with the wider stealing pair.

Three parts of the pump were added while the loop was run on it:

- 0.1 pF from `rep` to vss (P3). A one-sided pulse takes its side's current off `rep` for the
  pulse's length. On the few fF of its own devices `rep` swung far from `out`, the idle `pu` and
  `nd` followed it, and the next edge shared the difference with `out`. The loop bench's step
  response on transistors crossed over 12 % below the model at tt, ss_hot, ff_hot and ff_cold
  (model error 12.8 to 15.7 %) and 60 % above it at ss_cold (46.8 %). With 0.1 pF the model error
  read 3.0 % at ss_hot and 6.0 % at ss_cold, and with 0.2 pF 2.5 and 4.95 % (loop bench, scratch
  copies of 3b58d1f, Miller network as landed).
- The Miller network at 3.5 k and 0.7 pF in place of 5 k and 0.5 pF. With the rep capacitor the
  amplifier's margin fell to 40.7 degrees at ff_cold at 0.45 V with both idle: above the crossover
  the loop gain flattens near gm_amp Rz, which sits close to unity at ff_cold, and the rep pole
  then sets the crossing (427 MHz). A sweep of the loop-gain deck alone, on the node sets of the
  pump bench's runs at each corner, gave the worst margins below.
- No start-up circuit. The pump's bias comes up from zero in 24 ns at ss_hot, 38 ns at tt and about
  100 ns at ss_cold, well inside the 250 ns of BIAS (Bias settling after power-up), but each bench that
  starts the pump from zero had to wait for it (the failures below).

| Crep, Cm, Rz | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| none, 0.5 pF, 5 k (first cut) | 99.4 | 90.0 | 105.8 | 69.5 | 67.0 |
| 0.1 pF, 0.5 pF, 5 k | 85.5 | 81.5 | 102.7 | 57.8 | 40.7 |
| 0.2 pF, 0.5 pF, 5 k | 70.1 | 73.8 | 99.5 | 49.9 | 33.4 |
| 0.1 pF, 0.5 pF, 2.5 k | 73.2 | 65.9 | 86.9 | 46.6 | 76.2 |
| 0.1 pF, 0.7 pF, 3 k | 86 | 79 | 94 | 65 | 93 |
| 0.1 pF, 0.7 pF, 3.5 k (landed) | 90.9 | 82.7 | 97.1 | 68.6 | 96.9 |
| 0.1 pF, 1 pF, 3.5 k | 95 | 90 | 100 | 83 | 101 |

Margins are in degrees, the worst over the pump bench's sites (codes 0 and 15 at 105 C). 1 pF gives
more margin but halves the amplifier's crossover, which lengthens the start and the charge run's
settling. With the passives at 0.8 and 1.2 of nominal (deck alone, same node sets) the landed network
keeps 54.9 degrees or more.

The pump bench at every corner (`signoff sim signoff/legpll.toml cp --corner CORNER` on ef612b9,
five corners side by side, schematic; charge a cycle at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 V):

| corner | cp_mismatch, % | up / down at 0.35 V, uA | cp_amp_pm, deg | trim steps, % | charge a cycle, fC | charge_static_ps | CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 0.012 | 41.97 / 41.97 | 90.9 | 0.46 | +0.099 / +0.084 / +0.070 / +0.071 / +0.086 | 2.35 | 106 |
| ss_hot | 0.086 | 35.12 / 35.13 | 82.7 | 2.36 | +0.050 / +0.031 / +0.024 / +0.031 / +0.039 | 1.41 | 138 |
| ss_cold | 0.006 | 33.27 / 33.27 | 97.1 | 0.39 | +0.099 / +0.099 / +0.092 / +0.092 / +0.096 | 2.97 | 122 |
| ff_hot | 0.057 | 57.26 / 57.28 | 68.6 | 2.19 | +0.082 / +0.052 / +0.031 / +0.021 / +0.012 | 1.43 | 107 |
| ff_cold | 0.006 | 54.02 / 54.02 | 96.9 | 0.39 | +0.146 / +0.132 / +0.113 / +0.103 / +0.112 | 2.69 | 95 |

The charge a cycle is flat over the range (0.01 to 0.07 fC from end to end, against 0.32 fC for the
landed pump at ss_hot), and it is positive at every corner: the offset left is the detector's and
the switches' own, not a step that follows `out`. The worst static error from the pump alone falls
from 5.75 ps (landed, ss_hot) to 2.97 ps (ss_cold). The trim steps are the least margin left among
the pump rows: the ratio of codes 8 and 0 reads 2.36 % short of 1.076^8 at ss_hot and 2.19 % at
ff_hot, against 0.72 and 0.26 % for the landed pump and 3 % for `review_trim_steps`. Only the fin
counts of the `vbp` mirror changed in the trim path, and the mechanism at 105 C was not run apart.

The mismatch run reads 1.358 % worst (mc28) and 0.598 % sigma at 0.35 V at tt (`signoff sim
signoff/legpll.toml cp_mc --corner tt` on 3562003, 22 CPU s), against 2 % for the row, so the worst
draw has 32 % of margin and a draw at 3.3 sigma would still meet it. The budget (`make cp-budget`
at tt, doc/cp_budget.md) gives 0.638 % one sigma, the up sources 0.34 %, the fixed halves 0.32 %,
the stealing pair 0.28 %, the two cascodes 0.25 and 0.21 % and the amplifier 0.02 %. The largest
amplifier offset is +9.63 mV (mc30), and mc30 reads 1.21 %, inside
the spread of the other seeds, and mc28 reads -2.24 to -0.82 mV. The Miller network and the rep capacitor
carry no DC current, so the run on 3562003 holds for the landed pump.

The benches needed these changes for the wider pump, each found by a failed run:

| run | failure | cause | fix |
|---|---|---|---|
| cp, ss_hot | loop-gain run 437 CPU s, "timestep too small" | 40 ns of power-up left one site's `ctl` at 0.01 V, and a deck of ten wide sites never met the 1 pA current tolerance at every site in one iteration | power-up of 80 ns, then 160 ns (below), and node-set operating points at a 0.1 nA tolerance |
| cp, ss_cold and ff_cold | loop-gain run through gmin, source stepping and a transient operating point that failed (384 and 396 CPU s) | a singular matrix at internal drain nodes of the trim mirror (ss_cold) and the bias (ff_cold), the smallest conductances in the deck | a 10 G shunt on every node in the node-set runs (74 pA at most, 7e-6 of the reference) and 160 ns of power-up; 1 T was not enough at ff_cold |
| cp_mc, tt | 232 CPU s of power-up of the 64 sites, then more than 10 minutes in gmin stepping | the power-up from zero is slow for wide mirrors, and its end was not settled enough | each seed's sites start from the node levels of one nominal pair powered up for 120 ns: 22 CPU s in all |
| loop, tt | model error 84.9 % | hold was released at 24 ns and the step came at 30 ns, while the pump's bias was still coming up and `ctl` sat at 0.02 V | release at 120 ns, step at 126 ns |
| loop, ff_hot | model error 40.8 %, 49.8 ps of phase at the release | the filter floated during hold, the pump's start moved it by 3 mV, and the oscillator turned that into phase | the settling deck holds the filter at its preset through a switch until the release (0.03 ps at the release) |
| loop, ss_cold and ff_cold | model fit stopped, "Transient op failed" in the up sites' sweeps | an up site has no balance at `rep` (P1), and from 0.33 V its `ctl` was still falling by 4 mV/ns after 120 ns | the up sites' power-up starts `ctl` at 0 V, where it ends |

The loop bench at every corner (`signoff sim signoff/legpll.toml loop --corner CORNER` on ef612b9,
five corners side by side, schematic) meets every loop row. The static error (settling run, the
bench's sign) and the model error, before (landed pump, CI run on c36b2a8) and after:

| corner | static error before | after | band, lock point after | model error before | after | spur after | CPU after |
|---|---|---|---|---|---|---|---|
| tt | -1.80 ps | -2.98 ps | 7, 0.355 V | 6.01 % | 2.74 % | -94.6 dBc | 767 s |
| ss_hot | -4.09 ps | -3.22 ps | 9, 0.317 V | 4.68 % | 2.56 % | -98.4 dBc | 747 s |
| ss_cold | -5.75 ps | -4.87 ps | 10, 0.279 V | 4.59 % | 3.68 % | -98.7 dBc | 852 s |
| ff_hot | -2.43 ps | -1.99 ps | 6, 0.334 V | 1.99 % | 3.60 % | -85.9 dBc | 725 s |
| ff_cold | -3.01 ps | -2.96 ps | 7, 0.339 V | 1.59 % | 5.22 % | -84.6 dBc | 817 s |

The worst static error falls from 5.75 to 4.87 ps (ss_cold), still over the 4 ps of the stretch row
there. The pump's own share is now about +0.1 fC a cycle at every lock point (2 to 3 ps), and the rest
is the lag between the detector's two input edges (section The loop's static error before and
after). At tt the error grows by 1.2 ps, because the landed pump's charge near 0.35 V was close to zero
and the new one is +0.07 fC there. The power is 0.73 to 1.69 mW over the corners.

The runs outside CI on a77bc39 (schematic):

- `make loop-draw` at ss_cold and tt with the mismatch run's worst draw (mc28) and the draw of its
  largest amplifier offset (mc30), both signs (doc/loop_draws.md). Seven of the eight meet every
  loop row, with static errors of 1.36 to 6.24 ps. mc30 + at ss_cold reads 9.56 ps against the
  8 ps of `static_phase` and is a listed miss in `signoff/pending`. mc30's +9.63 mV of amplifier
  offset steps the idle `pu` and `nd` on every edge (design review, P2), on top of the nominal
  pump's -4.87 ps there, and the same draw turned round reads 2.63 ps. The 32-fin inputs took the
  largest offset from -21.7 mV (landed) to +9.63 mV; inputs twice as wide again, or a trim of the
  offset, are left to a later step. The runs took 782 to 893 CPU s of ngspice each.
- `make pull-in CORNER=tt` (doc/pull_in.md): from the 0.35 V tap to the lock point at 0.3547 V in
  126 reference cycles on transistors against 127 in the model, `ctl` between 0.258 and 0.276 V
  over the pull-in, 654 CPU s against the target's 900. The one-sided pulses of the pull-in do not
  move the count that the model gives (P3).
- `make bias-settle CORNER=ss_cold` (Bias settling after power-up): at code 0 the pump's last node
  within 0.01 % is `ctl` at 145 ns at ss_cold and 93 ns at tt, 105 and 157 ns before BIAS ends.
- `make crossings CROSSING_BENCHES=cp,bias,pfd,preset` (Crossing runs): every row of the four
  benches met at the four crossings; the least margin is `cp_amp_pm` at 70.1 degrees and
  `review_trim_steps` at 2.39 %, both at ff_hot with 0.665 V.

The pump bench took 142.5 CPU s timed alone at ss_hot on 62eebd6 (budget 150), and the mismatch run
22 CPU s at tt (budget 360, 198 s on the landed pump). The loop bench took 725 to 852 CPU s a corner
with five corners side by side, against 852 to 1009 s on 1f1d51f.

The whole CI run on a clean clone of 731c82d with an empty HOME ended `SIGNOFF PASS` in 29 minutes
32 s and 190.9 CPU minutes, with the pump bench at 95 to 144 CPU s a corner and the mismatch run at
22 s, and the release run on the same clone after it ended `SIGNOFF PASS` with all 41 rows and all
six planted faults (`circuit_steal_length` at 18.9 to 21.3 % of `cp_mismatch`, `model_trim_bit` at
32.3 to 76.4 % of `bandwidth_trim`).

## Pump charge at zero phase error

Release 0.3 step 5 repairs the faults that the review of the pump's redesign found (design review,
Y1 to Y7). The devices are those of commit 5f4150d.

### The charge deck (Y4)

The pump bench reads the charge that the pump puts into `out` a cycle with the reference and
feedback aligned through the detector at 400 MHz, at 0.25, 0.30, 0.35, 0.40 and 0.45 V, trim 10. The
five sites power up from zero with `hold` high and `ctl` started at 0.33 V; the clocks start at 40 ns,
`hold` falls a cycle and a half later, the run goes on for as many cycles as the slowest crossover of
the amplifier loop at code 10 needs to settle to 1 % (ln 100 over 2 pi f, 10 cycles at tt, 16 to 17 at
the ss corners), and the charge is read over the eight cycles after that. It is one transient.

- A first form ran the power-up, then a second run with every node set from its end and `hold`
  released at its start. The second run's operating point failed ("Transient op failed, timestep
  too small") at ss_cold and ff_cold, also with the retries, and a restart under `uic` starts the
  devices' internal nodes at zero, which the ten-cycle run of the loop bench had already shown to
  pull `ctl` away for 30 ns. One run from power-up has none of this; at tt it gives the same
  charges as the two-run form to 0.0001 fC.
- Step. The charge tolerance stays at 1e-16 (with the default it stops at the release of `hold`),
  and the largest step between edges is 100 ps: at ss_hot the charges agree with a 50 ps bound to
  0.0001 fC (13.803 ps both, on a scratch copy with the decoupling alone), for 10 CPU seconds less.
  With a 200 ps bound the run stopped with "timestep too small" at the first clock edge, in the
  reference driver, also with the retries. A relative tolerance of 1e-3 in place of the sign-off's
  1e-4 stopped as well at tt and needed the `trtol=1` retry, which cost more than it saved.
- The charge sites power up for 40 ns in place of 60 before the clocks start: the charges moved by
  0.001 fC or less at ss_hot and ss_cold, where the bias is slowest (scratch copies of 5f4150d).
- The DC sites' power-up, which the pump bench and the mismatch run share, is 60 ns in place of
  100: the currents agree to a part in 1e7 at ss_cold and ff_cold and the mismatch run reads the
  same 3.72 %, for 22 CPU s less in the mismatch run and 3 to 4 s less a corner in the pump bench.
- The loop-gain sites' power-up is 40 ns in place of 60 (its end only seeds the operating point
  that ngspice then solves); the margins agree to 0.1 degree at ss_hot and ff_cold.

### What moves the charge (Y1)

The landed pump (ec4d8fb) read, in this deck, fC a cycle at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 V:
tt +0.241 / +0.055 / -0.127 / -0.312 / -0.512 (12.28 ps at the up current), ss_hot +0.197 / -0.011 /
-0.200 / -0.406 / -0.676 (19.90 ps), ff_hot +0.344 / +0.077 / -0.145 / -0.361 / -0.594 (10.62 ps),
against the 8 ps of the new row `review_charge_static`. Scratch copies of the tree, one change at a
time on top of the review's decoupling (0.4 pF from `vcp` to vdd and from `vcn` to vss), pump bench
at ss_hot (the worst corner in every trial):

| change | fC at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 V | worst, ps |
|---|---|---|
| the decoupling alone | +0.101 / -0.034 / -0.142 / -0.267 / -0.469 | 13.80 |
| and the output, replica and diode cascodes at 40 nm | +0.055 / -0.043 / -0.120 / -0.209 / -0.355 | 10.42 |
| 40 nm, and the six switches at 24 fins | +0.042 / -0.062 / -0.142 / -0.233 / -0.385 | 11.27 |
| 40 nm, and the up dummy at 6 fins (12 before) | +0.102 / +0.003 / -0.075 / -0.165 / -0.313 | 9.18 |
| 40 nm, and the up dummy at 4 fins | +0.167 / +0.068 / -0.010 / -0.102 / -0.251 | 7.39 |
| 40 nm, and the up dummy at 3 fins | +0.268 / +0.169 / +0.089 / -0.004 / -0.157 | 7.71 |
| 40 nm, and the down dummy at 5 fins (10 before) | -0.028 / -0.126 / -0.203 / -0.292 / -0.436 | 12.81 |
| 40 nm, up dummy 6 fins, down dummy 20 fins | +0.128 / +0.030 / -0.048 / -0.138 / -0.286 | 8.40 |
| 60 nm, up dummy 4 fins | +0.136 / +0.050 / -0.019 / -0.099 / -0.227 | 6.66 |
| 80 nm, up dummy 6 fins | +0.063 / -0.012 / -0.073 / -0.144 / -0.257 | 7.54 |
| 80 nm, up dummy 4 fins | +0.113 / +0.038 / -0.024 / -0.096 / -0.211 | 6.18 |
| 80 nm, up dummy 4 fins, down dummy 14 fins (landed) | +0.127 / +0.052 / -0.010 / -0.082 / -0.196 | 5.75 |
| 80 nm, up dummy 3 fins | +0.187 / +0.111 / +0.049 / -0.025 / -0.142 | 5.27 |

The stack's levels at ss_hot (mean of the last 2 ns of the loop-gain sites' power-up, up on against
the up side idle on its dummy):

| cascodes | `px` idle | `pu` idle | at 0.45 V: `pu` / `px` move | at 0.25 V: `pu` / `px` move | `ns` idle |
|---|---|---|---|---|---|
| 20 nm, up dummy 12 fins | 0.5635 V | 0.351 V | +128 / +8.3 mV | -42 / -1.3 mV | 0.11 V |
| 40 nm, up dummy 4 fins | 0.5930 V | 0.436 V | +43 / +2.8 mV | -127 / -3.2 mV | 0.085 V |
| 80 nm, up dummy 4 fins | 0.6195 V | 0.438 V | +41 / +1.9 mV | -128 / -2.4 mV | 0.059 V |

The charge is the sum of the charges that the switched nodes trade with `out` on each edge: `pu`
and `nd` jump between their idle level and `out`, which gives C(pu) (Vidle - Vout) and the same for
`nd`, and `px` and `ns` follow them by the cascode's attenuation and move the charge of the wide
sources (47 fF on `px`, 26 fF on `ns`) through the cascode. Every term falls with `out`, so the slope
is set by the capacitances and the attenuation, and the dummies' levels set where the charge
crosses zero. At the 0.45 V end at ss_hot the 20 nm up cascode and its source shared 186 mV, 93 mV
each, about 3 Ut at 105 C, and the cascode passed a fifteenth of the step on `pu` to `px`. The
decoupling takes away the kick on the cascode gates (a sixth to two fifths of the charge, as the
review found). Longer cascodes raise their threshold, so `px` sits higher and the source nearer its
triode edge, where its own conductance holds `px` still; that, more than the cascode's own gain, is
what the 80 nm cascodes bring. The up dummy at 4 fins lifts the idle `pu` from 0.35 to 0.44 V,
which moves the zero crossing from about 0.29 to 0.34 V. Wider switches add capacitance on `pu` and
`nd` and make it worse.

### The repair and its cost

The pump of 5f4150d: 0.4 pF from `vcp` to vdd and from `vcn` to vss, the output, replica and
diode-side cascodes (`Nupc`, `Nrupc`, `Ndnc`, `Nrdnc`, `Nbd1c`, `Nbd2c`, `Nnbdc`) at 80 nm, the up
dummy at 4 fins and the down dummy at 14. Pump bench on a scratch copy of it (the charge and margin
runs as committed but for the 50 ps step bound and the 60 ns loop-gain power-up):

| corner | fC at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 V | worst, ps | margin, deg | mismatch, % |
|---|---|---|---|---|
| tt | +0.123 / +0.053 / -0.003 / -0.056 / -0.120 | 2.92 | 102.1 | 0.014 |
| ss_hot | +0.127 / +0.052 / -0.010 / -0.082 / -0.196 | 5.75 | 83.9 (code 0; 101.2 code 15) | 0.197 |
| ss_cold | +0.073 / +0.025 / -0.018 / -0.063 / -0.121 | 3.66 | 103.6 | 0.019 |
| ff_hot | +0.216 / +0.099 / +0.019 / -0.053 / -0.140 | 3.73 | 82.3 (code 0; 103.5 code 15) | 0.147 |
| ff_cold | +0.167 / +0.093 / +0.031 / -0.025 / -0.081 | 3.09 | 108.4 | 0.010 |

The bias settling run now carries the pump at code 0 (`make bias-settle`, `doc/bias_settle.md`):
at ss_cold its slowest node, `ctl`, is within 0.01 % 102 ns after the supply is up and `vcp` 80 ns,
148 ns before BIAS ends.

The cost is matching. With the sources and sinks pushed toward their triode edge (45 mV across the up
source and 60 mV across the fixed half at ss_hot), the cascodes' own threshold offsets move the
currents: `make cp-budget` at tt gives 1.654 % sigma at 0.35 V (down cascode 0.96 %, up cascode
0.83 %) against 1.40 % for the landed pump (0.35 and 0.21 %), and the mismatch run at tt reads 3.72 %
worst (mc28) and 1.46 % sigma against 2.96 % and 1.30 % (cp_mc on 5f4150d, scratch run before the
whole CI run). Two trials gave back headroom with longer bias diodes, on copies of 5f4150d (tt budget;
ss_hot charge):

| bias diodes | `px` / `ns` idle at ss_hot | one sigma at tt | ss_hot charge worst |
|---|---|---|---|
| as landed (40 nm) | 0.620 / 0.059 V | 1.654 % | 5.75 ps |
| `vcn` diode and its copy at 80 nm | 0.611 / 0.098 V | 1.507 % | 6.78 ps |
| all three at 80 nm | 0.593 / 0.086 V | 1.392 % | 7.79 ps |
| all three at 160 nm | 0.549 / 0.128 V | not run | 16.39 ps |

So in this pump the charge and the matching pull the headroom of the 0.25 V stack in opposite
directions. The loop's static error takes the charge at its lock point and the draw's mismatch at
about 1 ps a percent; against the longest diodes' 1.39 %, the landed pump's charge is about 2 ps
smaller at the lock points (ss_hot, 0.316 V), which outweighs 0.26 % more sigma, so the pump keeps
the landed diodes and `cp_mismatch_mc` stays in `signoff/pending` with the new figure.
The way out of the trade is to stop `pu` and `nd` from swinging: the idle currents steered into a
node that the amplifier already holds at the output's voltage (`rep`), in place of the dummy
diodes, which leaves nothing to share on an edge; the static benches would then read the currents
with both switches on. That is a change of topology and of the pump benches, left to the fourth
attempt at the mismatch run.

### The loop's static error before and after

Loop bench at every corner, settling run, static phase error (the sign is the bench's, the row
takes its size):

| corner | landed pump (CI run on 4c23dfa) | repaired (scratch copy of 5f4150d) | lock point after |
|---|---|---|---|
| tt | 3.49 ps | -1.80 ps | band 7, 0.353 V |
| ss_hot | 0.65 ps | -4.09 ps | band 9, 0.316 V |
| ss_cold | 6.27 ps | -5.75 ps | band 10, 0.277 V |
| ff_hot | 0.11 ps | -2.43 ps | band 6, 0.334 V |
| ff_cold | 1.13 ps | -3.01 ps | band 7, 0.337 V |

Every loop row was met at every corner after the repair (spur -97.9 to -85.9 dBc, model error 6.44 %
or less). The worst corner improves by 0.5 ps, but ss_hot, ff_hot and ff_cold read more than before.
The pump alone no longer explains it: at ss_hot its charge at 0.316 V is about +0.03 fC, 1 ps. In the
loop bench the detector sees `ref` from the bench's reference chain and `fb` from the divider's output
stage, with the lock detector on both, where the pump bench has two identical clock drivers. The
charge deck run with those drivers (scratch, repaired pump) read `fb` 2.56 ps after `ref` at tt and
4.13 ps at ss_hot at the detector's inputs, and taking that lag's charge off (up current times lag)
leaves +0.14 fC a cycle at 0.35 V at tt and +0.20 fC at 0.316 V at ss_hot at zero phase error, 0.14
to 0.17 fC more than with the clock drivers: -3.3 and -4.7 ps, which the loop's -1.80 and -4.09 ps
follow. The landed pump's negative charge near the lock point (about -0.07 fC at ss_hot) had
cancelled most of it. That share comes from the shapes of the two edges at the detector, not from the
pump; the static error row and the stretch of 4 ps read it as the loop bench drives it, and matching
the detector's two input edges is the place to take it up.

### The loop with the worst draw (Y2)

`make loop-draw` runs the loop bench on a copy of the tree whose bias, pump and amplifier carry one
named draw of the mismatch run, either sign (`doc/loop_draws.md`, generated). With mc28 on the pump of
5f4150d:

| corner | mc28 | mc28 negated | nominal |
|---|---|---|---|
| tt | 0.27 ps (band 7, 0.333 V) | 5.74 ps (band 8, 0.300 V) | 1.80 ps |
| ss_cold | 2.28 ps (band 9, 0.299 V) | 7.01 ps (band 10, 0.301 V) | 5.75 ps |

Every loop row but the 4 ps stretch was met in all four runs. On the landed pump the same draw read
-1.12 and -6.07 ps at ss_cold (design review, Y2), so the negated draw moved by 0.9 ps toward the row,
about what the larger mismatch sigma of the repaired pump predicts; 7.01 ps leaves 1 ps to the 8 ps
row, and a draw worse than mc28 of that sign would cross it. All four runs settle to a negative
error (-0.27 to -7.01 ps), as the nominal runs do; the detector's input edges (above) give most of
that common offset.

### Other failures of this step

- The planted fault `circuit_steal_length` no longer applied to the changed pump, and
  `model_trim_bit` carried a context line of release 0.2's pump and applied only with fuzz. Both
  patches were made again from the new file, with the same one-line slips.
- `doc/cp_budget.md` held attempt 3's budget and the pump's block note the 72-fin pump's figures
  (Y6); both now come from the repaired pump.
- A misspelt instance parameter in the mismatch runs' netlists (for example `delvtrnd`) was feared to
  pass silently, since `legpll.sim` lets "unrecognized parameter" warnings through. A hand run of
  ngspice with one shows that it stops the run ("unknown parameter (delvtrnd)", "Simulation
  interrupted due to error"), which `legpll.sim` counts as a failure; the warnings it lets through are
  the model cards' own.

## Phase detector, loop filter and preset

- Operating point of the detector failed at tt (scratch deck, first cut). The `qb` nodes had no
  DC path with the clocks low. Weak keepers from the complement stage fixed it.
- Taps read 0.292, 0.341 and 0.390 V instead of 0.25, 0.35 and 0.45 V (scratch deck, tt). The two
  middle resistors were 1/14 of the ladder instead of 2/14, and the 40-fin header and footer
  dropped 50 to 65 mV. The resistors were corrected and the header and footer widened.
- The control voltage drifted by 7.7 mV/us after release at ff_hot and 6.6 mV/us at ss_hot
  (scratch deck). The ladder floated to the supply through the lvt header, so the PMOS of every
  open switch had no gate drive. An sram header and an rvt footer with matched leakage brought it
  to below 0.1 mV/us.
- Complement skew of 1.9 ps between `up` falling and `upb` rising with the pump as load (pfd, tt).
  One more fin in the complement's output inverters brought every edge within 0.7 ps at tt.
- Runs stopped with "timestep too small" at clock edges and at tap changes (preset, tt, with a
  50 to 100 ps step limit). Fixed by the tolerances above.

## Dividers and calibration counter

- Program counter counted 3 instead of 4 (div, tt, first cut). The clocked pull-up sat next to the
  supply, so while the clock was high the falling input shared the stack charge onto the dynamic
  node, and the second stage half discharged. The clocked device was moved next to the node in
  every TSPC first stage.
- Operating point failed at ss_cold (div, ss_cold): gmin and source stepping do not converge with
  the dynamic flops. The decks ramp the supply from zero.
- All three N read wrong at 3.2 GHz (div, ss_cold). The supply ramp makes one `fb` edge before the
  clock starts, and that edge was taken as the start of the first period. The script drops edges
  before the first clock period.
- N = 8 read a short first period (div, tt, 3.2 GHz with the default `trtol`). After power-up the
  prescaler made one early output edge, so the first `fb` period was 2 input periods long. The
  script now also drops the first `fb` edge after the clock starts and runs 52 periods instead of 46.
- Timestep too small at 0.49 ns (div, tt, scratch run with default tolerances and 6.25 ps steps).
  Fixed by `chgtol=1e-16`. Neither `itl4=50`, `method=gear` nor `trtol=1` alone helps.
- Timestep too small at 0.11 ns, just after the 100 ps supply ramp (div, ss_cold, `chgtol=1e-16`
  alone). Fixed by the 1 ns ramp.

- Bit 0 of the counter lost its state when the tap stopped high with `en` asserted (cal, ff_hot,
  hold-high run). The run stopped with "timestep too small" about 41 ns after the last edge. With
  `gclk` held high, `ty` floats low after a toggle to 1, the lvt precharge device leaked it up to
  0.43 V, and the output stage pulled `out0` down against its keeper. A weak nmos on `tx` gated by
  `outb0` read 0, and a weak inverter from `out0` onto `ty` read 1. The fix is an rvt precharge
  device (`Nt2p`), which holds `ty` at 23 mV through 250 ns at ff_hot.
- With `chgtol=1e-15` and 50 ps steps the cal deck stalled on the supply ramp at the cold corners
  (cal, ss_cold and ff_cold, 0.59 ns), and the fallback to `chgtol=1e-16` took ff_cold to 656 s of
  CPU. A 20 ps step limit removed the stalls and cut the 240 ns run at ss_cold from 310 to 199 s.
- The first retention bench failed on its own edge arithmetic (cal, tt). It took the period from
  two interpolated crossings, 0.2 ps off, and the error added up over the burst. It now uses the
  source period and checks the frequency only.
- With the tap resting high, an edge sat 75 ps before `en` rose, inside the 150 ps guard (unit test
  of the cal bench). The source now starts half a period early in that case.

## Lock detector

- The first `ld_flop` closed its slave keeper through one inverter instead of two, so the slave
  node settled mid-rail and both flags sat at 0.34 V. The keeper now has two inverters. Seen in a
  scratch deck of the `lockdet` level at tt.
- Transient runs whose largest step was above 2 ps often stopped with "timestep too small" a few
  picoseconds after clock edges, even for five inverters alone. No solver or tolerance option helped, with trap
  or gear, so the step is held at 2 ps. Seen in scratch decks at tt.
- The operating point of two trials failed in gmin stepping and then took about 9 s in source
  stepping, and failed outright without the PFD. The deck now starts from zero with `uic` and
  ramps the supply. Seen in scratch runs of the `lockdet` deck at tt.
- With a two-inverter buffer at each end of `ld_delay`, the default threshold was between 40 and
  48 ps at tt, too close to the 60 ps limit of `lockdet_trip` at the slow corners. One inverter at
  each end moved it to 36 ps. Seen in bench `lockdet` at tt.
- At `wl = 2` the default window (code 01) did not trip even at 72 ps, the top of the bench's
  search, at ss_hot (bench `lockdet`, ss_hot, schematic of commit 2b377d1, quiet at 40, 56, 64, 68,
  70 and 72 ps). At tt it tripped at 56 ps against 36 ps at `wl = 1` (same bench and commit). Every
  stage of `ld_delay` was a 1-fin inverter, which loads its output with about 0.13 fF (estimated
  from the step delay at both loads), less than the 0.15 fF wire, and the 2-fin output inverter drove the 1 fF wire to the flop. From `ref` to the
  delayed `ref`, code 01 took 41 ps at `wl = 1` and 62 ps at `wl = 2` at tt, and 56 and 86 ps at
  ss_hot (scratch decks of the `lockdet` level, all five corners at both loads). The wire also
  does not follow the drive over the corners, so the threshold spread 1.7 times from ff_cold to
  ss_hot even at `wl = 1`.
- Each step node of `ld_delay` now carries an nmos and a pmos gate capacitor (4 fins each,
  l = 100 nm), driven by 3-fin inverters, so the wire is about a tenth of a step's load. As in the
  oscillator's bank, the gate capacitance grows at ff with the drive, so a step's delay spreads only
  1.4 times from ff_cold at `wl = 1` to ss_hot at `wl = 2`. The pass gates were widened to 6 fins,
  the input inverter to 3 and the output inverter to 12, which keeps the fixed part of the window
  short. From `ref` to the delayed `ref`, code 01 now takes 41 ps at `wl = 1` and 48 ps at `wl = 2`
  at tt (scratch decks). Because the steps are long against the fixed part, codes 00, 10 and 11 now
  sit at 0.5 to 0.6, 1.7 and 2.15 to 2.25 of the default instead of 0.65, 1.33 and 1.62. The bench
  centres its search for them on 0.5, 1.7 and 2.25, and the model scales its fitted window by the
  same table. Thresholds from bench `lockdet` on the schematic of commit eab7f11, one run at each
  corner and load, in ps:

  | corner | `wl = 1` trip_min / trip_max | `wl = 2` trip_min / trip_max |
  |---|---|---|
  | tt | 34 / 34 | 38 / 38 |
  | ss_hot | 42 / 42 | 48 / 48 |
  | ss_cold | 38 / 38 | 42 / 42 |
  | ff_hot | 32 / 34 | 36 / 36 |
  | ff_cold | 30 / 30 | 32 / 32 |

  The worst margins against the 15 and 60 ps rows are 15 ps (ff_cold, `wl = 1`) and 12 ps (ss_hot,
  `wl = 2`). The bench takes 119 to 137 s of ngspice CPU a corner, against 105 to 114 s before.
- Dropped attempts, all in scratch decks at tt, at ff_cold with `wl = 1` and at ss_hot with
  `wl = 2`. They were judged by the window delay less the flop's clock insertion, which came within
  2 ps below the bench's thresholds for the final design at all ten points. For the first design it
  read 5 ps low at tt with `wl = 2`, because that design's slow edge at the flop's input needs more setup time. Wider
  inverters alone (3 fins, no capacitors) left code 01 at about 16 ps at ff_cold. A three-inverter
  output buffer (2, 5 and 12 fins) added 5 to 10 ps of fixed delay and spread just as much (2.0
  times) as the single inverter. A fixed first step with four smaller steps kept codes 00, 10 and 11
  near their old shares, but code 01 spread 1.72 times against 1.64. Smaller capacitors on the
  second and third steps brought codes 10 and 11 to 1.45 and 1.72 of the default, but left the steps
  unequal.

## Loop lock at every corner

- With the reference stepped 50 ps late at tt, the divider led by 50 ps and the detector gave `dn`
  about 50 ps wider than `up` in every cycle, yet `vctrl` rose by 0.25 mV over ten cycles (ten-cycle
  run, tt, trim 1, first loop bench). The pump amplifier's `ctl` (2 pF) was then taken to be still
  climbing after power-up, and the run used a 150 ps step instead. The note below shows that this
  was only part of the cause.
- With `.ic` on the filter and a normal operating point, the operating point at ss_cold fell back to
  a pseudo-transient that dropped the preset, and `vctrl` started at 0.024 V (ten-cycle run,
  ss_cold). The loop decks start with `uic`, so every node starts at zero with the supplies and the
  filter starts at its preset.
- At ss_hot the settling run did not count as locked (loop, ss_hot, release 0.1 sign-off). It
  converged with a damped tail but wandered 2.82 ps over its last 40 cycles against a fixed 2 ps
  bound, because the zero with the ss passives leaves a slow tail. Settled now means that an
  exponential or damped tail fitted over the last 64 cycles leaves less than 1 ps to go, and the
  run goes on in 64-cycle blocks until it does. The same record leaves 0.65 ps by that rule. In the
  final state 152 cycles after the step left 1.89 ps, and one more block left 0.17 ps.
- At ss_cold the ten-cycle run pulled `vctrl` up, by 1.00 mV after a 150 ps step and by 1.34 mV
  after a 50 ps step, even with `ctl` started at its settled 0.3248 V (loop, ss_cold, bench run r2).
  Two causes were found. The step switch fell between the falling edges of the unstepped and the
  stepped pulse, which made an extra reference edge. And the quadratic preset left the oscillator
  0.33 % slow in the whole loop, so `fb` drifted about 8 ps a cycle. The step is now switched 0.2 ns
  before a source edge, the preset is refined on the oscillator deck and then in the whole loop to
  100 ppm, and the slow nodes (`xcp.*`, `xbias.*`) start where the settling run left them. The
  correction is read as the charge pumped onto the filter, C1 v(c1) + C2 v(vctrl), because `vctrl`
  also carries the zero resistor's drop. After the fixes the run took -0.575 mV (150 ps) and
  -0.175 mV (50 ps) of charge off the filter.
- The loop bench could not run under `signoff sim` once `calcount` used the new `cal_flop` leaf,
  because the bench's cell list lacked it (loop, every corner). The cell was added to the loop,
  model and cal benches.
- Tried and dropped while the loop bench's run time was cut (see Run time): the oscillator-alone
  runs over the same 8 ns as the alignment runs, so that both would see the same start-up, still
  left the first settled alignment 0.013 % off at ss_hot and cost 235 s at ff_cold, where each run
  stalled twice before the third step control; a 100 ps step with breakpoints every 10 ps through
  the supply ramp in the cal deck stalled at 0.56 ns at tt, and a 30 ps step at ss_cold and ff_cold;
  a 4.5 ps step in the band table read 0.10 to 0.18 % slow at tt and stalled at ff_cold; a 1.4 ns
  band plateau read up to 0.09 % off the 1.6 ns table at ss_hot; the settling run with
  `chgtol=1e-15`, with ideal sources for the code lines and with a 1 ns supply ramp, stalled at 45
  ns at tt in every variant, and the node that ngspice names moved with the netlist's order, so it
  names the first node of a state that has no number, not its cause. A dump of every node at that
  stall showed the behavioural divider's output rising 0.27 V in one 20 ps step: the step had grown
  to its limit across the edge, since a 0.15 fF load holds far less charge than `chgtol`. With a 1 k
  and 10 fF edge ahead of the fb stage, and a 1 ns supply ramp, the settling run at `chgtol=1e-15`
  ran through at tt in 43 % less CPU (123 against 215 s for 120 ns), but the transistor response's
  undershoot rose from 20.4 to 22.5 % of the step and the model error from 2.1 to 11 %, at
  `chgtol=1e-16` as well, so it is the edge or the ramp, not the tolerance (runs under
  `build/work/acc`, parameters of run `loop3_tt`). Dropped. Two more runs of the committed deck with
  those parameters split it: with the RC edge alone the model error is 1.4 % (run `C`), with the 1
  ns ramp alone 11.1 % (run `D`). The two differ by less than 0.1 mV in `ctl` and `vctrl` and 0.6 %
  in supply current, but the phase error just before the step is 1.9 ps in `C` and 4.6 ps in `D`,
  and the undershoot of the transistor response moves by about as much (20.3 and 22.5 % of the 100
  ps step). The comparison already reads each response about its settled end in units of the jump at
  the step; what it cannot take out is the loop's own response to the error left at the release, 2.4
  cycles before the step, which the model, started at zero error, does not have. So
  `model_error_pct` follows a few picoseconds of alignment error at the release; the next step is to
  start the model at the transistor run's error at the release, or to align the reference on `fb`
  itself, the settling run's fb stage included (open).
- With the plate keepers that were tried the whole-loop alignment runs at ff_cold stalled at some
  presets and not at others, and a run that finished only with `trtol=1` read the oscillator up
  to 0.1 % faster than one at the default control. The three alignment runs then read +0.024,
  -0.073 and +0.075 % and the bench gave up (run `loop_ff_cold`). The loop bench now keeps, for
  the whole-loop deck, the tightest step control that one of its runs needed, and hands it to the
  ten-cycle runs; it prints the level of the alignment and of each ten-cycle run. A ten-cycle run
  can still need a tighter control than its alignment (ff_cold, run `loop2_ff_cold`, locked with
  1.9 % model error); the bench says so in its log.

- The settling run released the hold with 25.9 ps of phase error at tt, and the model step run,
  started at zero error, was compared with a transistor response that still carried it (lock
  transient plot of the CI run on 2afe57c). The reference was aligned on the behavioural divider's
  edge, but the settling deck drives `fb` through the program counter's output stage, 19.3 ps at
  tt. The chain run now measures that stage with the same loads beside the reference chain, the
  reference is aligned on `fb`, and the hold is released half a period before an edge. The error at
  the release fell to 6.6 ps at tt, and the model step run starts with the settling run's error at
  its first edge after the release. With the model started from that error, `model_error_pct` read
  7.46 % at tt against 5.85 % before: the undershoot differs by 1.7 % of the step (22.13 against
  20.48 %). In the first edges after the release the transistor error grows from 6.19 to 6.61 ps
  before it falls, where the model's falls at once; the pump's output and dummy branches trade charge
  when the detector starts. Starting the model at the 25.9 ps of the old alignment read 9.03 %.
- `make loop-behavioural` ran into three faults: the script's folder shadowed the model package,
  the behavioural oscillator's band order did not match the band table, and the loop deck records
  `xcp.ctl`, which the behavioural pump lacked. The behavioural oscillator now takes the model's
  band curves (the cubic of each band through the band table) as parameters, so band 15 is the
  fastest, and the behavioural pump has a `ctl` node. The behavioural decks also take their own code
  drivers: XSPICE devices force `trtol=1` on the whole deck, and with the transistor drivers the
  14 ns alignment run at tt took 210.5 CPU seconds against 2.0 to 2.7 s. At tt it locks with a static
  phase error of 0.034 ps in about 65 CPU seconds.

## Doubled wire loads

From release 0.3 the sign-off runs at `wl = 2`, which stands in for layout. The first whole run at
`wl = 2` (`signoff run`, schematic of commit 2b377d1, this machine with other runs beside it) ended
`SIGNOFF FAIL` and showed these failures:

- The lock detector's default window did not trip at ss_hot, and the model fit reads that window,
  so the model and loop benches stopped there too. Every model and loop row then had no figure at
  ss_hot, and the planted fault `model_trim_bit` could catch nothing, since `bandwidth_trim` failed
  without it. Mended in `ld_delay` (see Lock detector).
- The loop bench took 2733 CPU seconds at ff_cold, over the 30 minutes that a bench may take at one
  corner. The second alignment run stalled on trap 3.04 ns in ("timestep too small", trouble with
  node `xb3.xbit.mid`, the driver of code bit 3), stalled again with `trtol=1`, and ran at the
  tightest charge tolerance (`chgtol=1e-16`) in 192 s. The ten-cycle runs keep the alignment run's
  step control, so each took about 805 s against about 150 s at the other corners. The band-3 line
  switches the largest plate of every ring cell, and the stall moves with the driver's strength
  (with strength 2 the ten-cycle deck stalled 3.25 ns in at `band3`, where the stock driver ran
  through) and with trap's damping (`xmu=0.45` stalled at 97 ps), so it is the compact model's
  NaN on trap that the bench runner already retries. Gear runs the same alignment deck through in
  44 s, and its oscillator reads 3.1975 GHz against 3.2011 GHz at `chgtol=1e-16` (0.11 %, the size
  of the move that a retry's tighter control was already known to make). Gear is now the retry
  before the tightest charge tolerance, and the alignment and ten-cycle runs still share whichever
  control the first of them needed (scratch runs of the CI run's decks, `/tmp/stall`, not kept).
- Every other row held. The PFD's reset pulse grew from 67 to 92 ps at ss_hot (limit 120) and the
  pump amplifier's phase margin fell from 67.8 to 63.5 degrees at ff_cold, as in release 0.2. The
  jitter estimate read 2.27 ps against 2.28 ps at `wl = 1`. `make margins` sets every row beside
  its figure at `wl = 1`.
- On the final design of this step (commit 2afe57c) `make margins` set the whole run at `wl = 1`
  beside CI's run at `wl = 2` (`doc/margins.md`, schematic, model and logic bench as each row says).
  Every row met at `wl = 1` is met at `wl = 2`. The rows that moved most toward their limits are
  `osc_high` (4.525 to 4.230 GHz at ss_hot), `pfd_reset_max` (67 to 92 ps), `cp_amp_pm` (62.2 to
  58.0 degrees at ff_cold), `static_phase` (3.13 to 4.22 ps at ss_cold) and lock `vctrl` at ss_cold
  (0.295 to 0.2759 V, 6 mV over the row). `review_gain_slope` reads 4.74 % at ss_hot (4.33 % at
  ss_cold at `wl = 1`), 0.26 % inside its row.
- The CI run on e5d3e80 met every built row at `wl = 2`. Against the CI run on b0ebec7 at `wl = 1`
  (before the lock detector, bank and pump changes), the static phase error rose to 4.23 ps at
  ss_cold (2.23 ps worst before, limit 8, stretch goal 4), the pump amplifier's phase margin fell
  to 58.0 degrees at ff_cold (the wider pump mirror) and lock vctrl sits at 0.2759 V at ss_cold
  (0.27 V limit). These two runs differ in both load and design, so they do not separate the two.

## Run time

- The loop bench took 1809 CPU seconds at ff_cold in the whole CI run on commit 5dcb083, 9 s over
  the 30 minutes that a bench may take at one corner, and that CI run took 68 minutes, 30 of them
  for the planted faults, where the model bench ran at every corner with its block runs one after
  another. Cause: every block run of the model fit, in both the model and the loop bench, ran in
  turn, and the loop's fit searched the divider up to 9 GHz, a figure that only the model bench
  prints. Fix (commit 4f3463d): the fit's block runs go side by side, each in a folder of its own
  (the band table in four runs of four bands), the preset fit runs with the clocks held low (17 s
  of CPU at tt in place of 162 s, the taps within 0.03 mV), the loop's fit runs the divider at the
  headroom bound only, the preset, cal and div benches and the two ten-cycle runs run side by side,
  and the settling run is first judged 96 cycles after the step and goes on by 32 cycles. Each
  run's CPU time is read from its own process's usage (`os.wait4`).
- That CI run (clean clone of commit 4f3463d, this machine) took 72 minutes 43 s: 61 minutes for
  the benches and 11 for the faults, and the loop bench took 1965 to 2375 CPU seconds a corner.
  This machine runs the same decks slower than the one of the run on 5dcb083: benches that did not
  change took 1.5 to 1.9 times the CPU (bias 12 s against 8 s at tt, vco 117 against 69, in the
  later run below). The benches' runs side by side also put up to three ngspice processes on each
  core (load average about 19 on 8 cores), and a lock-detector run took 18 to 27 s of CPU there
  against 14 to 16 s on a lightly loaded machine. Fix (commit 451f9e3): every ngspice run holds
  one of as many lock-file slots as the machine has cores, shared by every bench process and the
  planted-fault copies, so runs side by side fill idle cores and never share one.
- The CI run on 451f9e3 took 65 minutes 51 s (benches 56 minutes, faults 9 minutes 20 s), still
  over 60, and the loop bench took 1862 (ss_hot) to 2228 (ff_cold) CPU seconds a corner, over 30
  minutes. At tt its CPU went to the fit (603 s), the settling run (459 s, judged settled only at
  128 cycles), the two ten-cycle runs (365 and 325 s, held to 3 ps steps), and three 8 ns alignment
  runs (about 75 s each). Two more cuts were tried and dropped, each on the CI run's own decks:
  the settling run with `chgtol=1e-15` in place of 1e-16 stopped with "timestep too small" at all
  five corners within 41 ns, at the trim code driver; and a 1.2 ns band plateau with the same
  0.4 ns settling read the band table 0.11 % off the 1.6 ns table at tt (even bands low, odd
  bands high, the lag of the control step), where the counted gain needs better than 0.05 %. A
  4 ps step in the whole-loop runs stalled at ff_cold at 1.1 ns (alignment deck). Open: the run
  time stays over both limits on this machine.
- Cuts made after that run, each checked at one corner (`signoff sim`, runs under `build/work`):
  the first whole-loop alignment run before the settling run is gone, since the settling run's
  divider is behavioural: it takes the fitted divider delay, and the reference chain's delay comes
  from a 3 ns deck of its own (`benches/loop_chain.sp`, 4 to 6 s; 25.3 ps at ss_hot against 25.4 ps
  from the whole loop, 20.2 against 20.4 ps at ff_cold). The settling run is judged every 16
  cycles after the first 96 instead of every 32, so a corner that has settled at 112 cycles stops
  there (ff_cold, run `loop_ff_cold`). The preset bench holds its clocks low while each tap
  settles and runs them from 8 cycles before the tap's checked 96 cycles to its end; a check fails
  the bench unless both clocks rise through every checked part. At tt it took 367 s of CPU against
  604 s, and the worst tap error rose from 0.108 to 0.151 mV, since the clocks now start inside
  the run (run `preset_tt`).
- The CI run on 4876c91, with those cuts, took 67 minutes 58 s (benches 58 minutes, faults 9
  minutes 37 s), and the loop bench 1901 (ss_hot) to 2145 (ss_cold) CPU seconds a corner. At tt
  the loop's CPU went to the fit (about 790 s, its four band runs 110 to 135 s each against 74 to
  81 s in the run before), the settling run (411 s, settled at 112 cycles), one alignment run
  (73 s), the chain run (4 s) and the two ten-cycle runs (295 and 312 s). The preset bench took
  1651 CPU seconds over the five corners against 2942. But every bench whose runs did not change
  took 1.17 to 1.44 times its CPU of the run on 451f9e3 (vco, lockdet, div, bias, cp, pfd, all of
  which ran in the first 18 minutes); the model and cal benches, later, took 0.95 and 1.09 times.
  Open: both limits are still missed on this machine, whose CPU for the same deck moves by a third
  from run to run.
- The CI run on d23db3f (the same benches; d23db3f only names two constants of the loop bench
  once) took 71 minutes 21 s on 8 cores (benches 60 minutes 33 s, faults 10 minutes 11 s) and
  27644 CPU seconds, against 67 minutes 58 s and 26373 CPU seconds on 4876c91. That is over the
  60 minutes that CI may take, and the loop bench, at 1971 (ss_hot) to 2409 (ff_cold) CPU seconds a
  corner, is over the 30 CPU minutes that a bench may take at one corner. The preset bench took
  1708 CPU seconds over the five corners against 2942 on 451f9e3, but the benches whose runs did
  not change took 1.2 to 1.4 times their CPU of the run on 451f9e3 (vco 825 s against 610 over the
  five corners, lockdet 1185 against 954, div 3222 against 2552). Open, as above.
- `make loop` at tt on commit df8341b, with no other bench running, took 13 minutes 6 s and 1354
  CPU seconds (fit 470 s, settling run 286 s to 112 cycles, alignment 64 s, ten-cycle runs 236 and
  279 s side by side), against 2091 CPU seconds at tt in the CI run on d23db3f. It locked with a
  static phase error of 1.67 ps and a model error of 1.33 %, and its power (0.958 mW) equals that
  run's. The loop bench's CPU follows the machine's load, so a run on a quiet machine does not
  show whether the bench keeps within 30 CPU minutes a corner in CI.

- The whole `.ci/run` on a clean clone of 8628de3 (the noise bench and the filtered oscillator
  added) took 35 minutes 45 s and 13524 CPU seconds, against 71 minutes 21 s and 27644 on d23db3f.
  The decks that did not change took about half their CPU of that run (vco 382 s against 825 over
  the five corners, div 1391 against 3222), so most of the difference is this machine's speed on
  the day, not a cut. The noise bench took 434 CPU seconds at tt.
- The cal bench's two stopped-tap windows held the counter unclocked for about 150 ns at the 20 ps
  step that the tap's edges need. Each window now runs as three decks: the burst at the fine step
  (`benches/cal.sp`, to 2 ns past the last pulse), the hold at a 1 ns step (`benches/cal_hold.sp`)
  and the window's close at the fine step from 1 ns before en falls. Each deck starts from the node
  voltages that the one before left (`wrnodev`, without the devices' internal nodes and the nodes
  that sources drive). The hold keeps its length, so every bit still holds its level unclocked for
  at least 150 ns before it is read, and the 5.5 GHz window, in which the tap runs on, is one run as
  before. At tt on the schematic the bench took 370 CPU seconds against 474 (run `cal_tt_split1`
  with the split, `cal_tt_before` on commit 2b377d1 without it) and read the same counts in both:
  170 and 85 with no error in the stopped-tap windows, 110 at 5.5 GHz (108 to 112 allowed). The
  bursts (93 and 167 s) and the 5.5 GHz run (105 s) take the rest. The other corners were not run.
- Tried and dropped: a cold start in the loop bench that measures only the bands the logic visits.
  The fit measured bands 8 and 15 (the search's first band and the divider run's bound), each in a
  run of its own, and the cold start stopped at each band without a row, had it measured and started
  again. At tt it measured bands 4, 5, 6, 8 and 15 and chose band 5, trim 6 as before, and the bench
  took 951 CPU seconds against 1093 (fit 231 s against 400), but its figures moved. A band held from
  the start of a run reads 0.27 to 0.8 % faster than the same band counted up within a run of four
  (band 5 at 0.20 V 2.925 against 2.917 GHz, band 15 at 0.50 V 5.091 against 5.052 GHz), and the
  gate filters' release point is the table's point nearest 3.2 GHz, band 3 at 0.40 V, which the
  logic never visits (band 8 at 0.25 V without it). The static phase error read 1.273 ps against
  1.275, the model error 2.34 % against 2.37 % and the model's lock time 2.370 against 2.283 us
  (schematic, runs `loop_tt_after` with the change and `loop_tt_head` on commit 2b377d1 without
  it). The loop bench keeps the whole table.
- Tried and dropped: the divider's search for its highest input as one stepped sweep inside one
  transient. The largest step must suit the highest frequency for the whole run and each step's
  count check needs the same cycles, so one run saves nothing. At tt a sweep over 3.2, 4.8 and
  6.4 GHz took 146.9 CPU seconds against 154.4 for the three separate runs (56.0, 52.4 and 46.0 s),
  and a sweep over every 0.8 GHz from 3.2 to 6.4 GHz, the search's resolution, took 221 s against
  154.4 s for the search, with every step counted right (scratch decks, schematic, not kept). The
  div bench took 276 CPU seconds at tt (fmax 6.4 GHz, fmin 1.0 GHz), and it keeps its search.
- The planted faults already sit on the shortest bench that shows them: the amplifier fault on the
  pump bench (`cp_amp_pm`), the logic fault on the logic bench, and `model_trim_bit`, a circuit fault
  that must move a model row, on the model bench, the only bench that makes model rows. With the
  wider pump mirror that fault still fails `bandwidth_trim` (71.1 % at tt, model bench on a patched
  copy of commit 8618ca8).
- The whole `.ci/run` on a clean clone of e5d3e80 (`wl = 2`, the wider bank with keepers, the cal
  split, Gear in the retry ladder) took 47 minutes 50 s on 8 cores: 2396 s for the benches and 447 s
  for the faults, 17038 CPU seconds of benches. Benches whose decks did not change took 1.1 to 1.3
  times their CPU of the run at `wl = 2` on 2b377d1 (div 367 s against 297 at tt, preset 207 against
  188), so this machine ran slower than on that run. The loop bench took 1306 to 1404 CPU seconds a
  corner, against 941 to 1008 on 2b377d1, and 1906 at ff_cold, over the 30 CPU minutes that a bench
  may take at one corner: its fit took 571 s against 492 s at tt, three of the short oscillator runs
  that place the preset stalled (one ran at `chgtol=1e-16`), its first alignment run stalled on trap and ran at `trtol=1`, and the
  ten-cycle runs that kept that control took 355 and 336 s against 236 s at tt. The settling run took
  352 s against 324 s at tt. Open: the stalls at ff_cold, where the whole-loop deck stops on trap at
  a band-code driver (Doubled wire loads), are the next cut; the cold start on visited bands alone
  was tried and dropped (above).

- The stalls of the loop bench at ff_cold came from two bench nets that had no wire load: the lock
  detector's flags `early` and `late` in the whole-loop deck (`benches/loop.sp`) and the divider's
  `fb` in the oscillator deck (`benches/loop_vco.sp`). Each was a node of drain capacitance alone.
  On trap its voltage rose about 25 mV over the supply and then fell 0.37 V in one 3 ps step (`early`,
  3.03 ns into the first alignment run), and the next step's solution was NaN. ngspice names the
  first node in the netlist that the NaN reaches, so the stall was reported at the band-code driver
  (`xb3.xbit.mid`), then at `band3` when that driver lost its first inverter, and at `xbias.pdb`
  with ideal sources on the code lines, while the time of the stall stayed put. The code drivers are
  not the cause and `benches/drivers.sp` is unchanged. Fix (commit 9223b33): each of those nets
  carries the 1 fF wire load (`{1f*wl}`), as the loop's other nets do. At ff_cold every oscillator,
  alignment and ten-cycle run then went through on trap. The bench took 1588 CPU seconds against
  1916 before (runs `build/loop_ff_cold_3` and `build/loop_ff_cold_1`, schematic, this machine with
  other runs beside it). The alignment runs took 50 and 53 s against 137 and 117 s, the ten-cycle
  runs 205 and 191 s against 389 and 376 s, and the preset search 20 s against 79 s. The fit took
  691 s against 479 s on the same decks, because three bench runs and other work shared the machine,
  so with the earlier fit the bench would take about 1380 s. The static phase error at ff_cold reads
  1.494 ps against 1.529 ps and the model error 2.81 % against 2.74 %, since the preset search now
  runs on trap throughout (preset 0.33928 V against 0.33852 V). At tt every row reads as before
  (static phase error 0.0073 ps, power 1.1329 mW, model error 5.85 %). The ten-cycle runs' pumped
  charge moved by 0.03 % and their mean offset by 0.02 ps, from the flag loads (run `build/loop_tt_3`,
  1551 CPU seconds, against 1558 s for a copy of commit a0c42a0 outside the worktree). The settling
  deck's flags, which were also open, then took the same load, so that every net of the loop decks
  carries one. The other corners were not run alone.
- The whole `.ci/run` on a clean clone of 2afe57c (the flag loads above, `wl = 2`) took 46 minutes
  52 s on 8 cores: 2286 s for the benches and 501 s for the faults, 17179 CPU seconds of benches.
  The loop bench took 1321 to 1496 CPU seconds a corner, 1496 s at ff_cold against 1906 s in the run
  on e5d3e80, so no bench is over the 30 CPU minutes a corner. The cal bench took 389 to 567 s
  against 351 to 472 s on the same decks, from the machine's own spread.
- Tried and dropped: Gear as the loop bench's first retry, ahead of `trtol=1`. On the first
  alignment deck at ff_cold, Gear took 60 s of CPU against 107 s for `trtol=1`, but it reads the
  oscillator 0.08 to 0.15 % slower than trap and `trtol=1`. The preset search then switched between the two
  methods and missed 5e-4 in its four runs, so the bench failed (run `build/loop_ff_cold_2`).

- `make loop-behavioural` did not run: started from `benches/`, the script's folder came first on
  Python's path and `benches/model.py` shadowed the model package, and with that mended the
  behavioural oscillator's band order did not match the fitted band table (band 4 at 0.30 V read
  4.16 GHz), so its preset search failed. Mended in this step (Loop and testbenches).

### Cuts for a machine of two cores

The whole `.ci/run` on a clean clone of 02412a8 took 303 CPU minutes (user plus sys), about 150
minutes on 2 cores against CI's 120. The aim of this step is 150 CPU minutes, so that the pump and
quadrature mismatch runs and the logic's flow (10, 15 and 20 CPU minutes planned) still fit in 200.
Benches share no results, so each run was made cheaper. Each changed set-up was run once at tt
beside the old one (`signoff sim`, schematic, `wl = 2`, this machine with other runs beside them, so
CPU seconds are loaded figures and move by up to a fifth between identical runs).

| change | old at tt | new at tt |
|---|---|---|
| pump fit settling 60 ns and plateaus of 20 ns in place of 90 and 25 ns | 57 to 64 s | 49 s; every current equal to 0.01 uA |
| divider delay from an N = 8 run at 3.2 GHz, where the loop runs, in place of the three dividers at the headroom bound; the reach from the 9 GHz run, with the bound only where 9 GHz fails | 84 s and 65 s | 15 to 22 s and 57 s; delay 43.2 ps both |
| loop bench's fit: no lock-detector window, no divider reach, the band table only for the runs of four bands that the logic's count windows read (bands 4 to 11 at tt), cold start cut after TRIM | about 570 s | about 235 s; same band 7 and trim 6 |
| loop bench: one ten-cycle run, the reference 50 ps late, in place of 150 and 50 ps side by side | two runs of about 250 s | one run of 241 to 280 s; the 150 ps run had shown the same count and sign at every corner |
| noise bench: the loop bench's fit without the divider | 796 s for the bench | 432 s; 2.2135 against 2.2188 ps |
| cal bench: each deck measures with control-mode `meas` and quits, since ngspice in batch mode ran a deck with `.meas` lines a second time after its control block; `chgtol` 3e-15 while the tap alone switches; the window opens at 4.5 ns in place of 6 ns | 550 s | 189 s; counts 170, 85 and 110 with error 0 at all five corners (174 to 219 s) |
| div bench: the two rows' bounds and 3.2 GHz in CI, the search beyond them in `make div-range` | 443 s for five inputs | 242 s for three |
| preset bench: each tap checked over 40 cycles, two whole periods of the 20 MHz beat, in place of 96 | 268 s | 143 s; tap error 0.150 mV, settling 75.0 ns, drift -0.053 mV/us both |
| lock-detector bench: code 01 alone in CI, every code in `make lockdet-codes` | 191 s | 81 s; 38 ps both |

The model bench took 490 s at tt (589 s on the old fit on a quieter machine), the loop bench about
1140 s (about 1600 s on the old code on the same loaded machine) and the noise bench 432 s.

Tried and dropped while cutting:

- A band table at five levels, the three taps and the points between them (5 to 9 fourteenths of
  vdd), in place of seven: each run of four bands took 43 to 70 s against 62 to 75 s, and every band
  read the same to 1 MHz at the common levels at tt. At tt the counted gain read 2.49 % off the local
  slope (unrounded) and at ss_cold 4.07 %, but at ss_hot 4.97 %, for N 9 in band 11 locking at
  0.4146 V, 13 mV under the top tap. Single runs of band 11 held from the start at ss_hot put the
  true local slope there at 1.827 GHz/V (10 mV either side) and the secant between the 0.3325 and
  0.4275 V taps at 1.889 GHz/V, 3.38 % above it. A cubic through those single runs at the five
  levels gives the slope within 0.11 %, but the table's own points carry up to 0.04 % of lag from
  their control steps (a plateau that follows a band switch reads 0.02 to 0.04 % lower than one
  that follows a control step), and at five levels the point that follows the band switch is a tap,
  so the cubic's slope at the top fell 1.9 % and the row read 4.97 %. The table keeps seven levels,
  now 4 to 10 fourteenths of vdd so that the taps are points of it at every supply, and the same case
  reads 3.50 % (3.65 % worst at ss_hot, model bench).
- With the seven-level table and the model's cubic, the first whole CI run of this step (clean clone
  of eaff6c9) read the counted gain 5.60 % off the local slope at ss_cold (unrounded, 4.98 % as the
  logic read it), for N 8 in band 9 locking at 0.3181 V. Single runs of band 9 held from the start
  there put the true figure at -3.68 %: local slope 3.133 GHz/V at 0.3181 V (10 mV either side),
  secant 3.018 GHz/V between the 0.2375 and 0.3325 V taps. The band's curve bends sharply near
  0.24 V at ss_cold, where the control device turns on (slope 2.3 GHz/V at 0.21 V, 2.9 at 0.26 V,
  3.1 to 3.2 from 0.30 to 0.36 V), and the least-squares cubic through the seven points missed the
  taps by up to 0.11 %, which put the model's secant 2.5 % low. The model's oscillator is now a
  natural cubic spline through the table's points, straight beyond its ends, so a count at a tap
  reads the measured point and the slope follows the measured bend. On the fits of that CI run,
  offline, the spline reads the case at -3.96 % and the held runs' case at ss_hot at +2.82 %
  (true +3.38 %), against -5.56 % and +3.43 % for the cubic; a quadratic through the three nearest
  points read -3.62 and +3.20 %. The row then reads 2.18 % at tt, 4.03 % at ss_hot, 3.96 % at
  ss_cold, 2.97 % at ff_hot and 2.47 % at ff_cold, `bandwidth_trim` 11.1 % worst (ss_cold), lock
  2.37 to 2.49 us and lock vctrl 0.2765 to 0.3761 V (model cold starts on those fits).
- A planted fault on the jitter row in place of `model_trim_bit`, which reruns the model bench at
  every corner (about 45 CPU minutes): the bias filter's resistor in `vco_vi` written 40 ohm in
  place of 40 k. On a patched copy the noise bench at tt stopped before any figure, because the
  impulse sensitivity run's crossing fit left 11.4 fs, more than the bench allows beside the kicks'
  shifts, so the fault would be a crash and not a caught row. `model_trim_bit` stays. Run on the same
  copy, the pump bench fails `review_trim_steps` with that fault too (78.3 % against 3 %, tt).
- The settling run with a 40 ps largest step in place of 20 ps (150 ns of the tt deck): 167 against
  194 CPU seconds, 14 % less, with the same phase errors to 0.03 ps. Too little to change the set-up.
- The settling run at `reltol=3e-4` in place of the sign-off's 1e-4: 141 against 194 s, but the phase
  errors moved by up to 0.26 ps against a run at 3e-5, where 1e-4 moves them by 0.08 ps. At
  `reltol=1e-3` the run took 35 s, but its phase error at the end of the 150 ns read -64 ps against
  +15 ps, so that tolerance is wrong for this deck.
- The loop bench's oscillator runs for 8 and 14 ns in place of 4 ns, so that the bias would settle
  before the preset is read and the first alignment run would land within 100 ppm: the oscillator
  alone reads 0.003, 0.03 and 0.066 % fast over 1.6 to 4, 3 to 8 and 10 to 14 ns, while the whole
  loop reads 0.17 % fast at the same preset, so the second alignment run stays.

### CPU budgets

Each bench's budget is its CPU a corner in the whole CI run on c8c865c, the slower of the two whole
runs of this step, rounded up. That run took 240 CPU minutes (user plus sys of `time .ci/run`) and
36 minutes 52 s on 8 cores; the run on 58db28a, with the same benches, took 207 CPU minutes and
28 minutes 37 s, against 303 CPU minutes and 41 minutes 13 s for the run on 02412a8. Unchanged decks
moved by about a sixth between the two runs (vco 697 and 475 s over the five corners; 569 s in the
run on 2afe57c). The mismatch runs and the flow are not built yet, and their budgets are the planned
figures.

| bench | corners | CPU a corner, c8c865c and 58db28a (s) | budget a corner (CPU min) |
|---|---|---|---|
| loop | 5 | 877 to 1002, 722 to 848; 1171 to 1358 on 4c23dfa, over the budget (ten-cycle release 25 ns later); 852 to 1009 on 1f1d51f (resumed ten-cycle run) | 18 |
| model | 5, and 5 more under `model_trim_bit` in a release run | 442 to 548, 395 to 458; 460 to 514 on 1f1d51f | 10 |
| noise | tt | 424, 368 | 8 |
| div | 5 | 209 to 316, 170 to 204 | 6 |
| cal | 5 | 148 to 190, 126 to 160 | 3.5 |
| vco | 5 | 129 to 157, 87 to 102 | 3 |
| preset | 5 | 114 to 127, 95 to 111 | 2.5 |
| quad | tt | 122, 99 | 2.5 |
| lockdet | 5 | 64 to 91, 56 to 59 | 2 |
| bias, pfd | 5 | 7 to 30, 6 to 17 | 0.5 each |
| cp | 5 | 7 to 30, 6 to 17; 88 to 126 on 4c23dfa with its charge-a-cycle deck (80 to 100); 135 to 172 in the CI run on 80c7987, five charge sites settled to 1 % and codes 0 and 15 at 105 C, with a helper's flow run beside it (load about 10 on 8 cores), over the budget at ss_hot and ss_cold; 125 at ss_hot run alone | 0.5 until 4c23dfa, 2.5 with the charge deck |
| logic | tt | Icarus only, about 5 s | 0.5 |
| planted faults | as their benches | 396 and 438 s of wall time; 351 s on 1f1d51f (the noise bench at tt, the bias bench at five corners, the logic and floorplan benches) | 8 minutes of wall time |
| cp_mc (pump mismatch) | tt | 135 on the release 0.2 pump, 675 on the first redesign (scratch run on 54bbc3d's bench), 228 on 4c23dfa, 364 in the CI run on 80c7987 (278 run alone) | 10 over its 32 seeds |
| quad_mc (quadrature mismatch) | tt | 318 on fdfcda2 (351 with other work on the machine) | 15 over its 32 seeds |
| flow (logic through OpenROAD) | slow and fast in one run | 1076 in the CI run on 80c7987; 491 on 1f1d51f (four-cycle trim) | 20 |

The aim of 150 CPU minutes for what is built today is missed: 207 at best. Three attempts are
recorded above (Cuts for a machine of two cores): the cheaper runs of every bench, which took the
run from 303 to 207 CPU minutes; a five-level band table, dropped because the table's own lag made
the counted gain miss at ss_hot; and the model fault on the noise bench's jitter row in place of the
model bench at five corners, dropped because the slip stops the bench before it gives a figure.
What remains is the model bench at ten runs (about 71 CPU minutes with the fault) and the loop bench
(about 66), each set by transistor runs whose length their rows need: the band table's 112
plateaus, the settling run's 112 to 128 cycles after the step, and the whole loop's ten cycles. The
aim stays listed in `signoff/pending`.

### Fourth attempt

The fourth attempt cut five costs, each without shortening a row's run: the model's planted fault
moved to a row held at one corner, the second circuit fault moved to the bias bench, the ten-cycle
run starts from the alignment run's end, the fit reads the pump's currents as operating points, and
the logic's trim became a four-cycle search, which shortens the logic flow (Logic flow). The whole
CI runs that followed are at the end of this section.

#### Model fault on the jitter row

The model fault that CI runs is now `model_filter_resistor`, aimed at the jitter row, which the
noise bench runs at tt alone. The patch enters the zero resistor of the loop filter (`lpf`) as
380 ohm in place of 3.8 k. The noise bench fits R, C1 and C2 from its own filter run, so the
model's loop at N = 8, band 7 and trim 6 crosses over at 3.43 MHz with 8.8 degrees of margin. The
peaking of that loop raises every share of the oscillator's noise over 1 to 100 MHz (the ring's
from 1.22 to 3.68 ps), and the row fails by a wide margin.

| noise bench at tt, commit 23cb293 | rj_ps | crossover, margin | CPU, user plus sys |
|---|---|---|---|
| clean | 2.206 | 5.83 MHz, 62.0 degrees | 455 s |
| `model_filter_resistor` applied | 7.000 | 3.43 MHz, 8.8 degrees | 475 s |

Both figures come from `signoff sim signoff/legpll.toml noise --corner tt` on the schematic, with
the loop taken from the model, and each run was held to two cores. The fault costs one noise run
of about 8 CPU minutes in place of the model bench at five corners (3000 to 3400 CPU s).
`model_trim_bit` is kept with `release = true`, so it runs only in a release run. The faults group
was not run on this change, because `--only` cannot select a single fault and the whole group
reruns the pump bench at five corners.

Tried and dropped:

- The output resistor of the bias's icp_ref follower written 173.1 k in place of 17.31 k, so that
  the pump current falls by about a decade. The bias read 1.346 uA on icp_ref against 10.0 uA, and
  the fit stopped because the up current of trim code 0 was not positive on the 0.25 V plateau
  (-0.013 nA, with 2.2 and 2.6 uA at 0.45 and 0.35 V). The bench gave no figure, so the fault
  would count as a crash and not a catch (same commit, 218 CPU s).
- Other slips were judged offline, by shaping the free-running spectra of the clean noise run on
  2147fc0 (2.206 ps) with the changed loop, the pump's noise current kept as simulated (model). C2
  entered as 11 pF gives 4.12 ps, too near the 4 ps limit to be a clear catch. C1 as 2 pF gives
  2.71 ps and R as 38 k gives 2.20 ps. A trim segment wired to the wrong bit moves the current at
  trim 6 by less than the whole trim range, and even the current of trim 0 in its place gives only
  2.95 ps.

#### Ten-cycle run start

The ten-cycle run resumes the loop bench's last alignment run from where it ended, 8 ns in, in place
of starting the whole loop from zero. Every whole-loop run saves its node voltages at its end
(`wrnodev loop.ic`). The ten-cycle deck takes them as `.ic` lines, with the pump and bias put back
where the settling run left them, and runs without `uic`. The operating point then holds every node
at its saved voltage and solves the devices' internal nodes under them, so the pump starts settled.
The supplies, code levels and hold start high (`resume=1`), and the reference chain and the nodes
that the deck's own sources drive take no `.ic` line, since the resumed run moves the reference to
its aligned phase. The hold is released at 3 ns, which is 11 ns on the alignment run's clock, two
periods after that run's own release time, so the release keeps its phase of the reference. The run
is 29.25 ns long in place of 57.25 ns. If the operating point fails and ngspice falls back to a
pseudo-transient, the `.ic` lines are lost, so the bench fails the run when `ctl` or `vctrl` starts
more than 1 mV from the voltage it was given.

Started from zero with `uic`, the pump's `ctl` fell from 0.329 V to 7 mV within 8 ns and was back
only at about 25 ns, which is why the old run held the pump until 31 ns. In the held whole loop the
oscillator also slows as the run goes on: at tt it read +4 ppm off 3.2 GHz over 3 to 8 ns, -216 ppm
over 8 to 13 ns and -575 ppm over 28 to 31 ns, so `fb` lagged the reference by 2.7 to 19 ps at the
old release. The resumed run releases with `fb` within 1.6 ps of the reference at every corner.
A resumed run held throughout at tt read -205 ppm over its first 2.5 ns and -423 ppm over 7.5 to 10 ns
while `ctl` stayed within 0.5 mV, so this drift is the oscillator's own and not the pump's. Its
cause is open, and the preset search still reads the oscillator over 3 to 8 ns.

The table compares the old start in the whole CI run on 2147fc0 with scratch runs of the resumed
start on that run's decks (the second alignment run again with `wrnodev`, then the resumed deck as
this branch's bench writes it; schematic, `wl = 2`, this machine with other runs beside them, not
kept). CPU is user plus sys of the ten-cycle run alone. Both starts give a count of 8 in every cycle
and a correction of the right sign at every corner.

| corner | `fb` lag at release, old / resumed (ps) | `ten50_offset_ps`, old / resumed | `ten50_correction_mv`, old / resumed | `power_mw`, old / resumed | CPU, old / resumed (s) |
|---|---|---|---|---|---|
| tt | 8.6 / 0.5 | -23.24 / -33.36 | -0.215 / -0.334 | 1.1454 / 1.1451 | 577 / 198 |
| ss_hot | 2.7 / 0.0 | -29.80 / -34.54 | -0.313 / -0.356 | 0.9939 / 0.9936 | 551 / 179 |
| ss_cold | 11.5 / 1.3 | -15.42 / -29.76 | -0.154 / -0.186 | 0.7498 / 0.7488 | 561 / 275 |
| ff_hot | 10.6 / 0.4 | -19.32 / -29.42 | -0.328 / -0.581 | 1.7274 / 1.7268 | 574 / 187 |
| ff_cold | 19.0 / 1.6 | -11.36 / -26.78 | -0.065 / -0.294 | 1.3531 / 1.3525 | 566 / 181 |

The power row moves by at most 0.14 %. The mean offset and the pumped charge move by about the lag
that the old start carried into the release, and the correction's margin grows most where the old
lag was largest (ff_cold, -0.065 against -0.294 mV). At ss_cold the operating point took source
stepping after both gmin methods failed, and its run took the most CPU.

The loop bench at tt through `signoff sim` on commit 67f6b6c (schematic, `wl = 2`, on two cores)
gave the ten-cycle figures of the scratch run above to the printed digit and every other figure equal
to the CI run's on 2147fc0. The ten-cycle run took 191 CPU seconds against 577, and the bench 904
against 1508. Of that difference 386 s is the ten-cycle run, and the rest is this machine's speed on
the day (settling run 334 s against 416 s, each alignment run 53 s against 65 s, on the same decks).

Tried and dropped:

- `.ic` lines on the devices' internal nodes. `wrnodev` writes no internal node, and an `.ic` line
  on one by the name that `display` lists (`n.xpll.xcp.xamp.nbn#di`) is accepted without a message
  but leaves the first 9 ps of the ten-cycle deck at tt the same to every printed digit. A start that
  sets those nodes must therefore come from an operating point.
- A held part at a coarser step, joined to the fine part by node voltages as in the cal bench. The
  oscillator runs through the hold, so the hold needs the fine step, and the join gains nothing
  once the operating point sets the internal nodes, since no hold is left to cut.

The alignment runs are unchanged. A second alignment run resumed from the first would read the
oscillator later along its drift, so the preset would follow the drift, and it was not tried.

#### Pump currents by operating point

The model fit reads the pump's currents as DC operating points (`benches/model_cp.sp`). Each of the
20 sites (up on at every trim code, down on at codes 0, 5, 10 and 15) is solved in a run of its own
as a DC sweep of the held control voltage from 0.25 to 0.45 V in 50 mV steps, and the fit takes the
points at 0.25, 0.45 and 0.35 V. The down currents between the measured codes are carried by their
ratio to the up current, and the slopes come from the three levels, as before.

Each sweep starts from node sets built out of six power-up runs of one site each: code 0 up on,
each trim bit alone up on (codes 1, 2, 4 and 8) and code 0 down on. They are the pump bench's
power-up runs (60 ns from a supply step, `ctl` at 0.33 V, the mean of the last 2 ns). A site's node
set is the code-0 level of each node, plus the change that each of its set bits shows in that bit's
own run, plus the change of the down-on run for a down site. A bit switches its own segment nodes
fully and moves the shared bias nodes by up to 50 mV over the codes (tt), so every node set lands
next to its answer. Every site then converged without gmin or source stepping at all five corners.
The node sets come from the circuit itself, so a changed trim wiring is followed as well: with the
`model_trim_bit` patch on the cells the fit converged at tt and read the faulted currents (code 9
equal to code 1 at 39.34 uA).

Keep one site to a run. Three set-ups failed on the way:

- Node sets from the nominal code (10) for every site. Each site's operating point fell into gmin
  stepping (about 1 CPU s a site at tt), and the 20 sites in one deck took 144 CPU s at tt, through
  dynamic gmin, true gmin and source stepping.
- The 20 sites in one deck with the node sets above. This converged at tt (2.3 s) and ss_hot, but
  at ss_cold it fell into dynamic gmin stepping and was stopped after more than a minute. The same
  node sets converge site by site there in 0.04 s each.
- A power-up run of all 20 sites. A run of 20 ns took 48 CPU s at tt and left `ctl` between 0.247
  and 0.352 V, and the DC deck fell into gmin stepping from its end. One site takes about 1.2 s for
  60 ns, because a transient's cost grows much faster than its number of sites.

The table compares the fit with the old transient, whose currents are those of the CI run on
2147fc0 (model bench, `fit_cp`; the loop bench's fit in that run read the same). The new figures
come from `model.fit.pump_currents` on commit 425da04, called from a scratch script with that CI
run's header and cells at each corner (schematic), and each corner was run twice with identical
currents. Differences are old minus new, as the largest over the 16 codes at 0.35 V. CPU is
ngspice's user plus sys for the fit, in two runs on a machine shared with other work; the whole
Python process took 6.8 to 13.1 s.

| corner | up current | down current | up slope, old and new (%/V) | down slope, old and new (%/V) | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|
| tt | -0.0002 uA (0.001 %) | +0.043 uA (+0.21 %), code 0 | -6.70, -6.71 | +13.66, -6.82 | 120.9 | 7.6, 10.1 |
| ss_hot | -0.0004 uA (0.002 %) | +0.268 uA (+1.57 %), code 0 | -17.44, -18.09 | -22.87, -17.94 | 87.6 | 5.9, 7.6 |
| ss_cold | -0.0001 uA (0.001 %) | +0.308 uA (+1.92 %), code 0 | -4.68, -4.96 | -22.96, -5.17 | 140.0 | 7.5, 11.8 |
| ff_hot | under 0.0001 uA | +0.007 uA (+0.008 %), code 15 | -8.76, -8.76 | -8.61, -8.58 | 91.0 | 5.8, 6.4 |
| ff_cold | under 0.0001 uA | +0.002 uA (+0.005 %), code 10 | -2.81, -2.81 | +1.90, -2.83 | 151.5 | 7.8, 12.6 |

The up currents agree within 0.002 %, and the pump bench's own DC sweep at tt reads the same codes 0,
8 and 15 (20.341, 36.435 and 60.929 uA). The down currents and the slopes differ by more than 0.1 %
because the transient's plateaus had not settled. In the CI run the down current of code 0 at
0.35 V was still falling by 0.50 % (tt) and 1.83 % (ss_cold) between the last two 5 ns windows of
its plateau. At ss_hot the first plateau of up code 0 (0.25 V) read 0.71 % low and was still
rising by 0.53 %, which moves the up slope there. A copy of the old deck with only the down sites at codes 0 and 15
and plateaus of 200 ns in place of 30 ns (scratch, the CI run's cells, schematic) shows the
transient's down current closing on the DC value. Each figure is the mean over the 5 ns before the
given time after the control step, as a difference from the DC value.

| corner, code, level | 30 ns (old plateau) | 50 ns | 70 ns | 100 ns |
|---|---|---|---|---|
| tt, code 0, 0.45 V | +17.88 % | +0.47 % | +0.008 % | 0.000 % |
| tt, code 0, 0.35 V | +0.157 % | +0.001 % | 0.000 % | 0.000 % |
| tt, code 15, 0.35 V | +0.136 % | +0.004 % | 0.000 % | 0.000 % |
| ss_cold, code 0, 0.45 V | -1.87 % | -0.21 % | -0.025 % | -0.001 % |
| ss_cold, code 0, 0.35 V | +2.01 % | +0.131 % | +0.008 % | 0.000 % |
| ss_cold, code 15, 0.45 V | -2.15 % | -0.34 % | -0.056 % | -0.004 % |
| ss_cold, code 15, 0.35 V | +0.80 % | +0.086 % | +0.009 % | 0.000 % |

The DC figure is therefore the value that the plateaus approach. The old down slopes (+13.7 %/V at
tt, -23 %/V at ss_hot and ss_cold) came from the unsettled plateaus, most of all the 0.45 V one,
and the new down slopes lie within 0.3 %/V of the up slopes at every corner.

The model bench at tt (`signoff sim`, commit 425da04, schematic) met every row, against the CI run
on 2147fc0:

| figure | CI run on 2147fc0 | 425da04 |
|---|---|---|
| `lock_time_us` | 2.4125 | 2.41 |
| `bw_err_pct` | 3.330 | 2.822 |
| `gain_slope_err_pct` | 2.185 | 2.185 |
| `lock_vctrl_min_v` | 0.308642 | 0.308655 |
| `lock_vctrl_max_v` | 0.353154 | 0.353154 |
| `div_headroom_pct` | 83.08 | 83.08 |
| pump fit, CPU s | 120.9 | 7.1 (26 runs) |
| bench, ngspice CPU s | 690 | 463 |

Of the bench's 227 s less, the fit accounts for 114 s, and the rest is this machine's spread from
run to run.

`bw_err_pct` moves because the down current's slope now acts away from 0.35 V: band 8 at 0.276 V
reads -0.17 % against -1.41 %, and the worst case is N 9 in band 9 at 0.392 V (-2.82 %) in place of
N 9 in band 11 at 0.291 V (-3.33 %). The pump bench, whose DC deck now takes the same site from
`benches/cp_site.sp`, read every figure of the CI run at tt (108 CPU s, commit 425da04).

The loop and noise benches run the same fit, and at tt on commit 59abe9e (`signoff sim`, schematic)
both met their rows. The loop bench read every transistor figure of the CI run, and its model
moved a little: `model_error_pct` 6.011 against 5.949 % and the model's crossover 5.822 against
5.826 MHz (1048 CPU s against 1508, the pump fit 7.3 s). The noise bench read `rj_ps` 2.2074
against 2.2062 ps and a crossover of 5.826 against 5.831 MHz (397 CPU s against 644). The model
bench at the other corners was not run. With about 16 fits in a CI run, the fit's share falls
from about 1800 to about 150 CPU s.

#### Second circuit fault on the bias bench

`circuit_steal_length` reruns the pump bench at five corners, about 565 CPU s. CI now runs
`circuit_bias_divider` in its place, and the stealing-length fault runs with `--release` only, as
`model_trim_bit` does. The patch enters the lower resistor of the bias's supply divider as 160.1 k
in place of 106.1 k, two digits swapped, which raises vref and icp_ref by about 30 %. On a patched
copy of d355792 the bias bench read icp_ref times rscale at 13.1 uA (tt), 12.7 uA (ss_cold) and
13.6 uA (ff_hot) against the 10.5 uA of `review_icp_ref_high`, about 10 CPU s a corner (schematic).

#### The whole CI runs

| run | wall time on 8 cores | CPU (user plus sys) | benches' ngspice CPU | faults |
|---|---|---|---|---|
| 7d6b137, before the fourth attempt | 50 min 3 s | 301 min | (quadrature mismatch run timed out) | 4 of 4 |
| 2147fc0, before, with pump runs beside it | 60 min 16 s | 370 min | 16615 s | 4 of 4, 735 s |
| d355792, every cut but the bias fault | 37 min 46 s | 231.5 min | 12080 s | 4 of 4, 596 s |
| 1f1d51f, every cut | 33 min 49 s | 221.7 min | 12089 s | 4 of 4, 351 s |
| c36b2a8, the same benches (documents changed) | 30 min 40 s | 200.4 min | 10942 s | 4 of 4, 306 s |
| 731c82d, the pump's fifth attempt (release 1.0 step 3) | 29 min 32 s | 190.9 min | 10371 s | 4 of 4, 296 s |
| e3fded2, the same benches (shared switch table, document tables, comments) | 31 min 7 s | 201.9 min | 10927 s | 4 of 4, 310 s |
| 12d3842, the same benches (datasheet text), a later session's machine | 43 min 23 s | 264.7 min | 14440 s | 4 of 4, 388 s |

Each run is a clean clone under `/work` with an empty HOME, `SIGNOFF OPEN` with only
`cp_mismatch_mc` open, but the runs on 731c82d, e3fded2 and 12d3842, which ended `SIGNOFF PASS`. The run on 12d3842 read every figure of the results table as on 731c82d, but every bench took 1.15 to 1.63 times its CPU there (pump bench 944 s against 580, loop 5810 against 4125, flow 574 against 451), with no other load on the machine: the host of that session was slower. In the run on 1f1d51f the loop bench took 4619 CPU s over the five corners
(852 to 1009 s a corner, against 1295 to 1585 s on 2147fc0), the model bench 2394 s (460 to 514 s,
against 603 to 762 s), the logic flow 491 s (1221 s) and the floorplan 47 s. The run still misses the
200 CPU minutes by about 22, and the run on c36b2a8, with the same benches, by 0.4: this machine's
spread between the two is about a tenth. At tt the loop bench's 902 s go to the settling run (377 s), the
ten-cycle run (201 s), the fit with its two band runs (209 s) and the two alignment runs (99 s),
and the model bench's 461 s to its four band runs (284 s), the lock detector's window (67 s) and the
divider at 9 GHz (47 s). The settling run is set by the edges of the transistor detector, pump and
lock detector: a scratch run of its first 80 ns at tt took 95 CPU s for 12597 accepted and 3825
rejected time points, three times the points that its 20 ps step alone would need, and 92 % of the
time went to loading the devices. The band runs are set by the 3 ps step that the counted gain's
0.05 % needs: band run 2 of the model bench at tt with a 6 ps step took 53 s against 76 s but read
every plateau 0.04 to 0.17 % slower (scratch runs on the CI run's deck, not kept).

## Model and calibration

- The band search's margin of 1.2 % of the target (15 % of the smallest allowed span) put lock at
  0.2665 V at tt and 0.2648 V at ss_cold (model bench, runs `run4_tt` and `run3_ss_cold`), under
  the 0.27 V that lock must clear. The chosen band rises 1.3 to 1.9 % from the 0.25 V tap to 0.27 V.
  A margin of 2.5 % mended tt (0.2835 V) but left ss_cold at 0.2648 V (model, ss_cold, run
  `model_ss_cold`), because the taps follow the supply and the 0.25 V tap sits at 0.2375 V there,
  where band 7 still counted 249 against a limit of 250. A margin of 3.0 % puts lock within 0.277
  to 0.345 V at ss_cold, ss_hot and ff_hot (runs `model30_*`).
- The counted gain read 6.4 % below the local slope at lock at ss_cold (N 8, band 5, lock at
  0.329 V; model bench, every band that locks N 8), against the bandwidth ledger's 5 %, because the
  tuning curve still bends between the taps. It was +21 % with the first oscillator, and the
  straighter curve brought every other corner to 2.8 to 4.9 %. The 3.0 % margin did not move it
  (6.43 %, run `model30_ss_cold`). `bandwidth_trim` is met with 9.9 % worst at that corner, and the
  row `review_gain_slope` stays listed.
- With the band table measured in runs of four bands, the top two code bits held from the start
  (see Oscillator), the counted gain read 6.51 % off the local slope at ss_hot and 6.41 % at
  ss_cold, 2.9 to 3.5 % at the other corners, and `bandwidth_trim` rose to 13.5 % at ss_hot (model
  bench, CI runs on 4f3463d and 451f9e3). The tuning curve's bend enters, and the floating
  bank plates (see Oscillator); the row stays listed.
- With the plate keepers that were tried (see Oscillator) the counted gain read 6.27 % off the
  local slope at ss_hot (N 10, band 11, lock at 0.420 V) and 6.17 % at ss_cold, and
  `bandwidth_trim` 13.3 % at ss_hot (model bench, `signoff sim ... model --corner ss_hot` and
  `ss_cold`, runs `model_ss_hot` and `model_ss_cold`): the history was gone, the bend stayed. The
  fit's form was then tried
  without new runs, on the parameter sets of those two runs and of the CI run on 451f9e3 for the
  other corners, by dropping table columns and changing the oscillator's curve in a scratch
  script (`build/work/cs`): a cubic over 0.25 to 0.45 V alone gives 5.41 % at ss_hot and 3.84 % at
  ss_cold, but the cold start at ss_cold then locks at 0.268 V, under R3's 0.27 V, because the
  taps sit at 0.2375 V there, below such a table; a natural spline through all seven points gives
  5.98 % and 7.74 %. The local slopes from the cubic, a quadratic through the nearest three points
  and a cubic through the nearest four agree within 1 % at lock, so the gap is the curve's bend
  between the taps, not the fit. The row stays listed with the attempts here: a straighter curve,
  the 3.0 % search margin, the plate keepers and the fit's form.
- The model fit's DC sweep of 32 pump sites did not converge at ss_cold and fell back to a
  transient operating point after 9.5 CPU minutes. The pump fit (`benches/model_cp.sp`) is now a
  transient that ramps the supplies, starts `ctl` at 0.3 V and steps the control voltage, with the
  down current taken at trim codes 0, 5, 10 and 15. It takes 51 s at ss_cold.
  It has since given way to DC operating points (Run time, Pump currents by operating point).
- The model compared with the settling run gave 144 % at tt, with a fitted crossover of 2.4 MHz
  for the transistors against 5.9 MHz for the model. The settling deck starts with `uic`, so the
  pump amplifier's `ctl` started at 0 V and slewed for about 100 ns, with the down current about
  half the up current, while the step fell at 15 ns. `ctl` now starts at 0.33 V, the hold is
  released at 24 ns and the step falls at 30 ns. `ctl` moves less than 0.4 mV over the 20 ns after
  the step, and the model agrees within 3.5 % at every corner (loop, runs `a_*`).

- With the wider bank and the plate keepers (see Oscillator), the counted gain reads 4.30 % off the
  local slope at ss_cold, 4.74 % at ss_hot, 3.29 % at ff_cold and 2.89 % at tt, under the bandwidth
  ledger's 5 %, and `bandwidth_trim` 9.7 % worst (ss_cold). Lock vctrl stays within 0.276 to
  0.353 V and lock takes at most 2.49 us (model bench at those four corners, schematic of commit
  11b47d1, `wl = 2`). The open plates no longer carry the code's history into the table, which the
  earlier keeper to vdd had also mended, but the plate now stays inside the rails and the bank's
  steps are wider; which of the two moved the figure was not separated.

- The counted gain against the local slope at lock took one cold start's two rounded 160-cycle
  counts, each up to a count off, so their difference (about 67 counts at ss_hot, N 8) could be two
  counts off and the row could move by 3 % with the start phase alone. The model now carries each
  window's oscillator cycles before rounding, and `review_gain_slope` reads them, so it measures the
  tuning curve's bend alone; the rounding is a line of its own in the bandwidth ledger. At tt the
  row read 2.49 % unrounded against 3.32 % as the logic read it (five-level table, model bench).
- The band table's levels follow the supply (4 to 10 fourteenths of vdd), so the preset taps, which
  are ratiometric, are points of the table at every corner; before, the 0.2375 V tap at ss lay
  between table points and the logic's counts there came from the cubic.
- A band that counts just inside the band search's limit can lock only a little above the 0.25 V
  tap, and at ss_cold, where the tap sits at 0.2375 V and Kvco/f reaches 0.958 /V, a band that read
  248 of 256 counts would lock at about 0.266 V, under R3's 0.27 V. The corners met R3 because of
  where the three targets happen to fall. The margin is now 35 permille (limits 247, 278 and 309),
  which puts that worst band at 0.271 V. `make lock-range` fits the model at eight temperatures from
  -40 to 105 C at ss with 0.665 V and at ff with 0.735 V (`doc/lock_range.md`, on c8c865c); at ss and
  -40 C it put band 10 at its limit for N 8 (247 of 247) and the cold start locked at 0.2765 V, the
  lowest of the sweep, and the highest was 0.3761 V at ff and 105 C. Every point met R3. On the fit of
  an earlier run of the sweep, scaling that band's row so that it counts 247.999 moved the lock point
  to about 0.2714 V (model, offline). That earlier run also stopped at ff and -20 C, in the fit's bias
  start-up run (Charge pump and bias); with that deck mended the point runs.
- The BIAS state's 100 cycles (250 ns) rest on a transistor run of the bias, the V-I stage and the
  ring from a 10 ns supply ramp with `hold` high (`make bias-settle`, `doc/bias_settle.md`,
  schematic). At ss_cold the ring current comes within 0.1 % of its final value 216 ns after the
  supply is up and within 0.01 % after 253 ns, and the ring frequency within 0.01 % after 245 ns; at
  tt after 136, 163 and 156 ns. The first band count starts about 470 ns after the supply is up and
  the first gain count about 1 us, so the counts see a settled oscillator.

## Crossings

Each block's shortest bench, and the model bench, run once at four crossings of the ranges
(`make crossings`, `doc/crossings.md`, schematic). The first run (commit 8deec15, `wl = 1`) found the
three failures below, all now mended. The rerun at `wl = 2` from commit 47ca39f (the circuits of the
CI run on e5d3e80) met every row at every crossing but the counted gain at ss_hot with fast passives,
the last item below.

- The oscillator's lowest band read 3.22 GHz at 0.25 V against the 3.0 GHz row at ss_hot with
  fast passives (rscale and cscale 0.8), and 3.089 GHz at `wl = 2`. Every share of the ring
  current is set by a resistor scaled by rscale, so the ring runs fast when the passives are low
  and the transistors slow. A wider bank mends it (Oscillator): with the plate keepers band 0 reads
  2.831 GHz there at `wl = 2`. With slow passives at ff_cold the bench gave no figure at `wl = 2`
  until its window was lengthened, and osc_high reads 4.159 GHz there.
- The pump's trim ratios read 4.35 % off 1.076 a step against the 3 % row at the same crossing,
  because `icp_ref` (VDD over a resistor) rises by a quarter and the last mirror runs at a higher
  current density than at any sign-off corner. Mended with the mirror at half the density (Charge
  pump and bias).
- The pump's loop-gain deck (`cp_ac`) stopped in its transient operating point ("timestep too
  small") at ss_cold with a 0.735 V supply, so the pump rows have no figure there. The same deck
  runs at every sign-off corner. Mended by a power-up run whose end state is the deck's `.nodeset`
  (Charge pump and bias).

- With the wider bank and the keepers, the model bench at ss_hot with rscale and cscale 0.8 (schematic
  of commit e5d3e80, `wl = 2`) met every row but the counted gain, which read 8.71 % off the local
  slope for N 8 in band 2, locking at 0.418 V. There the ring current is about 1.5 times typical,
  `vtail` runs short of headroom and the curve bends near the top of the band. The trim chose its
  top code in five of the seven cases and `bandwidth_trim` held at 8.9 %, so the trim's range is
  nearly spent at that crossing. The V-I stage's headroom at high ring current is the next thing to
  mend, and the row stays listed in `signoff/pending`. The crossing rerun read the same 8.71 %.

- With the counts read before rounding and the band table through a spline (this step), the model
  bench at ss_hot with rscale and cscale 0.8 reads the counted gain 10.79 % off the local slope, for
  N 8 in band 2 locking at 0.419 V (`signoff sim ... model --corner ss_hot --at rscale=0.8 --at
  cscale=0.8` on 21d1f60, schematic), `bandwidth_trim` 8.64 % and lock vctrl 0.363 to 0.387 V. The
  crossing stays listed.

### Counted gain at ss_hot with fast passives

The bend was taken apart with scratch decks at that crossing (schematic, `wl = 2`, commit a0c42a0,
`build/work/vi`, not kept): the oscillator in one band with `vctrl` ramped from 0.2 to 0.5 V over
60 ns, the frequency read from each tap period, and the logic's secant between the 0.35 and 0.45 V
taps (scaled with VDD) set against the local slope at each possible lock point up to 0.43 V. That
estimate gives 8.3 % at 0.42 V in band 2, beside the model bench's 8.71 % at 0.418 V.

- Where it comes from. With `vtail` held, the V-I stage's gain rises from 1.37 to 1.48 mA/V over
  0.30 to 0.44 V, so the stage alone does not bend. In the ring `vtail` climbs from 0.516 to
  0.535 V over that span, 0.157 to 0.138 V below VDD, and the output sources, near weak inversion,
  lose current fast there: their output conductance grows from about 1.2 mS at 0.50 V to 2.9 mS at
  0.54 V. Against the ring's supply resistance of about 190 ohm that takes 20 to 40 % of the gain
  away, more at the top. The ring's own frequency per current falls about 5 % over the same span
  (ring fed by an ideal source, same crossing).
- Attempt 1, wider and longer output sources. Every mirror device of the stage at twice and four
  times the fins (l = 40n), and at l = 80n and 120n with the fins scaled to keep W/L: the loss from
  0.50 to 0.54 V fell from 8.4 % to 4.6 % (four times the fins, DC), but the ring current rose 7 %
  with it and the estimate read 7.2 % at 0.42 V (7.5 % at twice the fins). Not enough.
- Attempt 2, a ring current that does not follow the resistors. As its best case, the same ramp at
  ss_hot with rscale 1.0 (band 5, `vtail` 0.50 to 0.51 V) still gives 5.5 % at 0.42 V and 7.3 % at
  0.43 V, over the row, so taking the resistor spread out of the current cannot meet it alone. The
  sign-off corner ss_hot runs with slow passives, which lowers the current, and reads 4.74 %.
- Attempt 3, stronger ring devices. The ring stage at l = 40n with 1.25 times the fins lowers `vtail`
  by 55 mV at the same current, and the estimate reads 4.1 % at 0.42 V and 5.5 % at 0.43 V. The
  ring then runs 19 % faster at the same current, so the bank and its fixed capacitance must grow to
  bring the bands back over 2.5 to 4.2 GHz, and the quadrature, noise and range rows must be run
  again.
- Attempt 4, that ring with the bank re-centred (branch `ring-headroom`, not merged): ring devices at
  l = 40n with twice the fins, the switched capacitors and their switches 1.6 times as wide. At
  ff_cold with slow passives the ring current is lowest, `vtail` falls to 0.31 V, and the tap
  buffer, whose high-threshold pull-up is sized for a ring top near 0.5 V, stopped toggling below
  0.30 V on the control. With the buffer's pull-down at 8 fins in place of 4 and the fixed bank
  capacitor at 24 fins in place of 34, the vco bench met its rows at the five corners and the four
  crossings (worst `osc_low` 2.82 GHz at ss_hot with fast passives, worst `osc_high` 4.26 GHz at
  ff_cold with slow passives), the quadrature bench read 0.0007 ps at tt, and the model bench met
  the counted gain at ss_hot with fast passives (4.53 %), tt (2.35 %), ss_hot (3.63 %), ff_hot
  (1.92 %) and ff_cold (2.83 %). It missed at ss_cold, 5.94 % for N 10 in band 15 locking at
  0.326 V, below the middle tap: the V-I stage's control device starts at the low end there and its
  curve expands between 0.2 and 0.3 V, which the bend of the old ring had partly hidden. At ff_cold
  with slow passives the model bench gave no figure, because band 0 at 0.2 V had no period. The
  jitter estimate read 2.41 ps at tt with the first bank of this attempt (noise bench). The ring
  is not merged: it trades the crossing for a sign-off corner. The control device's low end and the
  spread of the ring current over corners and passives must be taken with it (a share that does not
  follow the resistors squared, and a pre-biased control device), and the row stays listed until then.

## Noise

The noise bench (`benches/noise.py`, `doc/blocks/noise.md`) gives an estimate from simulated
sensitivities and device noise. These failed while it was built, all at tt on the schematic:

- The first ISF run put a kick every 3.03 cycles from 4 ns and left 1.5 cycles out after each. The
  crossing fit left 15.6 fs against kick delays of about 50 fs, so the bench stopped. Its residuals
  moved by 8 fs with the time since the last kick, because a kick's disturbance takes two to three
  cycles to die away on a ring node and about five on `vtail`, and the period still drifted as the
  bias settled. The kicks now come every 4.03 and 8.08 cycles with 2.6 and 5.5 cycles left out, and
  the fit takes a fourth-order drift. The same run then leaves 1.5 fs.
- The first edge deck held `fb`, `up` and `dn` half way through an edge in a deck of the divider,
  detector, pump and lock detector. Its operating point failed at the detector's dynamic nodes and
  fell back to a transient operating point that ran for minutes. The edge noise is now taken from
  the tap buffer's output stage, a static inverter, held half way with its input at a rail.
- ngspice names the plots of a second noise analysis differently when an operating point comes
  between, so a run that wrote 32 analyses failed with "no such plot". Every bias point and every
  edge now has a run of its own.
- A `.noise` without its points-per-summary argument writes the totals alone, so the device
  listing was empty and the bench stopped ("no device"). Every analysis now asks for it.

The first whole estimate (noise bench on f8c2990, today's V-I stage without a gate filter) gave
12.84 ps against the 4 ps row: bias core 12.22, threshold 2.33, bias 2.09, control 1.90, ring 1.38,
filter resistor 0.50, pump 0.19 and edges 0.03 ps. The free-running L(1 MHz) was -69.4 dBc/Hz, with
the ring alone at -89.1. df/dI read 2.111 GHz/mA from the forced steps and 2.135 from the mean of
`vtail`'s ISF.

The V-I stage was redesigned from these shares in two attempts:

- The first put an RC of 160 k and 3 pF (0.33 MHz) on the gates of `Nptat` and `Nfixed`, bypassed
  while `hold` is high, and ran the control branch at four times its current with a mirror of 4.1
  (commit 1d814c1). A scratch run of the noise bench's V-I deck on that stage, with the other
  shares from the run on f8c2990, gave 2.89 ps: bias share 1.45, threshold share 1.46, bias core
  0.94, control share 1.01, ring 1.38 ps. That meets the row with 1.1 ps to spare, but the two
  resistors' own noise was then the largest share. Above the filter's corner a resistor's noise at
  the gate goes as 1 / (R C^2), and C was as large as start-up allowed, because with the bypass
  on each capacitor hangs on a diode carrying 20 uA.
- The second runs both diodes at 80 uA (`Nivco` 32 fins in `bias`, `Nrefdiode` and `Nthdiode` 64
  fins, `Rth` 3.625 k and `Nthfollow` 32 fins), so the mirrors copy them about four times and not
  17, and takes 12 pF with 40 k at the same corner. A scratch start-up run of `bias` and `vco_vi`
  with the bypass on and `vtail` held settles within 0.1 % 217 ns after the supply ramp at ss_cold
  (140 ns at tt, 89 at ff_hot), before the first band count at 300 ns. The noise bench at tt on
  02a1f27 gives 2.28 ps: ring 1.27, control share 1.01, bias core 0.94, threshold share 0.84,
  bias share 0.83, filter resistor 0.50, pump 0.19, edges 0.03 ps. The two diodes add about
  0.12 mA, 0.08 mW at tt.

The noise estimate is checked outside CI by `make noise-check` (`doc/noise_check.md`). It
runs the ISF deck's free-running oscillator at the record's band and lock point with seeded white
noise currents sized from the noise bench's `.noise` figures, and fits the accumulated jitter over
lags of 4 to 40 cycles as a random walk. It was run at tt on d0a0798 (schematic), before the gate filters, against the record
of the noise bench on the same commit, with 1100 cycles a source and 300 without one, in 1736 CPU
seconds. With 4.46e-20 A^2/Hz into `vtail` (the V-I stage's and bias's white level, seed 5100) the
random walk was 3.14 +- 0.39 ps^2 a cycle against 3.02 predicted from df/dI, a ratio of
1.04 +- 0.13. With 1.23e-22 A^2/Hz into every ring node (the cycle-averaged white drain noise,
seeds 5201 to 5208) it was 0.071 +- 0.009 against 0.083 predicted from the ISF's rms, a ratio of
0.85 +- 0.11. Fits over 2 to 20 and 10 to 40 cycles gave 0.99 and 1.24 for `vtail` and 1.00 and 0.97
for the ring. The run without a source gave 1.1e-5 ps^2 a cycle, so neither source needed a factor.
The check covers df/dI, the ISF's rms and the conversion to phase noise, but not the cyclostationary
weighting or the flicker in the ring's estimate.

- ngspice's `pwl` source searches its table from the start at every time point. A table of
  100 000 points into an RC took 102 s of CPU, against 0.3 s for XSPICE's `filesource` reading the
  same table, so the sources are `filesource` tables.
- A first fit of the lags' mean squares, weighted to relative error over lags of 8 to 100 cycles,
  scattered by about a third over synthetic random walks of 1000 cycles. It was dropped for a fit
  weighted by the lags' covariance from synthetic records, which scatters by 11 to 13 % at 1100
  cycles over lags of 4 to 40.

The second design's runs, one bench at one corner each on the schematic at `wl = 1` (signoff sim on
02a1f27 and its merges with the gate filters' notes; the model and noise runs after the BIAS
change on the commit that makes it):

| bench | corners | figures | CPU s a corner |
|---|---|---|---|
| vco | all five | `osc_low` 2.56 to 2.85 GHz, `osc_high` 4.62 to 5.74 GHz, overlap 58.1 % or more | 68 to 81 |
| model, BIAS of 40 cycles | all five | lock 2.22 to 2.35 us, lock vctrl 0.2739 to 0.3446 V, bandwidth error 9.4 % or less, counted gain 6.75 % off at ss_cold, 4.2 % or less elsewhere | 394 to 439 |
| model, BIAS of 100 cycles | all five | lock 2.37 to 2.49 us, counted gain 5.05 % off at ss_cold, 4.2 % or less elsewhere, the other rows as above | 415 to 461 |
| loop | all five | locked at every corner, static error 0.67 to 2.23 ps, spur -87.0 dBc or lower, model error 5.4 % or less, power 1.063 mW at tt (0.958 before) | about 1300 |
| noise | tt | 2.28 ps | 433 |
| quad | tt | 0.0005 ps | 95 |

The first model runs on the second design kept the BIAS state of 40 cycles (100 ns), within which
the bypassed filters are still settling at tt and ss (140 and 217 ns to 0.1 %). The counted gain
then read 6.75 % off the local slope at ss_cold, where release 0.2 read 6.41 %, because the two gain
counts saw a current still moving by a fraction of a percent against a count difference of about
5 % of the count. BIAS now lasts 100 cycles, and the same run reads 5.05 %, so
`review_gain_slope` misses by 0.05 % at ss_cold alone.

## Logic flow

The flow bench (`benches/flow.py`, `flow/`) takes the logic through the kit's stock OpenROAD flow.
These were met while it was built, all on the logic of commit f82b17f with two threads.

- The first floorplan (utilisation 40 %, placement density 0.6) routed with no violation, and the
  whole flow took 892 CPU seconds, 624 of them in the detailed router. Two other floorplans were
  tried to cut that: utilisation 30 % with density 0.45 took 944 s, and utilisation 55 % with
  density 0.70 took 943 s. Each time the router's first two passes took over three CPU minutes
  each, whatever the spacing of the cells. The first floorplan stays. The whole bench with the standalone
  check below took 1036, 1002 and 1163 CPU seconds in three runs (user plus sys of `signoff sim`,
  the second on 06d7801 and the third on ffa5988 while the machine was shared), so 20 minutes had
  only 3 % to spare. The check was then made optional, which saves 52 CPU seconds. The trim table
  (`legpll_trim`, fifteen products of the count difference and a constant) is 4241 of the 4998
  cells that a generic Yosys synthesis gives the logic, so a trim that compares one boundary a
  cycle is the way to a shorter flow. It was not changed then, because TRIM lasted one cycle (the four-cycle search below replaced it).
- OpenROAD's standalone checker (`drt::check_drc`) finds 57 markers on the final layout where the
  detailed router ends with none: 38 end-of-line keep-outs, 8 metal spacings, 5 end-of-line
  spacings, 4 corner spacings and 2 minimum widths, each naming a single routed net. It finds the
  same 57 on the router's own output before the fill cells. OpenROAD's maintainers describe that
  checker as the router's engine, not a sign-off DRC (OpenROAD issue "flow claims DRC cleanliness
  despite min spacing violations"). `route_violations` is therefore the router's own final count
  plus the antenna checker's violations. The standalone count is printed, and kept in the bench's
  record as `drc_recheck_markers`, when the bench runs with `--recheck` (`python3 benches/flow.py
  --recheck`). It is not run by default because it costs about 50 CPU seconds.
- The same checker ran on every core of the machine (60 CPU seconds in 17 s) until the report
  script set its thread count from `NUM_CORES`.
- The flow's KLayout DRC (`make drc`) had not finished after 13 minutes and 14 CPU minutes, at
  line 280 of its 561-line deck, and had already flagged shapes inside the stock cells (rules
  FIN.W.1, SDT.GATE.S.2, LIG.GCUT.S.11 and V0.S.2). It is left out of the bench for its run time.
- The flow's `make lvs` stops in `cdl.tcl` because the asap7 platform sets no `CDL_FILE`, so the
  logic has no LVS.
- OpenSTA's `check_setup` returned 1 both with and without an unconstrained output, and a walk over
  the timing endpoints flags every tie-held set or reset pin and every unused half-adder output. So
  neither can show that the SDC covers the logic. The bench instead requires a finite slack at
  both corners and checks its slack, area and power against the flow's own final metrics.
- The kit's layer colours gave a washed-out picture of the layout. `flow/layout_png.py` draws the
  metals M1 to M7 alone in colours of its own.
- Eight floorplan slips on the stock settings were tried as the layout fault, and none was caught
  with a figure by the three flow rows. The router closed every one that it could start, because the
  logic is small and its timing loose (448 ps of setup slack at the slow corner, and hold slack of
  10 ps or more without any repair). The runs, each a `signoff sim` of the flow bench in a scratch
  copy of the logic of 0b0d79a or earlier:

  | slip | result |
  |---|---|
  | placement density 0.95 in place of 0.6 | routed clean after five router passes, all rows met (1193 CPU s) |
  | hold margin -20 ps in place of 20 | hold 10.6 ps after the clock tree and 11.3 ps after global routing, stopped there |
  | pin layers swapped (`IO_PLACER_H = M5`) | pin placer stops (PPL-0045), no figure |
  | utilisation 75 % | all rows met, setup 332.4 ps, hold 19.0 ps |
  | utilisation 90 % | routed clean after four passes, setup 373.6 ps, hold 20.2 ps |
  | utilisation 0.40 (a fraction where the flow takes percent), a 364 um die | routed clean, setup 426 ps after global routing, then the report script ran past the bench's 20 minutes |
  | utilisation 4 %, a 118 um die | setup 366 ps after global routing, then the report script was stopped at its time-out |
  | routing up to M3 or M4 only | floorplan stops (ODB-0137, the clock's lowest layer M4 is not under the top layer), no figure |
  | routing down to M1 | routed clean, setup 440.1 ps, hold 19.5 ps |

  The floorplan therefore now fixes the pins' edges (`flow/pins.tcl`, register port, clock and
  status on the west edge, analog controls and the counter and detector inputs on the east edge),
  which an integrator needs anyway to abut the logic to the analog blocks. The floorplan bench
  (`benches/floorplan.py`) runs the stock flow up to the pin placement (50 CPU s) and counts the pins
  that are not on their edge (row `flow_pin_sides`). The layout fault
  (`tests/faults/layout_clock_pin_side.patch`) groups the clock pin with the analog controls, beside
  the detector that shares the reference, and the bench counted 1 pin off its edge in a patched copy
  of f95664c. A separate bench keeps the fault's run to the pin placement rather than a whole flow of
  about 17 CPU minutes.

- The trim table was the flow's largest cost. TRIM tested all 15 midpoints at once, one multiplier
  each, and that table was 4241 of the 4998 cells of a generic synthesis. TRIM now finds the same
  code by a binary search over four cycles, and `legpll_trim` tests one midpoint a cycle through one
  multiplier. Every logic case gives the same trim as before, and the state timing case expects
  TRIM to last 4 cycles in place of 1, so a cold start locks 7.5 ns later. The flow bench on the
  sources of bd1f66a (`signoff sim`, two threads) took 467 CPU s against 994 s, and 301 s of wall
  time, 164 s of it in the detailed router. The cells shrank from 537.3 to 203.3 um2 and the die
  from 1598.2 to 667.0 um2 at the same 40 % utilisation. The setup slack at the slow corner rose
  from 469.24 to 550.12 ps and the hold slack at the fast corner read 19.1 ps against 19.36 ps,
  with all three flow rows met. The floorplan bench placed all 57 pins on their edges, and on a
  copy with the layout fault it counted 1 pin off its edge.

## Quadrature mismatch run

The mismatch run `quad_mc` draws every transistor of the ring cells, banks and output buffers over
32 seeds in band 7 at 3.2 GHz (oscillator note, Quadrature mismatch run). It met the 4 ps row at
its first run, 2.298 ps at mc18 (signoff sim quad_mc at tt on fdfcda2, schematic, 318 CPU s).

- `legpll.mismatch` refused a cell instanced more than once, because a device's draw is keyed by
  its cell and name, so all four ring stages would have carried the same offsets. The fix gives
  each instance in `vco` a copy of its cell named after the instance (`instance_copies`), and the
  draw is keyed by the copy. A cell instanced once keeps its own name and key, so the pump run's
  draws are unchanged, and a test pins three of them at mc28.
- Tried and dropped: four seeds in one deck, as the pump run puts its seeds in one sweep (scratch,
  tt). It took 43.6 s of CPU against 9.2 s for one seed alone, 18 % more a seed, with the same
  3011 time points set by the 1 ps step ceiling, and the spacings agreed within 1e-5 ps. Each seed
  now runs in a deck of its own.
- In the whole CI run on 7d6b137 the bench gave no figure: it had not finished after its
  15-minute time-out, with 23 of 32 seeds run. Its seeds ran one after another, and each waited
  for a free core while the other benches ran, so the wall time, not the CPU, ran out. The seeds now
  run four side by side, and the time-out is 45 minutes while the CPU budget stays 15 minutes.
  Run alone on the tree of 494ec29 the bench took 370 CPU s in 2 minutes and read the same 2.298 ps.

## Power by block

`make power` (`scripts/power_table.py`) meters each block of the whole loop on transistors at tt and
writes `doc/power.md`. These were met while it was built, all on the schematic at tt with `wl = 2`.

- The first run released `hold` at 6 ns, where the loop bench's alignment runs release it. The
  devices' internal nodes start at zero under `uic`, and the pump's wide devices pull the amplifier's
  `ctl` to ground for about 15 ns, as the loop bench's ten-cycle run also shows. Released in that
  state, the pump drew 0.41 to 0.47 mW for three reference cycles and pushed fb 85 ps late, where it
  stayed 30 ns later. `hold` now stays high until 23.5 ns, and the window holds fb 7 to 10 ps late.
- ngspice refuses `.ic` on a device's internal node (`n1#di`, "IC on non-existent node"), so those
  nodes can't be started settled, and the wait for `ctl` is paid in every run.
- The same first run, 38 ns long and made beside the loop bench on the same two cores, stopped with
  "timestep too small" after 233 CPU seconds, and the retry with `trtol=1` took 420 more. The
  stalled attempt's log was overwritten by the retry, so the cause was not traced. The final deck
  ran at the default step control in 269 and 278 CPU seconds in two runs, close to its budget of
  5 CPU minutes, and a stall there would take it over.
- The check that the loop bench's run simulated the tree's cells first reported `cp_pump` changed,
  because the sign-off's copy of the cells drops comments and moves `.nodeset` to the top of the
  subcircuit. Each subcircuit's lines are now compared sorted.
- The pump's row is still falling in the window, by 1.1 % from the first cycle to the last, as
  `ctl` settles towards the 0.3286 V that the loop bench's settling run ends at. The sum of the
  blocks is 0.23 % above the loop bench's figure, which is taken later after its own release.
