* CSI charge pump

.subckt cp_pump vdd vss up upb dn dnb icp_ref trim3 trim2 trim1 trim0 ctl out rep

* reference diode
Nref icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=12 $ takes the 10 uA reference

* trim bit inverters
Ni3p trim3b trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static level only
Ni3n trim3b trim3 vss vss nmos_lvt l=20n nfin=1 $ static level only
Ni0p trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static level only
Ni0n trim0b trim0 vss vss nmos_lvt l=20n nfin=1 $ static level only
Ctrim3b trim3b vss {0.15f*wl}
Ctrim0b trim0b vss {0.15f*wl}

* trim steps
* Each step is sized 0.5 to 2 % above 1.076^n. The last diode's drain voltage drops as its
* current rises while the up source's stays put, and in weak inversion DIBL takes that back.

* trim stage A, 28/24 on trim1 and 27/25 on trim0
Nas1 tra icp_ref vdd vdd pmos_lvt l=40n nfin=24 $ base of the 7/6 step
Nas2 tras icp_ref vdd vdd pmos_lvt l=40n nfin=4 $ 4/24 segment for trim1
Nasw tras trim1 tra vss nmos_lvt l=20n nfin=4 $ segment switch, n type for the low diode node
Nad1 tra tra vss vss nmos_lvt l=40n nfin=25 $ diode kept in every code
Nad2 trad tra vss vss nmos_lvt l=40n nfin=2 $ two of 27 fins dropped on trim0
Nadw tra trim0b trad vss nmos_lvt l=20n nfin=2 $ segment switch, off when trim0 is set
Ctra tra vss {0.15f*wl}
Ctras tras vss {0.15f*wl}
Ctrad trad vss {0.15f*wl}

* trim stage B, 22/12 on trim3 and 15/11 on trim2
Nbs1 vbp tra vss vss nmos_lvt l=40n nfin=12 $ base of the 22/12 step
Nbs2 trbs tra vss vss nmos_lvt l=40n nfin=10 $ 10/12 segment for trim3
Nbsw trbs trim3b vbp vdd pmos_slvt l=20n nfin=8 $ segment switch, low threshold for the 0.4 V diode node
Nbd1 vbp vbp vdd vdd pmos_lvt l=40n nfin=11 $ diode kept in every code
Nbd2 trbd vbp vdd vdd pmos_lvt l=40n nfin=4 $ four of 15 fins dropped on trim2
Nbdw vbp trim2 trbd vdd pmos_slvt l=20n nfin=8 $ segment switch, off when trim2 is set
Cvbp vbp vss {0.15f*wl}
Ctrbs trbs vss {0.15f*wl}
Ctrbd trbd vss {0.15f*wl}

* half-current sink bias
Nnbs vbn vbp vdd vdd pmos_lvt l=40n nfin=8 $ about a quarter of the up current
Nnbd vbn vbn vss vss nmos_lvt l=40n nfin=7 $ half the sink fins, so the fixed sinks carry about Icp/2
Cvbn vbn vss {0.15f*wl}

* output branch, up side
Nup pu vbp vdd vdd pmos_lvt l=40n nfin=30 $ up source, 0.7 to 2 uA a fin
Nupsw out upb pu vdd pmos_slvt l=20n nfin=16 $ up switch, low threshold for a small drop at the 0.25 V end
Nupst dumpu up pu vdd pmos_slvt l=20n nfin=16 $ steers the idle up current into its dummy
Nupdm dumpu dumpu vss vss nmos_lvt l=20n nfin=4 $ dummy diode near mid range
Cpu pu vss {0.15f*wl}
Cdumpu dumpu vss {0.15f*wl}

* output branch, down side
Nhalf nd vbn vss vss nmos_lvt l=40n nfin=14 $ fixed half of the down current
Ninj nd ctl vss vss nmos_lvt l=40n nfin=6 $ injecting transistor, few fins keep ctl up where the n input pair works
Ndnsw out dn nd vss nmos_slvt l=20n nfin=16 $ down switch, low threshold for a small drop at the 0.45 V end
Ndnst dumpd dnb nd vss nmos_slvt l=20n nfin=16 $ steers the idle down current from its dummy
Ndndm dumpd dumpd vdd vdd pmos_lvt l=20n nfin=10 $ dummy diode near mid range
Cnd nd vss {0.15f*wl}
Cdumpd dumpd vss {0.15f*wl}

* replica branch
Nrup pr vbp vdd vdd pmos_lvt l=40n nfin=30 $ copy of the up source
Nrupsw rep vss pr vdd pmos_slvt l=20n nfin=16 $ always-on copy of the up switch
Nrhalf nr vbn vss vss nmos_lvt l=40n nfin=14 $ copy of the fixed half, leaves the residue
Nsteal nr ctl vss vss nmos_lvt l=40n nfin=6 $ stealing transistor, matches the injector
Nrdnsw rep vdd nr vss nmos_slvt l=20n nfin=16 $ always-on copy of the down switch
Cpr pr vss {0.15f*wl}
Cnr nr vss {0.15f*wl}
.ends cp_pump
