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

## Open in the loop

- With the reference stepped 50 ps late at tt, the divider led by 50 ps and the detector gave `dn`
  about 50 ps wider than `up` in every cycle, yet `vctrl` rose by 0.25 mV over ten cycles instead of
  falling (ten-cycle run, tt, trim 1, about 21 uA). At ff_hot, with trim 9, it fell as it should.
  The same timing on the settling deck showed why: the pump amplifier's output `ctl`, which carries
  2 pF, was still climbing from zero 30 ns after power-up (0.2 V at 30 ns against about 0.32 V when
  settled), so the injecting transistor was still short of its share of the down current and the
  pump gave net up current. The settling run is not affected, because it measures its last 100 ns,
  and reads -4.4 ps of static phase error at tt. The ten-cycle run therefore steps the reference by
  150 ps for now, which is well clear of this start-up offset. The run should instead start the
  pump's slow nodes at their settled values (from the settling run) or hold for longer before release;
  that is not built yet.
- With `.ic` on the filter and a normal operating point, the operating point at ss_cold fell back to
  a pseudo-transient that dropped the preset, and `vctrl` started at 0.024 V (ten-cycle run,
  ss_cold). The loop decks now start with `uic`, so every node starts at zero with the supplies and
  the filter starts at its preset.
- At ss_hot the settling run did not count as locked (loop, ss_hot, whole sign-off run). The phase
  error was within 1.4 ps and still converging, but it drifted by 2.8 ps over the last 40 cycles
  against the bench's 2 ps bound on wander, because the zero at 1.8 MHz (R and C1 both 1.2 times
  typical) leaves a slow tail after the 100 ps step. A longer settling run or a lock rule taken from
  the logic's own (32 cycles inside the lock detector's quiet window) would decide it; neither is
  built yet, so `loop_lock` stays open at ss_hot.
- At ss_cold the ten-cycle run pulled `vctrl` up by 0.36 mV with the reference 150 ps late (loop,
  ss_cold, trim 0). This is the pump amplifier's start-up described above, which is slowest at
  ss_cold, where the amplifier's bias is lowest. Starting the run with `ctl` and `rep` at the values
  that the settling run reaches in lock is the fix; it is not built yet, so `loop_lock` stays open at
  ss_cold.

