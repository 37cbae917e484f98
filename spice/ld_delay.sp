* lock detector window delay

.subckt ld_delay vdd vss in sel1 sel0 out

* select phases
Ns0p sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ns0n sel0b sel0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ns1p sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ns1n sel1b sel1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size

* input stage
Ni1p tap0 in vdd vdd pmos_lvt l=20n nfin=3 $ drives a step and a wide pass gate, still a small load on ref and fb
Ni1n tap0 in vss vss nmos_lvt l=20n nfin=3 $ drives a step and a wide pass gate, still a small load on ref and fb

* delay steps, two inverters a step, each node loaded by a gate capacitor pair
* The gate capacitors set each step's delay so that the wire load is a small part of it. Their
* capacitance also grows with the thinner oxide and taller fins of ff, which cancels part of the
* drive's spread over the corners.
Nd1ap stage1 tap0 vdd vdd pmos_lvt l=20n nfin=3 $ step drive
Nd1an stage1 tap0 vss vss nmos_lvt l=20n nfin=3 $ step drive
Nc1sn vss stage1 vss vss nmos_lvt l=100n nfin=4 $ step load, upper half of the swing
Nc1sp vdd stage1 vdd vdd pmos_lvt l=100n nfin=4 $ step load, lower half of the swing
Nd1bp tap1 stage1 vdd vdd pmos_lvt l=20n nfin=3 $ step drive
Nd1bn tap1 stage1 vss vss nmos_lvt l=20n nfin=3 $ step drive
Nc1tn vss tap1 vss vss nmos_lvt l=100n nfin=4 $ step load, upper half of the swing
Nc1tp vdd tap1 vdd vdd pmos_lvt l=100n nfin=4 $ step load, lower half of the swing
Nd2ap stage2 tap1 vdd vdd pmos_lvt l=20n nfin=3 $ step drive
Nd2an stage2 tap1 vss vss nmos_lvt l=20n nfin=3 $ step drive
Nc2sn vss stage2 vss vss nmos_lvt l=100n nfin=4 $ step load, upper half of the swing
Nc2sp vdd stage2 vdd vdd pmos_lvt l=100n nfin=4 $ step load, lower half of the swing
Nd2bp tap2 stage2 vdd vdd pmos_lvt l=20n nfin=3 $ step drive
Nd2bn tap2 stage2 vss vss nmos_lvt l=20n nfin=3 $ step drive
Nc2tn vss tap2 vss vss nmos_lvt l=100n nfin=4 $ step load, upper half of the swing
Nc2tp vdd tap2 vdd vdd pmos_lvt l=100n nfin=4 $ step load, lower half of the swing
Nd3ap stage3 tap2 vdd vdd pmos_lvt l=20n nfin=3 $ step drive
Nd3an stage3 tap2 vss vss nmos_lvt l=20n nfin=3 $ step drive
Nc3sn vss stage3 vss vss nmos_lvt l=100n nfin=4 $ step load, upper half of the swing
Nc3sp vdd stage3 vdd vdd pmos_lvt l=100n nfin=4 $ step load, lower half of the swing
Nd3bp tap3 stage3 vdd vdd pmos_lvt l=20n nfin=3 $ step drive
Nd3bn tap3 stage3 vss vss nmos_lvt l=20n nfin=3 $ step drive
Nc3tn vss tap3 vss vss nmos_lvt l=100n nfin=4 $ step load, upper half of the swing
Nc3tp vdd tap3 vdd vdd pmos_lvt l=100n nfin=4 $ step load, lower half of the swing
Nd4p tail tap3 vdd vdd pmos_lvt l=20n nfin=3 $ loads the last tap like the others
Nd4n tail tap3 vss vss nmos_lvt l=20n nfin=3 $ loads the last tap like the others

* first mux rank on sel0
Nx0n tap0 sel0b pick01 vss nmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx0p tap0 sel0 pick01 vdd pmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx1n tap1 sel0 pick01 vss nmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx1p tap1 sel0b pick01 vdd pmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx2n tap2 sel0b pick23 vss nmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx2p tap2 sel0 pick23 vdd pmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx3n tap3 sel0 pick23 vss nmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Nx3p tap3 sel0b pick23 vdd pmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little

* second mux rank on sel1
Ny0n pick01 sel1b pick vss nmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Ny0p pick01 sel1 pick vdd pmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Ny1n pick23 sel1 pick vss nmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little
Ny1p pick23 sel1b pick vdd pmos_lvt l=20n nfin=6 $ wide, so the wire on the pick nets adds little

* output stage
No1p out pick vdd vdd pmos_lvt l=20n nfin=12 $ drives the 1 fF wire to the flop, restores the edge
No1n out pick vss vss nmos_lvt l=20n nfin=12 $ drives the 1 fF wire to the flop, restores the edge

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
