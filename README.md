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
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.
