# legpll

legpll is a clock IP for the clock and strobe paths of a DRAM interface PHY. It is an integer-N
charge-pump PLL on ASAP7 FinFETs (predictive models, pre-layout) that multiplies a 400 MHz reference
by N = 8, 9 or 10 to give 3.2, 3.6 or 4.0 GHz in quadrature, with a 6 MHz loop bandwidth, from a
0.7 V supply. Its charge pump keeps the down current equal to the up current by current
stealing-injecting (CSI). Every analog block is a hand-written SPICE subcircuit on transistors, and
the closed loop is simulated on transistors in ngspice.

```
 ref 400M -+--------> PFD --up/dn--> CP (CSI) --icp--> LPF --vctrl--> VCO ring, bank on all 8 nodes --+--> outbuf x4 --> ck0/90/180/270
           |          ^  ^ hold      ^ trim[3:0]       ^ c1, vctrl <-- vpreset (pre, psel)  ^ band[3:0]|     (20 fF stub each)
           |          | fb           | icp_ref                                              | ivco_ref | tap (dummies on the rest)
           |          +--- divider N = 8 + s: TSPC 2/3, program counter 4, swallow 0..2 <-------------+
           |                   +-- tap --> calcount (11-bit ripple count of VCO cycles while calen) --> calq
           +--> lockdet: two sampling flops, window ldsel[1:0] --> early, late
                bias: beta multiplier (start-up, ivco_ref) and VDD/R reference (icp_ref)
```

## Results

<!-- results begin -->
No whole sign-off run has been recorded yet.
<!-- results end -->

## Getting started

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, GNU make and the `signoff`
command. `signoff` is the project's sign-off tool: it runs every bench at every corner and holds each
figure to the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands set up a fresh machine and do the main work:

| command | what it does |
|---|---|
| `make loop` | installs the pinned Python packages, then runs the whole loop on transistors at typical and prints its figures |
| `make test` | installs the pinned Python packages, checks every netlist and runs the unit tests |

Other targets:

| target | what it does |
|---|---|
| `make bench-NAME CORNER=tt` | one block bench at one corner (vco, quad, cp, bias, pfd, preset, div, cal, lockdet) |
| `make loop-behavioural` | the loop on the behavioural blocks at typical |
| `make signoff` | the whole sign-off, every bench at every corner |
| `make readme-table` | copies the last whole sign-off's table into this README |
| `make plots` | the tuning-curve and lock-transient plots from the last runs |

CI (`.ci/run`) installs the pinned packages, checks the netlists, runs the tests, then runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`. A whole run takes
about an hour on 8 cores, most of it in the loop bench and the counter and preset benches.

## The loop bench

One settling run of the whole loop on transistors costs about 15 s of CPU a nanosecond at tt, so
the 400 ns that a 100 ps reference step needs to settle would take about 100 minutes a corner. The
loop bench (`benches/loop.py`) therefore uses the two-run form at every corner:

| run | what is on transistors | what it gives |
|---|---|---|
| oscillator runs | bias, oscillator, divider as load | band, control voltage for 3.2 GHz, oscillator gain |
| alignment run, 8 ns | the whole `pll` | divider delay, reference aligned on `fb` |
| ten-cycle run | the whole `pll`, started in lock, reference stepped 150 ps late | `transistor_count_right`, `transistor_correction_right`, `power_mw` |
| settling run, 395 ns | bias, PFD, pump, filter, preset, lock detector; oscillator and divider behavioural, fitted to the oscillator runs and the alignment run | `settle_locked`, `static_phase_error_ps`, `ref_spur_dbc` |

`locked` is 1 only when the settling run holds lock over its last 40 reference cycles and the
ten-cycle run counts N oscillator cycles in every `fb` period and pulls `vctrl` the right way. The
spur is the first harmonic of `vctrl` at 400 MHz in the settling run, taken with the gain measured
in the oscillator runs.

## Repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: the leaf blocks, and the levels `cp`, `vco`, `divider`, `lockdet`, `pll` |
| `benches/` | ngspice decks and the scripts that run and measure them; `benches/behavioural/` holds behavioural blocks with the same ports |
| `legpll/` | the bench runner, the measurements and the linear loop |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | block notes, design notes, the review table and plots |
| `tests/` | unit tests; `tests/cases/` holds the inputs the project writes |

## Status

This is release 0.1: every analog block on transistors, a bench for each block at every corner, and
the loop at every corner in the two-run form. The logic, the edge-by-edge model, the noise estimate,
the mismatch runs and the flow are not built yet. What is not met or not built is listed in
`signoff/pending` with its reason.
