* Bias references

.subckt bias vdd vss pd icp_ref ivco_ref

* power-down inverter
Npdp pdb pd vdd vdd pmos_lvt l=20n nfin=1 $ static level only
Npdn pdb pd vss vss nmos_lvt l=20n nfin=1 $ static level only
Cpdb pdb vss {0.15f*wl}

* beta multiplier
Nbn1 vbn vbn vss vss nmos_lvt l=40n nfin=4 $ unit diode, moderate inversion at 10 uA
Nbn2 vbx vbn vbs vss nmos_lvt l=40n nfin=16 $ four times the unit, sets the delta Vgs
Rbeta vbs vss {6.35k*rscale}
Nbp1 vbx vbx vdd vdd pmos_lvt l=40n nfin=8 $ diode of the 1:1 top mirror
Nbp2 vbn vbx vdd vdd pmos_lvt l=40n nfin=8 $ top mirror output into the unit diode
Cvbn vbn vss {0.15f*wl}
Cvbx vbx vss {0.15f*wl}
Cvbs vbs vss {0.15f*wl}

* start-up
Nsu1 sense vbn vdd vdd pmos_rvt l=80n nfin=1 $ weak pull-up of a skewed inverter, trips near 0.2 V on vbn
Nsu2 sense vbn vss vss nmos_lvt l=40n nfin=4 $ pulls sense low once the core runs
Nsu3 vbx sense vss vss nmos_lvt l=20n nfin=1 $ kicks the top mirror on from the dead state
Nsu4 sense pd vss vss nmos_lvt l=20n nfin=1 $ holds start-up off in power-down
Csense sense vss {0.15f*wl}

* power-down clamps
Npd1 vbx pdb vdd vdd pmos_lvt l=20n nfin=1 $ parks the top mirror gates at vdd
Npd2 vbn pd vss vss nmos_lvt l=20n nfin=1 $ parks the core diode at vss

* oscillator reference output
Nivco ivco_ref vbn vss vss nmos_lvt l=40n nfin=32 $ eight times the unit diode for 80 uA, so the oscillator's gate filters charge fast

* supply divider
* Take about a quarter of VDD, not half, so the follower gate stays below the input pair's sources.
* A 30 % share of vref comes from vzero, a long diode that moves about 1 % over the corners, so
* icp_ref follows only 0.75 of a supply step and leaves room in its 5 % window for the circuit.
Nrsw vtop pd vdd vdd pmos_lvt l=20n nfin=4 $ divider switch, a few mV drop at 1.2 uA
Rtop vtop vref {428.6k*rscale} $ VDD share of vref
Rbot vref vss {106.1k*rscale} $ sets vref near 0.173 V at tt
Rzero vzero vref {635.7k*rscale} $ vzero share of vref
Nzsw vzbias pd vdd vdd pmos_lvt l=20n nfin=4 $ switch of the diode's bias, apart from the divider's
Rzbias vzbias vzero {80k*rscale} $ about 3 uA into the diode
Nzero vzero vzero vss vss nmos_lvt l=200n nfin=1 $ long single fin at about 3 uA, near its zero-temperature point
Cvtop vtop vss {0.15f*wl}
Cvref vref vss {0.15f*wl}
Cvzbias vzbias vss {0.15f*wl}
Cvzero vzero vss {0.15f*wl}

* follower amplifier
Natl tail vbx vdd vdd pmos_lvt l=40n nfin=4 $ tail at half the core current
Nain1 am1 vsense tail vdd pmos_lvt l=40n nfin=4 $ input pair, moderate inversion
Nain2 am2 vref tail vdd pmos_lvt l=40n nfin=4 $ input pair, moderate inversion
Nald1 am1 am1 vss vss nmos_lvt l=40n nfin=2 $ mirror load
Nald2 am2 am1 vss vss nmos_lvt l=40n nfin=2 $ mirror load
Ncs vgate am2 vss vss nmos_lvt l=40n nfin=4 $ second stage, twice the load diode for no offset
Ncl vgate vbx vdd vdd pmos_lvt l=40n nfin=4 $ second stage load at half the core current
Npd3 vgate pd vss vss nmos_lvt l=20n nfin=1 $ turns both followers off in power-down
Cmiller vgate am2 {0.1p*cscale}
Ctail tail vss {0.15f*wl}
Cam1 am1 vss {0.15f*wl}
Cam2 am2 vss {0.15f*wl}
Cvgate vgate vss {0.15f*wl}

* VDD over R followers
Nfol vdum vgate vsense vss nmos_slvt l=20n nfin=16 $ sense follower, same as the output follower
Rsense vsense vss {17.31k*rscale}
Ndum dumx vdum vdd vdd pmos_rvt l=40n nfin=16 $ same as the pump's reference diode, so both followers see one drain voltage
Ndumc vdum vdum dumx vdd pmos_slvt l=20n nfin=32 $ same as the reference diode's cascode
Nout icp_ref vgate vout vss nmos_slvt l=20n nfin=16 $ output follower, degenerated for a high output resistance
Rout vout vss {17.31k*rscale}
Cvsense vsense vss {0.15f*wl}
Cvdum vdum vss {0.15f*wl}
Cdumx dumx vss {0.15f*wl}
Cvout vout vss {0.15f*wl}
.ends bias
