# Bandwidth ledger

The loop bandwidth is the open-loop unity-gain frequency, fitted from a simulated step with the
linear loop. Above the filter's zero it goes as Icp R fref (Kvco/f) / 2 pi, so N cancels. The logic
measures Kvco/N as the count difference d between two preset taps and sets the trim so that
d x 1.076^trim / N lies nearest the trim target. Icp R follows VDD and the taps follow VDD, so the
supply cancels to first order. What the count can't see stays as an error on the bandwidth, and
this ledger holds each term with the run that measured it. The row `bandwidth_trim` allows 25 %.

| term | size | how it was measured |
|---|---|---|
| count rounding | +-3.1 % | d is at least 64 counts (Kvco/f 0.527 /V at ss_hot, N 8, a 0.095 V tap span, 160 cycles), and each of its two counts can be a count off, so d can be two counts off; logic bench cases with the fractions n + 0.05 and m + 0.95 in both orders |
| trim rounding | +-3.7 % | half of a 1.076 step |
| counted slope against the local slope at lock | 2.2 % at tt to 4.0 % at ss_hot (whole CI run on c8c865c) | model bench, every N and every band that locks it, from the oscillator cycles that each gain window held before the counter rounded them, with the band table through a spline; the rounding is the line above |
| passives, pump gain and `icp_ref` together | -5.6 to +6.4 % | spread of the model's trim target over the corners, 18.17 (ff_hot) to 20.49 (ss_cold) against the logic's 19.25 (model bench), which takes the fitted filter and the pump currents measured at each corner |
| of which the pump gain Icp/icp_ref | 3.4 % spread, 2.3 % from tt | cp and bias benches at the five corners (block note of the pump) |
| of which `icp_ref` against VDD | +1.3 % at ss, -1.1 to -1.4 % at ff | bias bench; `icp_ref` follows three quarters of a supply step |
| oscillator gain spread | Kvco/f 0.527 to 0.954 /V (1.81 times) | vco bench at the lock points, all five corners; the trim covers 3.0 times |

The counted slope's line is read before the counts are rounded, so the count's rounding and the
curve's bend are separate lines. Summed at their worst the first four lines come to about 17 %.

The model bench takes every term together, because it runs the logic's count and trim on the fitted
blocks and fits the crossover from a step. Its worst error over N = 8, 9, 10 and every band that
can lock each is the figure `bw_err_pct` in the results table of the README.
