# Pump mismatch budget

Each transistor of the pump and its amplifier was shifted alone by one sigma of threshold (10 mV over the square root of its fin count) in a DC sweep of the pump bench's site at tt (0.7 V, 25 C), nominal code 10, wl = 2. The table gives the move of the up/down mismatch in percent for one sigma, rss over the two devices of each matched pair. The bias is left out, because its offsets move the up and down currents together. Figures come from the schematic, written by `make cp-budget` (scripts/cp_budget.py) on ec4d8fb with spice/cp_pump.sp changed from it.

Mismatch with no offsets: +0.008 %, -0.002 %, -0.014 % at 0.25, 0.35, 0.45 V. ngspice took 815 CPU seconds.

| pair | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| down cascode | 20/20 | 1.034 | 0.957 | 0.904 |
| up cascode | 72/72 | 0.819 | 0.833 | 0.855 |
| injector and stealer | 768/768 | 0.688 | 0.697 | 0.696 |
| up source | 4608/4608 | 0.571 | 0.566 | 0.554 |
| fixed half | 1792/1792 | 0.524 | 0.554 | 0.575 |
| amplifier | 13 devices | 0.199 | 0.104 | 0.152 |
| up switch | 16/16 | 0.007 | 0.004 | 0.004 |
| down switch | 16/16 | 0.002 | 0.002 | 0.005 |
| other pump devices | 38 devices | 0.003 | 0.001 | 0.003 |
| rss, one sigma of the mismatch | | 1.689 | 1.654 | 1.641 |

The five largest single devices:

| device | fins | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| cp_pump Ndnc | 20 | -0.736 | -0.681 | -0.643 |
| cp_pump Nrdnc | 20 | +0.726 | +0.673 | +0.636 |
| cp_pump Nupc | 72 | +0.579 | +0.589 | +0.605 |
| cp_pump Nrupc | 72 | -0.579 | -0.589 | -0.604 |
| cp_pump Ninj | 768 | -0.487 | -0.494 | -0.493 |
