* Calibration counter toggle flop

.subckt cal_flop vdd vss clk reset resetb qb q

* local clock phase
Ncp cb clk vdd vdd pmos_lvt l=20n nfin=1 $ drives four gates only
Ncn cb clk vss vss nmos_lvt l=20n nfin=1 $ drives four gates only

* master, open while clk is low
Nmin ma cb qb vss nmos_lvt l=20n nfin=1 $ input gate, minimum size, one nand input
Nmip ma clk qb vdd pmos_lvt l=20n nfin=1 $ input gate, minimum size, one nand input
Nmnp1 mb ma vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear, one gate load
Nmnp2 mb resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear, one gate load
Nmnn1 mb ma ms vss nmos_lvt l=20n nfin=1 $ nand stack
Nmnn2 ms resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmfp mf mb vdd vdd pmos_lvt l=30n nfin=1 $ keeper, long to yield to the input gate
Nmfn mf mb vss vss nmos_lvt l=30n nfin=1 $ keeper, long to yield to the input gate
Nmkn ma clk mf vss nmos_lvt l=20n nfin=1 $ keeper gate, open while clk is high
Nmkp ma cb mf vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while clk is high

* slave, open while clk is high
Nsin sa clk mb vss nmos_lvt l=20n nfin=1 $ input gate
Nsip sa cb mb vdd pmos_lvt l=20n nfin=1 $ input gate
Nsnp1 sp sa vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear, doubled for the series pair
Nsnp2 sq reset sp vdd pmos_lvt l=20n nfin=2 $ nor with the clear, doubled for the series pair
Nsnn1 sq sa vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsnn2 sq reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsbp qb sq vdd vdd pmos_lvt l=20n nfin=2 $ drives the toggle input and the next bit's clock
Nsbn qb sq vss vss nmos_lvt l=20n nfin=2 $ drives the toggle input and the next bit's clock
Nskn sa cb qb vss nmos_lvt l=20n nfin=1 $ loop gate, open while clk is low
Nskp sa clk qb vdd pmos_lvt l=20n nfin=1 $ loop gate, open while clk is low

* output to the logic
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1 $ one logic input
Nqn q qb vss vss nmos_lvt l=20n nfin=1 $ one logic input

* wire loads
Ccb cb vss {0.15f*wl}
Cma ma vss {0.15f*wl}
Cmb mb vss {0.15f*wl}
Cms ms vss {0.15f*wl}
Cmf mf vss {0.15f*wl}
Csa sa vss {0.15f*wl}
Csp sp vss {0.15f*wl}
Csq sq vss {0.15f*wl}
.ends cal_flop
