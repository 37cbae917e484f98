# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter figure
of legpll is therefore an estimate from simulated sensitivities and device noise, made by the noise
bench (`benches/noise.py`, row `jitter`) at tt. The reference clock is taken as noiseless. Every
figure on this page is an estimate of that kind, and each names the run that made it.

## Method

The bench first finds the band and trim as the logic picks them at tt for N = 8. It runs the block
runs that the band search and the gain count read (filter, preset taps, pump currents, detector
reset pulse, bias start-up, the gate filters' release, and the band table of the runs of four bands
that the logic's count windows read), builds the model's parameters from them, and runs the
SystemVerilog logic in Icarus around that model from reset. Where the cold start reads a band that
was not run, its run of four bands is added and the cold start repeated. The cold start is cut in TRACK while
`hold` is still high, so the band and trim are final and the loop has not run yet. The divider delay
and the lock-detector window are not fitted, because nothing reads them before TRACK. The lock point
is the control voltage at which the chosen band runs at 3.2 GHz in the band table.

Then the noise of each source is found and sent through the linear loop (`legpll/noise.py`):

| source | how its noise is found | how it reaches the output |
|---|---|---|
| ring | impulse sensitivity (ISF) of ring1p and of `vtail` from 32 and 12 charge kicks in one free-running transient at the lock point; drain noise of stage 1's four devices on ring1p from `.noise` at 32 bias points of one cycle, with every terminal held | white noise folds down through the ISF's rms, flicker through its mean; the p devices see ring1p's ISF less that of `vtail`; the eight nodes add, each shifted by its measured phase; high-passed by the loop |
| V-I stage and bias | noise current into `vtail` from `.noise` with `vtail` held at its mean in oscillation, device by device, summed into the shares below | times df/dI, measured with `vtail` forced 8 uA up and down in the same transient, as frequency noise; high-passed |
| pump | output noise current with both switches on, out held at the lock point | times the reset pulse's share of a cycle, times 2 pi / Icp as a detector phase, times N through the loop's low-pass |
| filter resistor | 4kTR | into `vctrl` through C2 against R and C1, through Kvco; high-passed |
| edges | the tap buffer's output stage held half way through each edge, its input at a rail: the driving device's noise integrates for the time the edge takes to reach half way (slew from the transient) | each of the 8 stages from the tap to `fb` and the 3 stages through the detector on each side is taken to add the same; white, once a reference cycle, low-passed |

The kicks are 0.12 fC on ring1p (about 1 % of a ring node's charge swing) and 0.5 fC on `vtail`. The
kick-to-kick spacing is a little over 4 and 8 cycles so that the kicks sample the whole period, and
the crossings within 2.6 and 5.5 cycles after a kick are left out while its disturbance decays. The
delay that each kick leaves is fitted from every differential crossing of the four stages together,
with a slow polynomial drift for the bias's last settling. The mean of `vtail`'s ISF divided by 2 pi
must agree with the forced-current df/dI, which checks the two against each other.

The shares of the V-I stage are assigned device by device, and a device that belongs to no share
fails the bench:

| share | devices |
|---|---|
| bias core | every device of `bias` (beta multiplier, start-up, `ivco_ref` output, VDD/R reference) |
| bias | the `ivco_ref` diode, its gate filter and bypass, the output mirror `Nptat` |
| threshold | the threshold reference, its mirror diode, gate filter and bypass, the output mirror `Nfixed` |
| control | the control device, its degeneration resistor, the control mirror diode and its output |

The model cards set no flicker parameters, so BSIM-CMG's defaults apply (noia 6.25e39, noib 3.125e24,
noic 8.75e7, ef 1, em 4.1e7 for both the n and p slvt devices). The bench reads them back from
ngspice and prints them.

## Results at tt

The noise bench at tt in the whole sign-off runs on commits c8c865c and 58db28a (CI, clean clones,
schematic, `wl = 2`, the same figures in both) picked band 7 and trim 6 for N = 8, with lock at 0.3532 V, Kvco 2.452 GHz/V, Icp 31.4 uA
and a crossover of 5.81 MHz at 61.9 degrees. The ring's free-running frequency was 3.2029 GHz, and
df/dI read 1.968 GHz/mA from the forced steps and 1.951 GHz/mA from the mean of `vtail`'s ISF. Each
share is the jitter of that source alone, from 1 to 100 MHz at 3.2 GHz, closed loop:

| source | rms jitter (ps) |
|---|---|
| ring | 1.22 |
| bias core | 0.88 |
| bias share | 0.78 |
| threshold share | 0.79 |
| control share | 1.04 |
| pump | 0.23 |
| filter resistor | 0.50 |
| divider and detector edges | 0.03 |
| total, added in power | 2.21 |

The specification allows 4 ps. In the bias and threshold shares the gate filters' own 40 k
resistors are the largest part, and in the control share the control mirror's diode. The
free-running L(1 MHz) of all the sources together is -77.3 dBc/Hz. Before the gate filters (noise
bench on f8c2990, `wl = 1`) the total was 12.84 ps, 12.22 ps of it the bias core.

![Closed-loop phase noise by source at tt](../plots/phase_noise_tt.png)

## What is left out

The band bank's switch noise reaches a ring node only through the bank capacitance, and gate noise
of the loads is not counted. Each edge stage of the divider and detector is taken to be like the tap
buffer's output stage. The pump's noise is counted for the whole reset pulse, which overstates it.
The lock detector only loads the reference and `fb` nets and adds no noise of its own.
