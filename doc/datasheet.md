# legpll datasheet

legpll is an integer-N charge-pump PLL for the clock and strobe paths of a DRAM interface PHY. It
multiplies a 400 MHz reference by N = 8, 9 or 10 and gives 3.2, 3.6 or 4.0 GHz on four quadrature
outputs, with a loop bandwidth of 6 MHz, from a 0.7 V supply. It is designed on the ASAP7 FinFET
kit (predictive models) and is pre-layout: every analog block is a transistor-level SPICE
subcircuit, and only the calibration logic has been placed and routed.

The loop is a charge pump with current stealing-injecting (CSI) correction, a passive second-order
filter and a four-stage pseudo-differential ring oscillator with a 4-bit capacitor band bank on
every ring node. The divider is a TSPC 2/3 prescaler with a program counter of 4 and a swallow of
0 to 2. A sequencer on the reference clock powers up the bias, presets the filter, picks the band by
counting oscillator cycles, measures the oscillator gain between two preset control voltages, trims
the pump current so that the bandwidth stays near 6 MHz, and then releases the loop and reports
lock.

```
 ref 400M -+--------> PFD --up/dn--> CP (CSI) --icp--> LPF --vctrl--> VCO ring, bank on all 8 nodes --+--> outbuf x4 --> ck0/90/180/270
           |          ^  ^ hold      ^ trim[3:0]       ^ c1, vctrl <-- vpreset (pre, psel)  ^ band, hold|    (20 fF stub each)
           |          | fb           | icp_ref                                              | ivco_ref | tap (dummies on the rest)
           |          +--- divider N = 8 + s: TSPC 2/3, program counter 4, swallow 0..2 <-------------+
           |                   +-- tap --> calcount (11-bit count of VCO cycles while calen) --> calq
           +--> lockdet: two sampling flops, window ldsel[1:0] --> early, late
           |    bias: beta multiplier (start-up, ivco_ref) and VDD/R reference (icp_ref)
           +--> logic: sequencer, band search, gain count, trim, lock and sticky loss of lock, registers
```

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 0.665 | 0.70 | 0.735 | V |
| junction temperature | -40 | 25 | 105 | C |
| reference frequency | | 400 | | MHz |
| reference drive at `ref` | | as in the loop bench: a square wave of the supply's swing with 20 ps edges, through 200 ohm into an lvt inverter of 3 p and 2 n fins, then one of 6 p and 4 n fins | | |
| feedback division N | 8 | | 10 | |
| output frequency | 3.2 | | 4.0 | GHz |
| load on each output | | 20 | | fF (clock-spine stub) |
| control voltage in lock | 0.27 | | 0.43 | V |

The results below hold with that reference drive. The static phase error follows the reference edge
at the `ref` pin, because the detector compares that edge with the divider's own output edge: a
slower edge moves `fb` behind `ref`, and `ref` from a pair of 1-fin inverters fails the 8 ps row at
ss_cold. Each quadrature output is designed to drive one clock-spine stub of 20 fF. The outputs are
CMOS levels between `vss` and `vdd`.

## Pins

The IP is the analog top level `pll` (`spice/pll.sp`) and the logic `legpll_logic` (`logic/`). The
pins that you connect are listed first. The rest connect the two parts to each other inside the IP.

| pin | direction | width | function |
|---|---|---|---|
| `vdd`, `vss` | supply | | 0.7 V supply and ground, shared by the analog blocks and the logic |
| `ref` | in | 1 | 400 MHz reference, also the logic's clock `clk` |
| `rst_n` | in | 1 | asynchronous reset of the logic, active low |
| `pd` | in | 1 | power-down, active high: stops the bias references and holds the logic in BIAS, but not the oscillator (see the start-up sequence) |
| `addr`, `wdata`, `we` | in | 4, 8, 1 | register port, written on the rising edge of `ref` |
| `rdata` | out | 8 | register read data, one cycle after `addr` |
| `ck0`, `ck90`, `ck180`, `ck270` | out | 1 each | quadrature outputs |
| `lock` | out | 1 | asserted in LOCKED |
| `lol` | out | 1 | sticky loss of lock |
| `cal_fail` | out | 1 | calibration failed, codes held and the pump idle |

| internal net | from | to | function |
|---|---|---|---|
| `hold` | logic | PFD, V-I stage | holds both PFD flip-flops reset (pump idle) and bypasses the oscillator's gate filters |
| `pre`, `psel[1:0]` | logic | preset | connects the 0.25, 0.35 or 0.45 V tap to the filter |
| `band[3:0]` | logic | oscillator | band code, 15 the fastest |
| `trim[3:0]` | logic | pump | pump current 20 uA x 1.076^trim |
| `nsel[1:0]` (`s1`, `s0`) | logic | divider | swallow s, N = 8 + s |
| `calen`, `calq[10:0]` | logic, counter | counter, logic | oscillator cycle count over a window |
| `ldsel[1:0]` | logic | lock detector | window code |
| `early`, `late` | lock detector | logic | phase error outside the window |

## Start-up sequence

After `rst_n` is released, the sequencer runs from BIAS without any register access, and `lock`
is asserted about 1000 reference cycles later (row `lock_time` in the results below gives the
model's figure at each corner). Each state lasts a fixed count of reference
cycles and drives the analog controls as below.

| code | state | cycles | `hold` | `pre` | `psel` | action |
|---|---|---|---|---|---|---|
| 0 | BIAS | 100 | 1 | 0 | 0 | bias, the oscillator's gate filters (bypassed) and the pump amplifier settle |
| 1 | PRESET | 80 | 1 | 1 | 0 | filter preset to the 0.25 V tap |
| 2 | BAND | 4 x 42 | 1 | 1 | 0 | binary band search, 8 settle, 32 count and 2 read cycles a step |
| 3 | GAIN | 2 x 226 | 1 | 1 | 1, then 0 or 2 | two gain counts, 64 settle, 160 count and 2 read cycles each |
| 4 | TRIM | 4 | 1 | 1 | 1 | trim from the count difference, one midpoint a cycle |
| 5 | TRACK | 40, then up to 1960 | 1, then 0 | 1, then 0 | 1 | preset to 0.35 V, then the loop runs |
| 6 | LOCKED | | 0 | 0 | 1 | `lock` asserted |
| 7 | CAL_FAIL | | 1 | 1 | 1 | codes held, pump idle, filter parked at 0.35 V |

The band search keeps the fastest band whose count at the 0.25 V tap is at most 32 N less 3.5 %.
The gain is counted at the 0.35 V tap and at the tap on the side of lock, and the trim is the code
that brings the count difference times 1.076^trim / N nearest the target in register TARGET.

LOCKED is entered after 32 consecutive reference cycles with neither `early` nor `late`. Four
consecutive flagged cycles drop `lock`, set `lol` and return to TRACK without a preset. `lol` stays
set until you write a 1 to its status bit.

The sequence ends in CAL_FAIL when the slowest band is too fast at the 0.25 V tap, when the fastest
band is too slow at the 0.45 V tap, or when TRACK sees no lock within 2000 cycles. The codes are held
and `hold` stays high until you restart the sequence.

To change N, write NSEL. The sequence restarts from PRESET and relocks without setting `lol`.
Writing 1 to CTRL recalibrates at the same N. While `pd` is high the sequencer stays in BIAS with
`hold` high, and when `pd` falls the whole sequence runs again. `pd` stops the bias references but
does not stop the oscillator: its V-I stage keeps running from the control voltage left on the
filter, which neither `pd` nor `hold` gates, so the ring and the four outputs keep toggling and the
IP keeps drawing supply current.

## Registers

Every register resets to the value shown. Reads return 0 at unused addresses.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | NSEL | [1:0] | read, write | 0 | swallow s, N = 8 + s, stored as 2 when 3 is written; a write restarts from PRESET |
| 0x1 | CTRL | [0] | write | 0 | a written 1 restarts from PRESET (recalibrate), reads as 0 |
| 0x2 | BAND_OVR | [7] enable, [3:0] band | read, write | 0 | band used instead of the search, from the next PRESET on |
| 0x3 | TRIM_OVR | [7] enable, [3:0] trim | read, write | 0 | trim used instead of the computed one, from the next TRIM on |
| 0x4 | LDSEL | [1:0] | read, write | 1 | lock-detector window |
| 0x5 | TARGET | [7:0] | read, write | 77 | trim target in quarter counts |
| 0x6 | STATUS | [0] lock, [1] lol, [2] cal_fail, [6:4] state | read, a written 1 clears bit 1 | 0 | sequencer status |
| 0x7 | CODES | [7:4] trim, [3:0] band | read | 0x88 | codes in use |
| 0x8 | COUNT_LO | [7:0] | read | 0 | last count, low byte |
| 0x9 | COUNT_HI | [2:0] | read | 0 | last count, high bits |
| 0xA | DIFF_LO | [7:0] | read | 0 | gain count difference, low byte |
| 0xB | DIFF_HI | [2:0] | read | 0 | gain count difference, high bits |

Overrides take effect at the next calibration, so write BAND_OVR or TRIM_OVR and then CTRL. The
default lock-detector window (LDSEL 1) stays quiet at 15 ps of static phase error and trips by
60 ps at every corner.

## Results

The table gives every row of the specification at each corner, with the doubled wire loads
(`wl = 2`) that stand in for layout and with `ref` driven as the operating conditions state. The
corners are tt (0.70 V, 25 C), ss_hot and ss_cold (0.665 V, 105 C and -40 C, passives 20 % high)
and ff_hot and ff_cold (0.735 V, 105 C and -40 C, passives 20 % low). A row held at typical alone
shows its figure under tt. The source column says whether the figure comes from the schematic, from
the edge-by-edge model fitted to the schematic's block runs, or from the logic. The closed loop on
transistors is judged in two runs, a settling run with a behavioural oscillator and divider fitted
at the corner and ten reference cycles on transistors alone started in lock. Jitter is an estimate
from the oscillator's impulse sensitivity function and the devices' `.noise`, because ngspice's
devices are silent in transient.

<!-- corners begin -->
Generated by scripts/datasheet_table.py from the bench logs of `signoff run signoff/legpll.toml` on commit 12d3842, at wl = 2. A row held at one corner shows it under tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Lowest band at 0.25 V control reaches down to 3.0 GHz (`osc_low`) | at most 3 GHz | 2.376 | 2.345 | 2.23 | 2.5 | 2.304 | schematic |
| Highest band at 0.45 V control reaches up to 4.0 GHz (`osc_high`) | at least 4 GHz | 4.78 | 4.23 | 4.552 | 4.959 | 5.222 | schematic |
| Adjacent bands overlap by at least 25 % of a band's span over 0.25 to 0.45 V (`band_overlap`) | at least 25 % | 61.43 | 57.54 | 71.06 | 47.66 | 62.38 | schematic |
| Up/down mismatch over 0.25 to 0.45 V, untrimmed (`cp_mismatch`) | at most 1 % | 0.01179 | 0.08631 | 0.006273 | 0.05717 | 0.006307 | schematic |
| CSI amplifier loop phase margin, worst over 0.25 to 0.45 V (`cp_amp_pm`) | at least 45 deg | 90.94 | 82.72 | 97.06 | 68.6 | 96.9 | schematic |
| Up/down mismatch over 0.25 to 0.45 V, worst over the fixed-seed mismatch run (`cp_mismatch_mc`) | at most 2 % | 1.358 |  |  |  |  | schematic |
| Up/down overlap at zero phase error: long enough to leave no dead zone (`pfd_reset_min`) | at least 20 ps | 67.35 | 92.44 | 79.73 | 57.96 | 50.28 | schematic |
| Up/down overlap at zero phase error: short enough for pump noise and spur (`pfd_reset_max`) | at most 120 ps | 67.35 | 92.44 | 79.73 | 57.96 | 50.28 | schematic |
| Highest input at which N = 8, 9 and 10 all count right (`div_fmax`) | at least 4.8 GHz | 4.8 | 4.8 | 4.8 | 4.8 | 4.8 | schematic |
| Lowest input at which N = 8, 9 and 10 all count right, against dynamic-node leakage (`div_fmin`) | at most 2 GHz | 2 | 2 | 2 | 2 | 2 | schematic |
| Bias reaches 95 % of its current within 100 ns of a 10 ns supply ramp (`bias_startup`) | at most 100 ns | 11.92 | 13.33 | 13.78 | 10.92 | 10.67 | schematic |
| Smallest static phase error, early or late, that trips the default window: quiet at 15 ps (`lockdet_quiet`) | at least 15 ps | 38 | 48 | 42 | 36 | 32 | schematic |
| Largest static phase error, early or late, needed to trip the default window: trips by 60 ps (`lockdet_trip`) | at most 60 ps | 38 | 48 | 42 | 36 | 32 | schematic |
| I to Q spacing off a quarter period at 3.2 GHz, worst over the mismatch run, at the 20 fF stubs (`quad_error_mc`) | at most 4 ps | 2.298 |  |  |  |  | schematic |
| The loop on transistors reaches and holds lock at typical, from preset codes with a phase error (`loop_lock_typical`) | at least 1 | 1 |  |  |  |  | schematic |
| The loop on transistors reaches and holds lock from preset codes with a phase error (`loop_lock`) | at least 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| Static phase error in lock, after band search and trim (`static_phase`) | at most 8 ps | 2.978 | 3.215 | 4.874 | 1.987 | 2.961 | schematic |
| Reference spur from control ripple in the loop run, with the oscillator's simulated gain (`ref_spur`) | at most -30 dBc | -94.62 | -98.38 | -98.67 | -85.88 | -84.6 | schematic |
| Power in lock at 3.2 GHz, every analog block and the four loaded outputs (`power`) | at most 20 mW | 1.123 |  |  |  |  | schematic |
| Model against transistors on the loop's response to a phase step (`model_vs_transistors`) | at most 20 % | 2.738 | 2.563 | 3.676 | 3.605 | 5.22 | model and schematic |
| Stretch: static phase error of 4 ps (`static_phase_stretch`) | at most 4 ps | 2.978 | 3.215 | 4.874 | 1.987 | 2.961 | schematic |
| Stretch: reference spur of -35 dBc (`ref_spur_stretch`) | at most -35 dBc | -94.62 | -98.38 | -98.67 | -85.88 | -84.6 | schematic |
| Lock time from cold start, band search and trim included (`lock_time`) | at most 3 us | 2.417 | 2.467 | 2.485 | 2.375 | 2.408 | model |
| Loop bandwidth after trim off 6 MHz, worst over N = 8, 9, 10 and the bands that can lock them (`bandwidth_trim`) | at most 25 % | 2.781 | 5.904 | 10.82 | 13.07 | 6.443 | model |
| Divider's highest counting input above the oscillator's highest frequency at the same corner (`divider_headroom`) | at least 10 % | 83.08 | 110.5 | 94.17 | 75.93 | 63.98 | block benches, compared in the model script |
| Integrated random jitter, 1 to 100 MHz, an estimate from the impulse sensitivity function and .noise (`jitter`) | at most 4 ps | 2.212 |  |  |  |  | model |
| Self-checking logic bench around the model: failed cases (`logic_bench`) | at most 0 | 0 |  |  |  |  | logic bench |
| Logic bench cases run, a calibration that can't succeed among them (`logic_cases`) | at least 6 | 19 |  |  |  |  | logic bench |
| Outputs unknown after reset, in Icarus (`logic_reset`) | at most 0 | 0 |  |  |  |  | logic bench |
| The logic through the kit's stock OpenROAD flow: routing violations (`flow_route`) | at most 0 | 0 |  |  |  |  | logic flow |
| Worst setup slack at the slow and fast corners with a 5 % derate (`flow_setup`) | at least 0 ps | 569.9 |  |  |  |  | logic flow |
| Worst hold slack at the slow and fast corners with a 5 % derate (`flow_hold`) | at least 0 ps | 19.62 |  |  |  |  | logic flow |
<!-- corners end -->

## Plots

The oscillator's bands at tt over the control range (schematic, oscillator bench):

![Oscillator bands at tt](plots/tuning_curves_tt.png)

The settling run at tt after a 100 ps reference step (schematic pump, detector, filter and bias
around the behavioural oscillator and divider fitted at tt):

![Lock transient at tt](plots/lock_transient_tt.png)

A cold start of the logic around the model at N = 8 and tt, with the band search, the gain counts
and the trim before the loop is released:

![Cold start at tt](plots/cold_start_model.png)

The closed-loop phase noise by source at tt, N = 8 (an estimate from simulated sensitivities and
device noise on the schematic, with the reference taken as noiseless):

![Phase noise by source at tt](plots/phase_noise_tt.png)

The logic's routed layout from the kit's stock OpenROAD flow, metals M1 to M7:

![Routed logic](plots/flow_layout.png)

## Area

Nothing analog is drawn, so each analog block's area is estimated from its devices by the rule in
the area note ([area.md](area.md)). The logic's area is its die from the stock flow.

<!-- area begin -->
Copied by scripts/datasheet_table.py from [area.md](area.md), which its own script generated from the run on commit 1f1d51f.

| block | subcircuit | transistors | fins | devices (um2) | capacitance (pF) | capacitors (um2) | resistance (kohm) | resistors (um2) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| xbias | bias | 28 | 193 | 1.35 | 0.10 | 50 | 1291.4 | 51.7 | 103 |
| xpfd | pfd | 46 | 89 | 0.81 | 0.00 | 0 | 0.0 | 0.0 | 1 |
| xcp | cp | 65 | 22821 | 138.48 | 1.50 | 750 | 125.0 | 5.0 | 893 |
| xlpf | lpf | 0 | 0 | 0.00 | 21.10 | 10550 | 3.8 | 0.2 | 10550 |
| xpre | vpreset | 44 | 1544 | 7.14 | 0.00 | 0 | 2.4 | 0.1 | 7 |
| xvco | vco | 184 | 5377 | 42.96 | 24.50 | 12250 | 86.1 | 3.4 | 12296 |
| xdiv | divider | 72 | 153 | 1.30 | 0.00 | 0 | 0.0 | 0.0 | 1 |
| xcal | calcount | 296 | 363 | 4.35 | 0.00 | 0 | 0.0 | 0.0 | 4 |
| xld | lockdet | 136 | 460 | 4.04 | 0.00 | 0 | 0.0 | 0.0 | 4 |
| analog total | | 871 | 31000 | 200.42 | 47.20 | 23600 | 1508.7 | 60.3 | 23861 |
| logic | legpll_logic | | | | | | | | 708 |
| **total** | | | | | | | | | **24568** |
<!-- area end -->

## Power

The table gives the supply power of each analog block in lock at 3.2 GHz at tt (0.7 V, 25 C,
`wl = 2`, N = 8), with the four outputs loaded by their 20 fF stubs, from one run of the whole loop
on the schematic ([power.md](power.md) gives the method and how the run reaches lock). The
oscillator takes most of it. With the logic the total stays far under the 20 mW that the
specification allows.

<!-- power begin -->
Copied by scripts/datasheet_table.py from [power.md](power.md), which its own script generated from the run on commit 731c82d.

| block | power (mW) | share of the sum (%) |
|---|---|---|
| ring with its band banks | 0.6148 | 53.8 |
| oscillator V-I stage, less the ring's tail current | 0.1521 | 13.3 |
| charge pump and its amplifier | 0.1478 | 12.9 |
| four output buffers with their 20 fF stubs | 0.1398 | 12.2 |
| bias | 0.0316 | 2.8 |
| three dummy buffers | 0.0213 | 1.9 |
| divider | 0.0110 | 1.0 |
| lock detector | 0.0098 | 0.9 |
| tap buffer | 0.0091 | 0.8 |
| phase detector | 0.0057 | 0.5 |
| calibration counter | 0.0007 | 0.1 |
| loop filter and preset | 0.0000 | 0.0 |
| sum of the blocks | 1.1438 | 100.0 |
| the run's whole supply | 1.1438 | |
| the loop bench's figure (`power_mw`) | 1.1231 | |
<!-- power end -->

<!-- logic power begin -->
The logic adds 189 uW at typical, from the routed layout in the flow bench of the same run (OpenSTA's default switching activity on every input, so an estimate).
<!-- logic power end -->

## What was not simulated

- Layout parasitics of the analog blocks. The wire loads stated in every block are doubled
  (`wl = 2`) in place of extraction, and only the logic is placed, routed and extracted.
- The reference's own phase noise and jitter. The jitter estimate takes the reference as
  noiseless, so the reference's noise inside the loop bandwidth adds to it.
- Supply noise and supply ripple. Every run uses an ideal supply.
- Random device noise in transient. ngspice's devices are silent in transient, so jitter and phase
  noise are estimates from `.noise` and the impulse sensitivity function.
- Mismatch beyond the two fixed-seed runs of the pump and of the ring with its output buffers.
- A whole cold start on transistors. Cold start, calibration and lock time come from the model,
  and the transistor loop starts from the codes that calibration picks.
- The logic together with the transistors. The logic runs around the model in Icarus, and the
  transistor loop is driven by fixed codes.
