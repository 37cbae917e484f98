# Lock detector notes

## Design

The lock detector (`lockdet`) compares the rising edges of `ref` and `fb` against a window W. Two
copies of `ld_delay` delay `ref` and `fb` by the same W, chosen by `ldsel`. The `late` flop samples
the delayed `ref` on each rising edge of `fb`. If `fb` rises more than W after `ref`, the delayed
`ref` is already high and `late` is asserted for that `fb` cycle. The `early` flop does the same with
the roles swapped: it samples the delayed `fb` on each rising edge of `ref`, so `early` is asserted
when `fb` leads `ref` by more than W. Inside the window both flags are low. Each flag is updated once
a cycle of its own clock (`late` on `fb`, `early` on `ref`), and the logic counts in-window cycles on
`ref`.

| port | direction | function |
|---|---|---|
| `ref`, `fb` | in | reference and divided clocks, also the PFD's inputs |
| `ldsel1`, `ldsel0` | in | window code, static while the detector runs |
| `early` | out | `fb` led `ref` by more than the window at the last `ref` edge |
| `late` | out | `fb` lagged `ref` by more than the window at the last `fb` edge |

`ld_delay` is an input inverter, three steps of two inverters and a two-rank transmission-gate
multiplexer onto one output inverter, so every code passes the same number of gates and only the
number of steps changes. A dummy inverter on the last tap gives it the load of the others, which
keeps the top step equal to the rest.

`ld_flop` is a static master-slave flop with transmission gates and a local clock inverter pair.
It keeps its state without a clock, so leakage at ff_hot cannot flip a held flag. The trip
threshold is the window delay plus the flop's setup time at its pins. At tt the default window
delay of `ld_delay` alone is 33 ps and the threshold 36 ps. Near the threshold a flop can be slow to
resolve, so the bench counts a flag that is still between the logic levels at a read as not
asserted.

Buffer delays move by about 30 % each way over the corners, so the default window is centred near
35 ps at tt. The logic must reset `ldsel` to the default code 01.

| `ldsel` | tap | threshold at tt, ps |
|---|---|---|
| 00 | input inverter only | 23 |
| 01 (default) | one step | 36 |
| 10 | two steps | 48 |
| 11 | three steps | 62 |

## Testbench

The `lockdet` bench drives `ref` and `fb` at 400 MHz from pulse sources through inverter pairs
(about 20 ps edges). Each clock also drives a `pfd`, and each flag drives one inverter input of the
logic. A run holds two trials of one code, one with `fb` early and one with `fb` late by a set static
error, and reads both flags 0.45 ns after each of three rising edges. A flag counts as tripped only
when it is above 80 % of VDD at all three reads. The other flag of each trial must stay quiet.

A bounded bisection finds the smallest error that trips each flag. The default code is searched
from 8 to 72 ps in five steps (2 ps). Each other code is searched in two steps over 0.4 of the
default threshold, centred on its expected share of it (0.65, 1.33 and 1.62 for codes 00, 10 and
11), which gives a resolution of a tenth of the default threshold. An end of a range that no step
has tried is tried at the end, so a threshold outside the range makes the bench fail instead of
returning the end. The reported threshold is the smallest error seen to trip, so it errs towards a
wider window by at most one resolution step. `trip_sel0_ps`, `trip_sel2_ps` and `trip_sel3_ps` are
the larger of the early and late thresholds of their code.

The supply and the code levels ramp up in 50 ps from zero (`uic`), because the operating point of
the flops, keepers and PFD fails in gmin stepping and is slow in source stepping. The transient step is held at 2 ps,
since ASAP7 runs with larger steps stop with time-step errors right after edges.

Run it with `signoff sim signoff/legpll.toml lockdet --corner tt`.

## Measured figures (schematic)

Bench `lockdet`, thresholds in ps:

| corner | trip_min_ps | trip_max_ps | trip_early_ps | trip_late_ps | trip_sel0_ps | trip_sel2_ps | trip_sel3_ps |
|---|---|---|---|---|---|---|---|
| tt | 36 | 36 | 36 | 36 | 23.4 | 47.9 | 61.9 |
| ss_hot | 48 | 48 | 48 | 48 | 36.0 | 68.6 | 82.6 |
| ss_cold | 44 | 44 | 44 | 44 | 28.6 | 58.5 | 71.3 |
| ff_hot | 32 | 32 | 32 | 32 | 20.8 | 42.6 | 51.8 |
| ff_cold | 28 | 28 | 28 | 28 | 18.2 | 37.2 | 45.4 |

The default thresholds have a 2 ps resolution and the others a tenth of the default threshold.
Early and late thresholds agree at every corner, because both sides use the same cells. The rows
ask for a `trip_min_ps` of at least 15 ps and a `trip_max_ps` of at most 60 ps, so the worst
margins are 13 ps at ff_cold and 12 ps at ss_hot.

At tt the clocks reach the detector with 20 ps rising and 16 ps falling edges (10 to 90 %), and the
skew there equals the set error to within 0.01 ps. At the crossing of fast devices, 105 C and
0.665 V, a scratch run of the deck with the default code stays quiet at 15 ps and trips at 60 ps
on both sides.

One bench run takes 300 to 360 s of ngspice CPU at every corner (11 runs of two trials each), so
the five corners cost about 28 minutes of CPU. Each run costs about 27 s, because the step is held
at 2 ps over 5.8 ns.

## Design failures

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
