# Pump mismatch budget

Each transistor of the pump and its amplifier was shifted alone by one sigma of threshold (10 mV over the square root of its fin count) in a DC sweep of the pump bench's site at tt (0.7 V, 25 C), nominal code 10, wl = 2. The table gives the move of the up/down mismatch in percent for one sigma, rss over the two devices of each matched pair. The bias is left out, because its offsets move the up and down currents together. Figures come from the schematic, written by `make cp-budget` (scripts/cp_budget.py) on 7b97a1b.

Mismatch with no offsets: -0.006 %, -0.005 %, -0.016 % at 0.25, 0.35, 0.45 V. ngspice took 114 CPU seconds.

| pair | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| injector and stealer | 3072/3072 | 0.542 | 0.540 | 0.537 |
| up source | 9216/9216 | 0.531 | 0.530 | 0.528 |
| fixed half | 3584/3584 | 0.391 | 0.394 | 0.396 |
| up cascode | 72/72 | 0.200 | 0.210 | 0.221 |
| down cascode | 80/80 | 0.088 | 0.092 | 0.091 |
| amplifier | 13 devices | 0.076 | 0.040 | 0.058 |
| up switch | 16/16 | 0.005 | 0.002 | 0.002 |
| other pump devices | 38 devices | 0.000 | 0.001 | 0.001 |
| down switch | 16/16 | 0.001 | 0.000 | 0.001 |
| rss, one sigma of the mismatch | | 0.885 | 0.884 | 0.886 |

The five largest single devices:

| device | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| cp_pump Ninj | 3072 | -0.384 | -0.382 | -0.381 |
| cp_pump Nsteal | 3072 | +0.383 | +0.381 | +0.379 |
| cp_pump Nup | 9216 | +0.376 | +0.375 | +0.373 |
| cp_pump Nrup | 9216 | -0.376 | -0.375 | -0.373 |
| cp_pump Nrhalf | 3584 | +0.277 | +0.279 | +0.281 |
