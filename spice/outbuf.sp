* Clock output buffer

.subckt outbuf vdd vss in out

* first stage, trips low for the ring's reduced swing
Ninp mid in vdd vdd pmos_rvt l=20n nfin=3 $ high threshold, nearly off at the ring's top level
Ninn mid in vss vss nmos_lvt l=20n nfin=4 $ strong pull-down pulls the trip point towards vtail/2

* output stage into the 20 fF stub
Noutp out mid vdd vdd pmos_lvt l=20n nfin=12 $ fan-out of about four from the first stage
Noutn out mid vss vss nmos_lvt l=20n nfin=9 $ matches the pull-up for equal edges

* wire loads
Cmid mid vss {0.15f*wl}
.ends outbuf
