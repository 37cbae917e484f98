# Charge pump and bias notes

## Design

The pump (`cp_pump`) steers its currents at the output. The up source and the down sink always
conduct, and the up and down switches route them either to `out` or, through a steering switch
each, into `rep`, which the amplifier holds at `out`. An idle pump (`hold` on the PFD) sends both
currents into `rep`, and the idle `pu` and `nd` sit at the output's voltage.
The down sink is a fixed half (`Nhalf`, set from a quarter-current branch through `vbn`) in
parallel with the injecting transistor `Ninj`. The replica branch copies the up source, the fixed
half and both switches (held on) and leaves the residue to the stealing transistor `Nsteal`.
`cp_amp` drives `ctl`, the common gate of the stealing and injecting pair, so that `rep` equals
`out`. The replica then sees the same drain voltages as the output, and the down current equals the
up current whatever the output conductance at that control voltage. With both sides idle `rep`
takes both up currents and gives both down currents, and with both on it carries the replica alone,
so the balance (2 Isteal = Icp) is the same in both states. A state with one side alone has no
balance, so the benches read the pump with both sides alike: the up current with up alone, which no
idle current reaches, and the down current as the up current less the net current into `out` with
both on.

`cp_amp` is a single stage with complementary input pairs. The n pair works from mid range up and
the p pair from mid range down, and their mirror loads share the output node. It biases itself from
a resistor. Since the mismatch redesign both sides of `rep` are cascoded, so `rep` is a second
high-impedance node inside the amplifier loop. The loop is compensated as a two-stage amplifier: a
Miller capacitor (0.7 pF x cscale, in series with 3.5 k x rscale) across the stealing stage, from
`ctl` to `rep`, in `cp_pump`, and 0.2 pF on `ctl` against the edges coupled from the injector's
drain. 0.1 pF from `rep` to vss holds `rep` through a one-sided pulse, which takes its side's current
off `rep` for the pulse's length; without it `rep` swung on its own few fF, the idle `pu` and `nd`
followed, and the next edge shared the difference with `out`. The
pump bench reads the loop gain by Tian's double injection at the amplifier's input, the one wire that
every path of the loop crosses.

The matched devices at `vbp` and `vbn` (the up source and its replica, the fixed halves, the
stealing and injecting pair, and the diodes and quarter branch that bias them) are sized for the
mismatch run: 256 to 1024 times the fins of release 0.2 at the same current (up sources and their
replica 18432, fixed halves 7168, stealing and injecting pair 6144), in sram thresholds, so that they
sit in weak inversion about 0.23 V from their rail at tt (section Mismatch run). Their cascodes are
576 fins at 80 nm. Since the idle `pu` and `nd` sit at `out`, the cascodes' drains trade no charge
with `out` that follows the control voltage, so they can be as wide as their offsets need. They take
their gates from two lvt diodes, `vcp` and `vcn`, at the cascodes' current a fin, each held by
0.4 pF to its rail against the edges that reach it through the cascodes' overlap. The down side has
one shared slvt cascode above the fixed half and the injector, output and replica alike.
The cascodes of the output and replica branches, and the diode-side cascodes that set their
sources' drain voltage, are 80 nm long (section Charge a cycle). A
`.nodeset` on `vbp` and `vcp` starts a single pump's operating point near the working bias, and the
pump bench's DC sweep and loop-gain run start from a power-up run of their own deck (120 and 160
ns), every node set from its end and solved with a 10 G shunt on every node. The mismatch run sets
every seed's nodes from one nominal pair's power-up. Without these the operating points fail at
ss_cold and ff_cold (design notes, Pump mismatch).

The current path from `icp_ref` to the up source is a chain of three mirrors: the reference diode
into trim stage A, stage A's n diode into trim stage B, and stage B's p diode (`vbp`) into the up
source, its replica and the quarter-current branch. Every mirror device has an slvt cascode on top,
with the cascode gate tied to the mirror gate. Both sides of each mirror then see the same drain
voltage, so the ratio no longer depends on how far a weak-inversion diode's drain voltage sits
from the output's. The first mirror (reference diode into the stage A output) uses rvt devices,
which put 0.17 V across the mirror device, clear of its triode edge at 105 C. The n mirror (stage A
diode into the stage B output) and the output mirror use lvt devices. The output needs the headroom
for its switch and cascode at the 0.45 V end, and an nmos_rvt n mirror stopped the bias bench's
operating point at zero supply at the cold corners.

The cascodes have twice the fins of their mirror device in the first two mirrors, which keeps the mirror
device further from its triode edge. The mirror at `vbp` has one-to-one cascodes, because the up
cascode's drain is the switched node `pu`, which idles at `rep` and steps on an edge only by the
amplifier's offset (section Charge a cycle).

In release 0.2 the mirror at `vbp` carried at most about 1.1 uA a fin (72-fin up source). Between the 0.665 V
supply and a `pu` of about 0.42 V there is room for only one of the up source and its cascode to
be saturated. The up source works in triode, the same on both sides, and the cascode must stay
saturated. At twice that density (36 fins) vbp fell to 0.31 V at code 15 with slow, hot devices and
low resistors, the cascode left saturation, and the code 15 step read 4.35 % short.

Each stage switches fins on its output (trim1, trim3) and on its diode (trim0, trim2), so the gains
multiply and the steps are geometric. Every switched segment has its own cascode and is switched at
that cascode's drain. A shared cascode would change its current density with the code and move the
mirror drains with it, which took the trim ratio error to 4.15 % (cp bench, ss_hot).

| stage | base fins | segment | ratio when set | against 1.076^n |
|---|---|---|---|---|
| reference diode | 16 (rvt) | none | none | none |
| A output | 39 (rvt) | 6 on trim1 | 45/39 | -0.34 % |
| A diode | 25 (lvt) | 2 dropped on trim0 | 27/25 | +0.37 % |
| B output | 24 (lvt) | 19 on trim3 | 43/24 | -0.28 % |
| B diode | 14848 (sram) | 5120 dropped on trim2 | 19968/14848 (78/58) | +0.32 % |
| up source and replica | 18432 (sram) | none | none | none |

The nominal gain at code 0 is 39/16 x 24/27 x 18432/19968 = 2.0, so Icp is 20 uA x 1.076^trim from the
10 uA reference.

## Bias

The bias holds a beta multiplier with a start-up inverter for `ivco_ref`. `icp_ref` is `vref`
forced across 17.31 k x rscale by a two-stage amplifier and an n follower, and copied by an
identical degenerated follower whose drain is `icp_ref`. The sense follower's drain sits on a copy
of the pump's cascoded reference diode, so both followers see one drain voltage. `pd` high parks
every mirror and opens the divider and the bias of `vzero`.

`vref` is 0.173 V at tt. 70 % of it comes from VDD through a 428.6 k and 106.1 k divider and
30 % from `vzero` through 635.7 k, all scaled by rscale. `vzero` is a single-fin nmos_lvt diode of
200 nm length at about 3 uA, near its zero-temperature point, and moves by about 1 % over the five
corners. icp_ref x rscale therefore follows 0.75 of a supply step. The supply alone would move it by
exactly 5 % at the ss and ff corners, the full width of the review rows, so a fully proportional
reference failed one end whatever the circuit did.

Note that Icp R no longer goes exactly with VDD. The gain count over the ratiometric taps still
cancels the VDD share, and what is left is a bandwidth term of +1.3 % at ss (0.665 V) and -1.1 to
-1.4 % at ff (0.735 V), measured as icp_ref x rscale / VDD against tt in the bias runs below.

## Measured figures (schematic)

Every figure below comes from the schematic through `signoff sim signoff/legpll.toml BENCH
--corner CORNER`. The pump figures are at the sign-off's wl = 2 and the bias figures at wl = 1.
Only the loop margin depends on the wire loads; the currents come from DC runs.

Pump bench `cp`, nominal code 10, currents at 0.35 V, wl = 2, on ef612b9 (margin the worst over codes
10, 0 and 15 at 105 C and over code 10 elsewhere; CPU with five corners side by side):

| corner | mismatch_pct | pm_min_deg | up, uA | down, uA | icp_t0_ua | icp_t8_ua | icp_t15_ua | trim_ratio_err_pct | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.012 | 90.9 | 41.97 | 41.97 | 20.35 | 36.40 | 60.84 | 0.46 | 106 |
| ss_hot | 0.086 | 82.7 | 35.12 | 35.13 | 17.42 | 30.56 | 50.27 | 2.36 | 138 |
| ss_cold | 0.006 | 97.1 | 33.27 | 33.27 | 16.12 | 28.85 | 48.28 | 0.39 | 122 |
| ff_hot | 0.057 | 68.6 | 57.26 | 57.28 | 28.34 | 49.80 | 82.10 | 2.19 | 107 |
| ff_cold | 0.006 | 96.9 | 54.02 | 54.02 | 26.17 | 46.84 | 78.39 | 0.39 | 95 |

At ss_hot and ff_hot the margin is least at code 0 at 0.45 V with both idle (82.7 and 68.6 degrees),
where 1/gm of the stealing transistor (4.8 k) lies above the Miller resistor's 3.5 k and the zero
moves into the right half-plane. Elsewhere it is least at 0.45 V or 0.30 V with both on. The both-idle
and both-on sites differ, because the idle currents load `rep` in one state and not in the other.

The same bench at the crossings of the ranges (`make crossings CROSSING_BENCHES=cp,bias,pfd,preset`
on a77bc39, wl = 2, `doc/crossings.md`):

| crossing | mismatch_pct | pm_min_deg | trim_ratio_err_pct | charge_static_ps |
|---|---|---|---|---|
| ss_hot, rscale and cscale 0.8 | 0.102 | 78.4 | 1.64 | 1.08 |
| ff_cold, rscale and cscale 1.2 | 0.006 | 100.8 | 0.37 | 3.14 |
| ss_cold, vdd 0.735 V | 0.006 | 100.2 | 0.38 | 3.11 |
| ff_hot, vdd 0.665 V | 0.114 | 70.1 | 2.39 | 1.32 |

Bias bench `bias`, 10 ns supply ramp through 2 ohm:

| corner | startup_ns | icp_ref_ua | ivco_ref_ua | icp_ref_x_rscale_ua | power_bias_uw |
|---|---|---|---|---|---|
| tt | 11.9 | 10.00 | 20.56 | 10.00 | 53.0 |
| ss_hot | 13.3 | 8.02 | 21.50 | 9.63 | 48.5 |
| ss_cold | 13.9 | 8.02 | 12.87 | 9.63 | 34.2 |
| ff_hot | 10.9 | 12.98 | 35.10 | 10.39 | 87.9 |
| ff_cold | 10.7 | 12.95 | 20.76 | 10.36 | 61.8 |

`power_bias_uw` counts the bias supply and the two reference branches it sinks. `ivco_ref` spans
12.9 uA (ss_cold) to 35.1 uA (ff_hot). That is the beta multiplier's nature (its current goes as
temperature over R in weak inversion), and the band bank has to cover it.

Pump gain Icp/icp_ref at codes 0, 8 and 15, from `icp_t0_ua`, `icp_t8_ua` and `icp_t15_ua` of the
pump bench over `icp_ref_ua` of the bias bench at the same corner:

| corner | code 0 | code 8 | code 15 |
|---|---|---|---|
| tt | 2.030 | 3.626 | 6.044 |
| ss_hot | 2.052 | 3.655 | 6.045 |
| ss_cold | 2.008 | 3.589 | 5.989 |
| ff_hot | 2.081 | 3.709 | 6.150 |
| ff_cold | 2.024 | 3.619 | 6.043 |

The gain moves by 3.6 % of its tt value at code 0 (ss_cold to ff_hot), 3.3 % at code 8 and 2.7 % at
code 15, and stays within 2.5 % of tt at every code. Twice the fins on the `vbp` cascodes alone gave
2.7 % at code 0 but shared too much charge at `pu` (see the failures below). The uncascoded chain of release 0.1 moved by
14.9 % (1.842 at ss_cold to 2.134 at ff_hot), because each of its three mirrors followed the gap
between a diode's drain voltage and its output's, which changes with threshold and supply.

Other checks, run by hand outside the benches:

- Power-down at tt: 17 nA out of `icp_ref` and under 1 nA out of `ivco_ref`, but 12 uA still
  flows from the bias supply through the start-up pull-up, which fights the power-down pull-down
  on `sense`. A series switch in the pull-up removed it (43 nA) but broke the operating point of
  the pump bench's loop-gain deck at ss_cold and ff_cold, so it was taken out again. This is open.
- Locked-PFD pulses at tt, code 10 (scratch deck of bias and `cp`, up and down together for 60 ps
  at 400 MHz, `out` held, charge taken over the last 40 cycles of 400 ns). The net charge into
  `out` is 0.050, 0.028, -0.001 and -0.062 fC a cycle at 0.25, 0.29, 0.35 and 0.45 V, against
  0.064, 0.043, 0.017 and -0.034 fC for the release 0.1 pump in the same deck. 0.06 fC is 1.5 ps of
  static phase error at 41.6 uA.
- Loop bench at tt and ss_cold, run on a copy of the tree whose configuration also lists
  `cal_flop`, against the release 0.1 pump, amplifier and bias in the same copy. The static phase
  error is 1.61 ps at tt (2.22 ps before) and 2.27 ps at ss_cold (3.48 ps before). `loop_lock` is met
  at tt and missed at ss_cold, as before. The ten-cycle run with a 31 ps late reference moves
  `vctrl` by -0.004 mV at tt (-0.070 mV before) and by +0.107 mV at ss_cold (+0.045 mV before), so
  that check has less margin with this pump.
- Idle pump leakage into `out` was measured on the release 0.1 pump only (30 pA at ff_hot and
  140 pA at ss_hot).
- Loop bench at tt, wl = 2, on copies of the tree with the 36-fin and the 72-fin up source. Both
  locked. The static phase error is 1.35 ps with the 72-fin source against 1.28 ps, the spur
  -93.6 against -94.0 dBc, the model error 2.8 against 2.4 %, and the ten-cycle runs take -1.112
  and -0.349 mV of charge off the filter against -1.110 and -0.348 mV. A scratch deck of four
  pumps with bench drivers in place of the detector (60 ps pulses at 400 MHz, tt, wl = 2) put
  0.05 to 0.08 fC a cycle more into `out` with the 72-fin source. The drivers' own skew sets that
  deck's absolute figures, so only the difference is read from it.

## Mismatch run

The mismatch run (`cp_mc`, tt, code 10) draws a threshold offset on every transistor of the bias,
the pump and its amplifier, 10 mV over the square root of the fin count, for 32 named seeds. The
CSI loop cancels only what the output and the replica share, so every pair of an output device and
its replica copy adds its own offset. The budget is one sigma on one device at a time, rss over each
pair (`make cp-budget` at tt, doc/cp_budget.md), for the release 0.2 pump and for the pump since
5721709.

| pair | release 0.2: fins | share at 0.35 V | since 5721709: fins | share at 0.35 V |
|---|---|---|---|---|
| stealing and injecting pair | 6 | 4.30 % | 768 (sram, 80 nm) | 0.97 % |
| up sources | 72 | 3.05 % | 4608 (sram) | 0.74 % |
| fixed halves | 14 | 4.15 % | 1792 (sram) | 0.56 % |
| shared down cascode | none | | 20 | 0.35 % |
| up cascodes | 72 | 0.39 % | 72 | 0.21 % |
| amplifier | 2 to 4 | 0.26 % | 2 to 4 | 0.05 % |
| switches and the rest | | under 0.03 % | | under 0.01 % |
| total | | 6.73 % | | 1.40 % |

The release 0.2 pump read 6.62 % sigma and 12.08 % worst (mc28). The pump since 5721709 reads 1.30 %
sigma and 2.96 % worst (mc28, attempt 2 in the design notes), against 2 % for the worst of the run,
which needs about 0.86 % sigma. Each share goes as gm/I times 10 mV over the square root of the fins,
and gm/I stays near 20 to 30 /V because the 0.25 V of headroom keeps every device near weak
inversion, so only area helps. The pair's 768 fins carry more of the down current than the halves,
and its share is the largest; the shared down cascode, whose offset moves the sinks' drains, comes
next after the three mirror pairs. Attempt 3 (design notes) took 4 times the pair (3072 fins), twice
the up sources (9216) and halves (3584), and 80 fins of down cascode. Its budget (make cp-budget on
7b97a1b, not committed) gave 0.54, 0.53, 0.39 and 0.09 % for those pairs and 0.88 % in all, and the
run read 1.85 % worst and 0.88 % sigma, which meets the row; but the loop's static phase error rose
by 2 to 3.5 ps at three corners and to 9.71 ps at ss_cold, over the 8 ps row, so the pump stays at
attempt 2 and the row stands in `signoff/pending`. A larger pair puts more of its gate-drain
capacitance between `ctl` and the sinks' drain, and a wider down cascode more drain on `nd`; which
of the two moves the static error has not been run apart.

The repair of the charge a cycle (section Charge a cycle, commit 5f4150d) kept every fin count but
made the output, replica and diode-side cascodes 80 nm long. Their higher threshold lifts `px` and
lowers `ns`, so the up sources and the fixed halves sit nearer their triode edge (45 and 60 mV at
ss_hot), and the cascodes' own offsets now move the currents. `make cp-budget` at tt on it
(`doc/cp_budget.md`):

| pair | fins | share at 0.35 V |
|---|---|---|
| shared down cascode | 20 (80 nm) | 0.96 % |
| up cascodes | 72 (80 nm) | 0.83 % |
| stealing and injecting pair | 768 | 0.70 % |
| up sources | 4608 | 0.57 % |
| fixed halves | 1792 | 0.55 % |
| amplifier | 2 to 4 | 0.10 % |
| switches and the rest | | under 0.01 % |
| total | | 1.65 % |

The mismatch run on it reads 3.72 % worst (mc28) and 1.46 % sigma at tt (cp_mc, scratch run on
5f4150d), against 2.96 % and 1.30 % before. Longer bias diodes give the headroom back (1.39 % sigma
with all three at 80 nm) but take the charge at ss_hot to 7.79 ps; the trade and the way out of it
are in the design notes (Pump charge at zero phase error).

The pump since release 1.0 step 3 steers the idle currents into `rep` (section Design), which frees
the cascodes from the charge a cycle, and every matched pair is about twice as wide again.
`make cp-budget` at tt on it (`doc/cp_budget.md`):

| pair | fins | share at 0.35 V |
|---|---|---|
| up sources | 18432 | 0.34 % |
| fixed halves | 7168 | 0.32 % |
| stealing and injecting pair | 6144 (80 nm) | 0.28 % |
| up cascodes | 576 (80 nm) | 0.25 % |
| shared down cascode | 576 (80 nm) | 0.21 % |
| amplifier | 13 devices, inputs 32 fins | 0.02 % |
| switches and the rest | | under 0.01 % |
| total | | 0.64 % |

The mismatch run reads 1.358 % worst (mc28) and 0.598 % sigma at tt, so the worst draw keeps 32 % of
margin under the row's 2 %. An amplifier offset now steps `pu` and `nd` on every edge, so the run also
prints `v(rep) - v(out)` with both on for every seed: the largest is +9.63 mV (mc30).

The loop with a named draw's offsets on the pump and its amplifier is in the design notes (Pump
mismatch), and `make loop-draw` runs it for one named draw (`doc/loop_draws.md`).

## Charge a cycle

The pump bench prints the charge that the pump puts into `out` a cycle with the reference and
feedback aligned, through the phase detector at 400 MHz, with `out` held at 0.25, 0.30, 0.35, 0.40
and 0.45 V (deck cp_charge, five sites with a detector, bias and pump each, trim 10), and the worst
of them over the up current as static error (`charge_static_ps`, row `review_charge_static`, at
most 8 ps at every corner: the pump alone must not take the static error's budget anywhere in the
control range). The sign follows the charge: positive into `out`. The sites power up from zero with
`hold` high, the clocks start at 40 ns, `hold` falls a cycle and a half later, and the charge is read
over eight cycles once the amplifier loop's slowest crossover at code 10 has settled to 1 %, all in
one transient.

The charge is what the switched nodes trade with `out` on each edge. `pu` and `nd` jump between
their idle level on the dummies and `out`, and `px` and `ns` follow them by the cascodes'
attenuation and move the charge of the wide sources (47 fF on `px`, 26 fF on `ns`) through the
cascodes. Every term falls as `out` rises, so the capacitances and the attenuation set the slope and
the dummies' levels set where the charge crosses zero. The landed pump of release 0.3 step 4 fell
by about 4 fC/V and read -0.676 fC at 0.45 V at ss_hot (19.9 ps): the cascode gates `vcp` and `vcn`
were light and slow and got kicked through the cascodes' overlap on every edge, and at the top of
the range the 20 nm up cascode and its source shared 186 mV at 105 C and passed a fifteenth of the
step on `pu` to `px`. The repair (commit 5f4150d): 0.4 pF from `vcp` to vdd and from `vcn` to vss,
the output, replica and diode-side cascodes at 80 nm, whose higher threshold puts the sources
nearer their triode edge, where their own conductance holds `px` and `ns` still (a fiftieth to a
twentieth of the step on `pu`), and the up dummy at 4 fins (idle `pu` near 0.44 V) and the down
dummy at 14 fins, which centre the charge on mid range. Each trial is in the design notes (Pump
charge at zero phase error).

Charge a cycle in fC (static error over the up current in ps), pump bench on a scratch copy of the
pump of 5f4150d, schematic:

| corner | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | worst |
|---|---|---|---|---|---|---|
| tt | +0.123 | +0.053 | -0.003 | -0.056 | -0.120 | 2.92 ps |
| ss_hot | +0.127 | +0.052 | -0.010 | -0.082 | -0.196 | 5.75 ps |
| ss_cold | +0.073 | +0.025 | -0.018 | -0.063 | -0.121 | 3.66 ps |
| ff_hot | +0.216 | +0.099 | +0.019 | -0.053 | -0.140 | 3.73 ps |
| ff_cold | +0.167 | +0.093 | +0.031 | -0.025 | -0.081 | 3.09 ps |

against tt +0.241 / +0.055 / -0.127 / -0.312 / -0.512 (12.28 ps) and ss_hot +0.197 / -0.011 / -0.200 /
-0.406 / -0.676 (19.90 ps) for the landed pump in the same deck. The slope is now 1.2 to 1.6 fC/V. The
cost is in matching (section Mismatch run).

With the idle currents in `rep` (ef612b9, pump bench at every corner):

| corner | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | worst |
|---|---|---|---|---|---|---|
| tt | +0.099 | +0.084 | +0.070 | +0.071 | +0.086 | 2.35 ps |
| ss_hot | +0.050 | +0.031 | +0.024 | +0.031 | +0.039 | 1.41 ps |
| ss_cold | +0.099 | +0.099 | +0.092 | +0.092 | +0.096 | 2.97 ps |
| ff_hot | +0.082 | +0.052 | +0.031 | +0.021 | +0.012 | 1.43 ps |
| ff_cold | +0.146 | +0.132 | +0.113 | +0.103 | +0.112 | 2.69 ps |

The charge no longer follows `out` (0.01 to 0.07 fC from end to end), since the idle `pu` and `nd`
sit at `out`, and the 576-fin cascodes cost nothing that the deck resolves.

The loop's static error also holds the detector's answer to the shapes of its two input edges: in
the loop bench `ref` comes from the bench's reference chain and `fb` from the divider's output
stage, which add 0.14 to 0.17 fC a cycle at zero phase error against two identical clock drivers
(scratch run of this deck with the loop's drivers, tt and ss_hot), about -3 to -5 ps. The loop's
static error after the repair reads -1.80 ps at tt, -4.09 at ss_hot, -5.75 at ss_cold, -2.43 at
ff_hot and -3.01 at ff_cold (design notes, Pump charge at zero phase error).

## Failures met and their fixes

- Follower amplifier in the bias (tt, hand run of the bias alone). A single-stage amplifier with
  a p input pair left `vsense` 30 mV below the divider, because the follower gate had to sit above
  the input pair's common source and pushed the input device into triode. A low-threshold follower
  and a second gain stage fixed it, and a second stage of twice the load diode's fins removed its
  2.4 mV offset.
- Bias start-up (tt, same run). A stacked always-on pull-up sourced 4 uA and held the start-up
  transistor half on, adding current to the core. It became a skewed inverter on `vbn`.
- Amplifier loop margin (bench cp, tt). With 0.5 pF on `ctl` the loop crossed at 530 to 630 MHz
  with 45 to 56 degrees. 2 pF brought it to 72 degrees or more.
- Loop-gain break (bench cp, tt). A 1 kH inductor with a 1 F injection capacitor gave numerical
  garbage above 10 MHz at two of ten points (margins of 0 and -360 degrees). A 1 G resistor with a
  1 uF capacitor gives clean curves.
- Trim ratios (bench cp, tt 3.6 %, ss_hot 4.9 %). Every bit fell short in proportion to the log of
  its step. Longer mirrors and stronger segment switches did not help, since the cause is the
  drain-induced threshold shift of the last diode in weak inversion. Oversized steps brought it to
  0.3 % at tt and 2.2 % at ss_hot.
- Mismatch at 0.45 V (bench cp, ss_hot 0.71 %, ff_hot 0.60 %). `ctl` sat at 0.27 V, which put the
  n input pair into triode when the p pair was off, and the down switch dropped 83 mV. The stealing
  and injecting pair went from 14 to 6 fins (ctl near 0.32 V) and the four switches and their
  steering partners to low-threshold devices, which gave 0.25 % and 0.27 %.
- Loop-gain operating point (bench cp, ss_cold and ff_cold). The ten-site AC deck fell through
  gmin and source stepping into a transient operating point that did not finish. Node sets of
  0.33 V on `ctl` and of the control voltage on `rep` at every site fixed both corners.
- ngspice (hand run of pump pulses, tt): `tran 1p 41n 0 2p` stopped with "timestep too small" at
  the third pulse edge. The same run with the step limit in `.options maxstep` ran through.
- Pump gain spread (bench cp with bias, five corners). Icp/icp_ref at code 0 went from 1.842
  (ss_cold) to 2.134 (ff_hot), 14.9 % of tt, which the gain count cannot see. Each mirror's output
  drain sat up to 0.24 V from its diode's, by an amount that follows threshold and supply. Slvt
  cascodes with their gates on the mirror gates now set both drains of every mirror alike.
- Cascodes on lvt mirror devices (scratch operating point of bias and pump, five corners) left the
  gain at 2.011 to 2.092, because the mirror devices had only 0.10 to 0.13 V across them, near
  their triode edge at 105 C. Stage A moved to rvt devices (0.17 V).
- Zero-supply operating point (bench bias, ss_cold and ff_cold). With nmos_rvt mirror devices in
  stage B the run stopped with "Transient op failed, timestep too small" at zero supply, also after
  both retries. A zero-supply operating point of the bias and pump reproduced it at ss_cold with
  `Nbs1` and `Nbs2` alone in rvt. Stage B went back to lvt.
- Trim ratios with shared cascodes (bench cp, tt 2.78 %, ff_hot 3.79 %, ss_hot 4.15 %). A segment
  switched into a shared cascode raised that cascode's current, which moved the mirror drain voltage
  and pulled code 15 low. Each segment got its own cascode, which gave 0.50 to 1.13 %.
- Amplifier loop margin after the cascodes (bench cp, ff_cold, 46.1 degrees). The cascoded replica
  up source raised the resistance at `rep` and the loop gain by 4 to 5 dB, and the crossover rose
  to 408 MHz. 3 pF on `ctl` gave 54.3 degrees, and 49.6 at wl = 2. 4 pF gave 59.8 degrees, and
  55.5 at wl = 2, with cascodes of twice the fins at `vbp`, and gives 67.8 degrees with the final
  one-to-one cascodes there.
- Loop lock at tt (bench loop, tt, on a copy of the tree whose configuration also lists
  `cal_flop`). With twice the fins on every cascode, `loop_lock` missed because the ten-cycle run
  with a 31 ps late reference moved `vctrl` by +0.0013 mV instead of down (-0.070 mV with the
  release 0.1 pump in the same copy), and the static phase error was 3.95 ps against 2.22 ps. The
  72-fin up cascode put more capacitance on `pu`, whose idle voltage sat at 0.43 V, so each up
  edge shared 0.115 fC a cycle into `out` at 0.29 V (0.043 fC for the release 0.1 pump). One-to-one
  cascodes at `vbp` and a 12-fin up dummy, which holds the idle `pu` near 0.35 V, gave 0.028 fC.
- `icp_ref` x rscale at ff_cold (bench bias, 10.503 uA against 10.5). The reference was a fixed
  fraction of VDD, so the 5 % supply step alone reached the row's bound. A 30 % share from `vzero`
  brought it to 9.63 to 10.39 uA over the five corners.
- Trim steps at ss_hot with rscale and cscale 0.8 (cp bench at that crossing, wl = 1 and 2, 4.35 %
  against the 3 % row). `icp_ref` rises to 12.3 uA, so code 15 puts 2 uA a fin through the 36-fin up source.
  `vbp` fell to 0.31 V, the up cascode sat 53 mV short of saturation, and the up mirror read 4.7 %
  low at code 15 against 0.8 % low at code 8. The up source, its replica, the `vbp` diode and the
  quarter branch got twice the fins, cascodes included, which gives 1.93 % there and 0.48 to 0.97 %
  at the five corners (table above). Twice the fins on the mirror devices alone left 3.52 %, because
  the cascode was still short of saturation, and three times the fins gave 1.34 % for another 36
  fins of cascode drain on `pu` (scratch DC runs of three pumps at codes 0, 8 and 15). The
  amplifier's margin fell by 3 to 12 degrees with the larger replica, to 58.0 degrees at ff_cold.
- Loop-gain operating point at ss_cold with a 0.735 V supply (crossing run on 8deec15, wl = 1). The
  ten sites fell through gmin and source stepping, and the transient operating point stopped with
  "timestep too small". The bench now powers the same ten sites up first, with the supplies and
  code levels ramped from zero in 1 ns, `ctl` started at 0.33 V and the break closed, and runs the
  loop-gain deck with a `.nodeset` on every node at the end of that run.
