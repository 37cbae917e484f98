# Phase detector, loop filter and preset

## Design

The phase detector holds two precharged TSPC flip-flops with their data tied high. Each has a
dynamic node `x` that is precharged through a pair of series PMOS devices (gated by the clock and
by the reset) and discharged by the reset, and an output node `qb` that the clock edge pulls low
through a stack gated by the clock and by `x`. A weak inverter from the complement stage keeps `qb`
static between edges. The reset is `(up and dn) or hold`, taken from a NOR of the two `qb` nodes,
two delay inverters, a NOR with `hold` and a driver. The loop from a clock edge to the reset of
`qb` is about seven gates, which sets the reset pulse at 38 to 66 ps over the corners.

Each output pair comes from `qb` along two paths of equal delay. The true output passes an
always-on transmission gate and one inverter, and the complement passes two inverters. The
complement's last inverter has one more fin than the true one, which aligns the crossings into
the pump's switch gates to within about 1 ps.

| port | meaning |
|---|---|
| `ref`, `fb` | reference and divided clocks, rising edges compared |
| `hold` | high keeps both flip-flops reset, so `up` and `dn` stay low |
| `up`, `upb` | asserted (`up` high, `upb` low) while `ref` leads |
| `dn`, `dnb` | asserted (`dn` high, `dnb` low) while `fb` leads |

The loop filter is ideal: 5.3 k x `rscale` from `vctrl` to `c1`, 20 pF x `cscale` from `c1` to
ground and 1.25 pF x `cscale` on `vctrl`.

The preset is a 2.4 k x `rscale` resistor ladder with taps at 5/14, 7/14 and 9/14 of the supply
(0.25, 0.35 and 0.45 V at 0.7 V). While `pre` is high a decoder closes one pair of transmission
gates, which drive the tap onto both `c1` (48 fins a device) and `vctrl` (12 fins), so the filter
resistor carries no current while the tap settles. The worst tap resistance is 600 ohm x `rscale`
at the middle tap, and the switch to `c1` adds about 250 ohm at ss.

| `psel1 psel0` | tap |
|---|---|
| 00 | 5/14 x vdd (0.25 V) |
| 01 | 7/14 x vdd (0.35 V) |
| 10, 11 | 9/14 x vdd (0.45 V) |

With `pre` low the ladder is cut off at both ends by a 700-fin sram PMOS header and a 420-fin rvt
NMOS footer. Their on resistance at typical is taken off the end resistors, so the taps stay
ratiometric. The footer's flavour is chosen so that its off leakage is close to the header's. The
ladder then floats near mid supply, both devices of every open transmission gate see a negative
gate drive, and little current reaches the filter. An lvt header lets the ladder float to within
50 mV of the supply, and the open PMOS switches then leak about 130 nA into the filter at ff_hot.

## Simulation notes

The benches skip the operating point (`uic`, with `.ic` on the filter nodes), because at ss_cold
the operating point of a deck with these models fails in gmin and source stepping with NaN node
voltages. The detector's keepers give its `qb` nodes a static level, which the operating point
also needs at the other corners.

The decks set `trtol=1 chgtol=1e-16`, and every node carries a wire load. Without them any step
above about 5 ps across a clock edge stops the run with "timestep too small", even for two
inverters alone.

## Failures met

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

## Measured figures

| figure | corner | testbench | value |
|---|---|---|---|
| `pfd.reset_pulse_ps` | tt | pfd (schematic) | 49.3 |
| `pfd.reset_pulse_ps` | ss_hot | pfd (schematic) | 66.4 |
| `pfd.reset_pulse_ps` | ss_cold | pfd (schematic) | 57.4 |
| `pfd.reset_pulse_ps` | ff_hot | pfd (schematic) | 43.3 |
| `pfd.reset_pulse_ps` | ff_cold | pfd (schematic) | 37.7 |
| `pfd.skew_up_upb_ps` | tt, ss_hot, ss_cold, ff_hot, ff_cold | pfd (schematic) | 0.60, 0.59, 0.52, 1.20, 0.81 |
| `pfd.skew_dn_dnb_ps` | tt, ss_hot, ss_cold, ff_hot, ff_cold | pfd (schematic) | 0.61, 0.34, -0.56, 1.08, 0.91 |
| `preset.tap_error_mv` | tt, ss_hot, ss_cold, ff_hot, ff_cold | preset (schematic) | 0.15, 0.78, 0.29, 0.11, 0.22 |
| `preset.tap_settle_ns` | tt, ss_hot, ss_cold, ff_hot, ff_cold | preset (schematic) | 75.4, 111.9, 111.8, 47.9, 47.2 |
| `preset.hold_drift_mv_per_us` | tt, ss_hot, ss_cold, ff_hot, ff_cold | preset (schematic) | -0.052, +0.160, -0.008, -0.008, -0.023 |

The skews are signed, positive when the complement crosses after the true output, and the worst
of the two edges is given. The drift is signed, positive when `vctrl` rises. The worst drift
(ss_hot) is a net leakage of about 4 nA into the 25.5 pF of the filter, or 0.25 ps of static phase
error at 40 uA. The first tap (code 10) settles from the `.ic` of 0.25 V, and the settle time is
taken on the 0.45 to 0.25 V step.

The pfd bench costs about 26 s of CPU at tt (13.5 ns at a 2 ps step). The preset bench steps its
taps 0.45, 0.25 and 0.35 V, each for 104 reference cycles. Each tap settles for 64 cycles with the
clocks held low, since their edges set the time step, and the clocks (ref at 400 MHz, fb at
420 MHz) run from 8 cycles before the checked part. The checked part is 40 cycles, two whole periods
of the 20 MHz beat between the clocks, so every relative phase of ref and fb is seen twice while
`hold` is high. At tt it takes 143 CPU seconds (123 s for the tap run, 20 s for the release run)
against 268 s when each tap was checked over 96 cycles, and it reads the same figures: a tap error
of 0.150 mV, a settling time of 75.0 ns and a drift of -0.053 mV/us (schematic, runs on one machine
with other runs beside them). The release run holds the clocks low.

A scratch run at tt (detector with the pump, fb 30 ps late, `hold` released at 6 ns) showed the
detector resuming at once, with `up` 28 ps wider than `dn`, so a phase error below the reset pulse
is not lost.
