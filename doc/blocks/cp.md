# Charge pump and bias notes

## Design

The pump (`cp_pump`) steers its currents at the output. The up source and the down sink always
conduct, and the up and down switches route them either to `out` or into a dummy diode that sits
near the middle of the control range, so an idle pump (`hold` on the PFD) dumps both currents there.
The down sink is a fixed half (`Nhalf`, mirrored at 2:1 from the up current) in parallel with the
injecting transistor `Ninj`. The replica branch copies the up source, the fixed half and both
switches (held on) and leaves the residue to the stealing transistor `Nsteal`. `cp_amp` drives
`ctl`, the common gate of the stealing and injecting pair, so that `rep` equals `out`. The replica
then sees the same drain voltages as the output, and the down current equals the up current
whatever the output conductance at that control voltage.

`cp_amp` is a single stage with complementary input pairs. The n pair works from mid range up and
the p pair from mid range down, and their mirror loads share the output node. It biases itself from
a resistor and carries its compensation capacitor (2 pF x cscale) on `ctl`.

The trim is a chain of two mirror stages. Each stage switches fins on its output (trim1, trim3)
and on its diode (trim0, trim2), so the gains multiply and the steps are geometric. The nominal
ratios are 28/24, 27/25, 22/12 and 15/11. They sit 0.5 to 2 % above 1.076^n to make up for the
drain-induced threshold shift of the last diode, whose drain voltage falls as its current rises.

The bias holds a beta multiplier with a start-up inverter for `ivco_ref`. `icp_ref` comes from a
quarter of VDD (a 300 k over 100 k divider) forced across 17.41 k x rscale by a two-stage amplifier
and an n follower, copied by an identical degenerated follower whose drain is `icp_ref`.
`pd` high parks every mirror and opens the divider.

## Measured figures (schematic)

Pump bench `cp`, nominal code 10, currents at 0.35 V:

| corner | mismatch_pct | pm_min_deg | up, uA | down, uA | icp_t0_ua | icp_t8_ua | icp_t15_ua | trim_ratio_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 0.064 | 80.0 | 40.80 | 40.80 | 19.66 | 35.31 | 58.79 | 0.29 |
| ss_hot | 0.249 | 86.3 | 32.81 | 32.82 | 15.98 | 28.50 | 46.53 | 2.21 |
| ss_cold | 0.037 | 80.1 | 30.36 | 30.35 | 14.58 | 26.25 | 43.87 | 0.19 |
| ff_hot | 0.269 | 81.1 | 57.79 | 57.83 | 28.01 | 50.11 | 82.48 | 1.44 |
| ff_cold | 0.038 | 70.6 | 53.58 | 53.58 | 25.74 | 46.32 | 77.57 | 0.30 |

The worst mismatch is at 0.45 V in every corner. The loop gain of the amplifier loop is 50 to 62 dB
and crosses over between 50 and 450 MHz. The up-on and down-on states give the same loop gain
within 0.1 dB, because the replica never switches.

Bias bench `bias`, 10 ns supply ramp through 2 ohm:

| corner | startup_ns | icp_ref_ua | ivco_ref_ua | icp_ref_x_rscale_ua | power_bias_uw |
|---|---|---|---|---|---|
| tt | 12.2 | 10.00 | 20.33 | 10.00 | 50.9 |
| ss_hot | 13.9 | 7.92 | 21.13 | 9.50 | 46.9 |
| ss_cold | 14.0 | 7.92 | 12.75 | 9.50 | 32.7 |
| ff_hot | 11.2 | 13.12 | 34.63 | 10.50 | 85.0 |
| ff_cold | 10.8 | 13.13 | 20.59 | 10.50 | 59.0 |

`power_bias_uw` counts the bias supply and the two reference branches it sinks.

icp_ref x rscale moves by -5.0 % at the slow corners and +5.0 % at the fast ones. That is the
supply's own 5 %, since the reference is a fixed fraction of VDD. The circuit adds less than 0.15 %
at every corner. The row of review finding R5 (within 5 % of typical) is therefore met only to the
width of the VDD term, and at ff_hot it sits at +5.0 %. The loop cancels the VDD term through the
ratiometric preset taps, not through the bias.

`ivco_ref` spans 12.7 uA (ss_cold) to 34.6 uA (ff_hot). That is the beta multiplier's nature (its
current goes as temperature over R in weak inversion), and the band bank has to cover it.

Other checks, run by hand outside the benches:

- Power-down at tt: 20 nA out of `icp_ref` and under 1 nA out of `ivco_ref`, but 12 uA still
  flows from the bias supply through the start-up pull-up, which fights the power-down pull-down
  on `sense`. A series switch in the pull-up removed it (43 nA) but broke the operating point of
  the pump bench's loop-gain deck at ss_cold and ff_cold, so it was taken out again. This is open.
- Idle pump leakage into `out` at 0.35 V: 30 pA at ff_hot, 140 pA at ss_hot.
- Locked-PFD pulses at tt (up and down together for 60 ps at 400 MHz, 0.35 V): net charge
  0.027 fC a cycle, under 1 fs of static phase error, and 16 uV of ripple on `ctl`.

## Mismatch run (estimate, not yet a bench)

A threshold shift of one sigma (10 mV over the square root of the fin count) on any one of the six
matched devices (up source and its copy, fixed halves, stealing and injecting pair) moves the
up/down mismatch by 2.9 to 3.2 % at tt and 0.35 V. Six such terms give about 7.5 % sigma before the
amplifier's offset is counted, so the mismatch run will miss its 2 % row by far. The systematic
cancellation of the CSI loop does nothing for random mismatch between the replica and the output.
Meeting the row needs roughly 80 times the fins in those devices, degeneration that the 0.7 V
supply cannot afford, or swapping the output and replica branches from cycle to cycle.

## Failures met and their fixes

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
