legpll lock detector window trial
.include header.spice
.include cells.spice
.include spice/lockdet.sp
.include benches/drivers.sp

* window code and the static phase errors under trial
.param sel1=0
.param sel0=1
.param early=30p
.param late=30p
.param start=0.3n
.param period=2.5n

* one trial: ref and fb through inverter pairs, the PFD beside the detector
.subckt trial vdd vss level1 level0 early late lag=0
Vref refsource vss pulse(0 {vdd} {start} 20p 20p {period/2-20p} {period})
Vfb fbsource vss pulse(0 {vdd} {start+lag} 20p 20p {period/2-20p} {period})
Xref vdd vss refsource ref logicdriver
Xfb vdd vss fbsource fb logicdriver
Cref ref vss {1f*wl}
Cfb fb vss {1f*wl}

Xsel1 vdd vss level1 sel1 codebit
Xsel0 vdd vss level0 sel0 codebit

Xdetector vdd vss ref fb sel1 sel0 early late lockdet
Xpfd vdd vss ref fb vss up upb dn dnb pfd
Cup up vss {1f*wl}
Cupb upb vss {1f*wl}
Cdn dn vss {1f*wl}
Cdnb dnb vss {1f*wl}

* flags into one logic input each
Nepl earlyin early vdd vdd pmos_lvt l=20n nfin=1
Nenl earlyin early vss vss nmos_lvt l=20n nfin=1
Nlpl latein late vdd vdd pmos_lvt l=20n nfin=1
Nlnl latein late vss vss nmos_lvt l=20n nfin=1
Cearly early vss {1f*wl}
Clate late vss {1f*wl}
Cearlyin earlyin vss {0.15f*wl}
Clatein latein vss {0.15f*wl}
.ends trial

* supply and code levels ramp up together, so the run needs no operating point
Vsupply vdd 0 pwl(0 0 50p {vdd})
Vlevel1 level1 0 pwl(0 0 50p {sel1*vdd})
Vlevel0 level0 0 pwl(0 0 50p {sel0*vdd})

* fb early in one trial, late in the other
Xearly vdd 0 level1 level0 early stray_late trial lag={-early}
Xlate vdd 0 level1 level0 stray_early late trial lag={late}

* ASAP7 runs fail with time-step errors above about 2 ps, so the step is held there
.options maxstep=2p
.save v(early) v(late) v(stray_early) v(stray_late)

.control
tran 2p 5.8n uic
wrdata lockdet.dat v(early) v(late) v(stray_early) v(stray_late)
.endc
.end
