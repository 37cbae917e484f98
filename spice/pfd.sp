* Phase-frequency detector

.subckt pfd vdd vss ref fb hold up upb dn dnb

* up flip-flop
Nupre1 uptop ref vdd vdd pmos_lvt l=20n nfin=2 $ precharge from ref low
Nupre2 upx rst uptop vdd pmos_lvt l=20n nfin=2 $ series reset block on the precharge
Nuclr upx rst vss vss nmos_lvt l=20n nfin=2 $ reset discharge of the dynamic node
Nuset upqb upx vdd vdd pmos_lvt l=20n nfin=2 $ pulls qb high while reset
Nuevl upqb ref upfoot vss nmos_lvt l=20n nfin=2 $ evaluates on ref rising
Nuevl2 upfoot upx vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Nukp upqb upbi vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, gives qb a static level
Nukn upqb upbi vss vss nmos_lvt l=40n nfin=1 $ weak keeper, gives qb a static level
Cuptop uptop vss {0.15f*wl}
Cupx upx vss {0.15f*wl}
Cupqb upqb vss {0.15f*wl}
Cupfoot upfoot vss {0.15f*wl}

* down flip-flop
Ndpre1 dntop fb vdd vdd pmos_lvt l=20n nfin=2 $ precharge from fb low
Ndpre2 dnx rst dntop vdd pmos_lvt l=20n nfin=2 $ series reset block on the precharge
Ndclr dnx rst vss vss nmos_lvt l=20n nfin=2 $ reset discharge of the dynamic node
Ndset dnqb dnx vdd vdd pmos_lvt l=20n nfin=2 $ pulls qb high while reset
Ndevl dnqb fb dnfoot vss nmos_lvt l=20n nfin=2 $ evaluates on fb rising
Ndevl2 dnfoot dnx vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Ndkp dnqb dnbi vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, gives qb a static level
Ndkn dnqb dnbi vss vss nmos_lvt l=40n nfin=1 $ weak keeper, gives qb a static level
Cdntop dntop vss {0.15f*wl}
Cdnx dnx vss {0.15f*wl}
Cdnqb dnqb vss {0.15f*wl}
Cdnfoot dnfoot vss {0.15f*wl}

* both high
Nbp1 bothp upqb vdd vdd pmos_lvt l=20n nfin=2 $ nor pull-up
Nbp2 both dnqb bothp vdd pmos_lvt l=20n nfin=2 $ nor pull-up
Nbn1 both upqb vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nbn2 both dnqb vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Cbothp bothp vss {0.15f*wl}
Cboth both vss {0.15f*wl}

* reset delay
Nd1p delay1 both vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Nd1n delay1 both vss vss nmos_lvt l=20n nfin=1 $ delay stage
Nd2p delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Nd2n delay2 delay1 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Cdelay1 delay1 vss {0.15f*wl}
Cdelay2 delay2 vss {0.15f*wl}

* reset or hold
Nrp1 rstbp delay2 vdd vdd pmos_lvt l=20n nfin=2 $ nor pull-up
Nrp2 rstb hold rstbp vdd pmos_lvt l=20n nfin=2 $ nor pull-up
Nrn1 rstb delay2 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrn2 rstb hold vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrip rst rstb vdd vdd pmos_lvt l=20n nfin=3 $ drives four reset gates
Nrin rst rstb vss vss nmos_lvt l=20n nfin=3 $ drives four reset gates
Crstbp rstbp vss {0.15f*wl}
Crstb rstb vss {0.15f*wl}
Crst rst vss {0.15f*wl}

* up outputs
Nuptn upqb vdd uptg vss nmos_lvt l=20n nfin=1 $ always-on gate matches one inverter delay
Nuptp upqb vss uptg vdd pmos_lvt l=20n nfin=1 $ always-on gate matches one inverter delay
Nupop up uptg vdd vdd pmos_lvt l=20n nfin=3 $ drives the pump switch
Nupon up uptg vss vss nmos_lvt l=20n nfin=3 $ drives the pump switch
Nubip upbi upqb vdd vdd pmos_lvt l=20n nfin=2 $ first stage of the complement
Nubin upbi upqb vss vss nmos_lvt l=20n nfin=2 $ first stage of the complement
Nubop upb upbi vdd vdd pmos_lvt l=20n nfin=4 $ one fin over the up side, aligns the complement edge
Nubon upb upbi vss vss nmos_lvt l=20n nfin=3 $ drives the pump switch
Cuptg uptg vss {0.15f*wl}
Cupbi upbi vss {0.15f*wl}

* down outputs
Ndntn dnqb vdd dntg vss nmos_lvt l=20n nfin=1 $ always-on gate matches one inverter delay
Ndntp dnqb vss dntg vdd pmos_lvt l=20n nfin=1 $ always-on gate matches one inverter delay
Ndnop dn dntg vdd vdd pmos_lvt l=20n nfin=3 $ drives the pump switch
Ndnon dn dntg vss vss nmos_lvt l=20n nfin=3 $ drives the pump switch
Ndbip dnbi dnqb vdd vdd pmos_lvt l=20n nfin=2 $ first stage of the complement
Ndbin dnbi dnqb vss vss nmos_lvt l=20n nfin=2 $ first stage of the complement
Ndbop dnb dnbi vdd vdd pmos_lvt l=20n nfin=4 $ one fin over the down side, aligns the complement edge
Ndbon dnb dnbi vss vss nmos_lvt l=20n nfin=4 $ one fin over the down side, aligns the complement edge
Cdntg dntg vss {0.15f*wl}
Cdnbi dnbi vss {0.15f*wl}
.ends pfd
