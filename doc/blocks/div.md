# Dividers and calibration counter

## Design

The feedback divider is a TSPC 2/3 prescaler followed by a program counter of four prescaler cycles,
so N = 2 x 4 + s, where s (0 to 2) of the four prescaler cycles are swallowed at divide by 3.

| port | block | meaning |
|---|---|---|
| `clk` | prescaler, divider | the oscillator tap |
| `mc` | prescaler in, pcounter out | high selects divide by 3 for the prescaler cycle in progress |
| `out` | prescaler | the prescaler output, rising once a prescaler cycle, clocks the program counter |
| `s1 s0` | pcounter, divider | swallow count: 00 gives N = 8, 01 gives 9, 10 gives 10 (11 also gives 10) |
| `fb` | pcounter, divider | one rising edge every N input cycles, to the PFD and the lock detector |
| `en` | calcount | count window, cleared on its rise |
| `q10 ... q0` | calcount | count of `clk` rising edges during the window, held after `en` falls |

The prescaler holds two TSPC flops. The first stores the inverse of the output and computes
`an = nand(an, bn)`, the second stores `bn = nand(out, mc)`. With `mc` low the second flop stays
high and the first toggles (divide by 2). With `mc` high the output stays low for one more input
cycle (divide by 3). The prescaler samples `mc` on the input edge after its output rises, so `mc`
must settle within one input period of the output edge.

The program counter is a two-bit Johnson counter (`p` follows not `r`, `r` follows `p`) clocked by
the prescaler output. The modulus control is itself a flop on the same clock, loaded with the value
that the next counter state needs, so `mc` changes one clock-to-output delay after the prescaler edge
and carries no decoding glitch. The output `fb` comes from a fourth flop on the prescaler output
and a static inverter. Its rising edge therefore lies a fixed delay after one particular input edge,
whatever `s` is.

Every clocked pull-up in the TSPC first stages is placed next to the dynamic node. With the input
device next to it instead, the node shares charge with the stack while the clock is high and the
second stage half discharges (see the failures below).

The calibration counter gates the tap with a latch-based clock gate, opened by `en` delayed through
eight inverters. The rise of `en` makes a clear pulse of the same length (`en` and not the delayed
`en`), so counting starts only after the clear ends, and the window keeps its length. Bit 0 is a TSPC
toggle flop whose output has a weak keeper. The gated clock idles low, so every other node of that
flop is driven while the counter waits to be read. Bits 1 to 10 are static master-slave toggle flops
with an asynchronous clear, each clocked by the inverse of the bit below. The upper bits are clocked
only every 100 ns or so, which is too long for a dynamic node at ff_hot.

## Testbenches

The `div` testbench drives three dividers (N = 8, 9 and 10) from one pulse source, each through its
own two-inverter tap buffer with a 1 fF wire. Each `fb` is loaded by a PFD input, a lock-detector
flop clock and a 1 fF wire. The counters power up in any state, so the first `fb` period after the
clock starts may be short. That edge is dropped, and a frequency counts right when the next three
`fb` periods each equal N input periods. A run lasts 52 input periods after the clock starts.

In CI the bench runs three inputs side by side, each in a folder of its own: 3.2 GHz, for the power
figure and as a sanity check, and the two rows' bounds, 4.8 and 2.0 GHz. A bound at which all three
N count right is the figure printed (`fmax_ghz` 4.8, `fmin_ghz` 2.0), and the log says that it is
the bound, not a searched limit. Where a bound fails, the bench bisects between 3.2 GHz and the
bound on a 0.1 GHz grid, so a miss prints a measured edge. `power_div_uw` is the mean supply power of
the N = 8 divider at 3.2 GHz over its last three `fb` periods. `make div-range` searches the real
edges at the five corners outside CI, from the bounds out to 12 and 0.2 GHz, and writes
[doc/div_range.md](../div_range.md). Every corner counts right at 12 GHz, and every corner but
ff_hot at 0.2 GHz. At ff_hot the lowest counting input is 0.3 GHz.

The `cal` testbench runs one counter from a two-inverter tap buffer that also drives a prescaler. A
short first window leaves a count behind, so the clear on the next rise of `en` is tested. The
counted window opens at 4.5 ns and the bits are read 5 ns after it closes. Two windows run 240 ns at
2.0 GHz with the tap stopped after a burst, low after 170 edges (`count_hold_low`) and high after 85
(`count_hold_high`), so every bit holds its level unclocked for at least 150 ns before it is read.
Bits 0 to 7 hold a 1 in one window and a 0 in the other, so a bit that flips either way changes a
count. A third window runs 20 ns at 5.5 GHz with the tap running on (`count_hi`, about 110 edges).
Each stopped-tap window runs as three decks that carry their node voltages on: the burst at the fine
step, the hold at a 1 ns step, and the close at the fine step from 1 ns before `en` falls. The
expected count comes from the stimulus. Because the gate opens and closes about 0.1 ns after `en`,
an edge within 150 ps of either end of the window may count either way, and `count_error` is how far
the read count lies outside that range, worst over the three windows.

| figure | unit | meaning |
|---|---|---|
| `count_hold_low` | counts | code read after the 240 ns window at 2.0 GHz, tap stopped low after 170 edges |
| `count_hold_high` | counts | code read after the 240 ns window at 2.0 GHz, tap stopped high after 85 edges |
| `count_hi` | counts | code read after the 20 ns window at 5.5 GHz, about 110 |
| `count_window_hi_ns` | ns | length of the window at 5.5 GHz |
| `count_error` | counts | worst distance outside the allowed range, 0 when right |

## Simulator settings

The divider decks need `chgtol=1e-16` and a maximum step of a fiftieth of the clock period. The
compact models report no truncation error, so only the linear wire loads hold the step down across
an edge. With the default `chgtol` the step stays long over an edge, a node overshoots, and the
solver then fails to converge at any step ("timestep too small"). A maximum step of a twenty-fifth of
the period took fewer time points but no less CPU (2.0 and 4.8 GHz at tt).

The `cal` deck holds `chgtol=1e-15` through the supply ramp, the first window and 1 ns after `en`
rises, loosens it to 3e-15 while the tap alone switches, and tightens it again from 1 ns before `en`
falls. It pauses the transient with `stop` and `resume` to change it. 3e-15 stalls at the `en`
edges, and 5e-15 stalled between tap edges at ss_cold. A stalled run is repeated at 1e-15
throughout, then at 1e-16, then at 1e-16 with `trtol=1`. The decks measure with control-mode
`meas` commands and end with `quit`: in batch mode ngspice runs a deck with `.meas` lines a second
time after its control block, which had doubled the bench's CPU.

The supply ramps from zero over 1 ns, and the clock starts at 1.2 ns. The operating point of the
dynamic flops does not converge with the supply up, and a 100 ps ramp stalls the solver at ss_cold.

## Failures met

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

## Measured figures

| figure | corner | testbench | value |
|---|---|---|---|
| `fmax_ghz` | tt | div (schematic) | 4.8, the row's bound, all three N right there |
| `fmin_ghz` | tt | div (schematic) | 2.0, the row's bound, all three N right there |
| `power_div_uw` | tt | div (schematic) | 10.82 |
| `count_hold_low`, `count_hold_high`, `count_hi` | every corner | cal (schematic) | 170, 85 and 110, error 0 |

The figures at every corner are in the README's results table, from the last whole sign-off.

## CPU time

At tt on one machine with other runs beside it (schematic, `signoff sim`), the div bench took 242 CPU
seconds for its three inputs (73 to 95 s each) against 443 s for the earlier five, and the cal bench
189 s (48 s for the 85-edge burst, 80 s for the 170-edge burst, 56 s for the 5.5 GHz window and 1 to
2 s for each hold and close) against 550 s before the double run and the tolerance schedule were
mended. The cal bench took 174 to 219 s at the other four corners with the same counts. The edges
set the cost: 60 to 80 accepted points and about 4 Newton iterations a clock cycle.
