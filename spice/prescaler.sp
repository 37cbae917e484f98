* TSPC 2/3 prescaler

.subckt prescaler vdd vss clk mc out

* first flop, holds an = not a
Na1pc ax clk apc vdd pmos_lvt l=20n nfin=3 $ clocked pull-up, next to the dynamic node
Na1pa apc an vdd vdd pmos_lvt l=20n nfin=3 $ nand input, matched to the clocked device
Na1pb apc bn vdd vdd pmos_lvt l=20n nfin=3 $ nand input, matched to the clocked device
Na1na ax an ans vss nmos_lvt l=20n nfin=2 $ two-high nand stack
Na1nb ans bn vss vss nmos_lvt l=20n nfin=2 $ two-high nand stack
Na2p ay clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Na2na ay ax ays vss nmos_lvt l=20n nfin=3 $ evaluate, the speed-critical pull-down
Na2nc ays clk vss vss nmos_lvt l=20n nfin=3 $ evaluate foot
Na3p an ay vdd vdd pmos_lvt l=20n nfin=3 $ drives the output inverter and the nand
Na3nc an clk ans3 vss nmos_lvt l=20n nfin=3 $ output latch foot
Na3ny ans3 ay vss vss nmos_lvt l=20n nfin=3 $ output latch pull-down

* second flop, holds bn = not (a and mc)
Nb1pc bx clk bpc vdd pmos_lvt l=20n nfin=3 $ clocked pull-up, next to the dynamic node
Nb1pa bpc out vdd vdd pmos_lvt l=20n nfin=3 $ nand input, matched to the clocked device
Nb1pm bpc mc vdd vdd pmos_lvt l=20n nfin=3 $ nand input, matched to the clocked device
Nb1na bx out bns vss nmos_lvt l=20n nfin=2 $ two-high nand stack
Nb1nm bns mc vss vss nmos_lvt l=20n nfin=2 $ two-high nand stack
Nb2p by clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nb2nb by bx bys vss nmos_lvt l=20n nfin=3 $ evaluate
Nb2nc bys clk vss vss nmos_lvt l=20n nfin=3 $ evaluate foot
Nb3p bn by vdd vdd pmos_lvt l=20n nfin=2 $ drives one nand input
Nb3nc bn clk bns3 vss nmos_lvt l=20n nfin=2 $ output latch foot
Nb3ny bns3 by vss vss nmos_lvt l=20n nfin=2 $ output latch pull-down

* output inverter, also the second flop's input
Nop out an vdd vdd pmos_lvt l=20n nfin=4 $ drives the program counter clock and one nand
Non out an vss vss nmos_lvt l=20n nfin=3 $ drives the program counter clock and one nand

* wire loads
Capc apc vss {0.15f*wl}
Cax ax vss {0.15f*wl}
Cans ans vss {0.15f*wl}
Cay ay vss {0.15f*wl}
Cays ays vss {0.15f*wl}
Can an vss {0.15f*wl}
Cans3 ans3 vss {0.15f*wl}
Cbpc bpc vss {0.15f*wl}
Cbx bx vss {0.15f*wl}
Cbns bns vss {0.15f*wl}
Cby by vss {0.15f*wl}
Cbys bys vss {0.15f*wl}
Cbn bn vss {0.15f*wl}
Cbns3 bns3 vss {0.15f*wl}
.ends prescaler
