# Bandwidth ledger

The loop bandwidth is the open-loop unity-gain frequency, fitted from a simulated step with the
linear loop. Above the filter's zero it goes as Icp R fref (Kvco/f) / 2 pi, so N cancels. The logic
measures Kvco/N as the count difference d between two preset taps and sets the trim so that
d x 1.076^trim / N lies nearest the trim target. Icp R follows VDD and the taps follow VDD, so the
supply cancels to first order. What the count can't see stays as an error on the bandwidth, and
this ledger holds each term with the run that measured it. The row `bandwidth_trim` allows 25 %.

| term | size | how it was measured |
|---|---|---|
| count quantisation | +-1.6 % | d is at least 64 counts (Kvco/f 0.527 /V at ss_hot, N 8, a 0.095 V tap span, 160 cycles), and its two ends are off by less than a count together; logic bench cases with the fractions n + 0.05 and m + 0.95 in both orders |
| trim rounding | +-3.7 % | half of a 1.076 step |
| counted slope against the local slope at lock | 2.9 to 3.5 %, 6.4 % at ss_cold, 6.5 % at ss_hot | model bench, row `review_gain_slope`, every N and every band that locks it (CI run on commit 451f9e3; with the band table measured in runs of all 16 bands it read 2.8 to 4.9 % and 6.4 % at ss_cold, runs `model30_*`) |
| passives, pump gain and `icp_ref` together | -5.6 to +6.4 % | spread of the model's trim target over the corners, 18.17 (ff_hot) to 20.49 (ss_cold) against the logic's 19.25 (model bench), which takes the fitted filter and the pump currents measured at each corner |
| of which the pump gain Icp/icp_ref | 3.4 % spread, 2.3 % from tt | cp and bias benches at the five corners (block note of the pump) |
| of which `icp_ref` against VDD | +1.3 % at ss, -1.1 to -1.4 % at ff | bias bench; `icp_ref` follows three quarters of a supply step |
| oscillator gain spread | Kvco/f 0.527 to 0.954 /V (1.81 times) | vco bench at the lock points, all five corners; the trim covers 3.0 times |

Summed at their worst the first four terms come to about 18 %, and their root sum of squares to
about 10 %.

The model bench takes every term together, because it runs the logic's count and trim on the fitted
blocks and fits the crossover from a step. Its worst error over N = 8, 9, 10 and every band that
can lock each is the figure `bw_err_pct` in the results table of the README.
