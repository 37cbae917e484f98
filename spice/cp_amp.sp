* CSI amplifier

.subckt cp_amp vdd vss inp inn out

* own bias
Rbias vdd nbias {120k*rscale}
Nbn nbias nbias vss vss nmos_lvt l=40n nfin=2 $ bias diode, about 3 uA
Nbpsrc pbias nbias vss vss nmos_lvt l=40n nfin=2 $ copies the bias to the p side
Nbpd pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ p bias diode
Cnbias nbias vss {0.15f*wl}
Cpbias pbias vss {0.15f*wl}

* n input pair
Nntail ntail nbias vss vss nmos_lvt l=40n nfin=4 $ tail at twice the bias
Nnin1 nd1 inp ntail vss nmos_sram l=40n nfin=32 $ works from mid range up; wide for its offset, which steps pu and nd
Nnin2 out inn ntail vss nmos_sram l=40n nfin=32 $ works from mid range up
Nnld1 nd1 nd1 vdd vdd pmos_lvt l=40n nfin=16 $ mirror load
Nnld2 out nd1 vdd vdd pmos_lvt l=40n nfin=16 $ mirror load
Cntail ntail vss {0.15f*wl}
Cnd1 nd1 vss {0.15f*wl}

* p input pair
Nptail ptail pbias vdd vdd pmos_lvt l=40n nfin=4 $ tail at twice the bias
Npin1 pd1 inp ptail vdd pmos_lvt l=40n nfin=32 $ works from mid range down; wide for its offset, still in weak inversion
Npin2 out inn ptail vdd pmos_lvt l=40n nfin=32 $ works from mid range down
Npld1 pd1 pd1 vss vss nmos_lvt l=40n nfin=16 $ mirror load
Npld2 out pd1 vss vss nmos_lvt l=40n nfin=16 $ mirror load
Cptail ptail vss {0.15f*wl}
Cpd1 pd1 vss {0.15f*wl}

* The loop is compensated by the Miller capacitor across the stealing stage, in the pump. This
* capacitor only holds ctl against the edges coupled from the injector's drain; more of it would pull
* the pole at ctl down towards the crossover.
Ccomp out vss {0.2p*cscale} $ a twentieth of the ctl load of release 0.2
.ends cp_amp
