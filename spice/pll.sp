* legpll top level
.subckt pll vdd vss pd ref s1 s0 band3 band2 band1 band0 trim3 trim2 trim1 trim0 hold pre psel1 psel0
+ calen calq10 calq9 calq8 calq7 calq6 calq5 calq4 calq3 calq2 calq1 calq0 ldsel1 ldsel0
+ ck0 ck90 ck180 ck270 fb early late

* bias
xbias vdd vss pd icp_ref ivco_ref bias

* phase detector and pump
xpfd vdd vss ref fb hold up upb dn dnb pfd
xcp vdd vss up upb dn dnb icp_ref trim3 trim2 trim1 trim0 vctrl cp

* filter and preset
xlpf vdd vss vctrl c1 lpf
xpre vdd vss pre psel1 psel0 vctrl c1 vpreset

* oscillator
xvco vdd vss vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap vco

* dividers
xdiv vdd vss tap s1 s0 fb divider
xcal vdd vss tap calen calq10 calq9 calq8 calq7 calq6 calq5 calq4 calq3 calq2 calq1 calq0 calcount

* lock detector
xld vdd vss ref fb ldsel1 ldsel0 early late lockdet

* wire loads between blocks
cw_icp icp_ref vss {1f*wl}
cw_ivco ivco_ref vss {1f*wl}
cw_hold hold vss {1f*wl}
cw_up up vss {1f*wl}
cw_upb upb vss {1f*wl}
cw_dn dn vss {1f*wl}
cw_dnb dnb vss {1f*wl}
cw_vctrl vctrl vss {1f*wl}
cw_c1 c1 vss {1f*wl}
cw_tap tap vss {1f*wl}
cw_fb fb vss {1f*wl}
cw_ref ref vss {1f*wl}

* clock-spine stubs, fixed
cs0 ck0 vss 20f
cs90 ck90 vss 20f
cs180 ck180 vss 20f
cs270 ck270 vss 20f
.ends pll
