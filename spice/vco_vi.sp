* Oscillator voltage to current

.subckt vco_vi vdd vss vctrl ivco_ref hold vtail

* share that follows ivco_ref
Nrefdiode ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=64 $ diode for the 80 uA bias current, low density for headroom
Nptat vtail ptatgate vdd vdd pmos_lvt l=40n nfin=265 $ about 0.34 mA at tt, lifts the hot corners where the ring is slowest
Nthbias thdrain ivco_ref vdd vdd pmos_lvt l=40n nfin=4 $ a sixteenth of ivco_ref, 5 uA, into the threshold reference

* threshold reference
* Take this share from Vgs over R, because it barely moves with temperature. Only part of the current
* then follows ivco_ref, which rises 1.65 times from cold to hot, so Kvco/f moves far less.
Nthsense thdrain thgate vss vss nmos_lvt l=40n nfin=4 $ its Vgs sets the reference
Nthfollow thmirror thdrain thgate vss nmos_slvt l=40n nfin=32 $ follower closes the loop, low threshold for headroom
Rth thgate vss {3.625k*rscale}
Nthdiode thmirror thmirror vdd vdd pmos_lvt l=40n nfin=64 $ diode of the reference mirror, about 80 uA
Nfixed vtail fixedgate vdd vdd pmos_lvt l=40n nfin=275 $ about 0.32 mA at tt

* gate filters
* The two mirrors copy their diodes about four times, and the bias core's noise reaches vtail with the
* bias diode's. An RC at 0.33 MHz between each diode and its output gate takes it out above the loop's
* bandwidth. Above the corner a resistor's own noise at the gate goes as 1 / (R C^2), so C is as large
* as start-up allows: with the switches on, each capacitor hangs on its diode node and must be pulled
* from vdd down by the diode's Vsg. The diodes carry 80 uA, four times the current of a mirror of 17,
* so that 12 pF settle within 0.1 % 217 ns after the supply ramp at ss_cold, inside the BIAS state,
* and the resistors' noise power is a quarter of that of 160 k with 3 pF.
Rptat ivco_ref ptatgate {40k*rscale} $ 480 ns with Cptat at tt
Cptat ptatgate vdd {12p*cscale} $ largest that the 80 uA diode settles inside BIAS at ss_cold
Rfixed thmirror fixedgate {40k*rscale} $ as for the bias filter
Cfixed fixedgate vdd {12p*cscale} $ as for the bias filter, its slew follows the bias filter's

* filter bypass while hold is high
* Short each resistor through calibration, so the gates settle before the first count and then stay
* still through the band search and the gain count. Unbypassed, the stage is still 44 % short of its
* current 1 us after power-up (tt).
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static level only
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ static level only
Nptatn ivco_ref hold ptatgate vss nmos_lvt l=20n nfin=32 $ transmission gate at mid-rail, about 250 ohm at tt, under the 80 uA diode's 0.7 k
Nptatp ivco_ref holdb ptatgate vdd pmos_lvt l=20n nfin=32 $ the same size as the nmos, so their charge cancels at the opening
Nfixedn thmirror hold fixedgate vss nmos_lvt l=20n nfin=32 $ as for the bias filter
Nfixedp thmirror holdb fixedgate vdd pmos_lvt l=20n nfin=32 $ as for the bias filter

* control share
* Run the control branch at four times the current that the output needs, so the mirror multiplies its
* noise current by 4.1 and not by 16, and the noise power reaching vtail falls about four times.
Ncontrol vimirror vctrl visource vss nmos_slvt l=40n nfin=64 $ degenerated, so the resistor sets the slope
Rdegen visource vss {2.5k*rscale}
Nvidiode vimirror vimirror vdd vdd pmos_lvt l=40n nfin=128 $ low density keeps the control device out of triode at 0.45 V
Nvishare vtail vimirror vdd vdd pmos_lvt l=40n nfin=523 $ 4.1 times the control current, for Kvco/f near 0.75 /V

* supply decoupling
* Keep this near 0.5 pF, because the fixed shares alone charge it after power-up and a larger one delays start-up.
Ctail vtail vss {0.5p*cscale}

* wire loads
Cthdrain thdrain vss {0.15f*wl}
Cthgate thgate vss {0.15f*wl}
Cthmirror thmirror vss {0.15f*wl}
Cvimirror vimirror vss {0.15f*wl}
Cvisource visource vss {0.15f*wl}
Cptatgate ptatgate vss {0.15f*wl}
Cfixedgate fixedgate vss {0.15f*wl}
Choldb holdb vss {0.15f*wl}
.ends vco_vi
