* Control voltage preset

.subckt vpreset vdd vss pre psel1 psel0 vctrl c1

* code inverters
Nprep preb pre vdd vdd pmos_lvt l=20n nfin=8 $ drives the 700-fin header
Npren preb pre vss vss nmos_lvt l=20n nfin=8 $ drives the 700-fin header
Nponp preon preb vdd vdd pmos_lvt l=20n nfin=8 $ drives the 420-fin footer
Nponn preon preb vss vss nmos_lvt l=20n nfin=8 $ drives the 420-fin footer
Ns1p psel1b psel1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static code
Ns1n psel1b psel1 vss vss nmos_lvt l=20n nfin=1 $ minimum size, static code
Ns0p psel0b psel0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static code
Ns0n psel0b psel0 vss vss nmos_lvt l=20n nfin=1 $ minimum size, static code
Cpreb preb vss {0.15f*wl}
Cpreon preon vss {0.15f*wl}
Cpsel1b psel1b vss {0.15f*wl}
Cpsel0b psel0b vss {0.15f*wl}

* ladder
* Shorten the end resistors by the header and footer resistance at typical, so that the taps stay
* ratiometric. The footer is rvt because its off leakage then matches the sram header, and the
* floating ladder pushes no net current through the open switches into the filter.
Nhead top preb vdd vdd pmos_sram l=20n nfin=700 $ 12 ohm at typical, sram for low off leakage
Rtop top tap45 {845*rscale}
Rupper tap45 tap35 {343*rscale}
Rlower tap35 tap25 {343*rscale}
Rbottom tap25 bottom {843*rscale}
Nfoot bottom preon vss vss nmos_rvt l=20n nfin=420 $ 14 ohm at typical, leaks as much as the header
Ctop top vss {0.15f*wl}
Ctap45 tap45 vss {0.15f*wl}
Ctap35 tap35 vss {0.15f*wl}
Ctap25 tap25 vss {0.15f*wl}
Cbottom bottom vss {0.15f*wl}

* tap select 0.45 V for codes 10 and 11
N45pa sel45b pre vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N45pb sel45b psel1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N45na sel45b pre n45 vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N45nb n45 psel1 vss vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N45ip sel45 sel45b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switch gates
N45in sel45 sel45b vss vss nmos_lvt l=20n nfin=2 $ drives the switch gates
Cn45 n45 vss {0.15f*wl}
Csel45b sel45b vss {0.15f*wl}
Csel45 sel45 vss {0.15f*wl}

* tap select 0.35 V for code 01
N35pa sel35b pre vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N35pb sel35b psel1b vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N35pc sel35b psel0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N35na sel35b pre n35a vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N35nb n35a psel1b n35b vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N35nc n35b psel0 vss vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N35ip sel35 sel35b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switch gates
N35in sel35 sel35b vss vss nmos_lvt l=20n nfin=2 $ drives the switch gates
Cn35a n35a vss {0.15f*wl}
Cn35b n35b vss {0.15f*wl}
Csel35b sel35b vss {0.15f*wl}
Csel35 sel35 vss {0.15f*wl}

* tap select 0.25 V for code 00
N25pa sel25b pre vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N25pb sel25b psel1b vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N25pc sel25b psel0b vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, static decode
N25na sel25b pre n25a vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N25nb n25a psel1b n25b vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N25nc n25b psel0b vss vss nmos_lvt l=20n nfin=1 $ minimum size, static decode
N25ip sel25 sel25b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switch gates
N25in sel25 sel25b vss vss nmos_lvt l=20n nfin=2 $ drives the switch gates
Cn25a n25a vss {0.15f*wl}
Cn25b n25b vss {0.15f*wl}
Csel25b sel25b vss {0.15f*wl}
Csel25 sel25 vss {0.15f*wl}

* switches onto vctrl
N45vn tap45 sel45 vctrl vss nmos_lvt l=20n nfin=12 $ tap switch, only the ripple capacitor behind it
N45vp tap45 sel45b vctrl vdd pmos_lvt l=20n nfin=12 $ tap switch, only the ripple capacitor behind it
N35vn tap35 sel35 vctrl vss nmos_lvt l=20n nfin=12 $ tap switch, only the ripple capacitor behind it
N35vp tap35 sel35b vctrl vdd pmos_lvt l=20n nfin=12 $ tap switch, only the ripple capacitor behind it
N25vn tap25 sel25 vctrl vss nmos_lvt l=20n nfin=12 $ tap switch, only the ripple capacitor behind it
N25vp tap25 sel25b vctrl vdd pmos_lvt l=20n nfin=12 $ tap switch, only the ripple capacitor behind it

* switches onto c1
N45cn tap45 sel45 c1 vss nmos_lvt l=20n nfin=48 $ about 250 ohm at ss, carries the main capacitor charge
N45cp tap45 sel45b c1 vdd pmos_lvt l=20n nfin=48 $ about 250 ohm at ss, carries the main capacitor charge
N35cn tap35 sel35 c1 vss nmos_lvt l=20n nfin=48 $ about 250 ohm at ss, carries the main capacitor charge
N35cp tap35 sel35b c1 vdd pmos_lvt l=20n nfin=48 $ about 250 ohm at ss, carries the main capacitor charge
N25cn tap25 sel25 c1 vss nmos_lvt l=20n nfin=48 $ about 250 ohm at ss, carries the main capacitor charge
N25cp tap25 sel25b c1 vdd pmos_lvt l=20n nfin=48 $ about 250 ohm at ss, carries the main capacitor charge
.ends vpreset
