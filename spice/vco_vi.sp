* Oscillator voltage to current

.subckt vco_vi vdd vss vctrl ivco_ref vtail

* fixed share from the bias
Nrefdiode ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=8 $ diode for the bias current, 2.5 uA a fin
Nfixed vtail ivco_ref vdd vdd pmos_lvt l=40n nfin=200 $ 25 times the diode, about 0.5 mA

* control share
Ncontrol vimirror vctrl visource vss nmos_slvt l=40n nfin=32 $ weak inversion, so the resistor sets the slope
Rdegen visource vss {5k*rscale}
Nvidiode vimirror vimirror vdd vdd pmos_lvt l=40n nfin=8 $ diode of the control mirror
Nvishare vtail vimirror vdd vdd pmos_lvt l=40n nfin=108 $ 13.5 times the control current, for Kvco/f near 1 /V at tt

* supply decoupling
* Keep this near 0.5 pF, because the fixed share alone charges it after power-up and a larger one delays start-up.
Ctail vtail vss {0.5p*cscale}

* wire loads
Cvimirror vimirror vss {0.15f*wl}
Cvisource visource vss {0.15f*wl}
.ends vco_vi
