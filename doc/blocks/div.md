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

The search only has to show the two rows. It runs 3.2 GHz first, for the power figure and as a
sanity check. Upward it runs 4.8 GHz, the row's bound, then 6.4 GHz, the search limit. Downward it
runs 2.0 GHz, then 1.0 GHz. If a limit fails, the interval to the bound is halved once. If a bound
fails, the interval from 3.2 GHz to the bound is halved once and the row fails. A figure at a search
limit is reported as that limit (6.4 or 1.0), and the log line of the run says so. `power_div_uw` is
the mean supply power of the N = 8 divider at 3.2 GHz over its last three `fb` periods.

The `cal` testbench runs one counter from a two-inverter tap buffer that also drives a prescaler. A
short first window leaves a count behind, then `en` opens at 6 ns and the bits are read 5 ns after
it falls. At 2.0 GHz (`count_lo`) the window is the full 240 ns, where the upper bits hold longest
between their clock edges. At 5.5 GHz (`count_hi`) the window is only 40 ns (about 220 edges), and
`count_window_hi_ns` prints that length, because the full window there would cost most of an hour
of CPU. The expected count comes from the stimulus: the tap edges are periodic, so their times
follow from two measured edges. Because the gate opens and closes about 0.1 ns after `en`, an edge
within 150 ps of either end of the window may count either way, and `count_error` is how far the
read count lies outside that range, worst over both frequencies.

| figure | unit | meaning |
|---|---|---|
| `count_lo` | counts | code read after 240 ns at 2.0 GHz, about 480 |
| `count_hi` | counts | code read after the short window at 5.5 GHz, about 220 |
| `count_window_hi_ns` | ns | length of the window at 5.5 GHz |
| `count_error` | counts | worst distance outside the allowed range, 0 when right |

## Simulator settings

Both decks need `chgtol=1e-16` and a maximum step of a fiftieth of the clock period. The compact
models report no truncation error, so only the linear wire loads hold the step down across an edge.
With the default `chgtol` the step stays long over an edge, a node overshoots, and the solver then
fails to converge at any step ("timestep too small"). The older setting `trtol=1` is not needed at
the default `chgtol`, and dropping it halves the CPU. If a run still stalls, the scripts run it
once more with `trtol=1` added and say so in the log.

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
| `fmax_ghz` | tt | div (schematic) | 6.4, the search limit, all three N right at 3.2, 4.8 and 6.4 GHz |
| `fmin_ghz` | tt | div (schematic) | 1.0, the search limit, all three N right at 2.0 and 1.0 GHz |
| `power_div_uw` | tt | div (schematic) | 7.68 |
| `count_lo` | tt | cal deck run alone, 100 ps ramp (schematic) | 480, 480 to 481 allowed, error 0 |
| `count_hi` | tt | cal deck run alone, 100 ps ramp, 40 ns window (schematic) | 220, 218 to 222 allowed, error 0 |
| `fmax_ghz` | ff_hot | div (schematic) | not finished, all three N right at 3.2 and 4.8 GHz |
| `fmin_ghz` | ff_hot | div (schematic) | not run |

The earlier figures at ss_cold (`fmax_ghz` 8.0 and `fmin_ghz` 1.0 with a search up to 8.0 GHz,
`power_div_uw` 6.20) came from the deck with `trtol=1` and have not been repeated with the present deck.

## CPU time

The CPU figures below were taken on a machine loaded with about eight simulations on eight cores,
which roughly doubles the CPU time of a run against an idle machine.

| run | corner | CPU |
|---|---|---|
| div, one frequency of 52 periods | tt | 135 to 195 s |
| div, whole bench of five frequencies | tt | 869 s |
| cal, 2.0 GHz over 240 ns | tt | about 1150 s (39800 time points) |
| cal, 5.5 GHz over 40 ns | tt | about 340 s (17500 time points) |

Neither bench meets its CPU aim yet. The cost is set by the edges: 60 to 80 accepted points and
about 4 Newton iterations a clock cycle, at about 5 ms an iteration for the 330 transistors of the
`cal` testbench. A maximum step of a twenty-fifth of the period saved only 8 % of the iterations at
5.5 GHz.
