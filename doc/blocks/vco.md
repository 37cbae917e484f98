# Oscillator design notes

## Design

The ring has four pseudo-differential stages (`vco_cell`), each a pair of inverters with cross-coupled
keepers of equal size, so that the pair is held in antiphase and each stage gives 45 degrees. The first
stage takes the fourth stage's outputs crossed. The quadrature outputs come from stages 1 and 3 (`ck0`
from ring1p, `ck90` from ring3p, `ck180` from ring1n, `ck270` from ring3n), the divider tap from ring2p,
and the other three nodes drive dummy buffers so that every node sees the same load.

The ring devices are slvt, 64 fins up and 48 fins down at 50 nm. The ring is fed with a current on
`vtail`, and its low threshold keeps `vtail` about 75 mV lower than an lvt ring at the same frequency
(scratch run of the ring at 48 and 36 fins on a forced current, ss_hot, band 15 at 0.7 mA: 0.50
against 0.58 V).
That headroom matters at ss_hot, where the supply is 0.665 V and the top band needs the most current.
When `vtail` comes within about 0.12 V of `vdd`, the current sources leave saturation and the gain
drops. In a scratch DC sweep at ss_hot, the release 0.1 mirrors lost 12 % of their current from 0.5 to
0.55 V on `vtail`.

### Supply current

`vco_vi` sums three shares into `vtail`:

| share | source | at tt, 0.35 V | temperature |
|---|---|---|---|
| bias | `ivco_ref` mirrored 265:64 through a gate filter | 0.34 mA | rises, as `ivco_ref` does |
| threshold | Vgs of an lvt device across 3.625 k x rscale, mirrored 275:64 through a gate filter | 0.32 mA | nearly flat |
| control | slvt device at `vctrl` with 2.5 k x rscale at its source, mirrored 523:128 | 0.2 mA, slope 1.24 mA/V | flat |

Kvco/f is set by the ratio of the control slope to the total current. Only part of the fixed
current now follows `ivco_ref`, which is 1.65 times larger hot than cold, while the threshold share
moves by about 5 % over temperature (about 0.27 mA at ss_cold and 0.29 mA at ss_hot). The ratio
stays between 1.17 and 1.59 /V over the five corners, where release 0.1 spread from 1.46 to 2.66 /V
(scratch DC sweep of the V-I stage alone into 0.45 V on `vtail`, at 0.35 V control, with
`ivco_ref` forced to its value from the bias at each corner). Note that every share scales as
1/rscale, so the ratio does not depend on the resistors' corner. The bias share also lifts the hot
corners, where the ring is slowest at a given current.

The threshold share comes from a Vgs-over-R loop. A sixteenth of `ivco_ref` feeds the drain of `Nthsense`,
and the follower `Nthfollow` holds the gate node at the Vgs that carries that current. The loop
starts from `ivco_ref` alone, so it needs no start-up circuit of its own.

Every PMOS mirror runs at about 1.3 uA a fin or less, half the density of release 0.1, to keep its
saturation voltage low. The control branch carries four times the current that its share needs
(about 49 uA at 0.35 V, tt) into a 128-fin diode, with 64 fins and 2.5 k below it. Its devices keep
the density and its resistor the source voltage of the 16-fin, 10 k branch that it replaced, so Kvco
stays where it was: the band tables of the oscillator bench moved by under 0.4 % at every corner
(Measured figures). The mirror now multiplies the branch's noise current 4.1 times instead of 16.3,
which cuts the share's noise power into `vtail` about four times for 26 uW more at tt.

### Gate filters

The bias and threshold mirrors copy their diodes, and with the bias diode the beta multiplier's
core noise, into `vtail`. A resistor between each diode and its output gate (`Rptat`, `Rfixed`,
40 k x rscale) and a capacitor from that gate to vdd (`Cptat`, `Cfixed`, 12 pF x cscale) take this
noise out above 0.33 MHz at tt (0.23 MHz at ss and 0.52 MHz at ff). The capacitors go to vdd, so
that each gate follows the supply and the mirrors keep their supply rejection above the corner.
Above the corner a filter resistor's own noise at the gate goes as 1 / (R C^2), so C is as large as
the start-up allows.

A transmission gate across each resistor shorts it while `hold` is high, and an inverter in the
stage makes `holdb`. The filters are therefore bypassed through the bias state, the preset, the
band search and the gain count, and they open when the logic releases the loop. Both switch
devices are lvt, 32 fins at 20 nm, about 250 ohm at tt at the mid-rail gate level, under the 80 uA
diode's 1/gm of about 0.7 k, and equal in size so that their channel charge cancels in part when
the gate opens.

With the bypass on, each capacitor hangs on its diode node. After power-up, or when `pd` falls,
`ivco_ref` must first pull the bias capacitor down from vdd by the diode's Vsg, and the threshold
loop then does the same for its own. Both diodes therefore carry 80 uA (`Nivco` in `bias` is 32
fins, `Nrefdiode` and `Nthdiode` 64 fins, `Rth` 3.625 k with a 32-fin follower), four times the
current of the first design, whose mirrors of 17 allowed only 3 pF with 160 k. A scratch transient
of `bias` and `vco_vi` with hold high, vctrl 0.35 V and `vtail` held at 0.44 V, from a 10 ns
supply ramp, put the stage's current within 0.1 % after 140 ns at tt, 217 ns at ss_cold and 89 ns
at ff_hot. The BIAS state lasts 100 reference cycles (250 ns) so that the stage settles within it
at every corner. With the first design's 40 cycles the model bench read the counted gain 6.75 %
off the local slope at ss_cold, and 5.05 % with 100, because the gain counts no longer see the
filters settle. The two diodes add about 0.12 mA at tt.

When hold falls, the switches' charge steps the output current, and the gates' leakage, which
now flows through 40 k, moves it on to a settled offset with the filter's time constant. The model
bench fits both at each corner from a block run of `bias` and `vco_vi` with `vtail` held at its
mean in oscillation at the band-table point nearest 3.2 GHz (`benches/model_release.sp`). The
offset on vctrl is the current over the stage's control slope into the same `vtail`, which is how
the model applies it. In the model bench runs on the final stage the step at the fall was -113
to +87 nA, the settled offset -55 to +1 nA and the time constant 313 to 706 ns over the five
corners, all under 0.02 % of the current.

### Noise of the V-I stage

The noise bench (`doc/blocks/noise.md`) measures each share's noise into `vtail` with hold low.
At tt on 02a1f27 the shares at 1 MHz were, in A^2/Hz: bias core 4.3e-21, bias share 2.2e-21,
threshold share 2.3e-21 and control share 2.9e-22, against 4.6e-20, 1.4e-21, 1.6e-21 and 1.0e-21
before the filters (noise bench on f8c2990). In the bias and threshold shares the filter
resistors are now the largest part, and in the control share the control diode `Nvidiode`. Through
the loop the stage's shares come to 0.94 ps (bias core), 0.83 ps (bias), 0.84 ps (threshold) and
1.01 ps (control), and the whole estimate to 2.28 ps against 12.84 ps before.

The first design (160 k and 3 pF, diodes at 20 uA) was measured with a scratch `.noise` run of
`bias` and `vco_vi` at tt (vctrl 0.307 V, `vtail` held at 0.4378 V, hold low). Each filter
resistor's own noise at its gate (5.1e-8 V/sqrt(Hz)) was then larger than the noise of its diode
node (3.1e-8 V/sqrt(Hz) at `ivco_ref` and 7.6e-9 V/sqrt(Hz) at `thmirror` at 10 MHz), and the two
resistors carried about 60 % of the stage's jitter. That stage gave 2.89 ps in the noise bench's
arithmetic (design notes, Noise).

### Band bank

Each ring node carries a `vco_bank` of slvt PMOS gate capacitors. The gate is on the ring node and the
source and drain form the plate, which a PMOS switch ties to `vdd`. A high band bit opens its switch and
takes its capacitor out, so band 15 is the fastest. The four switched capacitors are binary (10, 20, 40
and 80 fins at 100 nm length, about 0.2 fF a fin), and a fixed 34-fin capacitor sets the top band.
The largest steps come at the top of the table, and they are largest at ff_cold.

A plate whose switch is off is held by a keeper, an lvt NMOS of one fin at 200 nm from the plate to
the bank's own ring node, whose gate is the band bit. The keeper is off while the bit is low, and
while the bit is high it conducts whenever the node is low. The open plate therefore sits between the
rails (0.01 to 0.38 V at tt and ss_hot) at a level that does not depend on the code's history. Without
it the plate floated, swung above vdd and kept its level for over 100 ns after the bit switched. The
keeper leaves the open capacitor a little in, so the top band runs about 2.7 % slower at tt than with
a floating plate, and the fixed capacitor was reduced from 40 to 34 fins to win this back.

You can check the history with `make vco-history CORNER=tt`. It runs bands 12 to 15 at 0.35 V once
with bits 3 and 2 switched 8 ns before the first band and once with them held from the start, and it
fails when a band differs by more than 0.05 %.

The bank is built from gate capacitance on purpose. An ideal capacitor follows `cscale` (0.8 at ff,
1.2 at ss), which moves the slow bands the same way as the fast devices. The gate capacitance of the
PDK goes the other way (about 1.35 times typical at ff and 0.78 times at ss), so it cancels part of
the current's spread. Note that this relies on the predictive models' oxide corners, and that the
bank does not scale with `cscale`.

## Measured figures

All figures come from the schematic, measured by the oscillator bench
(`signoff sim signoff/legpll.toml vco --corner C -D wl=W`) on the stage with the gate filters, in
the calibration state. Steps and spans are the band plan's limits of at most 5.5 % and at least
8 %. The power is that of the oscillator supply (ring, V-I and the eight buffers) at the table point
nearest 3.2 GHz.

| corner | wl | f_low_ghz | f_high_ghz | overlap_min_pct | step_max_pct | span_min_pct | power_ring_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.727 | 5.236 | 69.6 | 4.32 | 13.5 | 0.857 | 131 |
| ss_hot | 1 | 2.679 | 4.625 | 67.1 | 3.69 | 10.1 | 0.671 | 82 |
| ss_cold | 1 | 2.569 | 5.032 | 77.2 | 4.20 | 17.7 | 0.697 | 82 |
| ff_hot | 1 | 2.855 | 5.374 | 58.1 | 4.38 | 9.83 | 1.290 | 85 |
| ff_cold | 1 | 2.659 | 5.741 | 69.3 | 5.29 | 16.5 | 1.176 | 96 |
| tt | 2 | 2.376 | 4.780 | 61.5 | 6.27 | 14.3 | | 94 |
| ss_hot | 2 | 2.345 | 4.230 | 57.6 | 5.17 | 10.7 | | 90 |
| ss_cold | 2 | 2.230 | 4.552 | 71.0 | 6.08 | 18.6 | | 97 |
| ff_hot | 2 | 2.500 | 4.959 | 47.7 | 6.32 | 10.5 | | 94 |
| ff_cold | 2 | 2.304 | 5.222 | 62.5 | 7.37 | 17.5 | | 104 |
| ss_hot, rscale and cscale 0.8 | 2 | 2.831 | 4.777 | 43.2 | 4.76 | 6.9 | | 92 |
| ff_cold, rscale and cscale 1.2 | 2 | 1.723 | 4.159 | 65.6 | 7.81 | 21.0 | | 96 |

The `wl = 1` rows come from the earlier bank (8-fin units, 34-fin fixed capacitor, floating plates).
The `wl = 2` rows come from the present bank (10-fin units, 34-fin fixed capacitor, plate keepers)
with a 1.5 ns plateau (vco bench, scratch runs `build/osc/m_*` on this bank, schematic), and the last
two rows are crossings outside the sign-off. Their power column was not read out. The rows `osc_low`,
`osc_high` and `band_overlap` are met at every one of them. The tightest ends are `osc_high` at
ff_cold with slow passives (4.159 GHz) and at ss_hot (4.230 GHz), and `osc_low` at ss_hot with fast
passives (2.831 GHz). The largest step is 7.37 % at ff_cold (7.81 % with slow passives), above the
band plan's 5.5 %, and the smallest overlap is 43.2 %. The lock-point table below and the model's
counted gains were made on the earlier bank and were not run again.

### Gain at the lock points

You can find the lock point from the band table. Band search keeps the fastest band whose 0.25 V
frequency is at most the target less 15 % of its span, and lock falls where a quadratic through the
band's three points crosses the target. The local slope is that quadratic's slope at the lock
point, and the counted slope is the one between the two taps that bracket it. The table was made
before the gate filters were added, and the band tables have moved by under 0.4 % since (Measured
figures). The model bench gives the present counted gains (design notes, Oscillator gate filters).

| corner | N | band | lock (V) | Kvco (GHz/V) | Kvco/f (1/V) | counted against local |
|---|---|---|---|---|---|---|
| tt | 8 | 4 | 0.307 | 2.47 | 0.773 | -0.1 % |
| tt | 9 | 8 | 0.285 | 2.80 | 0.776 | -0.4 % |
| tt | 10 | 10 | 0.331 | 2.85 | 0.711 | +0.2 % |
| ss_hot | 8 | 6 | 0.285 | 1.87 | 0.583 | -0.1 % |
| ss_hot | 9 | 9 | 0.323 | 1.97 | 0.547 | +2.3 % |
| ss_hot | 10 | 13 | 0.279 | 2.11 | 0.527 | -1.5 % |
| ss_cold | 8 | 6 | 0.298 | 3.05 | 0.954 | +0.1 % |
| ss_cold | 9 | 9 | 0.308 | 3.29 | 0.913 | +0.1 % |
| ss_cold | 10 | 12 | 0.309 | 3.56 | 0.889 | -0.2 % |
| ff_hot | 8 | 3 | 0.295 | 1.94 | 0.606 | -0.1 % |
| ff_hot | 9 | 6 | 0.329 | 2.07 | 0.574 | +0.4 % |
| ff_hot | 10 | 9 | 0.322 | 2.21 | 0.552 | +1.0 % |
| ff_cold | 8 | 4 | 0.307 | 3.05 | 0.954 | +0.0 % |
| ff_cold | 9 | 7 | 0.314 | 3.28 | 0.912 | +0.1 % |
| ff_cold | 10 | 10 | 0.289 | 3.62 | 0.905 | -0.1 % |

Kvco/f runs from 0.527 to 0.954 /V over the chosen bands, a ratio of 1.81 against the 2.2 that the
trim can absorb, and its geometric middle is 0.71 /V. Over every band whose range holds 3.2, 3.6 or
4.0 GHz the ratio is 2.10 (0.465 to 0.976 /V). The hot corners sit low and the cold corners high.
The tuning curves are nearly straight, so the counted slope stays within 2.3 % of the local slope.
At `wl = 2` the same count over all five corners gives 0.513 to 0.958 /V, a ratio of 1.87.

### Loop filter

The filter (`lpf`) is 3.8 k x rscale in series with 20 pF x cscale, with 1.1 pF x cscale on `vctrl`.
The zero is at 2.1 MHz and the pole at 40 MHz at tt. With the lock-point gains above and a pump
current of 20 uA x 1.076^trim x VDD/0.7 (1.086 times that at ff_hot), the linear loop puts 6 MHz
at these trim codes:

| corner | code for 6 MHz, N = 8, 9, 10 | phase margin (deg) |
|---|---|---|
| tt | 6.6, 6.5, 7.7 | 62 to 63 |
| ss_hot | 11.7, 12.5, 13.0 | 64 |
| ss_cold | 4.9, 5.5, 5.9 | 64 |
| ff_hot | 7.0, 7.7, 8.3 | 56 |
| ff_cold | 1.9, 2.5, 2.7 | 56 |

Every case lies between codes 1.9 and 13.0, which leaves about two codes at each end for the spread
of the pump's own gain. A pump gain 8.6 % off either way at every corner moves the range to 1.0 to
14.1. The preset taps (about 1 k) settle onto C1 with a time constant of 29 ns at
ss, so 64 reference cycles hold 5.6 time constants.

### Band table at tt

Frequencies are in GHz, and Kvco is the slope between 0.25 and 0.45 V (vco bench, tt, `wl = 1`).

| band | 0.25 V | 0.35 V | 0.45 V | Kvco (GHz/V) |
|---|---|---|---|---|
| 0 | 2.727 | 2.952 | 3.176 | 2.25 |
| 1 | 2.798 | 3.030 | 3.259 | 2.31 |
| 2 | 2.880 | 3.117 | 3.353 | 2.36 |
| 3 | 2.964 | 3.206 | 3.444 | 2.40 |
| 4 | 3.061 | 3.313 | 3.559 | 2.49 |
| 5 | 3.160 | 3.414 | 3.662 | 2.51 |
| 6 | 3.263 | 3.524 | 3.782 | 2.60 |
| 7 | 3.370 | 3.636 | 3.897 | 2.64 |
| 8 | 3.505 | 3.784 | 4.055 | 2.75 |
| 9 | 3.635 | 3.914 | 4.187 | 2.76 |
| 10 | 3.771 | 4.059 | 4.341 | 2.85 |
| 11 | 3.912 | 4.206 | 4.489 | 2.89 |
| 12 | 4.081 | 4.384 | 4.678 | 2.98 |
| 13 | 4.245 | 4.552 | 4.847 | 3.01 |
| 14 | 4.427 | 4.741 | 5.045 | 3.09 |
| 15 | 4.615 | 4.931 | 5.236 | 3.10 |

### Band tables at the limiting corners

ss_hot sets `osc_high`, ff_hot sets `osc_low` and ff_cold sets the top step and the highest
frequency (vco bench, `wl = 1`).

| band | ss_hot 0.25 V | ss_hot 0.45 V | ff_hot 0.25 V | ff_hot 0.45 V | ff_cold 0.25 V | ff_cold 0.45 V |
|---|---|---|---|---|---|---|
| 0 | 2.679 | 3.012 | 2.855 | 3.213 | 2.659 | 3.197 |
| 1 | 2.743 | 3.080 | 2.933 | 3.300 | 2.735 | 3.292 |
| 2 | 2.811 | 3.158 | 3.022 | 3.399 | 2.827 | 3.398 |
| 3 | 2.885 | 3.234 | 3.113 | 3.496 | 2.920 | 3.506 |
| 4 | 2.967 | 3.331 | 3.218 | 3.613 | 3.029 | 3.636 |
| 5 | 3.050 | 3.414 | 3.323 | 3.725 | 3.140 | 3.760 |
| 6 | 3.136 | 3.510 | 3.437 | 3.850 | 3.260 | 3.900 |
| 7 | 3.226 | 3.600 | 3.554 | 3.972 | 3.388 | 4.043 |
| 8 | 3.337 | 3.733 | 3.697 | 4.133 | 3.541 | 4.224 |
| 9 | 3.443 | 3.834 | 3.836 | 4.274 | 3.695 | 4.390 |
| 10 | 3.552 | 3.954 | 3.985 | 4.436 | 3.859 | 4.579 |
| 11 | 3.665 | 4.066 | 4.140 | 4.594 | 4.034 | 4.769 |
| 12 | 3.796 | 4.214 | 4.320 | 4.787 | 4.242 | 5.003 |
| 13 | 3.925 | 4.339 | 4.497 | 4.967 | 4.449 | 5.226 |
| 14 | 4.061 | 4.486 | 4.694 | 5.173 | 4.685 | 5.484 |
| 15 | 4.201 | 4.625 | 4.893 | 5.374 | 4.930 | 5.741 |

### Quadrature

The quadrature bench gives `quad_error_ps` = 0.0014 ps at tt (`wl = 1`), worst over the five bands
that reach 3.2 GHz. The error stays this small because every ring node carries the same bank and
buffer, and the prescaler sits behind the tap buffer.

## Quadrature mismatch run

The mismatch run (`quad_mc`, tt only) holds the quadrature outputs to the specification's 4 ps with
a threshold offset on the ring's devices. Every transistor of the four ring cells, the eight band
banks and the eight output buffers (the four outputs, the divider tap and the three dummies) gets a
`delvtrand` drawn with a sigma of 10 mV over the square root of its fins. Each instance has a draw of
its own. Before the draw the bench gives every instance a copy of its cell named after the instance
(for example `vco_cell_xstage1` or `outbuf_xbuf90`), and a device's draw is keyed by the seed, the
copy and the device. The V-I stage and the bias feed the four stages alike through `vtail`, and the
prescaler sits behind the tap buffer, so these carry no draw. The 32 seeds are mc01 to mc32, the
names of the pump mismatch run, and a seed gives the same draw whenever you run it.

The run uses band 7, the band that the logic's cold start keeps for N = 8 at tt (model bench in the
CI run on 80c7987, lock at 0.3532 V, and the noise bench picks the same band). Of the four bands
that reach 3.2 GHz, band 7 also has its control voltage nearest the middle of 0.25 to 0.45 V (the
quadrature bench puts bands 5 to 8 at 0.440, 0.391, 0.353 and 0.276 V). The bench first runs three
undrawn oscillators at 0.25, 0.35 and 0.45 V in one deck and sets the control where the line
between the two points around 3.2 GHz meets it. At tt they read 2.951, 3.193 and 3.434 GHz, which
gives 0.3528 V.

Each seed then runs in a deck of its own (`benches/quad_mc.sp`) with the quadrature bench's
oscillator, bias, code drivers, prescaler and 20 fF stubs, for 3.0 ns at a 1 ps step, four decks
side by side. The rising
edges after 1.5 ns give the four spacings from `ck0` to `ck90`, `ck180`, `ck270` and back to `ck0`,
each averaged over the cycles read and compared with a quarter of that seed's own period, with the
measurement of the quadrature bench. A seed's figure is the worst of its four spacing errors, and
`quad_error_ps` is the worst over the seeds. `sigma_ps` is the standard deviation of all 128 signed
spacing errors. In a 6 ns scratch run of mc03 every spacing came within 0.005 ps of its value from
3 to 6 ns by the third cycle (1.17 ns), so the 1.5 ns settling of the quadrature bench is kept.

| figure | value |
|---|---|
| `quad_error_ps` | 2.298 ps at mc18 (`worst_seed` 18), against 4 ps |
| next worst seeds | mc30 2.254 ps, mc31 2.131 ps, mc16 2.082 ps |
| `sigma_ps` | 0.911 ps |
| frequency of the seeds | 3.191 to 3.208 GHz |
| CPU | 318 s (user plus sys of `signoff sim`), about 9 s a seed and 34 s for the control |

These figures come from the schematic (`signoff sim signoff/legpll.toml quad_mc --corner tt` on
fdfcda2, `wl = 2`). An earlier run of the same code read the same figures in 351 s with other work
on the machine.

### What sets the error

The output buffers set most of it. Scratch runs of the bench's deck and code of fdfcda2, each with one group
of the seed's draws, gave these worst spacing errors (ps):

| seed | ring cells | banks | buffers | all drawn |
|---|---|---|---|---|
| mc18 | 0.272 | 0.025 | 2.232 | 2.298 |
| mc30 | 0.269 | 0.015 | 1.998 | 2.254 |
| mc24 | 0.743 | 0.003 | 1.357 | 1.846 |

A one-sigma offset on a single device of the `ck0` buffer moved its rising edge by 0.69 ps for
`Ninn` (4 fins), 0.15 ps for `Noutp`, 0.10 ps for `Ninp` and 0.02 ps for `Noutn` (scratch runs, the
undrawn oscillator read 0.000 ps). The first stage trips on the ring's reduced swing, so the
pull-down's threshold moves the trip point along a slow edge. A spacing is the difference of two
buffers, which gives about 1.0 ps of sigma from the buffers alone against the 0.91 ps drawn. If
more margin is needed, a wider first stage is where it comes from.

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
| vco bench, all corners (release 0.1 sizes) | Kvco/f 0.35 /V at ss_hot and 1.2 to 1.65 /V cold, 4.7 times | the fixed share followed `ivco_ref` (1.65 times hot against cold) while the control slope is set by a resistor, and at ss_hot the mirrors left saturation | threshold share added, ring devices and mirrors resized (next rows) |
| scratch V-I sweep, five corners (release 0.1 sizes) | control slope over total current 1.46 /V at ss_hot and 2.66 /V at ss_cold, and the output fell 12 % from 0.5 to 0.55 V on `vtail` at ss_hot | the same | the same |
| scratch ring on a forced current, ss_hot | the top band needed 0.55 to 0.6 V on `vtail` from a 0.665 V supply | lvt ring devices | slvt ring devices, 75 mV lower |
| scratch vco bench, five corners, threshold and control shares only | ss_hot at `wl = 2` reached 4.085 GHz, and the top step at ff_cold was 5.71 % | no share rose with temperature, and the 25-fin fixed capacitor left the top step large | bias share added back, fixed capacitor 32 fins |
| scratch vco bench, five corners, 45 % bias share | ss_hot at `wl = 2` reached 4.114 GHz, the Kvco/f ratio was 2.20 and the ss_hot span 8.9 % | the mirrors at 2.5 uA a fin were still in triode at ss_hot, and the larger bias share lowered the hot gain | mirrors at half the density, ring devices 64 and 48 fins, bias share 40 % |
| scratch vco bench, ff_hot | band 0 at 0.25 V reached 3.04 GHz | the wider ring devices added node capacitance and narrowed the bank's range | bank units of 8 fins and a 34-fin fixed capacitor |

## Testbenches and CPU time

The oscillator bench runs the whole table in one transient. The supplies ramp from 0 in 100 ps, and
after 2 ns the band counts up from 0 to 15 through real code drivers while the control steps through
0.25, 0.35 and 0.45 V. Each point is held for 1.5 ns and measured over the last 1.15 ns, and a frequency needs two edges of
one direction, so bands down to 1.3 GHz can be read. The run takes
70 to 131 s of CPU a corner on this machine (Measured figures).

Every deck that runs the oscillator holds `hold` high, in the calibration state. Because its
supplies ramp from 0 and the bypassed filter capacitors would take up to 300 ns to slew, the bench
first finds both filter nodes in an operating point of `bias` and `vco_vi` at the corner
(`benches/vco_vi_op.sp`, 0.2 s) and starts them there with `.ic`, at that voltage less vdd, since each
capacitor goes to vdd. The quadrature bench, the model's band runs and the loop bench's oscillator
and whole-loop runs start them the same way. A `.ic` on a node that does not exist fails the run.

The quadrature bench first runs a cheaper pass of every band at 0.25 and 0.45 V only. It then runs each
band that reaches 3.2 GHz for 3.0 ns at a 1 ps step and measures from 1.5 ns.
