* lock detector window delay

.subckt ld_delay vdd vss in sel1 sel0 out

* select phases
Ns0p sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ns0n sel0b sel0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ns1p sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ns1n sel1b sel1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size

* input stage
Ni1p tap0 in vdd vdd pmos_lvt l=20n nfin=2 $ drives a stage and a pass gate, still a small load on ref and fb
Ni1n tap0 in vss vss nmos_lvt l=20n nfin=2 $ drives a stage and a pass gate, still a small load on ref and fb

* delay stages, two inverters a step
Nd1ap stage1 tap0 vdd vdd pmos_lvt l=20n nfin=1 $ step delay
Nd1an stage1 tap0 vss vss nmos_lvt l=20n nfin=1 $ step delay
Nd1bp tap1 stage1 vdd vdd pmos_lvt l=20n nfin=1 $ step delay
Nd1bn tap1 stage1 vss vss nmos_lvt l=20n nfin=1 $ step delay
Nd2ap stage2 tap1 vdd vdd pmos_lvt l=20n nfin=1 $ step delay
Nd2an stage2 tap1 vss vss nmos_lvt l=20n nfin=1 $ step delay
Nd2bp tap2 stage2 vdd vdd pmos_lvt l=20n nfin=1 $ step delay
Nd2bn tap2 stage2 vss vss nmos_lvt l=20n nfin=1 $ step delay
Nd3ap stage3 tap2 vdd vdd pmos_lvt l=20n nfin=1 $ step delay
Nd3an stage3 tap2 vss vss nmos_lvt l=20n nfin=1 $ step delay
Nd3bp tap3 stage3 vdd vdd pmos_lvt l=20n nfin=1 $ step delay
Nd3bn tap3 stage3 vss vss nmos_lvt l=20n nfin=1 $ step delay
Nd4p tail tap3 vdd vdd pmos_lvt l=20n nfin=1 $ loads the last tap like the others
Nd4n tail tap3 vss vss nmos_lvt l=20n nfin=1 $ loads the last tap like the others

* first mux rank on sel0
Nx0n tap0 sel0b pick01 vss nmos_lvt l=20n nfin=1 $ pass gate
Nx0p tap0 sel0 pick01 vdd pmos_lvt l=20n nfin=1 $ pass gate
Nx1n tap1 sel0 pick01 vss nmos_lvt l=20n nfin=1 $ pass gate
Nx1p tap1 sel0b pick01 vdd pmos_lvt l=20n nfin=1 $ pass gate
Nx2n tap2 sel0b pick23 vss nmos_lvt l=20n nfin=1 $ pass gate
Nx2p tap2 sel0 pick23 vdd pmos_lvt l=20n nfin=1 $ pass gate
Nx3n tap3 sel0 pick23 vss nmos_lvt l=20n nfin=1 $ pass gate
Nx3p tap3 sel0b pick23 vdd pmos_lvt l=20n nfin=1 $ pass gate

* second mux rank on sel1
Ny0n pick01 sel1b pick vss nmos_lvt l=20n nfin=1 $ pass gate
Ny0p pick01 sel1 pick vdd pmos_lvt l=20n nfin=1 $ pass gate
Ny1n pick23 sel1 pick vss nmos_lvt l=20n nfin=1 $ pass gate
Ny1p pick23 sel1b pick vdd pmos_lvt l=20n nfin=1 $ pass gate

* output stage
No1p out pick vdd vdd pmos_lvt l=20n nfin=2 $ restores the edge after two pass gates
No1n out pick vss vss nmos_lvt l=20n nfin=2 $ restores the edge after two pass gates

* wire loads
Csel0b sel0b vss {0.15f*wl}
Csel1b sel1b vss {0.15f*wl}
Ctap0 tap0 vss {0.15f*wl}
Cstage1 stage1 vss {0.15f*wl}
Ctap1 tap1 vss {0.15f*wl}
Cstage2 stage2 vss {0.15f*wl}
Ctap2 tap2 vss {0.15f*wl}
Cstage3 stage3 vss {0.15f*wl}
Ctap3 tap3 vss {0.15f*wl}
Ctail tail vss {0.15f*wl}
Cpick01 pick01 vss {0.15f*wl}
Cpick23 pick23 vss {0.15f*wl}
Cpick pick vss {0.15f*wl}
.ends ld_delay
