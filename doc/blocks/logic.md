# Logic notes

## Design

The logic (`legpll_logic`, under `logic/`) runs on the 400 MHz reference clock and calibrates the
loop before it lets the pump run. It powers up the bias, presets the filter, picks the oscillator
band by counting, measures the oscillator gain between two preset taps, sets the pump trim from
that gain, and then releases the loop and watches the lock detector. Every flop has the
asynchronous active-low reset `rst_n`, and every analog control is a flop output. The top holds
three modules, one a file: `legpll_regs` (register port), `legpll_seq` (sequencer, band search,
gain count, lock monitor) and `legpll_trim` (trim midpoint test).

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | reference clock, 400 MHz |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `pd` | in | 1 | power-down pin, shared with the analog bias |
| `addr`, `wdata`, `we` | in | 4, 8, 1 | register port, written on the rising edge of `clk` |
| `rdata` | out | 8 | register read, one cycle after `addr` |
| `calq` | in | 11 | count of `calcount` |
| `early`, `late` | in | 1 each | lock-detector flags, sampled on `clk` |
| `hold` | out | 1 | holds both PFD flip-flops reset, pump idle |
| `pre` | out | 1 | connects the preset tap to `vctrl` and `c1` |
| `psel` | out | 2 | preset tap: 0 for 0.25 V, 1 for 0.35 V, 2 for 0.45 V |
| `band` | out | 4 | oscillator band, 15 the fastest |
| `trim` | out | 4 | pump trim, Icp = 20 uA x 1.076^trim |
| `nsel` | out | 2 | divider swallow s, N = 8 + s |
| `calen` | out | 1 | counter window |
| `ldsel` | out | 2 | lock-detector window code |
| `lock` | out | 1 | in LOCKED |
| `lol` | out | 1 | sticky loss of lock |
| `cal_fail` | out | 1 | in CAL_FAIL |

| parameter | default | function |
|---|---|---|
| `TRIM_TARGET` | 77 | reset value of the trim target, in quarter counts |
| `BAND_MARGIN_PERMILLE` | 35 | band search margin, tenths of a percent of the target count |

### Sequence

After reset the sequencer starts in BIAS. Each state runs for a fixed count of reference cycles
and drives the analog controls as below.

| code | state | cycles | `hold` | `pre` | `psel` | action |
|---|---|---|---|---|---|---|
| 0 | BIAS | 100 | 1 | 0 | 0 | bias, the oscillator's bypassed gate filters and the pump amplifier settle |
| 1 | PRESET | 80 | 1 | 1 | 0 | filter preset to the 0.25 V tap |
| 2 | BAND | 4 x 42 | 1 | 1 | 0 | binary band search, 8 settle, 32 count and 2 read cycles a step |
| 3 | GAIN | 2 x 226 | 1 | 1 | 1, then 0 or 2 | two gain counts, 64 settle, 160 count and 2 read cycles each |
| 4 | TRIM | 4 | 1 | 1 | 1 | trim from the count difference, one midpoint a cycle |
| 5 | TRACK | 40, then up to 1960 | 1, then 0 | 1, then 0 | 1 | preset to 0.35 V, then the loop runs |
| 6 | LOCKED | | 0 | 0 | 1 | lock is asserted |
| 7 | CAL_FAIL | | 1 | 1 | 1 | codes held, pump idle, filter parked at 0.35 V |

`calen` is high for the count cycles of BAND and GAIN. The counter clears itself on the rising
edge of `calen`, and the logic samples `calq` on the second clock edge after `calen` falls. A cold
start reaches LOCKED after 943 to 967 cycles (2.36 to 2.42 us) at N = 8, 9 and 10 on the typical
parameter set (logic bench in the CI run on 1f1d51f).

The band search runs at the 0.25 V tap over 32 reference cycles. It tries bit 3 down to bit 0 and
keeps a bit when the count is at most the band limit, 32 N less a margin rounded to whole counts.
The margin is the parameter `BAND_MARGIN_PERMILLE` in tenths of a percent of 32 N. Its default of
35 (3.5 %) gives limits of 247, 278 and 309 for N = 8, 9 and 10. Note that the taps follow the
supply, so the 0.25 V tap sits at 0.2375 V at the slow corners and the margin must also cover that.
A band that reads 247 counts at N = 8 can run at up to 248/256 of the target at the tap, and at
ss_cold, where Kvco/f reaches 0.958 /V, it then locks ln(256/248) / 0.958 = 33 mV above the 0.2375 V
tap, at 0.271 V, just clear of the 0.27 V that lock must clear (0.266 V with the earlier 3.0 %). 15 % of the smallest allowed span of 8 % (1.2 %) put lock at 0.265 V at tt and ss_cold in the
model bench, and 2.5 % still left 0.265 V at ss_cold. The search keeps the fastest band under the
limit only if the count rises with the code, which holds because the bank removes capacitance for
a high bit.

The gain count measures the slope where lock falls. The first count is at the 0.35 V tap. If it is
at least 160 N, lock lies between 0.25 and 0.35 V and the second count is taken at 0.25 V, and
otherwise at 0.45 V. The count difference d is over one tap span either way. An 11-bit count holds
160 cycles up to 5.1 GHz. The count at 0.45 V is taken only when the band runs below N x fref at
0.35 V, so it stays well inside that.

The trim is the code k from 0 to 15 for which d x 1.076^k / N lies nearest the trim target on a log
scale. The midpoints 1.076^(k + 0.5) are held in units of 2^-10, and the trim is the number of
them at which d x midpoint falls below the target. TRIM finds that number by a binary search over
the code in four cycles, from bit 3 down to bit 0: `legpll_trim` tests the one midpoint below the
trial code, and the sequencer keeps the trial bit when the product lies below the target. One
multiplier then serves all 15 midpoints, where a test of every midpoint at once took about 4200 of
the logic's 5000 cells after a generic synthesis. The target is taken as TRIM begins, and the
search runs in a register of its own, so `trim` changes on the last cycle of TRIM alone. A TARGET
write inside TRIM acts from the next calibration, and a restart or power-down inside TRIM leaves the
previous trim in place. A trim override is applied on that last cycle. The target is the register TARGET in quarter counts,
whose reset value is the module parameter `TRIM_TARGET` (77, a target of 19.25). In the high-gain
limit the target for a 6 MHz crossover is 16 x 2 pi x 6 MHz / (20 uA x R x fref), about 20 for
R = 3.8 k. The model's own figure (`model.loop.trim_target`), with the filter's zero and pole and
the fitted pump gain, runs from 18.24 (ff_hot) to 20.45 (ss_cold) over the five corners of the
model bench, and 77 quarter counts sits at its geometric middle.

### Lock, loss of lock and failure

TRACK presets the filter to 0.35 V for 40 cycles with `hold` high, then releases both `pre` and
`hold`. After 32 consecutive cycles with neither `early` nor `late`, the sequencer enters LOCKED.
In LOCKED, 4 consecutive flagged cycles drop lock, set the sticky flag `lol` and return to TRACK
without a preset. The flag stays set until a 1 is written to its status bit.

CAL_FAIL is entered in three cases:
- Band 0 was chosen and its second gain count, at 0.25 V, is above 160 N. The slowest band is too
  fast.
- Band 15 was chosen and its second gain count, at 0.45 V, is below 160 N. The fastest band is too
  slow.
- TRACK sees no lock within 2000 cycles of its start.

Both band checks use the gain counts, so they cost no extra window. CAL_FAIL holds the band and the
trim, keeps `hold` high and parks the filter at 0.35 V until you restart the sequence.

A write of N or of the recalibrate bit restarts the sequence from PRESET in any state except BIAS,
and does not set `lol`. While `pd` is high the sequencer stays in BIAS with `hold` high and `pre`
and `calen` low, and the codes keep their last values. When `pd` falls, the whole sequence runs
again from BIAS.

## Registers

Every register resets to the value shown. Reads return 0 at unused addresses.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | NSEL | [1:0] | read, write | 0 | swallow s, N = 8 + s, stored as 2 when 3 is written; every write restarts from PRESET |
| 0x1 | CTRL | [0] | write | 0 | a written 1 restarts from PRESET (recalibrate), reads as 0 |
| 0x2 | BAND_OVR | [7] enable, [3:0] band | read, write | 0 | band used instead of the search, from the next PRESET on |
| 0x3 | TRIM_OVR | [7] enable, [3:0] trim | read, write | 0 | trim used instead of the computed one, from the next TRIM on |
| 0x4 | LDSEL | [1:0] | read, write | 1 | lock-detector window |
| 0x5 | TARGET | [7:0] | read, write | `TRIM_TARGET` | trim target in quarter counts |
| 0x6 | STATUS | [0] lock, [1] lol, [2] cal_fail, [6:4] state | read, a written 1 clears bit 1 | 0 | sequencer status |
| 0x7 | CODES | [7:4] trim, [3:0] band | read | 0x88 | codes in use |
| 0x8 | COUNT_LO | [7:0] | read | 0 | last count read, low byte |
| 0x9 | COUNT_HI | [2:0] | read | 0 | last count read, high bits |
| 0xA | DIFF_LO | [7:0] | read | 0 | gain count difference d, low byte |
| 0xB | DIFF_HI | [2:0] | read | 0 | gain count difference d, high bits |

Overrides take effect at the next calibration, so write BAND_OVR or TRIM_OVR and then CTRL. With a
band override the search is skipped, and the gain count and trim run on the given band.

## Testbench

The logic bench (`benches/logic.py`) runs two tests in Icarus. The reset test
(`tests/logic/reset_tb.sv`) asserts `rst_n` from power-up with every input known and counts the
output bits that are X or Z at five points: before any clock, after three clocks in reset, 2 and
202 cycles after release, and after a second reset with no clock. It prints `reset_unknowns`.

The cases (`tests/logic/logic_cases.py`) run in cocotb with the model's analog side
(`model.analog.AnalogSide`) closing every loop one reference cycle at a time, on the typical
parameter set `tests/cases/model_tt.json`. `model/coldstart.py` holds the harness. Every cycle, the
harness checks that each output is known and that `hold` is high outside TRACK and LOCKED. Each
case computes its expected band and trim from the parameter set (`tests/logic/expect.py`), allowing
for the count's quantisation of one count either way. The bench prints `cases` and `failures`.

| case | what it does | expected |
|---|---|---|
| `cold_start_n8`, `_n9`, `_n10` | cold start at each N | lock within 3 us, band and trim as predicted, lock between 0.25 and 0.45 V |
| `band_edge_far` | every band scaled so that the target lies 0.9 of a step past band b at 0.25 V | the band that the margin keeps, b at the default margin |
| `band_edge_inside_margin` | the target 0.1 of a step past band b, inside the margin | band b - 1 |
| `count_fractions_rising` | one band made straight, gain counts n + 0.05 at 0.25 V and m + 0.95 at 0.35 V, the trim figure 2.2 counts of d from a code boundary | the nearest code |
| `count_fractions_falling` | the same with n + 0.95 and m + 0.05 | the nearest code |
| `cal_fail_slowest_band` | every band scaled so that band 0 runs 5 % above the target at 0.25 V | CAL_FAIL on band 0, codes held for 200 cycles |
| `cal_fail_fastest_band` | every band scaled so that band 15 runs 5 % below the target at 0.45 V | CAL_FAIL on band 15 |
| `cal_fail_track_timeout` | `late` forced high from TRACK on | CAL_FAIL exactly 2000 cycles into TRACK |
| `loss_of_lock_sticky` | a 0.5 ns reference phase step in lock | lock drops, `lol` set and kept through relock, writes of 0 ignored, a 1 clears it |
| `lock_kept_through_three_flags` | `early` forced for 3, then 4 cycles in lock | 3 keep lock, 4 drop it and set `lol` |
| `n_write_in_lock` | N written from 8 to 10 in lock | PRESET on the next cycle, relock at 4.0 GHz, no `lol` |
| `recalibrate_in_lock` | recalibrate written in lock | PRESET, relock with the codes as predicted, no `lol` |
| `power_down_and_exit` | `pd` high for 60 cycles in lock | BIAS with `hold` high, then the whole sequence again and relock |
| `band_and_trim_override` | band one below the search's and trim 5 forced | both codes kept, no band search, lock |
| `register_map` | every address read after reset, fields written with all ones | reset values and stored widths as in the register table |
| `state_timing` | cold start at N = 8 | state lengths and count windows as in the sequence table |

Run the bench with `signoff sim signoff/legpll.toml logic --corner tt`, or `make -f
logic/Makefile logic-test`. The reset test alone is `make -f logic/Makefile logic-reset`. The
bench uses about 5 s of CPU. Its build and the cocotb log (`cases.log`) are in the run folder.

The cold start that the model bench uses is `model.coldstart.cold_start(params, n, band_override,
trim_override, max_cycles, trim_target)`, and `cold_starts` runs a list of them in one or more
simulations. Each result holds the lock flag and time, codes, counts, final `vctrl`, and a per-cycle
trace of state, `hold`, `vctrl` and phase error.

The logic fault `tests/faults/logic_band_margin_sign.patch` adds the band margin to the target
count instead of taking it off.

## Results (model)

Bench `logic` with `signoff sim signoff/legpll.toml logic --corner tt` (run `logic2`), on the
typical parameter set `tests/cases/model_tt.json` that the model bench fitted at tt with `wl = 1`
on the schematic. The logic is the RTL in Icarus 13.0 and the analog side is the model.

| figure | value | limit |
|---|---|---|
| `reset_unknowns` | 0 | at most 0 |
| `failures` | 0 | at most 0 |
| `cases` | 18 | at least 6 |

The cold-start cases gave these codes, with `vctrl` read 100 cycles after lock.

| N | lock, cycles | lock, us | band | trim | `vctrl`, V |
|---|---|---|---|---|---|
| 8 | 906 | 2.265 | 4 | 6 | 0.306 |
| 9 | 895 | 2.238 | 7 | 7 | 0.337 |
| 10 | 907 | 2.268 | 10 | 7 | 0.330 |

With the logic fault applied to a copy of the project, the same bench counted 10 failed cases of
18 with the earlier margin of 2.5 % (a scratch copy at tt), and the whole sign-off run on commit
5dcb083 caught the fault with the margin of 3.0 %.

## Layout

The logic goes through the kit's stock OpenROAD flow under `$FLOW_HOME` with the configuration in
`flow/config.mk`. Yosys reads the SystemVerilog through `read_slang` and synthesises it at the slow
corner (`CORNER = WC`). Placement, the clock tree, repair and routing then work at the slow and fast
corners together (`CORNERS = slow fast`, with the kit's WC and BC Liberty). The kit's slow Liberty
is characterised at 0.63 V and 100 C and its fast one at 0.77 V and 0 C, both beyond the supply's
5 %, and its typical one at 0.7 V and 25 C serves for power alone. The floorplan is square
at 40 % utilisation with a placement density of 0.6, and hold is repaired to 20 ps past the fast
corner's requirement. The constraints (`flow/constraint.sdc`) are in ps and fF:

| constraint | value |
|---|---|
| reference clock `clk` | 2500 ps (400 MHz) |
| clock uncertainty | 25 ps, setup and hold |
| input and output delay | 500 ps (a fifth of the period) on every port |
| input drive | `BUFx2_ASAP7_75t_R` |
| output load | 4 fF |
| derate | 0.95 early, 1.05 late, on every delay |

The pins are placed on the edges that face their neighbours (`flow/pins.tcl`), so that the logic
abuts the analog blocks on its east edge:

| edge | pins |
|---|---|
| west | `clk`, `rst_n`, `pd`, `addr`, `wdata`, `we`, `rdata`, `lock`, `lol`, `cal_fail` |
| east | `hold`, `pre`, `psel`, `band`, `trim`, `nsel`, `calen`, `ldsel`, `calq`, `early`, `late` |

The clock stays on the west edge with the register port, which the PHY writes on the same edge. The
floorplan bench (`benches/floorplan.py`) runs the stock flow up to the pin placement, reads every
pin's box from the placed database (`flow/pin_sides.tcl`) and prints `pins_off_side`, the pins not
on their edge, for the row `flow_pin_sides`. It fails if a port has no pin or a pin has no edge in
its table. The layout fault (`tests/faults/layout_clock_pin_side.patch`) moves the clock pin to the
east edge.

The flow bench (`benches/flow.py`) runs the whole flow afresh in its own folder under `build/`,
then `flow/report.tcl` on the final layout. The report reads the extracted parasitics, times each
corner on its own, and adds the kit's typical Liberty for power. The bench checks its slack, area
and power against the flow's own final metrics and fails if any report, metric or figure is
missing. Its figures are:

| figure | meaning |
|---|---|
| `route_violations` | the detailed router's final violation count plus the antenna checker's violations |
| `setup_slack_ps`, `hold_slack_ps` | worst slack over the slow and fast corners, derated |
| `cell_area_um2`, `die_area_um2` | placed cells (taps and buffers too), and the block's die |
| `power_uw` | total power at the typical corner with OpenSTA's default switching activity |

Run it with `signoff sim signoff/legpll.toml flow` or `make flow`, which also copies the layout
picture to `doc/plots/flow_layout.png` and writes the area table `doc/area.md`. The power figure
takes OpenSTA's default switching activity on every input, not the activity of a simulation, so it
is an estimate.

The flow's KLayout DRC and LVS are not run (design notes, Logic flow).

### Results (routed layout)

Bench `flow` in the whole CI run on commit 1f1d51f (pins on their edges, the four-cycle trim
search), two threads, the stock flow of OpenROAD 26Q2 and Yosys 0.69. The figures come from the
routed layout with its extracted parasitics.

| figure | slow | fast | typical | row |
|---|---|---|---|---|
| setup slack | 569.9 ps | 1618.6 ps | 1246.4 ps | `flow_setup`, met at 569.86 ps |
| hold slack | 71.7 ps | 19.6 ps | 40.4 ps | `flow_hold`, met at 19.62 ps |
| power | 153.7 uW | 244.0 uW | 189.2 uW | |

| figure | value |
|---|---|
| `route_violations` | 0 (`flow_route`, met) |
| markers of OpenROAD's standalone checker | not run here (`--recheck`); 57 on commit 06d7801 with the one-cycle trim, not counted (design notes, Logic flow) |
| cells | 221.2 um2, 43 % of the core |
| die | 707.6 um2 (26.60 um square) |
| CPU | 491 s as the bench counts its tools (333 s of wall time on two threads) |

The slow corner's critical path runs from the search's step register through the midpoint multiplier, and the fast corner's hold path is a
register's own feedback through two gates.

![Routed logic, metals M1 to M7](../plots/flow_layout.png)

## Design failures

- The first reset test counted 28 unknown output bits before the first clock. Its `rst_n` started
  at 0 from its declaration, which gives the flops no falling edge, so the asynchronous reset never
  acted. The testbench now starts `rst_n` unknown and drives it low 0.5 ns later, as a power-up
  does. Seen in the reset test in Icarus 13.0.
