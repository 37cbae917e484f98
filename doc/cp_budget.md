# Pump mismatch budget

Each transistor of the pump and its amplifier was shifted alone by one sigma of threshold (10 mV over the square root of its fin count) in a DC sweep of the pump bench's site at tt (0.7 V, 25 C), nominal code 10, wl = 2. The table gives the move of the up/down mismatch in percent for one sigma, rss over the two devices of each matched pair. The bias is left out, because its offsets move the up and down currents together. Figures come from the schematic, written by `make cp-budget` (scripts/cp_budget.py) on 02693a3.

Mismatch with no offsets: +0.009 %, -0.003 %, -0.012 % at 0.25, 0.35, 0.45 V. ngspice took 86 CPU seconds.

| pair | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| up source | 18432/18432 | 0.345 | 0.344 | 0.342 |
| fixed half | 7168/7168 | 0.320 | 0.324 | 0.327 |
| injector and stealer | 6144/6144 | 0.279 | 0.278 | 0.276 |
| up cascode | 576/576 | 0.244 | 0.248 | 0.254 |
| down cascode | 576/576 | 0.219 | 0.212 | 0.207 |
| amplifier | 13 devices | 0.032 | 0.020 | 0.022 |
| up switch | 16/16 | 0.004 | 0.002 | 0.001 |
| down switch | 16/16 | 0.001 | 0.001 | 0.003 |
| other pump devices | 36 devices | 0.001 | 0.000 | 0.001 |
| rss, one sigma of the mismatch | | 0.638 | 0.638 | 0.639 |

The five largest single devices:

| device | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| cp_pump Nup | 18432 | +0.244 | +0.243 | +0.242 |
| cp_pump Nrup | 18432 | -0.244 | -0.243 | -0.242 |
| cp_pump Nrhalf | 7168 | +0.227 | +0.229 | +0.232 |
| cp_pump Nhalf | 7168 | -0.226 | -0.229 | -0.231 |
| cp_pump Ninj | 6144 | -0.197 | -0.197 | -0.195 |
