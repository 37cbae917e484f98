* lock detector sampling flop

.subckt ld_flop vdd vss d clk q

* local clock phases
Nck1p clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ drives four transmission gates
Nck1n clkb clk vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Nck2p clkbuf clkb vdd vdd pmos_lvt l=20n nfin=2 $ drives four transmission gates
Nck2n clkbuf clkb vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates

* master, open while clk is low
Nmip d clkbuf master vdd pmos_lvt l=20n nfin=2 $ input gate, passes a 20 ps edge
Nmin d clkb master vss nmos_lvt l=20n nfin=2 $ input gate, passes a 20 ps edge
Nm1p masterb master vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave gate
Nm1n masterb master vss vss nmos_lvt l=20n nfin=2 $ drives the slave gate
Nm2p masterkeep masterb vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nm2n masterkeep masterb vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Nmkp masterkeep clkb master vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is high
Nmkn masterkeep clkbuf master vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is high

* slave, open while clk is high
Nsip masterb clkb slave vdd pmos_lvt l=20n nfin=2 $ pass gate into the slave
Nsin masterb clkbuf slave vss nmos_lvt l=20n nfin=2 $ pass gate into the slave
Ns1p slaveb slave vdd vdd pmos_lvt l=20n nfin=1 $ keeper loop only
Ns1n slaveb slave vss vss nmos_lvt l=20n nfin=1 $ keeper loop only
Ns2p slavekeep slaveb vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Ns2n slavekeep slaveb vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Nskp slavekeep clkbuf slave vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is low
Nskn slavekeep clkb slave vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is low

* output driver
Nqp q slave vdd vdd pmos_lvt l=20n nfin=2 $ drives the status wire
Nqn q slave vss vss nmos_lvt l=20n nfin=2 $ drives the status wire

* wire loads
Cclkb clkb vss {0.3f*wl}
Cclkbuf clkbuf vss {0.3f*wl}
Cmaster master vss {0.15f*wl}
Cmasterb masterb vss {0.15f*wl}
Cmasterkeep masterkeep vss {0.15f*wl}
Cslave slave vss {0.15f*wl}
Cslaveb slaveb vss {0.15f*wl}
Cslavekeep slavekeep vss {0.15f*wl}
.ends ld_flop
