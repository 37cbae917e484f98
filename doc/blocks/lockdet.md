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
number of steps changes. A dummy inverter on the last tap gives it the load of the others.

The step nodes are loaded by gate capacitors, so that the 0.15 fF wire on each node is a small part
of the step's load. One 1-fin inverter loads its output with only about 0.13 fF, less than the wire,
so a chain of bare minimum inverters slows by half when the wire loads double (design notes, Lock
detector). The capacitors also follow the corners, because their oxide is thinner and their fins
taller at ff, where the drive is strongest. The sizes are:

| device | fins | reason |
|---|---|---|
| input inverter | 3 | drives a step and a wide pass gate, still a small load on `ref` and `fb` |
| step inverters | 3 | drive the step capacitors |
| step capacitors | 4 nmos and 4 pmos, l = 100 nm, on every step node | set the step delay, the nmos over the upper half of the swing and the pmos over the lower half |
| pass gates | 6 | low resistance, so the wire on the pick nets adds little |
| output inverter | 12 | drives the 1 fF wire to the flop |

`ld_flop` is a static master-slave flop with transmission gates and a local clock inverter pair.
It keeps its state without a clock, so leakage at ff_hot cannot flip a held flag. The trip
threshold is the window delay less the time from the flop's clock pin to the closing of its master,
plus the master's setup time. At tt the default window delay of `ld_delay` (from `ref` to the
delayed `ref` at the flop) is 41 ps at `wl = 1` and 48 ps at `wl = 2`, the flop's first clock
inverter switches 8 and 11 ps after the clock pin, and the thresholds are 34 and 38 ps (scratch
decks of the `lockdet` level and bench `lockdet`). Near the threshold a flop can be slow to resolve,
so the bench counts a flag that is still between the logic levels at a read as not asserted.

The default threshold stays between 30 and 48 ps over the corners at both wire loads, within the
15 to 60 ps that the specification allows. The logic must reset `ldsel` to the default code 01.

| `ldsel` | tap | threshold at tt, `wl = 2`, ps | share of the default |
|---|---|---|---|
| 00 | input inverter only | 22.8 | 0.5 to 0.6 |
| 01 (default) | one step | 38 | 1 |
| 10 | two steps | 64.6 | 1.7 |
| 11 | three steps | 85.5 | 2.15 to 2.25 |

## Testbench

The `lockdet` bench drives `ref` and `fb` at 400 MHz from pulse sources through inverter pairs
(about 20 ps edges). Each clock also drives a `pfd`, and each flag drives one inverter input of the
logic. A run holds two trials of one code, one with `fb` early and one with `fb` late by a set static
error, and reads both flags 0.45 ns after each of three rising edges. A flag counts as tripped only
when it is above 80 % of VDD at all three reads. The other flag of each trial must stay quiet.

A bounded bisection finds the smallest error that trips each flag. The bench searches the default
code 01, the one that the rows judge, from 8 to 72 ps in five steps (2 ps). An end of the range that
no step has tried is tried at the end, so a threshold outside the range makes the bench fail instead
of returning the end. The reported threshold is the smallest error seen to trip, so it errs towards a
wider window by at most one step. The other codes (00, 10 and 11) are not run in CI. `make
lockdet-codes` searches every code at the five corners in seven steps and writes
[doc/lockdet_codes.md](../lockdet_codes.md), with each code's ratio to code 01.

The supply and the code levels ramp up in 50 ps from zero (`uic`), because the operating point of
the flops, keepers and PFD fails in gmin stepping and is slow in source stepping. The transient step is held at 2 ps,
since ASAP7 runs with larger steps stop with time-step errors right after edges.

Run it with `signoff sim signoff/legpll.toml lockdet --corner tt`.

## Measured figures (schematic)

Bench `lockdet` on the schematic of commit eab7f11, one `signoff sim` run at each corner and load,
thresholds in ps:

| `wl` | corner | trip_min_ps | trip_max_ps | trip_early_ps | trip_late_ps | trip_sel0_ps | trip_sel2_ps | trip_sel3_ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 2 | tt | 38 | 38 | 38 | 38 | 22.8 | 64.6 | 85.5 | 123 |
| 2 | ss_hot | 48 | 48 | 48 | 48 | 28.8 | 81.6 | 103.2 | 135 |
| 2 | ss_cold | 42 | 42 | 42 | 42 | 25.2 | 71.4 | 90.3 | 137 |
| 2 | ff_hot | 36 | 36 | 36 | 36 | 18 | 61.2 | 81 | 122 |
| 2 | ff_cold | 32 | 32 | 32 | 32 | 16 | 54.4 | 72 | 120 |
| 1 | tt | 34 | 34 | 34 | 34 | 20.4 | 57.8 | 76.5 | 119 |
| 1 | ss_hot | 42 | 42 | 42 | 42 | 25.2 | 71.4 | 94.5 | 125 |
| 1 | ss_cold | 38 | 38 | 38 | 38 | 22.8 | 64.6 | 81.7 | 135 |
| 1 | ff_hot | 32 | 34 | 32 | 34 | 17 | 57.8 | 76.5 | 119 |
| 1 | ff_cold | 30 | 30 | 30 | 30 | 15 | 51 | 64.5 | 130 |

The table comes from the bench as it was before the other codes left CI, and their columns have a
resolution of a tenth of the default threshold. Early and late thresholds agree to within one step,
because both sides use the same cells. The
rows ask for a `trip_min_ps` of at least 15 ps and a `trip_max_ps` of at most 60 ps, so the worst
margins are 15 ps at ff_cold (`wl = 1`) and 12 ps at ss_hot (`wl = 2`). Doubling the wire loads
raises the default threshold by 2 to 6 ps. The crossing runs of the specification's ranges were
made with the first design and have not been rerun with this one.

With the first design at tt and `wl = 1`, the clocks reached the detector with 20 ps rising and
16 ps falling edges (10 to 90 %), and the skew there equalled the set error to within 0.01 ps.

With the other codes in it, one bench run took 119 to 137 s of ngspice CPU at every corner (11 or 12
runs of two trials each). The default code alone takes five runs: 81 s at tt against 191 s with the
other codes, with the same thresholds (38 ps), on a machine with other runs beside it. Each run costs
about 11 to 16 s, because the step is held at 2 ps over 5.8 ns. In `make lockdet-codes` the measured
ratios of codes 00, 10 and 11 to code 01 are 0.507 to 0.578, 1.700 to 1.749 and 2.169 to 2.282,
against the 0.5, 1.7 and 2.25 by which the model scales its fitted window.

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
- At `wl = 2` the first design's default window did not trip even at 72 ps at ss_hot, because its
  minimum-size stages were loaded mostly by wire. The steps now carry gate capacitors (design notes,
  Lock detector).
