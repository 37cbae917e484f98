# Pump mismatch budget

Each transistor of the pump and its amplifier was shifted alone by one sigma of threshold (10 mV over the square root of its fin count) in a DC sweep of the pump bench's site at tt (0.7 V, 25 C), nominal code 10, wl = 2. The table gives the move of the up/down mismatch in percent for one sigma, rss over the two devices of each matched pair. The bias is left out, because its offsets move the up and down currents together. Figures come from the schematic, written by `make cp-budget` (scripts/cp_budget.py) on 54bbc3d.

Mismatch with no offsets: +0.035 %, +0.001 %, -0.018 % at 0.25, 0.35, 0.45 V. ngspice took 342 CPU seconds.

| pair | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| injector and stealer | 6/6 | 4.253 | 4.298 | 4.284 |
| fixed half | 14/14 | 3.980 | 4.153 | 4.275 |
| up source | 72/72 | 3.072 | 3.051 | 3.009 |
| up cascode | 72/72 | 0.375 | 0.394 | 0.417 |
| amplifier | 13 devices | 0.444 | 0.260 | 0.227 |
| down switch | 16/16 | 0.005 | 0.008 | 0.024 |
| other pump devices | 33 devices | 0.015 | 0.007 | 0.008 |
| up switch | 16/16 | 0.010 | 0.004 | 0.003 |
| rss, one sigma of the mismatch | | 6.610 | 6.727 | 6.776 |

The five largest single devices:

| device | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| cp_pump Ninj | 6 | -3.008 | -3.043 | -3.037 |
| cp_pump Nsteal | 6 | +3.006 | +3.036 | +3.022 |
| cp_pump Nrhalf | 14 | +2.851 | +2.979 | +3.067 |
| cp_pump Nhalf | 14 | -2.777 | -2.895 | -2.978 |
| cp_pump Nup | 72 | +2.175 | +2.159 | +2.129 |
