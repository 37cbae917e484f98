* Oscillator voltage to current

.subckt vco_vi vdd vss vctrl ivco_ref vtail

* share that follows ivco_ref
Nrefdiode ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=16 $ diode for the bias current, low density for headroom
Nptat vtail ivco_ref vdd vdd pmos_lvt l=40n nfin=265 $ about 0.34 mA at tt, lifts the hot corners where the ring is slowest
Nthbias thdrain ivco_ref vdd vdd pmos_lvt l=40n nfin=4 $ a quarter of ivco_ref into the threshold reference

* threshold reference
* Take this share from Vgs over R, because it barely moves with temperature. Only part of the current
* then follows ivco_ref, which rises 1.65 times from cold to hot, so Kvco/f moves far less.
Nthsense thdrain thgate vss vss nmos_lvt l=40n nfin=4 $ its Vgs sets the reference
Nthfollow thmirror thdrain thgate vss nmos_slvt l=40n nfin=8 $ follower closes the loop, low threshold for headroom
Rth thgate vss {14.5k*rscale}
Nthdiode thmirror thmirror vdd vdd pmos_lvt l=40n nfin=16 $ diode of the reference mirror
Nfixed vtail thmirror vdd vdd pmos_lvt l=40n nfin=275 $ about 0.32 mA at tt

* control share
Ncontrol vimirror vctrl visource vss nmos_slvt l=40n nfin=16 $ degenerated, so the resistor sets the slope
Rdegen visource vss {10k*rscale}
Nvidiode vimirror vimirror vdd vdd pmos_lvt l=40n nfin=32 $ low density keeps the control device out of triode at 0.45 V
Nvishare vtail vimirror vdd vdd pmos_lvt l=40n nfin=523 $ 16.3 times the control current, for Kvco/f near 0.75 /V

* supply decoupling
* Keep this near 0.5 pF, because the fixed shares alone charge it after power-up and a larger one delays start-up.
Ctail vtail vss {0.5p*cscale}

* wire loads
Cthdrain thdrain vss {0.15f*wl}
Cthgate thgate vss {0.15f*wl}
Cthmirror thmirror vss {0.15f*wl}
Cvimirror vimirror vss {0.15f*wl}
Cvisource visource vss {0.15f*wl}
.ends vco_vi
