* Program counter with swallow

.subckt pcounter vdd vss clk s1 s0 mc fb

* count flop p, p follows not r
Np1p px clk ppc vdd pmos_lvt l=20n nfin=2 $ clocked pull-up, next to the dynamic node
Np1pd ppc r vdd vdd pmos_lvt l=20n nfin=2 $ input, matched to the clocked device
Np1n px r vss vss nmos_lvt l=20n nfin=1 $ input pull-down
Np2p py clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Np2nd py px pys vss nmos_lvt l=20n nfin=2 $ evaluate
Np2nc pys clk vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Np3p p py vdd vdd pmos_lvt l=20n nfin=2 $ drives three gates
Np3nc p clk ps3 vss nmos_lvt l=20n nfin=2 $ output latch foot
Np3ny ps3 py vss vss nmos_lvt l=20n nfin=2 $ output latch pull-down

* count flop r, r follows p
Nr1p rx clk rpc vdd pmos_lvt l=20n nfin=2 $ clocked pull-up, next to the dynamic node
Nr1pd rpc pn vdd vdd pmos_lvt l=20n nfin=2 $ input, matched to the clocked device
Nr1n rx pn vss vss nmos_lvt l=20n nfin=1 $ input pull-down
Nr2p ry clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nr2nd ry rx rys vss nmos_lvt l=20n nfin=2 $ evaluate
Nr2nc rys clk vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Nr3p r ry vdd vdd pmos_lvt l=20n nfin=2 $ drives three gates
Nr3nc r clk rs3 vss nmos_lvt l=20n nfin=2 $ output latch foot
Nr3ny rs3 ry vss vss nmos_lvt l=20n nfin=2 $ output latch pull-down

* p inverted for the r flop
Npnp pn p vdd vdd pmos_lvt l=20n nfin=1 $ one gate load
Npnn pn p vss vss nmos_lvt l=20n nfin=1 $ one gate load

* swallow term u = not (s0 and r or s1)
Nup1 uq s0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Nup2 uq r vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Nup3 u s1 uq vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Nun1 u s0 uns vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Nun2 uns r vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Nun3 u s1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size

* modulus flop, mc for the coming prescaler cycle
Nm1p mx clk mpc vdd pmos_lvt l=20n nfin=3 $ clocked pull-up of a three-high stack, next to the dynamic node
Nm1pp mpp p vdd vdd pmos_lvt l=20n nfin=3 $ nor input in a three-high stack
Nm1pu mpc u mpp vdd pmos_lvt l=20n nfin=3 $ nor input in a three-high stack
Nm1np mx p vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nm1nu mx u vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nm2p my clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nm2nd my mx mys vss nmos_lvt l=20n nfin=2 $ evaluate
Nm2nc mys clk vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Nm3p mc my vdd vdd pmos_lvt l=20n nfin=2 $ drives the prescaler nand
Nm3nc mc clk ms3 vss nmos_lvt l=20n nfin=2 $ output latch foot
Nm3ny ms3 my vss vss nmos_lvt l=20n nfin=2 $ output latch pull-down

* retiming flop, fbn = not p one prescaler cycle later
Nf1p fx clk fpc vdd pmos_lvt l=20n nfin=2 $ clocked pull-up, next to the dynamic node
Nf1pd fpc p vdd vdd pmos_lvt l=20n nfin=2 $ input, matched to the clocked device
Nf1n fx p vss vss nmos_lvt l=20n nfin=1 $ input pull-down
Nf2p fy clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nf2nd fy fx fys vss nmos_lvt l=20n nfin=2 $ evaluate
Nf2nc fys clk vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Nf3p fbn fy vdd vdd pmos_lvt l=20n nfin=2 $ drives the output inverter
Nf3nc fbn clk fs3 vss nmos_lvt l=20n nfin=2 $ output latch foot
Nf3ny fs3 fy vss vss nmos_lvt l=20n nfin=2 $ output latch pull-down

* output driver
Nfbp fb fbn vdd vdd pmos_lvt l=20n nfin=4 $ drives the detector inputs and their wire
Nfbn fb fbn vss vss nmos_lvt l=20n nfin=3 $ drives the detector inputs and their wire

* wire loads
Cppc ppc vss {0.15f*wl}
Cpx px vss {0.15f*wl}
Cpy py vss {0.15f*wl}
Cpys pys vss {0.15f*wl}
Cp p vss {0.15f*wl}
Cps3 ps3 vss {0.15f*wl}
Crpc rpc vss {0.15f*wl}
Crx rx vss {0.15f*wl}
Cry ry vss {0.15f*wl}
Crys rys vss {0.15f*wl}
Cr r vss {0.15f*wl}
Crs3 rs3 vss {0.15f*wl}
Cpn pn vss {0.15f*wl}
Cuq uq vss {0.15f*wl}
Cu u vss {0.15f*wl}
Cuns uns vss {0.15f*wl}
Cmpc mpc vss {0.15f*wl}
Cmpp mpp vss {0.15f*wl}
Cmx mx vss {0.15f*wl}
Cmy my vss {0.15f*wl}
Cmys mys vss {0.15f*wl}
Cms3 ms3 vss {0.15f*wl}
Cfpc fpc vss {0.15f*wl}
Cfx fx vss {0.15f*wl}
Cfy fy vss {0.15f*wl}
Cfys fys vss {0.15f*wl}
Cfbn fbn vss {0.15f*wl}
Cfs3 fs3 vss {0.15f*wl}
.ends pcounter
