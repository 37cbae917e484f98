# Pump mismatch budget

Each transistor of the pump and its amplifier was shifted alone by one sigma of threshold (10 mV over the square root of its fin count) in a DC sweep of the pump bench's site at tt (0.7 V, 25 C), nominal code 10, wl = 2. The table gives the move of the up/down mismatch in percent for one sigma, rss over the two devices of each matched pair. The bias is left out, because its offsets move the up and down currents together. Figures come from the schematic, written by `make cp-budget` (scripts/cp_budget.py) on 5721709.

Mismatch with no offsets: +0.004 %, -0.001 %, -0.006 % at 0.25, 0.35, 0.45 V. ngspice took 278 CPU seconds.

| pair | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| injector and stealer | 768/768 | 0.971 | 0.970 | 0.967 |
| up source | 4608/4608 | 0.741 | 0.739 | 0.736 |
| fixed half | 1792/1792 | 0.550 | 0.557 | 0.562 |
| down cascode | 20/20 | 0.356 | 0.346 | 0.336 |
| up cascode | 72/72 | 0.202 | 0.211 | 0.223 |
| amplifier | 13 devices | 0.089 | 0.052 | 0.067 |
| up switch | 16/16 | 0.005 | 0.002 | 0.002 |
| down switch | 16/16 | 0.001 | 0.001 | 0.003 |
| other pump devices | 38 devices | 0.001 | 0.000 | 0.001 |
| rss, one sigma of the mismatch | | 1.403 | 1.402 | 1.400 |

The five largest single devices:

| device | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| cp_pump Ninj | 768 | -0.688 | -0.688 | -0.685 |
| cp_pump Nsteal | 768 | +0.685 | +0.684 | +0.682 |
| cp_pump Nup | 4608 | +0.524 | +0.523 | +0.520 |
| cp_pump Nrup | 4608 | -0.524 | -0.522 | -0.520 |
| cp_pump Nrhalf | 1792 | +0.389 | +0.395 | +0.399 |
