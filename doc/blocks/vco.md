# Oscillator design notes

## Design

The ring has four pseudo-differential stages (`vco_cell`), each a pair of inverters with cross-coupled
keepers of equal size, so that the pair is held in antiphase and each stage gives 45 degrees. The first
stage takes the fourth stage's outputs crossed. The quadrature outputs come from stages 1 and 3 (`ck0`
from ring1p, `ck90` from ring3p, `ck180` from ring1n, `ck270` from ring3n), the divider tap from ring2p,
and the other three nodes drive dummy buffers so that every node sees the same load.

The ring's pull-ups sit on `vtail`, which `vco_vi` feeds with a current. The fixed share is a 25:1 mirror
of `ivco_ref` (about 0.5 mA at tt). The control share comes from an slvt device in weak inversion with a
5 k source resistor (scaled by `rscale`), mirrored 13.5:1. A 0.5 pF capacitor holds `vtail`, which is
small enough for the ring to start within about 2 ns at ss_cold.

Each ring node carries a `vco_bank` of slvt PMOS gate capacitors. The gate is on the ring node and the
source and drain form the plate, which a PMOS switch ties to `vdd`. A high band bit opens its switch and
takes its capacitor out, so band 15 is the fastest. The four switched capacitors are binary (7, 14, 28
and 55 fins at 100 nm length, about 0.2 fF a fin), and a fixed 25-fin capacitor sets the top band. The
largest step is therefore the last one, from band 14 to 15.

The bank is built from gate capacitance on purpose. An ideal capacitor follows `cscale` (0.8 at ff,
1.2 at ss), which moves the slow bands the same way as the fast devices and the larger `ivco_ref` at
ff. The gate capacitance of the PDK goes the other way (about 1.35 times typical at ff and 0.78 times
at ss), so it cancels part of the current's spread. Note that this relies on the predictive models'
oxide corners, and that the bank no longer scales with `cscale`.

## Measured figures

Measured by the oscillator bench (schematic) at every corner. Steps and spans are the plan's targets
of at most 5.5 % and at least 8 %, and the power is that of the oscillator supply (ring, V-I and the
eight buffers) at the table point nearest 3.2 GHz.

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | step_max_pct | span_min_pct | power_ring_mw |
|---|---|---|---|---|---|---|
| tt | 2.492 | 5.203 | 73.8 | 4.89 | 17.5 | 0.733 |
| ss_hot | 2.415 | 4.233 | 49.4 | 4.18 | 7.34 | 0.612 |
| ss_cold | 2.167 | 4.879 | 83.9 | 5.04 | 29.2 | 0.579 |
| ff_hot | 2.750 | 5.407 | 52.3 | 4.90 | 9.38 | 1.203 |
| ff_cold | 2.297 | 5.955 | 80.7 | 6.20 | 30.6 | 0.879 |

The rows `osc_low`, `osc_high` and `band_overlap` are met at all five corners. The tightest margins
are `osc_low` at ff_hot (8 % below 3.0 GHz) and `osc_high` at ss_hot (6 % above 4.0 GHz). Two plan
targets are missed: the top step at ff_cold is 6.2 % (the overlap there is still 81 %, because the
span is 31 %), and the top band's span at ss_hot is 7.3 %.

The quadrature bench gives `quad_error_ps` = 0.002 ps at tt, worst over bands 2 to 7, the bands that
reach 3.2 GHz. Each band runs at the control voltage interpolated between 0.25 and 0.45 V, which
puts it between 3.23 and 3.27 GHz. The error is this small because every ring node carries the same
bank and buffer, and the prescaler sits behind the tap buffer.

### Band table at tt

Frequencies are in GHz, and Kvco is the slope between 0.25 and 0.45 V.

| band | 0.25 V | 0.35 V | 0.45 V | Kvco (GHz/V) |
|---|---|---|---|---|
| 0 | 2.492 | 2.831 | 3.069 | 2.89 |
| 1 | 2.567 | 2.912 | 3.152 | 2.92 |
| 2 | 2.645 | 2.999 | 3.248 | 3.02 |
| 3 | 2.732 | 3.092 | 3.342 | 3.05 |
| 4 | 2.826 | 3.202 | 3.462 | 3.18 |
| 5 | 2.926 | 3.305 | 3.567 | 3.20 |
| 6 | 3.027 | 3.418 | 3.690 | 3.31 |
| 7 | 3.139 | 3.536 | 3.809 | 3.35 |
| 8 | 3.257 | 3.674 | 3.959 | 3.51 |
| 9 | 3.392 | 3.811 | 4.094 | 3.51 |
| 10 | 3.530 | 3.960 | 4.254 | 3.62 |
| 11 | 3.677 | 4.115 | 4.409 | 3.66 |
| 12 | 3.854 | 4.307 | 4.612 | 3.79 |
| 13 | 4.033 | 4.488 | 4.790 | 3.78 |
| 14 | 4.222 | 4.691 | 5.000 | 3.89 |
| 15 | 4.428 | 4.897 | 5.203 | 3.87 |

### Band tables at the limiting corners

ss_hot sets `osc_high` and the smallest span, and ff_hot sets `osc_low`.

| band | ss_hot 0.25 V | ss_hot 0.35 V | ss_hot 0.45 V | ff_hot 0.25 V | ff_hot 0.35 V | ff_hot 0.45 V |
|---|---|---|---|---|---|---|
| 0 | 2.415 | 2.565 | 2.647 | 2.750 | 2.964 | 3.112 |
| 1 | 2.479 | 2.629 | 2.711 | 2.833 | 3.051 | 3.201 |
| 2 | 2.544 | 2.701 | 2.787 | 2.926 | 3.150 | 3.305 |
| 3 | 2.616 | 2.773 | 2.858 | 3.021 | 3.248 | 3.405 |
| 4 | 2.699 | 2.863 | 2.953 | 3.132 | 3.369 | 3.531 |
| 5 | 2.781 | 2.945 | 3.032 | 3.243 | 3.482 | 3.644 |
| 6 | 2.865 | 3.035 | 3.126 | 3.364 | 3.609 | 3.777 |
| 7 | 2.955 | 3.123 | 3.214 | 3.488 | 3.736 | 3.907 |
| 8 | 3.056 | 3.239 | 3.333 | 3.624 | 3.887 | 4.060 |
| 9 | 3.162 | 3.339 | 3.433 | 3.773 | 4.034 | 4.210 |
| 10 | 3.271 | 3.454 | 3.552 | 3.934 | 4.202 | 4.382 |
| 11 | 3.384 | 3.567 | 3.663 | 4.101 | 4.371 | 4.552 |
| 12 | 3.525 | 3.714 | 3.816 | 4.302 | 4.580 | 4.765 |
| 13 | 3.654 | 3.842 | 3.940 | 4.497 | 4.776 | 4.959 |
| 14 | 3.798 | 3.990 | 4.092 | 4.718 | 5.000 | 5.186 |
| 15 | 3.944 | 4.135 | 4.233 | 4.944 | 5.225 | 5.407 |

At the cold corners the gain is much higher. Band 0 runs 2.167, 2.641 and 2.984 GHz at ss_cold
(4.08 GHz/V) and 2.297, 2.789 and 3.217 GHz at ff_cold (4.60 GHz/V). Band 15 runs 3.776, 4.445 and
4.879 GHz at ss_cold (5.52 GHz/V) and 4.559, 5.339 and 5.955 GHz at ff_cold (6.98 GHz/V).

## Open problem: gain over temperature

Kvco/f at the middle of the range is near 1 /V at tt (1.02 /V in band 0, 0.79 /V in band 15), but it
falls to 0.35 /V at ss_hot and rises to 1.2 to 1.65 /V at ss_cold and ff_cold. The fixed share
follows `ivco_ref`, which is about 1.65 times larger hot than cold, while the control share is set by
the 5 k resistor and barely moves. The pump trim (20 to 60 uA) covers a factor of 3, which is less
than this spread of about 4.7. A scratch run with the control mirror cut to 7.5:1 lowered the cold
spans by about a quarter, but the ss_hot span fell to 6 % and `osc_high` at ss_hot to 4.03 GHz, so it
was not kept. A fixed share with less temperature dependence is the next step.

## Failures met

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

## Testbenches and CPU time

The oscillator bench runs the whole table in one transient. The supplies ramp from 0 in 100 ps, and
after 2 ns the band counts up from 0 to 15 through real code drivers while the control steps through
0.25, 0.35 and 0.45 V. Each point is held for 1.35 ns and measured over the last 1.0 ns. The run takes
201 s of CPU at tt (152 to 209 s at the other corners), against about 6 minutes before.

The quadrature bench first runs a cheaper pass of every band at 0.25 and 0.45 V only. It then runs each
band that reaches 3.2 GHz for 3.0 ns at a 1 ps step and measures from 1.5 ns. At tt the pass takes
140 s of CPU and each band about 23 s, so 277 s for the six bands.
